import sys

import pytest

from plaq.charz import jobs
from plaq.charz.cells import EXTRACTED, deck
from plaq.charz.search import bisect, worst
from plaq.charz.session import CharzError, Session, parse_measures


# bisection

@pytest.mark.parametrize("answer", [1.2345, -0.5])
def test_bisection_lands_just_inside_its_answer(answer):
    steps = 12
    resolution = 20.0 / 2 ** steps
    limit = bisect(lambda time: time >= answer, 10.0, -10.0, steps)
    assert answer <= limit < answer + resolution
    assert not limit - resolution >= answer


def test_bisection_that_never_brackets_fails():
    with pytest.raises(CharzError, match="does not bracket"):
        bisect(lambda time: True, 10.0, -10.0, 8)
    with pytest.raises(CharzError, match="does not bracket"):
        bisect(lambda time: False, 10.0, -10.0, 8)


# side states

@pytest.mark.parametrize("order", [1, -1])
def test_worst_side_state_takes_the_larger_delay_in_either_order(order):
    candidates = [("A=0", 0.81), ("A=1", 0.93)][::order]
    assert worst(candidates) == ("A=1", 0.93)


def test_worst_side_state_skips_missing_limits():
    assert worst([("A=0", None), ("A=1", -3.1)]) == ("A=1", -3.1)
    assert worst([("A=0", None)]) is None


# ngspice output

GOOD = ["ngspice 12 -> meas tran d trig v(pc) val=0.9 rise=1 targ v(y) val=0.9 rise=1", "d                   =  6.274331e-10 targ=  1.112743e-08 trig=  1.050000e-08"]


def test_measure_line_is_read():
    assert parse_measures(GOOD, ["d"]) == {"d": 6.274331e-10}


@pytest.mark.parametrize("lines, message", [
    (["d = 6.27e-1O"], "not a number"),
    (["d 6.274331e-10"], "no value for d"),
    ([], "no value for d"),
    (["Error: measure  d  when(WHEN) : out of interval", " meas tran d when v(y)=0.9 failed!"], "out of interval"),
    (["d = nan"], "is nan"),
    (GOOD + GOOD[1:], "given twice"),
])
def test_bad_measure_output_fails(lines, message):
    with pytest.raises(CharzError, match=message):
        parse_measures(lines, ["d"])


# sessions

@pytest.mark.parametrize("body", [".include /nonexistent/nokit.spice", "xbad a 0 nosuchsubckt"])
def test_deck_with_an_error_fails(tmp_path, body):
    path = tmp_path / "bad.sp"
    path.write_text(f"* deck with an error\nv1 a 0 1\n{body}\n.end\n")
    session = Session(tmp_path / "run")
    with pytest.raises(CharzError):
        try:
            session.load(path, "tt")
        finally:
            session.close()


def test_missing_ngspice_fails(tmp_path):
    session = Session(tmp_path / "run", executable="nokit-ngspice")
    with pytest.raises(CharzError, match="not on PATH"):
        session.start()


def test_ngspice_that_dies_fails(tmp_path):
    fake = tmp_path / "fake-ngspice"
    fake.write_text(f"#!{sys.executable}\nimport sys\nsys.stdin.readline()\nprint('Segmentation fault')\nsys.exit(139)\n")
    fake.chmod(0o755)
    session = Session(tmp_path / "run", executable=str(fake))
    with pytest.raises(CharzError, match="ended"):
        session.command("tran 1n 10n")
    session.close()


# one real grid point

def test_enable_rise_of_the_buffer_at_tt(tmp_path):
    cells = ["plaq_buf_x1"]
    lanes = jobs.lane_counts(cells)
    path = tmp_path / "deck_tt.sp"
    path.write_text(deck("tt", "1.80", "25", cells, lanes))
    with Session(tmp_path / "s0") as session:
        session.load(path, "tt")
        bench = jobs.Bench(session, "tt", cells, lanes)
        bench.residual = jobs.residual(bench)["value"]
        result = jobs.enable(bench, 2.0, 10.0)["logic"]["plaq_buf_x1"]

    assert 0.6 < bench.residual < 0.8
    for label, entry in result.items():
        assert 0.3 < entry["delay"] < 3.0, label
        assert 0.1 < entry["transition"] < 3.0, label
