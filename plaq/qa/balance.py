"""plaq-balance: the capacitance of each true and false net of a slice, and their imbalance.

The capacitance of a net is the sum of every wiring capacitance of the net, to every other net and to
substrate, in the netlist that `signoff extract` writes (build/extracted/CELL.spice), plus its coupling to
the four band rails that lie over every slice in a row. The band coupling is computed from the net's shapes
under the band and the kit's coefficients (sky130A.tech, extract style ngspice, nominal), read by plaq.rules.
All sums are exact decimals in attofarads; geometry is in integer nanometres.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

from ..benches import commit
from ..cells import DESCRIPTIONS, LIBRARY
from ..tech import LAYERS
from .verdict import ROOT, CannotRun, load_rules, print_table, read_gds, run, top_cell

CHECK = "plaq-balance"
SUFFIX = "_N"
# the band reaches this far past both side edges of the slice, as it runs on along the row
BAND_OVERHANG = 2000
NM2_PER_UM2 = Decimal(10) ** 6
NM_PER_UM = Decimal(1000)
AF_PER_F = Decimal(10) ** 18
SI = {"a": -18, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3}


# schematic and extracted netlist

def subckt(path, cell):
    """(ports, nets) of the subcircuit `cell` in a SPICE or CDL file: nets are every node its elements name."""
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"{path} does not exist")
    lines = _logical(path.read_text(errors="replace").splitlines())
    ports, nets, inside = None, set(), False
    for number, words in lines:
        head = words[0].lower()
        if head == ".subckt":
            if len(words) > 1 and words[1] == cell:
                if ports is not None:
                    raise CannotRun(f"{path}:{number}: subcircuit {cell} is defined twice")
                ports, inside = tuple(words[2:]), True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head[0] in "mx":
            # a MOS device or a subcircuit call: drain, gate, source, body before the model
            nodes = [word for word in words[1:] if "=" not in word][:4]
            if len(nodes) < 4:
                raise CannotRun(f"{path}:{number}: cannot read the four nodes of {words[0]}")
            nets.update(nodes)
        elif head[0] in "cr":
            if len(words) < 4:
                raise CannotRun(f"{path}:{number}: cannot read {words[0]}")
            nets.update(words[1:3])
    if ports is None:
        raise CannotRun(f"{path} holds no subcircuit {cell}")
    return ports, nets | set(ports)


def _logical(lines):
    found = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise CannotRun(f"line {number}: a continuation with nothing to continue")
            found[-1] = (found[-1][0], found[-1][1] + text[1:].split())
            continue
        found.append((number, text.split()))
    return found


def value(text, where):
    """A SPICE number (with an SI suffix or none) in farads, exact."""
    found = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)[fF]?", text)
    if not found:
        raise CannotRun(f"{where}: cannot parse the value {text!r}")
    try:
        number = Decimal(found.group(1))
    except InvalidOperation:
        raise CannotRun(f"{where}: cannot parse the value {text!r}") from None
    if found.group(2):
        number = number.scaleb(SI[found.group(2)])
    return number


def wiring(path, cell):
    """{net: {other net: aF}} of the capacitors of `cell` in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"{path} does not exist (signoff extract writes it)")
    found, inside, seen = {}, False, False
    for number, words in _logical(path.read_text(errors="replace").splitlines()):
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen |= inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head[0] != "c":
            continue
        if len(words) != 4:
            raise CannotRun(f"{path}:{number}: cannot parse the capacitor line: {' '.join(words)}")
        first, second = words[1], words[2]
        farads = value(words[3], f"{path}:{number}")
        if farads < 0:
            raise CannotRun(f"{path}:{number}: negative capacitance {words[3]}")
        if first == second:
            continue
        attofarads = farads * AF_PER_F
        found.setdefault(first, {}).setdefault(second, Decimal(0))
        found.setdefault(second, {}).setdefault(first, Decimal(0))
        found[first][second] += attofarads
        found[second][first] += attofarads
    if not seen:
        raise CannotRun(f"{path} holds no subcircuit {cell}")
    return found


def pairs(cell, nets, internal):
    """The rail pairs of the cell's description, and the rule table's internal pairs of the cell.

    A cell with no description (an array or a block) pairs every net X with a net X_N.
    """
    if cell in DESCRIPTIONS:
        found = list(DESCRIPTIONS[cell].rail_pairs)
        for true, false in found:
            for net in (true, false):
                if net not in nets:
                    raise CannotRun(f"the description of {cell} pairs {true} and {false}, but its schematic has no net {net}")
    else:
        found = [(net[:-len(SUFFIX)], net) for net in sorted(nets)
                 if net.endswith(SUFFIX) and net[:-len(SUFFIX)] in nets]
    for name, true, false in internal:
        if name == cell:
            for net in (true, false):
                if net not in nets:
                    raise CannotRun(f"the rule table pairs {true} and {false} of {cell}, but its schematic has no net {net}")
            found.append((true, false))
    return found


# band coupling

def band_region(rules, width):
    found = db.Region()
    half = rules.band_width // 2
    for centre in rules.band_centres:
        found.insert(db.Box(-BAND_OVERHANG, centre - half, width + BAND_OVERHANG, centre + half))
    return found.merged()


def _layer(layout, name, purpose="drawing"):
    index = layout.find_layer(*LAYERS[(name, purpose)])
    return index


class Nets:
    """The connectivity of a slice's layout, with each net named by the labels on it."""

    STACK = ("poly", "diff", "tap", "licon1", "li1", "mcon", "met1", "via", "met2")

    def __init__(self, layout, cell):
        # a flat extraction, so that a net drawn wholly inside a child cell is a net of the slice; the labels
        # come from the top cell alone, since those in placed cells name the placed cells' own pins
        self.l2n = db.LayoutToNetlist(cell.name, layout.dbu)
        made = {}
        for name in self.STACK:
            index = _layer(layout, name)
            made[name] = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
            self.l2n.register(made[name], name)
        gate = made["diff"] & made["poly"]
        made["sd"] = made["diff"] - made["poly"]
        self.l2n.register(made["sd"], "sd")
        self.l2n.register(gate, "gate")
        for name in ("li1", "met1"):
            index = _layer(layout, name, "label")
            if index is not None:
                text = db.Texts(cell.shapes(index))
                self.l2n.register(text, f"{name}_label")
                self.l2n.connect(made[name], text)
        for name in ("poly", "sd", "tap", "licon1", "li1", "mcon", "met1", "via", "met2"):
            self.l2n.connect(made[name])
        for lower, upper in (("poly", "licon1"), ("sd", "licon1"), ("tap", "licon1"), ("licon1", "li1"),
                             ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2")):
            self.l2n.connect(made[lower], made[upper])
        self.l2n.extract_netlist()
        self.layers = made
        circuits = list(self.l2n.netlist().each_circuit_top_down())
        if not circuits:
            raise CannotRun(f"{cell.name}: no circuit could be extracted from the layout")
        self.circuit = circuits[0]
        self.by_name = {}
        for net in self.circuit.each_net():
            name = net.name or ""
            if "," in name:
                raise CannotRun(f"{cell.name}: one net carries the labels {name}")
            if name:
                self.by_name[name] = net

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True).merged()

    def everything(self, layer):
        found = db.Region()
        for polygon in self.layers[layer].each():
            found.insert(polygon)
        return found.merged()

    def unnamed(self):
        return [net for net in self.circuit.each_net() if not net.name]


# the layers between each layer and the band, which shield it
SHIELDS = {"met1": (), "li1": ("met1",), "poly": ("li1", "met1"), "diff": ("poly", "li1", "met1")}
LAYER_OF = {"met1": "met1", "li1": "li1", "poly": "poly", "diff": "sd"}


@dataclass
class Coupling:
    area: Decimal = Decimal(0)
    band_edge: Decimal = Decimal(0)
    net_edge: Decimal = Decimal(0)
    parts: dict = field(default_factory=dict)

    @property
    def total(self):
        return self.area + self.band_edge + self.net_edge


def band_coupling(nets, net, band, rules):
    """The coupling of one net to the band rails, in aF: area under the band, the band's edges over the net,
    and the net's edges under the band, each past the shield of the layers between, times the kit's coefficient."""
    found = Coupling()
    band_edges = band.edges()
    for layer, area, over, under, _ in rules.band_coefficients:
        shield = db.Region()
        for name in SHIELDS[layer]:
            shield |= nets.everything(LAYER_OF[name])
        open_band = band - shield
        shapes = nets.shapes(net, LAYER_OF[layer])
        if shapes.is_empty():
            continue
        overlap = Decimal((shapes & open_band).area()) / NM2_PER_UM2
        edges_over = Decimal((band_edges & (shapes - shield)).length()) / NM_PER_UM
        edges_under = Decimal((shapes.edges() & open_band).length()) / NM_PER_UM
        parts = (overlap * Decimal(area), edges_over * Decimal(over), edges_under * Decimal(under))
        found.area += parts[0]
        found.band_edge += parts[1]
        found.net_edge += parts[2]
        if any(parts):
            found.parts[layer] = [str(part.quantize(Decimal("0.01"))) for part in parts]
    return found


# judging

@dataclass
class Side:
    net: str
    wiring: Decimal
    band: Coupling

    @property
    def total(self):
        return self.wiring + self.band.total


def imbalance(first, second):
    """|a - b| / max(a, b) in percent, exact; 0 when both are 0."""
    larger = max(first, second)
    return Decimal(0) if larger == 0 else abs(first - second) * 100 / larger


def worst(results):
    """The pair with the greatest imbalance, the first of them on a tie."""
    found = None
    for result in results:
        if found is None or result["imbalance"] > found["imbalance"]:
            found = result
    return found


def judge_cell(cell, rules, gds_folder, extracted_folder, schematic_folder):
    gds = Path(gds_folder) / f"{cell}.gds"
    layout = read_gds(gds)
    top = top_cell(layout, gds, cell)
    _, schematic_nets = subckt(Path(schematic_folder) / cell / f"{cell}.cdl", cell)
    found_pairs = pairs(cell, schematic_nets, rules.balance_internal_pairs)
    outline = top.bbox()
    box = (outline.left, outline.bottom, outline.right, outline.top)
    if not found_pairs:
        return gds, [], box
    netlist = Path(extracted_folder) / f"{cell}.spice"
    caps = wiring(netlist, cell)
    _, extracted_nets = subckt(netlist, cell)
    nets = Nets(layout, top)
    width = top.bbox().width()
    band = band_region(rules, width)
    named_in_pairs = {net for pair in found_pairs for net in pair}
    for net in nets.unnamed():
        coupling = band_coupling(nets, net, band, rules)
        internal = [name for name in named_in_pairs if name not in nets.by_name]
        if coupling.total > 0 and internal:
            raise CannotRun(f"{cell}: an unlabelled net couples {coupling.total:.2f} aF to the band, and the pair "
                            f"nets {', '.join(sorted(internal))} have no label to tell whether it is one of them")
    results = []
    for true, false in found_pairs:
        sides = []
        for name in (true, false):
            if name not in extracted_nets:
                raise CannotRun(f"{netlist}: net {name} of the pair {true}/{false} is missing")
            if not caps.get(name):
                raise CannotRun(f"{netlist}: net {name} of the pair {true}/{false} has no capacitor, "
                                f"so the netlist holds no wiring capacitance to judge")
            total = sum(caps[name].values(), Decimal(0))
            coupling = band_coupling(nets, nets.by_name[name], band, rules) if name in nets.by_name else Coupling()
            sides.append(Side(name, total, coupling))
        a, b = sides
        results.append({"pair": f"{true}/{false}", "true": a, "false": b, "imbalance": imbalance(a.total, b.total)})
    return gds, results, box


def rounded(number, places="0.01"):
    return str(number.quantize(Decimal(places)))


def check(options):
    rows_out = []

    def run_judge(verdict):
        rules = load_rules(options.table, options.pdk_root)
        verdict.rules = {"balance": {"limit_percent": str(rules.balance_limit), "source": str(rules.table)},
                         "band": {"layer": rules.band_layer, "width": rules.band_width,
                                  "centres": list(rules.band_centres),
                                  "coefficients": {layer: {"area_aF_um2": area, "band_edge_aF_um": over,
                                                           "net_edge_aF_um": under, "lines": list(lines)}
                                                   for layer, area, over, under, lines in rules.band_coefficients},
                                  "source": str(rules.kit)}}
        cells = list(dict.fromkeys(options.cells or LIBRARY))
        table = []
        report = {}
        for cell in cells:
            gds, results, box = judge_cell(cell, rules, options.gds, options.extracted, options.schematics)
            verdict.target.append(gds)
            verdict.count("cells")
            report[cell] = []
            if not results:
                verdict.notes.append(f"{cell} has no true and false pair")
                continue
            for result in results:
                verdict.count("pairs")
                a, b = result["true"], result["false"]
                past = result["imbalance"] > rules.balance_limit
                entry = {"pair": result["pair"], "imbalance_percent": rounded(result["imbalance"], "0.001")}
                for key, side in (("true", a), ("false", b)):
                    entry[key] = {"net": side.net, "total_aF": rounded(side.total), "wiring_aF": rounded(side.wiring),
                                  "band_aF": rounded(side.band.total), "band_parts_aF": side.band.parts}
                report[cell].append(entry)
                table.append((cell, result["pair"], rounded(a.wiring), rounded(a.band.total), rounded(a.total),
                              rounded(b.wiring), rounded(b.band.total), rounded(b.total),
                              rounded(result["imbalance"], "0.001"), "past" if past else "ok"))
                rows_out.append((cell, result))
                if past:
                    larger = a if a.total >= b.total else b
                    verdict.find("balance", cell, "", box,
                                 f"{result['pair']} differ by {rounded(result['imbalance'], '0.001')}% "
                                 f"({rounded(a.total)} and {rounded(b.total)} aF), past {rules.balance_limit}%; "
                                 f"{larger.net} is the larger")
        verdict.counts["balance"] = report
        print_table(table, ["cell", "pair", "true wiring", "band", "total", "false wiring", "band", "total",
                            "imbalance %", ""])
        for finding in verdict.findings:
            print(f"{finding.cell}: {finding.message}")
        if options.report:
            write_report(options.report, rows_out, rules, options)

    return run(CHECK, run_judge, options.out)


def shown(folder):
    """A folder relative to the repository where it lies inside it."""
    path = Path(folder).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_report(path, rows, rules, options):
    lines = [
        "# Balance",
        "",
        f"Made by `plaq-balance --report {path}` on commit {commit()}, from the layouts in {shown(options.gds)}, the "
        f"netlists that `signoff extract` wrote to {shown(options.extracted)} and the schematics in {shown(options.schematics)}.",
        "",
        f"Each net's capacitance is its wiring capacitance to every other net and to substrate (the extracted netlist) "
        f"plus its coupling to the band rails ({rules.band_layer}, {rules.band_width} nm wide at y = "
        f"{', '.join(str(centre) for centre in rules.band_centres)} nm), computed from its shapes under the band and "
        f"the kit's coefficients in sky130A.tech. The imbalance is |C_true - C_false| / max(C_true, C_false), "
        f"against the specification's limit of {rules.balance_limit}% (rules/plaq_slice.toml). Capacitances in aF.",
        "",
        "| cell | pair | true: wiring | band | total | false: wiring | band | total | imbalance (%) | within the limit |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for cell, result in rows:
        a, b = result["true"], result["false"]
        lines.append(f"| {cell} | {result['pair']} | {rounded(a.wiring)} | {rounded(a.band.total)} | {rounded(a.total)} | "
                     f"{rounded(b.wiring)} | {rounded(b.band.total)} | {rounded(b.total)} | "
                     f"{rounded(result['imbalance'], '0.001')} | {'yes' if result['imbalance'] <= rules.balance_limit else 'no'} |")
    judged = {cell for cell, _ in rows}
    others = [cell for cell in (options.cells or LIBRARY) if cell not in judged]
    if others:
        lines += ["", f"Cells with no true and false pair: {', '.join(others)}."]
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"{CHECK}: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=CHECK, description="judge the capacitance balance of every true and false pair")
    parser.add_argument("cells", nargs="*", help="cells (default: the library's row cells)")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="folder of CELL.gds")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"),
                        help="folder of CELL.spice as `signoff extract` writes it")
    parser.add_argument("--schematics", default=str(ROOT / "cells"), help="folder of CELL/CELL.cdl")
    parser.add_argument("--table", help="the slice rule table (default: rules/plaq_slice.toml)")
    parser.add_argument("--pdk-root", help="PDK root (default: $PDK_ROOT)")
    parser.add_argument("--out", default=str(ROOT / "build" / "qa" / f"{CHECK}.json"), help="JSON verdict")
    parser.add_argument("--report", help="write the table of every pair as Markdown")
    return check(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
