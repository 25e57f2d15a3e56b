import json

import pytest

from plaq.charz import compare


def document(delay, hold):
    return {"cells": {"plaq_buf_x1": {
        "arcs": [{"pin": "Y", "type": "three_state_enable", "index_1": [2.0], "index_2": [10.0], "cell_rise": [[delay]]}],
        "constraints": [{"pin": "A", "type": "hold_rising", "index_1": [2.0], "index_2": [1.0], "fall_constraint": [[hold]]}],
    }}}


@pytest.mark.parametrize("old, new, outside", [
    (1.000, 1.0099, False), (1.000, 1.0103, True),
    (0.050, 0.0509, False), (0.050, 0.0511, True),
])
def test_arcs_within_one_percent_or_one_picosecond_in_both_orders(old, new, outside):
    for first, second in ((old, new), (new, old)):
        found, _ = compare.differences(document(first, 1.0), document(second, 1.0))
        assert bool(found) is outside


@pytest.mark.parametrize("old, new, outside", [
    (1.000, 1.049, False), (1.000, 1.054, True),
    (0.010, 0.0119, False), (0.010, 0.0121, True),
])
def test_constraints_within_five_percent_or_two_picoseconds_in_both_orders(old, new, outside):
    for first, second in ((old, new), (new, old)):
        found, _ = compare.differences(document(1.0, first), document(1.0, second))
        assert bool(found) is outside


def test_a_table_on_one_side_only_is_listed():
    other = document(1.0, 1.0)
    other["cells"]["plaq_buf_x1"]["constraints"] = []
    _, missing = compare.differences(document(1.0, 1.0), other)
    assert missing == [("plaq_buf_x1", "A", "hold_rising", "fall_constraint")]


def test_a_garbled_or_missing_document_fails(tmp_path, capsys):
    with pytest.raises(compare.CompareError):
        compare.differences({"cells": {"plaq_buf_x1": {"arcs": [{"pin": "Y"}]}}}, document(1.0, 1.0))
    (tmp_path / "old").mkdir()
    (tmp_path / "new").mkdir()
    (tmp_path / "old" / "tt.json").write_text(json.dumps(document(1.0, 1.0)))
    (tmp_path / "new" / "tt.json").write_text("{not json")
    assert compare.main([str(tmp_path / "old"), str(tmp_path / "new"), "--corners", "tt"]) == 2
    assert compare.main([str(tmp_path / "old"), str(tmp_path / "old"), "--corners", "tt", "ss"]) == 2
    assert "ss.json" in capsys.readouterr().err
    assert compare.main([str(tmp_path / "old"), str(tmp_path / "old"), "--corners", "tt"]) == 0
