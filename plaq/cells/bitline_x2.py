from . import latch
from .description import Bitline

NAME = "plaq_bitline_x2"
PORTS = ["BL", "BL_N", "PC", "VGND", "VPWR", "VPB", "VNB"]
# six sites, as plaq_buf_x2: in four, the met1 straps of BL and BL_N leave no track column for an mcon pad
SITES = 6

# the rail D is the bit cell that pulls BL_N and D_N the one that pulls BL, so the datum D = 1 reads BL high
DESCRIPTION = Bitline(NAME, "bitline", tuple(PORTS), ("D",), "D", outputs=("BL", "BL_N"), device_w=0.42)
BITLINES = {"Y": "BL", "Y_N": "BL_N"}


def build(technology):
    """The latch of plaq_buf_x2 in its place, with no tree."""
    cell = latch.Slice(technology, NAME, SITES, PORTS, rename=BITLINES, strips=latch.WIDE)
    site = technology.rules.site_width

    cell.n_strip([(2 * site, "Y"), (3 * site, "VGND"), (4 * site, "Y_N")], ["Y_N", "Y"])
    cell.to_rail(3 * site)
    cell.latch(left=2 * site, y_reach=0, y_n_reach=SITES - 1, direction="INOUT")

    cell.well_pins()
    return cell
