from .. import tech as kit
from . import latch
from .description import Slice

NAME = "plaq_mux2_x1"
PORTS = ["A0", "A0_N", "A1", "A1_N", "S", "S_N", "PC", "Y", "Y_N", "VGND", "VPWR", "VPB", "VNB"]
SITES = 12

DESCRIPTION = Slice(NAME, "mux2", tuple(PORTS), ("A0", "A1", "S"), "(S & A1) | (!S & A0)")

# the mirror about the middle column exchanges these nets
MIRROR = {"Y": "Y_N", "Y_N": "Y", "p": "q", "q": "p", "S": "S_N", "S_N": "S",
          "A0": "A1_N", "A1_N": "A0", "A0_N": "A1", "A1": "A0_N"}

# li1 rows
JOIN_ROW = 4
INNER_ROW = 5
SELECT_ROW = 5
Y_ROW = 6
Y_N_ROW = 7
OUTER_ROW = 8
PC_BAR_ROW = 12

# the outer data contacts sit this far toward the middle, so that their poly pads keep poly.2 from
# the Y_N contact on the row below
OUTER_SHIFT = 20
# the S_N and S contacts sit this far outward of their gates, so that their poly and npc keep clear
# of the latch contacts on every row
SELECT_SHIFT = 185
# li1 stub on the inner data pins, toward the outer gate. Its length is set from the extracted
# netlist, so that A0 carries as much wiring capacitance as the longer A0_N bar
INNER_STUB = 420


def mirrored(net):
    return MIRROR.get(net, net)


def build(technology):
    """Y = S ? A1 : A0, the XOR2 network with its shared nodes grounded by S_N and S.

    The left strip holds the latch nfet of Y, the A0 and A0_N devices on p and the S_N device,
    and the right strip is its mirror image, so A0 and A1_N, A0_N and A1, p and q, S_N and S and
    Y and Y_N trade places. The Y and Y_N bars lie on neighbouring rows, with the inner data pins
    below them and the outer ones above, so each output bar has one row of data pins beside it.
    A0 and A0_N share a strip and are evened out by drawing: both gates run up to the outer pad,
    and the inner pin carries a stub that stands in for the longer outer bar.
    """
    cell = latch.Slice(technology, NAME, SITES, PORTS)
    site = technology.rules.site_width
    width, middle = cell.width, cell.width // 2
    half = kit.CONTACT // 2
    contact_row = latch.CONTACT_ROW_N
    row = technology.row

    # n strips either side of the empty middle column
    nets = ["p", "VGND", "Y", "p", "Y_N"]
    gates = ["S_N", "Y_N", "A0_N", "A0"]
    x = [site * (k + 1) for k in range(len(nets))]
    cell.n_strip(list(zip(x, nets)), gates)
    cell.n_strip([(width - position, mirrored(net)) for position, net in reversed(list(zip(x, nets)))],
                 [mirrored(net) for net in reversed(gates)])

    # VGND on met1, so that p and q can pass under the strip on li1
    cell.to_rail(x[1], layer="met1")
    cell.to_rail(width - x[1], layer="met1")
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

    # data pins: the inner gate of each pair is contacted below the output bars and the outer one above
    # them. Both gates run up to the outer pad, and the outer pin runs on to the inner gate's column,
    # because the column of its own gate lies too close to the output strap for an mcon pad
    top = row(OUTER_ROW) + half + kit.PAD_POLY_END
    outer, inner = cell.gate_x["A0_N"][0], cell.gate_x["A0"][0]
    for gate in (outer, inner):
        cell.gate_poly(gate, top)
        cell.gate_poly(width - gate, top)

    y = row(INNER_ROW)
    cell.poly_contact(inner, y, "A0", li="h")
    cell.poly_contact(width - inner, y, "A1_N", li="h")
    box = (inner - half - kit.LI_PAD_END - INNER_STUB, y - half, inner + half + kit.LI_PAD_END, y + half)
    cell.signal_pin("A0", box)
    cell.signal_pin("A1_N", cell.flipped(box))

    y = row(OUTER_ROW)
    cell.poly_contact(outer + OUTER_SHIFT, y, "A0_N", li="h")
    cell.poly_contact(width - outer - OUTER_SHIFT, y, "A1", li="h")
    box = (outer + OUTER_SHIFT - half - kit.LI_PAD_END, y - half, inner + half, y + half)
    cell.signal_pin("A0_N", box)
    cell.signal_pin("A1", cell.flipped(box))

    # one npc over the A0_N and Y_N contacts, which lie closer than npc.2, and its mirror image
    grow = half + kit.NPC_ENCLOSURE
    box = (y_n_gate - grow, row(Y_N_ROW) - grow, outer + OUTER_SHIFT + grow, row(OUTER_ROW) + grow)
    cell.add("npc", box)
    cell.add("npc", cell.flipped(box))

    # S_N and S, contacted outward of their gates
    y = row(SELECT_ROW)
    for net in ("S_N", "S"):
        gate = cell.gate_x[net][0]
        contact = gate - SELECT_SHIFT if gate < middle else gate + SELECT_SHIFT
        cell.gate_poly(gate, y)
        cell.poly_contact(contact, y, net, li="h")
        reach = half + kit.LI_PAD_END
        if contact < gate:
            box = (contact - reach, y - half, gate + half, y + half)
        else:
            box = (gate - half, y - half, contact + reach, y + half)
        cell.signal_pin(net, box)

    # PC joins the two pfet sources over the strips
    bar_y = row(PC_BAR_ROW)
    for position in (x[1], width - x[1]):
        cell.li((position - half, latch.CONTACT_ROW_P, position + half, bar_y + half), "PC")
    cell.li((x[1] - half, bar_y - half, width - x[1] + half, bar_y + half), "PC")
    cell.mcon(middle, bar_y, "PC")
    cell.pc_stub(middle)

    cell.well_pins()
    return cell
