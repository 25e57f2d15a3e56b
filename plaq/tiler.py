import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import rules as rule_table
from .hierarchy import placed_cells, shapes
from .tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
VIA = 150


class TilerError(Exception):
    pass


@dataclass(frozen=True)
class Place:
    """A slice in a row: its cell, whether it is mirrored about its vertical centre line, and its phase."""

    cell: str
    mirror: bool = False
    phase: int = None


@dataclass(frozen=True)
class Placement:
    row: int
    slot: int
    place: Place
    trans: db.Trans
    box: db.Box


class Array:
    """Rows of abutted slices, each row above the last and flipped about the rail they share, with the phase band.

    Row 0 stands upright with VGND at y = 0, so odd rows are flipped and share VPWR with the row below
    and VGND with the row above, as the kit's rows do.
    """

    def __init__(self, name, rows, gds=GDS, table=None, band=True, sources=None):
        self.name = name
        self.rules = rule_table.load(table)
        self.sources = dict(sources or {})
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cells = {}
        self.placements = []
        for place in (place for row in rows for place in row):
            self._cell(place.cell, Path(gds))
        self.top = self.layout.create_cell(name)
        self.width = 0
        self.height = len(rows) * self.rules.height
        for number, row in enumerate(rows):
            self._row(number, row)
        if band:
            self._band(len(rows))

    def _cell(self, name, folder):
        if name in self.cells:
            return self.cells[name]
        path = Path(self.sources.get(name, folder / f"{name}.gds"))
        if not path.is_file():
            raise TilerError(f"{path} does not exist")
        source = db.Layout()
        try:
            source.read(str(path))
        except RuntimeError as error:
            raise TilerError(f"{path} cannot be read: {str(error).splitlines()[0]}") from None
        found = source.cell(name)
        if found is None:
            raise TilerError(f"{path} has no cell {name}")
        target = self.layout.create_cell(name)
        target.copy_tree(found)
        # the slice's own prBoundary; a library cell placed in it has one of its own
        boundary = source.find_layer(*LAYERS[("prBoundary", "boundary")])
        box = db.Region(found.shapes(boundary)).bbox() if boundary is not None else db.Box()
        if box.empty() or box.left != 0 or box.bottom != 0:
            raise TilerError(f"{name} has no prBoundary with its origin at (0, 0)")
        self.cells[name] = (target, box.width(), self._stub(source, found, name))
        return self.cells[name]

    def _stub(self, source, cell, name):
        """The centre x of the cell's PC stub, or None if it has no PC pin.

        The label is read from the slice's top cell and the pin shapes through its child cells, leaving out
        the pins of library cells placed in it.
        """
        pins = source.find_layer(*LAYERS[("met1", "pin")])
        labels = source.find_layer(*LAYERS[("met1", "label")])
        if pins is None or labels is None:
            return None
        texts = [shape.text for shape in cell.shapes(labels).each() if shape.is_text() and shape.text.string == "PC"]
        if not texts:
            return None
        own = db.Region(shapes(source, cell, pins, placed_cells(source, cell, self.rules.kit))).merged()
        boxes = [polygon.bbox() for polygon in own.each() if polygon.inside(texts[0].position())]
        if len(boxes) != 1:
            raise TilerError(f"{name}: the PC label lies on {len(boxes)} met1 pin shapes")
        return boxes[0].center().x

    def _row(self, number, row):
        height = self.rules.height
        flipped = number % 2 == 1
        x = 0
        for slot, place in enumerate(row):
            cell, width, stub = self.cells[place.cell]
            if stub is not None and place.phase not in range(len(self.rules.band_nets)):
                raise TilerError(f"{place.cell} in row {number}, slot {slot}, has a PC pin but phase {place.phase!r}")
            if stub is None and place.phase is not None:
                raise TilerError(f"{place.cell} has no PC pin, so it takes no phase")
            # a mirror about the vertical centre line, and a flip about the row's lower edge for odd rows
            code = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                    (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(place.mirror, flipped)]
            trans = db.Trans(code, x + (width if place.mirror else 0), number * height + (height if flipped else 0))
            self.top.insert(db.CellInstArray(cell.cell_index(), trans))
            box = db.Box(x, number * height, x + width, (number + 1) * height)
            self.placements.append(Placement(number, slot, place, trans, box))
            x += width
        self.width = max(self.width, x)

    def band_centres(self, number):
        """The y of each band track in row `number`, in the order of the rule table's nets."""
        bottom, top = number * self.rules.height, (number + 1) * self.rules.height
        if number % 2:
            return [top - centre for centre in self.rules.band_centres]
        return [bottom + centre for centre in self.rules.band_centres]

    def _band(self, count):
        stripes = self.layout.layer(*LAYERS[("met2", "drawing")])
        vias = self.layout.layer(*LAYERS[("via", "drawing")])
        half, cut = self.rules.band_width // 2, VIA // 2
        for number in range(count):
            right = max(placement.box.right for placement in self.placements if placement.row == number)
            for y in self.band_centres(number):
                self.top.shapes(stripes).insert(db.Box(0, y - half, right, y + half))
        for placement in self.placements:
            _, _, stub = self.cells[placement.place.cell]
            if stub is None:
                continue
            x = placement.box.left + (placement.box.width() - stub if placement.place.mirror else stub)
            y = self.band_centres(placement.row)[placement.place.phase]
            self.top.shapes(vias).insert(db.Box(x - cut, y - cut, x + cut, y + cut))

    def write_gds(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
        return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plaq-tile", description="abut slices into rows and write the array")
    parser.add_argument("rows", nargs="+", help="a row as CELL[:m][@PHASE],... (m mirrors the slice)")
    parser.add_argument("--name", default="plaq_array")
    parser.add_argument("--gds", type=Path, default=GDS, help="folder of the slices' GDS")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)
    rows = []
    for text in options.rows:
        row = []
        for word in text.split(","):
            name, _, phase = word.partition("@")
            name, _, flag = name.partition(":")
            row.append(Place(name, flag == "m", int(phase) if phase else None))
        rows.append(row)
    try:
        array = Array(options.name, rows, options.gds)
    except (TilerError, rule_table.RuleError, ValueError) as error:
        print(f"plaq-tile: error: {error}", file=sys.stderr)
        return 2
    print(f"plaq-tile: wrote {array.write_gds(options.out)} ({array.width / 1000:.2f} x {array.height / 1000:.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
