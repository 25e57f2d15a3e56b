from . import latch

NAME = "plaq_buf_x1"
PORTS = ["A", "A_N", "PC", "Y", "Y_N", "VGND", "VPWR", "VPB", "VNB"]
SITES = 6


def build(technology):
    """Y = A. The pull-down of Y_N is gated by A and that of Y by A_N, either side of the latch pair."""
    cell = latch.Slice(technology, NAME, SITES, PORTS)
    site = technology.rules.site_width

    nets = ["VGND", "Y", "VGND", "Y_N", "VGND"]
    gates = ["A_N", "Y_N", "Y", "A"]
    contacts = [(site * (k + 1), net) for k, net in enumerate(nets)]
    cell.n_strip(contacts, gates)

    for x, net in zip((contacts[0][0], contacts[2][0], contacts[4][0]), ("VGND",) * 3):
        cell.to_rail(x)

    cell.latch(left=contacts[1][0])
    for gate, row in (("A_N", latch.PIN_ROW_LOW), ("A", latch.PIN_ROW_LOW)):
        cell.input_pin(gate, row)

    cell.well_pins()
    return cell
