from types import SimpleNamespace

from . import and2_x1, bitline_x2, buf_x1, buf_x2, end, fill, mux2_x1, or2_x1, rombit, tap, xor2_x1
from .description import Bitline, Passive, RomBit, Slice

CELLS = {module.NAME: module for module in (buf_x1, and2_x1, or2_x1, xor2_x1, mux2_x1, buf_x2, bitline_x2, tap)}
CELLS |= {name: SimpleNamespace(NAME=name, build=lambda technology, name=name: rombit.build(technology, name))
          for name in rombit.NAMES}
CELLS |= {name: SimpleNamespace(NAME=name, build=lambda technology, name=name: fill.build(technology, name))
          for name in fill.NAMES}
CELLS |= {end.NAME: end}

DESCRIPTIONS = {module.DESCRIPTION.name: module.DESCRIPTION for module in (buf_x1, and2_x1, or2_x1, xor2_x1, mux2_x1, buf_x2, bitline_x2)}
DESCRIPTIONS |= rombit.DESCRIPTIONS | {tap.NAME: tap.DESCRIPTION} | fill.DESCRIPTIONS
DESCRIPTIONS |= {end.NAME: end.DESCRIPTION}
LIBRARY = list(DESCRIPTIONS)

SLICES = {name: cell for name, cell in DESCRIPTIONS.items() if isinstance(cell, Slice)}
BITS = {name: cell for name, cell in DESCRIPTIONS.items() if isinstance(cell, RomBit)}
STAGES = {name: cell for name, cell in DESCRIPTIONS.items() if isinstance(cell, Bitline)}
MODELLED = [*SLICES, *BITS]
