import re

import gdstk

HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'
METALS = ("li1", "met1")


SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.M)


def size(text):
    """(width, height) in um of the first SIZE statement of a LEF text, or None."""
    found = SIZE.search(text)
    return (float(found[1]), float(found[2])) if found else None


def um(value):
    return f"{value / 1000:.3f}"


def site(rules):
    return (HEADER + f"SITE {rules.site_name}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n"
            f"  SIZE {um(rules.site_width)} BY {um(rules.height)} ;\nEND {rules.site_name}\n\nEND LIBRARY\n")


def _rect(box):
    return f"RECT {' '.join(um(value) for value in box)} ;"


def _shape(polygon):
    points = [(round(x), round(y)) for x, y in polygon.points]
    xs, ys = sorted({x for x, _ in points}), sorted({y for _, y in points})
    if len(points) == 4 and len(xs) == 2 and len(ys) == 2:
        return _rect((xs[0], ys[0], xs[1], ys[1]))
    return "POLYGON " + " ".join(f"{um(x)} {um(y)}" for x, y in points) + " ;"


def macro(cell, kind="CORE"):
    """The abstract of a built slice: pins in port order, every other li1 and met1 shape as OBS."""
    r = cell.rules
    lines = [HEADER, f"MACRO {cell.name}", f"  CLASS {kind} ;", f"  FOREIGN {cell.name} ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {um(cell.width)} BY {um(cell.height)} ;",
             "  SYMMETRY X Y ;", f"  SITE {r.site_name} ;"]
    for name in cell.ports:
        pin = cell.pins[name]
        lines.append(f"  PIN {name}")
        if pin.direction == "INPUT" and name in cell.gate_area:
            lines.append(f"    ANTENNAGATEAREA {cell.gate_area[name] / 1e6:.4f} ;")
        lines += [f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;", "    PORT", f"      LAYER {pin.layer} ;"]
        lines += [f"        {_rect(box)}" for box in sorted(pin.boxes)]
        lines += ["    END", f"  END {name}"]

    shapes = cell.shapes()
    obstructions = []
    for metal in METALS:
        drawn = [gdstk.rectangle(box[:2], box[2:4]) for box in shapes.get((metal, "drawing"), [])]
        pins = [gdstk.rectangle(box[:2], box[2:]) for pin in cell.pins.values() if pin.layer == metal for box in pin.boxes]
        left = gdstk.boolean(drawn, pins, "not") if drawn else []
        if left:
            ordered = sorted(left, key=lambda polygon: tuple(polygon.bounding_box()[0]))
            obstructions += [f"    LAYER {metal} ;"] + [f"      {_shape(polygon)}" for polygon in ordered]
    if obstructions:
        lines += ["  OBS", *obstructions, "  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
