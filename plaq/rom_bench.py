import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import benches
from .cpus import cores
from .report import table
from .rom import SBOX
from .views.rom import BITS, NAME, every_pair, every_word

ROOT = benches.ROOT
BENCH = ROOT / "benches" / "rom_read.sp"
NETLIST = ROOT / "build" / "extracted" / f"{NAME}.spice"
RUNS = ROOT / "build" / "rom_bench"
REPORT = ROOT / "reports" / "rom_charge.md"
FIGURES = ("errors", "high_min", "low_max", "energy_fj")

# ns; the linearised waveforms hold one point every STEP_PS
PERIOD = 40
QUARTER = 10
STEP_PS = 10
POINTS_PER_NS = 1000 // STEP_PS
LOAD = "3f"
PHASES = 4

# The step limit is twice that of the phase benches, which halves the run time. Probes at tt kept the
# energy of a read within 0.03% of a run at 0.05 ns, and 0.2 ns moved it by 0.45%.
MAX_STEP = "100p"

# pc0 rises 10 ns into each period, and phase k + 1 lags phase k by a quarter
DELAYS = tuple(((phase + 1) * QUARTER) % PERIOD for phase in range(PHASES))

# times after an address starts to arrive with pc3
CHANGE = PERIOD - QUARTER / 2
EDGE = 0.1
JUDGED = PERIOD + 2 * QUARTER + QUARTER / 2
WINDOW_START = 2 * QUARTER

# hand figures of the architecture's ROM section at tt
HAND_WORDLINE_CHANGED_FJ = 30.6
HAND_WORDLINE_REPEATED_FJ = 19.7
HAND_BIT_FC = (14.0, 18.0)
READ_LINE = re.compile(r"^read (\S+) (\S+) (\S+) (\S+)$", re.MULTILINE)


class StudyError(benches.BenchError):
    pass


# the order of reads

def bench_order():
    """Every word once after the word before it, with the walk's next address after the last."""
    walk = every_word()
    return walk + [walk[1]]


def segments(count, walk=None):
    """Orders of `count` runs that together read every pair of `walk` once, each with the address before its first
    pair in front and the walk's next address behind."""
    walk = every_pair() if walk is None else list(walk)
    pairs = len(walk) - 1
    if not 1 <= count <= pairs:
        raise ValueError(f"{count} segments of {pairs} pairs")
    bounds = [1 + pairs * index // count for index in range(count + 1)]
    orders = []
    for first, last in zip(bounds, bounds[1:]):
        after = walk[last] if last < len(walk) else walk[1]
        orders.append(walk[first - 1:last] + [after])
    return orders


def pairs_of(walk):
    return [(walk[index - 1], walk[index]) for index in range(1, len(walk))]


def judged_pairs(order):
    return pairs_of(order[:-1])


def hamming(first, second):
    return bin(first ^ second).count("1")


# the deck

def nanoseconds(value):
    return f"{value:g}n"


def address_source(bit, order):
    values = [(address >> bit) & 1 for address in order]
    lines = [f"Vbit_a{bit} bit_a{bit} 0 PWL(0 {values[0]}"]
    for cycle in range(1, len(values)):
        change = (cycle - 1) * PERIOD + CHANGE
        lines.append(f"+ {nanoseconds(change - EDGE)} {values[cycle - 1]} {nanoseconds(change + EDGE)} {values[cycle]}")
    lines[-1] += ")"
    return lines


def instance():
    address = [f"a{bit}" for bit in range(BITS)]
    data = [f"d{bit}" for bit in range(BITS)]
    nodes = address + [f"{pin}_n" for pin in address] + data + [f"{pin}_n" for pin in data]
    nodes += [f"pc{phase}" for phase in range(PHASES)] + ["0", "vpwr"]
    return f"X1 {' '.join(nodes)} {NAME}"


def deck(order, name="rom_read", netlist="../build/extracted/plaq_rom16.spice", per_read=False):
    if len(order) < 3:
        raise ValueError("an order needs a settling read, a judged read and the address after it")
    judged = len(order) - 2
    stop = len(order) * PERIOD
    points = stop * POINTS_PER_NS + 1
    spoken = " ".join(str(address) for address in order)
    lines = [
        f"* {NAME} reading the PRESENT S-box on the four-phase clock",
        "* written by python -m plaq.rom_bench from plaq.rom.SBOX",
        "",
        f".param vdd=1.80 cload={LOAD}",
        ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
        f".include {netlist}",
        "",
        "Vpwr vpwr 0 {vdd}",
        "",
        "* phases 0 to 3, T = 40 ns in quarters of wait, evaluate, hold and recover",
    ]
    for phase, delay in enumerate(DELAYS):
        lines.append(f"Vpc{phase} pc{phase} 0 PULSE(0 {{vdd}} {nanoseconds(delay)} 10n 10n 10n 40n)")
    lines += [
        "",
        f"* addresses by cycle: {spoken}",
        "* The first settles and the last only loads the address register in the last judged period.",
    ]
    for bit in range(BITS):
        lines += address_source(bit, order)
    lines += ["", "* dual-rail address follows pc3 and returns to 00"]
    for bit in range(BITS):
        lines.append(f"Ba{bit} a{bit} 0 V = v(pc3) * v(bit_a{bit})")
        lines.append(f"Ba{bit}_n a{bit}_n 0 V = v(pc3) * (1 - v(bit_a{bit}))")
    lines += ["", instance()]
    for bit in range(BITS):
        lines += [f"Cd{bit} d{bit} 0 {{cload}}", f"Cd{bit}_n d{bit}_n 0 {{cload}}"]
    lines.append("")
    return "\n".join(lines + measurement(name, order, judged, stop, points, per_read)) + "\n"


def measurement(name, order, judged, stop, points, per_read):
    rails = [f"v(d{bit})" for bit in range(BITS)] + [f"v(d{bit}_n)" for bit in range(BITS)]
    clocks = [f"v(pc{phase})" for phase in range(PHASES)]
    currents = [f"i(vpc{phase})" for phase in range(PHASES)]
    saved = " ".join(clocks + currents + ["v(vpwr)"] + rails)
    lines = [
        ".control",
        f"save {saved}",
        f"tran {STEP_PS}p {stop}n 0 {MAX_STEP}",
        "",
        "* a run that stopped early or lost a waveform exits 1",
        "let reached = 0",
        "let reached = time[length(time) - 1]",
        f"if reached < {stop - 0.01:g}n",
        f'  echo "{name}: the transient stopped at $&reached s"',
        "  quit 1",
        "end",
        f"linearize {saved}",
        "let points = 0",
        "let points = length(v(d0))" + "".join(f" + 0 * length({vector})" for vector in rails[1:] + clocks + currents),
        f"if points < {points}",
        f'  echo "{name}: $&points linearised points, {points} expected"',
        "  quit 1",
        "end",
        "",
        "let supply = v(vpwr)[0]",
        "let power = -(" + " + ".join(f"v(pc{phase}) * i(vpc{phase})" for phase in range(PHASES)) + ")",
        "let drawn = integ(power)",
        "let current = -(" + " + ".join(currents) + ")",
        "let taken = integ(current)",
        "",
        "* word bits of each cycle's address",
    ]
    for bit in range(BITS):
        lines.append(f"compose word_{bit} values " + " ".join(str((SBOX[address] >> bit) & 1) for address in order))
    lines += [
        "",
        "let errors = 0",
        "let high_min = 2",
        "let low_max = -1",
        "let energy_sum = 0",
        "let counted = 0",
        "let high = 0",
        "let low = 0",
        "let step = 0",
        "let charge = 0",
        "let cycle = 1",
        f"repeat {judged}",
        "  unlet high low step charge",
        f"  let middle = (cycle * {PERIOD} + {JUDGED:g}) * {POINTS_PER_NS}",
        "  let wrong_bits = 0",
        "  let high_read = 2",
        "  let low_read = -1",
    ]
    for bit in range(BITS):
        lines += [
            f"  let true_rail = v(d{bit})[middle] / supply",
            f"  let false_rail = v(d{bit}_n)[middle] / supply",
            f"  let high = word_{bit}[cycle] * true_rail + (1 - word_{bit}[cycle]) * false_rail",
            f"  let low = word_{bit}[cycle] * false_rail + (1 - word_{bit}[cycle]) * true_rail",
            "  let wrong = 0",
            "  if high < 0.5",
            "    let wrong = 1",
            "  end",
            "  if low > 0.5",
            "    let wrong = 1",
            "  end",
            "  let wrong_bits = wrong_bits + wrong",
            "  if high < high_read",
            "    let high_read = high",
            "  end",
            "  if low > low_read",
            "    let low_read = low",
            "  end",
        ]
    lines += [
        "  let errors = errors + wrong_bits",
        "  if high_read < high_min",
        "    let high_min = high_read",
        "  end",
        "  if low_read > low_max",
        "    let low_max = low_read",
        "  end",
        "",
        "  * the read's period starts as pc1 starts to rise for its address",
        f"  let start = (cycle * {PERIOD} + {WINDOW_START}) * {POINTS_PER_NS}",
        f"  let finish = start + {PERIOD * POINTS_PER_NS}",
        "  let step = drawn[finish] - drawn[start]",
        "  let charge = taken[finish] - taken[start]",
        "  let energy_sum = energy_sum + step",
    ]
    if per_read:
        lines.append('  echo "read $&cycle $&wrong_bits $&charge $&step"')
    lines += [
        "",
        "  * a read counts only when every figure of it was computed",
        "  let counted = counted + 1 + 0 * (high + low + step + charge)",
        "  let cycle = cycle + 1",
        "end",
        f"let energy_fj = energy_sum / {judged} * 1e15",
        "",
        "* figures",
        f"if counted < {judged}",
        f'  echo "{name}: $&counted of {judged} reads were judged"',
        "  quit 1",
        "end",
        "set figures = ( " + " ".join(FIGURES) + " )",
        "print $figures",
        "print $figures > results.txt",
        ".endc",
        "",
        ".end",
    ]
    return lines


# runs

def run(deck_path, corner="tt", runs=RUNS, executable="ngspice", timeout=3600, netlist=NETLIST):
    if not Path(netlist).is_file():
        raise benches.BenchError(f"{benches.relative(netlist)} is missing (run `signoff extract signoff/plaq.toml {NAME} --to build/extracted`)")
    supply, temperature = benches.CORNERS[corner]
    return benches.run(deck_path, FIGURES, corner, {"vdd": supply}, executable=executable, timeout=timeout,
                       runs=runs, temperature=temperature)


@dataclass
class Read:
    previous: int
    address: int
    wrong_bits: int
    charge: float
    energy: float

    @property
    def distance(self):
        return hamming(SBOX[self.previous], SBOX[self.address])

    @property
    def repeated(self):
        return int(self.previous == self.address)


def reads_of(log, order):
    """The reads that a segment's run echoed, in order, each checked against the pair it should hold."""
    pairs = judged_pairs(order)
    found = READ_LINE.findall(log)
    if len(found) != len(pairs):
        raise StudyError(f"{len(found)} of {len(pairs)} reads were echoed")
    reads = []
    for index, ((cycle, wrong, charge, energy), (previous, address)) in enumerate(zip(found, pairs), 1):
        try:
            values = [float(value) for value in (cycle, wrong, charge, energy)]
        except ValueError:
            raise StudyError(f"read {index}: cannot parse {cycle} {wrong} {charge} {energy}") from None
        if not all(math.isfinite(value) for value in values):
            raise StudyError(f"read {index}: {cycle} {wrong} {charge} {energy}")
        if round(values[0]) != index:
            raise StudyError(f"read {index} was echoed as read {cycle}")
        reads.append(Read(previous, address, round(values[1]), values[2], values[3]))
    return reads


def run_segment(index, order, folder, executable="ngspice", netlist=NETLIST):
    path = Path(folder) / f"rom_pairs_{index}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck(order, name=f"rom_pairs_{index}", netlist=str(Path(netlist).resolve()), per_read=True))
    bench = run(path, "tt", runs=folder, executable=executable, netlist=netlist)
    return bench, reads_of((bench.folder / "ngspice.log").read_text(), order)


def study(workers=None, executable="ngspice", runs=RUNS, netlist=NETLIST):
    if not Path(netlist).is_file():
        raise benches.BenchError(f"{benches.relative(netlist)} is missing (run `signoff extract signoff/plaq.toml {NAME} --to build/extracted`)")
    workers = workers or cores()
    orders = segments(workers)
    folder = Path(runs) / time.strftime("study_%Y%m%d_%H%M%S")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_segment, index, order, folder, executable, netlist) for index, order in enumerate(orders)]
        results = [future.result() for future in futures]
    reads = [read for _, segment in results for read in segment]
    if sorted((read.previous, read.address) for read in reads) != sorted(pairs_of(every_pair())):
        raise StudyError("the segments did not read every address pair exactly once")
    return orders, [bench for bench, _ in results], reads


# statistics

def pearson_written(x, y):
    """Pearson's r as the sum of products of deviations over the root of the product of their sums of squares."""
    count = len(x)
    if count != len(y) or count < 2:
        raise ValueError("Pearson's r needs two series of the same length, at least two long")
    mean_x = sum(x) / count
    mean_y = sum(y) / count
    products = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y))
    squares_x = sum((a - mean_x) ** 2 for a in x)
    squares_y = sum((b - mean_y) ** 2 for b in y)
    if squares_x == 0 or squares_y == 0:
        raise ValueError("Pearson's r is undefined for a constant series")
    return products / math.sqrt(squares_x * squares_y)


def pearson(x, y, tolerance=1e-9):
    written = pearson_written(x, y)
    computed = float(numpy.corrcoef(numpy.asarray(x, float), numpy.asarray(y, float))[0, 1])
    if abs(computed - written) > tolerance:
        raise StudyError(f"numpy gives r = {computed!r} and the written formula {written!r}")
    return computed


@dataclass
class Figures:
    reads: int
    errors: int
    energy_mean_fj: float
    energy_ned: float
    energy_nsd: float
    charge_mean_fc: float
    charge_ned: float
    charge_nsd: float
    r_distance: float
    r_repeated: float
    slope_fc: float
    repeat_step_fc: float
    energy_repeated_fj: float
    energy_changed_fj: float
    charge_by_distance: dict


def figures(reads):
    charge = numpy.array([read.charge for read in reads]) * 1e15
    energy = numpy.array([read.energy for read in reads]) * 1e15
    distance = numpy.array([read.distance for read in reads], float)
    repeated = numpy.array([read.repeated for read in reads], float)

    # charge = a + b * distance + c * repeated, by least squares
    design = numpy.column_stack([numpy.ones_like(distance), distance, repeated])
    (_, slope, repeat_step), *_ = numpy.linalg.lstsq(design, charge, rcond=None)

    return Figures(
        reads=len(reads),
        errors=sum(read.wrong_bits for read in reads),
        energy_mean_fj=float(energy.mean()),
        energy_ned=float((energy.max() - energy.min()) / energy.max()),
        energy_nsd=float(energy.std() / energy.mean()),
        charge_mean_fc=float(charge.mean()),
        charge_ned=float((charge.max() - charge.min()) / charge.max()),
        charge_nsd=float(charge.std() / charge.mean()),
        r_distance=pearson(charge, distance),
        r_repeated=pearson(charge, repeated),
        slope_fc=float(slope),
        repeat_step_fc=float(repeat_step),
        energy_repeated_fj=float(energy[repeated == 1].mean()),
        energy_changed_fj=float(energy[repeated == 0].mean()),
        charge_by_distance={int(hd): (int((distance == hd).sum()), float(charge[distance == hd].mean()))
                            for hd in sorted(set(distance))},
    )


def within_factor(value, low, high, factor=2):
    return low / factor <= value <= high * factor


# report

def write_report(path, command, orders, runs, result, seconds):
    hand_low, hand_high = HAND_BIT_FC
    hand_step = HAND_WORDLINE_CHANGED_FJ - HAND_WORDLINE_REPEATED_FJ
    step = result.energy_changed_fj - result.energy_repeated_fj
    slope_holds = within_factor(result.slope_fc, hand_low, hand_high)
    lengths = ", ".join(str(len(order) - 2) for order in orders)
    lines = [
        f"# Charge of {NAME} over every address pair",
        "",
        f"{NAME} was read at tt over all {result.reads} successive address pairs of the de Bruijn order of "
        "plaq.views.rom.every_pair, through its extracted netlist "
        f"({benches.relative(NETLIST)}) with the sources, loads and judged points of benches/rom_read.sp "
        f"(3 fF on every D rail, T = {PERIOD} ns). The order was split into {len(orders)} runs of "
        f"{lengths} pairs, each with one settling read of the address before its first pair and the walk's next "
        "address behind its last, and each run was one ngspice process on one thread.",
        "",
        f"Made by `{command}` on commit {benches.commit()}, in {seconds:.0f} s of wall time on "
        f"{len(orders)} CPUs. The figures describe the plain 2N-2N2P slice and none of them is a pass mark.",
        "",
        "A read's period starts as pc1 starts to rise for its address and lasts one period, so it holds the "
        "predecoder, decoder, wordline and bitline evaluations of that read and the address register's evaluation "
        "of the next address. Charge and energy are drawn from the four PC sources together, net of what they "
        "recover in the same period. The output Hamming distance is taken between the S-box words of the previous "
        "and the present address, and repetition is 1 when the address equals the one before.",
        "",
        "## Figures",
        "",
    ]
    lines += table(["figure", "value"], [
        ["reads", result.reads],
        ["bits read wrong", result.errors],
        ["mean energy a read (fJ)", f"{result.energy_mean_fj:.2f}"],
        ["energy NED, (max - min) / max", f"{result.energy_ned:.4f}"],
        ["energy NSD, std / mean", f"{result.energy_nsd:.4f}"],
        ["mean charge a read (fC)", f"{result.charge_mean_fc:.2f}"],
        ["charge NED", f"{result.charge_ned:.4f}"],
        ["charge NSD", f"{result.charge_nsd:.4f}"],
        ["Pearson's r, charge and output Hamming distance", f"{result.r_distance:.4f}"],
        ["Pearson's r, charge and address repetition", f"{result.r_repeated:.4f}"],
    ])
    lines += [
        "",
        "Each r is computed with numpy.corrcoef and with the written formula, "
        "r = sum((x - mean x)(y - mean y)) / sqrt(sum((x - mean x)^2) sum((y - mean y)^2)), and the run stops if "
        "the two differ by more than 1e-9.",
        "",
        "## Charge by output Hamming distance",
        "",
        "A repeated address gives distance 0 and only a repeated address does, because the S-box is a permutation.",
        "",
    ]
    lines += table(["distance", "reads", "mean charge (fC)"],
                   [[hd, count, f"{mean:.2f}"] for hd, (count, mean) in result.charge_by_distance.items()])
    lines += [
        "",
        "## Against the hand figures",
        "",
        "A least-squares fit of the charge to the output Hamming distance and to repetition gives "
        f"{result.slope_fc:.2f} fC a bit and {result.repeat_step_fc:+.2f} fC for a repeated address. The "
        f"architecture's figure of {hand_low:g} to {hand_high:g} fC a bit for each bitline pair "
        f"{'is' if slope_holds else 'is not'} met within a factor of 2 ({hand_low / 2:g} to {hand_high * 2:g} fC). "
        "The fit takes the charge of the whole slice, so any part of the address register's and predecoders' charge "
        "that follows the output distance through the S-box is counted in the slope.",
        "",
        f"A changed address draws {result.energy_changed_fj:.2f} fJ a read and a repeated one "
        f"{result.energy_repeated_fj:.2f} fJ, {step:.2f} fJ apart. The hand figure of the wordline stage alone is "
        f"{HAND_WORDLINE_CHANGED_FJ:g} against {HAND_WORDLINE_REPEATED_FJ:g} fJ, {hand_step:.1f} fJ apart. The "
        "measured difference also holds the bitline pairs, whose outputs change with every changed address, so it "
        "is given for reference and is not the compared point.",
        "",
        "## Runs",
        "",
    ]
    lines += table(["run", "pairs", "ngspice (s)", "folder"],
                   [[index, len(order) - 2, f"{bench.seconds:.0f}", benches.relative(bench.folder)]
                    for index, (order, bench) in enumerate(zip(orders, runs))])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plaq.rom_bench", description=f"write benches/rom_read.sp, or study the charge of {NAME} over every address pair")
    parser.add_argument("--out", default=str(BENCH), help="deck to write (default: benches/rom_read.sp)")
    parser.add_argument("--study", action="store_true", help="read every address pair at tt and write the report")
    parser.add_argument("--report", default=str(REPORT), help="report of the study (default: reports/rom_charge.md)")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable")
    parser.add_argument("--netlist", default=str(NETLIST), help="extracted netlist of the study")
    options = parser.parse_args(argv)

    if not options.study:
        target = Path(options.out)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(deck(bench_order()))
        print(f"wrote {benches.relative(target)}")
        return 0

    start = time.monotonic()
    try:
        orders, runs, reads = study(executable=options.ngspice, netlist=options.netlist)
        result = figures(reads)
        seconds = time.monotonic() - start
        command = "python -m plaq.rom_bench " + " ".join(argv if argv is not None else sys.argv[1:])
        report = write_report(options.report, command, orders, runs, result, seconds)
    except (benches.BenchError, ValueError) as error:
        print(f"plaq.rom_bench: error: {error}", file=sys.stderr)
        return 2
    for index, bench in enumerate(runs):
        print(f"segment {index}  {len(orders[index]) - 2} pairs  {bench.seconds:6.1f} s  {benches.relative(bench.folder)}")
    print(f"errors = {result.errors}")
    print(f"energy_mean_fj = {result.energy_mean_fj:.3f}")
    print(f"energy_ned = {result.energy_ned:.4f}")
    print(f"energy_nsd = {result.energy_nsd:.4f}")
    print(f"r_distance = {result.r_distance:.4f}")
    print(f"r_repeated = {result.r_repeated:.4f}")
    print(f"slope_fc = {result.slope_fc:.3f}")
    print(f"wall_s = {seconds:.0f}")
    print(f"wrote {benches.relative(report)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
