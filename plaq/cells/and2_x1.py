from .. import tech as kit
from . import latch
from .description import Slice

NAME = "plaq_and2_x1"
PORTS = ["A", "A_N", "B", "B_N", "PC", "Y", "Y_N", "VGND", "VPWR", "VPB", "VNB"]
SITES = 9

DESCRIPTION = Slice(NAME, "and2", tuple(PORTS), ("A", "B"), "A & B")

# the mirror about the middle column exchanges these nets
MIRROR = {"Y": "Y_N", "Y_N": "Y", "A": "A_N", "A_N": "A", "B": "B_N", "B_N": "B"}

# li1 rows
M_ROW = 4
B_ROW = 5
A_ROW = 6
Y_ROW = 7
Y_N_ROW = 8
PC_BAR_ROW = 12

# the dummy gate's licon keeps licon.14 (0.19 um) from the strip
DUMMY_PAD_Y = 325
# gap between the tops of the Y and Y_N stubs and the m bar
STUB_GAP = 170
# the Y bar lies next to the input pins and the Y_N bar next to the band, and this much more li1 on Y_N
# past its strap evens the pair out between the extracted sum and Magic's extraction under the band
Y_N_TAIL = 80

# the B contacts sit this far outward of their gates, so that their poly pads keep poly.2 from those of A
B_CONTACT_SHIFT = 20


def build(technology, name=NAME, ports=PORTS, rename=None):
    """Y = A & B with a fully connected pull-down, drawn as mirror images about the dummy gate.

    Y_N falls through A and B in series over the node m, and Y through A_N into m or through B_N,
    so m always reaches an output or VGND. The device on VGND between Y_N and m gives Y_N the
    same number of drain junctions as Y. The strip puts that device in the middle, with A and A_N,
    B and B_N and the latch gates paired either side of it, so that only the nets of the inner
    contacts break the mirror (Y and m on the left, m and Y_N on the right).
    """
    cell = latch.Slice(technology, name, SITES, ports, rename)
    site = technology.rules.site_width
    middle = cell.width // 2
    half = kit.CONTACT // 2
    contact_row = latch.CONTACT_ROW_N
    row = technology.row

    nets = ["Y", "VGND", "Y", "m", "Y_N", "m", "VGND", "Y_N"]
    gates = ["Y_N", "B_N", "A_N", "VGND", "A", "B", "Y"]
    x = [site * (k + 1) for k in range(len(nets))]
    cell.n_strip(list(zip(x, nets)), gates)

    # rails
    cell.to_rail(x[1])
    cell.to_rail(x[6])

    # dummy gate to VGND below the strip, joined along li1 row 0 to the rail at the contact columns either
    # side, where the rail li1 of a row below lands on the same columns
    gate = cell.gate_x["VGND"][0]
    cell.poly((gate - 75, DUMMY_PAD_Y, gate + 75, latch.N_STRIP_Y))
    cell.poly_contact(gate, DUMMY_PAD_Y, "VGND", li="h")
    y = row(0)
    cell.li((x[3] - half, y - half, x[4] + half, y + half), "VGND")
    cell.li_pair((x[3] - half, -half, x[3] + half, y + half), "VGND", MIRROR)
    cell.mcon(x[3], 0, "VGND")
    cell.mcon(x[4], 0, "VGND")

    # Y and Y_N contacts on met1, each bar running over the inner m contact of its side
    for position, net in ((x[0], "Y"), (x[2], "Y"), (x[4], "Y_N"), (x[7], "Y_N")):
        cell.mcon(position, contact_row, net)
    cell.met1_pair((x[0] - latch.MET1_HALF, contact_row - latch.MET1_END,
                    x[3] + latch.MET1_HALF, contact_row + latch.MET1_END), "Y", MIRROR)

    # m over the strip
    y = row(M_ROW)
    for position in (x[3], x[5]):
        cell.li((position - half, contact_row, position + half, y + half), "m")
    cell.li((x[2] - half, y - half, x[5] + half, y + half), "m")
    # stubs on the inner Y and Y_N contacts stand in for the m risers of the mirror image, so that each
    # input gate has li1 rising beside it on the same sides as its partner
    for position, net in ((x[2], "Y"), (x[4], "Y_N")):
        cell.li((position - half, contact_row, position + half, y - half - STUB_GAP), net)

    # latch pfets at both ends, with the drains strapped to the n strip
    cell.strip("p", latch.P_STRIP_Y, latch.P_WIDTH, [(x[0], "Y"), (x[1], "PC")], ["Y_N"])
    cell.strip("p", latch.P_STRIP_Y, latch.P_WIDTH, [(x[6], "PC"), (x[7], "Y_N")], ["Y"])
    y_n_gate, y_gate = cell.gate_x["Y_N"][0], cell.gate_x["Y"][0]
    for position in (y_n_gate, y_gate):
        cell.poly((position - 75, latch.N_STRIP_Y + latch.N_WIDTH, position + 75, latch.P_STRIP_Y))
    for position, net in ((x[0], "Y"), (x[7], "Y_N")):
        cell.mcon(position, latch.CONTACT_ROW_P, net)
    cell.met1_pair((x[0] - latch.MET1_HALF, contact_row - latch.MET1_END,
                    x[0] + latch.MET1_HALF, latch.CONTACT_ROW_P + latch.MET1_END), "Y", MIRROR)

    # the crossing: each strap carries its net across the slice to the far latch gate
    y = row(Y_ROW)
    cell.mcon(x[0], y, "Y")
    cell.poly_contact(y_gate, y, "Y", li="h")
    cell.signal_pin("Y", (x[0] - half, y - half, y_gate + half + kit.LI_PAD_END, y + half), "OUTPUT")

    y = row(Y_N_ROW)
    cell.mcon(x[7], y, "Y_N")
    cell.poly_contact(y_n_gate, y, "Y_N", li="h")
    cell.signal_pin("Y_N", (y_n_gate - half - kit.LI_PAD_END, y - half, x[7] + half + Y_N_TAIL, y + half), "OUTPUT")

    # inputs, each pin a horizontal pad over its gate so that it keeps li.3 from the m bar
    contacts = []
    for net, pin_row, shift in (("B_N", B_ROW, -B_CONTACT_SHIFT), ("B", B_ROW, B_CONTACT_SHIFT),
                                ("A_N", A_ROW, 0), ("A", A_ROW, 0)):
        gate, y = cell.gate_x[net][0], row(pin_row)
        cell.gate_poly(gate, y)
        pad = cell.poly_contact(gate + shift, y, net, li="h")
        cell.pin(net, "li1", tuple(int(value) for value in pad.xy.flatten()))
        contacts.append((gate + shift, y))

    # one npc over the two poly contacts of each side, which lie closer than npc.2
    grow = kit.NPC_ENCLOSURE + half
    columns = [position for position, _ in contacts if position < middle]
    rows = [y for position, y in contacts if position < middle]
    box = (min(columns) - grow, min(rows) - grow, max(columns) + grow, max(rows) + grow)
    cell.add("npc", box)
    cell.add("npc", cell.flipped(box))
    # the npc of the Y contact meets that of the right side corner to corner, so a bar joins them
    x0, _, _, y1 = cell.flipped(box)
    cell.add("npc", (x0, y1 - kit.NPC_SPACE, cell.gate_x["Y"][0] + grow, row(Y_ROW) + grow))

    # PC joins the two pfet sources over the strips
    bar_y = row(PC_BAR_ROW)
    cell.li_pair((x[1] - half, latch.CONTACT_ROW_P, x[1] + half, bar_y + half), "PC", MIRROR)
    cell.li((x[1] - half, bar_y - half, x[6] + half, bar_y + half), "PC")
    cell.mcon(middle, bar_y, "PC")
    cell.pc_stub(middle)

    cell.well_pins()
    return cell
