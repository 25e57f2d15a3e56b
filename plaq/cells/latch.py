import dataclasses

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


@dataclasses.dataclass(frozen=True)
class Strips:
    """Bottom edges and widths (the device W) of the n and p strips, in nm."""

    n_y: int = N_STRIP_Y
    n_width: int = N_WIDTH
    p_y: int = P_STRIP_Y
    p_width: int = P_WIDTH

    @property
    def contact_row_n(self):
        return self.n_y + self.n_width // 2

    @property
    def contact_row_p(self):
        return self.p_y + self.p_width // 2


# twice the devices of the x1 strips, grown down to the nsdm edge and up to the pfet's share of the nwell
WIDE = Strips(n_y=315, n_width=2 * N_WIDTH, p_y=P_STRIP_Y, p_width=2 * P_WIDTH)


class Slice(layout.Slice):
    """A 2N-2N2P slice: one n strip that holds the latch pair and the pull-down trees, and the pfet pair on PC."""

    def __init__(self, technology, name, sites, ports, rename=None, strips=Strips()):
        super().__init__(technology, name, sites, ports, rename=rename)
        self.gate_x = {}
        self.strips = strips
        self.contact_y = strips.contact_row_n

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
        self.strip("n", self.strips.n_y, self.strips.n_width, contacts, gates)
        for n, net in enumerate(gates):
            self.gate_x.setdefault(net, []).append((contacts[n][0] + contacts[n + 1][0]) // 2)

    def to_rail(self, x, layer="li1"):
        half = kit.CONTACT // 2
        row = self.strips.contact_row_n
        if layer == "li1":
            self.li((x - half, -half, x + half, row), "VGND")
            self.mcon(x, 0, "VGND")
        else:
            self.mcon(x, row, "VGND")
            self.met1((x - MET1_HALF, 0, x + MET1_HALF, row), "VGND")

    def gate_poly(self, x, top):
        """Extend a gate of the n strip up to y = top."""
        self.poly((x - 75, self.strips.n_y + self.strips.n_width, x + 75, top))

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

    def latch(self, left, y_reach, y_n_reach, direction="OUTPUT"):
        """The cross-coupled pairs: Y on the contact column at left, PC in the middle, Y_N at left + 2 sites.

        The Y and Y_N pins run along their rows out to the li1 columns y_reach and y_n_reach, because
        no crossing between the straps leaves an mcon pad the met1 spacing to them. Both bars run on to
        both columns, so that the input gates under them see Y and Y_N alike.
        """
        site = self.rules.site_width
        strips = self.strips
        row_n, row_p = strips.contact_row_n, strips.contact_row_p
        middle, right = left + site, left + 2 * site
        gate_y_n, gate_y = left + site // 2, middle + site // 2
        self.strip("p", strips.p_y, strips.p_width, [(left, "Y"), (middle, "PC"), (right, "Y_N")], ["Y_N", "Y"])
        for x in (gate_y_n, gate_y):
            self.poly((x - 75, strips.n_y + strips.n_width, x + 75, strips.p_y))

        for x, net in ((left, "Y"), (right, "Y_N")):
            self.mcon(x, row_n, net)
            self.mcon(x, row_p, net)
            self.met1((x - MET1_HALF, row_n - MET1_END, x + MET1_HALF, row_p + MET1_END), net)

        half = kit.CONTACT // 2
        columns = sorted((self.tech.column(y_reach), self.tech.column(y_n_reach)))
        y = self.tech.row(CROSS_Y)
        self.mcon(left, y, "Y")
        self.poly_contact(gate_y, y, "Y", li="h")
        self.signal_pin("Y", _span(left - half, gate_y + half + kit.LI_PAD_END, columns, y), direction)

        y = self.tech.row(CROSS_Y_N)
        self.mcon(right, y, "Y_N")
        self.poly_contact(gate_y_n, y, "Y_N", li="h")
        self.signal_pin("Y_N", _span(gate_y_n - half - kit.LI_PAD_END, right + half, columns, y), direction)

        self.mcon(middle, row_p, "PC")
        self.pc_stub(middle)


def _span(first, last, columns, y):
    """An li1 bar on row y from first to last, stretched to cover the crossings at both columns."""
    half = kit.CONTACT // 2
    return (min(first, columns[0] - half), y - half, max(last, columns[1] + half), y + half)
