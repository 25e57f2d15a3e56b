import copy
import json
import subprocess
from pathlib import Path

import pytest

from plaq import liberty as reader
from plaq.cells import SLICES, STAGES
from plaq.charz import cells as charz_cells
from plaq.views import liberty, vectors, verilog

ROOT = Path(__file__).resolve().parent.parent
STAGE = STAGES["plaq_bitline_x2"]


def test_each_rail_stands_for_the_device_that_pulls_the_other_bitline():
    assert STAGE.pulled("D") == "BL_N" and STAGE.pulled("D_N") == "BL"
    assert STAGE.pulling("BL") == "D_N" and STAGE.pulling("BL_N") == "D"
    # the datum 1 is a pull-down of BL_N, which leaves BL high
    assert STAGE.high((1,)) == {"D"} and STAGE.output((1,)) == 1
    assert STAGE.needed((1,)) == {"D"} and STAGE.needed((0,)) == {"D_N"}
    assert STAGE.rail_pairs == (("BL", "BL_N"),) and STAGE.inputs == []


def test_deck_pulls_each_bitline_through_a_bit_cell_device():
    prefix = charz_cells.lane(STAGE, 0)
    devices = charz_cells.pull_devices(STAGE, prefix)
    assert len(devices) == 2
    for line, (rail, node) in zip(devices, (("D", "y_n"), ("D_N", "y"))):
        words = line.split()
        assert words[1] == f"{prefix}_{node}" and words[2] == f"{prefix}_{rail.lower()}" and words[3] == "0"
        assert "w=0.42" in line and "ad=" in line
    assert charz_cells.stage_outputs(STAGE, prefix) == {"BL": f"{prefix}_y", "BL_N": f"{prefix}_y_n"}
    # a slice keeps its own pins and no extra device
    assert charz_cells.pull_devices(SLICES["plaq_buf_x1"], "buf0") == []


def stage_case():
    case = json.loads((ROOT / "tests" / "cases" / "views" / "tt.json").read_text())
    buffer = case["cells"]["plaq_buf_x1"]
    rename = {"A": "D", "A_N": "D_N"}
    entry = {"capacitance": {pin: copy.deepcopy(buffer["capacitance"][pin]) for pin in ("PC", "Y", "Y_N")},
             "arcs": copy.deepcopy(buffer["arcs"]),
             "constraints": [dict(copy.deepcopy(group), pin=rename[group["pin"]]) for group in buffer["constraints"]]}
    return buffer, entry


def flat(values):
    return [value for line in values for value in line]


def test_liberty_mirrors_the_rails_constraints_onto_the_pulled_bitline():
    buffer, entry = stage_case()
    lines = liberty.stage_lines("plaq_bitline_x2", entry, 0.03)
    text = "\n".join(["library (case) {", "  cell (plaq_bitline_x2) {", *lines, "  }", "}"])
    cell = reader.parse(text).group("cell", "plaq_bitline_x2")
    for bitline, rail in (("BL", "A_N"), ("BL_N", "A")):
        pin = cell.group("pin", bitline)
        assert pin.value("direction") == "inout" and pin.value("three_state") == "!PC"
        source = {group["type"]: group for group in buffer["constraints"] if group["pin"] == rail}
        setup = pin.timing("setup_rising")
        published = [[max(value, 0.0) for value in line] for line in source["setup_rising"]["rise_constraint"]]
        assert flat(setup.table("fall_constraint").values) == pytest.approx(flat(published), rel=1e-4)
        hold = pin.timing("hold_rising")
        assert flat(hold.table("rise_constraint").values) == pytest.approx(flat(source["hold_rising"]["fall_constraint"]), rel=1e-4)
        assert flat(hold.table("fall_constraint").values) == pytest.approx(flat(source["hold_rising"]["rise_constraint"]), rel=1e-4)


def test_liberty_refuses_a_stage_without_the_constraints_of_a_rail():
    _, entry = stage_case()
    entry["constraints"] = [group for group in entry["constraints"] if group["pin"] != "D"]
    with pytest.raises(liberty.LibertyError, match="BL_N has no constraint of the rail D"):
        liberty.stage_lines("plaq_bitline_x2", entry, 0.03)


def test_no_vectors_for_the_stage():
    assert 'name = "plaq_bitline_x2"' not in vectors.text()


def test_verilog_latches_the_bitline_that_the_bit_cell_leaves_high(tmp_path):
    model = ROOT / "cells" / "plaq_bitline_x2" / "plaq_bitline_x2.v"
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns/1ps
module bench;
  reg pc = 0, pull_bl = 0, pull_bl_n = 0;
  wire bl, bl_n;
  assign bl = pull_bl ? 1'b0 : 1'bz;
  assign bl_n = pull_bl_n ? 1'b0 : 1'bz;
  plaq_bitline_x2 stage (.BL(bl), .BL_N(bl_n), .PC(pc), .VGND(), .VPWR(), .VPB(), .VNB());
  initial begin
    pull_bl_n = 1; #5 pc = 1; #5 pull_bl_n = 0; #5 $display("read %b %b", bl, bl_n);
    pc = 0; #5 pull_bl = 1; #5 pc = 1; #5 pull_bl = 0; #5 $display("read %b %b", bl, bl_n);
    pc = 0; #5 $display("idle %b %b", bl, bl_n);
    $finish;
  end
endmodule
""")
    subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(bench), str(model)], check=True)
    printed = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True, check=True).stdout.split("\n")
    assert [line for line in printed if line.startswith(("read", "idle"))] == ["read 1 0", "read 0 1", "idle z z"]
