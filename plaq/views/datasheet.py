import argparse
import csv
import json
import math
import os
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import gdstk

from .. import lef, liberty
from ..cells import BITS, DESCRIPTIONS, SLICES, STAGES
from ..phase import NAMES as BENCHES
from ..report import rows as table_rows, table
from ..tech import LAYERS
from ..update import write
from .verilog import CONSTRAINT_POINT, DELAY_POINT

ROOT = Path(__file__).resolve().parent.parent.parent
CORNERS = ("tt", "ss", "ff")
COMMAND = "python -m plaq.views.datasheet"
KIT = "sky130_fd_sc_hd"
KIT_LEF = Path("sky130A") / "libs.ref" / KIT / "lef" / f"{KIT}.lef"

# kit cells set beside each cell, the function and its complement for a slice
KIT_CELLS = {
    "plaq_buf_x1": ("buf_1", "inv_1"),
    "plaq_and2_x1": ("and2_1", "nand2_1"),
    "plaq_or2_x1": ("or2_1", "nor2_1"),
    "plaq_xor2_x1": ("xor2_1", "xnor2_1"),
    "plaq_mux2_x1": ("mux2_1", "mux2i_1"),
    "plaq_buf_x2": ("buf_2", "inv_2"),
    "plaq_tap": ("tapvpwrvgnd_1",),
    "plaq_fill_1": ("fill_1",),
    "plaq_fill_2": ("fill_2",),
}

# picture colours, in drawing order
SCALE = 0.05
KEY_SQUARE = 300
KEY_PITCH = 440
KEY_TEXT = (255, 0)
PIN_TEXTS = (LAYERS[("li1", "label")], LAYERS[("met1", "label")])
OUTLINE = LAYERS[("prBoundary", "boundary")]
COLOURS = {
    "nwell": {"fill": "#f2e3a0", "stroke": "#b8992e", "fill-opacity": "0.5"},
    "psdm": {"fill": "none", "stroke": "#c4661f", "stroke-dasharray": "4,2"},
    "nsdm": {"fill": "none", "stroke": "#2f7d3b", "stroke-dasharray": "4,2"},
    "diff": {"fill": "#46a85a", "stroke": "#2f7d3b", "fill-opacity": "0.6"},
    "tap": {"fill": "#9ccc65", "stroke": "#5f8f2f", "fill-opacity": "0.7"},
    "poly": {"fill": "#d9453b", "stroke": "#a3302a", "fill-opacity": "0.6"},
    "licon1": {"fill": "#3a2a1a", "stroke": "none"},
    "li1": {"fill": "#8b64c8", "stroke": "#5e3f94", "fill-opacity": "0.45"},
    "mcon": {"fill": "#1f3f7a", "stroke": "none"},
    "met1": {"fill": "#3d7ad6", "stroke": "#28569e", "fill-opacity": "0.35"},
    "via": {"fill": "#7a1f5c", "stroke": "none"},
    "met2": {"fill": "#e07ab8", "stroke": "#a84d86", "fill-opacity": "0.35"},
}
DRAWN = {name: LAYERS[(name, "drawing")] for name in COLOURS}
TEXT = {"fill": "#000000", "stroke": "none", "font-family": "sans-serif", "font-size": "8px"}

# gdstk names every shape by its address in memory, which changes from run to run, so the names are dropped
ADDRESS = re.compile(r' id="0x[0-9a-fA-F]+"')


class DatasheetError(RuntimeError):
    pass


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    return path.read_text()


def number(value, digits, where):
    if value is None or isinstance(value, bool) or not math.isfinite(value):
        raise DatasheetError(f"{where} gives {value!r}, not a number")
    return f"{value:.{digits}f}"


def markdown_rows(text, first, where):
    found = table_rows(text, first)
    if found is None:
        raise DatasheetError(f"{where} has no table headed {first}")
    return found


# sources

@dataclass
class Sources:
    lib: Path = ROOT / "lib"
    lef: Path = ROOT / "lef"
    gds: Path = ROOT / "build" / "gds"
    charz: Path = ROOT / "build" / "charz"
    spec_values: Path = ROOT / "reports" / "spec_values.csv"
    limits: Path = ROOT / "signoff" / "plaq.limits.toml"
    phase_energy: Path = ROOT / "reports" / "phase_energy.md"
    balance: Path = ROOT / "reports" / "balance.md"
    pdk_root: Path = None

    def __post_init__(self):
        self._libraries, self._charz = {}, {}

    def library(self, corner):
        if corner not in self._libraries:
            path = Path(self.lib) / f"plaq_{corner}.lib"
            if not path.is_file():
                raise DatasheetError(f"{shown(path)} is missing")
            try:
                self._libraries[corner] = liberty.read(path)
            except liberty.ReadError as error:
                raise DatasheetError(str(error)) from None
        return self._libraries[corner]

    def cell(self, name, corner):
        try:
            return self.library(corner).group("cell", name)
        except liberty.ReadError as error:
            raise DatasheetError(str(error)) from None

    def characterisation(self, corner):
        if corner not in self._charz:
            path = Path(self.charz) / f"{corner}.json"
            try:
                self._charz[corner] = json.loads(read_text(path))
            except json.JSONDecodeError as error:
                raise DatasheetError(f"{shown(path)}: {error}") from None
        return self._charz[corner]

    @cached_property
    def spec(self):
        """{(row, corner): value} of the committed copy of signoff's spec values."""
        text = read_text(self.spec_values)
        lines = [line for line in text.splitlines() if not line.startswith("#")]
        reader = csv.DictReader(lines)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{shown(self.spec_values)} has no header row,where,value,unit,netlist")
        values = {}
        for row in reader:
            try:
                values[row["row"], row["where"]] = float(row["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{shown(self.spec_values)}: {row['row']} at {row['where']} is {row['value']!r}") from None
        if not values:
            raise DatasheetError(f"{shown(self.spec_values)} holds no values")
        return values

    @cached_property
    def spec_rows(self):
        """{figure: row name} of the spec rows."""
        try:
            rows = tomllib.loads(read_text(self.limits)).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{shown(self.limits)}: {error}") from None
        return {row["figure"]: row["name"] for row in rows if "figure" in row and "name" in row}

    @cached_property
    def kit_lef(self):
        root = self.pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise DatasheetError("PDK_ROOT is not set, so the kit's LEF cannot be read")
        return read_text(Path(root) / KIT_LEF)


# readers

def lef_cell(sources, name):
    path = Path(sources.lef) / f"{name}.lef"
    text = read_text(path)
    size = lef.size(text)
    if not size:
        raise DatasheetError(f"{shown(path)} has no SIZE")
    pins = {}
    for pin, body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        fields = {key: re.search(rf"^\s*{key}\s+([^;]+?)\s*;", body, re.M) for key in ("DIRECTION", "USE", "LAYER")}
        missing = [key for key, found in fields.items() if not found]
        if missing:
            raise DatasheetError(f"{shown(path)}: pin {pin} has no {', '.join(missing)}")
        pins[pin] = {key.lower(): found.group(1).lower() for key, found in fields.items()}
    return size[0], size[1], pins


def kit_size(sources, cell):
    name = f"{KIT}__{cell}"
    macro = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", sources.kit_lef, re.M | re.S)
    size = macro and lef.size(macro.group(1))
    if not size:
        raise DatasheetError(f"the kit's {KIT} LEF has no SIZE for {name}")
    return name, *size


def measured_setup(sources, name, pin, corner):
    path = Path(sources.charz) / f"{corner}.json"
    cells = sources.characterisation(corner).get("cells", {})
    for entry in cells.get(name, {}).get("constraints", []):
        if entry.get("pin") == pin and entry.get("type") == "setup_rising":
            try:
                first, second = entry["index_1"], entry["index_2"]
                row = min(range(len(first)), key=lambda n: abs(first[n] - CONSTRAINT_POINT[0]))
                column = min(range(len(second)), key=lambda n: abs(second[n] - CONSTRAINT_POINT[1]))
                value = entry["rise_constraint"][row][column]
            except (KeyError, IndexError, TypeError):
                raise DatasheetError(f"{shown(path)}: the setup of {name} {pin} is not a table") from None
            if value is None:
                raise DatasheetError(f"{shown(path)}: the setup of {name} {pin} at {CONSTRAINT_POINT} was not measured")
            return value
    raise DatasheetError(f"{shown(path)} has no setup_rising of {name} {pin}")


def phase_energy(sources, name, corner, figure):
    text = read_text(sources.phase_energy)
    where = shown(sources.phase_energy)
    heading = f"## {name}"
    if heading not in text.splitlines():
        raise DatasheetError(f"{where} has no section {name}")
    section = text.split(heading + "\n", 1)[1].split("\n## ", 1)[0]
    header, rows = markdown_rows(section, "corner", f"{where} section {name}")
    if figure not in header:
        raise DatasheetError(f"{where} section {name} has no column {figure}")
    for row in rows:
        if row[0] == corner:
            try:
                return float(row[header.index(figure)])
            except (IndexError, ValueError):
                raise DatasheetError(f"{where} section {name}: {figure} at {corner} is not a number") from None
    raise DatasheetError(f"{where} section {name} has no row for {corner}")


def balance(sources, name):
    """(pair, true, false, imbalance, within the limit) of plaq-balance's table."""
    where = shown(sources.balance)
    header, rows = markdown_rows(read_text(sources.balance), "cell | pair", where)
    if len(header) != 10 or header[8] != "imbalance (%)":
        raise DatasheetError(f"{where}: the table of plaq-balance has other columns than expected")
    found = []
    for row in rows:
        if len(row) != 10:
            raise DatasheetError(f"{where}: cannot read the row {' | '.join(row)}")
        if row[0] == name:
            try:
                figures = [float(row[column]) for column in (4, 7, 8)]
            except ValueError:
                raise DatasheetError(f"{where}: cannot read the row of {name} {row[1]}") from None
            found.append((row[1], *figures, row[9]))
    if not found:
        raise DatasheetError(f"{where} has no pair of {name}")
    return found


def spec_value(sources, name, figure, corner):
    bench = f"{BENCHES[name]}.{figure}"
    row = sources.spec_rows.get(bench)
    if row is None:
        raise DatasheetError(f"{shown(sources.limits)} has no spec row on {bench}")
    value = sources.spec.get((row, corner))
    if value is None:
        raise DatasheetError(f"{shown(sources.spec_values)} has no value of {row} at {corner}")
    return row, value


# layout

def layout(sources, name):
    path = Path(sources.gds) / f"{name}.gds"
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    top = gdstk.read_gds(str(path)).top_level()
    if len(top) != 1 or top[0].name != name:
        raise DatasheetError(f"{shown(path)} does not hold {name} as its one top cell")
    return top[0]


def svg(source, name, gds):
    rank = {key: index for index, key in enumerate(DRAWN.values())}
    shapes = sorted(
        (polygon for polygon in source.get_polygons() if (polygon.layer, polygon.datatype) in rank),
        key=lambda polygon: (rank[polygon.layer, polygon.datatype], polygon.points.round(3).tolist()),
    )
    picture = gdstk.Cell(name)
    picture.add(*(gdstk.Polygon(shape.points, shape.layer, shape.datatype) for shape in shapes))
    outline = [polygon for polygon in source.get_polygons() if (polygon.layer, polygon.datatype) == OUTLINE]
    picture.add(*(gdstk.Polygon(polygon.points, *OUTLINE) for polygon in outline))
    pins = sorted((label for label in source.labels if (label.layer, label.texttype) in PIN_TEXTS),
                  key=lambda label: (label.text, tuple(label.origin)))
    picture.add(*(gdstk.Label(label.text, label.origin, layer=label.layer, texttype=label.texttype) for label in pins))

    # key of the layers, to the right of the cell
    _, (right, top) = source.bounding_box()
    x = right + 2 * KEY_SQUARE
    for index, (layer, key) in enumerate(DRAWN.items()):
        y = top - index * KEY_PITCH
        picture.add(gdstk.rectangle((x, y - KEY_SQUARE), (x + KEY_SQUARE, y), *key))
        picture.add(gdstk.Label(layer, (x + 1.5 * KEY_SQUARE, y - KEY_SQUARE / 2), "w", layer=KEY_TEXT[0], texttype=KEY_TEXT[1]))
    # room for the key's words, which gdstk leaves out of the bounding box
    picture.add(gdstk.rectangle((x, top), (x + 6 * KEY_SQUARE, top - KEY_SQUARE), 255, 1))

    styles = {key: dict(COLOURS[layer]) for layer, key in DRAWN.items()}
    styles[OUTLINE] = {"fill": "none", "stroke": "#000000"}
    styles[(255, 1)] = {"fill": "none", "stroke": "none"}
    labels = {key: dict(TEXT) for key in (*PIN_TEXTS, KEY_TEXT)}
    with tempfile.TemporaryDirectory() as folder:
        target = Path(folder) / f"{name}.svg"
        picture.write_svg(str(target), scaling=SCALE, shape_style=styles, label_style=labels, background="#ffffff", pad=10)
        text = target.read_text()
    text = ADDRESS.sub("", text)
    declaration, _, rest = text.partition("\n")
    return f"{declaration}\n<!-- {name}: written by {COMMAND} from {gds} -->\n{rest}"


def wells(source, name, gds):
    nwell = [polygon for polygon in source.get_polygons() if (polygon.layer, polygon.datatype) == LAYERS[("nwell", "drawing")]]
    if not nwell:
        raise DatasheetError(f"{gds} has no nwell")
    bottom = min(polygon.bounding_box()[0][1] for polygon in nwell) / 1000
    top = max(polygon.bounding_box()[1][1] for polygon in nwell) / 1000
    taps = [polygon for polygon in source.get_polygons() if (polygon.layer, polygon.datatype) == LAYERS[("tap", "drawing")]]
    inside = [any(gdstk.inside([tuple(tap.points.mean(axis=0))], well)[0] for well in nwell) for tap in taps]
    span = f"The nwell spans y = {bottom:.2f} to {top:.2f} um"
    if not taps:
        return f"{span} and the substrate lies below it. The cell holds no tap, so a plaq_tap in the row must tie both within the latch-up reach."
    if sum(inside) != 1 or len(taps) != 2:
        raise DatasheetError(f"{gds} holds {len(taps)} taps, {sum(inside)} of them in the nwell, not one N-tap and one P-tap")
    return f"{span} and holds the N-tap on VPWR, and the P-tap on VGND lies in the substrate below it."


# page sections

def function_section(name):
    cell = DESCRIPTIONS[name]
    if name in STAGES:
        true, false = cell.outputs
        text = (f"{name} is the bitline stage of a ROM column, a 2N-2N2P latch on its power clock PC with no pull-down tree, "
                f"whose bitlines {true} and {false} are bidirectional. While PC rises, a bit cell pulls one bitline low and the "
                "stage latches the other high. It holds both while PC is high and leaves them three-state while PC is low.")
        rows = [[f"{false} low", 1, 0], [f"{true} low", 0, 1]]
        return ["## Function", text, "", *table(["pulled by the bit cell", true, false], rows)]
    if name in SLICES:
        false = [f"{pair}_N" for pair in cell.pairs] + [cell.outputs[1]]
        text = (f"{name} is a dual-rail 2N-2N2P slice. It latches Y = {cell.function} and its complement at the rise of "
                f"its power clock PC, holds them while PC is high and leaves Y and Y_N three-state while PC is low. "
                f"The false rails ({', '.join(false)}) carry the complements, and a pair at 00 carries no datum.")
        rows = [[*datum, cell.output(datum), 1 - cell.output(datum)] for datum in cell.data]
        return ["## Function", text, "", *table([*cell.pairs, *cell.outputs], rows)]
    if name in BITS:
        text = (f"{name} is a ROM bit. While WL is high it pulls {cell.driven} low, and {cell.undriven} is never "
                "driven, because the gate of its device is on VGND. Both bitlines are three-state while WL is low.")
        rows = [[0, "Z", "Z"], [1, *("0" if bitline == cell.driven else "Z" for bitline in cell.bitlines)]]
        return ["## Function", text, "", *table([cell.word_line, *cell.bitlines], rows)]
    text = {
        "CORE WELLTAP": f"{name} is the well tap. It ties the nwell to VPWR and the substrate to VGND and has no logic function.",
        "CORE SPACER": f"{name} is a fill. It carries the rails, the nwell and the implants across a gap in a row and has no logic function.",
        "ENDCAP PRE": f"{name} is the row end. It ties the nwell to VPWR and the substrate to VGND at either end of a row, "
                      "keeps every shape inside its side edges and has no logic function.",
    }[cell.lef_class]
    return ["## Function", text]


def ports_section(name, pins, lef):
    cell = DESCRIPTIONS[name]
    if name in STAGES:
        groups = [(cell.outputs, "bitline pair, pulled low by a bit cell while PC is low, three-state while PC is low"),
                  (("PC",), "power clock")]
    elif name in SLICES:
        pairs = " and ".join(cell.pairs)
        groups = [(cell.inputs, f"data pair{'s' if len(cell.pairs) > 1 else ''} {pairs}"), (("PC",), "power clock"),
                  (cell.outputs, "output pair, three-state while PC is low")]
    elif name in BITS:
        groups = [((cell.word_line,), "word line"), (cell.bitlines, "bitline pair")]
    else:
        groups = []
    groups += [(("VGND", "VPWR"), "ground and supply rails"), (("VPB", "VNB"), "nwell and substrate")]
    groups = [(ports, meaning) for ports, meaning in groups if set(ports) <= set(cell.ports)]

    listed = [port for ports, _ in groups for port in ports]
    if sorted(listed) != sorted(cell.ports):
        raise DatasheetError(f"{name}: the ports {', '.join(cell.ports)} are not those of the datasheet's groups")
    rows = []
    for ports, meaning in groups:
        missing = [port for port in ports if port not in pins]
        if missing:
            raise DatasheetError(f"{lef} has no pin {', '.join(missing)}")
        values = [", ".join(dict.fromkeys(pins[port][key] for port in ports)) for key in ("direction", "use", "layer")]
        rows.append([", ".join(ports), *values, meaning])
    return ["## Ports", *table([f"port ({lef})", "direction", "use", "layer", "meaning"], rows)]


def layout_section(name, gds, wells_text):
    return ["## Layout", f"![{name}]({name}.svg)", f"Drawn from {gds}, with a key of the layer colours. {wells_text}"]


def four_phase_section(name):
    if name in STAGES:
        rows = [
            ["a bit cell pulls one bitline low", "while PC is low, and by the setup before the PC midpoint at the latest"],
            ["the bit cell releases it", "while PC is high, no earlier than the hold of the release after the PC midpoint"],
            ["a bit cell pulls the other bitline", "never while PC is high, because the latch would flip, so the hold of a "
                                                  "falling bitline covers the high time"],
        ]
        return ["## Four-phase timing", *table(["each bitline", "relative to PC"], rows)]
    rows = [
        ["rises from 00 to its datum", "while PC is low, and by the setup before the PC midpoint at the latest"],
        ["returns to 00", "while PC is high, no earlier than the hold of falling data after the PC midpoint, and never "
                          "before PC reaches 90% of its swing, where the latch would resolve with no tree conducting"],
        ["takes the opposite datum", "never while PC is high, because the outputs would flip, so the hold of rising data covers the high time"],
    ]
    return ["## Four-phase timing", *table(["each input pair", "relative to PC"], rows)]


def slash(values, digits, where):
    return " / ".join(number(value, digits, where) for value in values)


def largest(values, digits, where):
    """The largest of {pin: value}, naming the pin when the pins differ."""
    pin = max(values, key=values.get)
    text = number(values[pin], digits, where)
    return text if len(set(values.values())) == 1 else f"{text} ({pin})"


def corner_section(sources, name):
    lib = shown(Path(sources.lib) / "plaq_CORNER.lib")
    at_delay = f"{DELAY_POINT[0]:g} ns and {DELAY_POINT[1] * 1000:g} fF"
    at_constraint = f"{CONSTRAINT_POINT[0]:g} ns on PC and {CONSTRAINT_POINT[1]:g} ns"
    header = ["figure"]
    columns = []
    for corner in CORNERS:
        library = sources.library(corner)
        try:
            header.append(f"{corner} ({library.number('nom_voltage'):g} V, {library.number('nom_temperature'):g} C)")
        except liberty.ReadError as error:
            raise DatasheetError(str(error)) from None
        columns.append(corner_figures(sources, name, corner, lib))
    rows = [[label, *(column[index][1] for column in columns), columns[0][index][2]] for index, (label, _, _) in enumerate(columns[0])]
    lead = f"Delays and transitions are the Liberty entries at {at_delay} on WL, which the Verilog specify block takes."
    if name in SLICES:
        lead = (f"Delays and transitions are the Liberty entries at {at_delay} on PC, which the Verilog specify block "
                f"takes, and setup and hold those at {at_constraint} on the data. The measured setup comes from "
                f"{shown(Path(sources.charz) / 'CORNER.json')}, because the Liberty file publishes the larger of it and zero.")
    return ["## Characteristics", lead, "", *table([*header, "read from"], rows)]


def corner_figures(sources, name, corner, lib):
    cell = DESCRIPTIONS[name]
    group = sources.cell(name, corner)
    where = f"{shown(Path(sources.lib) / f'plaq_{corner}.lib')}: {name}"

    def capacitance(pins):
        return [group.group("pin", pin).number("capacitance") * 1000 for pin in pins]

    try:
        if name in BITS:
            enable = group.group("pin", cell.driven).timing("three_state_enable")
            return [
                (f"Z to 0 delay, WL to {cell.driven} (ns)", number(enable.table("cell_fall").nearest(*DELAY_POINT), 3, where), lib),
                (f"fall transition, {cell.driven} (ns)", number(enable.table("fall_transition").nearest(*DELAY_POINT), 3, where), lib),
                ("capacitance, WL (fF)", slash(capacitance(["WL"]), 3, where), lib),
                (f"capacitance, {' / '.join(cell.bitlines)} (fF)", slash(capacitance(cell.bitlines), 3, where), lib),
            ]

        if name in STAGES:
            return stage_figures(sources, name, corner, lib, group, where)
        enables = [group.group("pin", pin).timing("three_state_enable") for pin in cell.outputs]
        outputs = " / ".join(cell.outputs)

        def delays(kind):
            return slash([enable.table(kind).nearest(*DELAY_POINT) for enable in enables], 3, where)

        def constraint(kind, table_kind):
            return {pin: group.group("pin", pin).timing(kind).table(table_kind).nearest(*CONSTRAINT_POINT) for pin in cell.inputs}

        measured = {pin: measured_setup(sources, name, pin, corner) for pin in cell.inputs}
        pairs = ", ".join(f"{pair} / {pair}_N" for pair in cell.pairs)
        inputs = ", ".join(slash(capacitance([pair, f"{pair}_N"]), 3, where) for pair in cell.pairs)
        energy = {kind: phase_energy(sources, name, corner, f"energy_{kind}_fj") for kind in ("toggle", "repeat")}
        for kind, value in energy.items():
            if value <= 0:
                raise DatasheetError(f"{shown(sources.phase_energy)} gives {name} a {kind} energy of {value} fJ at {corner}")
        residual_row, residual = spec_value(sources, name, "residual_max", corner)
        high_row, high = spec_value(sources, name, "high_min", corner)
        low_row, low = spec_value(sources, name, "low_max", corner)
        energies = shown(sources.phase_energy)
        values = shown(sources.spec_values)
        charz = shown(Path(sources.charz) / "CORNER.json")
        return [
            (f"Z to 1 delay, PC to {outputs} (ns)", delays("cell_rise"), lib),
            (f"Z to 0 delay, PC to {outputs} (ns)", delays("cell_fall"), lib),
            (f"rise transition, {outputs} (ns)", delays("rise_transition"), lib),
            (f"fall transition, {outputs} (ns)", delays("fall_transition"), lib),
            ("setup, measured (ns)", largest(measured, 2, where), charz),
            ("setup, published (ns)", largest(constraint("setup_rising", "rise_constraint"), 3, where), lib),
            ("hold, falling data (ns)", largest(constraint("hold_rising", "fall_constraint"), 3, where), lib),
            ("hold, rising data (ns)", largest(constraint("hold_rising", "rise_constraint"), 3, where), lib),
            (f"capacitance, {pairs} (fF)", inputs, lib),
            ("capacitance, PC (fF)", slash(capacitance(["PC"]), 3, where), lib),
            (f"capacitance, {outputs} (fF)", slash(capacitance(cell.outputs), 3, where), lib),
            ("energy a cycle, toggle (fJ)", number(energy["toggle"], 3, energies), f"{energies}, energy_toggle_fj"),
            ("energy a cycle, repeat (fJ)", number(energy["repeat"], 3, energies), f"{energies}, energy_repeat_fj"),
            ("residual of the old high rail (of vdd)", number(residual, 3, values), f"{values}, {residual_row}"),
            ("high / low rail in hold (of vdd)", f"{number(high, 5, values)} / {number(low, 5, values)}",
             f"{values}, {high_row} and {low_row}"),
        ]
    except liberty.ReadError as error:
        raise DatasheetError(str(error)) from None


def stage_figures(sources, name, corner, lib, group, where):
    """A bitline stage's figures: its datum is a bitline pulled low, so setup and the release hold are fall and rise tables."""
    cell = STAGES[name]
    outputs = " / ".join(cell.outputs)
    enables = [group.group("pin", pin).timing("three_state_enable") for pin in cell.outputs]

    def delays(kind):
        return slash([enable.table(kind).nearest(*DELAY_POINT) for enable in enables], 3, where)

    def constraint(kind, table_kind):
        return {pin: group.group("pin", pin).timing(kind).table(table_kind).nearest(*CONSTRAINT_POINT) for pin in cell.outputs}

    measured = {pin: measured_setup(sources, name, cell.pulling(pin), corner) for pin in cell.outputs}
    energy = {kind: phase_energy(sources, name, corner, f"energy_{kind}_fj") for kind in ("toggle", "repeat")}
    for kind, value in energy.items():
        if value <= 0:
            raise DatasheetError(f"{shown(sources.phase_energy)} gives {name} a {kind} energy of {value} fJ at {corner}")
    residual_row, residual = spec_value(sources, name, "residual_max", corner)
    high_row, high = spec_value(sources, name, "high_min", corner)
    low_row, low = spec_value(sources, name, "low_max", corner)
    energies, values = shown(sources.phase_energy), shown(sources.spec_values)
    capacitance = [group.group("pin", pin).number("capacitance") * 1000 for pin in (*cell.outputs, "PC")]
    return [
        (f"Z to 1 delay, PC to {outputs} (ns)", delays("cell_rise"), lib),
        (f"Z to 0 delay, PC to {outputs} (ns)", delays("cell_fall"), lib),
        (f"rise transition, {outputs} (ns)", delays("rise_transition"), lib),
        (f"fall transition, {outputs} (ns)", delays("fall_transition"), lib),
        ("setup of a pull-down, measured (ns)", largest(measured, 2, where), shown(Path(sources.charz) / "CORNER.json")),
        ("setup of a pull-down, published (ns)", largest(constraint("setup_rising", "fall_constraint"), 3, where), lib),
        ("hold, release of the pull-down (ns)", largest(constraint("hold_rising", "rise_constraint"), 3, where), lib),
        ("hold, no new pull-down (ns)", largest(constraint("hold_rising", "fall_constraint"), 3, where), lib),
        (f"capacitance, {outputs}, driver off (fF)", slash(capacitance[:2], 3, where), lib),
        ("capacitance, PC (fF)", slash(capacitance[2:], 3, where), lib),
        ("energy a cycle, toggle (fJ)", number(energy["toggle"], 3, energies), f"{energies}, energy_toggle_fj"),
        ("energy a cycle, repeat (fJ)", number(energy["repeat"], 3, energies), f"{energies}, energy_repeat_fj"),
        ("residual of the old high bitline (of vdd)", number(residual, 3, values), f"{values}, {residual_row}"),
        ("high / low bitline in hold (of vdd)", f"{number(high, 5, values)} / {number(low, 5, values)}",
         f"{values}, {high_row} and {low_row}"),
    ]


def area_section(sources, name, width, height, lef):
    area = width * height
    size = f"{width:.3f} by {height:.3f}"
    if name not in KIT_CELLS:
        return [*table(["cell", "size (um)", "area (um²)", "read from"], [[name, size, f"{area:.3f}", lef]]),
                "", f"{KIT} has no cell to set beside it."]

    kit = [kit_size(sources, cell) for cell in KIT_CELLS[name]]
    kit_area = sum(kit_width * kit_height for _, kit_width, kit_height in kit)
    kit_heights = {kit_height for _, _, kit_height in kit}
    kit_size_text = " + ".join(f"{kit_width:.3f}" for _, kit_width, _ in kit)
    if len(kit_heights) == 1:
        kit_size_text += f" by {kit[0][2]:.3f}"
    rows = [[name, size, f"{area:.3f}", f"{area / kit_area:.2f}", lef],
            [" + ".join(cell for cell, _, _ in kit), kit_size_text, f"{kit_area:.3f}", "1.00", f"the kit's {KIT} LEF"]]
    return table(["cell", "size (um)", "area (um²)", "ratio", "read from"], rows)


def balance_section(sources, name):
    where = shown(sources.balance)
    rows = [[pair, f"{true:.2f}", f"{false:.2f}", f"{imbalance:.3f}", within] for pair, true, false, imbalance, within in balance(sources, name)]
    return table([f"pair ({where})", "true (aF)", "false (aF)", "imbalance (%)", "within the limit"], rows)


# pages

def page(sources, name):
    """The Markdown page and the SVG picture of one cell."""
    if name not in DESCRIPTIONS:
        raise DatasheetError(f"{name} is not a cell of the library")
    lef = shown(Path(sources.lef) / f"{name}.lef")
    gds = shown(Path(sources.gds) / f"{name}.gds")
    width, height, pins = lef_cell(sources, name)
    source = layout(sources, name)

    sections = [function_section(name), ports_section(name, pins, lef), layout_section(name, gds, wells(source, name, gds))]
    if name in SLICES:
        sections.append(four_phase_section(name))
    if name in SLICES or name in BITS:
        sections.append(corner_section(sources, name))
    area = area_section(sources, name, width, height, lef)
    if name in SLICES or name in BITS:
        sections.append(["## Area and balance", *area, "", *balance_section(sources, name)])
    else:
        sections.append(["## Area", *area])

    lines = [f"<!-- {name}: written by {COMMAND} -->", f"# {name}"]
    for section in sections:
        lines += ["", *section]
    return "\n".join(lines) + "\n", svg(source, name, gds)


def main(argv=None, sources=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="write the datasheet and the layout picture of every cell")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "datasheets")
    parser.add_argument("cells", nargs="*", default=list(DESCRIPTIONS), help="cells (default: every cell of the library)")
    options = parser.parse_args(argv)

    # every page is made before any is written, so a missing source leaves no page behind
    try:
        sources = sources or Sources()
        pages = {name: page(sources, name) for name in options.cells}
    except DatasheetError as error:
        print(f"plaq.views.datasheet: error: {error}", file=sys.stderr)
        return 2
    for name, (markdown, picture) in pages.items():
        write(options.out / f"{name}.md", markdown)
        write(options.out / f"{name}.svg", picture)
    print(f"plaq.views.datasheet: wrote {len(pages)} datasheets into {shown(options.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
