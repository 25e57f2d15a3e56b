from .. import tech as kit
from . import latch
from .description import Slice

NAME = "plaq_xor2_x1"
PORTS = ["A", "A_N", "B", "B_N", "PC", "Y", "Y_N", "VGND", "VPWR", "VPB", "VNB"]
SITES = 12

DESCRIPTION = Slice(NAME, "xor2", tuple(PORTS), ("A", "B"), "A ^ B")

# the mirror about the middle column exchanges these nets
MIRROR = {"Y": "Y_N", "Y_N": "Y", "p": "q", "q": "p", "A": "A_N", "A_N": "A"}

# li1 rows
JOIN_ROW = 4
B_N_ROW = 5
Y_ROW = 6
B_ROW = 7
Y_N_ROW = 8
A_ROW = 6
A_N_ROW = 8

# poly bar that closes the B_N loop under the strip. Its length is set from the extracted
# netlist, so that B_N carries as much wiring capacitance as the longer B bars
LOOP_BOTTOM = 110
LOOP_HALF = 1550

# li1 row of the bar that joins the two pfet sources to PC
PC_BAR_ROW = 12


def mirrored(net):
    return MIRROR.get(net, net)


def build(technology):
    """Y = A ^ B with a fully connected pull-down, drawn as two n strips that are mirror images.

    The B-gated devices steer Y and Y_N onto the nodes p and q, and A and A_N ground them.
    The device graph has four nodes of odd degree, so no single strip holds it. The left strip
    holds the latch nfet of Y, both B devices on p and the A device. The right strip is its
    mirror image with Y and Y_N, p and q, and A and A_N exchanged. Only the rows of the
    output wires and of the A and A_N contacts differ between the halves.
    """
    cell = latch.Slice(technology, NAME, SITES, PORTS)
    site = technology.rules.site_width
    width, middle = cell.width, cell.width // 2
    half = kit.CONTACT // 2
    contact_row = latch.CONTACT_ROW_N
    row = technology.row

    # n strips either side of the empty middle column
    nets = ["p", "VGND", "Y", "p", "Y_N"]
    gates = ["A", "Y_N", "B", "B_N"]
    x = [site * (k + 1) for k in range(len(nets))]
    cell.n_strip(list(zip(x, nets)), gates)
    cell.n_strip([(width - position, mirrored(net)) for position, net in reversed(list(zip(x, nets)))],
                 [mirrored(net) for net in reversed(gates)])

    # VGND on met1, so that p and q can pass under the strip on li1
    cell.to_rail(x[1], layer="met1")
    cell.to_rail(width - x[1], layer="met1")
    # p and q under the strip, as m in plaq_and2_x1
    under_low = technology.rules.edge_clearance
    under_high = under_low + kit.CONTACT
    cell.li_pair((x[0] - half, under_low, x[0] + half, contact_row), "p", MIRROR)
    cell.li_pair((x[3] - half, under_low, x[3] + half, contact_row), "p", MIRROR)
    cell.li_pair((x[0] - half, under_low, x[3] + half, under_high), "p", MIRROR)

    # latch pfets, one on each side, sharing the latch gates with the n strips
    y_n_gate, y_gate = cell.gate_x["Y_N"][0], cell.gate_x["Y"][0]
    cell.strip("p", latch.P_STRIP_Y, latch.P_WIDTH, [(x[1], "PC"), (x[2], "Y")], ["Y_N"])
    cell.strip("p", latch.P_STRIP_Y, latch.P_WIDTH, [(width - x[2], "Y_N"), (width - x[1], "PC")], ["Y"])
    for gate in (y_n_gate, y_gate):
        cell.poly((gate - 75, latch.N_STRIP_Y + latch.N_WIDTH, gate + 75, latch.P_STRIP_Y))

    for position, net in ((x[2], "Y"), (width - x[2], "Y_N")):
        cell.mcon(position, contact_row, net)
        cell.mcon(position, latch.CONTACT_ROW_P, net)
        cell.met1((position - latch.MET1_HALF, contact_row - latch.MET1_END,
                   position + latch.MET1_HALF, latch.CONTACT_ROW_P + latch.MET1_END), net)

    # the drain beside the middle column reaches the latch gate of its net on the same side
    y = row(JOIN_ROW)
    cell.poly_contact(y_n_gate, y, "Y_N", li="h")
    cell.poly_contact(y_gate, y, "Y", li="h")
    cell.li_pair((x[4] - half, contact_row, x[4] + half, y + half), "Y_N", MIRROR)
    cell.li_pair((y_n_gate - half - kit.LI_PAD_END, y - half, x[4] + half, y + half), "Y_N", MIRROR)

    # the crossing: each latch gate column carries its net up to a row that reaches the far side
    y = row(Y_ROW)
    cell.poly_contact(y_gate, y, "Y", li="h")
    cell.mcon(x[2], y, "Y")
    cell.signal_pin("Y", (x[2] - half, y - half, y_gate + half + kit.LI_PAD_END, y + half), "OUTPUT")

    y = row(Y_N_ROW)
    cell.poly_contact(y_n_gate, y, "Y_N", li="h")
    cell.mcon(width - x[2], y, "Y_N")
    cell.signal_pin("Y_N", (y_n_gate - half - kit.LI_PAD_END, y - half, width - x[2] + half, y + half), "OUTPUT")

    # B and B_N join their two gates with nested poly bars, contacted in the middle
    for net, bar_row in (("B_N", B_N_ROW), ("B", B_ROW)):
        y = row(bar_row)
        first, last = cell.gate_x[net]
        for gate in (first, last):
            cell.gate_poly(gate, y + 75)
        cell.poly((first - 75, y - 75, last + 75, y + 75), net)
        cell.poly_contact(middle, y, net, li="h")
        cell.signal_pin(net, (middle - site // 2 - half, y - half, middle + site // 2 + half, y + half))

    first, last = cell.gate_x["B_N"]
    for gate in (first, last):
        cell.poly((gate - 75, LOOP_BOTTOM, gate + 75, latch.N_STRIP_Y))
    cell.poly((middle - LOOP_HALF, LOOP_BOTTOM, middle + LOOP_HALF, LOOP_BOTTOM + 150), "B_N")

    # A reaches as high as A_N, so the two carry the same poly
    cell.input_pin("A", A_ROW)
    cell.input_pin("A_N", A_N_ROW)
    top = row(A_N_ROW) + half + kit.PAD_POLY_END
    cell.gate_poly(cell.gate_x["A"][0], top)

    # PC joins the two pfet sources over the strips
    bar_y = row(PC_BAR_ROW)
    for position in (x[1], width - x[1]):
        cell.li((position - half, latch.CONTACT_ROW_P, position + half, bar_y + half), "PC")
    cell.li((x[1] - half, bar_y - half, width - x[1] + half, bar_y + half), "PC")
    cell.mcon(middle, bar_y, "PC")
    cell.pc_stub(middle)

    cell.well_pins()
    return cell
