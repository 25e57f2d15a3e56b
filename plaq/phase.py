import argparse
import sys
from pathlib import Path

from . import benches
from .cells import SLICES
from .views.vectors import de_bruijn

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# bench of each slice, as the specification names them
NAMES = {name: f"phase_{cell.prefix}" for name, cell in SLICES.items()}
FIGURES = ("errors", "high_min", "low_max", "residual_max", "energy_fj")

# ns; the linearised waveforms hold one point every STEP_PS
PERIOD = 40
QUARTER = 10
STEP_PS = 10
POINTS_PER_NS = 1000 // STEP_PS
LOAD = "3f"

# the datum changes while the previous phase is low, and PC is at 10% of vdd 1 ns into its rise
CHANGE = PERIOD - QUARTER / 2
EDGE = 0.1
MIDDLE_OF_HOLD = 2 * QUARTER + QUARTER / 2
RISE_AT_TENTH = QUARTER + QUARTER / 10


def nanoseconds(value):
    return f"{value:g}n"


def bit_source(pair, column):
    lines = [f"Vbit_{pair.lower()} bit_{pair.lower()} 0 PWL(0 {column[0]}"]
    for cycle in range(1, len(column)):
        change = (cycle - 1) * PERIOD + CHANGE
        lines.append(
            f"+ {nanoseconds(change - EDGE)} {column[cycle - 1]} {nanoseconds(change + EDGE)} {column[cycle]}"
        )
    lines[-1] += ")"
    return lines


def deck(cell):
    name = NAMES[cell.name]
    data = de_bruijn(list(cell.data))
    judged = len(data) - 1
    stop = len(data) * PERIOD
    points = stop * POINTS_PER_NS + 1
    outputs = [cell.output(datum) for datum in data]

    ports = " ".join(rail.lower() for rail in cell.inputs)
    described = " ".join("".join(str(value) for value in datum) for datum in data)

    lines = [
        f"* {cell.name} on one phase of the four-phase clock",
        f"* written by python -m plaq.phase from the description of {cell.name} in plaq/cells",
        "",
        f".param vdd=1.80 cload={LOAD}",
        ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
        f".include ../build/extracted/{cell.name}.spice",
        "",
        "Vpwr vpwr 0 {vdd}",
        "",
        "* this phase and the one before it, T = 40 ns in quarters of wait, evaluate, hold and recover",
        "Vpc pc 0 PULSE(0 {vdd} 10n 10n 10n 10n 40n)",
        "Vprev prev 0 PULSE(0 {vdd} 0 10n 10n 10n 40n)",
        "",
        f"* data {' '.join(cell.pairs)} by cycle, of which cycle 0 settles: {described}",
    ]
    for index, pair in enumerate(cell.pairs):
        lines += bit_source(pair, [datum[index] for datum in data])
    lines += ["", "* dual-rail inputs follow the previous phase and return to 00"]
    for pair in cell.pairs:
        source = f"v(bit_{pair.lower()})"
        lines.append(f"B{pair.lower()} {pair.lower()} 0 V = v(prev) * {source}")
        lines.append(f"B{pair.lower()}_n {pair.lower()}_n 0 V = v(prev) * (1 - {source})")

    lines += [
        "",
        f"X1 {ports} pc y y_n 0 vpwr vpwr 0 {cell.name}",
        "Cy y 0 {cload}",
        "Cyn y_n 0 {cload}",
        "",
        ".control",
        f"tran {STEP_PS}p {stop}n 0 50p",
        "",
        "* a run that stopped early or lost a waveform exits 1",
        "let reached = 0",
        "let reached = time[length(time) - 1]",
        f"if reached < {stop - 0.01:g}n",
        f'  echo "{name}: the transient stopped at $&reached s"',
        "  quit 1",
        "end",
        "linearize v(pc) i(vpc) v(vpwr) v(y) v(y_n)",
        "let points = 0",
        "let points = length(v(y)) + 0 * length(v(y_n)) + 0 * length(v(pc)) + 0 * length(i(vpc))",
        f"if points < {points}",
        f'  echo "{name}: $&points linearised points, {points} expected"',
        "  quit 1",
        "end",
        "",
        "let supply = v(vpwr)[0]",
        "let power = -v(pc) * i(vpc)",
        "let drawn = integ(power)",
        "",
        "* true output of each cycle's datum",
        "compose expected values " + " ".join(str(value) for value in outputs),
        "",
        "let errors = 0",
        "let high_min = 2",
        "let low_max = -1",
        "let residual_max = -1",
        "let energy_sum = 0",
        "let counted = 0",
        "let high = 0",
        "let low = 0",
        "let old = 0",
        "let step = 0",
        "let cycle = 1",
        f"repeat {judged}",
        "  unlet high low old step",
        f"  let middle = (cycle * {PERIOD} + {MIDDLE_OF_HOLD:g}) * {POINTS_PER_NS}",
        f"  let rising = (cycle * {PERIOD} + {RISE_AT_TENTH:g}) * {POINTS_PER_NS}",
        "  let true_rail = v(y)[middle] / supply",
        "  let false_rail = v(y_n)[middle] / supply",
        "  let high = expected[cycle] * true_rail + (1 - expected[cycle]) * false_rail",
        "  let low = expected[cycle] * false_rail + (1 - expected[cycle]) * true_rail",
        "  if high < 0.5",
        "    let errors = errors + 1",
        "  end",
        "  if low > 0.5",
        "    let errors = errors + 1",
        "  end",
        "  if high < high_min",
        "    let high_min = high",
        "  end",
        "  if low > low_max",
        "    let low_max = low",
        "  end",
        "",
        "  * the rail that the previous datum left high, as this PC starts to rise",
        "  let before = expected[cycle - 1]",
        "  let old = (before * v(y)[rising] + (1 - before) * v(y_n)[rising]) / supply",
        "  if old > residual_max",
        "    let residual_max = old",
        "  end",
        "",
        f"  let step = drawn[(cycle + 1) * {PERIOD * POINTS_PER_NS}] - drawn[cycle * {PERIOD * POINTS_PER_NS}]",
        "  let energy_sum = energy_sum + step",
        "",
        "  * a cycle counts only when every figure of it was computed",
        "  let counted = counted + 1 + 0 * (high + low + old + step)",
        "  let cycle = cycle + 1",
        "end",
        f"let energy_fj = energy_sum / {judged} * 1e15",
        "",
        "* figures",
        f"if counted < {judged}",
        f'  echo "{name}: $&counted of {judged} cycles were judged"',
        "  quit 1",
        "end",
        "set figures = ( " + " ".join(FIGURES) + " )",
        "print $figures",
        "print $figures > results.txt",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def path(cell_name, folder=BENCHES):
    return Path(folder) / f"{NAMES[cell_name]}.sp"


def run(cell_name, corner="tt", deck=None, expected=FIGURES, runs=benches.RUNS, executable="ngspice"):
    """One run of a slice's bench outside signoff, at the corner's supply and temperature."""
    supply, temperature = benches.CORNERS[corner]
    return benches.run(
        deck or path(cell_name), expected, corner, {"vdd": supply}, executable=executable, runs=runs,
        temperature=temperature,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plaq.phase", description="write the four-phase benches of the slices")
    parser.add_argument("--out", default=str(BENCHES), help="folder of the decks (default: benches)")
    parser.add_argument("cells", nargs="*", default=list(NAMES), help="slices (default: every slice with a bench)")
    options = parser.parse_args(argv)

    for name in options.cells:
        if name not in NAMES:
            print(f"plaq.phase: error: {name} has no four-phase bench", file=sys.stderr)
            return 2
        target = path(name, options.out)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(deck(SLICES[name]))
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
