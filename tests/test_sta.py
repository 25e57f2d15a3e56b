import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from plaq import sta
from plaq.cells import BITS, SLICES, STAGES
from plaq.sta import StaError, slacks

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sta"
READING = {"0Z": "cell_rise", "1Z": "cell_fall"}


@pytest.fixture
def opensta():
    # a missing OpenSTA is a failure, never a skip
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH, so this test cannot run")


needs_sta = pytest.mark.usefixtures("opensta")


def path(kind, slack):
    verdict = "VIOLATED" if slack < 0 else "MET"
    return f"""Startpoint: pc0 (clock source 'pc0')
Endpoint: and_ab (rising edge-triggered flip-flop clocked by pc1)
Path Group: pc1
Path Type: {kind}

                             10.000   data required time
                            -10.000   data arrival time
---------------------------------------------------------------------------
                            {slack:8.3f}   slack ({verdict})

"""


def report(*paths):
    body = "".join(path(kind, slack) for kind, slack in paths)
    setup = min(slack for kind, slack in paths if kind == "max")
    hold = min(slack for kind, slack in paths if kind == "min")
    return f"phases: corner tt\n{body}worst slack max {setup:.3f}\nworst slack min {hold:.3f}\n"


@pytest.mark.parametrize("first, second", [(-0.001, 0.001), (0.001, -0.001)])
def test_the_worst_hold_is_picked_in_either_order(first, second):
    setup, hold, paths = slacks(report(("max", 5.0), ("min", first), ("min", second)))
    assert (setup, hold, paths) == (5.0, -0.001, 3)


@pytest.mark.parametrize("first, second", [(-0.001, 0.001), (0.001, -0.001)])
def test_the_worst_setup_is_picked_in_either_order(first, second):
    setup, hold, _ = slacks(report(("max", first), ("max", second), ("min", 5.0)))
    assert (setup, hold) == (-0.001, 5.0)


def test_just_inside_zero_passes():
    assert slacks(report(("max", 0.001), ("min", 0.001)))[:2] == (0.001, 0.001)


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\nworst slack max INF\nworst slack min INF\n",
    report(("max", 1.0), ("min", 1.0)).replace("slack (MET)", "slack (?)", 1),
    report(("max", 1.0), ("min", 1.0)).replace("Path Type: min", "Path Type:", 1),
    report(("max", 1.0), ("min", 1.0)).replace("worst slack min 1.000\n", ""),
    report(("max", 1.0), ("min", 1.0)).replace("worst slack min 1.000", "worst slack min -3.000"),
    report(("max", 1.0), ("min", 1.0)).replace("1.000   slack (MET)", "-1.000   slack (MET)", 1),
    "Startpoint: x\nPath Type: max\n",
    "Error: 164 plaq_tt.lib line 2, syntax error\n" + report(("max", 1.0), ("min", 1.0)),
    "Warning 198: chain.v line 3, module plaq_nokit not found. Creating black box for u.\n" + report(("max", 1.0), ("min", 1.0)),
])
def test_a_garbled_or_incomplete_report_fails(text):
    with pytest.raises(StaError):
        slacks(text)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(StaError, match="no library"):
        sta.run("correct chain", "sta/chain.v", "tt", tmp_path / "plaq_nokit.lib", tmp_path)


@needs_sta
def test_a_missing_library_stops_the_script(tmp_path):
    environment = {**os.environ, "PLAQ_LIBRARY": str(tmp_path / "plaq_nokit.lib")}
    done = subprocess.run(["sta", "-no_splash", "-exit", str(sta.SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 2 and "no library" in done.stdout


@needs_sta
def test_a_garbled_library_fails(tmp_path):
    library = tmp_path / "garbled.lib"
    library.write_text("library (garbled) { cell (\n")
    with pytest.raises(StaError):
        sta.run("correct chain", "sta/chain.v", "tt", library, tmp_path)


def test_the_disable_edges_are_read_from_report_edges():
    text = "PC -> Y tristate disable\n  v -> 0Z 3.00:3.00\n  v -> 1Z 4.00:4.00\nPC -> Y tristate enable\n  ^ -> Z1 1.00:1.00\n"
    assert sta.edge_tables(text, {"cell_rise": 3.0, "cell_fall": 4.0}) == READING
    with pytest.raises(StaError):
        sta.edge_tables(text.replace("4.00:4.00", "3.00:3.00"), {"cell_rise": 3.0, "cell_fall": 4.0})


def measured():
    return json.loads((CASES / "disable_measured.json").read_text())


def test_measurement_in_the_table_opensta_reads_passes():
    rows = sta.disable_check((CASES / "disable_matched.lib").read_text(), measured(), READING)
    assert [row[:6] for row in rows] == [
        ("plaq_buf_x1", "Y", "PC", "1Z", "cell_fall", True),
        ("plaq_rombit0", "BL", "WL", "0Z", "cell_rise", True),
    ]


def test_swapped_disable_tables_fail():
    rows = sta.disable_check((CASES / "disable_swapped.lib").read_text(), measured(), READING)
    assert [row[5] for row in rows] == [False, False]


def test_measured_edge_only_keeps_the_read_table():
    text = sta.measured_edge_only((CASES / "disable_matched.lib").read_text(), READING)
    rows = sta.disable_check(text, measured(), READING)
    assert [(row[5], row[6]) for row in rows] == [(True, False), (True, False)]


# bitline stage

def test_a_stage_is_checked_on_the_lanes_of_its_bitlines():
    rows = sta.disable_check((CASES / "disable_stage.lib").read_text(), measured(), READING)
    assert [row[:7] for row in rows] == [
        ("plaq_bitline_x2", "BL", "PC", "1Z", "cell_fall", True, False),
        ("plaq_bitline_x2", "BL_N", "PC", "1Z", "cell_fall", True, False),
    ]


def test_a_stage_measurement_in_the_0z_table_fails():
    rows = sta.disable_check((CASES / "disable_stage_swapped.lib").read_text(), measured(), READING)
    assert [row[5] for row in rows] == [False, False]


def test_a_stage_characterised_under_its_pin_names_fails():
    charz = measured()
    for arc in charz["cells"]["plaq_bitline_x2"]["arcs"]:
        arc["pin"] = {"Y": "BL", "Y_N": "BL_N"}[arc["pin"]]
    with pytest.raises(StaError, match="plaq_bitline_x2 BL: the characterisation has 0 disable arcs"):
        sta.disable_check((CASES / "disable_stage.lib").read_text(), charz, READING)


def test_committed_liberty_holds_the_measurements():
    # SLICES holds the bitline stage too, and each of its bitlines has one disable arc
    for corner in ("tt", "ss"):
        charz = json.loads((ROOT / "build" / "charz" / f"{corner}.json").read_text())
        rows = sta.disable_check((ROOT / "lib" / f"plaq_{corner}.lib").read_text(), charz, READING)
        assert len(rows) == 2 * len(SLICES) + len(BITS) and all(row[5] for row in rows)
        assert {row[:4] for row in rows if row[0] in STAGES} == {
            ("plaq_bitline_x2", "BL", "PC", "1Z"), ("plaq_bitline_x2", "BL_N", "PC", "1Z")}


@needs_sta
def test_opensta_reads_0z_from_cell_rise_and_1z_from_cell_fall():
    assert sta.disable_reading() == READING


@needs_sta
def test_correct_chain_passes_at_tt(tmp_path):
    result = sta.run("correct chain", "sta/chain.v", "tt", runs=tmp_path)
    assert result.passes, f"setup {result.setup} ns, hold {result.hold} ns, failing paths from {result.launches}"


@needs_sta
def test_correct_chain_passes_at_tt_with_the_measured_disable_edge_only(tmp_path):
    library = tmp_path / "plaq_tt_measured_edge.lib"
    library.write_text(sta.measured_edge_only((ROOT / "lib" / "plaq_tt.lib").read_text(), READING))
    result = sta.run("correct chain", "sta/chain.v", "tt", library, tmp_path)
    assert result.passes and result.code == 0


# ROM path

@needs_sta
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_rom_read_passes(tmp_path, corner):
    result = sta.run("ROM read", "sta/rom.v", corner, runs=tmp_path)
    assert result.passes and result.code == 0, f"setup {result.setup} ns, hold {result.hold} ns, failing at {result.endpoints}"
    assert "Endpoint: column" in result.output.read_text()


@needs_sta
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_same_phase_rom_link_fails_hold_at_the_bitline_stage(tmp_path, corner):
    result = sta.run("same-phase ROM link", "sta/rom_same_phase.v", corner, runs=tmp_path)
    assert not sta.as_expected(result, True) and sta.as_expected(result, False)
    assert result.code == 1 and result.setup >= 0 and result.hold < 0
    assert set(result.endpoints) == {"column"} and set(result.launches) == {("pc3", "rise")}


@pytest.mark.parametrize("name, netlist, must_pass", [case for case in sta.NETLISTS if "ROM" in case[0]])
def test_rom_cases_are_in_the_verdict(name, netlist, must_pass):
    assert (ROOT / netlist).is_file()
    assert must_pass == (name == "ROM read")


@needs_sta
def test_a_netlist_with_no_data_inputs_stops_the_script(tmp_path):
    netlist = tmp_path / "clocks_only.v"
    netlist.write_text("module phase_chain (pc0, pc1, pc2, pc3);\n  input pc0, pc1, pc2, pc3;\n"
                       "  plaq_bitline_x2 column (.BL(), .BL_N(), .PC(pc0));\nendmodule\n")
    with pytest.raises(StaError, match="no data inputs"):
        sta.run("no inputs", str(netlist), "tt", runs=tmp_path)


@needs_sta
@pytest.mark.xfail(strict=True, reason="a bit's 0 to Z release of its bitline reaches the pc1 reader as a rising "
                                       "arrival and fails its whole-high-time hold; needs a Liberty or script change")
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_rom_column_read_on_pc1_passes(tmp_path, corner):
    result = sta.run(*sta.ROM_READER, corner, runs=tmp_path)
    assert result.passes, f"hold {result.hold} ns at {result.endpoints}"
