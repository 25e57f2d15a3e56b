import argparse
import os
import re
import subprocess
import sys
from collections import Counter, defaultdict
from pathlib import Path

import klayout.db as db

from plaq import rules
from plaq.benches import commit

import access

ROOT = Path(__file__).resolve().parent.parent
METALS = {"met1": 68, "met2": 69, "met3": 70, "met4": 71}
DRAWING, LABEL = 20, 5
FILLERS = {"plaq_fill_1", "plaq_fill_2"}


def section(text, name):
    body = re.search(rf"^{name} \d+ ;(.*?)^END {name}", text, re.M | re.S)
    return [entry.strip() for entry in (body[1] if body else "").split(";") if entry.strip()]


class ReportError(Exception):
    pass


def read_def(path):
    text = path.read_text()
    units, design = re.search(r"UNITS DISTANCE MICRONS (\d+)", text), re.search(r"^DESIGN (\S+)", text, re.M)
    if not units or not design or not re.search(r"^END DESIGN", text, re.M) or not section(text, "COMPONENTS"):
        raise ReportError(f"{path} is cut off or is not the block's DEF")
    units, design = int(units[1]), design[1]
    masters = {entry.split()[1]: entry.split()[2] for entry in section(text, "COMPONENTS")}
    rows = [tuple(map(int, row)) for row in re.findall(r"^ROW \S+ \S+ (\d+) (\d+) \S+ DO (\d+) BY 1 STEP (\d+)", text, re.M)]

    # pins of every signal net, and the routed length of each layer
    pins, lengths = {}, Counter()
    for entry in section(text, "NETS"):
        name = entry.split()[1]
        pins[name] = re.findall(r"\( (\S+) (\S+) \)", entry.partition("+")[0])
        for layer, points in re.findall(r"(?:ROUTED|NEW) (met\d|li1)((?: \( [^)]*\))+)", entry):
            previous = None
            for x, y in re.findall(r"\( (\S+) (\S+)(?: \S+)? \)", points):
                here = (previous[0] if x == "*" else int(x), previous[1] if y == "*" else int(y))
                if previous:
                    lengths[layer] += abs(here[0] - previous[0]) + abs(here[1] - previous[1])
                previous = here
    return design, units, masters, rows, pins, {layer: length / units for layer, length in lengths.items()}


def lef_sizes(folder):
    sizes = {}
    for path in folder.glob("plaq_*.lef"):
        for name, width, height in re.findall(r"MACRO (\S+).*?SIZE (\S+) BY (\S+) ;", path.read_text(), re.S):
            sizes[name] = float(width) * float(height)
    return sizes


def inside(shape):
    """A point on a routed shape, away from its ends."""
    if shape.is_path():
        points = list(shape.path.each_point())
        return points[0] if len(points) < 2 else db.Point((points[0].x + points[1].x) // 2, (points[0].y + points[1].y) // 2)
    return shape.bbox().center() if shape.is_box() else None


def labelled_copy(gds, design, target):
    """The block flattened, with the cells' own labels dropped and one label a routed net."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(design)
    named = {}
    for number in METALS.values():
        index = layout.find_layer(number, DRAWING)
        for shape in top.shapes(index).each() if index is not None else []:
            net, point = shape.property(1), inside(shape)
            if net and point is not None:
                named.setdefault(net, (number, point))

    # Magic would take like-named labels of two instances for one net
    for index in [*top.called_cells(), top.cell_index()]:
        for layer in layout.layer_indexes():
            layout.cell(index).shapes(layer).clear(db.Shapes.STexts)
    top.flatten(True)
    for net, (number, point) in named.items():
        top.shapes(layout.layer(number, LABEL)).insert(db.Text(net, db.Trans(point)))
    top.write(str(target))
    return set(named)


def extract(gds, design, folder):
    script = folder / "extract.tcl"
    script.write_text(f"drc off\ngds read {gds.name}\nload {design}\nselect top cell\n"
                      "extract do local\nextract all\next2spice hierarchy off\next2spice cthresh 0\n"
                      f"ext2spice -o {design}.spice\nquit -noprompt\n")
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(folder / "extract.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    netlist = folder / f"{design}.spice"
    if not netlist.is_file():
        sys.exit(f"report: Magic wrote no netlist; see {folder / 'extract.log'}")

    return capacitances(netlist.read_text())


def capacitances(text):
    """Each net's capacitance to every other net and to substrate, in farads, from a SPICE netlist."""
    farads = defaultdict(float)
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        value = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([afpnum]?)[fF]?", words[3]) if len(words) >= 4 else None
        if not value:
            raise ReportError(f"line {number} is a capacitor that cannot be read: {line.strip()}")
        if words[1] == words[2]:
            continue
        scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1}[value[2]]
        for node in words[1:3]:
            farads[node] += float(value[1]) * scale
    if not farads:
        raise ReportError("the netlist holds no capacitor")
    return farads


def imbalance(first, second):
    """|C_true - C_false| over the larger of the two."""
    larger = max(first, second)
    if larger <= 0 or min(first, second) < 0:
        raise ReportError(f"capacitances {first} and {second} cannot be compared")
    return abs(first - second) / larger


def spef_capacitances(text):
    """Total capacitance of each net of a SPEF file, in farads."""
    unit = re.search(r"^\*C_UNIT ([0-9.]+) (FF|PF)", text, re.M)
    if not unit:
        raise ReportError("the SPEF file has no *C_UNIT line in FF or PF")
    scale = float(unit[1]) * {"FF": 1e-15, "PF": 1e-12}[unit[2]]
    names = dict(re.findall(r"^(\*\d+) (\S+)$", text.split("*PORTS")[0], re.M))
    totals = {}
    for key, value in re.findall(r"^\*D_NET (\S+) ([0-9.eE+-]+)", text, re.M):
        totals[names.get(key, key)] = float(value) * scale
    if not totals:
        raise ReportError("the SPEF file holds no *D_NET")
    return totals


def second_extraction(folder, odb):
    """OpenRCX's capacitance of each routed net, with the kit's RC patterns from the flow's sky130hd platform."""
    rules_file = Path(os.environ["FLOW_HOME"]) / "platforms/sky130hd/rcx_patterns.rules"
    spef = folder / "openrcx.spef"
    script = folder / "openrcx.tcl"
    script.write_text(f"read_db {odb}\ndefine_process_corner -ext_model_index 0 X\n"
                      f"extract_parasitics -ext_model_file {rules_file}\nwrite_spef {spef}\n")
    with open(folder / "openrcx.log", "w") as log:
        subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], stdout=log,
                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    return spef_capacitances(spef.read_text())


def in_cells(pins, masters, net):
    """The capacitance that each cell's own extraction gives the pins of a net, in farads."""
    total = 0.0
    for instance, pin in pins[net]:
        netlist = ROOT / "build/extracted" / f"{masters[instance]}.spice"
        if not netlist.is_file():
            raise ReportError(f"{netlist} is missing (make extract writes it)")
        total += capacitances(netlist.read_text()).get(pin, 0.0)
    return total


def main():
    parser = argparse.ArgumentParser(description="Write reports/routed_block.md from the routed block.")
    parser.add_argument("--block", type=Path, default=ROOT / "build/block")
    parser.add_argument("--output", type=Path, default=ROOT / "reports/routed_block.md")
    options = parser.parse_args()

    try:
        write(options)
    except (ReportError, access.AccessError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"report: {error}")


def write(options):
    def_path, gds, odb = (options.block / f"plaq_block.{kind}" for kind in ("def", "gds", "odb"))
    for path in (def_path, gds, odb):
        if not path.is_file():
            raise ReportError(f"{path} is missing (make block writes it)")
    design, units, masters, rows, pins, lengths = read_def(def_path)
    sizes = lef_sizes(ROOT / "build/lef")

    folder = options.block / "extract"
    folder.mkdir(parents=True, exist_ok=True)
    labelled = folder / f"{design}.gds"
    named = labelled_copy(gds, design, labelled)
    farads = extract(labelled, design, folder)

    # dual-rail pairs: each slice's outputs, and the bitline pair of the rom column
    pairs = []
    for instance, master in sorted(masters.items()):
        nets = {pin: net for net, ends in pins.items() for end, pin in ends if end == instance}
        if "Y" in nets and "Y_N" in nets:
            pairs.append((f"{instance} ({master})", nets["Y"], nets["Y_N"]))
    bitlines = {pin: net for net, ends in pins.items() for end, pin in ends if pin in ("BL", "BL_N")}
    if len(bitlines) == 2:
        pairs.append(("rom column (BL, BL_N)", bitlines["BL"], bitlines["BL_N"]))
    missing = sorted({net for _, true, false in pairs for net in (true, false) if net not in named or net not in farads})
    if missing:
        raise ReportError(f"no extracted capacitance for {', '.join(missing)}; see {folder}")

    table = rules.load()
    landings = access.vias(def_path.read_text(), access.lef_sizes(ROOT / "build/lef"))
    off = access.off_track(landings, table)
    height = table.height * units // 1000
    left = min(x for x, _, _, _ in rows)
    width = max(x + sites * step for x, _, sites, step in rows) - left
    core_area = width * height * len(rows) / units**2
    counts = Counter(masters.values())
    used = sum(sizes[master] * count for master, count in counts.items() if master not in FILLERS)
    filled = sum(sizes[master] * count for master, count in counts.items() if master in FILLERS)

    lines = [
        "# Routed block",
        "",
        f"The routed block {design} (block/{design}.v) is a four-phase dual-rail datapath.",
        "Phase 0 registers the inputs a, b, c and s, phases 1 and 2 form the full sum and carry of a, b and c, "
        "and phase 3 masks the sum with the bit that s selects from a two-word ROM column (y) and forms the carry (carry).",
        "Every slice reads slices of the phase before it, and the ROM column's wordline pair is driven on phase 1 and its bitlines are read on phase 2.",
        "block/flow.tcl places and routes it with OpenROAD, and block/merge.py merges the DEF with the cells' GDS.",
        f"These figures come from `make block` and `build/venv/bin/python block/report.py` at commit {commit()}.",
        "",
        "## Instances",
        "",
        "| cell | instances |",
        "|---|---|",
        *(f"| {master} | {count} |" for master, count in sorted(counts.items())),
        "",
        f"The core is {width / units:.2f} um wide and {len(rows)} rows ({len(rows) * height / units:.2f} um) high, {core_area:.1f} um2.",
        f"Slices, taps and row ends cover {used:.1f} um2 of it, a utilisation of {100 * used / core_area:.0f}%, and fill slices the remaining {filled:.1f} um2.",
        "",
        "## Signal wiring",
        "",
        "| layer | length (um) |",
        "|---|---|",
        *(f"| {layer} | {lengths[layer]:.1f} |" for layer in sorted(lengths)),
        f"| total | {sum(lengths.values()):.1f} |",
        "",
        "The phase band, the phase spines and the supply rails and straps are special wiring and are not counted.",
        f"block/access.py finds {len(landings) - len(off)} of the {len(landings)} mcon landings on slice pins on a li1 track crossing of rows "
        f"{table.pin_rows[0]} to {table.pin_rows[1]}.",
        "",
        "## Pair balance",
        "",
        "Magic extracted the merged GDS, flattened, with `ext2spice cthresh 0`.",
        "C is the sum of the capacitors on a net, to every other net and to substrate, so it contains the wiring inside the cells "
        "and no device junction or gate capacitance.",
        "The router does not match the two nets of a pair (open item plan:review:19).",
        "",
        "| driver | Y net | Y_N net | C of Y (fF) | C of Y_N (fF) | imbalance |",
        "|---|---|---|---|---|---|",
    ]
    for driver, true, false in pairs:
        first, second = farads[true] * 1e15, farads[false] * 1e15
        lines.append(f"| {driver} | {true} | {false} | {first:.2f} | {second:.2f} | {100 * imbalance(first, second):.1f}% |")

    # the routed part of the first pair, from Magic less the cells' own wiring, against OpenRCX
    rcx = second_extraction(folder, odb)
    lines += [
        "",
        "## Second extraction",
        "",
        "OpenRCX (`extract_parasitics` with the RC patterns of the flow's sky130hd platform) extracts the routed wires alone.",
        "For the first pair, Magic's figure less the capacitance that each cell's own extraction (build/extracted) gives the pins of the net is set beside it.",
        "OpenRCX sees no shape inside the cells, so the coupling of a route to the cells' own wiring under it is in Magic's figure alone, and the two are expected to differ by tens of percent but not by a factor of 2.",
        "",
        "| net | Magic (fF) | in the cells (fF) | Magic, routed part (fF) | OpenRCX (fF) | ratio |",
        "|---|---|---|---|---|---|",
    ]
    for net in pairs[0][1:]:
        if net not in rcx:
            raise ReportError(f"OpenRCX gave no capacitance for {net}")
        inside_cells = in_cells(pins, masters, net)
        routed = farads[net] - inside_cells
        lines.append(f"| {net} | {farads[net] * 1e15:.2f} | {inside_cells * 1e15:.2f} | {routed * 1e15:.2f} | "
                     f"{rcx[net] * 1e15:.2f} | {routed / rcx[net]:.2f} |")
    options.output.write_text("\n".join(lines) + "\n")
    print(f"report: wrote {options.output}")


if __name__ == "__main__":
    main()
