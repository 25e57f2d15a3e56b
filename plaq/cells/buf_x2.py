from . import buf_x1, latch
from .description import Slice

NAME = "plaq_buf_x2"
PORTS = buf_x1.PORTS
SITES = buf_x1.SITES

DESCRIPTION = Slice(NAME, "buf2", tuple(PORTS), ("A",), "A")


def build(technology):
    """The buffer's drawing on strips twice as wide, for the wordlines of the ROM slice."""
    return buf_x1.build(technology, NAME, latch.WIDE)
