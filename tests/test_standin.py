import json
import re
from pathlib import Path

import pytest

from plaq import standin

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "plaq_tt.lib"


def liberty():
    return LIBRARY.read_text()


def charz_document(setup=-4.0):
    cells = {}
    for name, model in standin.SLICES.items():
        cells[name] = {"constraints": [
            {"pin": rail, "type": "setup_rising", "index_1": [0.1, 2.0, 10.0], "index_2": [0.1, 1.0, 5.0],
             "rise_constraint": [[setup] * 3 for _ in range(3)]}
            for rail in model.rails
        ]}
    return {"cells": cells}


def folders(tmp_path, text=None, setup=-4.0):
    libraries, charz = tmp_path / "lib", tmp_path / "charz"
    libraries.mkdir(parents=True)
    charz.mkdir(parents=True)
    (libraries / "plaq_tt.lib").write_text(liberty() if text is None else text)
    (charz / "tt.json").write_text(json.dumps(charz_document(setup)))
    (tmp_path / "pending").write_text("# no listed misses\n")
    return ["--corners", "tt", "--lib", str(libraries), "--charz", str(charz), "--runs", str(tmp_path / "runs"),
            "--report", str(tmp_path / "standin.md"), "--pending", str(tmp_path / "pending")]


def agreeing(tables, measured):
    """Figures that equal the Liberty file, as a simulation would give them."""
    figures = {}
    for key in standin.required() + standin.disable_keys(tables):
        cell, pin, timing, table = key
        model = standin.SLICES.get(cell)
        if timing.startswith("three_state"):
            figures[key] = tables[key].at(standin.PC_SLEW, standin.LOAD * 1e-3, "")
        elif timing == "setup_rising":
            figures[key] = measured[(cell, standin.rail_of(model, pin))]
        elif table == standin.edges(model)[1]:
            figures[key] = tables[key].at(standin.PC_SLEW, standin.DATA_SLEW, "")
    return figures


# tolerance

@pytest.mark.parametrize("simulated, inside, past", [
    (1.0, 1.0499, 1.0501), (1.0, 0.9501, 0.9499),
    (0.01, 0.0119, 0.0121), (0.01, 0.0081, 0.0079),
    (-4.0, -4.199, -4.201), (-4.0, -3.801, -3.799),
])
def test_each_tolerance_in_both_directions(simulated, inside, past):
    assert standin.within(inside, simulated)
    assert not standin.within(past, simulated)


def test_rows_judge_by_the_tolerance_and_formulas_by_rounding():
    assert standin.Row("c", "Y", "t", "cell_rise", "", 1.0499, 1.0, "ngspice").within
    assert not standin.Row("c", "Y", "t", "cell_rise", "", 1.0501, 1.0, "ngspice").within
    assert standin.Row("c", "A", "t", "rise_constraint", "", 14.333, 14.33333, "formula").within
    assert not standin.Row("c", "A", "t", "rise_constraint", "", 14.4, 14.33333, "formula").within
    assert not standin.Row("c", "A", "t", "fall_constraint", "", 1.0, None, "ngspice").within


# Liberty

def test_committed_library_has_every_table():
    tables, thresholds = standin.read_liberty(liberty())
    standin.check_tables(tables, "tt")
    levels = standin.levels_from(thresholds)
    assert (levels.rise, levels.fall, levels.fall_low, levels.fall_high) == (0.5, 0.2, 0.1, 0.3)


def test_missing_table_fails():
    text = liberty()
    cut = re.sub(r"fall_transition \(plaq_delay\) \{[^}]*\}", "", text, count=1)
    assert cut != text
    tables, _ = standin.read_liberty(cut)
    with pytest.raises(standin.StandinError, match="missing table plaq_buf_x1 Y three_state_enable fall_transition"):
        standin.check_tables(tables, "cut")


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    # a letter in the first number of a table, and the last number of a table's first row cut off
    lambda text: re.sub(r'(values \(\s*"\s*)(-?[0-9])', r"\1x\2", text, count=1),
    lambda text: re.sub(r'(values \(\s*"[^"]*), [-0-9.e]+"', r'\1"', text, count=1),
    lambda text: text.replace("input_threshold_pct_rise : 50;", "", 1),
])
def test_garbled_library_fails(garble):
    garbled = garble(liberty())
    assert garbled != liberty()
    with pytest.raises(standin.StandinError):
        tables, thresholds = standin.read_liberty(garbled)
        standin.check_tables(tables, "garbled")
        standin.levels_from(thresholds)


def test_main_fails_on_a_missing_table_and_a_garbled_file(tmp_path, capsys):
    cut = re.sub(r"hold_rising;\s*rise_constraint \(plaq_constraint\) \{[^}]*\}", "hold_rising;", liberty(), count=1)
    assert standin.main(folders(tmp_path / "cut", cut)) == 2
    assert "missing table" in capsys.readouterr().err
    assert standin.main(folders(tmp_path / "garbled", liberty()[:-400])) == 2
    assert standin.main(folders(tmp_path / "absent", "")) == 2


def test_setup_point_missing_from_the_characterisation_fails():
    document = charz_document()
    document["cells"]["plaq_and2_x1"]["constraints"][0]["index_2"] = [0.1, 2.0, 5.0]
    with pytest.raises(standin.StandinError, match="no point 1"):
        standin.measured_setups(document, "tt.json")


# comparison

def test_agreeing_figures_pass_and_one_past_tolerance_fails():
    tables, thresholds = standin.read_liberty(liberty())
    levels = standin.levels_from(thresholds)
    measured = {(cell, rail): -4.0 for cell, model in standin.SLICES.items() for rail in model.rails}
    figures = agreeing(tables, measured)
    rows = standin.compare(tables, measured, figures, {}, levels)
    assert rows and all(row.within for row in rows)

    key = ("plaq_xor2_x1", "Y_N", "three_state_enable", "cell_fall")
    figures[key] = figures[key] * 1.06
    rows = standin.compare(tables, measured, figures, {}, levels)
    assert [(row.cell, row.pin, row.table) for row in rows if not row.within] == [("plaq_xor2_x1", "Y_N", "cell_fall")]


def test_published_setup_must_be_the_larger_of_measured_and_zero():
    tables, thresholds = standin.read_liberty(liberty())
    levels = standin.levels_from(thresholds)
    measured = {(cell, rail): 0.3 for cell, model in standin.SLICES.items() for rail in model.rails}
    rows = standin.compare(tables, measured, agreeing(tables, measured), {}, levels)
    published = [row for row in rows if row.table == "rise_constraint (published)"]
    assert published and not any(row.within for row in published)


def test_main_exits_1_when_a_figure_is_outside(tmp_path, monkeypatch):
    def fake(corner, levels, setups, runs, executable, extracted=None, pool=None):
        tables, _ = standin.read_liberty(liberty())
        measured = {(cell, rail): -4.0 for cell, model in standin.SLICES.items() for rail in model.rails}
        figures = agreeing(tables, measured)
        figures[("plaq_buf_x1", "A", "hold_rising", "fall_constraint")] *= scale
        return standin.Simulation(corner, {"delays_plaq_buf_x1_0": tmp_path}, {"delays_plaq_buf_x1_0": 1.0}, figures, {}, [], [0.7])

    monkeypatch.setattr(standin, "simulate", fake)
    scale = 1.0
    assert standin.main(folders(tmp_path / "agree")) == 0
    scale = 1.2
    assert standin.main(folders(tmp_path / "outside")) == 1
    assert "| no |" in (tmp_path / "outside" / "standin.md").read_text()

    # the same miss listed in the open items does not fail, and a listed row with no miss under it does
    listed = folders(tmp_path / "listed")
    (tmp_path / "listed" / "pending").write_text("plan:standin:tt/plaq_buf_x1/A/hold_rising/fall_constraint   known\n")
    assert standin.main(listed) == 0
    scale = 1.0
    stale = folders(tmp_path / "stale")
    (tmp_path / "stale" / "pending").write_text("plan:standin:tt/plaq_buf_x1/A/hold_rising/fall_constraint   known\n")
    assert standin.main(stale) == 1


# simulation

def test_fake_ngspice_fails(tmp_path, capsys):
    assert standin.main(folders(tmp_path) + ["--ngspice", "nokit-ngspice"]) == 2
    assert "nokit-ngspice" in capsys.readouterr().err


def test_simulator_that_reports_an_error_fails(tmp_path):
    # a stand-in for ngspice that writes its results but complains about the deck
    fake = tmp_path / "fake-ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt: plaq_buf_x1'\n: > results.txt\n")
    fake.chmod(0o755)
    tables, thresholds = standin.read_liberty(liberty())
    deck = standin.Deck("tt", "delays", standin.levels_from(thresholds), standin.published_setups(tables))
    with pytest.raises(standin.StandinError):
        standin.run_part(deck, tmp_path / "runs", str(fake))


def test_decks_hold_every_lane_once():
    tables, thresholds = standin.read_liberty(liberty())
    levels, setups = standin.levels_from(thresholds), standin.published_setups(tables)
    for part, kinds in standin.PARTS.items():
        deck = standin.Deck("tt", part, levels, setups)
        text, expected = deck.text()
        assert text.count("\n.lib ") == 0 and text.count("/parameters_fet_tt.spice") == 1 and text.rstrip().endswith(".end")
        assert {lane.kind for _, lane in deck.lanes} == set(kinds)
        assert len(expected) == len(set(expected))
        for prefix, _ in deck.lanes:
            assert f"\nx{prefix} " in text


def test_split_decks_hold_every_lane_once_in_small_decks_of_one_cell():
    tables, thresholds = standin.read_liberty(liberty())
    levels, setups = standin.levels_from(thresholds), standin.published_setups(tables)
    decks = standin.split_decks("tt", levels, setups)
    every = [prefix for part in standin.PARTS for prefix, _ in standin.part_lanes(part)]
    split = [prefix for deck in decks for prefix, _ in deck.lanes]
    assert sorted(split) == sorted(every) and len(set(split)) == len(split)
    for deck in decks:
        assert 1 <= len(deck.lanes) <= standin.LANES_A_DECK
        assert len({lane.cell for _, lane in deck.lanes}) == 1
        assert {lane.kind for _, lane in deck.lanes} <= set(standin.PARTS[deck.part])
    assert len({deck.name for deck in decks}) == len(decks)


def test_setup_and_hold_lanes_only_on_needed_rails():
    # plaq_and2_x1 at A=1 B=0: B_N pulls Y down alone, so A sets no constraint there
    lanes = [lane for lane in standin.lanes() if lane.cell == "plaq_and2_x1" and lane.kind in ("setup", "hold")]
    at = [lane.rail for lane in lanes if lane.datum == (1, 0)]
    assert at and "A" not in at and "B_N" in at
    model = standin.SLICES["plaq_and2_x1"]
    assert all(lane.rail in model.needed(lane.datum) for lane in lanes)


def delay_run(pc50, output50):
    deck = standin.Deck.__new__(standin.Deck)
    lane = standin.Lane("rise", "plaq_buf_x1", (1,), (0,))
    deck.lanes, deck.corner = [("l0", lane)], "tt"
    return deck, {"pc50": pc50 * 1e-9, "pc20": 0.0, "l0_o50": output50 * 1e-9, "l0_o20": output50 * 1e-9,
                  "l0_o80": output50 * 1e-9, "l0_off": 0.0}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_deck_times_its_lanes_from_its_own_clock(order):
    # two decks whose PC crosses 50% at different times: the delay is read against each deck's own crossing
    runs = [delay_run(10.0, 11.0), delay_run(10.5, 11.2)]
    figures, sides, _, _ = standin.figures_from([runs[index] for index in order])
    assert figures[("plaq_buf_x1", "Y", "three_state_enable", "cell_rise")] == pytest.approx(1.0)


def test_disable_arc_without_a_delay_table_fails():
    text = liberty()
    start = text.index("timing_type : three_state_disable;")
    end = text.index("timing_type : three_state_disable;", start + 1)
    body = re.sub(r"cell_(rise|fall) \(plaq_delay\) \{[^}]*\}", "", text[start:end])
    tables, _ = standin.read_liberty(text[:start] + body + text[end:])
    with pytest.raises(standin.StandinError, match="plaq_buf_x1 Y three_state_disable cell_rise or cell_fall"):
        standin.check_tables(tables, "cut")


def test_a_constraint_without_a_limit_passes_only_if_the_slice_held_at_the_liberty_value():
    row = standin.limit_row(standin.Row("c", "A", "hold_rising", "fall_constraint", "", -5.25, None, "ngspice"),
                            standin.Unbounded(-5.33))
    assert row.value is None and row.within
    row = standin.limit_row(standin.Row("c", "A", "hold_rising", "fall_constraint", "", -5.4, None, "ngspice"),
                            standin.Unbounded(-5.33))
    assert not row.within


def hold(reference):
    return standin.Row("c", "A_N", "hold_rising", "fall_constraint", "", reference, None, "ngspice")


def test_a_hold_below_the_pc_90_point_is_judged_at_that_point():
    floor = 1.3333
    row = standin.hold_row(hold(floor), 1.1559, floor)
    assert row.value == floor and row.within and "90%" in row.source
    row = standin.hold_row(hold(floor), standin.Unbounded(-5.33), floor)
    assert row.value == floor and row.within
    assert not standin.hold_row(hold(1.25), 1.1559, floor).within


def test_a_hold_above_the_pc_90_point_keeps_its_limit():
    floor = 1.3333
    row = standin.hold_row(hold(1.48), 1.4958, floor)
    assert row.value == 1.4958 and row.source == "ngspice" and row.within
    assert not standin.hold_row(hold(1.3334), 1.4958, floor).within


def test_pending_rows_are_read_as_listed_misses(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\nplan:standin:tt/plaq_buf_x1/Y/three_state_enable/cell_rise   a reason\n"
                       "plan:other:row   not a stand-in row\n")
    assert standin.listed_misses(pending) == {"tt/plaq_buf_x1/Y/three_state_enable/cell_rise"}
