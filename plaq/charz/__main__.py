import argparse
import json
import sys
import time
from pathlib import Path

from plaq.charz import jobs, tables
from plaq.charz.cells import CELLS, LOGIC, ROM, deck, device_current
from plaq.charz.pool import Corner, Job, Pool, cores
from plaq.charz.session import CharzError


def corner_jobs(name):
    residual = ("residual",)
    work = [Job(name, residual, lambda bench, pool: jobs.residual(bench))]

    def constraint(kind, slew, data):
        return Job(name, (kind, slew, data), lambda bench, pool: jobs.constraint(bench, kind, slew, data), (residual,))

    # the longest bisections go first, and the setups that the enable falls need before them
    points = [(slew, data) for slew in reversed(jobs.CONSTRAINT_PC) for data in reversed(jobs.CONSTRAINT_DATA)]
    enable_setups = [(slew, jobs.ENABLE_FALL_SLEW) for slew in reversed(jobs.PC_INDEX)]
    work += [constraint("setup_rise", slew, data) for slew, data in enable_setups]
    work += [constraint("setup_rise", slew, data) for slew, data in points if (slew, data) not in enable_setups]
    for kind in ("setup_fall", "hold_fall"):
        work += [constraint(kind, slew, data) for slew, data in points]

    for slew in reversed(jobs.PC_INDEX):
        for load in jobs.LOADS:
            work.append(Job(name, ("enable", slew, load), lambda bench, pool, slew=slew, load=load: jobs.enable(bench, slew, load), (residual,)))
    for slew in reversed(jobs.PC_INDEX):
        for load in jobs.LOADS:
            def fall(bench, pool, slew=slew, load=load):
                setups = pool.done(name, ("setup_rise", slew, jobs.ENABLE_FALL_SLEW))
                arrivals = {cell: tables.published_setups(setups, cell) for cell in bench.cells if cell in LOGIC}
                return jobs.enable_fall(bench, slew, load, arrivals)
            work.append(Job(name, ("enable_fall", slew, load), fall, (residual, ("setup_rise", slew, jobs.ENABLE_FALL_SLEW))))

    work += [
        Job(name, ("pc_charge",), lambda bench, pool: jobs.pc_charge(bench), (residual,)),
        Job(name, ("input_capacitance",), lambda bench, pool: jobs.input_capacitance(bench), (residual,)),
        Job(name, ("output_capacitance",), lambda bench, pool: jobs.output_capacitance(bench), (residual,)),
    ]
    return work


def characterise(out, corners, cells, sessions, executable="ngspice"):
    # plaq_buf_x1 is always in the deck, because every logic slice is driven at its residual
    simulated = list(dict.fromkeys(["plaq_buf_x1"] + list(cells)))
    lanes = jobs.lane_counts(simulated)
    run = out / "run"
    run.mkdir(parents=True, exist_ok=True)

    queues = []
    for name in corners:
        supply, temperature = jobs.CORNERS[name]
        path = run / f"deck_{name}.sp"
        path.write_text(deck(name, f"{supply:.2f}", f"{temperature}", simulated, lanes))
        roms = [cell for cell in simulated if cell in ROM]

        def prepare(session, name=name, roms=roms):
            if roms:
                session.command("save all " + " ".join(device_current(cell) for cell in roms))
            return jobs.Bench(session, name, simulated, lanes)
        queue = Corner(name, path, prepare)
        queue.jobs = corner_jobs(name)
        queues.append(queue)

    pool = Pool(queues, run, sessions, executable)
    started = time.monotonic()
    pool.run()
    seconds = time.monotonic() - started

    written = []
    for queue in queues:
        supply, temperature = jobs.CORNERS[queue.name]
        results = {job.key: job.result for job in queue.jobs}
        document = tables.corner_json(queue.name, supply, temperature, cells, results)
        path = out / f"{queue.name}.json"
        path.write_text(json.dumps(document, indent=1) + "\n")
        written.append(path)
    return written, seconds, pool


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

    busy = sum(job.seconds for corner in pool.corners.values() for job in corner.jobs)
    loads = sum(item[2] for item in pool.loads)
    print(f"{len(corners)} corners, {len(cells)} cells, {options.sessions} sessions: {seconds:.1f} s wall, "
          f"{busy:.0f} s in jobs, {len(pool.loads)} deck loads ({loads:.0f} s)")
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
