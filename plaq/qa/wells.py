"""plaq-wells: every well tied, and every diffusion inside the latch-up reach that the kit's deck grows.

A logic slice holds no tap, so the slices are judged in arrays that the tiler builds. The checks are
those of the kit's Magic deck (sky130A.tech, style drc): the templayers of nwell.4, LU.2 and LU.3 are
read by plaq.rules and their steps are repeated here on the shapes of the array, in integer nanometres.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .. import rules as rule_table
from ..tiler import Array, Place, TilerError
from .abutment import END, FILLS, LIBRARY, TAP, read_slices
from .verdict import ROOT, CannotRun, load_rules, print_table, read_gds, region, run, top_cell

CHECK = "plaq-wells"
# the row cells that hold diffusion; the tap, the row end and the fills go into every array
CELLS = [name for name in LIBRARY if name not in (TAP, END) and name not in FILLS.values()]
SHOWN = 20


# the Magic layers that the wells templayers name, drawn from GDS as the kit's cifinput style reads them

def magic_layers(layout, cell):
    """{Magic layer: region} of the layers that the deck's wells checks start from.

    Contacts count where licon1 lies on li1 and on diff or tap, as in the cifinput of psc and nsc.
    Diffusion is diff outside poly; n-diffusion lies outside nwell and p-diffusion inside it, as in
    the cifinput of ndiff and pdiff. Layers with hvi are the deck's medium-voltage layers.
    """
    def get(name):
        return region(layout, cell, name, required=False)

    nwell = region(layout, cell, "nwell")
    region(layout, cell, "diff")
    dnwell, pnp, hvi = get("dnwell"), get("pnp"), get("hvi")
    diff, poly = get("diff"), get("poly")
    nsdm, psdm = get("nsdm"), get("psdm")
    contact = get("licon1") & get("li1") & (diff | get("tap"))
    psc = (contact & psdm) - nwell
    nsc = contact & nsdm & nwell
    ndiff = (diff & nsdm) - poly - nwell - psdm
    pdiff = (diff & psdm & nwell) - poly - nsdm
    return {
        "nwell": nwell - pnp, "pnp": nwell & pnp, "dnwell": dnwell,
        "psc": psc - hvi, "mvpsc": psc & hvi, "nsc": nsc - hvi, "mvnsc": nsc & hvi,
        "*ndiff": ndiff - hvi, "*mvndiff": ndiff & hvi, "*pdiff": pdiff - hvi, "*mvpdiff": pdiff & hvi,
    }


class Deck:
    """The deck's templayers, worked out on one layout."""

    def __init__(self, rules, layers):
        self.rules = rules
        self.layers = dict(layers)

    def layer(self, name):
        if name not in self.layers:
            try:
                sources, steps = self.rules.templayer(name)
            except KeyError:
                raise CannotRun(f"the deck's wells checks name layer {name}, which plaq-wells does not draw from GDS") from None
            found = self.union(sources)
            for operation, operands in steps:
                if operation == "grow":
                    # Magic grows every tile by the same amount on each side: a square step
                    found = found.minkowski_sum(db.Box(-operands, -operands, operands, operands)).merged()
                elif operation == "and":
                    found = found & self.union(operands)
                elif operation == "and-not":
                    found = found - self.union(operands)
                elif operation == "or":
                    found = found | self.union(operands)
                elif operation == "bloat-all":
                    seed = self.union(operands[0])
                    found = found | seed | self.union(operands[1]).interacting(seed)
                else:
                    raise CannotRun(f"templayer {name}: plaq-wells cannot repeat the step '{operation}'")
            self.layers[name] = found.merged()
        return self.layers[name]

    def union(self, names):
        found = db.Region()
        for name in names:
            found |= self.layer(name)
        return found.merged()


# arrays

def span(cell, length, widths, clocked, phase=0):
    """Slices of one cell, upright and mirrored in turn from the left, then fill to `length` nm."""
    places, used, mirror = [], 0, False
    while used + widths[cell] <= length:
        places.append(Place(cell, mirror, phase % 4 if cell in clocked else None))
        used += widths[cell]
        mirror = not mirror
        phase += 1
    for width, fill in sorted(FILLS.items(), reverse=True):
        while used + widths[fill] <= length:
            places.append(Place(fill))
            used += widths[fill]
    if used != length:
        raise CannotRun(f"{length} nm cannot be filled with {cell} and the fills")
    return places


def pitch(rules):
    """The deck's reach rounded down to the site grid: the greatest tap spacing that the arrays use."""
    reach = min(sum(rules.lu2_steps), sum(rules.lu3_steps))
    return reach // rules.site_width * rules.site_width


def rows(cell, widths, clocked, rules, tap=TAP, extra=0, end=END):
    """Three rows that share VPWR and VGND, each: a row end, slices to a tap whose origin lies two pitches
    from the end's, slices one pitch on, and the row end again, mirrored.

    Two pitches is how far tapcell puts the first tap of an inner row from its end, and each further tap
    from the last, so the slices between the end and the tap lie up to one pitch from the nearer of the two.
    `extra` sites are added to that span.
    """
    first = 2 * pitch(rules) - widths[end] + extra * rules.site_width
    last = pitch(rules) - widths[tap]
    row = ([Place(end)] + span(cell, first, widths, clocked) + [Place(tap)] + span(cell, last, widths, clocked, 1)
           + [Place(end, True)])
    return [row, row, row]


def build(cell, widths, clocked, rules, gds, table=None, tap=TAP, extra=0, name=None, end=END):
    name = name or f"plaq_wells_{cell.removeprefix('plaq_')}"
    try:
        return Array(name, rows(cell, widths, clocked, rules, tap, extra, end), gds=gds, table=table)
    except (TilerError, rule_table.RuleError) as error:
        raise CannotRun(f"tiler: {error}") from None


# judging

def owner(top, box):
    """The name of the instance under the centre of `box`, or of the top cell."""
    centre = box.center()
    for instance in top.each_inst():
        if instance.bbox().contains(centre):
            return instance.cell.name
    return top.name


def judge(layout, top, rules, verdict, array):
    """Add the findings of one array to the verdict; give a row for the printed table."""
    layers = magic_layers(layout, top)
    if not layers["dnwell"].is_empty():
        raise CannotRun(f"{array} holds dnwell, and plaq-wells does not judge the deep-nwell rules (LU.2.1)")
    deck = Deck(rules, layers)
    checks = [(rules.well_tie_rule, rules.well_tie_missing, "nwell",
               "nwell holds no contacted N-tap"),
              ("LU.2", rules.lu2_missing, "ndiff",
               f"n-diffusion outside the LU.2 reach grown from every contacted P-tap ({sum(rules.lu2_steps)} nm in {len(rules.lu2_steps)} steps)"),
              ("LU.3", rules.lu3_missing, "pdiff",
               f"p-diffusion outside the LU.3 reach grown from every contacted N-tap ({sum(rules.lu3_steps)} nm in {len(rules.lu3_steps)} steps)")]
    found = []
    for rule, missing, layer, message in checks:
        pieces = list(deck.layer(missing).each())
        found.append(len(pieces))
        for polygon in pieces:
            box = polygon.bbox()
            verdict.find(rule, f"{array}/{owner(top, box)}", layer, (box.left, box.bottom, box.right, box.top), message)

    taps = {kind: deck.union(names).count() for kind, names in
            (("ptaps", ("psc", "mvpsc")), ("ntaps", ("nsc", "mvnsc")))}
    judged = {"nwells": deck.union(("nwell", "pnp")).count(),
              "ndiff": deck.union(("*ndiff", "*mvndiff")).count(),
              "pdiff": deck.union(("*pdiff", "*mvpdiff")).count()}
    if judged["ndiff"] + judged["pdiff"] == 0:
        raise CannotRun(f"{array} holds no n- or p-diffusion, so there is nothing to judge")
    for key, value in (taps | judged).items():
        verdict.count(key, value)
    verdict.count("arrays")
    return (array, taps["ptaps"], taps["ntaps"], judged["nwells"], judged["ndiff"], judged["pdiff"], *found)


def check(options):
    def run_judge(verdict):
        rules = load_rules(options.table, options.pdk_root)
        verdict.rules = {
            "LU.2": {"templayer": rules.lu2_missing, "steps": list(rules.lu2_steps), "reach": sum(rules.lu2_steps),
                     "limit": rules.lu2_limit, "source": str(rules.kit)},
            "LU.3": {"templayer": rules.lu3_missing, "steps": list(rules.lu3_steps), "reach": sum(rules.lu3_steps),
                     "limit": rules.lu3_limit, "source": str(rules.kit)},
            rules.well_tie_rule: {"templayer": rules.well_tie_missing, "source": str(rules.kit)},
        }
        table = []
        if options.layouts:
            for path in options.layouts:
                layout = read_gds(path)
                top = top_cell(layout, path)
                verdict.target.append(Path(path))
                table.append(judge(layout, top, rules, verdict, top.name))
        else:
            cells = list(dict.fromkeys(options.cells or CELLS))
            needed = list(dict.fromkeys(cells + [options.tap, options.end] + list(FILLS.values())))
            widths, clocked, targets = read_slices(needed, options.gds, rules)
            verdict.target = targets
            verdict.notes.append(f"the end's tap and the next {2 * pitch(rules)} nm apart, twice the deck's reach on "
                                 f"the site grid, tap cell {options.tap}, row end {options.end}")
            for cell in cells:
                array = build(cell, widths, clocked, rules, options.gds, options.table, options.tap, end=options.end)
                path = array.write_gds(Path(options.arrays) / f"{array.name}.gds")
                verdict.notes.append(f"array {path}")
                table.append(judge(array.layout, array.top, rules, verdict, array.name))
        print_table(table, ["array", "ptaps", "ntaps", "nwells", "ndiff", "pdiff",
                            rules.well_tie_rule, "LU.2", "LU.3"])
        if verdict.findings:
            print()
            messages = {}
            for finding in verdict.findings:
                messages.setdefault((finding.rule, finding.message), []).append(finding)
            for (rule, message), found in messages.items():
                print(f"{rule}: {message}: {len(found)} findings")
            print()
            shown = [(finding.rule, finding.cell, finding.layer, " ".join(map(str, finding.box)))
                     for finding in verdict.findings[:SHOWN]]
            print_table(shown, ["rule", "where", "layer", "box (nm)"])
            if len(verdict.findings) > SHOWN:
                print(f"... {len(verdict.findings) - SHOWN} more in the verdict")

    return run(CHECK, run_judge, options.out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=CHECK, description="judge well ties and the latch-up reach on arrays of slices")
    parser.add_argument("layouts", nargs="*", help="GDS files to judge as they are, each by its one top cell "
                                                    "(default: the arrays that plaq-wells builds)")
    parser.add_argument("--cells", nargs="+", help="cells to build arrays of (default: the library's slices)")
    parser.add_argument("--tap", default=TAP, help="the cell placed as the tap")
    parser.add_argument("--end", default=END, help="the cell placed at both ends of every row")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="folder of CELL.gds")
    parser.add_argument("--table", help="the slice rule table (default: rules/plaq_slice.toml)")
    parser.add_argument("--pdk-root", help="PDK root (default: $PDK_ROOT)")
    parser.add_argument("--arrays", default=str(ROOT / "build" / "arrays"), help="folder for the built arrays")
    parser.add_argument("--out", default=str(ROOT / "build" / "qa" / f"{CHECK}.json"), help="JSON verdict")
    return check(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
