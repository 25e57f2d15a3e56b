import argparse
import json
import random
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import benches
from .cells import SLICES
from .cpus import cores
from .models import model_lines
from .rom import SBOX
from .charz.waves import RISE_SPAN, rise_ramp

ROOT = benches.ROOT
FOLDER = ROOT / "build" / "chain"
RUNS = FOLDER / "runs"
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ROOT / "cells"
REPORT = ROOT / "reports" / "four_phase_chain.md"

# ns
PERIOD = 40.0
QUARTER = 10.0
STEP = "20p"
LARGEST_STEP = "50p"
LOAD = "3f"

# a rail is high at 90% of the supply or above and low at 10% or below
HIGH = 0.9
LOW = 0.1

# Verilog events are the crossings that Liberty times: 50% for a rise and 20% for a fall
RISE_LEVEL = 0.5
FALL_LEVEL = 0.2

# late datum: arrival after the PC midpoint of the first stage, and its 20-80 transition (ns)
LATE = 2.0
LATE_SLEW = 1.0
LATE_PATTERN = (0, 1, 1, 0, 0, 1, 0, 1)
LATE_SIDES = {"b": 1, "c": 0, "d": 0, "e": 0, "f": 0}

CYCLES = 32
SEED = 1


class ChainError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stage:
    name: str
    cell: str
    depth: int
    inputs: tuple

    @property
    def phase(self):
        return (self.depth - 1) % 4


# a source drives its rails as an ideal slice whose PC is the clock of depth - 1 would
SOURCES = {"a": 0, "b": 1, "c": 2, "d": 3, "e": 4, "f": 4}

STAGES = (
    Stage("s0", "plaq_buf_x1", 1, (("A", "a"),)),
    Stage("s1", "plaq_and2_x1", 2, (("A", "s0"), ("B", "b"))),
    Stage("s2", "plaq_xor2_x1", 3, (("A", "s1"), ("B", "c"))),
    Stage("s3", "plaq_or2_x1", 4, (("A", "s2"), ("B", "d"))),
    Stage("s4", "plaq_mux2_x1", 5, (("A0", "s3"), ("A1", "e"), ("S", "f"))),
    Stage("s5", "plaq_buf_x1", 6, (("A", "s4"),)),
)

# ROM column: bit ROM_BIT of the PRESENT S-box, one word read a cycle in address order
ROM_BIT = 0
ROM_STAGE = "column"
ROM_CELLS = ("plaq_buf_x2", "plaq_rombit0", "plaq_rombit1", "plaq_bitline_x2")

# the one-hot address behaves as pc2 slices, the wordline drivers are on pc3 and the bitline stage on pc0
ADDRESS_DEPTH = 3
DRIVER_DEPTH = 4
COLUMN_DEPTH = 5


# timing of one datum through the chain

def rise_start(depth, cycle):
    return cycle * PERIOD + depth * QUARTER


def mid_hold(depth, cycle):
    return rise_start(depth, cycle) + 1.5 * QUARTER


def midpoint(depth, cycle):
    return rise_start(depth, cycle) + QUARTER / 2


def stop_time(cycles):
    return mid_hold(STAGES[-1].depth, cycles - 1) + QUARTER / 2


# stimulus

def random_data(seed, cycles):
    generator = random.Random(seed)
    return {source: [generator.randrange(2) for _ in range(cycles)] for source in SOURCES}


def late_data(cycles=len(LATE_PATTERN)):
    data = {"a": [LATE_PATTERN[cycle % len(LATE_PATTERN)] for cycle in range(cycles)]}
    data.update({source: [level] * cycles for source, level in LATE_SIDES.items()})
    return data


def add(points, time, level):
    if points and abs(points[-1][0] - time) < 1e-9:
        if points[-1][1] != level:
            raise ChainError(f"a wave jumps at {time} ns")
        return
    if points and time < points[-1][0]:
        raise ChainError(f"a wave steps back in time at {time} ns")
    points.append((time, level))


def pulse(points, start, rise=None):
    rise = rise or (start, start + QUARTER)
    add(points, rise[0], 0)
    add(points, rise[1], 1)
    add(points, start + 2 * QUARTER, 1)
    add(points, start + 3 * QUARTER, 0)


def clock_wave(phase, cycles):
    points = [(0.0, 0)]
    depth = phase + 1 if phase < 3 else 0
    for cycle in range(cycles + 1):
        pulse(points, rise_start(depth, cycle))
    return points


def rail_wave(depth, bits, level, late=False):
    points = [(0.0, 0)]
    for cycle, bit in enumerate(bits):
        if bit != level:
            continue
        start = rise_start(depth, cycle)
        rise = None
        if late:
            # the rail arrives LATE ns after the midpoint of the next stage's PC rise and returns with its own clock
            arrival = midpoint(depth + 1, cycle) + LATE
            ramp = rise_ramp(LATE_SLEW)
            rise = (arrival - ramp / 2, arrival + ramp / 2)
        pulse(points, start, rise)
    return points


def stimulus(data, late=False):
    cycles = len(data["a"])
    waves = {f"pc{phase}": clock_wave(phase, cycles) for phase in range(4)}
    for source, depth in SOURCES.items():
        waves[source] = rail_wave(depth, data[source], 1, late and source == "a")
        waves[f"{source}_n"] = rail_wave(depth, data[source], 0, late and source == "a")
    return waves


def events(points):
    """(time, level) of each crossing of a wave, at the rise and fall levels of the Liberty files."""
    found = []
    for (start, before), (end, after) in zip(points, points[1:]):
        if before == after:
            continue
        share = RISE_LEVEL if after else 1 - FALL_LEVEL
        found.append((start + share * (end - start), after))
    return found


def expected_levels(data):
    cycles = len(data["a"])
    values = {source: list(bits) for source, bits in data.items()}
    table = {}
    for stage in STAGES:
        values[stage.name] = [
            SLICES[stage.cell].output(tuple(values[source][cycle] for _, source in stage.inputs)) for cycle in range(cycles)
        ]
        table.update({(stage.name, cycle): value for cycle, value in enumerate(values[stage.name])})
    return table


def judged(cycles):
    return [(stage.name, cycle) for cycle in range(cycles) for stage in STAGES]


# connections

def nets(stage):
    connected = {"PC": f"pc{stage.phase}", "Y": f"{stage.name}_y", "Y_N": f"{stage.name}_y_n",
                 "VGND": "vgnd", "VPWR": "vpwr", "VPB": "vpwr", "VNB": "vgnd"}
    for pin, source in stage.inputs:
        driver = source if source in SOURCES else f"{source}_y"
        connected[pin] = driver
        connected[f"{pin}_N"] = f"{driver}_n"
    return connected


def subcircuit_pins(cell, extracted=EXTRACTED):
    path = Path(extracted) / f"{cell}.spice"
    if not path.is_file():
        raise ChainError(f"{path} is missing (run `make library`)")
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", path.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ChainError(f"{path} has no .subckt {cell}")
    return path, match.group(1).split()


# ngspice deck

def measure_name(stage, rail, cycle):
    return f"{stage}_{rail}_{cycle}"


def measures(cycles, keys=None):
    keys = judged(cycles) if keys is None else keys
    return [measure_name(stage, rail, cycle) for stage, cycle in keys for rail in ("y", "y_n")]


def pwl(points):
    pairs = [f"{time:.4f}n {'{vdd}' if level else '0'}" for time, level in points]
    lines = [" ".join(pairs[at:at + 6]) for at in range(0, len(pairs), 6)]
    return "PWL(" + "\n+ ".join(lines) + ")"


def spice_deck(waves, cycles, title, extracted=EXTRACTED, corner="tt"):
    cells = sorted({stage.cell for stage in STAGES})
    pins = {cell: subcircuit_pins(cell, extracted) for cell in cells}
    lines = [
        f"* {title}",
        "",
        f".param vdd=1.80 tc=25 cload={LOAD}",
        ".temp {tc}",
        *model_lines(corner),
        *(f".include {pins[cell][0]}" for cell in cells),
        "",
        "Vpwr vpwr 0 {vdd}",
        "Vgnd vgnd 0 0",
        "",
        "* power clocks",
        *(f"Vpc{phase} pc{phase} 0 {pwl(waves[f'pc{phase}'])}" for phase in range(4)),
        "",
        "* dual-rail sources",
        *(f"V{name} {name} 0 {pwl(waves[name])}" for name in waves if not name.startswith("pc")),
        "",
        "* chain",
    ]
    for stage in STAGES:
        connected = nets(stage)
        lines.append(f"X{stage.name} {' '.join(connected[pin] for pin in pins[stage.cell][1])} {stage.cell}")
    last = STAGES[-1].name
    lines += [f"Cload_y {last}_y 0 {{cload}}", f"Cload_y_n {last}_y_n 0 {{cload}}", ""]

    lines += [".control", f"tran {STEP} {stop_time(cycles):.4f}n 0 {LARGEST_STEP}"]
    for stage in STAGES:
        for cycle in range(cycles):
            at = mid_hold(stage.depth, cycle)
            for rail in ("y", "y_n"):
                lines.append(f"meas tran {measure_name(stage.name, rail, cycle)} find v({stage.name}_{rail}) at={at:.4f}n")
    for cycle in range(cycles):
        names = [measure_name(stage.name, rail, cycle) for stage in STAGES for rail in ("y", "y_n")]
        lines.append(f"print {' '.join(names)} {'>' if cycle == 0 else '>>'} {benches.RESULTS_FILE}")
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def decide(y, y_n, supply):
    if y >= HIGH * supply and y_n <= LOW * supply:
        return 1
    if y_n >= HIGH * supply and y <= LOW * supply:
        return 0
    return None


def spice_levels(results, supply, cycles, keys=None, labels=("Y", "Y_N")):
    table, shown = {}, {}
    for key in judged(cycles) if keys is None else keys:
        names = [measure_name(key[0], rail, key[1]) for rail in ("y", "y_n")]
        missing = [name for name in names if name not in results]
        if missing:
            raise ChainError(f"ngspice gave no measure {', '.join(missing)}")
        y, y_n = (results[name] for name in names)
        table[key] = decide(y, y_n, supply)
        shown[key] = f"{labels[0]} {y:.3f} V, {labels[1]} {y_n:.3f} V"
    return table, shown


# Verilog testbench

def initial_block(waves, prints, rails):
    """The stimulus of every wave at its Liberty threshold, and a $strobe of each (time, name, cycle) in prints."""
    changes = [(time, name, level) for name, points in waves.items() for time, level in events(points)]
    timeline = sorted([(round(time * 1000), 0, name, level) for time, name, level in changes]
                      + [(round(time * 1000), 1, name, cycle) for time, name, cycle in prints])

    # $strobe reads the outputs after every event of the same time step
    lines = ["  initial begin"]
    now = 0
    for picoseconds, kind, name, value in timeline:
        if picoseconds > now:
            lines.append(f"    #{(picoseconds - now) / 1000:.3f};")
            now = picoseconds
        if kind == 0:
            lines.append(f"    {name} = {value};")
        else:
            lines.append(f'    $strobe("level {name} {value} %b %b", {", ".join(rails(name))});')
    return lines + ["    #1 $finish;", "  end"]


def verilog_testbench(waves, cycles, title):
    prints = [(mid_hold(stage.depth, cycle), stage.name, cycle) for stage in STAGES for cycle in range(cycles)]

    lines = [
        f"// {title}",
        "`timescale 1ns/1ps",
        "",
        "module chain_tb;",
        "  supply0 vgnd;",
        "  supply1 vpwr;",
        f"  reg {', '.join(f'{name} = 0' for name in waves)};",
        f"  wire {', '.join(f'{stage.name}_y, {stage.name}_y_n' for stage in STAGES)};",
        "",
    ]
    for stage in STAGES:
        connected = nets(stage)
        ports = ", ".join(f".{pin}({net})" for pin, net in connected.items())
        lines.append(f"  {stage.cell} {stage.name} ({ports});")

    lines += ["", *initial_block(waves, prints, lambda name: (f"{name}_y", f"{name}_y_n")), "endmodule", ""]
    return "\n".join(lines)


def verilog_levels(text, cycles, keys=None, labels=("Y", "Y_N")):
    table, shown = {}, {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["level"]:
            continue
        if len(words) != 5 or not words[2].isdigit():
            raise ChainError(f"iverilog printed an unreadable level {line.strip()!r}")
        _, name, cycle, y, y_n = words
        key = (name, int(cycle))
        if key in table:
            raise ChainError(f"iverilog printed {name} in cycle {cycle} twice")
        table[key] = {("1", "0"): 1, ("0", "1"): 0}.get((y, y_n))
        shown[key] = f"{labels[0]} {y}, {labels[1]} {y_n}"
    missing = [key for key in (judged(cycles) if keys is None else keys) if key not in table]
    if missing:
        listed = ", ".join(f"{name} in cycle {cycle}" for name, cycle in missing[:4])
        raise ChainError(f"iverilog printed no level for {len(missing)} holds ({listed})")
    return table, shown


# comparison

def disagreements(tables, shown=None):
    """One line for every hold where a table is missing, undecided, or differs from another."""
    shown = shown or {}
    keys = sorted(set().union(*tables.values()), key=lambda key: (key[1], key[0]))
    lines = []
    for key in keys:
        values = {name: table.get(key, "missing") for name, table in tables.items()}
        if all(value in (0, 1) for value in values.values()) and len(set(values.values())) == 1:
            continue
        parts = []
        for name, value in values.items():
            text = {None: "undecided"}.get(value, str(value))
            detail = shown.get(name, {}).get(key)
            parts.append(f"{name} {text}" + (f" ({detail})" if detail else ""))
        lines.append(f"{key[0]} cycle {key[1]}: " + ", ".join(parts))
    return lines


# runs

@dataclass
class Result:
    corner: str
    late: bool
    tables: dict
    shown: dict
    spice_folder: Path
    spice_seconds: float
    verilog_seconds: float

    @property
    def problems(self):
        return disagreements(self.tables, self.shown)


def run_verilog(source, cycles, executable="iverilog", cells=None, keys=None, labels=("Y", "Y_N")):
    if shutil.which(executable) is None or shutil.which("vvp") is None:
        raise ChainError(f"{executable} or vvp is not on PATH")
    models = [CELLS / cell / f"{cell}.v" for cell in sorted(cells or {stage.cell for stage in STAGES})]
    missing = [model for model in models if not model.is_file()]
    if missing:
        raise ChainError(f"{', '.join(map(str, missing))} is missing")
    program = source.with_suffix(".vvp")
    start = time.monotonic()
    compiled = subprocess.run([executable, "-g2005", "-gspecify", "-o", str(program), str(source), *map(str, models)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ChainError(f"iverilog could not compile {source}:\n{compiled.stderr.strip()}")
    simulated = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=300)
    seconds = time.monotonic() - start
    source.with_suffix(".out").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ChainError(f"vvp exited with {simulated.returncode} on {program}")
    return verilog_levels(simulated.stdout, cycles, keys, labels), seconds, compiled.stderr


def run_spice(deck, corner, cycles, executable="ngspice", keys=None, labels=("Y", "Y_N")):
    supply, temperature = benches.CORNERS[corner]
    bench = benches.run(deck, measures(cycles, keys), corner, {"vdd": supply, "tc": temperature},
                        executable=executable, runs=RUNS, narrowed=True)
    table, shown = spice_levels(bench.results, float(supply), cycles, keys, labels)
    return table, shown, bench


def late_limit(corner):
    """The measured setup of plaq_buf_x1 A at the grid point nearest to the chain's PC ramp, with the data index."""
    path = ROOT / "build" / "charz" / f"{corner}.json"
    try:
        charz = json.loads(path.read_text())
        group = next(group for group in charz["cells"]["plaq_buf_x1"]["constraints"]
                     if group["pin"] == "A" and group["type"] == "setup_rising")
        index = QUARTER * RISE_SPAN
        second = group["index_2"].index(LATE_SLEW)
        column = [row[second] for row in group["rise_constraint"]]
        distances = [abs(value - index) for value in group["index_1"]]

        # 6 ns lies halfway between 2 and 10 ns, so a tie takes the shorter allowance after the midpoint
        nearest = [number for number, distance in enumerate(distances) if distance == min(distances)]
        first = max(nearest, key=lambda number: column[number])
        limit = column[first]
    except (OSError, json.JSONDecodeError, KeyError, StopIteration, ValueError, IndexError, TypeError) as error:
        raise ChainError(f"{path} gives no setup of plaq_buf_x1 A: {error}") from None
    if not isinstance(limit, (int, float)):
        raise ChainError(f"{path}: the setup of plaq_buf_x1 A at {group['index_1'][first]} ns is {limit!r}")
    return limit, group["index_1"][first], column, group["index_1"]


def prepare(data, late, name, corners=("tt",)):
    cycles = len(data["a"])
    waves = stimulus(data, late)
    FOLDER.mkdir(parents=True, exist_ok=True)
    kind = f"late datum {LATE} ns after the PC midpoint" if late else "random data"
    title = f"four-phase chain of {', '.join(stage.cell for stage in STAGES[:-1])} and {STAGES[-1].cell}, {cycles} cycles of {kind}"
    decks = {}
    for corner in corners:
        decks[corner] = FOLDER / f"{name}_{corner}.sp"
        decks[corner].write_text(spice_deck(waves, cycles, title, corner=corner))
    testbench = FOLDER / f"{name}_tb.v"
    testbench.write_text(verilog_testbench(waves, cycles, title))
    return decks, testbench


def simulate(data, corners, late, name, pool):
    cycles = len(data["a"])
    decks, testbench = prepare(data, late, name, corners)
    verilog = pool.submit(run_verilog, testbench, cycles)
    spice = {corner: pool.submit(run_spice, decks[corner], corner, cycles) for corner in corners}
    (verilog_table, verilog_shown), verilog_seconds, warnings = verilog.result()
    expected = expected_levels(data)
    results = []
    for corner in corners:
        table, shown, bench = spice[corner].result()
        results.append(Result(
            corner, late, {"expected": expected, "iverilog": verilog_table, "ngspice": table},
            {"iverilog": verilog_shown, "ngspice": shown}, bench.folder, bench.seconds, verilog_seconds,
        ))
    return results, warnings


# ROM column read

def rom_contents(sbox=None, bit=ROM_BIT):
    return tuple((value >> bit) & 1 for value in (SBOX if sbox is None else sbox))


def rom_cell(datum):
    # a plaq_rombit1 pulls BL_N low, so the stage latches BL high
    return "plaq_rombit1" if datum else "plaq_rombit0"


def rom_keys(cycles):
    return [(ROM_STAGE, cycle) for cycle in range(cycles)]


def rom_expected(addresses, contents):
    return {(ROM_STAGE, cycle): contents[address] for cycle, address in enumerate(addresses)}


def rom_stimulus(addresses, words):
    if any(not 0 <= address < words for address in addresses):
        raise ChainError(f"an address in {addresses} is outside the {words} words")
    cycles = len(addresses)
    phases = sorted({(DRIVER_DEPTH - 1) % 4, (COLUMN_DEPTH - 1) % 4})
    waves = {f"pc{phase}": clock_wave(phase, cycles) for phase in phases}
    for word in range(words):
        selected = [int(address == word) for address in addresses]
        waves[f"w{word}"] = rail_wave(ADDRESS_DEPTH, selected, 1)
        waves[f"w{word}_n"] = rail_wave(ADDRESS_DEPTH, selected, 0)
    return waves


def rom_instances(contents):
    """(instance, cell, {pin: net}) of the wordline drivers, the bits and the bitline stage."""
    power = {"VGND": "vgnd", "VPWR": "vpwr", "VPB": "vpwr", "VNB": "vgnd"}
    driver, column = f"pc{(DRIVER_DEPTH - 1) % 4}", f"pc{(COLUMN_DEPTH - 1) % 4}"
    instances = []
    for word, datum in enumerate(contents):
        instances.append((f"word{word}", "plaq_buf_x2",
                          {"A": f"w{word}", "A_N": f"w{word}_n", "PC": driver, "Y": f"wl{word}", "Y_N": f"wl{word}_n"} | power))
        instances.append((f"bit{word}", rom_cell(datum), {"WL": f"wl{word}", "BL": "bl", "BL_N": "bl_n"} | power))
    instances.append((ROM_STAGE, "plaq_bitline_x2", {"BL": "bl", "BL_N": "bl_n", "PC": column} | power))
    return instances


def rom_deck(waves, contents, cycles, title, extracted=EXTRACTED, corner="tt"):
    instances = rom_instances(contents)
    cells = sorted({cell for _, cell, _ in instances})
    pins = {cell: subcircuit_pins(cell, extracted) for cell in cells}
    lines = [
        f"* {title}",
        "",
        f".param vdd=1.80 tc=25 cload={LOAD}",
        ".temp {tc}",
        *model_lines(corner),
        *(f".include {pins[cell][0]}" for cell in cells),
        "",
        "Vpwr vpwr 0 {vdd}",
        "Vgnd vgnd 0 0",
        "",
        "* power clocks",
        *(f"V{name} {name} 0 {pwl(points)}" for name, points in waves.items() if name.startswith("pc")),
        "",
        "* one-hot address",
        *(f"V{name} {name} 0 {pwl(points)}" for name, points in waves.items() if not name.startswith("pc")),
        "",
        "* column",
    ]
    for name, cell, connected in instances:
        missing = [pin for pin in pins[cell][1] if pin not in connected]
        if missing:
            raise ChainError(f"{pins[cell][0]}: pins {', '.join(missing)} of {cell} are not connected")
        lines.append(f"X{name} {' '.join(connected[pin] for pin in pins[cell][1])} {cell}")
    lines += ["Cload_bl bl 0 {cload}", "Cload_bl_n bl_n 0 {cload}", ""]

    stop = mid_hold(COLUMN_DEPTH, cycles - 1) + QUARTER / 2
    lines += [".control", f"tran {STEP} {stop:.4f}n 0 {LARGEST_STEP}"]
    for cycle in range(cycles):
        at = mid_hold(COLUMN_DEPTH, cycle)
        for rail, net in (("y", "bl"), ("y_n", "bl_n")):
            lines.append(f"meas tran {measure_name(ROM_STAGE, rail, cycle)} find v({net}) at={at:.4f}n")
    for cycle in range(cycles):
        names = [measure_name(ROM_STAGE, rail, cycle) for rail in ("y", "y_n")]
        lines.append(f"print {' '.join(names)} {'>' if cycle == 0 else '>>'} {benches.RESULTS_FILE}")
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def rom_testbench(waves, contents, cycles, title):
    instances = rom_instances(contents)
    nets = sorted({net for _, _, connected in instances for net in connected.values()} - set(waves) - {"vgnd", "vpwr"})
    prints = [(mid_hold(COLUMN_DEPTH, cycle), ROM_STAGE, cycle) for cycle in range(cycles)]
    lines = [
        f"// {title}",
        "`timescale 1ns/1ps",
        "",
        "module rom_tb;",
        "  supply0 vgnd;",
        "  supply1 vpwr;",
        f"  reg {', '.join(f'{name} = 0' for name in waves)};",
        f"  wire {', '.join(nets)};",
        "",
    ]
    for name, cell, connected in instances:
        lines.append(f"  {cell} {name} ({', '.join(f'.{pin}({net})' for pin, net in connected.items())});")
    lines += ["", *initial_block(waves, prints, lambda name: ("bl", "bl_n")), "endmodule", ""]
    return "\n".join(lines)


def rom_title(addresses, contents):
    return (f"ROM column of {len(contents)} words (bit {ROM_BIT} of the PRESENT S-box), plaq_buf_x2 wordline drivers "
            f"and a plaq_bitline_x2, {len(addresses)} reads")


def simulate_rom(addresses, corners, pool, contents=None, name="rom", extracted=EXTRACTED):
    contents = rom_contents() if contents is None else tuple(contents)
    cycles = len(addresses)
    waves = rom_stimulus(addresses, len(contents))
    title = rom_title(addresses, contents)
    FOLDER.mkdir(parents=True, exist_ok=True)
    decks = {}
    for corner in corners:
        decks[corner] = FOLDER / f"{name}_{corner}.sp"
        decks[corner].write_text(rom_deck(waves, contents, cycles, title, extracted, corner))
    testbench = FOLDER / f"{name}_tb.v"
    testbench.write_text(rom_testbench(waves, contents, cycles, title))

    keys, labels = rom_keys(cycles), ("BL", "BL_N")
    cells = {cell for _, cell, _ in rom_instances(contents)}
    verilog = pool.submit(run_verilog, testbench, cycles, "iverilog", cells, keys, labels)
    spice = {corner: pool.submit(run_spice, decks[corner], corner, cycles, "ngspice", keys, labels) for corner in corners}
    (verilog_table, verilog_shown), verilog_seconds, warnings = verilog.result()
    expected = rom_expected(addresses, contents)
    results = []
    for corner in corners:
        table, shown, bench = spice[corner].result()
        results.append(Result(
            corner, False, {"expected": expected, "iverilog": verilog_table, "ngspice": table},
            {"iverilog": verilog_shown, "ngspice": shown}, bench.folder, bench.seconds, verilog_seconds,
        ))
    return results, warnings


# report

def chain_table():
    lines = ["| stage | cell | phase | inputs | function |", "|---|---|---|---|---|"]
    for stage in STAGES:
        inputs = ", ".join(f"{pin} from {source}" for pin, source in stage.inputs)
        lines.append(f"| {stage.name} | {stage.cell} | pc{stage.phase} | {inputs} | Y = {SLICES[stage.cell].function} |")
    return lines


def coverage(data):
    expected = expected_levels(data)
    cycles = len(data["a"])
    lines = ["| stage | cycles with 1 | toggles |", "|---|---|---|"]
    for stage in STAGES:
        values = [expected[(stage.name, cycle)] for cycle in range(cycles)]
        toggles = sum(1 for before, after in zip(values, values[1:]) if before != after)
        lines.append(f"| {stage.name} | {sum(values)} of {cycles} | {toggles} |")
    return lines


def late_rows(result):
    expected, verilog, spice = (result.tables[name] for name in ("expected", "iverilog", "ngspice"))
    cycles = max(cycle for _, cycle in expected) + 1

    def text(value):
        return {None: "?"}.get(value, str(value))

    names = " ".join(stage.name for stage in STAGES)
    lines = [f"| cycle | datum on a | ngspice {names} | iverilog {names} |", "|---|---|---|---|"]
    for cycle in range(cycles):
        row = [text(table[(stage.name, cycle)]) for table in (spice, verilog) for stage in STAGES]
        lines.append(f"| {cycle} | {expected[('s0', cycle)]} | {' '.join(row[:len(STAGES)])} | {' '.join(row[len(STAGES):])} |")
    return lines


def rom_rows(roms, addresses, contents):
    corners = [result.corner for result in roms]
    lines = ["| cycle | word | S-box | bit cell | expected BL | " + " | ".join(f"ngspice {corner}" for corner in corners)
             + " | iverilog |", "|---" * (len(corners) + 6) + "|"]

    def text(value):
        return {None: "?"}.get(value, str(value))

    for cycle, address in enumerate(addresses):
        key = (ROM_STAGE, cycle)
        spice = " | ".join(text(result.tables["ngspice"].get(key)) for result in roms)
        lines.append(f"| {cycle} | {address} | {SBOX[address]:X} | {rom_cell(contents[address])} | {contents[address]} "
                     f"| {spice} | {text(roms[0].tables['iverilog'].get(key))} |")
    return lines


def write_report(path, command, seed, cycles, data, results, lates, limits, warnings, seconds, roms=(), addresses=()):
    lines = [
        "# Four-phase chain bench",
        "",
        f"Made by `{command}` on commit {benches.commit()}, with seed {seed} and {cycles} cycles, in {seconds:.0f} s of "
        "wall time.",
        "",
        f"{len(STAGES)} slices on the four phases are simulated twice from the same stimulus, once as their Verilog models "
        "(cells/CELL/CELL.v) in iverilog and once as the extracted netlists (build/extracted/CELL.spice) in ngspice. "
        "The datum that each stage holds is read in the middle of its hold quarter in every cycle, and both "
        "simulations must give the function of the inputs there.",
        "",
        *chain_table(),
        "",
        "The power clocks are trapezoids of 40 ns in quarters of 10 ns (wait, rise, hold, fall), and each phase lags "
        "the one before by 10 ns. The sources a, b, c and d behave as ideal slices on pc3, pc0, pc1 and pc2, and e and f on pc3. The rail of each "
        "datum follows that clock up, holds and returns to 00 with it, so every input rises while its stage's PC is "
        "low and falls while it is high. The data of a to f are drawn from Python's random generator with the "
        "seed above. Both rails of the last stage carry 3 fF.",
        "",
        "ngspice runs the generated deck build/chain/chain.sp on one thread. A hold gives a datum when one rail is at "
        "90% of the supply or above and the other at 10% or below, and anything else is undecided, which fails. "
        "iverilog (with -gspecify) runs build/chain/chain_tb.v, in which every wave of the deck becomes an event at "
        "its Liberty threshold (50% of a rise, 20% of a fall), and the outputs are printed by $strobe at the same "
        "mid-hold times.",
        "",
        "## Result",
        "",
        "| corner | holds judged | disagreements | ngspice (s) | iverilog (s) | ngspice run |",
        "|---|---|---|---|---|---|",
    ]
    for result in results:
        lines.append(
            f"| {result.corner} | {len(judged(cycles))} | {len(result.problems)} | {result.spice_seconds:.1f} "
            f"| {result.verilog_seconds:.1f} | {benches.relative(result.spice_folder)} |"
        )
    for result in results:
        if result.problems:
            lines += ["", f"Disagreements at {result.corner}:", "", *(f"- {line}" for line in result.problems)]
    lines += ["", "The expected data exercise every stage as follows.", "", *coverage(data), ""]
    count = len([line for line in warnings.splitlines() if "Timing checks are not supported" in line])
    if count:
        lines += [
            f"iverilog warns {count} times that timing checks are not supported, so the models' $setup and $hold "
            "are not checked in this bench.",
            "",
        ]

    if roms:
        contents = rom_contents()
        words = " ".join(f"{value:X}" for value in SBOX)
        lines += [
            "## ROM column read",
            "",
            f"Another run reads every word of a ROM column of {len(contents)} bits, programmed with bit {ROM_BIT} of the "
            f"PRESENT S-box ({words}), so that words of both plaq_rombit0 and plaq_rombit1 are read. Each word "
            "has a plaq_buf_x2 wordline driver on pc3 and a bit cell on the shared pair bl and bl_n, which a "
            "plaq_bitline_x2 on pc0 reads. The drivers take a one-hot dual-rail address from sources that behave as "
            "slices on pc2, and one word is read a cycle in address order. Both bitlines carry 3 fF, and the false "
            "wordlines carry no dummy load. The deck build/chain/rom_CORNER.sp and the testbench build/chain/rom_tb.v "
            "are written from one set of waves, as for the chain, and the stage's BL and BL_N are judged in the "
            "middle of its hold quarter. BL = 1 is expected after a read of a plaq_rombit1 word.",
            "",
            "| corner | reads judged | disagreements | ngspice (s) | iverilog (s) | ngspice run |",
            "|---|---|---|---|---|---|",
        ]
        for result in roms:
            lines.append(
                f"| {result.corner} | {len(addresses)} | {len(result.problems)} | {result.spice_seconds:.1f} "
                f"| {result.verilog_seconds:.1f} | {benches.relative(result.spice_folder)} |"
            )
        for result in roms:
            if result.problems:
                lines += ["", f"Disagreements at {result.corner}:", "", *(f"- {line}" for line in result.problems)]
        lines += ["", *rom_rows(roms, addresses, contents), ""]

    if lates:
        lines += [
            "## Late datum",
            "",
            f"In a second run the datum on a reaches its 50% point {LATE:g} ns after the PC midpoint of s0, as a "
            f"{LATE_SLEW:g} ns transition (20 to 80%), and returns to 00 with pc3 as before. The clocks are those "
            f"of the first run. The data on a are {' '.join(map(str, LATE_PATTERN))}, with b held at 1 and c at 0 "
            "so that every stage holds the datum of a. The chain's PC ramp of 10 ns is a transition of 6 ns, which "
            "lies halfway between two points of the characterised setup table of plaq_buf_x1 A "
            f"(build/charz/CORNER.json, data transition {LATE_SLEW:g} ns), and the shorter allowance is taken. A "
            "negative setup is an arrival after the midpoint.",
            "",
        ]
        indices = limits[lates[0].corner][3]
        lines += [
            "| corner | " + " | ".join(f"setup, PC transition {index:g} ns (ns)" for index in indices)
            + " | limit taken (ns) | arrival after the midpoint (ns) | ngspice run |",
            "|---" * (len(indices) + 4) + "|",
        ]
        for result in lates:
            limit, index, column, _ = limits[result.corner]
            values = " | ".join("n/a" if value is None else f"{value:.2f}" for value in column)
            lines.append(
                f"| {result.corner} | {values} | {limit:.2f} at {index:g} ns | {LATE:g} "
                f"| {benches.relative(result.spice_folder)} |"
            )
        for result in lates:
            wrong = {name: sum(1 for key, value in result.tables[name].items() if value != result.tables["expected"][key])
                     for name in ("ngspice", "iverilog")}
            lines += [
                "",
                f"At {result.corner} the transistors differ from the expected data at {wrong['ngspice']} holds and "
                f"the models at {wrong['iverilog']} holds (? is undecided).",
                "",
                *late_rows(result),
            ]
        lines += [
            "",
            "The Verilog model samples at the PC rise, where the late rail is still at 0, so a model slice evaluates "
            "00 as the datum 0 whatever arrives later, and a late 1 is lost. A late 0 comes out right by chance. The "
            "transistors take the late datum in both directions. The published setup is the larger of the measured "
            "limit and zero (0 ns in cells/plaq_buf_x1/plaq_buf_x1.v), so by the committed views this arrival "
            "violates setup, while the extracted slice takes the datum. iverilog does not check the violation. This "
            "run is a demonstration and does not decide the exit code.",
            "",
        ]

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plaq.chain",
                                     description="run a four-phase chain as Verilog models and as extracted netlists")
    parser.add_argument("--corner", nargs="+", default=["tt"], choices=sorted(benches.CORNERS))
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--no-late", action="store_true", help="skip the late-datum run")
    parser.add_argument("--no-rom", action="store_true", help="skip the ROM column read")
    parser.add_argument("--report", type=Path, default=REPORT)
    options = parser.parse_args(argv)
    if options.cycles < 2:
        parser.error("--cycles must be at least 2")
    corners = list(dict.fromkeys(options.corner))
    data = random_data(options.seed, options.cycles)

    start = time.monotonic()
    try:
        limits = {} if options.no_late else {corner: late_limit(corner) for corner in corners}
        for corner, (limit, index, *_) in limits.items():
            if LATE >= -limit:
                raise ChainError(f"a datum {LATE} ns after the midpoint is outside the measured setup of {limit:.2f} ns at {corner}")
        # the runs only wait on their simulations, which share one pool
        addresses = [] if options.no_rom else list(range(len(SBOX)))
        with ThreadPoolExecutor(max_workers=cores()) as pool, ThreadPoolExecutor(max_workers=3) as outer:
            running = outer.submit(simulate, data, corners, False, "chain", pool)
            late = None if options.no_late else outer.submit(simulate, late_data(), corners, True, "chain_late", pool)
            rom = outer.submit(simulate_rom, addresses, corners, pool) if addresses else None
            results, warnings = running.result()
            lates = late.result()[0] if late else []
            roms = rom.result()[0] if rom else []
    except (ChainError, benches.BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"plaq.chain: error: {error}", file=sys.stderr)
        return 2
    seconds = time.monotonic() - start

    failed = False
    for result in results:
        problems = result.problems
        for line in problems:
            print(f"{result.corner}: {line}")
        print(f"{result.corner}: {len(judged(options.cycles))} holds, {len(problems)} disagreements, "
              f"ngspice {result.spice_seconds:.1f} s, iverilog {result.verilog_seconds:.1f} s, {benches.relative(result.spice_folder)}")
        failed = failed or bool(problems)
    for result in roms:
        for line in result.problems:
            print(f"{result.corner} rom: {line}")
        print(f"{result.corner} rom: {len(addresses)} reads, {len(result.problems)} disagreements, "
              f"ngspice {result.spice_seconds:.1f} s, {benches.relative(result.spice_folder)}")
        failed = failed or bool(result.problems)
    for result in lates:
        for line in result.problems:
            print(f"{result.corner} late: {line}")
        print(f"{result.corner} late: {len(result.problems)} holds differ, ngspice {result.spice_seconds:.1f} s, "
              f"{benches.relative(result.spice_folder)}")

    command = "python -m plaq.chain " + " ".join(argv if argv is not None else sys.argv[1:])
    write_report(options.report, command.strip(), options.seed, options.cycles, data, results, lates, limits, warnings, seconds,
                 roms, addresses)
    print(f"wall time {seconds:.1f} s, wrote {benches.relative(options.report)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
