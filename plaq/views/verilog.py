import argparse
import re
import sys
from pathlib import Path

from ..cells import BITS, MODELLED, SLICES

ROOT = Path(__file__).resolve().parent.parent.parent

# the grid point that a specify delay takes: the PC ramp of the four-phase clock at T = 40 ns
# (10 ns from 0 to the supply, 6 ns from 20% to 80%) and a load of 10 fF; a constraint takes the
# constraint grid's middle point
DELAY_POINT = (6.0, 0.01)
CONSTRAINT_POINT = (2.0, 1.0)


class VerilogError(Exception):
    pass


def blocks(text, keyword):
    """(argument, body) of each top-level `keyword (argument) { body }` in text."""
    found = []
    for match in re.finditer(rf"\b{keyword}\s*\(([^)]*)\)\s*{{", text):
        depth, at = 1, match.end()
        while depth and at < len(text):
            depth += {"{": 1, "}": -1}.get(text[at], 0)
            at += 1
        if depth:
            raise VerilogError(f"{keyword} ({match[1]}) is not closed")
        found.append((match[1].strip().strip('"'), text[match.end():at - 1]))
    return found


def value_at(body, kind, point):
    """The entry of table `kind` nearest to point, by its own indices."""
    found = blocks(body, kind)
    if len(found) != 1:
        raise VerilogError(f"expected one {kind} table, found {len(found)}")
    text = found[0][1]
    axes = [[float(value) for value in re.search(rf'index_{n}\s*\(\s*"([^"]*)"', text)[1].split(",")] for n in (1, 2)]
    rows = [[float(value) for value in line.split(",")] for line in re.findall(r'"([^"]*)"', text.split("values", 1)[1])]
    if len(rows) != len(axes[0]) or any(len(line) != len(axes[1]) for line in rows):
        raise VerilogError(f"{kind} table is not {len(axes[0])} by {len(axes[1])}")
    first = min(range(len(axes[0])), key=lambda n: abs(axes[0][n] - point[0]))
    second = min(range(len(axes[1])), key=lambda n: abs(axes[1][n] - point[1]))
    return rows[first][second]


def timings(cell_body, pin):
    pins = dict(blocks(cell_body, "pin"))
    if pin not in pins:
        raise VerilogError(f"no pin {pin}")
    found = {}
    for _, body in blocks(pins[pin], "timing"):
        kind = re.search(r"timing_type\s*:\s*(\w+)", body)
        if not kind:
            raise VerilogError(f"a timing group of {pin} has no timing_type")
        found[kind[1]] = body
    return found


def ns(value):
    return f"{max(value, 0.0):.3f}"


def slice_module(name, cell_body):
    model = SLICES[name]
    lines = [f"module {name} ({', '.join(model.ports)});", f"  input {', '.join(model.inputs)}, PC;", "  output Y, Y_N;",
             "  inout VGND, VPWR, VPB, VNB;", "", "  reg held;", "", "  always @(posedge PC)", f"    held = {model.function};",
             "", "  bufif1 (Y, held, PC);", "  notif1 (Y_N, held, PC);", "", "  specify"]
    for pin in ("Y", "Y_N"):
        arcs = timings(cell_body, pin)
        if "three_state_enable" not in arcs or "three_state_disable" not in arcs:
            raise VerilogError(f"{name} {pin} lacks an enable or disable arc")
        rise = value_at(arcs["three_state_enable"], "cell_rise", DELAY_POINT)
        fall = value_at(arcs["three_state_enable"], "cell_fall", DELAY_POINT)
        release = value_at(arcs["three_state_disable"], "cell_fall", DELAY_POINT)
        # (01, 10, 0z, z1, 1z, z0); a negative release is written as 0
        lines.append(f"    (PC => {pin}) = ({ns(rise)}, {ns(fall)}, {ns(release)}, {ns(rise)}, {ns(release)}, {ns(fall)});")
    for pin in model.inputs:
        arcs = timings(cell_body, pin)
        if "setup_rising" not in arcs or "hold_rising" not in arcs:
            raise VerilogError(f"{name} {pin} lacks a setup or hold")
        setup, hold = arcs["setup_rising"], arcs["hold_rising"]
        lines.append(f"    $setup(posedge {pin}, posedge PC, {ns(value_at(setup, 'rise_constraint', CONSTRAINT_POINT))});")
        if blocks(setup, "fall_constraint"):
            lines.append(f"    $setup(negedge {pin}, posedge PC, {ns(value_at(setup, 'fall_constraint', CONSTRAINT_POINT))});")
        lines += [f"    $hold(posedge PC, posedge {pin}, {ns(value_at(hold, 'rise_constraint', CONSTRAINT_POINT))});",
                  f"    $hold(posedge PC, negedge {pin}, {ns(value_at(hold, 'fall_constraint', CONSTRAINT_POINT))});"]
    return lines + ["  endspecify", "endmodule"]


def bit_module(name, cell_body):
    driven = BITS[name].driven
    idle = "BL_N" if driven == "BL" else "BL"
    arcs = timings(cell_body, driven)
    if "three_state_enable" not in arcs or "three_state_disable" not in arcs:
        raise VerilogError(f"{name} {driven} lacks an enable or disable arc")
    fall = value_at(arcs["three_state_enable"], "cell_fall", DELAY_POINT)
    release = value_at(arcs["three_state_disable"], "cell_rise", DELAY_POINT)
    return [f"module {name} (BL, BL_N, WL, VGND, VPWR, VPB, VNB);", "  input WL;", "  output BL, BL_N;",
            "  inout VGND, VPWR, VPB, VNB;", "", f"  bufif1 ({driven}, 1'b0, WL);", f"  assign {idle} = 1'bz;", "", "  specify",
            f"    (WL => {driven}) = (0.000, {ns(fall)}, {ns(release)}, 0.000, {ns(release)}, {ns(fall)});",
            "  endspecify", "endmodule"]


def module(name, library_text, source):
    cells = dict(blocks(library_text, "cell"))
    if name not in cells:
        raise VerilogError(f"{source} has no cell {name}")
    try:
        body = slice_module(name, cells[name]) if name in SLICES else bit_module(name, cells[name])
    except (VerilogError, TypeError, ValueError) as error:
        raise VerilogError(f"{source}: {name}: {error}") from None
    return "\n".join([f"// {name}: written by plaq.views.verilog from {source}", "`timescale 1ns/1ps", "", *body, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plaq-verilog", description="write the Verilog models from the tt Liberty file")
    parser.add_argument("--lib", type=Path, default=ROOT / "build/lib/plaq_tt.lib")
    parser.add_argument("--out", type=Path, default=ROOT / "build/verilog")
    options = parser.parse_args(argv)
    try:
        text = options.lib.read_text()
    except OSError as error:
        print(f"plaq-verilog: error: {options.lib}: {error.strerror}", file=sys.stderr)
        return 2
    source = options.lib.name
    try:
        modules = {name: module(name, text, source) for name in MODELLED}
    except VerilogError as error:
        print(f"plaq-verilog: error: {error}", file=sys.stderr)
        return 2
    options.out.mkdir(parents=True, exist_ok=True)
    for name, body in modules.items():
        (options.out / f"{name}.v").write_text(body)
    print(f"plaq-verilog: wrote {len(modules)} models into {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
