from . import and2_x1, buf_x1, tap

CELLS = {module.NAME: module for module in (buf_x1, and2_x1, tap)}
