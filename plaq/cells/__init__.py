from types import SimpleNamespace

from . import and2_x1, buf_x1, fill, mux2_x1, or2_x1, rombit, tap, xor2_x1
from .description import Passive, RomBit, Slice

CELLS = {module.NAME: module for module in (buf_x1, and2_x1, or2_x1, xor2_x1, mux2_x1, tap)}
CELLS |= {name: SimpleNamespace(NAME=name, build=lambda technology, name=name: rombit.build(technology, name))
          for name in rombit.NAMES}
CELLS |= {name: SimpleNamespace(NAME=name, build=lambda technology, name=name: fill.build(technology, name))
          for name in fill.NAMES}

DESCRIPTIONS = {module.DESCRIPTION.name: module.DESCRIPTION for module in (buf_x1, and2_x1, or2_x1, xor2_x1, mux2_x1)}
DESCRIPTIONS |= rombit.DESCRIPTIONS | {tap.NAME: tap.DESCRIPTION} | fill.DESCRIPTIONS
LIBRARY = list(DESCRIPTIONS)

SLICES = {name: cell for name, cell in DESCRIPTIONS.items() if isinstance(cell, Slice)}
BITS = {name: cell for name, cell in DESCRIPTIONS.items() if isinstance(cell, RomBit)}
MODELLED = [*SLICES, *BITS]
