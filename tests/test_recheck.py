import math
from pathlib import Path

import pytest

from plaq.cells import SLICES
from plaq.charz import jobs, recheck
from plaq.charz.recheck import RecheckError
from plaq.charz.waves import rise_ramp

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "plaq_tt.lib"


@pytest.fixture(scope="module")
def tables():
    return recheck.read_tables(ROOT / "lib", "tt")


def entry(output, delay, transition=0.1):
    return {"output": output, "delay": delay, "transition": transition}


def agreeing(tables, cells, scale=1.0, only=None):
    """Merged runs whose slowest side state gives each Liberty entry times scale (only the entry `only`, if named)."""
    merged = {}
    for name in cells:
        for output, pin in recheck.outputs(SLICES[name]).items():
            for slew, load in recheck.POINTS:
                for kind in ("enable", "enable_fall"):
                    figures = {}
                    for table, (job, field) in recheck.FIGURES.items():
                        if job != kind:
                            continue
                        value = recheck.table_at(tables, (name, pin, "three_state_enable", table), slew, load * 1e-3)
                        if only is None or only == (name, pin, table, slew, load):
                            value *= scale
                        figures[field] = value
                    side = merged.setdefault((kind, name, slew, load), {})
                    side[f"{output} slow"] = {"output": output, **figures}
                    side[f"{output} fast"] = {"output": output, **{field: value / 2 for field, value in figures.items()}}
    return merged


# the slowest side state

def test_slowest_takes_the_largest_in_either_order():
    first = {"a": entry("Y", 0.2), "b": entry("Y", 0.3)}
    second = {"b": entry("Y", 0.3), "a": entry("Y", 0.2)}
    assert recheck.slowest(first, "Y", "delay", "here") == ("b", 0.3)
    assert recheck.slowest(second, "Y", "delay", "here") == ("b", 0.3)


def test_slowest_reads_only_the_output_named():
    entries = {"a": entry("Y_N", 0.9), "b": entry("Y", 0.3)}
    assert recheck.slowest(entries, "Y", "delay", "here") == ("b", 0.3)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "0.3"])
def test_a_figure_that_is_no_number_fails(value):
    with pytest.raises(RecheckError, match="side state a"):
        recheck.slowest({"a": entry("Y", value), "b": entry("Y", 0.3)}, "Y", "delay", "here")


def test_an_output_with_no_side_state_fails():
    with pytest.raises(RecheckError, match="no side state"):
        recheck.slowest({"a": entry("Y_N", 0.3)}, "Y", "delay", "here")


# the comparison

def test_entries_equal_to_the_slowest_side_state_are_within(tables):
    rows = recheck.compare("tt", ["plaq_and2_x1"], tables, agreeing(tables, ["plaq_and2_x1"]))
    assert len(rows) == 2 * len(recheck.FIGURES) * len(recheck.POINTS)
    assert all(row[-1] for row in rows)
    assert {row[7] for row in rows} == {"Y slow", "Y_N slow"}


@pytest.mark.parametrize("scale, inside", [(1 / 1.0499, True), (1 / 1.0501, False), (1 / 0.9501, True), (1 / 0.9499, False)])
def test_five_percent_either_way(tables, scale, inside):
    # the and2 Y cell_rise at PC 10 ns and 30 fF is far above 40 ps, so 5% sets the tolerance there
    point = ("plaq_and2_x1", "Y", "cell_rise", 10.0, 30.0)
    rows = recheck.compare("tt", ["plaq_and2_x1"], tables, agreeing(tables, ["plaq_and2_x1"], scale, point))
    row = next(row for row in rows if row[1:4] == point[:3] and row[4] == point[3:])
    assert row[5] > 0.04
    assert row[-1] is inside
    assert sum(1 for row in rows if not row[-1]) == (0 if inside else 1)


@pytest.mark.parametrize("shift, inside", [(0.0019, True), (0.0021, False), (-0.0019, True), (-0.0021, False)])
def test_two_picoseconds_for_small_entries(tables, shift, inside):
    # the buf_x2 Y cell_fall at PC 10 ns and 1 fF is below 40 ps, so 2 ps sets the tolerance there
    merged = agreeing(tables, ["plaq_buf_x2"])
    entries = merged[("enable_fall", "plaq_buf_x2", 10.0, 1.0)]
    reference = recheck.table_at(tables, ("plaq_buf_x2", "Y", "three_state_enable", "cell_fall"), 10.0, 1e-3)
    assert reference < 0.04
    entries["Y slow"]["delay"] = reference + shift
    rows = recheck.compare("tt", ["plaq_buf_x2"], tables, merged)
    row = next(row for row in rows if row[2:5] == ("Y", "cell_fall", (10.0, 1.0)))
    assert row[-1] is inside


def test_a_missing_run_fails(tables):
    merged = agreeing(tables, ["plaq_buf_x1"])
    del merged[("enable_fall", "plaq_buf_x1", 2.0, 3.0)]
    with pytest.raises(RecheckError, match="no enable_fall run"):
        recheck.compare("tt", ["plaq_buf_x1"], tables, merged)


def test_a_missing_table_fails(tables):
    cut = {key: value for key, value in tables.items() if key != ("plaq_buf_x1", "Y_N", "three_state_enable", "fall_transition")}
    with pytest.raises(RecheckError, match="no table plaq_buf_x1 Y_N three_state_enable fall_transition"):
        recheck.compare("tt", ["plaq_buf_x1"], cut, agreeing(tables, ["plaq_buf_x1"]))


def test_a_table_without_the_point_fails(tables):
    with pytest.raises(RecheckError, match="no point"):
        recheck.table_at(tables, ("plaq_buf_x1", "Y", "three_state_enable", "cell_rise"), 0.3, 1e-3)


def test_the_bitline_stage_is_read_on_its_bitlines(tables):
    assert recheck.outputs(SLICES["plaq_bitline_x2"]) == {"Y": "BL", "Y_N": "BL_N"}
    rows = recheck.compare("tt", ["plaq_bitline_x2"], tables, agreeing(tables, ["plaq_bitline_x2"]))
    assert {row[2] for row in rows} == {"BL", "BL_N"}


# the published setups that the Z to 0 runs use

def test_setups_are_read_at_the_point_and_never_after_the_pc_middle(tables):
    for slew in (0.1, 2.0, 10.0):
        setups = recheck.published_setups(tables, "plaq_mux2_x1", slew)
        assert set(setups) == set(SLICES["plaq_mux2_x1"].rails)
        assert all(value >= 0.0 for value in setups.values())


def test_a_negative_setup_is_published_as_zero(tables):
    changed = dict(tables)
    key = ("plaq_buf_x1", "A", "setup_rising", "rise_constraint")
    table = tables[key]
    changed[key] = type(table)(table.index_1, table.index_2, [[-0.5] * len(table.index_2) for _ in table.index_1])
    assert recheck.published_setups(changed, "plaq_buf_x1", 2.0)["A"] == 0.0
    changed[key] = type(table)(table.index_1, table.index_2, [[0.25] * len(table.index_2) for _ in table.index_1])
    assert recheck.published_setups(changed, "plaq_buf_x1", 2.0)["A"] == 0.25


# inputs

def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(RecheckError, match="cannot read"):
        recheck.read_tables(tmp_path, "tt")


def test_a_garbled_liberty_fails(tmp_path):
    (tmp_path / "plaq_tt.lib").write_text(LIBRARY.read_text()[:5000])
    with pytest.raises(RecheckError):
        recheck.read_tables(tmp_path, "tt")


def test_the_command_stops_with_exit_2_on_a_missing_liberty(tmp_path, capsys):
    (tmp_path / "pending").write_text("# none\n")
    code = recheck.main(["--corners", "tt", "--lib", str(tmp_path), "--runs", str(tmp_path / "runs"),
                         "--report", str(tmp_path / "r.md"), "--pending", str(tmp_path / "pending")])
    assert code == 2
    assert "cannot read" in capsys.readouterr().err


def test_the_command_stops_with_exit_2_on_a_missing_pending_list(tmp_path, capsys):
    code = recheck.main(["--corners", "tt", "--lib", str(ROOT / "lib"), "--runs", str(tmp_path / "runs"),
                         "--report", str(tmp_path / "r.md"), "--pending", str(tmp_path / "none")])
    assert code == 2


# the verdict

def row(corner="tt", name="plaq_and2_x1", inside=False):
    return (corner, name, "Y", "cell_fall", (0.1, 1.0), 0.1, 0.2, "side", inside)


def test_a_listed_miss_passes_and_an_unlisted_one_fails():
    key = recheck.key_of(row())
    assert key == "tt/plaq_and2_x1/Y/cell_fall/0.1ns/1fF"
    assert recheck.verdict([row()], {key}, ["tt"], ["plaq_and2_x1"]) == ([], [])
    assert recheck.verdict([row()], set(), ["tt"], ["plaq_and2_x1"]) == ([key], [])


def test_a_row_that_misses_nothing_is_stale_only_where_its_corner_and_cell_ran():
    key = recheck.key_of(row())
    assert recheck.verdict([row(inside=True)], {key}, ["tt"], ["plaq_and2_x1"]) == ([], [key])
    assert recheck.verdict([row(inside=True)], {key}, ["ss"], ["plaq_and2_x1"]) == ([], [])
    assert recheck.verdict([row(inside=True)], {key}, ["tt"], ["plaq_buf_x1"]) == ([], [])


def test_the_pending_rows_are_read_by_their_prefix(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open\nplan:recheck:tt/plaq_and2_x1/Y/cell_fall/0.1ns/1fF   reason\nplan:standin:tt/x  other\n")
    assert recheck.listed_misses(path) == {"tt/plaq_and2_x1/Y/cell_fall/0.1ns/1fF"}


# the plan

def test_every_side_state_runs_at_every_point_in_decks_of_eight(tmp_path, tables):
    plan = recheck.corner_plan("tt", ["plaq_mux2_x1"], tables, tmp_path)
    states = len(jobs.side_states(SLICES["plaq_mux2_x1"]))
    assert states == 32
    enables = [job for job in plan.jobs if job.key[0] == "enable"]
    falls = [job for job in plan.jobs if job.key[0] == "enable_fall"]
    assert len(enables) == len(falls) == len(recheck.POINTS) * math.ceil(states / recheck.LANES_A_DECK)
    assert [len(batch) for batch in recheck.batches(list(range(states)))] == [8, 8, 8, 8]
    assert [len(batch) for batch in recheck.batches(list(range(6)))] == [6]


def test_the_step_is_half_the_characterisers():
    for slew in jobs.PC_INDEX:
        for falling in (False, True):
            assert recheck.step(slew, falling) == pytest.approx(jobs.enable_step(slew, falling) / 2)
        assert recheck.step(slew) <= min(0.025, rise_ramp(slew) / 50) + 1e-12
        assert recheck.step(slew, True) <= min(0.01, rise_ramp(slew) / 100) + 1e-12
