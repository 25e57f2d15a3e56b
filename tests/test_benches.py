import sys

import pytest

from plaq import benches
from plaq.benches import BenchError, parse, prepare, run
from plaq.models import model_lines

EXPECTED = ("residual_y", "energy_toggle")

DECK = """* tiny deck
.param vdd=1.80 tc=25 cload=3f
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include part.spice
.end
"""


@pytest.fixture
def deck(tmp_path):
    (tmp_path / "part.spice").write_text("* part\n")
    path = tmp_path / "tiny.sp"
    path.write_text(DECK)
    return path


def fake_ngspice(tmp_path, body):
    path = tmp_path / "fake-ngspice"
    path.write_text(f"#!{sys.executable}\nimport sys\n{body}\n")
    path.chmod(0o755)
    return str(path)


# parsing

def test_parse_reads_every_line():
    text = "residual_y = 6.933241e-01\n\n  energy_toggle =  6.211371e-15\n"
    assert parse(text, EXPECTED) == {"residual_y": 0.6933241, "energy_toggle": 6.211371e-15}


def test_missing_measurement():
    with pytest.raises(BenchError, match="missing measurement energy_toggle"):
        parse("residual_y = 0.69\n", EXPECTED)


@pytest.mark.parametrize("line", [
    "energy_toggle 6.2e-15",
    "energy_toggle = 6.2e-15 from= 2.0e-07",
    "Error: measure energy_toggle failed",
])
def test_garbled_line(line):
    with pytest.raises(BenchError, match="cannot parse"):
        parse(f"residual_y = 0.69\n{line}\n", EXPECTED)


def test_value_that_is_no_number():
    with pytest.raises(BenchError, match="not a number"):
        parse("residual_y = 0.69\nenergy_toggle = 6.2fJ\n", EXPECTED)


@pytest.mark.parametrize("value", ["nan", "-nan", "NaN", "inf"])
def test_nan(value):
    with pytest.raises(BenchError, match="energy_toggle is"):
        parse(f"residual_y = 0.69\nenergy_toggle = {value}\n", EXPECTED)


def test_name_given_twice():
    with pytest.raises(BenchError, match="twice"):
        parse("residual_y = 0.69\nresidual_y = 0.70\nenergy_toggle = 1e-15\n", EXPECTED)


# run folder

def test_prepare_sets_corner_and_parameters(deck, tmp_path):
    copy = prepare(deck, tmp_path / "run", "ss", {"vdd": "1.60", "tc": "100"})
    text = copy.read_text()
    assert "combined/sky130.lib.spice ss\n" in text
    assert ".param vdd=1.60 tc=100 cload=3f\n" in text
    assert f".include {tmp_path / 'part.spice'}\n" in text
    assert "num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_prepare_refuses_an_unknown_parameter(deck, tmp_path):
    with pytest.raises(BenchError, match="parameter load"):
        prepare(deck, tmp_path / "run", "tt", {"load": "10f"})


def test_prepare_refuses_a_missing_include(deck, tmp_path):
    (tmp_path / "part.spice").unlink()
    with pytest.raises(BenchError, match="part.spice is missing"):
        prepare(deck, tmp_path / "run", "tt", {})


def narrow_deck(tmp_path, corner):
    (tmp_path / "part.spice").write_text("* part\n")
    path = tmp_path / "narrow.sp"
    path.write_text("* narrow\n.param vdd=1.8\n" + "\n".join(model_lines(corner)) + "\n.include part.spice\n.end\n")
    return path


def test_prepare_keeps_the_narrow_include_of_its_corner(tmp_path):
    copy = prepare(narrow_deck(tmp_path, "ss"), tmp_path / "run", "ss", {}, narrowed=True)
    text = copy.read_text()
    assert ".include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice\n" in text
    assert f".include {tmp_path / 'part.spice'}\n" in text


def test_prepare_refuses_the_narrow_include_of_another_corner(tmp_path):
    with pytest.raises(BenchError, match="FET models of corner ff"):
        prepare(narrow_deck(tmp_path, "ss"), tmp_path / "run", "ff", {}, narrowed=True)


def test_prepare_refuses_a_section_where_the_narrow_include_is_expected(deck, tmp_path):
    with pytest.raises(BenchError, match="in place of a .lib section"):
        prepare(deck, tmp_path / "run", "tt", {}, narrowed=True)


# failures of ngspice

def test_ngspice_missing(deck, tmp_path):
    with pytest.raises(BenchError, match="not on PATH"):
        run(deck, EXPECTED, executable="ngspice-not-installed", runs=tmp_path / "runs")


def test_non_zero_exit(deck, tmp_path):
    executable = fake_ngspice(tmp_path, "print('Error: unknown subckt')\nsys.exit(1)")
    with pytest.raises(BenchError, match="exited with 1"):
        run(deck, EXPECTED, executable=executable, runs=tmp_path / "runs")


def test_no_results_written(deck, tmp_path):
    executable = fake_ngspice(tmp_path, "sys.exit(0)")
    with pytest.raises(BenchError, match="results.txt was not written"):
        run(deck, EXPECTED, executable=executable, runs=tmp_path / "runs")


def test_garbled_results_file(deck, tmp_path):
    body = "open('results.txt', 'w').write('residual_y = 0.69\\nenergy_toggle =\\n')"
    with pytest.raises(BenchError, match="cannot parse"):
        run(deck, EXPECTED, executable=fake_ngspice(tmp_path, body), runs=tmp_path / "runs")


def test_time_out(deck, tmp_path):
    executable = fake_ngspice(tmp_path, "import time\ntime.sleep(30)")
    with pytest.raises(BenchError, match="did not finish"):
        run(deck, EXPECTED, executable=executable, timeout=1, runs=tmp_path / "runs")


# one real run at tt

def test_residual_at_tt(tmp_path):
    bench = benches.residual("tt", runs=tmp_path)
    for rail in ("residual_y", "residual_y_n"):
        assert 0.3 < bench.results[rail] < 1.5

    # the charge of a toggle against an estimate of C V, a check on sign and units
    parts, total, charge, measured, clock = benches.hand_check(bench)
    assert 1 / 1.5 < measured / charge < 1.5
