import argparse
import re
import sys
from pathlib import Path

from plaq import rules

ROOT = Path(__file__).resolve().parent.parent


class AccessError(Exception):
    pass


def lef_sizes(folder):
    """Width and height of every macro in nm."""
    sizes = {}
    for path in sorted(Path(folder).glob("*.lef")):
        for name, width, height in re.findall(r"MACRO (\S+).*?SIZE (\S+) BY (\S+) ;", path.read_text(), re.S):
            sizes[name] = (round(float(width) * 1000), round(float(height) * 1000))
    if not sizes:
        raise AccessError(f"no macro in {folder}/*.lef")
    return sizes


def local(point, origin, orient, size, units):
    """A DEF point in the cell's own frame, in nm."""
    x, y = ((value - base) * 1000 // units for value, base in zip(point, origin))
    width, height = size
    if orient not in ("N", "S", "FN", "FS"):
        raise AccessError(f"orientation {orient} is not one of a row's")
    if orient in ("S", "FN"):
        x = width - x
    if orient in ("S", "FS"):
        y = height - y
    return x, y


def vias(text, sizes):
    """Each mcon landing of a routed net, as (net, instance, master, x, y) in the instance's own frame."""
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    components = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    nets = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, re.M | re.S)
    if not units or not components or not nets:
        raise AccessError("the DEF has no UNITS, COMPONENTS or NETS section")
    units = int(units[1])

    placed = []
    for entry in components[1].split(";"):
        if not entry.strip():
            continue
        found = re.search(r"-\s+(\S+)\s+(\S+).*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", entry, re.S)
        if not found:
            raise AccessError(f"a component cannot be read: {' '.join(entry.split())}")
        name, master, x, y, orient = found.groups()
        if master not in sizes:
            raise AccessError(f"no LEF size for {master}")
        placed.append((name, master, int(x), int(y), orient))

    landings = []
    for entry in nets[1].split(";"):
        if not entry.strip():
            continue
        net = entry.split()[1]
        for x, y in re.findall(r"NEW li1 \( (-?\d+) (-?\d+) \) L1M1\w*", entry):
            point = (int(x), int(y))
            under = [(name, master, local(point, (ox, oy), orient, sizes[master], units))
                     for name, master, ox, oy, orient in placed
                     if 0 <= (point[0] - ox) * 1000 // units <= sizes[master][0]
                     and 0 <= (point[1] - oy) * 1000 // units <= sizes[master][1]]
            under = [item for item in under if item[1] not in ("plaq_fill_1", "plaq_fill_2", "plaq_tap")]
            if len(under) != 1:
                raise AccessError(f"the mcon of {net} at {point} lies in {len(under)} slices")
            name, master, (cell_x, cell_y) = under[0]
            landings.append((net, name, master, cell_x, cell_y))
    return landings


def off_track(landings, table):
    """Landings that miss a li1 crossing with j in the pin rows."""
    first, last = table.pin_rows
    bad = []
    for net, name, master, x, y in landings:
        column = (x - table.li1_x_offset) % table.li1_x_pitch
        row, rest = divmod(y - table.li1_y_offset, table.li1_y_pitch)
        if column or rest or not first <= row <= last:
            bad.append((net, name, master, x, y))
    return bad


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge every mcon of the routed block against the slices' li1 track crossings.")
    parser.add_argument("def_file", type=Path)
    parser.add_argument("--lef", type=Path, default=ROOT / "build/lef")
    options = parser.parse_args(argv)
    try:
        if not options.def_file.is_file():
            raise AccessError(f"{options.def_file} is missing")
        landings = vias(options.def_file.read_text(), lef_sizes(options.lef))
        if not landings:
            raise AccessError("the block has no mcon on a slice pin")
        bad = off_track(landings, rules.load())
    except (AccessError, rules.RuleError) as error:
        print(f"access: error: {error}", file=sys.stderr)
        return 2
    for net, name, master, x, y in bad:
        print(f"access: {net} reaches {name} ({master}) at ({x / 1000:.3f}, {y / 1000:.3f}) um, off its li1 crossings")
    print(f"access: {len(landings) - len(bad)} of {len(landings)} mcon landings on a li1 crossing of rows "
          f"{rules.load().pin_rows[0]} to {rules.load().pin_rows[1]}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
