import dataclasses
import datetime
from pathlib import Path

import gdstk
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Rect, Text

from . import tech as kit



@dataclasses.dataclass
class Pin:
    name: str
    direction: str
    use: str
    layer: str
    boxes: list


class Slice:
    """One cell on the plaq_slice template, drawn in integer nanometres into a laygo2 design."""

    def __init__(self, technology, name, sites, ports, well=True, rename=None):
        self.tech = technology
        # nets drawn under other names, so that one drawing serves a cell whose rails are swapped
        self.rename = dict(rename or {})
        self.rules = technology.rules
        self.name = name
        self.sites = sites
        self.width = sites * self.rules.site_width
        self.height = self.rules.height
        self.ports = ports
        self.design = Design(name=name, libname="plaq")
        self.pins = {}
        self.gate_area = {}
        self.count = 0
        self._frame(well)

    # shapes

    def add(self, layer, box, net=None, purpose="drawing"):
        net = self.rename.get(net, net)
        (x0, x1), (y0, y1) = sorted([box[0], box[2]]), sorted([box[1], box[3]])
        self.count += 1
        rect = Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose], netname=net, name=f"r{self.count}")
        self.design.append(rect)
        return rect

    def li(self, box, net):
        return self.add("li1", box, net)

    def met1(self, box, net):
        return self.add("met1", box, net)

    def poly(self, box, net=None):
        return self.add("poly", box, net)

    def label(self, layer, purpose, text, x, y):
        self.count += 1
        self.design.append(Text(xy=[x, y], layer=[layer, purpose], text=text, name=f"t{self.count}"))

    # devices

    def strip(self, kind, y, width, contacts, gates):
        """Place a contacted diffusion strip with its bottom edge at y."""
        contacts = [(x, self.rename.get(net, net)) for x, net in contacts]
        gates = [self.rename.get(net, net) for net in gates]
        params = {"width": width, "contacts": contacts, "gates": gates}
        self.count += 1
        template = self.tech.templates["nfet_01v8" if kind == "n" else "pfet_01v8"]
        instance = template.generate(name=f"{kind}strip{self.count}", params=params)
        instance.xy = np.array([0, y])
        self.design.append(instance)
        for gate in gates:
            if gate not in ("VGND",):
                self.gate_area[gate] = self.gate_area.get(gate, 0) + width * 150
        return {net: x for x, net in contacts}

    def tap(self, x, y, size):
        """Place a tap of the given size centred on (x, y)."""
        self.count += 1
        instance = self.tech.templates["tap"].generate(name=f"tap{self.count}", params={"size": size})
        instance.xy = np.array([x - size // 2, y - size // 2])
        self.design.append(instance)

    def poly_contact(self, x, y, net, li="v"):
        """A licon on a poly pad, with its li1 pad and npc. li is 'v' or 'h': the sides given 0.08 um of li1."""
        half = kit.CONTACT // 2
        self.add("licon1", (x - half, y - half, x + half, y + half))
        self.add("poly", (x - half - kit.PAD_POLY_SIDE, y - half - kit.PAD_POLY_END,
                          x + half + kit.PAD_POLY_SIDE, y + half + kit.PAD_POLY_END), net)
        grow = kit.NPC_ENCLOSURE
        self.add("npc", (x - half - grow, y - half - grow, x + half + grow, y + half + grow))
        if li == "v":
            return self.li((x - half, y - half - kit.LI_PAD_END, x + half, y + half + kit.LI_PAD_END), net)
        return self.li((x - half - kit.LI_PAD_END, y - half, x + half + kit.LI_PAD_END, y + half), net)

    def mcon(self, x, y, net):
        half = kit.CONTACT // 2
        self.add("mcon", (x - half, y - half, x + half, y + half))
        side, end = half + kit.MCON_MET1_SIDE, half + kit.MCON_MET1_END
        return self.met1((x - side, y - end, x + side, y + end), net)

    # pins

    def pin(self, name, layer, box, direction="INPUT", use="SIGNAL"):
        name = self.rename.get(name, name)
        first = name not in self.pins
        if first:
            self.pins[name] = Pin(name, direction, use, layer, [])
        self.pins[name].boxes.append(tuple(box))
        if layer in ("li1", "met1"):
            self.add(layer, box, name, purpose="pin")
            if first:
                x, y = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
                self.label(layer, "label", name, x, y)

    def signal_pin(self, name, box, direction="INPUT"):
        self.li(box, name)
        self.pin(name, "li1", box, direction)

    # template

    def _frame(self, well):
        r = self.rules
        half = r.rail_width // 2
        self.add("prBoundary", (0, 0, self.width, self.height), purpose="boundary")
        for net, y, use in (("VGND", 0, "GROUND"), ("VPWR", self.height, "POWER")):
            box = (0, y - half, self.width, y + half)
            self.met1(box, net)
            self.pin(net, "met1", box, "INOUT", use)
        if well:
            self.add("nwell", (0, r.nwell_bottom, self.width, self.height))
            self.add("nsdm", (0, r.implant_margin, self.width, r.implant_split))
            self.add("psdm", (0, r.implant_split, self.width, self.height - r.implant_margin))

    def well_pins(self):
        r = self.rules
        self.pins["VPB"] = Pin("VPB", "INOUT", "POWER", "nwell", [(0, r.nwell_bottom, self.width, self.height)])
        self.pins["VNB"] = Pin("VNB", "INOUT", "GROUND", "pwell", [(0, 0, self.width, r.nwell_bottom)])
        self.label("nwell", "label", "VPB", self.width // 2, (r.nwell_bottom + self.height) // 2)
        self.label("pwell", "label", "VNB", 60, 60)

    def pc_stub(self, x):
        r = self.rules
        half = r.stub_width // 2
        box = (x - half, r.stub_bottom, x + half, r.stub_top)
        self.met1(box, "PC")
        self.pin("PC", "met1", box, "INPUT", "CLOCK")

    # output

    def shapes(self):
        """{(layer, purpose): [(x0, y0, x1, y1, net)]}, with the strips flattened."""
        found = {}

        def keep(rect, dx=0, dy=0):
            (x0, y0), (x1, y1) = rect.xy
            found.setdefault(tuple(rect.layer), []).append((x0 + dx, y0 + dy, x1 + dx, y1 + dy, rect.netname))

        for rect in self.design.rects.values():
            keep(rect)
        for instance in self.design.virtual_instances.values():
            dx, dy = (int(value) for value in instance.xy)
            for element in instance.native_elements.values():
                keep(element, dx, dy)
        return found

    def texts(self):
        return [(tuple(text.layer), text.text, int(text.xy[0]), int(text.xy[1])) for text in self.design.texts.values()]

    def polygons(self, layer):
        boxes = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1, _ in self.shapes().get(layer, [])]
        merged = gdstk.boolean(boxes, [], "or") if boxes else []
        if layer == ("npc", "drawing") and merged:
            # close npc gaps below its spacing rule, as the deck asks
            close = kit.NPC_SPACE // 2
            merged = gdstk.offset(gdstk.offset(merged, close, join="miter"), -close, join="miter")
        return merged

    def write_gds(self, path):
        library = gdstk.Library(name="plaq", unit=1e-9, precision=1e-9)
        cell = library.new_cell(self.name)
        for layer in sorted(self.shapes()):
            number, datatype = kit.LAYERS[layer]
            for polygon in self.polygons(layer):
                cell.add(gdstk.Polygon(polygon.points, layer=number, datatype=datatype))
        for layer, text, x, y in self.texts():
            number, datatype = kit.LAYERS[layer]
            cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        # a fixed timestamp keeps rebuilt GDS files identical
        library.write_gds(str(path), timestamp=datetime.datetime(2000, 1, 1))
