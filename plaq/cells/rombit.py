from .. import tech as kit
from . import latch
from .description import RomBit

NAMES = ["plaq_rombit0", "plaq_rombit1"]
PORTS = ["BL", "BL_N", "WL", "VGND", "VPWR", "VPB", "VNB"]
SITES = 4
WL_ROW = 6

# the tie bar lies on li1 row 4, the lowest row whose licon on poly keeps 0.19 um from the strip
TIE_ROW = 4

# gate of the BL device and of the BL_N device
GATES = {"plaq_rombit0": ["WL", "VGND"], "plaq_rombit1": ["VGND", "WL"]}

DESCRIPTIONS = {
    "plaq_rombit0": RomBit("plaq_rombit0", "rom0", tuple(PORTS), "BL"),
    "plaq_rombit1": RomBit("plaq_rombit1", "rom1", tuple(PORTS), "BL_N"),
}


def build(technology, name):
    """The dual-rail ROM bit: WL pulls BL low in plaq_rombit0 and BL_N low in plaq_rombit1.

    The unprogrammed device keeps its gate on VGND, so each bitline carries one drain and WL
    one gate in both programmings. Only the two poly contacts move between the programmings,
    so the pins are the same boxes and each bitline sees the same wiring in both.
    """
    cell = latch.Slice(technology, name, SITES, PORTS)
    site = technology.rules.site_width
    half = kit.CONTACT // 2
    contact_row = latch.CONTACT_ROW_N

    contacts = [(site, "BL"), (2 * site, "VGND"), (3 * site, "BL_N")]
    cell.n_strip(contacts, GATES[name])
    cell.to_rail(2 * site)

    # both gates rise to the WL row
    wl_y = technology.row(WL_ROW)
    first, last = technology.column(1), technology.column(2)
    for gate in (first, last):
        cell.gate_poly(gate, wl_y + half + kit.PAD_POLY_END)

    # the tie bar crosses both gates, and the tied one is contacted under it
    tied, driven = cell.gate_x["VGND"][0], cell.gate_x["WL"][0]
    tie_y = technology.row(TIE_ROW)
    cell.poly_contact(tied, tie_y, "VGND", li="h")
    cell.li((first - half - kit.LI_PAD_END, tie_y - half, last + half + kit.LI_PAD_END, tie_y + half), "VGND")
    cell.li((2 * site - half, contact_row, 2 * site + half, tie_y), "VGND")

    cell.poly_contact(driven, wl_y, "WL")
    cell.signal_pin("WL", (first - half, wl_y - half - kit.LI_PAD_END, last + half, wl_y + half + kit.LI_PAD_END))

    # each bitline pin widens its drain pad out to the side column, where it covers row 2
    low, high = contact_row - half - kit.LI_PAD_END, contact_row + half + kit.LI_PAD_END
    outer = technology.column(0)
    cell.signal_pin("BL", (outer - half, low, site + half, high), "OUTPUT TRISTATE")
    cell.signal_pin("BL_N", (cell.width - site - half, low, cell.width - outer + half, high), "OUTPUT TRISTATE")

    cell.well_pins()
    return cell
