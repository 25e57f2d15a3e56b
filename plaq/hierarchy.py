import re
from functools import cache
from pathlib import Path

import klayout.db as db

from .cells import LIBRARY
from .tech import LAYERS

# the label layers that name a cell's ports
PORT_LABELS = (("li1", "label"), ("met1", "label"), ("nwell", "label"), ("pwell", "label"))


@cache
def kit_macros(kit, library):
    """The macros that the LEF files named after one of the kit's cell libraries define."""
    names = set()
    for path in sorted(Path(kit).glob(f"libs.ref/*/lef/{library}.lef")):
        names |= set(re.findall(r"^\s*MACRO\s+(\S+)", path.read_text(errors="replace"), re.M))
    return frozenset(names)


def library_cell(name, kit):
    """True for a row cell of the library or a cell of one of the kit's libraries (LIBRARY__CELL)."""
    if name in LIBRARY:
        return True
    library, separator, _ = name.partition("__")
    return bool(separator) and name in kit_macros(str(kit), library)


def placed_cells(layout, cell, kit):
    """Indices of the library cells placed anywhere below `cell`."""
    return sorted(index for index in cell.called_cells() if library_cell(layout.cell(index).name, kit))


def shapes(layout, cell, index, skip=(), only=None):
    """A shape iterator over `cell` and every cell below it, in the frame of `cell`.

    The subtrees of the cells in `skip` are left out; with `only`, nothing but their subtrees is visited.
    """
    found = db.RecursiveShapeIterator(layout, cell, index)
    if only is not None:
        found.unselect_all_cells()
        found.select_cells(list(only))
    elif skip:
        found.unselect_cells(list(skip))
    return found


def top_labels(layout, cell, name, purpose="label"):
    """(text, x, y) of the labels of a layer in the top cell alone."""
    index = layout.find_layer(*LAYERS[(name, purpose)])
    if index is None:
        return []
    return [(shape.text.string, shape.text.x, shape.text.y) for shape in cell.shapes(index).each() if shape.is_text()]


def ports(layout, cell):
    """The names of the port labels of the top cell."""
    return sorted({text for name, purpose in PORT_LABELS for text, _, _ in top_labels(layout, cell, name, purpose)})


def stray_labels(layout, cell, kit):
    """Labels in child cells, outside placed library cells, whose text labels no port of the top cell.

    Gives (text, layer, child cell, x, y) in the frame of `cell`.
    """
    named = set(ports(layout, cell))
    skip = placed_cells(layout, cell, kit)
    found = []
    for name, purpose in PORT_LABELS:
        index = layout.find_layer(*LAYERS[(name, purpose)])
        if index is None:
            continue
        iterator = shapes(layout, cell, index, skip)
        iterator.min_depth = 1
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text() and shape.text.string not in named:
                text = shape.text.transformed(iterator.trans())
                found.append((text.string, name, iterator.cell().name, text.x, text.y))
            iterator.next()
    return found
