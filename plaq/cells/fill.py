from .. import layout
from .description import Passive

NAMES = {"plaq_fill_1": 1, "plaq_fill_2": 2}
PORTS = ["VGND", "VPWR", "VPB", "VNB"]

DESCRIPTIONS = {name: Passive(name, tuple(PORTS), "CORE SPACER") for name in NAMES}


def build(technology, name):
    """Rails, wells and implants only, so that a gap in a row keeps the nwell and the rails whole."""
    cell = layout.Slice(technology, name, NAMES[name], PORTS)
    cell.well_pins()
    return cell
