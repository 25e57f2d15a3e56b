import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import rules as rule_table
from .. import tech as kit
from ..cells import DESCRIPTIONS, LIBRARY, MODELLED
from ..hierarchy import top_labels
from ..tech import LAYERS
from ..tiler import Array, Place, TilerError
from .verdict import (ROOT, CannotRun, kit_deck, load_rules, pin_region, print_table, read_gds, read_ports,
                      read_slice, region, run, slice_outline, top_cell)

CHECK = "plaq-pins"
CELLS = MODELLED
NOT_SIGNAL = ("VGND", "VPWR", "VPB", "VNB")
HALF = kit.CONTACT // 2
MCON_PADS = ((HALF + kit.MCON_MET1_SIDE, HALF + kit.MCON_MET1_END), (HALF + kit.MCON_MET1_END, HALF + kit.MCON_MET1_SIDE))
CONTEXTS = [(False, False), (False, True), (True, False), (True, True)]

# deck rule, the check whose argument holds the value, and what it is
DECK = {
    "met1_width": ("m1.1", "width", "minimum met1 width of a path"),
    "via_size": ("via.1a_a", "width", "via1 side"),
    "via_space": ("via.2", "space", "via1 spacing"),
    "via_met1": ("via.4a", "enclosing", "met1 enclosure of via1"),
    "via_met1_ends": ("via.5a", None, "met1 enclosure of via1 on two adjacent edges"),
    "met2_space": ("m2.2", "space", "met2 spacing"),
    "via_met2": ("m2.4", "enclosing", "met2 enclosure of via1"),
    "via_met2_ends": ("m2.5", None, "met2 enclosure of via1 on two adjacent edges"),
}


# kit deck

@dataclass(frozen=True)
class Limits:
    met1_space: int
    met1_width: int
    via_size: int
    via_space: int
    via_met1: int
    via_met1_ends: int
    met2_space: int
    via_met2: int
    via_met2_ends: int
    sources: dict = field(default_factory=dict, compare=False)

    @property
    def via_met1_pads(self):
        half = self.via_size // 2
        return ((half + self.via_met1, half + self.via_met1_ends), (half + self.via_met1_ends, half + self.via_met1))

    @property
    def via_met2_pads(self):
        half = self.via_size // 2
        return ((half + self.via_met2, half + self.via_met2_ends), (half + self.via_met2_ends, half + self.via_met2))


def deck_limits(rules):
    path, lines = kit_deck(rules)
    values, sources = {}, {"met1_space": ("m1.2", "plaq.rules")}
    for name, (rule, check, _) in DECK.items():
        try:
            values[name], line = rule_table.drc_value(path, lines, rule, check, rules.grid)
        except rule_table.RuleError as error:
            raise CannotRun(str(error)) from None
        sources[name] = (rule, f"{path}:{line}")
    if values["via_size"] % 2 or values["met1_width"] % 2:
        raise CannotRun(f"{path}: via.1a_a and m1.1 must be an even number of nm to centre on a crossing")
    return Limits(met1_space=rules.met1_min_space, sources=sources, **values)


# geometry

def box_gap(first, second):
    """Squared Euclidean distance between two boxes, zero where they touch or overlap."""
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return dx * dx + dy * dy


def rectangles(found):
    boxes = []
    for polygon in found.each():
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                raise CannotRun(f"shape at {polygon.bbox()} is not Manhattan, so its spacing cannot be judged exactly")
            boxes.append(piece.bbox())
    return boxes


class Boxes:
    """Rectangles of one layer, searched by distance."""

    def __init__(self, found):
        self.boxes = rectangles(found)

    def clearance(self, box, space):
        """The least squared distance to `box` among rectangles closer than `space`, or None if none is."""
        least = None
        for other in self.boxes:
            gap = box_gap(box, other)
            if gap < space * space and (least is None or gap < least):
                least = gap
        return least

    def nearest(self, box):
        return min((box_gap(box, other) for other in self.boxes), default=None)


def centred(x, y, half_x, half_y):
    return db.Box(x - half_x, y - half_y, x + half_x, y + half_y)


# context

@dataclass
class Context:
    """One slice as placed in a row, seen in its own frame, with everything around it that the router sees."""

    mirror: bool
    flipped: bool
    width: int
    height: int
    met1: db.Region
    met2: db.Region
    vias: db.Region

    @property
    def name(self):
        return f"{'mirrored' if self.mirror else 'unmirrored'}, {'flipped' if self.flipped else 'upright'} row"


def neighbour_row(cell, mirror, neighbours, clocked):
    """The slice between every neighbour on its left and every one on its right: N1 T N2 T ... Nk T N1."""
    row, phase = [], 0

    def place(name, flag):
        nonlocal phase
        if name in clocked:
            phase = (phase + 1) % 4
            return Place(name, flag, phase)
        return Place(name, flag)

    for name, flag in neighbours + neighbours[:1]:
        if row:
            row.append(place(cell, mirror))
        row.append(place(name, flag))
    return row


def contexts(cell, gds, table, neighbours, clocked, margin, sources=None):
    """The four contexts of a slice, each the union over every neighbour symbol on both sides."""
    rows = [neighbour_row(cell, mirror, neighbours, clocked) for mirror, _ in CONTEXTS]
    try:
        array = Array(f"plaq_pins_{cell}", rows, gds=gds, table=table, sources=sources)
    except (TilerError, rule_table.RuleError, ValueError) as error:
        raise CannotRun(f"tiler: {error}") from None

    layout = array.layout

    def flat(name, purpose="drawing"):
        index = layout.find_layer(*LAYERS[(name, purpose)])
        return db.Region(array.top.begin_shapes_rec(index)) if index is not None else db.Region()

    met1 = (flat("met1") + flat("met1", "pin")).merged()
    met2, vias = flat("met2").merged(), flat("via").merged()

    found = []
    for number, (mirror, flipped) in enumerate(CONTEXTS):
        # the judged slice takes the odd slots, and a neighbour of the same cell the even ones
        placed = [placement for placement in array.placements if placement.row == number and placement.slot % 2]
        local = {"met1": db.Region(), "met2": db.Region(), "via": db.Region()}
        for placement in placed:
            window = db.Region(placement.box.enlarged(margin, 0))
            back = placement.trans.inverted()
            for name, shapes in (("met1", met1), ("met2", met2), ("via", vias)):
                local[name] += (shapes & window).transformed(back)
        box = placed[0].box
        found.append(Context(mirror, flipped, box.width(), box.height(),
                             local["met1"].merged(), local["met2"].merged(), local["via"].merged()))
    return found


# access

@dataclass
class Point:
    pin: str
    x: int
    y: int
    column: int
    row: int
    pad: tuple = None
    clearance: int = None
    ways: list = field(default_factory=list)
    blocked: str = ""

    def text(self):
        return f"({self.x}, {self.y})"


def best(points):
    """The access point with the most ways out and then the widest pad clearance; lowest y, then x, on a tie."""
    return min(points, key=lambda point: (-len(point.ways), -(point.clearance or 0), point.y, point.x), default=None)


class Access:
    def __init__(self, rules, limits, context):
        self.rules = rules
        self.limits = limits
        self.context = context
        self.met1 = Boxes(context.met1)
        self.met2 = Boxes(context.met2)
        self.vias = Boxes(context.vias)
        self.band = (min(rules.band_centres) - rules.band_width // 2, max(rules.band_centres) + rules.band_width // 2)

        # centres where a minimum-width met1 wire keeps the met1 space; square sizing is never looser
        # than the Euclidean rule, and the 1 nm less lets a wire sit exactly at the space
        reach = limits.met1_space + limits.met1_width // 2 - 1
        self.window = db.Box(0, 0, context.width, context.height)
        self.free = db.Region(self.window) - context.met1.sized(reach)

    def pad(self, x, y, pads, boxes, space):
        """The turn of a pad centred on (x, y) that keeps `space` to `boxes`, with its squared clearance."""
        kept = []
        for half_x, half_y in pads:
            box = centred(x, y, half_x, half_y)
            if boxes.clearance(box, space) is None:
                nearest = boxes.nearest(box)
                kept.append((nearest if nearest is not None else 10 ** 18, (2 * half_x, 2 * half_y), box))
        return max(kept, key=lambda item: item[0], default=None)

    def path(self, pad):
        """The side edges that a met1 wire of minimum width reaches from the pad."""
        start = db.Region(pad.enlarged(-(self.limits.met1_width // 2), -(self.limits.met1_width // 2)))
        reached = (self.free + start).merged().interacting(start)
        sides = []
        for polygon in reached.each():
            box = polygon.bbox()
            if box.left <= self.window.left:
                sides.append("met1 left")
            if box.right >= self.window.right:
                sides.append("met1 right")
        return sorted(set(sides))

    def via(self, x, y):
        limits = self.limits
        half = limits.via_size // 2
        cut = centred(x, y, half, half)
        if self.vias.clearance(cut, limits.via_space) is not None:
            return False
        if self.pad(x, y, limits.via_met1_pads, self.met1, limits.met1_space) is None:
            return False
        low, high = self.band
        for half_x, half_y in limits.via_met2_pads:
            box = centred(x, y, half_x, half_y)
            if box.top > low and box.bottom < high:
                continue
            if self.met2.clearance(box, limits.met2_space) is None:
                return True
        return False

    def judge(self, point):
        space = self.limits.met1_space
        found = self.pad(point.x, point.y, MCON_PADS, self.met1, space)
        if found is None:
            point.blocked = f"the mcon's met1 pad keeps {space} nm to other met1 in neither turn"
            return point
        point.clearance, point.pad, box = found
        point.ways = self.path(box)
        if self.via(point.x, point.y):
            point.ways.append("via1")
        if not point.ways:
            point.blocked = "no met1 path to a side edge and no via1 with its met2 pad clear of the band"
        return point


# pins

def signal_pins(layout, cell, path, kit):
    shapes = pin_region(layout, cell, "li1", kit)
    named = {}
    for text, x, y in top_labels(layout, cell, "li1"):
        if text in NOT_SIGNAL:
            continue
        under = [polygon for polygon in shapes.each() if polygon.inside(db.Point(x, y))]
        if not under:
            raise CannotRun(f"{path}: li1 label {text} at ({x}, {y}) nm has no li1 pin shape under it")
        named.setdefault(text, db.Region())
        for polygon in under:
            named[text].insert(polygon)
    return {name: shape.merged() for name, shape in named.items()}


def crossings(rules, width, shape):
    """Every li1 track crossing whose whole mcon square lies inside the pin shape."""
    found = []
    for i in range(width // rules.li1_x_pitch + 1):
        x = rules.li1_x(i)
        if x + HALF > width:
            continue
        for j in range(rules.tracks):
            y = rules.li1_y(j)
            if y + HALF > rules.height:
                continue
            if (db.Region(centred(x, y, HALF, HALF)) - shape).is_empty():
                found.append((i, j, x, y))
    return found


def pc_stub(layout, cell, path, kit):
    """The merged met1 under the PC label, and the centre x of its pin shape, where the tiler drops the via."""
    found = [(x, y) for text, x, y in top_labels(layout, cell, "met1") if text == "PC"]
    if not found:
        return None, None
    if len(found) > 1:
        raise CannotRun(f"{path}: {len(found)} met1 labels PC, not one")
    point = db.Point(*found[0])
    metal = [polygon for polygon in region(layout, cell, "met1").each() if polygon.inside(point)]
    pins = [polygon for polygon in pin_region(layout, cell, "met1", kit).each() if polygon.inside(point)]
    if not metal or len(pins) != 1:
        raise CannotRun(f"{path}: the PC label at {tuple(found[0])} nm lies on {len(pins)} met1 pin shapes and "
                        f"{len(metal)} met1 shapes, not one of each")
    return db.Region(metal[0]), pins[0].bbox().center().x


def judge_stub(verdict, name, layout, cell, path, outline, rules, limits):
    """The PC stub must hold the met1 pad of a via1 on every band track, so that any phase can be strapped."""
    metal, x = pc_stub(layout, cell, path, rules.kit)
    needs = name in DESCRIPTIONS and "PC" in DESCRIPTIONS[name].ports
    if metal is None:
        if needs:
            verdict.find("pins.pc_stub", name, "met1", (outline.left, outline.bottom, outline.right, outline.top),
                         "the slice has no met1 pin labelled PC, so no phase can be strapped")
        return 0
    half = limits.via_size // 2
    for phase, (net, y) in enumerate(zip(rules.band_nets, rules.band_centres)):
        pads = [centred(x, y, half_x, half_y) for half_x, half_y in limits.via_met1_pads]
        if not any((db.Region(pad) - metal).is_empty() for pad in pads):
            box = pads[0]
            verdict.find("pins.pc_stub", name, "met1", (box.left, box.bottom, box.right, box.top),
                         f"the PC stub does not hold the met1 pad of the via1 onto track {net} (phase {phase}) at "
                         f"({x}, {y}) nm, which needs met1 over {pads[0].width()} x {pads[0].height()} nm "
                         f"or {pads[1].width()} x {pads[1].height()} nm centred there")
    verdict.count("pc_stubs")
    return len(rules.band_nets)


def judge_cell(verdict, name, options, rules, limits, neighbours, clocked):
    path = Path(options.layout) if options.layout else Path(options.gds) / f"{name}.gds"
    layout = read_gds(path)
    cell = top_cell(layout, path, name)
    read_ports(verdict, "pins.port", layout, cell, rules.kit)
    region(layout, cell, "met1")
    outline = slice_outline(layout, cell, path, rules)
    if any(text == "PC" for text, _, _ in top_labels(layout, cell, "met1")):
        clocked.add(name)
    else:
        clocked.discard(name)
    judge_stub(verdict, name, layout, cell, path, outline, rules, limits)
    pins = signal_pins(layout, cell, path, rules.kit)
    if not pins:
        verdict.notes.append(f"{name} has no signal pin")
        return {}, []

    margin = limits.met1_space + 2 * max(max(pad) for pad in MCON_PADS + limits.via_met1_pads)
    first, last = rules.pin_rows
    judged = {pin: {} for pin in pins}
    sources = {name: path} if options.layout else None
    for context in contexts(name, options.gds, options.table, neighbours, clocked, margin, sources):
        access = Access(rules, limits, context)
        for pin, shape in pins.items():
            judged[pin][context.name] = [access.judge(Point(pin, x, y, i, j))
                                         for i, j, x, y in crossings(rules, outline.width(), shape)]

    report, rows = {}, []
    for pin in sorted(pins):
        by_context, failing = {}, []
        for context, points in judged[pin].items():
            usable = [point for point in points if first <= point.row <= last and point.ways]
            by_context[context] = usable
            if not usable:
                failing.append((context, points))
        if failing:
            box = pins[pin].bbox()
            where = "any of the four contexts" if len(failing) == len(CONTEXTS) else ", ".join(context for context, _ in failing)
            verdict.find("pins.access", name, "li1", (box.left, box.bottom, box.right, box.top),
                         f"pin {pin} has no access point in {where}: {reason(failing[0][1], rules)}")

        # a point counts where it is an access point in every context
        keys = set.intersection(*({(point.x, point.y) for point in usable} for usable in by_context.values()))
        common = [point for point in next(iter(by_context.values())) if (point.x, point.y) in keys]
        chosen = best(common)
        report[pin] = {"count": len(common), "points": [point_json(point) for point in common],
                       "best": point_json(chosen) if chosen else None,
                       "by_context": {context: len(usable) for context, usable in by_context.items()}}
        verdict.count("pins")
        verdict.count("access_points", len(common))
        crossed = sum(1 for point in next(iter(judged[pin].values())) if first <= point.row <= last)
        rows.append((name, pin, crossed, len(common),
                     f"{chosen.text()} {'+'.join(chosen.ways)}" if chosen else "-"))
    return report, rows


def reason(points, rules):
    first, last = rules.pin_rows
    inside = [point for point in points if first <= point.row <= last]
    if not points:
        return "it covers no li1 track crossing with room for the mcon square"
    parts = []
    if not inside:
        parts.append(f"it covers no li1 crossing of rows {first} to {last}")
    for point in points[:4]:
        if point.blocked:
            parts.append(f"{point.text()} row {point.row}: {point.blocked}")
        else:
            parts.append(f"{point.text()} row {point.row} lies outside the pin rows ({', '.join(point.ways)}, "
                         f"{'with' if 'via1' in point.ways else 'no'} via1 clear of the band)")
    if len(points) > 4:
        parts.append(f"{len(points) - 4} more crossings in the verdict")
    return "; ".join(parts)


def point_json(point):
    return {"x": point.x, "y": point.y, "column": point.column, "row": point.row,
            "pad": list(point.pad) if point.pad else None, "clearance": clearance_nm(point.clearance),
            "ways": point.ways, "blocked": point.blocked}


def clearance_nm(squared):
    if squared is None:
        return None
    if squared >= 10 ** 18:
        return "none within reach"
    return round(squared ** 0.5, 1)


def rules_text(rules, limits):
    first, last = rules.pin_rows
    found = {
        "units": "nm, integers, compared exactly",
        "crossings": f"x = {rules.li1_x_offset} + {rules.li1_x_pitch} i, y = {rules.li1_y_offset} + "
                     f"{rules.li1_y_pitch} j, access points only in rows {first} to {last}; the whole "
                     f"{kit.CONTACT} nm mcon square must lie inside the merged li1 pin shape",
        "mcon met1 pad": f"{kit.CONTACT + 2 * kit.MCON_MET1_SIDE} x {kit.CONTACT + 2 * kit.MCON_MET1_END} nm in "
                         f"either turn (plaq.tech)",
        "band": f"met2 stripes of {rules.band_width} nm at {', '.join(map(str, rules.band_centres))} "
                f"(from the top edge in flipped rows); a via1's met2 pad must lie outside them",
        "pc stub": "the met1 under the PC label holds the met1 pad of a via1 centred on each band track at the "
                   "centre x of the PC pin shape, in either turn; every slice whose description has a PC port needs one",
    }
    for name, (rule, source) in limits.sources.items():
        found[rule] = {"value": getattr(limits, name), "source": source}
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog=CHECK, description="judge the access to every signal pin of slices placed in a row")
    parser.add_argument("cells", nargs="*", help="slices to judge (default: the row cells with signal pins)")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="folder of CELL.gds")
    parser.add_argument("--layout", help="one GDS that holds the slices to judge, read in place of their CELL.gds; "
                                         "the neighbours still come from --gds")
    parser.add_argument("--table", help="the slice rule table (default: rules/plaq_slice.toml)")
    parser.add_argument("--out", default=str(ROOT / "build" / "qa" / f"{CHECK}.json"), help="JSON verdict")
    options = parser.parse_args(argv)
    if options.layout and not options.cells:
        parser.error("--layout needs the cells to judge")

    def judge(verdict):
        rules = load_rules(options.table)
        limits = deck_limits(rules)
        verdict.rules = rules_text(rules, limits)
        cells = list(dict.fromkeys(options.cells or CELLS))

        # every row cell of the library, in both mirrors, stands on either side
        clocked = set()
        for name in LIBRARY if options.layout else list(dict.fromkeys(LIBRARY + cells)):
            path = Path(options.gds) / f"{name}.gds"
            layout, cell, _ = read_slice(path, name, rules)
            if any(text == "PC" for text, _, _ in top_labels(layout, cell, "met1")):
                clocked.add(name)
        neighbours = [(name, mirror) for name in LIBRARY for mirror in (False, True)]
        if options.layout:
            verdict.target = [Path(options.layout)]
        else:
            verdict.target = [Path(options.gds) / f"{name}.gds" for name in cells]

        rows, access = [], {}
        for name in cells:
            report, found = judge_cell(verdict, name, options, rules, limits, neighbours, clocked)
            rows += found
            if report:
                access[name] = report
            verdict.count("cells")
        verdict.counts["contexts"] = len(CONTEXTS)
        verdict.counts["access"] = access
        verdict.notes += [
            "each slice is judged in four contexts (unmirrored and mirrored, in an upright and a flipped row) "
            f"between every row cell of {', '.join(LIBRARY)} in both mirrors on each side at once, so the metal "
            "of any neighbour is an obstruction",
            "every met1 shape of the slice and its neighbours is an obstruction, including met1 of the pin's own net",
            "a met1 path is searched for the centre of a wire of minimum width on obstructions grown by a square, "
            "which is never looser than the deck's Euclidean spacing; pads are judged with the Euclidean distance",
            "a via1 is judged stacked on the mcon, with its met1 and met2 pads in either turn",
            "pin shapes are read through every child cell but the library cells placed in the slice, and port "
            "labels from the top cell alone",
        ]
        print_table(rows, ["cell", "pin", "crossings", "access points", "best (nm)"])
        if verdict.findings:
            print()
            print_table([(finding.rule, finding.cell, finding.message) for finding in verdict.findings],
                        ["rule", "cell", "message"])

    return run(CHECK, judge, options.out)


if __name__ == "__main__":
    sys.exit(main())
