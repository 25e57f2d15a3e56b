import sys

import pytest

from plaq.charz import jobs, tables
from plaq.charz.cells import EXTRACTED, LOGIC, deck
from plaq.charz.pool import Deck, Job, Pool
from plaq.charz.search import bisect, decide, pick_constraint, worst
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
    lanes = {"plaq_buf_x1": 2}
    states = [("plaq_buf_x1", *state) for state in jobs.side_states(LOGIC["plaq_buf_x1"])]
    path = tmp_path / "deck_tt.sp"
    path.write_text(deck("tt", "1.80", "25", cells, lanes))
    with Session(tmp_path / "s0") as session:
        session.load(path, "tt")
        bench = jobs.Bench(session, "tt", cells, lanes)
        bench.residual = jobs.residual(bench)["value"]
        result = jobs.enable(bench, 2.0, 10.0, states)["logic"]["plaq_buf_x1"]

    assert 0.6 < bench.residual < 0.8
    for label, entry in result.items():
        assert 0.3 < entry["delay"] < 3.0, label
        assert 0.1 < entry["transition"] < 3.0, label


# side states

def test_side_states_pair_every_datum_with_every_opposite_datum():
    states = jobs.side_states(LOGIC["plaq_and2_x1"])
    assert len(states) == 6
    assert ((1, 1), (0, 0)) in states and ((0, 0), (1, 1)) in states
    assert all(LOGIC["plaq_and2_x1"].output(datum) != LOGIC["plaq_and2_x1"].output(previous) for datum, previous in states)


def test_a_rail_that_the_datum_does_not_need_is_skipped():
    problems, skipped = jobs.constraint_problems(LOGIC["plaq_and2_x1"], "setup_rise")
    assert ("A", (1, 0), (1, 1)) in skipped
    assert ("A", (1, 0), (1, 1)) not in problems
    assert ("B_N", (1, 0), (1, 1)) in problems


# the table pick

END = -5.25


def test_pick_takes_the_bracketed_limit_over_the_window_end_and_a_skipped_state():
    entries = {
        "A=0B=1 after A=0B=0": {"limit": END, "end": True},
        "A=0B=1 after A=1B=1": {"limit": 1.16, "end": False},
    }
    assert pick_constraint(entries) == (1.16, "A=0B=1 after A=1B=1", None)
    assert pick_constraint(dict(reversed(list(entries.items())))) == (1.16, "A=0B=1 after A=1B=1", None)


def test_pick_publishes_the_window_end_with_a_note_where_every_state_holds():
    entries = {"A=1B=0 after A=1B=1": {"limit": END, "end": True}, "A=0B=0 after A=1B=1": {"limit": END, "end": True}}
    value, label, note = pick_constraint(entries)
    assert value == END and label == "A=1B=0 after A=1B=1"
    assert "permissive end" in note and label in note


def test_pick_with_no_needed_state():
    assert pick_constraint({}) == (None, None, "no side state sets this constraint")
    assert pick_constraint({"A=1 after A=0": {"absent": "held"}})[0] is None


def fake_check(limits):
    # an item holds when its time is at least its limit; absent (None) it holds only where its limit is None
    def check(items, times):
        return [limits[item] is None if time is None else limits[item] is not None and time >= limits[item]
                for item, time in zip(items, times)]
    return check


def test_decide_finds_each_limit_and_the_window_end():
    limits = {"held": None, "bracketed": 1.16, "early": -9.0}
    entries = decide(fake_check(limits), list(limits), 4.0, -6.0, 14, str)
    assert "absent" in entries["held"]
    assert decide(fake_check(limits), ["held"], 4.0, -6.0, 14, str, absent_is_limit=True)["held"] == {"limit": -6.0, "end": True}
    assert entries["early"] == {"limit": -6.0, "end": True}
    assert entries["bracketed"]["end"] is False
    assert 1.16 <= entries["bracketed"]["limit"] < 1.16 + 0.01


def test_decide_stops_on_a_needed_rail_that_fails_at_its_passing_end():
    with pytest.raises(CharzError, match="restrictive end"):
        decide(fake_check({"late": 5.0}), ["late"], 4.0, -6.0, 14, lambda item: f"plaq_xor2_x1 A_N at {item}")


# the pool's choice of the next job

def pool_of(specs, loaded=None):
    decks = {deck for deck, _ in specs}
    pool = Pool([Deck(name, "tt", None, None) for name in sorted(decks)],
                [Job("tt", (number,), None, deck, rank=rank) for number, (deck, rank) in enumerate(specs)], None, 8)
    pool.loaded = dict(loaded or {})
    return pool, list(pool.jobs.values())


def test_pool_takes_the_lowest_rank_first_and_keeps_its_deck_within_a_rank():
    pool, jobs_ = pool_of([("table", 3), ("screen", 0), ("table", 3)], {0: "table"})
    assert pool._choose(jobs_, "table").deck == "screen"
    pool, jobs_ = pool_of([("other", 3), ("table", 3)], {0: "table"})
    assert pool._choose(jobs_, "table").deck == "table"


def test_pool_prefers_a_free_deck_and_shares_a_held_one_only_with_enough_work():
    pool, jobs_ = pool_of([("held", 3), ("free", 3)], {1: "held"})
    assert pool._choose(jobs_, None).deck == "free"
    pool, jobs_ = pool_of([("held", 3)] * 2 + [("running", 3)], {1: "held"})
    jobs_[2].state = "running"
    assert pool._choose(jobs_[:2], None) is None
    pool, jobs_ = pool_of([("held", 3)] * 3, {1: "held"})
    assert pool._choose(jobs_, None).deck == "held"


def test_pool_takes_any_ready_job_when_nothing_runs():
    pool, jobs_ = pool_of([("held", 3)], {1: "held"})
    assert pool._choose(jobs_, None).deck == "held"


def test_screening_keeps_every_side_state_that_ties_at_the_window_end():
    screen = {"cells": {"plaq_xor2_x1": {"A_N": {
        "A=0B=1 after A=0B=0": {"limit": END, "end": True},
        "A=0B=1 after A=1B=1": {"limit": END, "end": True},
        "A=0B=0 after A=1B=0": {"limit": 1.0, "end": False},
    }, "B": {"A=0B=1 after A=0B=0": {"absent": "held"}}}}}
    assert tables.chosen_constraints(screen, "plaq_xor2_x1") == {"A_N": ["A=0B=0 after A=1B=0"]}
    del screen["cells"]["plaq_xor2_x1"]["A_N"]["A=0B=0 after A=1B=0"]
    assert tables.chosen_constraints(screen, "plaq_xor2_x1") == {"A_N": ["A=0B=1 after A=0B=0", "A=0B=1 after A=1B=1"]}
