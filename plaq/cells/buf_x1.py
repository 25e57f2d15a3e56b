from . import latch
from .description import Slice

NAME = "plaq_buf_x1"
PORTS = ["A", "A_N", "PC", "Y", "Y_N", "VGND", "VPWR", "VPB", "VNB"]
SITES = 6

DESCRIPTION = Slice(NAME, "buf", tuple(PORTS), ("A",), "A")


def build(technology, name=NAME, strips=latch.Strips()):
    """Y = A. The pull-down of Y_N is gated by A and that of Y by A_N, either side of the latch pair."""
    cell = latch.Slice(technology, name, SITES, PORTS, strips=strips)
    site = technology.rules.site_width

    nets = ["VGND", "Y", "VGND", "Y_N", "VGND"]
    gates = ["A_N", "Y_N", "Y", "A"]
    contacts = [(site * (k + 1), net) for k, net in enumerate(nets)]
    cell.n_strip(contacts, gates)

    for x, net in zip((contacts[0][0], contacts[2][0], contacts[4][0]), ("VGND",) * 3):
        cell.to_rail(x)

    # every pin reaches an outer li1 column, clear of the latch straps
    cell.latch(left=contacts[1][0], y_reach=0, y_n_reach=SITES - 1)
    cell.input_pin("A_N", latch.PIN_ROW_LOW, reach=0)
    cell.input_pin("A", latch.PIN_ROW_LOW, reach=SITES - 1)

    cell.well_pins()
    return cell
