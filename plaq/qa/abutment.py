import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import rules as rule_table
from ..cells import LIBRARY
from ..tech import LAYERS
from ..tiler import Array, Place, Placement, TilerError
from .verdict import ROOT, CannotRun, kit_deck, load_rules, print_table, read_slice, run

CHECK = "plaq-abutment"
TAP = "plaq_tap"
END = "plaq_end"
FILLS = {2: "plaq_fill_2", 1: "plaq_fill_1"}
COLUMNS = 64
SHOWN = 20
FAR = 10 ** 8

# layer and the deck rule that holds its minimum spacing
SPACINGS = {
    "nwell": "nwell.2a",
    "diff": "difftap.3",
    "tap": "difftap.3",
    "poly": "poly.2",
    "licon1": "licon.2",
    "li1": "li.3",
    "mcon": "ct.2",
    "met1": "m1.2",
    "via": "via.2",
    "met2": "m2.2",
    "nsdm": "nsdm.1",
    "psdm": "psdm.1",
    "npc": "npc.2",
}

# layers that land on a shared rail and may reach past the edge of a row
RAIL_CONTACTS = ("li1", "mcon")

# a tap swaps the implants, so either one meets the other at a side edge
PARTNERS = {"nsdm": "psdm", "psdm": "nsdm"}


# deck values

@dataclass(frozen=True)
class Spacing:
    layer: str
    rule: str
    space: int
    source: str

    def inside_half(self, distance):
        """True where a shape at `distance` from the edge lies inside half the spacing."""
        return 2 * distance < self.space


def spacings(rules):
    path, lines = kit_deck(rules)
    found = {}
    for layer, rule in SPACINGS.items():
        try:
            space, line = rule_table.drc_value(path, lines, rule, "space", rules.grid)
        except rule_table.RuleError as error:
            raise CannotRun(str(error)) from None
        found[layer] = Spacing(layer, rule, space, f"{path}:{line}")
    return found


# arrays

def symbols(cells):
    return [(cell, mirror) for cell in cells for mirror in (False, True)]


def de_bruijn(count):
    """A cyclic sequence of symbol indices in which every ordered pair occurs exactly once."""
    sequence, word = [], [0] * (2 * count)

    def extend(t, p):
        if t > 2:
            if 2 % p == 0:
                sequence.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        extend(t + 1, p)
        for value in range(word[t - p] + 1, count):
            word[t] = value
            extend(t + 1, t)

    extend(1, 1)
    return sequence


def side_sequence(cells, widths, interval):
    """Every ordered pair of (cell, mirror) once, with a tap at least every `interval` nm, between two row ends.

    A tap goes in as 'previous, tap, previous', so the pair that it splits still meets once.
    """
    names = symbols(cells)
    order = de_bruijn(len(names))
    linear = [names[index] for index in order + order[:1]]
    row, run = [(END, False)], 0
    for number, symbol in enumerate(linear):
        width = widths[symbol[0]]
        if run + width > interval and number > 0:
            previous = linear[number - 1]
            row += [(TAP, False), previous]
            run = widths[previous[0]]
        row.append(symbol)
        run += width
    row.append((END, True))
    return row


def stack_columns(cells):
    """Columns (below, middle, above): each middle symbol meets every symbol across VPWR and across VGND."""
    names = symbols(cells)
    return [(symbol, middle, symbol) for middle in names for symbol in names]


def padding(sites):
    fills = []
    for size in sorted(FILLS, reverse=True):
        fills += [(FILLS[size], False)] * (sites // size)
        sites %= size
    return fills


def stack_rows(columns, widths, site, interval):
    rows, run = [[(END, False)], [(END, False)], [(END, False)]], 0
    for column in columns:
        width = max(widths[cell] for cell, _ in column)
        if run + width > interval:
            for row in rows:
                row.append((TAP, False))
            run = 0
        for row, symbol in zip(rows, column):
            row.append(symbol)
            row += padding((width - widths[symbol[0]]) // site)
        run += width
    for row in rows:
        row.append((END, True))
    return rows


def phased(rows, clocked):
    phase, placed = 0, []
    for row in rows:
        places = []
        for cell, mirror in row:
            if cell in clocked:
                places.append(Place(cell, mirror, phase))
                phase = (phase + 1) % 4
            else:
                places.append(Place(cell, mirror))
        placed.append(places)
    return placed


def plans(cells, widths, rules):
    """The arrays to build, as (name, rows of (cell, mirror))."""
    interval = min(rules.lu2_limit, rules.lu3_limit)
    found = [("plaq_abut_side", [side_sequence(cells, widths, interval)])]
    columns = stack_columns(cells)
    for number, start in enumerate(range(0, len(columns), COLUMNS)):
        rows = stack_rows(columns[start:start + COLUMNS], widths, rules.site_width, interval)
        found.append((f"plaq_abut_stack{number}", rows))
    return found


# slices read in

def has_pc(layout, cell):
    index = layout.find_layer(*LAYERS[("met1", "label")])
    if index is None:
        return False
    return any(shape.is_text() and shape.text.string == "PC" for shape in cell.shapes(index).each())


def read_slices(names, folder, rules):
    widths, clocked, targets = {}, set(), []
    for name in names:
        path = Path(folder) / f"{name}.gds"
        layout, cell, outline = read_slice(path, name, rules)
        if outline.width() % rules.site_width:
            raise CannotRun(f"{path}: {name} is {outline.width()} nm wide, not a whole number of sites")
        widths[name] = outline.width()
        if has_pc(layout, cell):
            clocked.add(name)
        targets.append(path)
    return widths, clocked, targets


# junctions

@dataclass(frozen=True)
class Junction:
    array: str
    kind: str
    first: Placement
    second: Placement
    edge: int
    low: int
    high: int
    rail: str = ""

    def names(self):
        first, second = label(self.first.place), label(self.second.place)
        return f"{first} | {second}" if self.kind == "side" else f"{second} over {first}"

    def where(self):
        axis = "x" if self.kind == "side" else "y"
        return f"{self.array} rows {self.first.row}/{self.second.row}, {axis} = {self.edge}"


def label(place):
    return f"{place.cell}{' mirrored' if place.mirror else ''}"


def junctions(name, array):
    rows = {}
    for placement in array.placements:
        rows.setdefault(placement.row, []).append(placement)
    found = []
    for number, row in sorted(rows.items()):
        row.sort(key=lambda placement: placement.slot)
        for left, right in zip(row, row[1:]):
            found.append(Junction(name, "side", left, right, left.box.right, left.box.bottom, left.box.top))
    for number in sorted(rows):
        above = rows.get(number + 1, [])
        rail = "VGND" if number % 2 else "VPWR"
        for below in rows[number]:
            for upper in above:
                low, high = max(below.box.left, upper.box.left), min(below.box.right, upper.box.right)
                if low < high:
                    found.append(Junction(name, "vertical", below, upper, below.box.top, low, high, rail))
    return found


class Shapes:
    """The merged layers of each placed slice in the array's frame, with the band and vias the tiler drew over it."""

    def __init__(self, array):
        self.array = array
        self.indices = {layer: array.layout.find_layer(*LAYERS[(layer, "drawing")]) for layer in SPACINGS}
        self.drawn = {layer: db.Region(array.top.shapes(index)) if index is not None else db.Region()
                      for layer, index in self.indices.items()}
        self.cells = {}
        self.placed = {}

    def cell(self, name, layer):
        key = (name, layer)
        if key not in self.cells:
            index = self.indices[layer]
            cell = self.array.layout.cell(name)
            self.cells[key] = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        return self.cells[key]

    def of(self, placement, layer):
        key = (placement.row, placement.slot, layer)
        if key not in self.placed:
            own = self.cell(placement.place.cell, layer).transformed(placement.trans)
            self.placed[key] = (own + (self.drawn[layer] & db.Region(placement.box))).merged()
        return self.placed[key]


def nearest(pairs):
    """The edge pair of least distance; the first one found where two tie."""
    best = None
    for pair in pairs:
        if best is None or pair.distance() < best.distance():
            best = pair
    return best


class Least:
    """The least clearance to an edge seen for each junction kind and layer, with where it was."""

    def __init__(self):
        self.values = {}

    def offer(self, kind, layer, distance, where):
        key = (kind, layer)
        if key not in self.values or distance < self.values[key][0]:
            self.values[key] = (distance, where)

    def get(self, kind, layer):
        return self.values.get((kind, layer))


# edge analysis

class Judge:
    def __init__(self, rules, spaces, verdict):
        self.rules = rules
        self.spaces = spaces
        self.verdict = verdict
        self.least = Least()

    def find(self, junction, rule, layer, box, message):
        self.verdict.find(rule, junction.names(), layer, (box.left, box.bottom, box.right, box.top),
                          f"{message} ({junction.where()})")

    def junction(self, shapes, junction):
        if junction.kind == "side":
            self.side_rails(shapes, junction)
        else:
            self.vertical_rails(shapes, junction)
        for layer, spacing in self.spaces.items():
            self.clearance(shapes, junction, spacing, junction.first, junction.second, True)
            self.clearance(shapes, junction, spacing, junction.second, junction.first, False)
        if junction.kind == "vertical":
            first, second = shapes.of(junction.first, "li1"), shapes.of(junction.second, "li1")
            self.edge_clearance(junction, first, junction.first, True)
            self.edge_clearance(junction, second, junction.second, False)

    # rails and wells

    def uncovered(self, box, shapes):
        return db.Region(box) - shapes

    def side_rails(self, shapes, junction):
        r = self.rules
        half = r.rail_width // 2
        x, row = junction.edge, junction.first.row
        bottom, top = junction.low, junction.high
        rails = (("VPWR", bottom), ("VGND", top)) if row % 2 else (("VGND", bottom), ("VPWR", top))
        wells = (bottom, top - r.nwell_bottom) if row % 2 else (bottom + r.nwell_bottom, top)
        for placement, inside in ((junction.first, (x - 1, x)), (junction.second, (x, x + 1))):
            metal, well = shapes.of(placement, r.rail_layer), shapes.of(placement, "nwell")
            for net, y in rails:
                gap = self.uncovered(db.Box(inside[0], y - half, inside[1], y + half), metal)
                if not gap.is_empty():
                    self.find(junction, "rail", r.rail_layer, gap.bbox(),
                              f"{net} of {label(placement.place)} does not reach the edge over the full rail width "
                              f"({r.rail_width} nm), {gap.area()} nm2 of the edge strip is bare")
            gap = self.uncovered(db.Box(inside[0], wells[0], inside[1], wells[1]), well)
            if not gap.is_empty():
                self.find(junction, "nwell", "nwell", gap.bbox(),
                          f"nwell of {label(placement.place)} does not reach the edge from {wells[0]} to {wells[1]}")

    def vertical_rails(self, shapes, junction):
        r = self.rules
        half = r.rail_width // 2
        y, low, high = junction.edge, junction.low, junction.high
        for placement in (junction.first, junction.second):
            gap = self.uncovered(db.Box(low, y - half, high, y + half), shapes.of(placement, r.rail_layer))
            if not gap.is_empty():
                self.find(junction, "rail", r.rail_layer, gap.bbox(),
                          f"{junction.rail} of {label(placement.place)} does not cover the shared rail "
                          f"({r.rail_width} nm) along the junction")
        if junction.rail == "VPWR":
            for placement, inside in ((junction.first, (y - 1, y)), (junction.second, (y, y + 1))):
                gap = self.uncovered(db.Box(low, inside[0], high, inside[1]), shapes.of(placement, "nwell"))
                if not gap.is_empty():
                    self.find(junction, "nwell", "nwell", gap.bbox(),
                              f"nwell of {label(placement.place)} does not reach the shared VPWR edge, "
                              f"so it does not merge with the flipped row")

    # half spacing

    def window(self, junction, near, reach):
        """The part of the array on `own`'s side within `reach` of the edge, and everything past it."""
        edge = junction.edge
        if junction.kind == "side":
            return db.Box(edge - reach, -FAR, FAR, FAR) if near else db.Box(-FAR, -FAR, edge + reach, FAR)
        return (db.Box(junction.low, edge - reach, junction.high, FAR) if near
                else db.Box(junction.low, -FAR, junction.high, edge + reach))

    def distance(self, junction, box, near):
        """Distance of a piece from the edge on its own side; zero or less where it reaches past it."""
        if junction.kind == "side":
            return junction.edge - box.right if near else box.left - junction.edge
        return junction.edge - box.top if near else box.bottom - junction.edge

    def merges(self, junction, piece, other):
        step = (1, 0) if junction.kind == "side" else (0, 1)
        return not (db.Region(piece).sized(*step, 2) & other).is_empty()

    def clearance(self, shapes, junction, spacing, placement, neighbour, near):
        layer = spacing.layer
        own, other = shapes.of(placement, layer), shapes.of(neighbour, layer)
        partner = shapes.of(neighbour, PARTNERS[layer]) if layer in PARTNERS else None
        pieces = (own & db.Region(self.window(junction, near, spacing.space))).merged()
        half = self.rules.rail_width // 2
        for polygon in pieces.each():
            box = polygon.bbox()
            if self.merges(junction, polygon, other):
                continue
            distance = self.distance(junction, box, near)
            if distance > 0:
                self.least.offer(junction.kind, layer, distance, junction.where())
            if not spacing.inside_half(distance):
                continue
            if distance < 0 and junction.kind == "side":
                self.find(junction, "outline", layer, box,
                          f"{layer} of {label(placement.place)} reaches {-distance} nm past its side edge "
                          f"into {label(neighbour.place)}")
                continue
            if (junction.kind == "vertical" and layer in RAIL_CONTACTS and distance <= 0
                    and box.bottom >= junction.edge - half and box.top <= junction.edge + half):
                self.direct(junction, spacing, polygon, other, placement, neighbour, "rail")
                continue
            if partner is not None and distance == 0 and self.merges(junction, polygon, partner):
                self.direct(junction, spacing, polygon, other, placement, neighbour, "swapped")
                continue
            where = f"{distance} nm from" if distance > 0 else f"{-distance} nm past"
            self.find(junction, spacing.rule, layer, box,
                      f"{layer} of {label(placement.place)} lies {where} the edge, inside half of {spacing.rule} "
                      f"({spacing.space // 2} nm), and does not merge with {label(neighbour.place)}")

    def direct(self, junction, spacing, polygon, other, placement, neighbour, kind):
        # a rail contact reaches past the edge by design, and a swapped implant meets the other implant,
        # so both are judged against the neighbour's own shapes with the full spacing
        self.verdict.count(f"{kind}_shapes_judged_directly")
        contact = db.Region(polygon)
        pairs = contact.separation_check(other.not_interacting(contact), spacing.space, False, db.Metrics.Euclidian)
        if pairs.is_empty():
            return
        closest = nearest(pairs.each())
        self.find(junction, spacing.rule, spacing.layer, closest.bbox(),
                  f"{kind} {spacing.layer} of {label(placement.place)} lies {closest.distance()} nm from a "
                  f"{spacing.layer} shape of {label(neighbour.place)}, below {spacing.rule} ({spacing.space} nm)")

    def edge_clearance(self, junction, own, placement, near):
        limit = self.rules.edge_clearance
        pieces = (own & db.Region(self.window(junction, near, limit))).merged()
        for polygon in pieces.each():
            distance = self.distance(junction, polygon.bbox(), near)
            if 0 < distance < limit:
                self.find(junction, "li1_grid.edge_clearance", "li1", polygon.bbox(),
                          f"li1 of {label(placement.place)} off the rail lies {distance} nm from the shared "
                          f"{junction.rail} edge, inside the rule table's {limit} nm")


# command

def check(options):
    def judge(verdict):
        rules = load_rules(options.table)
        spaces = spacings(rules)
        for spacing in spaces.values():
            entry = verdict.rules.setdefault(spacing.rule, {"layers": [], "space": spacing.space,
                                                            "half": spacing.space // 2, "source": spacing.source})
            entry["layers"].append(spacing.layer)
        verdict.rules["li1_grid.edge_clearance"] = {"layers": ["li1"], "space": rules.edge_clearance,
                                                    "source": str(rules.table)}

        cells = list(dict.fromkeys(options.cells or LIBRARY))
        needed = list(dict.fromkeys(cells + [TAP, END] + list(FILLS.values())))
        widths, clocked, targets = read_slices(needed, options.gds, rules)
        verdict.target = targets

        folder = Path(options.arrays)
        analysis = Judge(rules, spaces, verdict)
        rows, covered = [], {}
        for name, plan in plans(cells, widths, rules):
            try:
                array = Array(name, phased(plan, clocked), gds=options.gds, table=options.table)
            except (TilerError, rule_table.RuleError) as error:
                raise CannotRun(f"tiler: {error}") from None
            path = array.write_gds(folder / f"{name}.gds")
            shapes = Shapes(array)
            found = junctions(name, array)
            for junction in found:
                analysis.junction(shapes, junction)
            side = [junction for junction in found if junction.kind == "side"]
            vertical = [junction for junction in found if junction.kind == "vertical"]
            verdict.count("side_junctions", len(side))
            verdict.count("vertical_junctions", len(vertical))
            for junction in vertical:
                verdict.count(f"{junction.rail}_junctions")
            for junction in found:
                pair = (label(junction.first.place), label(junction.second.place))
                covered.setdefault(junction.rail or "side", set()).add(pair)
            verdict.count("arrays")
            verdict.notes.append(f"array {path}")
            rows.append((name, f"{array.width / 1000:.2f} x {array.height / 1000:.2f}", len(array.placements),
                         len(side), len(vertical)))

        for kind, pairs in sorted(covered.items()):
            verdict.counts[f"{kind}_pairs"] = len(pairs)
        print_table(rows, ["array", "um", "slices", "side", "vertical"])
        print(f"{CHECK}: judged {verdict.counts.get('side_junctions', 0)} side and "
              f"{verdict.counts.get('vertical_junctions', 0)} vertical junctions")
        print()
        table = []
        for layer, spacing in spaces.items():
            layer_findings = [finding for finding in verdict.findings if finding.layer == layer]
            least = [analysis.least.get(kind, layer) for kind in ("side", "vertical")]
            verdict.counts[f"least_side_{layer}"] = least[0][0] if least[0] else None
            verdict.counts[f"least_vertical_{layer}"] = least[1][0] if least[1] else None
            table.append((layer, spacing.rule, spacing.space, spacing.space // 2,
                          least[0][0] if least[0] else "-", least[1][0] if least[1] else "-", len(layer_findings)))
        print_table(table, ["layer", "rule", "space", "half", "least side", "least vertical", "findings"])
        if verdict.findings:
            print()
            shown = [(finding.rule, finding.cell, finding.layer, " ".join(map(str, finding.box)), finding.message)
                     for finding in verdict.findings[:SHOWN]]
            print_table(shown, ["rule", "cells", "layer", "box (nm)", "message"])
            if len(verdict.findings) > SHOWN:
                print(f"... {len(verdict.findings) - SHOWN} more in the verdict")

    return run(CHECK, judge, options.out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=CHECK, description="judge slices abutted in every order and mirror")
    parser.add_argument("cells", nargs="*", help="row cells (default: the library's row cells)")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="folder of CELL.gds")
    parser.add_argument("--table", help="the slice rule table (default: rules/plaq_slice.toml)")
    parser.add_argument("--out", default=str(ROOT / "build" / "qa" / f"{CHECK}.json"), help="JSON verdict")
    parser.add_argument("--arrays", default=str(ROOT / "build" / "arrays"), help="folder for the judged arrays")
    return check(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
