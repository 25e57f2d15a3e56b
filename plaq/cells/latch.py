from .. import layout
from .. import tech as kit

N_STRIP_Y = 600
P_STRIP_Y = 3330
N_WIDTH = 420
P_WIDTH = 420
CONTACT_ROW_N = N_STRIP_Y + N_WIDTH // 2
CONTACT_ROW_P = P_STRIP_Y + P_WIDTH // 2
PIN_ROW_LOW = 4
CROSS_Y = 6
CROSS_Y_N = 8
MET1_HALF = kit.CONTACT // 2 + kit.MCON_MET1_SIDE
MET1_END = kit.CONTACT // 2 + kit.MCON_MET1_END


class Slice(layout.Slice):
    """A 2N-2N2P slice: one n strip that holds the latch pair and the pull-down trees, and the pfet pair on PC."""

    def __init__(self, technology, name, sites, ports, rename=None):
        super().__init__(technology, name, sites, ports, rename=rename)
        self.gate_x = {}
        self.contact_y = CONTACT_ROW_N

    def flipped(self, box):
        """The box mirrored about the slice's vertical centre line."""
        x0, y0, x1, y1 = box
        return (self.width - x1, y0, self.width - x0, y1)

    def li_pair(self, box, net, mirror):
        self.li(box, net)
        self.li(self.flipped(box), mirror.get(net, net))

    def met1_pair(self, box, net, mirror):
        self.met1(box, net)
        self.met1(self.flipped(box), mirror.get(net, net))

    def n_strip(self, contacts, gates):
        self.strip("n", N_STRIP_Y, N_WIDTH, contacts, gates)
        for n, net in enumerate(gates):
            self.gate_x.setdefault(net, []).append((contacts[n][0] + contacts[n + 1][0]) // 2)

    def to_rail(self, x, layer="li1"):
        half = kit.CONTACT // 2
        if layer == "li1":
            self.li((x - half, -half, x + half, CONTACT_ROW_N), "VGND")
            self.mcon(x, 0, "VGND")
        else:
            self.mcon(x, CONTACT_ROW_N, "VGND")
            self.met1((x - MET1_HALF, 0, x + MET1_HALF, CONTACT_ROW_N), "VGND")

    def gate_poly(self, x, top):
        """Extend a gate of the n strip up to y = top."""
        self.poly((x - 75, N_STRIP_Y + N_WIDTH, x + 75, top))

    def input_pin(self, net, row, reach=None):
        """A gate contact on li1 row `row`. With `reach`, the pin runs along the row to that li1 column,
        whose crossing leaves room for an mcon pad clear of the latch straps."""
        x, y = self.gate_x[net][0], self.tech.row(row)
        self.gate_poly(x, y)
        self.poly_contact(x, y, net)
        half = kit.CONTACT // 2
        self.signal_pin(net, (x - half, y - 175, x + half, y + 175))
        if reach is not None:
            end = self.tech.column(reach)
            first, last = sorted((x, end))
            self.signal_pin(net, (first - half, y - half, last + half, y + half))

    def latch(self, left, y_reach, y_n_reach):
        """The cross-coupled pairs: Y on the contact column at left, PC in the middle, Y_N at left + 2 sites.

        The Y and Y_N pins run along their rows out to the li1 columns y_reach and y_n_reach, because
        no crossing between the straps leaves an mcon pad the met1 spacing to them. Both bars run on to
        both columns, so that the input gates under them see Y and Y_N alike.
        """
        site = self.rules.site_width
        middle, right = left + site, left + 2 * site
        gate_y_n, gate_y = left + site // 2, middle + site // 2
        self.strip("p", P_STRIP_Y, P_WIDTH, [(left, "Y"), (middle, "PC"), (right, "Y_N")], ["Y_N", "Y"])
        for x in (gate_y_n, gate_y):
            self.poly((x - 75, N_STRIP_Y + N_WIDTH, x + 75, P_STRIP_Y))

        for x, net in ((left, "Y"), (right, "Y_N")):
            self.mcon(x, CONTACT_ROW_N, net)
            self.mcon(x, CONTACT_ROW_P, net)
            self.met1((x - MET1_HALF, CONTACT_ROW_N - MET1_END, x + MET1_HALF, CONTACT_ROW_P + MET1_END), net)

        half = kit.CONTACT // 2
        columns = sorted((self.tech.column(y_reach), self.tech.column(y_n_reach)))
        y = self.tech.row(CROSS_Y)
        self.mcon(left, y, "Y")
        self.poly_contact(gate_y, y, "Y", li="h")
        self.signal_pin("Y", _span(left - half, gate_y + half + kit.LI_PAD_END, columns, y), "OUTPUT")

        y = self.tech.row(CROSS_Y_N)
        self.mcon(right, y, "Y_N")
        self.poly_contact(gate_y_n, y, "Y_N", li="h")
        self.signal_pin("Y_N", _span(gate_y_n - half - kit.LI_PAD_END, right + half, columns, y), "OUTPUT")

        self.mcon(middle, CONTACT_ROW_P, "PC")
        self.pc_stub(middle)


def _span(first, last, columns, y):
    """An li1 bar on row y from first to last, stretched to cover the crossings at both columns."""
    half = kit.CONTACT // 2
    return (min(first, columns[0] - half), y - half, max(last, columns[1] + half), y + half)
