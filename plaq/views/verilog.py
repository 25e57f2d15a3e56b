import argparse
import sys
from pathlib import Path

from .. import liberty
from ..rom import SBOX as ROM_TABLE
from . import rom
from ..cells import BITS, MODELLED, SLICES, STAGES

ROOT = Path(__file__).resolve().parent.parent.parent

# the grid point that a specify delay takes: the PC ramp of the four-phase clock at T = 40 ns
# (10 ns from 0 to the supply, 6 ns from 20% to 80%) and a load of 10 fF; a constraint takes the
# constraint grid's middle point
DELAY_POINT = (6.0, 0.01)
CONSTRAINT_POINT = (2.0, 1.0)


class VerilogError(Exception):
    pass


def pin_arcs(cell, pin):
    """{timing_type: timing group} of a pin."""
    return {timing.value("timing_type"): timing for timing in cell.group("pin", pin).timings()}


def value_at(timing, kind, point):
    return timing.table(kind).nearest(*point)


def ns(value):
    return f"{max(value, 0.0):.3f}"


def slice_module(name, cell):
    model = SLICES[name]
    lines = [f"module {name} ({', '.join(model.ports)});", f"  input {', '.join(model.inputs)}, PC;", "  output Y, Y_N;",
             "  inout VGND, VPWR, VPB, VNB;", "", "  reg held;", "", "  always @(posedge PC)", f"    held = {model.function};",
             "", "  bufif1 (Y, held, PC);", "  notif1 (Y_N, held, PC);", "", "  specify"]
    for pin in ("Y", "Y_N"):
        arcs = pin_arcs(cell, pin)
        if "three_state_enable" not in arcs or "three_state_disable" not in arcs:
            raise VerilogError(f"{name} {pin} lacks an enable or disable arc")
        rise = value_at(arcs["three_state_enable"], "cell_rise", DELAY_POINT)
        fall = value_at(arcs["three_state_enable"], "cell_fall", DELAY_POINT)
        release = value_at(arcs["three_state_disable"], "cell_fall", DELAY_POINT)
        # (01, 10, 0z, z1, 1z, z0); a negative release is written as 0
        lines.append(f"    (PC => {pin}) = ({ns(rise)}, {ns(fall)}, {ns(release)}, {ns(rise)}, {ns(release)}, {ns(fall)});")
    for pin in model.inputs:
        arcs = pin_arcs(cell, pin)
        if "setup_rising" not in arcs or "hold_rising" not in arcs:
            raise VerilogError(f"{name} {pin} lacks a setup or hold")
        setup, hold = arcs["setup_rising"], arcs["hold_rising"]
        lines.append(f"    $setup(posedge {pin}, posedge PC, {ns(value_at(setup, 'rise_constraint', CONSTRAINT_POINT))});")
        if setup.groups("fall_constraint"):
            lines.append(f"    $setup(negedge {pin}, posedge PC, {ns(value_at(setup, 'fall_constraint', CONSTRAINT_POINT))});")
        lines += [f"    $hold(posedge PC, posedge {pin}, {ns(value_at(hold, 'rise_constraint', CONSTRAINT_POINT))});",
                  f"    $hold(posedge PC, negedge {pin}, {ns(value_at(hold, 'fall_constraint', CONSTRAINT_POINT))});"]
    return lines + ["  endspecify", "endmodule"]


def stage_module(name, cell):
    stage = STAGES[name]
    true, false = stage.outputs
    lines = [f"module {name} ({', '.join(stage.ports)});", f"  inout {true}, {false};", "  input PC;",
             "  inout VGND, VPWR, VPB, VNB;", "", "  reg held, driven = 1'b0;", "",
             "  // a bit cell pulls one bitline low and leaves the other floating. The stage drives the",
             "  // bitlines only once it has sampled them, so the rise of PC never races its own drive",
             "  always @(posedge PC) begin",
             f"    held = {false} === 1'b0 ? 1'b1 : {true} === 1'b0 ? 1'b0 : 1'bx;",
             "    driven = 1'b1;", "  end", "", "  always @(negedge PC)", "    driven = 1'b0;", "",
             f"  bufif1 ({true}, held, driven);", f"  notif1 ({false}, held, driven);", "", "  specify"]
    for pin in stage.outputs:
        arcs = pin_arcs(cell, pin)
        for kind in ("three_state_enable", "three_state_disable", "setup_rising", "hold_rising"):
            if kind not in arcs:
                raise VerilogError(f"{name} {pin} lacks a {kind} arc")
        rise = value_at(arcs["three_state_enable"], "cell_rise", DELAY_POINT)
        fall = value_at(arcs["three_state_enable"], "cell_fall", DELAY_POINT)
        release = value_at(arcs["three_state_disable"], "cell_fall", DELAY_POINT)
        lines.append(f"    (PC => {pin}) = ({ns(rise)}, {ns(fall)}, {ns(release)}, {ns(rise)}, {ns(release)}, {ns(fall)});")
    # the datum is a bitline pulled low: the latest pull-down, the earliest release and no new pull-down while PC is high
    for pin in stage.outputs:
        arcs = pin_arcs(cell, pin)
        setup, hold = arcs["setup_rising"], arcs["hold_rising"]
        lines.append(f"    $setup(negedge {pin}, posedge PC, {ns(value_at(setup, 'fall_constraint', CONSTRAINT_POINT))});")
        if setup.groups("rise_constraint"):
            lines.append(f"    $setup(posedge {pin}, posedge PC, {ns(value_at(setup, 'rise_constraint', CONSTRAINT_POINT))});")
        lines += [f"    $hold(posedge PC, posedge {pin}, {ns(value_at(hold, 'rise_constraint', CONSTRAINT_POINT))});",
                  f"    $hold(posedge PC, negedge {pin}, {ns(value_at(hold, 'fall_constraint', CONSTRAINT_POINT))});"]
    return lines + ["  endspecify", "endmodule"]


def bit_module(name, cell):
    driven = BITS[name].driven
    idle = "BL_N" if driven == "BL" else "BL"
    arcs = pin_arcs(cell, driven)
    if "three_state_enable" not in arcs or "three_state_disable" not in arcs:
        raise VerilogError(f"{name} {driven} lacks an enable or disable arc")
    fall = value_at(arcs["three_state_enable"], "cell_fall", DELAY_POINT)
    release = value_at(arcs["three_state_disable"], "cell_rise", DELAY_POINT)
    return [f"module {name} (BL, BL_N, WL, VGND, VPWR, VPB, VNB);", "  input WL;", "  output BL, BL_N;",
            "  inout VGND, VPWR, VPB, VNB;", "", f"  bufif1 ({driven}, 1'b0, WL);", f"  assign {idle} = 1'bz;", "", "  specify",
            f"    (WL => {driven}) = (0.000, {ns(fall)}, {ns(release)}, 0.000, {ns(release)}, {ns(fall)});",
            "  endspecify", "endmodule"]


def module(name, library_text, source):
    try:
        cell = liberty.parse(library_text, source).group("cell", name)
        if name in STAGES:
            body = stage_module(name, cell)
        else:
            body = slice_module(name, cell) if name in SLICES else bit_module(name, cell)
    except liberty.ReadError as error:
        raise VerilogError(str(error)) from None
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
    # the ROM slice's model comes from its table, not from Liberty
    modules[rom.NAME] = rom.model(ROM_TABLE)
    options.out.mkdir(parents=True, exist_ok=True)
    for name, body in modules.items():
        (options.out / f"{name}.v").write_text(body)
    print(f"plaq-verilog: wrote {len(modules)} models into {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
