"""A second method for the band coupling of plaq-balance: Magic's extraction of a slice under the band.

The tiler draws one slice in a row with its band; the strap via from the slice's PC stub is taken out so
that every band rail is a net of its own, and each rail is labelled with its phase net. Magic (the kit's
startup file) flattens the array, extracts it and writes SPICE with every coupling capacitance
(ext2spice cthresh 0). The coupling of a net to the band is the sum of its capacitors to the four rails.
"""

import argparse
import sys
import tempfile
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from ..tech import LAYERS
from ..tiler import Array, Place, TilerError
from . import balance, magic
from .verdict import ROOT, CannotRun, load_rules, read_gds, top_cell

SCRIPT = """\
gds read {gds}
load {top}
select top cell
flatten {flat}
load {flat}
extract all
ext2spice cthresh 0
ext2spice -o {spice}
puts "PLAQ-END"
quit -noprompt
"""


def array_under_band(cell, gds, folder, table=None, phase=0):
    """The GDS of one slice under the band, with the rails labelled pc0 to pc3 and no strap via."""
    try:
        array = Array(f"{cell}_banded", [[Place(cell, False, phase if has_pc(gds, cell) else None)]], gds=gds, table=table)
    except TilerError as error:
        raise CannotRun(f"tiler: {error}") from None
    vias = array.layout.find_layer(*LAYERS[("via", "drawing")])
    if vias is not None:
        array.top.shapes(vias).clear()
    labels = array.layout.layer(69, 5)
    for net, y in zip(array.rules.band_nets, array.band_centres(0)):
        array.top.shapes(labels).insert(db.Text(net, db.Trans(db.Vector(array.width // 2, y))))
    return array.write_gds(Path(folder) / f"{array.name}.gds"), array.name, array


def has_pc(gds, cell):
    layout = read_gds(Path(gds) / f"{cell}.gds")
    top = top_cell(layout, Path(gds) / f"{cell}.gds", cell)
    index = layout.find_layer(*LAYERS[("met1", "label")])
    return index is not None and any(shape.is_text() and shape.text.string == "PC" for shape in top.shapes(index).each())


def magic_coupling(gds, top, cell, nets, band_nets, pdk_root=None):
    """{net: aF to the band rails} from Magic's extraction of the flattened array."""
    with tempfile.TemporaryDirectory(prefix="plaq-balance-magic-") as folder:
        spice = Path(folder) / "flat.spice"
        magic.run(SCRIPT.format(gds=Path(gds).resolve(), top=top, flat="plaq_flat", spice=spice), folder,
                  f"extract {gds}", pdk_root)
        if not spice.is_file():
            raise CannotRun(f"magic wrote no netlist of {gds}")
        caps = _top_level(spice, f"{cell}_0.")
    for net in (*nets, *band_nets):
        if net not in caps:
            raise CannotRun(f"Magic's extraction of {gds} has no capacitor on net {net}")
    return {net: sum((caps[net].get(rail, Decimal(0)) for rail in band_nets), Decimal(0)) for net in nets}


def _top_level(spice, prefix):
    """{net: {other: aF}} of the capacitors of the flattened array, with the slice's instance prefix taken off
    its nets and Magic's '**FLOATING' remarks dropped."""
    lines = []
    for line in spice.read_text().splitlines():
        words = [word for word in line.split() if word != "**FLOATING"]
        lines.append(" ".join(word.removeprefix(prefix) for word in words))
    if any(line.lower().startswith(".subckt") for line in lines):
        raise CannotRun(f"{spice}: expected the flattened array at the top level, found a subcircuit")
    wrapped = spice.with_suffix(".wrapped.spice")
    wrapped.write_text(".subckt plaq_flat\n" + "\n".join(lines) + "\n.ends\n")
    return balance.wiring(wrapped, "plaq_flat")


def compare(cell, nets, gds, folder, table=None, pdk_root=None):
    """[(net, plaq-balance aF, Magic aF)] for the nets of one slice under the band."""
    rules = load_rules(table, pdk_root)
    path, top, array = array_under_band(cell, gds, folder, table)
    layout = read_gds(Path(gds) / f"{cell}.gds")
    found = balance.Nets(layout, top_cell(layout, Path(gds) / f"{cell}.gds", cell))
    band = balance.band_region(rules, top_cell(layout, Path(gds) / f"{cell}.gds", cell).bbox().width())
    ours = {}
    for net in nets:
        if net not in found.by_name:
            raise CannotRun(f"{cell} has no net labelled {net}")
        ours[net] = balance.band_coupling(found, found.by_name[net], band, rules).total
    theirs = magic_coupling(path, top, cell, nets, rules.band_nets, pdk_root)
    return [(net, ours[net], theirs[net]) for net in nets]


def schematic_pairs(cell):
    """The nets X and X_N of the cell's schematic; internal pairs carry no label to find them by."""
    _, nets = balance.subckt(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    return [net for pair in balance.pairs(cell, nets, ()) for net in pair]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plaq.qa.balance_magic",
                                     description="compare the band coupling of plaq-balance with Magic's extraction")
    parser.add_argument("--cells", nargs="+", default=["plaq_and2_x1"])
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "arrays"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--report", help="append the comparison to this Markdown report")
    options = parser.parse_args(argv)
    lines, totals = [], []
    try:
        for cell in options.cells:
            nets = schematic_pairs(cell)
            magic = {}
            for net, ours, theirs in compare(cell, nets, options.gds, options.folder):
                ratio = f"{ours / theirs:.2f}" if theirs and ours else "-"
                print(f"{cell} {net}: plaq-balance {ours:.2f} aF, Magic {theirs:.2f} aF, ratio {ratio}")
                lines.append(f"| {cell} | {net} | {ours:.2f} | {theirs:.2f} | {ratio} |")
                magic[net] = theirs
            caps = balance.wiring(Path(options.extracted) / f"{cell}.spice", cell)
            for true, false in zip(nets[::2], nets[1::2]):
                first, second = (sum(caps[net].values(), Decimal(0)) + magic[net] for net in (true, false))
                totals.append(f"| {cell} | {true}/{false} | {first:.2f} | {second:.2f} | "
                              f"{balance.imbalance(first, second):.3f} |")
    except (CannotRun, KeyError) as error:
        print(f"balance_magic: error: {error}", file=sys.stderr)
        return 2
    if options.report:
        section = [
            "",
            "## Band coupling against Magic",
            "",
            f"`python -m plaq.qa.balance_magic --cells {' '.join(options.cells)}`: the tiler draws each slice in a row under "
            "its band, the strap via is taken out so that each rail is a net of its own, and Magic (the kit's startup file) "
            "flattens and extracts it with every coupling capacitance. Its coupling of each net of a pair to the four rails "
            "stands beside the band coupling of plaq-balance, in aF.",
            "",
            "| cell | net | plaq-balance | Magic | ratio |",
            "|---|---|---|---|---|",
            *lines,
            "",
            "The same pairs with Magic's coupling to the rails in place of the model's, added to the wiring of the "
            "extracted netlist, in aF:",
            "",
            "| cell | pair | true | false | imbalance (%) |",
            "|---|---|---|---|---|",
            *totals,
            "",
        ]
        with open(options.report, "a") as handle:
            handle.write("\n".join(section))
    return 0


if __name__ == "__main__":
    sys.exit(main())
