from .. import layout
from .. import tech as kit
from .description import Passive

NAME = "plaq_tap"
PORTS = ["VGND", "VPWR"]
SITES = 2
TAP = 410
PTAP_Y = 520
NTAP_Y = 4905
ISLAND = 330

DESCRIPTION = Passive(NAME, tuple(PORTS), "CORE WELLTAP")


def build(technology, name=NAME):
    """Ties the substrate to VGND and the nwell to VPWR. The implants are swapped against the logic slices."""
    r = technology.rules
    cell = layout.Slice(technology, name, SITES, PORTS, well=False)
    x = cell.width // 2
    cell.add("nwell", (0, r.nwell_bottom, cell.width, cell.height))
    margin = r.implant_margin
    cell.add("psdm", (0, margin, cell.width, PTAP_Y + ISLAND))
    cell.add("nsdm", (0, PTAP_Y + ISLAND, cell.width, r.implant_split))
    cell.add("psdm", (0, r.implant_split, cell.width, NTAP_Y - ISLAND))
    cell.add("nsdm", (0, NTAP_Y - ISLAND, cell.width, cell.height - margin))

    # each tie is strapped in li1 to an mcon centred on its rail edge. An mcon just inside the edge would
    # join that of a flipped cell above or below into one cut too long for ct.1
    contact = kit.CONTACT // 2
    for y, rail, net in ((PTAP_Y, 0, "VGND"), (NTAP_Y, cell.height, "VPWR")):
        cell.tap(x, y, TAP)
        bottom = min(y - contact - kit.LI_PAD_END, rail - contact)
        top = max(y + contact + kit.LI_PAD_END, rail + contact)
        cell.li((x - contact, bottom, x + contact, top), net)
        cell.mcon(x, rail, net)
    return cell
