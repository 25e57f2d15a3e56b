from .. import layout
from .. import tech as kit
from .description import Passive

NAME = "plaq_end"
PORTS = ["VGND", "VPWR"]
# one site leaves no room for the N-tap with 0.18 um of nwell round it inside the cell (diff/tap.10)
SITES = 2
TAP = 410
PTAP_Y = 520
NTAP_Y = 4905
ISLAND = 330

# tapcell puts this one master at both ends of a row, mirrored at the right, and checks no class, so PRE
# also stands for the right end. odb reads it as an endcap (ENDCAP_PRE)
DESCRIPTION = Passive(NAME, tuple(PORTS), "ENDCAP PRE")


def build(technology):
    """The row end: rails, the slices' nwell and a tap of each kind, with every shape inside the side edges."""
    r = technology.rules
    cell = layout.Slice(technology, NAME, SITES, PORTS, well=False)
    x = cell.width // 2
    cell.add("nwell", (0, r.nwell_bottom, cell.width, cell.height))

    # implants of the slices, swapped only in an island round each tap
    margin = r.implant_margin
    cell.add("psdm", (0, margin, cell.width, PTAP_Y + ISLAND))
    cell.add("nsdm", (0, PTAP_Y + ISLAND, cell.width, r.implant_split))
    cell.add("psdm", (0, r.implant_split, cell.width, NTAP_Y - ISLAND))
    cell.add("nsdm", (0, NTAP_Y - ISLAND, cell.width, cell.height - margin))

    # ties, each strapped in li1 to an mcon centred on its rail edge. An mcon just inside the edge would
    # join that of a flipped end above or below into one cut too long for ct.1
    half = kit.CONTACT // 2
    for y, rail, net in ((PTAP_Y, 0, "VGND"), (NTAP_Y, cell.height, "VPWR")):
        cell.tap(x, y, TAP)
        bottom = min(y - half - kit.LI_PAD_END, rail - half)
        top = max(y + half + kit.LI_PAD_END, rail + half)
        cell.li((x - half, bottom, x + half, top), net)
        cell.mcon(x, rail, net)
    return cell
