import pytest

from plaq.views import check

RESULTS = {"delay_rise": 1.0e-9, "cap_y": 2.0e-15, "setup_a": -8.0e-9, "energy_toggle": 6.0e-15}


def models(delay=1.0, capacitance=2.0, setup=-8.0, energy=6.0):
    return {"delay": delay, "capacitance": capacitance, "setup": setup, "energy": energy}


@pytest.mark.parametrize("key, inside, past", [
    ("delay", 1.149, 1.151), ("delay", 0.851, 0.849),
    ("capacitance", 2.59, 2.61), ("capacitance", 1.41, 1.39),
    ("setup", -8.84, -8.86), ("setup", -7.16, -7.14),
    ("energy", 7.79, 7.81), ("energy", 4.21, 4.19),
])
def test_each_tolerance_in_both_directions(key, inside, past):
    assert all(ok for *_, ok in check.compare(models(**{key: inside}), RESULTS))
    assert not all(ok for *_, ok in check.compare(models(**{key: past}), RESULTS))


def test_a_factor_of_two_is_caught():
    assert not check.compare(models(delay=2.0), RESULTS)[0][3]
    assert not check.compare(models(capacitance=1.0), RESULTS)[1][3]
    assert not check.compare(models(energy=12.0), RESULTS)[3][3]


def test_missing_figure_fails():
    with pytest.raises(check.CheckError, match="missing"):
        check.compare({"delay": 1.0, "capacitance": 2.0, "setup": -8.0}, RESULTS)


def test_garbled_library_fails():
    with pytest.raises(check.CheckError):
        check.model_figures("library (x) { cell (plaq_buf_x1) { pin (Y) { ", {"cells": {}})


def test_characterisation_without_the_setup_point_fails():
    with pytest.raises(check.CheckError):
        check.model_figures("library (x) { }", {"cells": {}})


def test_tt_models_agree_with_the_second_simulation(tmp_path):
    # the committed tt Liberty and the characterisation that `make library` wrote
    assert check.main(["--report", str(tmp_path / "check.md")]) == 0
    assert "| yes |" in (tmp_path / "check.md").read_text()


def test_listed_misses_are_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("plan:models_check:energy   a reason\nplan:other:row   not this check\n")
    assert check.listed_misses(pending) == {"energy"}
