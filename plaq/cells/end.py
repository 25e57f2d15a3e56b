from . import tap
from .description import Passive

NAME = "plaq_end"
PORTS = tap.PORTS

# tapcell puts this one master at both ends of a row, mirrored at the right, and checks no class, so PRE
# also stands for the right end. odb reads it as an endcap (ENDCAP_PRE)
DESCRIPTION = Passive(NAME, tuple(PORTS), "ENDCAP PRE")


def build(technology):
    """The row end: the tap's drawing, whose shapes all lie inside its side edges, under its own name."""
    return tap.build(technology, NAME)
