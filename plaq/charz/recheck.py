"""The enable tables re-simulated at the corners of the table and at one inner point, under the
characteriser's own stimulus, on every side state and with a finer time step, against the Liberty files.

Each entry must lie within 5% or 2 ps of the slowest side state, the tolerance that the Liberty is held to.
"""
import argparse
import math
import sys
import time
from pathlib import Path

from plaq import benches, report
from plaq.cells import SLICES
from plaq.charz import jobs
from plaq.charz.plan import Plan
from plaq.charz.pool import Pool, cores
from plaq.charz.session import CharzError
from plaq.standin import StandinError, edges, pin_of, read_liberty, within

ROOT = Path(__file__).resolve().parents[2]
LIBRARIES = ROOT / "lib"
RUNS = ROOT / "build" / "recheck"
REPORT = ROOT / "reports" / "enable_recheck.md"
PENDING = ROOT / "signoff" / "pending"

# (PC transition in ns, load in fF): the four corners of the table and an inner point
POINTS = ((0.1, 1.0), (0.1, 30.0), (10.0, 1.0), (10.0, 30.0), (2.0, 3.0))
LANES_A_DECK = 8

# Liberty table: (characteriser job, field)
FIGURES = {
    "cell_rise": ("enable", "delay"),
    "rise_transition": ("enable", "transition"),
    "cell_fall": ("enable_fall", "delay"),
    "fall_transition": ("enable_fall", "transition"),
}
LANE_OUTPUTS = ("Y", "Y_N")


class RecheckError(RuntimeError):
    pass


def step(pc_slew, falling=False):
    """The largest time step: half the characteriser's for the same run."""
    return jobs.enable_step(pc_slew, falling) / 2


def outputs(model):
    """{lane output: Liberty pin}: a bitline stage's lanes name its bitlines Y and Y_N."""
    return dict(zip(LANE_OUTPUTS, model.outputs))


def batches(states, size=LANES_A_DECK):
    return [states[start:start + size] for start in range(0, len(states), size)]


def table_at(tables, key, slew, second):
    if key not in tables:
        raise RecheckError(f"the Liberty has no table {' '.join(key)}")
    try:
        value = tables[key].at(slew, second, " ".join(key))
    except StandinError as error:
        raise RecheckError(str(error)) from None
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecheckError(f"{' '.join(key)} at ({slew:g}, {second:g}) is {value!r}")
    return float(value)


def published_setups(tables, name, slew):
    """{rail: ns} at which the characteriser's Z to 0 runs bring each rail: its published setup at this PC
    transition and the enable runs' data transition, and never after the PC's 50% point."""
    model = SLICES[name]
    table = edges(model)[0]
    return {rail: max(table_at(tables, (name, pin_of(model, rail), "setup_rising", table), slew, jobs.ENABLE_FALL_SLEW), 0.0)
            for rail in model.rails}


def corner_plan(corner, cells, tables, run):
    plan = Plan(corner, run)
    deck = plan.deck("residual", ["plaq_buf_x1"], 2)
    plan.job(("residual",), lambda bench, pool: jobs.residual(bench), deck, rank=0)
    for name in cells:
        states = [(name, datum, previous) for datum, previous in jobs.side_states(SLICES[name])]
        deck = plan.deck(f"{name} recheck", [name], min(len(states), LANES_A_DECK))
        for slew, load in POINTS:
            arrivals = {name: published_setups(tables, name, slew)}
            for number, batch in enumerate(batches(states)):
                plan.job(("enable", name, slew, load, number),
                         lambda bench, pool, slew=slew, load=load, batch=batch: jobs.enable(bench, slew, load, batch, step(slew)),
                         deck, (("residual",),))
                plan.job(("enable_fall", name, slew, load, number),
                         lambda bench, pool, slew=slew, load=load, batch=batch, arrivals=arrivals:
                         jobs.enable_fall(bench, slew, load, arrivals, batch, step(slew, falling=True)),
                         deck, (("residual",),))
    return plan


def side_figures(results):
    """{(kind, cell, slew, load): {side state: entry}} merged over the batches."""
    merged = {}
    for key, result in results.items():
        if key[0] not in ("enable", "enable_fall"):
            continue
        kind, name, slew, load, _ = key
        entries = result["logic"].get(name, {}) if kind == "enable" else result.get(name, {})
        merged.setdefault((kind, name, slew, load), {}).update(entries)
    return merged


def slowest(entries, output, field, where):
    """(side state, value) of the largest figure among the side states whose output this is."""
    chosen = None
    for label, entry in entries.items():
        if entry.get("output") != output:
            continue
        value = entry.get(field)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecheckError(f"{where}: side state {label} gives {field} {value!r}")
        if chosen is None or value > chosen[1]:
            chosen = (label, value)
    if chosen is None:
        raise RecheckError(f"{where}: no side state gives output {output}")
    return chosen


def compare(corner, cells, tables, merged):
    """Rows (corner, cell, pin, table, point, Liberty, simulated, side state, within) of every entry."""
    rows = []
    for name in cells:
        for output, pin in outputs(SLICES[name]).items():
            for table, (kind, field) in FIGURES.items():
                for slew, load in POINTS:
                    where = f"{corner} {name} {pin} {table} at {slew:g} ns, {load:g} fF"
                    if (kind, name, slew, load) not in merged:
                        raise RecheckError(f"{where}: no {kind} run")
                    side, value = slowest(merged[(kind, name, slew, load)], output, field, where)
                    reference = table_at(tables, (name, pin, "three_state_enable", table), slew, load * 1e-3)
                    rows.append((corner, name, pin, table, (slew, load), reference, value, side, within(reference, value)))
    return rows


def key_of(row):
    corner, name, pin, table, (slew, load), *_ = row
    return f"{corner}/{name}/{pin}/{table}/{slew:g}ns/{load:g}fF"


def listed_misses(path):
    """The entries that signoff/pending lists as known misses of this re-simulation."""
    keys = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("plan:recheck:"):
            keys.add(words[0][len("plan:recheck:"):])
    return keys


def verdict(rows, listed, corners, cells):
    """(misses that no pending row lists, pending rows of this run's corners and cells that miss nothing)."""
    outside = [key_of(row) for row in rows if not row[-1]]
    unlisted = [key for key in outside if key not in listed]
    stale = sorted(key for key in listed if key.split("/")[0] in corners and key.split("/")[1] in cells and key not in outside)
    return unlisted, stale


def read_tables(folder, corner):
    path = Path(folder) / f"plaq_{corner}.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise RecheckError(f"cannot read {path}: {error.strerror}") from None
    try:
        return read_liberty(text, str(path))[0]
    except StandinError as error:
        raise RecheckError(str(error)) from None


def point_text(point):
    return f"{point[0]:g} ns, {point[1]:g} fF"


def write_report(path, command, rows, seconds, busy, corners, cells):
    misses = [row for row in rows if not row[-1]]
    lines = [
        "# The enable tables re-simulated",
        "",
        f"Made by `{command}` on commit {benches.commit()}, in {seconds:.0f} s of wall time ({busy:.0f} s in ngspice jobs), "
        f"for {', '.join(cells)} at {', '.join(corners)}.",
        "",
        "Each point runs the characteriser's own enable stimulus (plaq/charz/jobs.py) on the extracted netlists, on every "
        "datum after every datum of the other output, with a largest time step half the characteriser's "
        f"(the PC ramp over {2 * jobs.RISE_SHARE} and at most {jobs.ENABLE_STEP * 500:g} ps in the Z to 1 runs, over "
        f"{2 * jobs.FALL_SHARE} and at most {jobs.FALL_STEP * 500:g} ps in the Z to 0 runs). The Z to 0 runs bring each rail at its published setup for the PC "
        f"transition and a {jobs.ENABLE_FALL_SLEW:g} ns data transition, read from the same Liberty file. The points are the "
        "table's four corners and one inner point: " + "; ".join(point_text(point) for point in POINTS) + ". Each Liberty "
        "entry of three_state_enable cell_rise, rise_transition, cell_fall and fall_transition is set beside the slowest side "
        "state and is within tolerance when it lies within 5% or 2 ps of it. Times are in ns.",
        "",
        f"{len(rows) - len(misses)} of {len(rows)} entries are within tolerance.",
        "",
    ]
    for corner in corners:
        mine = [row for row in rows if row[0] == corner]
        lines.append(f"- {corner}: {sum(1 for row in mine if row[-1])} of {len(mine)} within tolerance.")
    lines.append("")
    if misses:
        lines += ["## Outside tolerance", ""]
        lines += report.table(("corner", "cell", "pin", "table", "point", "Liberty", "slowest", "side state"),
                              [(corner, name, pin, table, point_text(point), f"{reference:.4f}", f"{value:.4f}", side)
                               for corner, name, pin, table, point, reference, value, side, _ in misses])
        lines.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plaq.charz.recheck", description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=list(jobs.CORNERS), choices=list(jobs.CORNERS))
    parser.add_argument("--cells", nargs="+", default=list(SLICES), choices=list(SLICES))
    parser.add_argument("--lib", type=Path, default=LIBRARIES, help="folder of plaq_CORNER.lib (default: lib)")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the decks and sessions (default: build/recheck)")
    parser.add_argument("--report", type=Path, default=REPORT, help="markdown report (default: reports/enable_recheck.md)")
    parser.add_argument("--pending", type=Path, default=PENDING, help="open items; a miss that a plan:recheck row lists does not fail")
    parser.add_argument("--sessions", type=int, default=cores(), help="ngspice sessions (default: the cores this process may use)")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable")
    options = parser.parse_args(argv)
    corners = list(dict.fromkeys(options.corners))
    cells = list(dict.fromkeys(options.cells))

    started = time.monotonic()
    try:
        listed = listed_misses(options.pending)
        tables = {corner: read_tables(options.lib, corner) for corner in corners}
        options.runs.mkdir(parents=True, exist_ok=True)
        plans = [corner_plan(corner, cells, tables[corner], options.runs) for corner in corners]
        pool = Pool([deck for plan in plans for deck in plan.decks], [job for plan in plans for job in plan.jobs],
                    options.runs, options.sessions, options.ngspice)
        pool.run()
        rows = []
        for plan in plans:
            merged = side_figures({job.key: job.result for job in plan.jobs})
            rows += compare(plan.corner, cells, tables[plan.corner], merged)
    except (RecheckError, CharzError, OSError) as error:
        print(f"plaq.charz.recheck: error: {error}", file=sys.stderr)
        return 2
    seconds = time.monotonic() - started
    busy = sum(job.seconds for job in pool.jobs.values())

    command = "python -m plaq.charz.recheck" + (" " + " ".join(argv if argv is not None else sys.argv[1:])).rstrip()
    write_report(options.report, command.strip(), rows, seconds, busy, corners, cells)
    unlisted, stale = verdict(rows, listed, corners, cells)
    for row in rows:
        if not row[-1]:
            corner, name, pin, table, point, reference, value, side, _ = row
            state = "listed in signoff/pending" if key_of(row) in listed else "OUTSIDE TOLERANCE"
            print(f"{state}: {key_of(row)}: Liberty {reference:.4f}, slowest {value:.4f} ({side})")
    for key in stale:
        print(f"plaq.charz.recheck: {key} is within tolerance under its pending row plan:recheck:{key}: remove the row")
    print(f"{sum(1 for row in rows if row[-1])} of {len(rows)} entries within tolerance, {seconds:.0f} s wall, {busy:.0f} s in jobs; "
          f"wrote {benches.relative(options.report)}")
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
