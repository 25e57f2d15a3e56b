import numpy as np
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from . import rules as rule_table

# kit layer names, GDS layer and datatype
LAYERS = {
    ("nwell", "drawing"): (64, 20),
    ("dnwell", "drawing"): (64, 18),
    ("hvi", "drawing"): (75, 20),
    ("pnp", "drawing"): (82, 44),
    ("nwell", "label"): (64, 5),
    ("pwell", "label"): (64, 59),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("licon1", "drawing"): (66, 44),
    ("npc", "drawing"): (95, 20),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("li1", "drawing"): (67, 20),
    ("li1", "label"): (67, 5),
    ("li1", "pin"): (67, 16),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "label"): (68, 5),
    ("met1", "pin"): (68, 16),
    ("via", "drawing"): (68, 44),
    ("met2", "drawing"): (69, 20),
    ("prBoundary", "boundary"): (235, 4),
}

# device construction, in nm
CONTACT = 170
CONTACT_DIFF_SIDE = 40
POLY_ENDCAP = 130
LI_PAD_END = 85
PAD_POLY_SIDE = 50
PAD_POLY_END = 80
NPC_ENCLOSURE = 100
NPC_SPACE = 270
MCON_MET1_SIDE = 30
MCON_MET1_END = 60


class Technology:
    """The laygo2 view of the slice template: placement on sites, li1 tracks and the phase band."""

    def __init__(self, table=None, pdk_root=None):
        self.rules = rule_table.load(table, pdk_root)
        r = self.rules
        self.placement = PlacementGrid(
            name="plaq_slice",
            vgrid=OneDimGrid(name="site_x", scope=[0, r.site_width], elements=[0]),
            hgrid=OneDimGrid(name="site_y", scope=[0, r.height], elements=[0]),
        )
        self.li1_columns = OneDimGrid(name="li1_x", scope=[0, r.li1_x_pitch], elements=[r.li1_x_offset])
        self.li1_rows = OneDimGrid(name="li1_y", scope=[0, r.li1_y_pitch], elements=[r.li1_y_offset])
        self.met1_rows = OneDimGrid(name="met1_y", scope=[0, r.track_pitch], elements=[r.track_pitch // 2])
        self.band = OneDimGrid(name="band_y", scope=[0, r.height], elements=list(r.band_centres))
        self.templates = {
            "nfet_01v8": UserDefinedTemplate(bbox_func=_strip_bbox, pins_func=_strip_pins,
                                             generate_func=_strip_of("n"), name="nfet_01v8"),
            "pfet_01v8": UserDefinedTemplate(bbox_func=_strip_bbox, pins_func=_strip_pins,
                                             generate_func=_strip_of("p"), name="pfet_01v8"),
            "tap": UserDefinedTemplate(bbox_func=_tap_bbox, pins_func=_strip_pins, generate_func=_tap_generate, name="tap"),
        }

    def column(self, i):
        return int(self.li1_columns[i][0])

    def row(self, j):
        return int(self.li1_rows[j][0])


def _strip_extent(params):
    contacts = params["contacts"]
    half = CONTACT // 2 + CONTACT_DIFF_SIDE
    return contacts[0][0] - half, contacts[-1][0] + half


def _strip_bbox(params):
    left, right = _strip_extent(params)
    return np.array([[left, 0], [right, params["width"]]])


def _strip_pins(params):
    return {}


def _strip_of(kind):
    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return _strip_generate(name, shape, pitch, transform, params | {"kind": kind})

    return generate


def _tap_bbox(params):
    return np.array([[0, 0], [params["size"], params["size"]]])


def _tap_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    """A square tap with one licon and its li1 pad. The caller draws the implant around it."""
    size, half = params["size"], CONTACT // 2
    middle = size // 2
    elements = {
        "tap": Rect(xy=[[0, 0], [size, size]], layer=["tap", "drawing"]),
        "licon": Rect(xy=[[middle - half, middle - half], [middle + half, middle + half]], layer=["licon1", "drawing"]),
    }
    return VirtualInstance(name=name, libname="plaq", cellname="tap", xy=np.array([0, 0]),
                           native_elements=elements, transform=transform, unit_size=_tap_bbox(params)[1])


def _strip_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    """A row of contacted diffusion with a gate between each pair of contacts.

    params: kind ("n" or "p"), width (the device W), contacts [(x, net)] left to right,
    gates [net] one for each gap. The strip's own y runs from 0 to width.
    """
    width, contacts = params["width"], params["contacts"]
    left, right = _strip_extent(params)
    elements = {"diff": Rect(xy=[[left, 0], [right, width]], layer=["diff", "drawing"])}

    middle = width // 2
    for n, (x, net) in enumerate(contacts):
        half = CONTACT // 2
        elements[f"licon{n}"] = Rect(xy=[[x - half, middle - half], [x + half, middle + half]], layer=["licon1", "drawing"])
        elements[f"li{n}"] = Rect(xy=[[x - half, middle - half - LI_PAD_END], [x + half, middle + half + LI_PAD_END]],
                                  layer=["li1", "drawing"], netname=net)

    for n, net in enumerate(params["gates"]):
        x = (contacts[n][0] + contacts[n + 1][0]) // 2
        length = params.get("length", 150)
        elements[f"gate{n}"] = Rect(xy=[[x - length // 2, -POLY_ENDCAP], [x + length // 2, width + POLY_ENDCAP]],
                                    layer=["poly", "drawing"], netname=net)

    return VirtualInstance(name=name, libname="plaq", cellname=f"{params['kind']}strip", xy=np.array([0, 0]),
                           native_elements=elements, transform=transform, unit_size=_strip_bbox(params)[1])
