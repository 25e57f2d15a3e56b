import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import benches
from . import rules as rule_table
from .cells import BITS, SLICES, Bitline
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
    outputs = sequence(cell)
    toggles = sum(outputs[cycle] != outputs[cycle - 1] for cycle in range(1, len(outputs)))
    repeats = len(outputs) - 1 - toggles
    if not toggles or not repeats:
        raise ValueError(f"{cell.name}: the sequence has {toggles} toggles and {repeats} repeats, so one energy is undefined")
    return toggles, repeats


def deck(cell):
    if isinstance(cell, Bitline):
        return stage_deck(cell)
    return slice_deck(cell)


def slice_deck(cell):
    name = NAMES[cell.name]
    data = de_bruijn(list(cell.data))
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
    ]
    return "\n".join(lines + measurement(name, outputs, toggles, repeats, ("y", "y_n"))) + "\n"


def measurement(name, outputs, toggles, repeats, rails):
    """The run, its guards and the seven figures, judged on the true and false rails."""
    true_rail, false_rail = rails
    judged = len(outputs) - 1
    stop = len(outputs) * PERIOD
    points = stop * POINTS_PER_NS + 1
    return [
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
        f"linearize v(pc) i(vpc) v(vpwr) v({true_rail}) v({false_rail})",
        "let points = 0",
        f"let points = length(v({true_rail})) + 0 * length(v({false_rail})) + 0 * length(v(pc)) + 0 * length(i(vpc))",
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
        f"  let true_rail = v({true_rail})[middle] / supply",
        f"  let false_rail = v({false_rail})[middle] / supply",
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
        f"  let old = (before * v({true_rail})[rising] + (1 - before) * v({false_rail})[rising]) / supply",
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


# the bitline stage reading a ROM column

# PRESENT S-box (PRESENT: An Ultra-Lightweight Block Cipher, section 3), word x holding S[x] as in the ROM slice
SBOX = (0xC, 0x5, 0x6, 0xB, 0x9, 0x0, 0xA, 0xD, 0x3, 0xE, 0xF, 0x8, 0x4, 0x7, 0x1, 0x2)
COLUMN_BIT = 0

# cycle 0 settles on the last word, then every word is read once in address order
READS = (len(SBOX) - 1, *range(len(SBOX)))

# met3 of the kit, read when the deck is written
TECH_LEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
MAGIC_TECH = "libs.tech/magic/sky130A.tech"
WIRE_LAYER = "met3"
WIRE_TYPES = ["allm3", "metal3"]
NUMBER = r"[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?"


class WireError(RuntimeError):
    pass


@dataclass(frozen=True)
class Wire:
    """Minimum-width met3 at minimum spacing: lengths in um, sheet in ohm/sq, area in pF/um2, sidewall in aF."""

    width: float
    spacing: float
    sheet: float
    area: float
    sidewall: float
    offset: float
    lef: Path
    tech: Path
    sidewall_line: int

    def resistance(self, run):
        return self.sheet * run / self.width

    def ground(self, run):
        return self.area * self.width * run * 1e-12

    def coupling(self, run):
        # magic's sidewall model, C = cap x run / (spacing + offset)
        return self.sidewall * run / (self.spacing + self.offset) * 1e-18


def lef_layer(path, layer):
    """Statements of one LAYER block of a LEF file, without comments."""
    if not path.is_file():
        raise WireError(f"technology LEF {path} is missing")
    text = re.sub(r"#[^\n]*", "", path.read_text())
    found = re.search(rf"^\s*LAYER\s+{layer}\s*$(.*?)^\s*END\s+{layer}\s*$", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise WireError(f"{path}: no LAYER {layer} block")
    return " ".join(found.group(1).split())


def lef_value(path, body, layer, statement):
    hits = re.findall(rf"(?:^|;) ?{statement} ({NUMBER}) ;", body)
    if len(hits) != 1:
        raise WireError(f"{path}: expected one '{statement}' in LAYER {layer}, found {len(hits)}")
    return float(hits[0])


def lef_spacing(path, body, layer):
    """The spacing of a narrow wire at any parallel run, from SPACING or from the first entry of SPACINGTABLE."""
    plain = re.findall(rf"(?:^|;) ?SPACING ({NUMBER}) ;", body)
    table_entry = re.findall(rf"SPACINGTABLE PARALLELRUNLENGTH 0 WIDTH 0 ({NUMBER})\b", body)
    if len(plain) + len(table_entry) != 1:
        raise WireError(f"{path}: expected one SPACING or one SPACINGTABLE PARALLELRUNLENGTH 0 in LAYER {layer}")
    return float((plain or table_entry)[0])


def magic_sidewall(path, types):
    """(cap, offset, line) of the defaultsidewall of `types` in the nominal extract style of a magic tech file."""
    try:
        lines = rule_table._extract_lines(path, rule_table._logical_lines(rule_table._read_lines(path, "magic tech file")))
    except rule_table.RuleError as error:
        raise WireError(str(error)) from None
    hits = [(number, words[3:]) for number, words in lines if words[:3] == ["defaultsidewall", *types]]
    if len(hits) != 1:
        raise WireError(f"{path}: expected one 'defaultsidewall {' '.join(types)}' in the nominal extract style, found {len(hits)}")
    number, values = hits[0]
    if len(values) != 2 or not all(re.fullmatch(NUMBER, value) for value in values):
        raise WireError(f"{path}:{number}: cannot parse the sidewall coefficient and offset: {' '.join(values)}")
    return float(values[0]), float(values[1]), number


def wire(kit):
    lef, tech = Path(kit) / TECH_LEF, Path(kit) / MAGIC_TECH
    body = lef_layer(lef, WIRE_LAYER)
    sidewall, offset, line = magic_sidewall(tech, WIRE_TYPES)
    return Wire(
        width=lef_value(lef, body, WIRE_LAYER, "WIDTH"),
        spacing=lef_spacing(lef, body, WIRE_LAYER),
        sheet=lef_value(lef, body, WIRE_LAYER, "RESISTANCE RPERSQ"),
        area=lef_value(lef, body, WIRE_LAYER, "CAPACITANCE CPERSQDIST"),
        sidewall=sidewall,
        offset=offset,
        lef=lef,
        tech=tech,
        sidewall_line=line,
    )


def column():
    return [(word >> COLUMN_BIT) & 1 for word in SBOX]


def programming(stage, bit):
    """The bit cell that pulls down the bitline that the stage leaves low for this datum."""
    low = stage.falling((bit,))
    cells = [cell for cell in BITS.values() if cell.driven == low]
    if len(cells) != 1:
        raise ValueError(f"{stage.name}: {len(cells)} bit cells pull {low}")
    return cells[0]


def sequence(cell):
    """True output of every cycle, the first of which settles."""
    if isinstance(cell, Bitline):
        bits = column()
        return [cell.output((bits[word],)) for word in READS]
    return [cell.output(datum) for datum in de_bruijn(list(cell.data))]


def select_source(word, cycles):
    """A level that is 1 through the cycles that read this word, changing while the wordline phase is low."""
    points = [(0, int(0 in cycles))]
    for cycle in range(1, len(READS)):
        before, after = int(cycle - 1 in cycles), int(cycle in cycles)
        if before != after:
            change = (cycle - 1) * PERIOD + CHANGE
            points += [(change - EDGE, before), (change + EDGE, after)]
    pairs = " ".join(f"{nanoseconds(time) if time else 0} {level}" for time, level in points)
    return f"Vread_{word} read_{word} 0 PWL({pairs})"


def tap(rail, row):
    """The bitline node of a row, with the stage's pin in row 0."""
    return rail if row == 0 else f"{rail}_{row}"


def instance(name, cell, nodes):
    return f"{name} {' '.join(nodes[port] for port in cell.ports)} {cell.name}"


def stage_deck(stage, pdk_root=None):
    name = NAMES[stage.name]
    rules = rule_table.load(pdk_root=pdk_root)
    metal = wire(rules.kit)
    row = rules.height / 1000
    rows = len(SBOX) + 1
    bits = column()
    cells = {bit: programming(stage, bit) for bit in (0, 1)}
    outputs = sequence(stage)
    toggles, repeats = transitions(stage)
    true_rail, false_rail = (output.lower() for output in stage.outputs)
    supplies = {"VGND": "0", "VPWR": "vpwr", "VPB": "vpwr", "VNB": "0"}

    if any(set(cell.bitlines) != set(stage.outputs) for cell in cells.values()):
        raise ValueError(f"the bit cells' bitlines are not the pins {' and '.join(stage.outputs)} of {stage.name}")
    if len(set(bits)) != 2:
        raise ValueError(f"bit {COLUMN_BIT} of the S-box holds one value only, so one programming is missing")

    lines = [
        f"* {stage.name} reading a column of {len(SBOX)} ROM bits on phase 0 of the four-phase clock",
        f"* written by python -m plaq.phase from the descriptions of {stage.name}, "
        f"{cells[0].name} and {cells[1].name} in plaq/cells",
        "",
        ".param vdd=1.80",
        ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
        f".include ../build/extracted/{stage.name}.spice",
        f".include ../build/extracted/{cells[0].name}.spice",
        f".include ../build/extracted/{cells[1].name}.spice",
        "",
        "Vpwr vpwr 0 {vdd}",
        "",
        "* the stage's phase pc0 and the wordline phase pc3, T = 40 ns in quarters of wait, evaluate, hold and recover",
        "Vpc pc 0 PULSE(0 {vdd} 10n 10n 10n 10n 40n)",
        "Vpc3 pc3 0 PULSE(0 {vdd} 0 10n 10n 10n 40n)",
        "",
        f"* The column holds bit {COLUMN_BIT} of the PRESENT S-box, word w in row w + 1 above the stage,",
        f"* as {cells[1].name} where the bit is 1 and {cells[0].name} where it is 0.",
        f"* bits of words 0 to {len(SBOX) - 1}: {' '.join(str(bit) for bit in bits)}",
        f"* words read by cycle, of which cycle 0 settles: {' '.join(str(word) for word in READS)}",
        "",
        "* one true wordline per read, which rises and falls with pc3",
    ]
    for word in range(len(SBOX)):
        lines.append(select_source(word, {cycle for cycle, read in enumerate(READS) if read == word}))
    for word in range(len(SBOX)):
        lines.append(f"Bwl_{word} wl_{word} 0 V = v(pc3) * v(read_{word})")

    resistance, ground, coupling = metal.resistance(row), metal.ground(row), metal.coupling(row)
    lines += [
        "",
        f"* The bitlines are {WIRE_LAYER} {metal.width:g} um wide at {metal.spacing:g} um spacing, with a grounded "
        f"{WIRE_LAYER} shield",
        f"* {metal.spacing:g} um outside each, over {rows} rows of {row:g} um (the stage's row and {len(SBOX)} bit rows).",
        "* Each row is one segment. Its capacitance sits on the tap of its row, and the resistance of one row",
        "* joins the taps of adjacent rows.",
        f"* Resistance ({metal.sheet:g} ohm/sq, RESISTANCE RPERSQ) and area capacitance to ground "
        f"({metal.area:g} pF/um2,",
        f"* CAPACITANCE CPERSQDIST), width and spacing are read from LAYER {WIRE_LAYER} of {metal.lef.name}.",
        f"* Coupling follows magic's sidewall model, C = {metal.sidewall:g} aF x run / (spacing + {metal.offset:g} um), "
        f"from the",
        f"* defaultsidewall {' '.join(WIRE_TYPES)} line of the nominal extract style in {metal.tech.name} "
        f"(line {metal.sidewall_line}).",
        f"* It joins each bitline to its shield and {true_rail} to {false_rail}. Every edge faces a neighbour at minimum "
        "spacing,",
        "* which takes its fringe, so EDGECAPACITANCE is not added to ground.",
        f".param rrow={resistance:.5g} cground={ground * 1e15:.5g}f cshield={coupling * 1e15:.5g}f "
        f"cpair={coupling * 1e15:.5g}f",
    ]
    for number in range(rows):
        here = {rail: tap(rail, number) for rail in (true_rail, false_rail)}
        if number:
            for rail in (true_rail, false_rail):
                lines.append(f"R{here[rail]} {tap(rail, number - 1)} {here[rail]} {{rrow}}")
        for rail in (true_rail, false_rail):
            lines.append(f"Cg{here[rail]} {here[rail]} 0 {{cground}}")
            lines.append(f"Cs{here[rail]} {here[rail]} 0 {{cshield}}")
        lines.append(f"Cp{number} {here[true_rail]} {here[false_rail]} {{cpair}}")

    lines += ["", "* the stage in row 0 and the bit cells above it"]
    stage_nodes = {stage.outputs[0]: true_rail, stage.outputs[1]: false_rail, "PC": "pc", **supplies}
    lines.append(instance("X1", stage, stage_nodes))
    for word, bit in enumerate(bits):
        cell = cells[bit]
        nodes = {bitline: tap(bitline.lower(), word + 1) for bitline in cell.bitlines}
        nodes |= {cell.word_line: f"wl_{word}", **supplies}
        lines.append(instance(f"Xword{word}", cell, nodes))
    lines.append("")
    return "\n".join(lines + measurement(name, outputs, toggles, repeats, (true_rail, false_rail))) + "\n"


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
        if isinstance(SLICES[name], Bitline):
            lines.insert(-1, f"The stage reads bit {COLUMN_BIT} of the PRESENT S-box from a column of {len(SBOX)} "
                         "bit cells on a shielded met3 bitline pair, which is its only load. Its levels are judged at "
                         "its own pins.")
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
        try:
            text = deck(SLICES[name])
        except (WireError, rule_table.RuleError) as error:
            print(f"plaq.phase: error: {error}", file=sys.stderr)
            return 2
        target = path(name, options.out)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
