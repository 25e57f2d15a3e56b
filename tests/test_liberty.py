from pathlib import Path

import pytest

from plaq import liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"


def test_committed_library_reads():
    library = liberty.read(ROOT / "lib" / "plaq_tt.lib")
    pin = library.group("cell", "plaq_buf_x1").group("pin", "Y")
    table = pin.timing("three_state_enable", related="PC").table("cell_rise")
    assert table.index_1 == [0.1, 0.6, 2, 6, 10] and len(table.index_2) == 4
    assert len(table.values) == 5 and all(len(row) == 4 for row in table.values)
    assert pin.value("three_state") == "!PC" and library.number("output_threshold_pct_fall") == 20


def test_scalar_table_reads():
    library = liberty.read(ROOT / "tests" / "cases" / "sta" / "disable_edges.lib")
    timing = library.group("cell", "edge_register").group("pin", "Y").timing("three_state_disable")
    assert timing.table("cell_fall").values == [[4.0]]


def test_missing_file_fails():
    with pytest.raises(liberty.ReadError, match="plaq_nokit.lib: No such file"):
        liberty.read(CASES / "plaq_nokit.lib")


def test_garbled_line_fails():
    with pytest.raises(liberty.ReadError, match=r"garbled_line.lib: line 9: expected .*, found 'three_state_enable'"):
        liberty.read(CASES / "garbled_line.lib")


def test_truncated_file_fails():
    with pytest.raises(liberty.ReadError, match="truncated.lib: the text ends at line 13 with a group or statement not closed"):
        liberty.read(CASES / "truncated.lib")


def test_values_that_do_not_match_the_indices_fail():
    timing = liberty.read(CASES / "short_values.lib").group("cell", "register").group("pin", "Y").timing("three_state_enable")
    with pytest.raises(liberty.ReadError, match="register Y three_state_enable cell_rise: values are not 2 by 3"):
        timing.table("cell_rise")


def test_missing_group_and_word_for_a_number_fail():
    library = liberty.parse('library (x) { cell (register) { pin (Y) { capacitance : "few"; } } }', "case")
    with pytest.raises(liberty.ReadError, match="case: no cell nokit"):
        library.group("cell", "nokit")
    with pytest.raises(liberty.ReadError, match="case: register Y: capacitance is 'few', not a number"):
        library.group("cell", "register").group("pin", "Y").number("capacitance")
