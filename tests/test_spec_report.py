import pytest

from plaq import spec_report
from plaq.spec_report import ReportError

CASES = spec_report.ROOT / "tests" / "cases" / "spec"


def write(tmp_path, table=None, pending=None):
    report = tmp_path / "spec.md"
    spec_report.write(
        table=table or CASES / "table.md", limits=CASES / "limits.toml", pending=pending or CASES / "pending",
        report=report,
    )
    return report.read_text()


def test_rows_are_named_and_open_ones_explained(tmp_path):
    text = write(tmp_path)
    assert "| buf_errors | hold midpoints" in text
    assert "Missed: buf_energy (4.1136 fJ at ff)." in text
    assert "- or2_errors: not built yet: plaq_or2_x1 is not drawn." in text


def test_rows_of_one_reason_are_listed_together(tmp_path):
    limits = (CASES / "limits.toml").read_text() + '\n[[spec]]\nname = "or2_low"\nfigure = "phase_or2.low_max"\nmax = 0.05\n'
    table = (CASES / "table.md").read_text() + "| highest low rail at the middle of hold | at most 0.05 |  | of vdd |  |  |  | not measured |\n"
    (tmp_path / "limits.toml").write_text(limits)
    (tmp_path / "table.md").write_text(table)
    report = tmp_path / "spec.md"
    spec_report.write(table=tmp_path / "table.md", limits=tmp_path / "limits.toml", pending=CASES / "pending", report=report)
    assert "- or2_errors, or2_low: not built yet" in report.read_text()


def test_missing_table(tmp_path):
    with pytest.raises(ReportError, match="is missing"):
        write(tmp_path, table=tmp_path / "table.md")


def test_garbled_row(tmp_path):
    table = tmp_path / "table.md"
    table.write_text((CASES / "table.md").read_text().replace("| tt | 0 | 0 | met |", "| tt | met |"))
    with pytest.raises(ReportError, match="cannot read"):
        write(tmp_path, table=table)


def test_rows_unlike_the_limits(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("\n".join((CASES / "table.md").read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ReportError, match="2 rows"):
        write(tmp_path, table=table)


def test_binding_row_not_measured_and_not_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# nothing open\n")
    with pytest.raises(ReportError, match="or2_errors is not measured"):
        write(tmp_path, pending=pending)
