from .. import tech as kit
from . import latch

NAME = "plaq_and2_x1"
PORTS = ["A", "A_N", "B", "B_N", "PC", "Y", "Y_N", "VGND", "VPWR", "VPB", "VNB"]
SITES = 9
DUMMY_PAD_Y = 325


def build(technology):
    """Y = A & B with a fully connected pull-down.

    Y_N falls through A and B in series over the node m, and Y through A_N into m or through B_N,
    so m always reaches an output or VGND. The device on VGND between Y_N and m gives Y_N the
    same number of drain junctions as Y.
    """
    cell = latch.Slice(technology, NAME, SITES, PORTS)
    site = technology.rules.site_width
    half = kit.CONTACT // 2

    nets = ["Y", "VGND", "m", "Y", "VGND", "Y_N", "m", "Y_N"]
    gates = ["B_N", "B", "A_N", "Y_N", "Y", "A", "VGND"]
    contacts = [(site * (k + 1), net) for k, net in enumerate(nets)]
    x = [position for position, _ in contacts]
    cell.n_strip(contacts, gates)
    row = latch.CONTACT_ROW_N

    # rails
    cell.to_rail(x[1])
    cell.to_rail(x[4], layer="met1")

    # the two Y and the two Y_N contacts on met1
    for end, inner, net in ((x[0], x[3], "Y"), (x[7], x[5], "Y_N")):
        cell.mcon(end, row, net)
        first, last = sorted((end, inner))
        cell.met1((first - latch.MET1_HALF, row - latch.MET1_END, last + latch.MET1_HALF, row + latch.MET1_END), net)

    # m under the strip
    low = technology.rules.edge_clearance
    high = low + kit.CONTACT
    cell.li((x[2] - half, low, x[2] + half, row), "m")
    cell.li((x[6] - half, low, x[6] + half, row), "m")
    cell.li((x[2] - half, low, x[6] + half, high), "m")

    # dummy gate to VGND below the strip
    gate, pad = cell.gate_x["VGND"][0], x[7]
    low = DUMMY_PAD_Y - kit.CONTACT // 2 - kit.PAD_POLY_END
    cell.poly((gate - 75, low, gate + 75, latch.N_STRIP_Y))
    cell.poly((gate - 75, low, pad, DUMMY_PAD_Y + kit.CONTACT // 2 + kit.PAD_POLY_END))
    cell.poly_contact(pad, DUMMY_PAD_Y, "VGND", li="h")
    cell.li((pad - half, -half, pad + half, DUMMY_PAD_Y), "VGND")
    cell.mcon(pad, 0, "VGND")

    # the pins beside the latch straps reach li1 columns 2 and 7, clear of the straps
    cell.latch(left=x[3], y_reach=7, y_n_reach=2)
    cell.input_pin("B_N", latch.PIN_ROW_LOW)
    cell.input_pin("B", latch.PIN_ROW_HIGH)
    cell.input_pin("A_N", latch.PIN_ROW_LOW, reach=2)
    cell.input_pin("A", latch.PIN_ROW_LOW, reach=7)

    cell.well_pins()
    return cell
