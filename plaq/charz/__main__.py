import argparse
import json
import sys
import time
from pathlib import Path

from plaq.charz import jobs, tables
from plaq.charz.cells import CELLS, LOGIC, device_current
from plaq.charz.plan import Plan
from plaq.charz.pool import Pool, cores
from plaq.charz.session import CharzError
from plaq.charz.tables import SCREEN_CONSTRAINTS

CONSTRAINTS = ("setup_rise", "setup_fall", "hold_fall")

# a constraint's screening deck and a cell's enable deck hold at most this many lanes, and their jobs run
# the side states in batches of that size. ngspice evaluates every device at every time step, so a deck of
# many lanes costs each lane the time steps of all the others: one check of plaq_mux2_x1 took 7 s on its
# 64-lane deck, with 64 or only 8 lanes driven, against 0.4 s on a deck of 8
LANES_A_DECK = 8


def logic_jobs(plan, name):
    cell = LOGIC[name]
    residual = ("residual",)
    every = [(name, datum, previous) for datum, previous in jobs.side_states(cell)]

    # constraints: every needed side state searched at both screening points, each table swept on the
    # states worst at either, then every other needed state run once at each published value
    points = [(slew, data) for slew in reversed(jobs.CONSTRAINT_PC) for data in reversed(jobs.CONSTRAINT_DATA)]
    enable_setups = [(slew, jobs.ENABLE_FALL_SLEW) for slew in reversed(jobs.PC_INDEX)]
    for kind in CONSTRAINTS:
        problems = [(name, *problem) for problem in jobs.constraint_problems(cell, kind)[0]]
        screen_keys = [(kind, name, *point) for point in SCREEN_CONSTRAINTS]

        def chosen(kind=kind, screen_keys=screen_keys):
            screens = [plan.done(key) for key in screen_keys]
            picked = tables.chosen_constraints(screens, name)
            return [(name, rail, *state) for rail, labels in picked.items()
                    for state in tables.states_of(screens[0]["cells"][name][rail], labels)]

        screen = plan.deck(f"{name} {kind} screen", [name], min(len(problems), LANES_A_DECK))
        table = plan.deck(f"{name} {kind} table", [name], lambda chosen=chosen: max(1, len(chosen())))
        for key in screen_keys:
            plan.job(key, lambda bench, pool, kind=kind, point=key[2:], problems=problems: jobs.constraint(bench, kind, *point, problems),
                     screen, (residual,), rank=0)
        def seeds(point, kind=kind, chosen=chosen, screen_keys=screen_keys):
            near = neighbour(point)
            before = earlier(near) if near[1] == point[1] else None
            return tables.seeds(kind, plan.done((kind, name, *near)), [plan.done(key) for key in screen_keys],
                                [key[2:] for key in screen_keys], near, point, chosen(),
                                plan.done((kind, name, *before)) if before else None, before)

        extra = enable_setups if kind == "setup_rise" else []
        for slew, data in extra + [point for point in points if point not in extra]:
            if (slew, data) in SCREEN_CONSTRAINTS:
                continue
            rank = 1 if (slew, data) in extra else 2
            sweep_key = (kind, name, slew, data, "sweep")
            near = neighbour((slew, data))
            needs = [(kind, name, *point) for point in (near, earlier(near) if near[1] == data else None) if point]
            plan.job(sweep_key,
                     lambda bench, pool, kind=kind, slew=slew, data=data, seeds=seeds: jobs.constraint_seeded(bench, kind, slew, data, seeds((slew, data))),
                     table, (residual, *screen_keys, *needs), rank=rank)
            plan.job((kind, name, slew, data),
                     lambda bench, pool, kind=kind, slew=slew, data=data, sweep_key=sweep_key, problems=problems:
                     jobs.constraint_point(bench, kind, slew, data, plan.done(sweep_key), problems),
                     screen, (residual, sweep_key), rank=rank)

    # rising and falling enable, disable, energy and PC charge: every side state at every table point, because
    # the slowest state changes across a table, in batches of at most LANES_A_DECK lanes on one deck; the
    # falling runs bring the data at their published setups
    batches = [every[start:start + LANES_A_DECK] for start in range(0, len(every), LANES_A_DECK)]
    enable_deck = plan.deck(f"{name} enable", [name], len(batches[0]))

    def fall(bench, slew, load, states):
        setups = plan.done(("setup_rise", name, slew, jobs.ENABLE_FALL_SLEW))
        return jobs.enable_fall(bench, slew, load, {name: tables.published_setups(setups, name)}, states)

    for number, batch in enumerate(batches):
        plan.job(("pc_charge", name, number), lambda bench, pool, batch=batch: jobs.pc_charge(bench, batch), enable_deck, (residual,), rank=2)
        for slew in reversed(jobs.PC_INDEX):
            for load in jobs.LOADS:
                plan.job(("enable", name, slew, load, number),
                         lambda bench, pool, slew=slew, load=load, batch=batch: jobs.enable(bench, slew, load, batch),
                         enable_deck, (residual,), rank=2)
                plan.job(("enable_fall", name, slew, load, number),
                         lambda bench, pool, slew=slew, load=load, batch=batch: fall(bench, slew, load, batch),
                         enable_deck, (residual, ("setup_rise", name, slew, jobs.ENABLE_FALL_SLEW)))

    # capacitances, with a held copy for the outputs' AC analysis
    pins = len(cell.rails) * len(cell.data)
    held = plan.deck(f"{name} capacitance", [name], pins, held=True)
    plan.job(("input_capacitance", name), lambda bench, pool: jobs.input_capacitance(bench), held, (residual,))
    plan.job(("output_capacitance", name), lambda bench, pool: jobs.output_capacitance(bench), held, (residual,))


def neighbour(point):
    """The table point whose limits seed a search: the previous PC transition at the same data transition,
    or along the first column, the previous data transition."""
    slew, data = point
    if slew == jobs.CONSTRAINT_PC[0]:
        return slew, jobs.CONSTRAINT_DATA[jobs.CONSTRAINT_DATA.index(data) - 1]
    return max(pc for pc in jobs.CONSTRAINT_PC if pc < slew), data


def earlier(point):
    """The point before a point along its row of PC transitions, or None at the first."""
    slew, data = point
    slews = [pc for pc in jobs.CONSTRAINT_PC if pc < slew]
    return (slews[-1], data) if slews else None


def rom_jobs(plan, name):
    deck_name = plan.deck(name, [name], 0, saved=(device_current(name),))
    for slew in reversed(jobs.PC_INDEX):
        for load in jobs.LOADS:
            plan.job(("enable", name, slew, load), lambda bench, pool, slew=slew, load=load: jobs.enable(bench, slew, load), deck_name)
    plan.job(("input_capacitance", name), lambda bench, pool: jobs.input_capacitance(bench), deck_name)


def corner_plan(corner, cells, run):
    plan = Plan(corner, run)

    # every logic slice is driven at the residual of the buffer
    residual = plan.deck("residual", ["plaq_buf_x1"], 2)
    plan.job(("residual",), lambda bench, pool: jobs.residual(bench), residual, rank=0)
    for name in cells:
        if name in LOGIC:
            logic_jobs(plan, name)
        else:
            rom_jobs(plan, name)
    return plan


def characterise(out, corners, cells, sessions, executable="ngspice"):
    run = out / "run"
    run.mkdir(parents=True, exist_ok=True)
    plans = [corner_plan(corner, cells, run) for corner in corners]
    pool = Pool([deck for plan in plans for deck in plan.decks], [job for plan in plans for job in plan.jobs],
                run, sessions, executable)
    for plan in plans:
        plan.pool = pool

    started = time.monotonic()
    pool.run()
    seconds = time.monotonic() - started

    written = []
    for plan in plans:
        results = {job.key: job.result for job in plan.jobs}
        document = tables.corner_json(plan.corner, plan.supply, plan.temperature, cells, results)
        path = out / f"{plan.corner}.json"
        path.write_text(json.dumps(document, indent=1) + "\n")
        written.append(path)
    return written, seconds, pool


def job_kind(key):
    return key[0]


def job_role(key):
    if key[0] not in CONSTRAINTS:
        return "enable runs" if key[0] in ("enable", "enable_fall") else "other"
    if len(key) == 5:
        return "seeded searches"
    return "screening searches" if key[2:] in SCREEN_CONSTRAINTS else "checks at the published value"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plaq.charz", description="characterise the PLAQ slices with a pool of ngspice sessions")
    parser.add_argument("--out", default="build/charz", help="output folder (default: build/charz)")
    parser.add_argument("--corners", nargs="+", default=list(jobs.CORNERS), choices=list(jobs.CORNERS))
    parser.add_argument("--cells", nargs="+", default=list(CELLS), choices=list(CELLS))
    parser.add_argument("--sessions", type=int, default=cores(), help="ngspice sessions (default: the cores this process may use)")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable")
    options = parser.parse_args(argv)

    out = Path(options.out)
    cells = list(dict.fromkeys(options.cells))
    corners = list(dict.fromkeys(options.corners))
    try:
        written, seconds, pool = characterise(out, corners, cells, options.sessions, options.ngspice)
    except CharzError as error:
        print(f"plaq.charz: error: {error}", file=sys.stderr)
        return 2

    busy = sum(job.seconds for job in pool.jobs.values())
    loads = sum(item[2] for item in pool.loads)
    print(f"{len(corners)} corners, {len(cells)} cells, {options.sessions} sessions: {seconds:.1f} s wall, "
          f"{busy:.0f} s in jobs, {len(pool.loads)} deck loads ({loads:.0f} s)")
    kinds, by_cell = {}, {}
    for job in pool.jobs.values():
        kinds[job_kind(job.key)] = kinds.get(job_kind(job.key), 0.0) + job.seconds
        cell = job.key[1] if len(job.key) > 1 else "shared"
        by_cell[cell] = by_cell.get(cell, 0.0) + job.seconds
    roles = {}
    for job in pool.jobs.values():
        roles[job_role(job.key)] = roles.get(job_role(job.key), 0.0) + job.seconds
    print("seconds in jobs by kind: " + ", ".join(f"{kind} {total:.0f}" for kind, total in kinds.items()))
    print("seconds in jobs by role: " + ", ".join(f"{role} {total:.0f}" for role, total in roles.items()))
    print("seconds in jobs by cell: " + ", ".join(f"{cell} {total:.0f}" for cell, total in by_cell.items()))
    # the seeded searches of the table points, and how many had to widen their first window
    finals = [job.result for job in pool.jobs.values() if job.key[0] in CONSTRAINTS and len(job.key) == 4 and "held" in job.result]
    searches, widened = sum(result["searches"] for result in finals), sum(result["widened"] for result in finals)
    print(f"seeded constraint searches: {searches}, of which {widened} widened their first window")
    times = {"wall": seconds, "loads": loads, "deck_loads": len(pool.loads), "kinds": kinds, "cells": by_cell, "roles": roles,
             "seeded_searches": searches, "widened": widened}
    (out / "times.json").write_text(json.dumps(times, indent=1) + "\n")
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
