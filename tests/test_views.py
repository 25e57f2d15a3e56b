import copy
import json
import math
from pathlib import Path

import pytest

from plaq import liberty as reader
from plaq.views import liberty, vectors, verilog
from plaq.cells import SLICES

ROOT = Path(__file__).resolve().parent.parent
# a characterisation of made-up figures on the real grids, to exercise the writers
CASE = json.loads((ROOT / "tests" / "cases" / "views" / "tt.json").read_text())


def made_up(source, rails):
    """A cell's figures copied from another's, its input pins renamed (one pin may serve several)."""
    entry = CASE["cells"][source]
    capacitance = {pin: copy.deepcopy(entry["capacitance"][rails.get(pin, pin)]) for pin in ("PC", "Y", "Y_N")}
    constraints = []
    for pin, original in rails.items():
        capacitance[pin] = copy.deepcopy(entry["capacitance"][original])
        constraints += [dict(copy.deepcopy(group), pin=pin) for group in entry["constraints"] if group["pin"] == original]
    return {"capacitance": capacitance, "arcs": copy.deepcopy(entry["arcs"]), "constraints": constraints}


# the cells added after the case was written take the figures of the cell whose network they share
CASE["cells"]["plaq_or2_x1"] = made_up("plaq_and2_x1", {rail: rail for rail in ("A", "A_N", "B", "B_N")})
CASE["cells"]["plaq_mux2_x1"] = made_up("plaq_xor2_x1", {"A0": "B", "A0_N": "B_N", "A1": "B", "A1_N": "B_N", "S": "A", "S_N": "A_N"})
CASE["cells"]["plaq_buf_x2"] = made_up("plaq_buf_x1", {"A": "A", "A_N": "A_N"})
# the bitline stage's rails are the gates of the bit cells, which have no pin capacitance of their own
CASE["cells"]["plaq_bitline_x2"] = made_up("plaq_buf_x1", {"D": "A", "D_N": "A_N"})
for rail in ("D", "D_N"):
    del CASE["cells"]["plaq_bitline_x2"]["capacitance"][rail]


def write(data):
    return liberty.library(data, ROOT / "lef", "case")


def test_library_names_every_cell_and_threshold():
    text = write(CASE)
    for name in ("plaq_buf_x1", "plaq_and2_x1", "plaq_or2_x1", "plaq_xor2_x1", "plaq_mux2_x1", "plaq_buf_x2", "plaq_rombit0", "plaq_rombit1"):
        assert f"cell ({name})" in text
    assert "output_threshold_pct_fall : 20;" in text and "slew_upper_threshold_pct_fall : 30;" in text


def read_cell(text, name):
    return reader.parse(text).group("cell", name)


def constraint(data, cell, pin, kind):
    return next(group for group in data["cells"][cell]["constraints"] if group["pin"] == pin and group["type"] == kind)


def test_setup_is_published_as_at_least_zero():
    data = copy.deepcopy(CASE)
    group = constraint(data, "plaq_buf_x1", "A", "setup_rising")
    group["rise_constraint"] = [[-0.001, 0.0, 0.001]] * 3
    setup = verilog.pin_arcs(read_cell(write(data), "plaq_buf_x1"), "A")["setup_rising"]
    assert verilog.value_at(setup, "rise_constraint", (0.1, 0.1)) == 0
    assert verilog.value_at(setup, "rise_constraint", (0.1, 5)) == pytest.approx(0.001)


def test_hold_keeps_negative_values():
    data = copy.deepcopy(CASE)
    group = constraint(data, "plaq_buf_x1", "A", "hold_rising")
    group["fall_constraint"] = [[-0.5, -0.5, -0.5]] * 3
    hold = verilog.pin_arcs(read_cell(write(data), "plaq_buf_x1"), "A")["hold_rising"]
    assert verilog.value_at(hold, "fall_constraint", (2, 1)) == -0.5


def test_setup_fall_without_any_limit_is_left_out():
    data = copy.deepcopy(CASE)
    constraint(data, "plaq_buf_x1", "A", "setup_rising")["fall_constraint"] = [[None] * 3 for _ in range(3)]
    setup = verilog.pin_arcs(read_cell(write(data), "plaq_buf_x1"), "A")["setup_rising"]
    assert setup.groups("rise_constraint") and not setup.groups("fall_constraint")


def test_setup_fall_with_some_limits_missing_is_refused():
    data = copy.deepcopy(CASE)
    constraint(data, "plaq_buf_x1", "A", "setup_rising")["fall_constraint"][1][1] = None
    with pytest.raises(liberty.LibertyError, match="not a finite number"):
        write(data)


def test_hold_without_a_table_is_refused():
    data = copy.deepcopy(CASE)
    constraint(data, "plaq_buf_x1", "A", "hold_rising")["fall_constraint"] = [[None] * 3 for _ in range(3)]
    with pytest.raises(liberty.LibertyError, match="both hold tables"):
        write(data)


def test_disable_arc_holds_its_measured_edge_alone():
    text = write(CASE)
    disable = verilog.pin_arcs(read_cell(text, "plaq_buf_x1"), "Y")["three_state_disable"]
    assert verilog.value_at(disable, "fall_transition", (10, 0.03)) == 10
    assert not disable.groups("cell_rise") and not disable.groups("rise_transition")
    bit = verilog.pin_arcs(read_cell(text, "plaq_rombit0"), "BL")["three_state_disable"]
    assert verilog.value_at(bit, "rise_transition", (0.1, 0.001)) == 0.1
    assert not bit.groups("cell_fall")


@pytest.mark.parametrize("damage, message", [
    (lambda data: data["cells"]["plaq_buf_x1"]["arcs"][0]["cell_rise"].pop(), "is not 5 by 4"),
    (lambda data: data["cells"]["plaq_buf_x1"]["arcs"][0]["cell_rise"][0].__setitem__(0, math.nan), "not a finite number"),
    (lambda data: data["cells"]["plaq_buf_x1"]["arcs"][0]["cell_rise"][0].__setitem__(0, "1.0"), "not a finite number"),
    (lambda data: data["cells"].pop("plaq_rombit1"), "are not"),
    (lambda data: data["cells"]["plaq_and2_x1"]["capacitance"].pop("B_N"), "no capacitance of B_N"),
    (lambda data: data["cells"]["plaq_and2_x1"]["capacitance"]["B"].__setitem__("value", 0), "capacitance of B is 0"),
    (lambda data: data["cells"]["plaq_buf_x1"]["arcs"][0].pop("rise_transition"), "each delay with its transition"),
    (lambda data: data.__setitem__("corner", "nokit"), "is not tt, ss or ff"),
    (lambda data: data.__setitem__("thresholds", dict(liberty.THRESHOLDS, output_threshold_pct_fall=50)), "thresholds"),
])
def test_damaged_characterisation_is_refused(damage, message):
    data = copy.deepcopy(CASE)
    damage(data)
    with pytest.raises(liberty.LibertyError, match=message):
        write(data)


def test_missing_and_garbled_json_exit_2(tmp_path, capsys):
    assert liberty.main(["--charz", str(tmp_path), "--out", str(tmp_path / "lib"), "--corners", "tt"]) == 2
    assert "missing" in capsys.readouterr().err
    (tmp_path / "tt.json").write_text('{"corner": "tt", ')
    assert liberty.main(["--charz", str(tmp_path), "--out", str(tmp_path / "lib"), "--corners", "tt"]) == 2
    assert not (tmp_path / "lib").exists()


def test_verilog_takes_the_four_phase_point():
    text = write(CASE)
    body = verilog.module("plaq_buf_x1", text, "case")
    rise = verilog.value_at(verilog.pin_arcs(read_cell(text, "plaq_buf_x1"), "Y")["three_state_enable"], "cell_rise", verilog.DELAY_POINT)
    assert f"(PC => Y) = ({rise:.3f}," in body
    assert "always @(posedge PC)" in body and "bufif1 (Y, held, PC);" in body


def test_verilog_writes_a_negative_release_as_zero():
    data = copy.deepcopy(CASE)
    for group in data["cells"]["plaq_buf_x1"]["arcs"]:
        if group["type"] == "three_state_disable":
            group["cell_fall"] = [[-0.2] * 4 for _ in range(5)]
    body = verilog.module("plaq_buf_x1", write(data), "case")
    assert ", 0.000, " in body.split("(PC => Y) = ")[1].split("\n")[0]


def test_verilog_refuses_a_cut_off_library():
    text = write(CASE)
    with pytest.raises(verilog.VerilogError, match="not closed"):
        verilog.module("plaq_buf_x1", text[: text.index("pin (Y_N)")], "case")


def test_verilog_refuses_a_missing_arc():
    text = write(CASE).replace("timing_type : three_state_disable;", "timing_type : combinational;")
    with pytest.raises(verilog.VerilogError, match="lacks an enable or disable arc"):
        verilog.module("plaq_buf_x1", text, "case")


@pytest.mark.parametrize("count", [1, 2, 4])
def test_every_datum_follows_every_datum(count):
    symbols = list(range(count))
    order = vectors.de_bruijn(symbols)
    pairs = list(zip(order, order[1:]))
    assert sorted(pairs) == sorted((a, b) for a in symbols for b in symbols)
    assert order[0] == order[-1] == symbols[0]


def test_vectors_keep_the_four_phase_discipline():
    for model in SLICES.values():
        steps = vectors.cell_vectors(model)
        assert len(steps) % 4 == 0
        for at in range(0, len(steps), 4):
            arrive, rise, empty, fall = steps[at:at + 4]
            assert arrive.startswith("? PC=0 ") and rise == "PC=1" and fall == "? PC=0"
            assert all(word.endswith("=0") for word in empty.split())
            rails = dict(word.split("=") for word in arrive.split()[2:])
            assert all(rails[pair] != rails[f"{pair}_N"] for pair in model.pairs)
