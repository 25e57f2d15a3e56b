from . import and2_x1
from .description import Slice

NAME = "plaq_or2_x1"
PORTS = ["A", "A_N", "B", "B_N", "PC", "Y", "Y_N", "VGND", "VPWR", "VPB", "VNB"]
SITES = and2_x1.SITES

DESCRIPTION = Slice(NAME, "or2", tuple(PORTS), ("A", "B"), "A | B")

# Y_N = A_N & B_N is the AND2 network with every rail swapped
SWAPPED = {"A": "A_N", "A_N": "A", "B": "B_N", "B_N": "B", "Y": "Y_N", "Y_N": "Y"}


def build(technology):
    return and2_x1.build(technology, NAME, PORTS, SWAPPED)
