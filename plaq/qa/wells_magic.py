"""A second method for plaq-wells: Magic's own DRC, style drc(full), on the same layout.

Magic is run on the GDS with the kit's startup file, and its findings of the rules that plaq-wells
judges (nwell.4, LU.2, LU.3) are read from `drc listall why`, in nm. The study builds one array of
the library with its tap where tapcell puts it, and the same array with the tap one and two sites
further from the row end, and compares the findings of both methods box for box.
"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

from . import magic, wells
from .abutment import END, FILLS, TAP, read_slices
from .verdict import ROOT, CannotRun, Verdict, load_rules, read_gds, top_cell

RULES = ("nwell.4", "LU.2", "LU.3")
# one site further still lies inside the reach of both taps, and two leave a strip between them outside it
EXTRA = (0, 1, 2)
SCRIPT = """\
gds read {gds}
load {top}
select top cell
drc style drc(full)
drc check
drc catchup
puts "PLAQ-SCALE [cif scale out]"
foreach {{why boxes}} [drc listall why] {{ foreach b $boxes {{ puts "PLAQ-DRC\\t$why\\t$b" }} }}
puts "PLAQ-END"
quit -noprompt
"""


def magic_findings(gds, top, pdk_root=None):
    """{rule: sorted boxes (x0, y0, x1, y1) in nm} of Magic's findings of nwell.4, LU.2 and LU.3."""
    with tempfile.TemporaryDirectory(prefix="plaq-wells-magic-") as folder:
        lines = magic.run(SCRIPT.format(gds=Path(gds).resolve(), top=top), folder, f"run its DRC of {gds}", pdk_root)
    scale = [line.split()[1] for line in lines if line.startswith("PLAQ-SCALE ")]
    if len(scale) != 1:
        raise CannotRun(f"magic printed no scale in its DRC of {gds}")
    # microns an internal unit, turned into whole nanometres an internal unit
    step = round(float(scale[0]) * 1000)
    found = {rule: [] for rule in RULES}
    for line in lines:
        if not line.startswith("PLAQ-DRC\t"):
            continue
        parts = line.split("\t")
        if len(parts) != 3:
            raise CannotRun(f"cannot parse a line of magic's DRC: {line}")
        rule = re.search(r"\(([^()]+)\)\s*$", parts[1])
        if rule is None or rule.group(1) not in RULES:
            continue
        numbers = parts[2].split()
        if len(numbers) != 4 or not all(re.fullmatch("-?[0-9]+", number) for number in numbers):
            raise CannotRun(f"cannot parse the box of a line of magic's DRC: {line}")
        found[rule.group(1)].append(tuple(int(number) * step for number in numbers))
    return {rule: sorted(boxes) for rule, boxes in found.items()}


def plaq_findings(gds, rules):
    """{rule: sorted boxes in nm} of plaq-wells on one GDS."""
    layout = read_gds(gds)
    top = top_cell(layout, gds)
    verdict = Verdict(wells.CHECK)
    wells.judge(layout, top, rules, verdict, top.name)
    found = {rule: [] for rule in RULES}
    for finding in verdict.findings:
        found.setdefault(finding.rule, []).append(tuple(finding.box))
    return {rule: sorted(boxes) for rule, boxes in found.items()}, top.name


def compare(gds, rules, pdk_root=None):
    """(plaq-wells findings, Magic findings) of one GDS."""
    ours, top = plaq_findings(gds, rules)
    return ours, magic_findings(gds, top, pdk_root)


def covers(ours, theirs):
    """Each Magic box lies inside a box of plaq-wells of the same rule, and each of ours holds one of Magic's.

    Magic reports a finding in pieces of its tiles, so one box of plaq-wells may hold several of Magic's.
    """
    def inside(small, large):
        return large[0] <= small[0] and large[1] <= small[1] and small[2] <= large[2] and small[3] <= large[3]

    for rule in RULES:
        mine, other = ours.get(rule, []), theirs.get(rule, [])
        if any(not any(inside(box, large) for large in mine) for box in other):
            return False
        if any(not any(inside(box, large) for box in other) for large in mine):
            return False
    return True


def study(cell, folder, gds, table=None, pdk_root=None):
    """Rows (array, extra sites, plaq-wells counts, Magic counts, agree) for the reach array of one cell."""
    rules = load_rules(table, pdk_root)
    widths, clocked, _ = read_slices([cell, TAP, END, *FILLS.values()], gds, rules)
    rows = []
    for extra in EXTRA:
        array = wells.build(cell, widths, clocked, rules, gds, table, extra=extra,
                            name=f"plaq_wells_reach{extra}_{cell.removeprefix('plaq_')}")
        path = array.write_gds(Path(folder) / f"{array.name}.gds")
        ours, theirs = compare(path, rules, pdk_root)
        rows.append((array.name, extra, {rule: len(boxes) for rule, boxes in ours.items()},
                     {rule: len(boxes) for rule, boxes in theirs.items()}, covers(ours, theirs)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plaq.qa.wells_magic",
                                     description="compare plaq-wells with Magic's DRC on the reach array of one cell")
    parser.add_argument("--cell", default="plaq_and2_x1")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--arrays", default=str(ROOT / "build" / "arrays"))
    options = parser.parse_args(argv)
    try:
        rows = study(options.cell, options.arrays, options.gds)
    except CannotRun as error:
        print(f"wells_magic: error: {error}", file=sys.stderr)
        return 2
    for name, extra, ours, theirs, agree in rows:
        print(f"{name}: {extra} site(s) further, plaq-wells {ours}, magic {theirs}, {'agree' if agree else 'DIFFER'}")
    return 0 if all(row[-1] for row in rows) and any(sum(row[2].values()) for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
