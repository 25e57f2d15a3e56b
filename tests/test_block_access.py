import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
spec = importlib.util.spec_from_file_location("block_access", ROOT / "block" / "access.py")
access = importlib.util.module_from_spec(spec)
spec.loader.exec_module(access)


def judge(name, capsys):
    code = access.main([str(CASES / f"access_{name}.def"), "--lef", str(ROOT / "lef")])
    return code, capsys.readouterr()


def test_on_track_landings_pass(capsys):
    code, out = judge("on_track", capsys)
    assert code == 0 and "2 of 2 mcon landings" in out.out


def test_landing_one_grid_step_off_fails(capsys):
    code, out = judge("off_by_grid", capsys)
    assert code == 1 and "n0 reaches u0" in out.out and "(0.235, 1.530)" in out.out


def test_landing_in_row_ten_of_a_flipped_row_fails(capsys):
    code, out = judge("row_ten", capsys)
    assert code == 1 and "(2.530, 3.570)" in out.out


def test_cut_off_def_cannot_be_judged(capsys):
    code, out = judge("cut_off", capsys)
    assert code == 2 and "error" in out.err


def test_missing_def_cannot_be_judged(tmp_path, capsys):
    assert access.main([str(tmp_path / "none.def"), "--lef", str(ROOT / "lef")]) == 2
    assert "missing" in capsys.readouterr().err


def test_missing_lef_cannot_be_judged(tmp_path, capsys):
    assert access.main([str(CASES / "access_on_track.def"), "--lef", str(tmp_path)]) == 2


def test_landing_outside_every_slice_cannot_be_judged():
    text = (CASES / "access_on_track.def").read_text().replace("( 4830 6970 ) L1M1", "( 1000 1000 ) L1M1")
    with pytest.raises(access.AccessError, match="lies in 0 slices"):
        access.vias(text, access.lef_sizes(ROOT / "lef"))


@pytest.mark.parametrize("orient, expected", [("N", (230, 1530)), ("FS", (230, 5440 - 1530))])
def test_local_frame(orient, expected):
    assert access.local((4830, 6970), (4600, 5440), orient, (2760, 5440), 1000) == expected
