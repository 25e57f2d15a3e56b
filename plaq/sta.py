import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import liberty, report
from .benches import BenchError, commit, relative
from .cells import STAGES

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "phases.tcl"
CASES = ROOT / "tests" / "cases" / "sta"
RUNS = ROOT / "build" / "sta"
REPORT = ROOT / "reports" / "phase_timing.md"
CORNERS = ("tt", "ss")

# (name, netlist, whether OpenSTA must pass it)
NETLISTS = (
    ("correct chain", "sta/chain.v", True),
    ("same-phase link", "sta/chain_same_phase.v", False),
    ("backward link", "sta/chain_backward.v", False),
    ("ROM read", "sta/rom.v", True),
    ("same-phase ROM link", "sta/rom_same_phase.v", False),
)

# Timed and reported apart from the verdict. A bit's release of its bitline reaches every reader of
# the column as a rising arrival, which the Liberty files cannot yet tell from a datum.
ROM_READER = ("ROM column read on pc1", "sta/rom_read.v")

# A logic slice releases its old high rail as PC falls (1 to Z), and a ROM bit releases
# the bitline that it pulled low as WL falls (0 to Z).
MEASURED_EDGE = {"PC": "1Z", "WL": "0Z"}

# the characterisation names a bitline stage's BL and BL_N by a slice's output lanes
LANES = ("Y", "Y_N")

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type:\s*(\S+)\s*$")
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
EDGE = re.compile(r"^\s*v -> ([01]Z) (-?\d+(?:\.\d+)?):(-?\d+(?:\.\d+)?)\s*$")
PROBLEMS = re.compile(r"^(Error\b.*|phases: error.*|No paths found\..*|Warning 198\b.*)$", re.MULTILINE)


class StaError(Exception):
    pass


@dataclass
class Run:
    name: str
    corner: str
    netlist: str
    library: Path
    code: int
    setup: float
    hold: float
    paths: int
    output: Path
    launches: list
    endpoints: list

    @property
    def passes(self):
        return self.setup >= 0 and self.hold >= 0


# reports

def slacks(text):
    """(worst setup slack, worst hold slack, number of paths) of a phases.tcl report."""
    problem = PROBLEMS.search(text)
    if problem:
        raise StaError(f"OpenSTA reported: {problem[0].strip()}")
    worst = {"max": [], "min": []}
    for block in text.split("Startpoint:")[1:]:
        kinds = [match[1] for match in map(PATH_TYPE.match, block.splitlines()) if match]
        found = [match for match in map(SLACK.match, block.splitlines()) if match]
        if len(kinds) != 1 or kinds[0] not in worst or len(found) != 1:
            raise StaError(f"a path cannot be parsed: {block.strip().splitlines()[0]!r}")
        value, verdict = float(found[0][1]), found[0][2]
        if (value < 0) != (verdict == "VIOLATED"):
            raise StaError(f"slack {value} is marked {verdict}")
        worst[kinds[0]].append(value)
    for kind, label in (("max", "setup"), ("min", "hold")):
        if not worst[kind]:
            raise StaError(f"the report has no {label} path")
    summary = {}
    for line in text.splitlines():
        match = WORST.match(line.strip())
        if match:
            try:
                summary[match[1]] = float(match[2])
            except ValueError:
                raise StaError(f"worst {match[1]} slack is {match[2]!r}") from None
    for kind in ("max", "min"):
        if kind not in summary or not math.isfinite(summary[kind]):
            raise StaError(f"the report has no finite worst {kind} slack")
        # report_checks and report_worst_slack both print three decimals
        if abs(summary[kind] - min(worst[kind])) > 0.0015:
            raise StaError(f"worst {kind} slack {summary[kind]} differs from the worst path, {min(worst[kind])}")
    return min(worst["max"]), min(worst["min"]), len(worst["max"]) + len(worst["min"])


def failing_launches(text):
    """(launch clock, edge) of every violated path."""
    launches = []
    for block in text.split("Startpoint:")[1:]:
        if "slack (VIOLATED)" in block:
            launch = re.search(r"clock (\S+) \((rise|fall) edge\)", block)
            launches.append((launch[1], launch[2]) if launch else ("unknown", "unknown"))
    return launches


def failing_endpoints(text):
    """The endpoint instance of every violated path."""
    endpoints = []
    for block in text.split("Startpoint:")[1:]:
        if "slack (VIOLATED)" in block:
            endpoint = re.search(r"^Endpoint: (\S+)", block, re.MULTILINE)
            endpoints.append(endpoint[1] if endpoint else "unknown")
    return endpoints


def opensta():
    found = shutil.which("sta")
    if not found:
        raise StaError("OpenSTA (sta) is not on PATH")
    return found


def run(name, netlist, corner, library=None, runs=RUNS):
    library = Path(library) if library else ROOT / "lib" / f"plaq_{corner}.lib"
    if not library.is_file():
        raise StaError(f"no library {library}")
    environment = {"PLAQ_CORNER": corner, "PLAQ_NETLIST": str(ROOT / netlist), "PLAQ_LIBRARY": str(library)}
    try:
        done = subprocess.run([opensta(), "-no_splash", "-exit", str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                              env={**os.environ, **environment})
    except OSError as error:
        raise StaError(f"OpenSTA cannot run: {error}") from None
    text = done.stdout + done.stderr
    runs.mkdir(parents=True, exist_ok=True)
    output = runs / f"{Path(netlist).stem}_{corner}.txt"
    output.write_text(text)
    where = f"{name} at {corner} ({output})"
    if done.returncode not in (0, 1):
        raise StaError(f"{where}: OpenSTA exited {done.returncode}: {text.strip().splitlines()[-1] if text.strip() else 'no output'}")
    try:
        setup, hold, paths = slacks(text)
    except StaError as error:
        raise StaError(f"{where}: {error}") from None
    if (done.returncode == 0) != (setup >= 0 and hold >= 0):
        raise StaError(f"{where}: exit {done.returncode} disagrees with slacks {setup} and {hold}")
    return Run(name, corner, netlist, library, done.returncode, setup, hold, paths, output, failing_launches(text),
               failing_endpoints(text))


def as_expected(result, must_pass):
    # a faulty link must fail hold, which is how the whole-high-time hold catches it
    return result.passes if must_pass else result.hold < 0


# disable edges

def disable_reading(case=CASES):
    """{edge: table} for a three_state_disable arc, read from an OpenSTA run on a small Liberty."""
    try:
        timing = liberty.read(case / "disable_edges.lib").group("cell", "edge_register").group("pin", "Y").timing("three_state_disable")
        numbers = {kind: timing.table(kind).values[0][0] for kind in ("cell_rise", "cell_fall")}
    except liberty.ReadError as error:
        raise StaError(str(error)) from None
    if numbers["cell_rise"] == numbers["cell_fall"]:
        raise StaError("disable_edges.lib has the same number in both tables")
    try:
        done = subprocess.run([opensta(), "-no_splash", "-exit", str(case / "disable_edges.tcl")], cwd=ROOT,
                              capture_output=True, text=True)
    except OSError as error:
        raise StaError(f"OpenSTA cannot run: {error}") from None
    if done.returncode != 0 or PROBLEMS.search(done.stdout + done.stderr):
        raise StaError(f"the disable-edge run failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-300:]}")
    return edge_tables(done.stdout, numbers)


def edge_tables(text, numbers):
    lines = text.splitlines()
    try:
        start = next(number for number, line in enumerate(lines) if line.strip().endswith("tristate disable"))
    except StopIteration:
        raise StaError("report_edges shows no tristate disable arc") from None
    reading = {}
    for line in lines[start + 1:]:
        match = EDGE.match(line)
        if not match:
            break
        value = float(match[2])
        tables = [kind for kind, number in numbers.items() if abs(number - value) < 1e-6]
        if len(tables) != 1 or match[1] in reading:
            raise StaError(f"the {match[1]} edge's delay {value} matches no single table")
        reading[match[1]] = tables[0]
    if sorted(reading) != ["0Z", "1Z"] or len(set(reading.values())) != 2:
        raise StaError(f"report_edges shows the disable edges {reading}, not 0Z and 1Z from two tables")
    return reading


def full_table(timing, kind):
    return timing.table(kind).values if timing.groups(kind) else None


def measured_table(group, where):
    present = [group[kind] for kind in ("cell_rise", "cell_fall") if group.get(kind) is not None]
    if not present:
        raise StaError(f"{where}: the characterisation has no disable table")
    if len(present) == 2 and present[0] != present[1]:
        raise StaError(f"{where}: the characterisation's two disable tables differ, so the measured one is unknown")
    return present[0]


def same(first, second):
    return (len(first) == len(second) and all(len(a) == len(b) for a, b in zip(first, second))
            and all(math.isclose(x, y, rel_tol=1e-4, abs_tol=1e-5) for a, b in zip(first, second) for x, y in zip(a, b)))


def characterised_pin(cell, pin):
    stage = STAGES.get(cell)
    if stage is not None and pin in stage.outputs:
        return LANES[stage.outputs.index(pin)]
    return pin


def disable_check(library_text, charz, reading):
    """[(cell, pin, related, measured edge, table read, holds the measurement, other edge timed too)]."""
    rows = []
    try:
        for cell in liberty.parse(library_text).groups("cell"):
            for pin in cell.groups("pin"):
                for group in pin.timings("three_state_disable"):
                    related, where = group.value("related_pin"), f"{cell.name} {pin.name}"
                    if related not in MEASURED_EDGE:
                        raise StaError(f"{where}: disable arc from {related} has no known measured edge")
                    edge = MEASURED_EDGE[related]
                    table = reading[edge]
                    other = reading["0Z" if edge == "1Z" else "1Z"]
                    lane = characterised_pin(cell.name, pin.name)
                    source = [arc for arc in charz.get("cells", {}).get(cell.name, {}).get("arcs", [])
                              if arc.get("pin") == lane and arc.get("type") == "three_state_disable"]
                    if len(source) != 1:
                        raise StaError(f"{where}: the characterisation has {len(source)} disable arcs")
                    read = full_table(group, table)
                    rows.append((cell.name, pin.name, related, edge, table,
                                 read is not None and same(read, measured_table(source[0], where)),
                                 full_table(group, other) is not None))
    except liberty.ReadError as error:
        raise StaError(f"the Liberty file cannot be read: {error}") from None
    if not rows:
        raise StaError("the Liberty file has no three_state_disable arc")
    return rows


def measured_edge_only(library_text, reading):
    """The Liberty text with each disable arc's table and transition for the unmeasured edge left out."""
    companion = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}
    try:
        library = liberty.parse(library_text)
        for cell in library.groups("cell"):
            for pin in cell.groups("pin"):
                for timing in pin.timings("three_state_disable"):
                    related = timing.value("related_pin")
                    if related in MEASURED_EDGE:
                        other = reading["0Z" if MEASURED_EDGE[related] == "1Z" else "1Z"]
                        timing.drop(other, companion[other])
    except liberty.ReadError as error:
        raise StaError(f"the Liberty file cannot be read: {error}") from None
    return library.text()


# report

def slack_table(results):
    header = ("netlist", "corner", "worst setup slack (ns)", "worst hold slack (ns)", "OpenSTA exit", "expected", "as expected")
    return report.table(header, [
        (result.name, result.corner, f"{result.setup:.3f}", f"{result.hold:.3f}", result.code,
         "pass" if must_pass else "fail hold", "yes" if as_expected(result, must_pass) else "no")
        for result, must_pass in results
    ])


def reader_table(readers):
    header = ("netlist", "corner", "worst setup slack (ns)", "worst hold slack (ns)", "failing paths", "their endpoints")
    return report.table(header, [
        (result.name, result.corner, f"{result.setup:.3f}", f"{result.hold:.3f}", len(result.endpoints),
         ", ".join(sorted(set(result.endpoints))) or "none")
        for result in readers
    ])


def report_text(results, reading, checks, variants, readers, command):
    lines = [
        "# Phase timing in OpenSTA",
        "",
        f"Made by `{command}` on commit {commit()}, with OpenSTA {version()}. sta/phases.tcl times five netlists "
        "against lib/plaq_tt.lib and lib/plaq_ss.lib. The correct chain has three buffers on pc0, an and2 and an or2 "
        "on pc1, a buffer and an xor2 on pc2 and a mux2 on pc3, each reading the phase before. The same-phase netlist adds a pc2 "
        "buffer that feeds the pc2 xor2, and the backward netlist feeds the pc2 xor2 from a pc3 buffer.",
        "",
        "The ROM netlist is the read path of the ROM slice cut down to one address bit and one column. An address "
        "buffer on pc0, a predecoder buffer on pc1 and a decoder buffer on pc2 feed two plaq_buf_x2 wordline drivers "
        "on pc3, whose true outputs are the wordlines of a plaq_rombit0 and a plaq_rombit1 on one bitline pair. A "
        "plaq_bitline_x2 on pc0 reads the pair, and its checks on BL and BL_N end the netlist, which has no outputs. "
        "The same-phase ROM netlist moves the bitline stage to pc3, the phase of the wordline drivers.",
        "",
        "The clocks have a period of 40 ns. Each PC rises at 10 ns times its phase (the 50% point) and falls 23 ns later "
        "(the 20% point of a 10 ns ramp after a 10 ns hold). Their transitions are 6 ns rising (20-80%) and 2 ns falling "
        "(30-10%), set on the clocks and on the clock ports. The inputs arrive 2 ns after the pc3 rise and return to 00 "
        "at the pc3 fall, and the outputs must meet a pc0 slice's setup of zero, its whole high time for a rising "
        "rail and 2 ns for a falling one. Every net carries 10 fF.",
        "",
        *slack_table(results),
    ]
    for result, must_pass in results:
        if must_pass and not result.passes:
            falls = sum(edge == "fall" for _, edge in result.launches)
            lines += ["", f"The {result.name} fails at {result.corner} on {len(result.launches)} paths, of which {falls} "
                          f"start at a PC fall ({relative(result.output)})."]
    if any(must_pass and not result.passes for result, must_pass in results):
        lines += [
            "",
            "A path from a PC fall crosses a three_state_disable arc, which OpenSTA times as a 1 to Z edge (a falling "
            "arrival) and a 0 to Z edge (a rising arrival). The rising arrival meets the next slice's hold "
            "rise_constraint, the whole PC-high time, while that slice's PC is still high. The released low rail of a "
            "real slice does not rise.",
            "",
            "The same runs on copies of the Liberty files whose disable arcs keep only the tables of the measured edge "
            "(build/sta/plaq_CORNER_measured_edge.lib, written by this command) give:",
            "",
            *slack_table(variants),
        ]
    if readers:
        lines += [
            "",
            "## ROM column read on pc1",
            "",
            "sta/rom_read.v is the ROM netlist with the bitline pair also read by buffers on pc1, pc2 and pc3, the "
            "last driving the outputs. This run is reported here and does not decide the exit code.",
            "",
            *reader_table(readers),
        ]
        if any(result.endpoints for result in readers):
            lines += [
                "",
                "Every failing path starts at a pc3 edge and ends at a reader of the bitlines. It crosses a bit's "
                "three_state_disable arc from WL, which OpenSTA times as a 0 to Z edge, a rising arrival, and meets "
                "the pc1 reader's hold rise_constraint, its whole PC-high time. A bit never raises a bitline, since "
                "only the bitline stage pulls one up at its own PC rise, so the arrival is false. The same arrival "
                "is what the stage's hold rise_constraint (the earliest release of the pull-down) checks, so the "
                "arc cannot simply be removed. OpenSTA reports the path before the reader as clock network delay, "
                "and an exception through the bits' BL and BL_N pins has no effect. A reader of the stage's outputs "
                "therefore fails until the library or the timing script handles this arrival.",
            ]
    lines += [
        "",
        "## Disable edges",
        "",
        "An OpenSTA run on tests/cases/sta/disable_edges.lib, whose disable arc has 3 ns in cell_rise and 4 ns in "
        f"cell_fall, reads the 0 to Z edge from {reading['0Z']} and the 1 to Z edge from {reading['1Z']} "
        "(report_edges, report_arrival and report_dcalc). A 0 to Z arrival is a rising arrival and a 1 to Z arrival a "
        "falling one. The disable arcs of a logic slice and of a bitline stage are measured on the old high rail "
        "(1 to Z), and a ROM bit's on the bitline that it pulled low (0 to Z), so each is checked in the table that "
        "OpenSTA reads for that edge against build/charz/CORNER.json. The characterisation names a bitline stage's "
        "BL and BL_N by the lanes Y and Y_N.",
        "",
        *report.table(
            ("corner", "disable arcs", "measurement in the table OpenSTA reads", "other edge's table also present"),
            [(corner, len(rows), sum(row[5] for row in rows), sum(row[6] for row in rows)) for corner, rows in checks],
        ),
    ]
    others = sum(row[6] for _, rows in checks for row in rows)
    lines += [
        "",
        ("No disable arc carries a table for its other edge, so OpenSTA times the measured edge alone. " if not others else
         f"{others} disable arcs also carry a table for the other edge, which OpenSTA times as well. ")
        + "tests/cases/sta/disable_swapped.lib, with the measurement in the other edge's table, fails this check.",
        "",
    ]
    return "\n".join(lines)


def version():
    try:
        return subprocess.run([opensta(), "-version"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError, StaError):
        return "of unknown version"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plaq.sta", description="time the four-phase chain and its faulty links in OpenSTA")
    parser.add_argument("--report", type=Path, default=REPORT)
    options = parser.parse_args(argv)
    command = "python -m plaq.sta"

    try:
        results = [(run(name, netlist, corner), must_pass) for corner in CORNERS for name, netlist, must_pass in NETLISTS]
        reading = disable_reading()
        checks, variants = [], []
        for corner in CORNERS:
            library_text = (ROOT / "lib" / f"plaq_{corner}.lib").read_text()
            charz = json.loads((ROOT / "build" / "charz" / f"{corner}.json").read_text())
            checks.append((corner, disable_check(library_text, charz, reading)))
            variant = RUNS / f"plaq_{corner}_measured_edge.lib"
            RUNS.mkdir(parents=True, exist_ok=True)
            variant.write_text(measured_edge_only(library_text, reading))
            variants += [(run(name, netlist, corner, variant, RUNS / "measured_edge"), must_pass) for name, netlist, must_pass in NETLISTS]
        readers = [run(*ROM_READER, corner) for corner in CORNERS]
        text = report_text(results, reading, checks, variants, readers, command)
    except (OSError, json.JSONDecodeError, StaError, BenchError) as error:
        print(f"plaq.sta: error: {error}", file=sys.stderr)
        return 2

    options.report.write_text(text)
    width = max(len(name) for name, *_ in (*NETLISTS, ROM_READER))
    print(f"{'netlist':{width}} {'corner':6} {'setup':>9} {'hold':>9}  verdict")
    for result, must_pass in results:
        verdict = "as expected" if as_expected(result, must_pass) else ("FAILS, must pass" if must_pass else "PASSES, must fail")
        print(f"{result.name:{width}} {result.corner:6} {result.setup:9.3f} {result.hold:9.3f}  {verdict}")
    for result, must_pass in variants:
        print(f"{result.name:{width}} {result.corner:6} {result.setup:9.3f} {result.hold:9.3f}  with the measured disable edge only")
    for result in readers:
        verdict = "passes" if result.passes else f"fails at {', '.join(sorted(set(result.endpoints)))}, open and not in the verdict"
        print(f"{result.name:{width}} {result.corner:6} {result.setup:9.3f} {result.hold:9.3f}  {verdict}")
    print(f"disable edges: 0Z from {reading['0Z']}, 1Z from {reading['1Z']}")
    for corner, rows in checks:
        wrong = [f"{row[0]} {row[1]}" for row in rows if not row[5]]
        print(f"disable tables at {corner}: {len(rows) - len(wrong)} of {len(rows)} hold the measurement where OpenSTA reads it"
              + (f"; not: {', '.join(wrong)}" if wrong else ""))
    good = all(as_expected(result, must_pass) for result, must_pass in results)
    good = good and all(row[5] for _, rows in checks for row in rows)
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
