import argparse
import sys
from pathlib import Path

import klayout.db as db

from .. import tech as kit
from ..hierarchy import top_labels
from ..tech import LAYERS
from .verdict import CannotRun, load_rules, pin_region, print_table, read_gds, read_ports, region, run, top_cell

CHECK = "plaq-grid"
RAILS = ("VGND", "VPWR")
WELLS = ("VPB", "VNB")
STUB = "PC"
HALF = kit.CONTACT // 2

# a rectangle that holds one of these cuts and is no longer than two cuts is a contact pad
CUTS = {"li1": ("licon1", "mcon"), "met1": ("mcon", "via"), "met2": ("via",)}
PAD_LENGTH = 2 * kit.CONTACT


# layout access

def boundaries(layout, cell):
    # the top cell's own prBoundary, since that of a placed cell outlines the placed cell
    number, datatype = LAYERS[("prBoundary", "boundary")]
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    shapes = cell.shapes(index).each()
    return [shape.polygon for shape in shapes if shape.is_box() or shape.is_polygon() or shape.is_path()]


def has_layer(layout, cell, name, purpose):
    index = layout.find_layer(*LAYERS[(name, purpose)])
    return index is not None and not cell.begin_shapes_rec(index).at_end()


def boxes(found):
    return [polygon.bbox() for polygon in found.each()]


def inside(box, outer):
    return outer.left <= box.left and box.right <= outer.right and outer.bottom <= box.bottom and box.top <= outer.top


# maximal rectangles

def rectangles(polygon):
    """The maximal rectangles of a merged shape that each hold area of their own.

    Two overlapping pads also span maximal rectangles across their overlap, and those are
    dropped, because they are covered by the rectangles that own the area around them.
    """
    points = list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        points += list(polygon.each_point_hole(hole))
    xs = sorted({point.x for point in points})
    ys = sorted({point.y for point in points})
    columns, rows = len(xs) - 1, len(ys) - 1

    # cell centres fall on half nanometres, so test them on the doubled shape
    doubled = polygon.transformed(db.ICplxTrans(2.0))
    filled = [[doubled.inside(db.Point(xs[a] + xs[a + 1], ys[b] + ys[b + 1])) for b in range(rows)]
              for a in range(columns)]

    maximal = []
    for bottom in range(rows):
        full = [True] * columns
        for top in range(bottom, rows):
            full = [full[a] and filled[a][top] for a in range(columns)]
            if not any(full):
                break
            a = 0
            while a < columns:
                if not full[a]:
                    a += 1
                    continue
                first = a
                while a < columns and full[a]:
                    a += 1
                span = range(first, a)
                below = bottom > 0 and all(filled[k][bottom - 1] for k in span)
                above = top + 1 < rows and all(filled[k][top + 1] for k in span)
                if not below and not above:
                    maximal.append((first, a - 1, bottom, top))

    cover = {}
    for first, last, bottom, top in maximal:
        for a in range(first, last + 1):
            for b in range(bottom, top + 1):
                cover[a, b] = cover.get((a, b), 0) + 1
    chosen = [rect for rect in maximal
              if any(cover[a, b] == 1 for a in range(rect[0], rect[1] + 1) for b in range(rect[2], rect[3] + 1))]

    # any area that no chosen rectangle owns goes to the largest rectangle over it
    owned = {(a, b) for first, last, bottom, top in chosen
             for a in range(first, last + 1) for b in range(bottom, top + 1)}
    for cell in sorted(set(cover) - owned):
        if cell in owned:
            continue
        over = [rect for rect in maximal if rect[0] <= cell[0] <= rect[1] and rect[2] <= cell[1] <= rect[3]]
        best = max(over, key=lambda rect: (xs[rect[1] + 1] - xs[rect[0]]) * (ys[rect[3] + 1] - ys[rect[2]]))
        chosen.append(best)
        owned |= {(a, b) for a in range(best[0], best[1] + 1) for b in range(best[2], best[3] + 1)}

    return [db.Box(xs[first], ys[bottom], xs[last + 1], ys[top + 1]) for first, last, bottom, top in chosen]


# tracks

class Tracks:
    """Centre lines allowed on each layer. Every position is held doubled, so half nanometres stay exact."""

    def __init__(self, rules, contact_rows):
        self.rules = rules
        self.contact_rows = sorted(contact_rows)

    @staticmethod
    def _nearest(doubled, offset, pitch):
        low = doubled - (doubled - offset) % pitch
        return min((low, low + pitch), key=lambda line: abs(line - doubled))

    def columns(self, layer, doubled):
        r = self.rules
        lines = [self._nearest(doubled, 2 * r.li1_x_offset, 2 * r.li1_x_pitch)]
        if layer in ("li1", "met1"):
            # contact columns, midway between li1 columns
            lines.append(self._nearest(doubled, 2 * r.li1_x_offset + r.li1_x_pitch, 2 * r.li1_x_pitch))
        return lines

    def rows(self, layer, doubled):
        r = self.rules
        if layer == "li1":
            lines = [self._nearest(doubled, 2 * r.li1_y_offset, 2 * r.li1_y_pitch)]
        else:
            lines = [self._nearest(doubled, r.track_pitch, 2 * r.track_pitch)]
        if layer in ("li1", "met1"):
            lines += self.contact_rows
        if layer == "met2":
            lines += [2 * centre for centre in r.band_centres]
        return lines

    def edge_row(self, layer, box):
        # li1 may run along the edge clearance, the outermost place a signal net can use
        r = self.rules
        return layer == "li1" and (box.bottom == r.edge_clearance or box.top == r.height - r.edge_clearance)


def nanometres(doubled):
    return str(doubled // 2) if doubled % 2 == 0 else f"{doubled / 2:.1f}"


# judging

def judge_outline(verdict, layout, cell, rules):
    found = boundaries(layout, cell)
    if not found:
        number, datatype = LAYERS[("prBoundary", "boundary")]
        raise CannotRun(f"{cell.name} has no prBoundary ({number}/{datatype}), "
                        "so its outline and crossings cannot be placed")
    outline = found[0].bbox()
    for polygon in found[1:]:
        outline += polygon.bbox()
    if len(found) > 1:
        verdict.find("grid.outline", cell.name, "prBoundary", (outline.left, outline.bottom, outline.right, outline.top),
                     f"{len(found)} prBoundary shapes, not one")
        return outline

    box = found[0].bbox()
    problems = []
    if not found[0].is_box():
        problems.append("is not a rectangle")
    if (box.left, box.bottom) != (0, 0):
        problems.append(f"has its lower left corner at ({box.left}, {box.bottom}), not (0, 0)")
    if box.width() % rules.site_width or box.width() <= 0:
        problems.append(f"is {box.width()} nm wide, not a whole number of {rules.site_width} nm sites")
    if box.height() != rules.height:
        problems.append(f"is {box.height()} nm high, not {rules.height} nm")
    if problems:
        verdict.find("grid.outline", cell.name, "prBoundary", (box.left, box.bottom, box.right, box.top),
                     "prBoundary " + ", ".join(problems))
    return box


def pin_shapes(verdict, layout, cell, layer, kit):
    """Merged pin shapes of a layer, each with the label it carries."""
    shapes = pin_region(layout, cell, layer, kit)
    texts = top_labels(layout, cell, layer)
    named = []
    for polygon in shapes.each():
        names = sorted({text for text, x, y in texts if polygon.inside(db.Point(x, y))})
        box = polygon.bbox()
        if len(names) > 1:
            verdict.find("grid.pin_label", cell.name, layer, (box.left, box.bottom, box.right, box.top),
                         f"{layer} pin shape carries the labels of {len(names)} pins ({', '.join(names)})")
        elif not names:
            verdict.find("grid.pin_label", cell.name, layer, (box.left, box.bottom, box.right, box.top),
                         f"{layer} pin shape carries no label")
        named.append((names[0] if len(names) == 1 else None, polygon))

    for text, x, y in texts:
        if not any(polygon.inside(db.Point(x, y)) for _, polygon in named):
            raise CannotRun(f"{cell.name}: {layer} label {text} at ({x}, {y}) nm has no {layer} pin shape under it")
    return named


def judge_pins(verdict, cell, rules, outline, named):
    first, last = rules.pin_rows
    columns = [rules.li1_x(i) for i in range(outline.width() // rules.li1_x_pitch + 2)
               if outline.left <= rules.li1_x(i) <= outline.right]
    judged = 0
    for name, polygon in named:
        if name is None or name in RAILS + WELLS:
            continue
        judged += 1
        shape = db.Region(polygon)
        covered = [(x, y) for x in columns for y in rules.pin_ys()
                   if (db.Region(db.Box(x - HALF, y - HALF, x + HALF, y + HALF)) - shape).is_empty()]
        if not covered:
            box = polygon.bbox()
            verdict.find("grid.pin", cell.name, "li1", (box.left, box.bottom, box.right, box.top),
                         f"pin {name} holds no {kit.CONTACT} nm mcon square around a li1 crossing of rows {first} to {last}")
    return judged


def judge_wires(verdict, layout, cell, layer, routing, tracks, skipped):
    cuts = []
    for name in CUTS[layer]:
        cuts += boxes(region(layout, cell, name, required=False))

    judged = 0
    for polygon in routing.each():
        for box in rectangles(polygon):
            width, height = box.width(), box.height()
            if width == height:
                skipped["squares"] += 1
                continue
            if max(width, height) <= PAD_LENGTH and any(inside(cut, box) for cut in cuts):
                skipped["pads"] += 1
                continue

            judged += 1
            if height > width:
                doubled = box.left + box.right
                lines = tracks.columns(layer, doubled)
                if doubled in lines:
                    continue
                where, kind = "x", "vertical"
                line = (doubled // 2, box.bottom, doubled // 2, box.top)
            else:
                doubled = box.bottom + box.top
                lines = tracks.rows(layer, doubled)
                if doubled in lines or tracks.edge_row(layer, box):
                    continue
                where, kind = "y", "horizontal"
                line = (box.left, doubled // 2, box.right, doubled // 2)
            nearest = min(lines, key=lambda value: abs(value - doubled))
            verdict.find(f"grid.{layer}", cell.name, layer, line,
                         f"{kind} {layer} wire centred at {where} = {nanometres(doubled)} nm, "
                         f"{nanometres(abs(doubled - nearest))} nm from the nearest track at {nanometres(nearest)} nm")
    return judged


def judge_cell(verdict, path, rules, name=None):
    layout = read_gds(path)
    cell = top_cell(layout, path, name)
    before = len(verdict.findings)
    read_ports(verdict, "grid.port", layout, cell, rules.kit)
    outline = judge_outline(verdict, layout, cell, rules)

    skipped = {"pads": 0, "squares": 0}
    pins = wires = 0
    has_li1 = any(has_layer(layout, cell, "li1", purpose) for purpose in ("drawing", "pin", "label"))
    if not has_li1 and not has_layer(layout, cell, "met1", "drawing"):
        raise CannotRun(f"{path}: {cell.name} holds neither li1 nor met1")

    contacts = region(layout, cell, "licon1", required=False).inside(region(layout, cell, "diff", required=False))
    tracks = Tracks(rules, {box.bottom + box.top for box in boxes(contacts)})

    if has_li1:
        li1 = region(layout, cell, "li1")
        named = pin_shapes(verdict, layout, cell, "li1", rules.kit)
        pins = judge_pins(verdict, cell, rules, outline, named)
        pinned = pin_region(layout, cell, "li1", rules.kit, placed=True)
        for _, polygon in named:
            pinned.insert(polygon)
        wires += judge_wires(verdict, layout, cell, "li1", li1 - pinned, tracks, skipped)
    else:
        verdict.notes.append(f"{cell.name} holds no li1, so only its outline and metal were judged")

    # rails, the PC stub and the pins of placed library cells leave the metal before it is judged
    fixed = pin_region(layout, cell, "met1", rules.kit, placed=True)
    for label, polygon in pin_shapes(verdict, layout, cell, "met1", rules.kit):
        if label in RAILS + (STUB,):
            fixed.insert(polygon)
    for layer in ("met1", "met2"):
        routing = region(layout, cell, layer, required=False)
        if layer == "met1":
            routing -= fixed
        wires += judge_wires(verdict, layout, cell, layer, routing, tracks, skipped)

    verdict.count("cells")
    verdict.count("pins", pins)
    verdict.count("wires", wires)
    for name, amount in skipped.items():
        verdict.count(f"skipped {name}", amount)
    return [cell.name, pins, wires, len(verdict.findings) - before]


def rules_text(rules):
    first, last = rules.pin_rows
    columns = f"x = {rules.li1_x_offset} + {rules.li1_x_pitch} i"
    contact = f"x = {rules.li1_x_offset + rules.li1_x_pitch // 2} + {rules.li1_x_pitch} i"
    rows = f"y = {rules.li1_y_offset} + {rules.li1_y_pitch} j"
    tracks = f"y = {rules.track_pitch // 2} + {rules.track_pitch} k"
    band = ", ".join(str(centre) for centre in rules.band_centres)
    return {
        "units": "nm, integers, compared exactly",
        "grid.outline": f"one prBoundary rectangle from (0, 0), a whole number of {rules.site_width} nm sites wide "
                        f"and {rules.height} nm high",
        "grid.pin": f"every li1 pin shape of a signal pin holds the whole {kit.CONTACT} nm mcon square around a "
                    f"li1 crossing ({columns}, {rows}, j = {first} to {last})",
        "grid.pin_label": "every li1 and met1 pin shape carries the label of one pin",
        "grid.li1": f"vertical wires centred on a li1 column ({columns}) or a contact column ({contact}); "
                    f"horizontal wires centred on a li1 row ({rows}) or on a contact row of a diffusion strip, "
                    f"or with an edge on the edge clearance (y = {rules.edge_clearance} or "
                    f"{rules.height - rules.edge_clearance})",
        "grid.met1": f"vertical wires centred on a li1 column ({columns}) or a contact column ({contact}); "
                     f"horizontal wires centred on a met1 track ({tracks}) or on a contact row of a diffusion strip",
        "grid.met2": f"vertical wires centred on a li1 column ({columns}); horizontal wires centred on a "
                     f"met1 track ({tracks}) or a band track (y = {band})",
        "wires": f"the maximal rectangles of each merged shape that hold area of their own; a rectangle longer "
                 f"than it is wide is a wire, except a contact pad (a rectangle at most {PAD_LENGTH} nm long that "
                 f"holds a contact cut)",
        "contact rows": "y of the licon1 centres inside diff",
    }


def gds_paths(arguments, listing):
    paths = [Path(path) for path in arguments]
    if listing:
        listing = Path(listing)
        if not listing.is_file():
            raise CannotRun(f"cell list {listing} does not exist")
        for line in listing.read_text().splitlines():
            line = line.strip()
            if line and not line.startswith("#"):
                paths.append(Path(line))
    if not paths:
        raise CannotRun("no GDS given")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog=CHECK, description="judge slices against the track grid of the rule table")
    parser.add_argument("gds", nargs="*", help="GDS files, each judged by its top cell")
    parser.add_argument("--cells", help="text file with one GDS path a line")
    parser.add_argument("--cell", help="judge this cell of each GDS instead of its one top cell")
    parser.add_argument("--table", help="the slice rule table (default: rules/plaq_slice.toml)")
    parser.add_argument("--out", help="verdict JSON (default: build/qa/plaq-grid.json)")
    options = parser.parse_args(argv)

    def judge(verdict):
        paths = gds_paths(options.gds, options.cells)
        verdict.target = paths
        rules = load_rules(options.table)
        verdict.rules = rules_text(rules)
        rows = [judge_cell(verdict, path, rules, options.cell) for path in paths]
        verdict.notes += [
            "rails (met1 pin shapes labelled VGND or VPWR) and the PC stub (met1 pin shape labelled PC) "
            "are not judged by centre line, nor are the well labels",
            "li1 pin shapes are judged by coverage of a crossing and not by centre line",
            f"contact pads (at most {PAD_LENGTH} nm long, holding a licon1, mcon or via) and squares are not "
            "wires, so their centres are not judged; the diffusion strips' li1 falls under these",
            "maximal rectangles that only span the overlap of two others are not judged",
            "shapes and pin shapes are read through every child cell; port labels and the prBoundary come from "
            "the top cell, and the pins of library cells placed in it are theirs, not judged as its pins",
        ]
        print_table(rows, ["cell", "pins", "wires", "findings"])
        if verdict.findings:
            print()
            print_table([[finding.rule, finding.cell, finding.layer, " ".join(map(str, finding.box)), finding.message]
                         for finding in verdict.findings], ["rule", "cell", "layer", "box (nm)", "message"])

    return run(CHECK, judge, options.out)


if __name__ == "__main__":
    sys.exit(main())
