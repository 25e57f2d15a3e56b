import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# report.py imports access.py beside it, as it does when run as a script
sys.path.insert(0, str(ROOT / "block"))
spec = importlib.util.spec_from_file_location("block_report", ROOT / "block" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def test_capacitances_sum_both_ends():
    farads = report.capacitances("* title\nC0 a b 2f\nC1 a 0 1.5e-15\nc2 b VGND 300a\nM1 a b c d nfet\n")
    assert farads["a"] == pytest.approx(3.5e-15)
    assert farads["b"] == pytest.approx(2.3e-15)


def test_capacitances_refuse_an_unread_value():
    with pytest.raises(report.ReportError, match="line 2"):
        report.capacitances("C0 a b 2f\nC1 a b twof\n")


def test_capacitances_refuse_a_short_line():
    with pytest.raises(report.ReportError):
        report.capacitances("C0 a b\n")


def test_capacitances_refuse_an_empty_netlist():
    with pytest.raises(report.ReportError, match="no capacitor"):
        report.capacitances("* nothing\n")


def test_imbalance_takes_the_larger_in_either_order():
    assert report.imbalance(1.0, 0.98) == pytest.approx(0.02)
    assert report.imbalance(0.98, 1.0) == pytest.approx(0.02)
    assert report.imbalance(2.0, 1.0) == report.imbalance(1.0, 2.0) == pytest.approx(0.5)


def test_imbalance_refuses_zero_and_negative():
    with pytest.raises(report.ReportError):
        report.imbalance(0.0, 0.0)
    with pytest.raises(report.ReportError):
        report.imbalance(1.0, -0.5)


def test_spef_totals_by_name():
    text = "*C_UNIT 1 PF\n*NAME_MAP\n*1 a0\n*2 a0_n\n*PORTS\n*D_NET *1 0.003\n*D_NET *2 0.0015\n"
    totals = report.spef_capacitances(text)
    assert totals["a0"] == pytest.approx(3e-15) and totals["a0_n"] == pytest.approx(1.5e-15)


def test_spef_without_unit_or_nets_fails():
    with pytest.raises(report.ReportError, match="C_UNIT"):
        report.spef_capacitances("*NAME_MAP\n*1 a0\n*D_NET *1 0.003\n")
    with pytest.raises(report.ReportError, match="D_NET"):
        report.spef_capacitances("*C_UNIT 1 FF\n")


def test_cut_off_def_fails(tmp_path):
    path = tmp_path / "cut.def"
    path.write_text("VERSION 5.8 ;\nDESIGN plaq_block ;\nUNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 1 ;\n - a plaq_buf_x1 ;\n")
    with pytest.raises(report.ReportError, match="cut off"):
        report.read_def(path)


def test_missing_block_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["report.py", "--block", str(tmp_path), "--output", str(tmp_path / "out.md")])
    with pytest.raises(SystemExit, match="is missing"):
        report.main()
    assert not (tmp_path / "out.md").exists()
