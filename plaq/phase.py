import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches
from .cells import SLICES
from .cpus import cores
from .report import table
from .views.vectors import de_bruijn

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
REPORT = ROOT / "reports" / "phase_energy.md"

# bench of each slice, as the specification names them
NAMES = {name: f"phase_{cell.prefix}" for name, cell in SLICES.items()}
FIGURES = ("errors", "high_min", "low_max", "residual_max", "energy_fj", "energy_toggle_fj", "energy_repeat_fj")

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


def transitions(cell):
    """Judged cycles whose true output differs from the cycle before, and those that repeat it."""
    outputs = [cell.output(datum) for datum in de_bruijn(list(cell.data))]
    toggles = sum(outputs[cycle] != outputs[cycle - 1] for cycle in range(1, len(outputs)))
    repeats = len(outputs) - 1 - toggles
    if not toggles or not repeats:
        raise ValueError(f"{cell.name}: the sequence has {toggles} toggles and {repeats} repeats, so one energy is undefined")
    return toggles, repeats


def deck(cell):
    name = NAMES[cell.name]
    data = de_bruijn(list(cell.data))
    judged = len(data) - 1
    stop = len(data) * PERIOD
    points = stop * POINTS_PER_NS + 1
    outputs = [cell.output(datum) for datum in data]
    toggles, repeats = transitions(cell)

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
        "let toggle_sum = 0",
        "let repeat_sum = 0",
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
        "  * a toggle gives the other output than the cycle before",
        "  let changed = abs(expected[cycle] - before)",
        "  let toggle_sum = toggle_sum + changed * step",
        "  let repeat_sum = repeat_sum + (1 - changed) * step",
        "",
        "  * a cycle counts only when every figure of it was computed",
        "  let counted = counted + 1 + 0 * (high + low + old + step)",
        "  let cycle = cycle + 1",
        "end",
        f"let energy_fj = energy_sum / {judged} * 1e15",
        f"let energy_toggle_fj = toggle_sum / {toggles} * 1e15",
        f"let energy_repeat_fj = repeat_sum / {repeats} * 1e15",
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


# report of every figure at every corner

def run_all(cells, corners=tuple(benches.CORNERS), runs=benches.RUNS, executable="ngspice"):
    with ThreadPoolExecutor(max_workers=cores()) as pool:
        futures = {(name, corner): pool.submit(run, name, corner, runs=runs, executable=executable)
                   for name in cells for corner in corners}
        return {key: future.result() for key, future in futures.items()}


def write_report(report, command, results):
    lines = [
        "# Energy and levels of the four-phase benches",
        "",
        f"Made by `{command}` on commit {benches.commit()}, with ngspice in batch mode on one thread and the "
        "netlists of `signoff extract` in build/extracted. Each slice runs its own bench at the corner's supply and "
        "temperature, as signoff spec runs it.",
        "",
        "energy_fj is the mean energy that PC gives a cycle over every judged cycle, energy_toggle_fj the mean over "
        "the cycles whose output differs from that of the cycle before, and energy_repeat_fj the mean over those "
        "that repeat it, all in fJ. high_min, low_max and residual_max are shares of the supply.",
    ]
    for name in dict.fromkeys(name for name, _ in results):
        toggles, repeats = transitions(SLICES[name])
        lines += [
            "",
            f"## {name}",
            "",
            f"{benches.relative(path(name))}, {toggles} toggles and {repeats} repeats among the judged cycles.",
            "",
        ]
        rows = []
        for (cell, corner), bench in results.items():
            if cell != name:
                continue
            figures = bench.results
            rows.append([corner, *benches.CORNERS[corner], f"{figures['errors']:.0f}",
                         *(f"{figures[figure]:.5f}" for figure in ("high_min", "low_max", "residual_max")),
                         *(f"{figures[figure]:.3f}" for figure in FIGURES[4:]), benches.relative(bench.folder)])
        lines += table(["corner", "supply (V)", "temperature (C)", *FIGURES, "run"], rows)
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plaq.phase", description="write the four-phase benches of the slices")
    parser.add_argument("--out", default=str(BENCHES), help="folder of the decks (default: benches)")
    parser.add_argument("--report", help="run the committed benches at tt, ss and ff and write this report instead")
    parser.add_argument("cells", nargs="*", default=list(NAMES), help="slices (default: every slice with a bench)")
    options = parser.parse_args(argv)

    for name in options.cells:
        if name not in NAMES:
            print(f"plaq.phase: error: {name} has no four-phase bench", file=sys.stderr)
            return 2

    if options.report:
        try:
            results = run_all(options.cells)
            for (name, corner), bench in results.items():
                print(f"{bench.deck:16} {corner}  {bench.seconds:6.1f} s  {benches.relative(bench.folder)}")
            command = "python -m plaq.phase " + " ".join(argv if argv is not None else sys.argv[1:])
            report = write_report(options.report, command, results)
        except benches.BenchError as error:
            print(f"plaq.phase: error: {error}", file=sys.stderr)
            return 2
        print(f"wrote {benches.relative(report)}")
        return 0

    for name in options.cells:
        target = path(name, options.out)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(deck(SLICES[name]))
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
