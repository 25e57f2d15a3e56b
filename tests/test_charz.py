import sys
from types import SimpleNamespace

import pytest

from plaq.charz import __main__ as charz_main
from plaq.charz import jobs, tables
from plaq.charz.cells import LOGIC, deck
from plaq.charz.pool import Deck, Job, Pool
from plaq.charz.jobs import side_label
from plaq.charz.search import bisect, decide, pick_constraint, seeded, worst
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


def test_screening_sweeps_the_first_of_the_side_states_that_tie_at_the_window_end():
    screen = {"cells": {"plaq_xor2_x1": {"A_N": {
        "A=0B=1 after A=0B=0": {"limit": END, "end": True},
        "A=0B=1 after A=1B=1": {"limit": END, "end": True},
        "A=0B=0 after A=1B=0": {"limit": 1.0, "end": False},
    }, "B": {"A=0B=1 after A=0B=0": {"absent": "held"}}}}}
    assert tables.chosen_constraints([screen], "plaq_xor2_x1") == {"A_N": ["A=0B=0 after A=1B=0"]}
    del screen["cells"]["plaq_xor2_x1"]["A_N"]["A=0B=0 after A=1B=0"]
    assert tables.chosen_constraints([screen], "plaq_xor2_x1") == {"A_N": ["A=0B=1 after A=0B=0"]}


# constraint tables safe at every point

AND2 = "plaq_and2_x1"
FAST, MIDDLE, SLOW = (0.1, 0.1), (2.0, 1.0), (10.0, 5.0)


def screen_of(values):
    return {"cells": {AND2: {"B": {label: {"limit": value, "end": False} for label, value in values}}}}


@pytest.mark.parametrize("order", [1, -1])
def test_screening_takes_the_larger_limit_in_either_order(order):
    values = [("A=1B=1 after A=0B=0", 0.81), ("A=1B=1 after A=1B=0", 0.93)][::order]
    assert tables.chosen_constraints([screen_of(values)], AND2) == {"B": ["A=1B=1 after A=1B=0"]}


def test_screening_keeps_the_worst_state_of_each_point():
    fast = screen_of([("A=1B=1 after A=0B=0", 0.30), ("A=1B=1 after A=1B=0", 0.20)])
    slow = screen_of([("A=1B=1 after A=0B=0", 1.10), ("A=1B=1 after A=1B=0", 1.40)])
    assert sorted(tables.chosen_constraints([fast, slow], AND2)["B"]) == ["A=1B=1 after A=0B=0", "A=1B=1 after A=1B=0"]


def test_screening_sweeps_the_first_state_of_a_tie_and_runs_the_other_at_the_published_value(monkeypatch):
    values = [("A=1B=1 after A=0B=0", 0.93), ("A=1B=1 after A=1B=0", 0.93)]
    assert tables.chosen_constraints([screen_of(values)], AND2)["B"] == ["A=1B=1 after A=0B=0"]

    # tied at both screening points, and the second the more restrictive in the middle of the table
    problems = b_problems("setup_rise")
    labels = [side_label(LOGIC[AND2], datum, previous) for _, _, datum, previous in problems]
    limits = {label: {FAST: -2.0, MIDDLE: -3.0, SLOW: -4.0} for label in labels}
    limits[labels[0]] = {FAST: -1.0, MIDDLE: -1.5, SLOW: -2.0}
    limits[labels[1]] = {FAST: -1.0, MIDDLE: -1.2, SLOW: -2.0}
    fake_points(monkeypatch, limits)
    chosen, result = publish("setup_rise", problems, MIDDLE)
    assert [side_label(LOGIC[AND2], *state[2:]) for state in chosen] == [labels[0]]
    value, label, _ = pick_constraint(result["cells"][AND2]["B"])
    assert label == labels[1] and -1.2 <= value < -1.2 + 0.05


def fake_points(monkeypatch, limits):
    """Each side state holds from its limit at a table point on, and a rail left absent never holds."""
    def check(self, items, times):
        verdicts = []
        for (prefix, (name, rail, datum, previous)), time in zip(items, times):
            limit = limits[side_label(LOGIC[name], datum, previous)][(self.pc_slew, self.data_slew)]
            verdicts.append(time is not None and time >= limit)
        return verdicts
    monkeypatch.setattr(jobs.Search, "check", check)


def fake_bench(problems):
    return SimpleNamespace(lanes={AND2: len(problems)}, corner="tt", supply=1.8, residual=0.7)


def b_problems(kind):
    return [(AND2, *problem) for problem in jobs.constraint_problems(LOGIC[AND2], kind)[0] if problem[0] == "B"]


def publish(kind, problems, point):
    bench = fake_bench(problems)
    screens = [jobs.constraint(bench, kind, *screen, problems) for screen in (FAST, SLOW)]
    chosen = [(AND2, rail, *state) for rail, labels in tables.chosen_constraints(screens, AND2).items()
              for state in tables.states_of(screens[0]["cells"][AND2][rail], labels)]
    swept = jobs.constraint(bench, kind, *point, chosen)
    return chosen, jobs.constraint_point(bench, kind, *point, swept, problems)


def test_a_state_worst_only_off_the_diagonal_is_published_at_its_point(monkeypatch):
    problems = b_problems("setup_rise")
    labels = [side_label(LOGIC[AND2], datum, previous) for _, _, datum, previous in problems]
    assert len(labels) >= 3
    limits = {label: {FAST: -1.0, MIDDLE: -2.0, SLOW: -3.0} for label in labels}
    limits[labels[0]] = {FAST: -0.5, MIDDLE: -1.5, SLOW: -2.5}
    limits[labels[-1]] = {FAST: -0.9, MIDDLE: -1.2, SLOW: -2.9}
    fake_points(monkeypatch, limits)

    chosen, result = publish("setup_rise", problems, MIDDLE)
    assert [side_label(LOGIC[AND2], *state[2:]) for state in chosen] == [labels[0]]
    value, label, _ = pick_constraint(result["cells"][AND2]["B"])
    assert label == labels[-1]
    assert -1.2 <= value < -1.2 + 0.05
    assert result["searched"] == 1 and result["held"] == len(labels) - 2
    assert all("held_at" in result["cells"][AND2]["B"][other] for other in labels[1:-1])


def test_a_hold_is_never_published_before_the_end_of_the_pc_rise(monkeypatch):
    problems = b_problems("hold_fall")
    labels = [side_label(LOGIC[AND2], datum, previous) for _, _, datum, previous in problems]
    floor = jobs.hold_floor(SLOW[0])
    assert floor == pytest.approx(0.4 * 10.0 / 0.6)
    limits = {label: {FAST: -1.0, MIDDLE: -3.0, SLOW: -21.0} for label in labels}
    limits[labels[1]] = {FAST: 0.05, MIDDLE: 1.5, SLOW: floor + 0.3}
    fake_points(monkeypatch, limits)
    bench = fake_bench(problems)

    early = jobs.constraint(bench, "hold_fall", *SLOW, [problems[0]])
    value, label, note = pick_constraint(early["cells"][AND2]["B"])
    assert value == floor and "end of the PC rise" in note

    late = jobs.constraint(bench, "hold_fall", *SLOW, problems)
    value, label, note = pick_constraint(late["cells"][AND2]["B"])
    assert label == labels[1] and floor + 0.3 <= value < floor + 0.3 + 0.2 and note is None


# searches seeded from a neighbouring point

FIXED = lambda value: 0.01

def threshold_check(limits, calls):
    def check(items, times):
        calls.append(list(times))
        return [time >= limits[item] for item, time in zip(items, times)]
    return check


def test_a_window_that_brackets_is_searched_to_its_resolution():
    calls = []
    found = seeded(threshold_check({"a": 1.16}, calls), ["a"], {"a": (1.3, 1.0, False)}, (6.0, -6.0), str, FIXED)
    assert found["a"]["widened"] == 0 and found["a"]["end"] is False
    assert 1.16 <= found["a"]["limit"] < 1.17
    assert calls[:2] == [[1.3], [1.0]] and len(calls) == 2 + 5


def test_a_window_that_misses_widens_toward_its_failing_side_once():
    calls = []
    found = seeded(threshold_check({"late": 1.5, "early": 0.8}, calls), ["late", "early"],
                   {"late": (1.3, 1.0, False), "early": (1.3, 1.0, False)}, (6.0, -6.0), str, FIXED)
    assert found["late"]["widened"] == 1 and 1.5 <= found["late"]["limit"] < 1.51
    assert found["early"]["widened"] == 1 and 0.8 <= found["early"]["limit"] < 0.81


def test_a_known_failing_end_is_not_run_again():
    calls = []
    found = seeded(threshold_check({"a": 1.16}, calls), ["a"], {"a": (1.3, 1.0, True)}, (6.0, -6.0), str, FIXED)
    assert [1.0] not in calls and 1.16 <= found["a"]["limit"] < 1.17


def test_a_window_that_never_brackets_publishes_the_permissive_end_or_stops():
    found = seeded(threshold_check({"a": -9.0}, []), ["a"], {"a": (1.3, 1.0, False)}, (6.0, -6.0), str, FIXED)
    assert found["a"] == {"limit": -6.0, "end": True, "widened": 4}
    with pytest.raises(CharzError, match="restrictive end"):
        seeded(threshold_check({"a": 7.0}, []), ["a"], {"a": (1.3, 1.0, False)}, (6.0, -6.0), lambda item: f"plaq_and2_x1 {item}", FIXED)


def test_an_empty_window_stops_the_search():
    with pytest.raises(CharzError, match="cannot be searched"):
        seeded(threshold_check({"a": 1.0}, []), ["a"], {"a": (1.0, 1.0, False)}, (6.0, -6.0), str, FIXED)


def test_a_search_ends_at_the_resolution_of_the_value_it_finds_not_of_its_seed():
    # a seed far below the limit would set a coarse resolution of its own
    found = seeded(threshold_check({"a": 0.2583}, []), ["a"], {"a": (-1.0, -1.6, False)}, (8.75, -6.75), str, jobs.search_resolution)
    assert 0.2583 <= found["a"]["limit"] <= 0.2583 + jobs.search_resolution(0.2583)


def test_the_neighbour_of_a_point_is_its_previous_pc_transition_or_data_transition():
    assert charz_main.neighbour((2.0, 1.0)) == (0.1, 1.0)
    assert charz_main.neighbour((10.0, 0.1)) == (2.0, 0.1)
    assert charz_main.neighbour((6.0, 1.0)) == (2.0, 1.0)
    assert charz_main.neighbour((0.1, 5.0)) == (0.1, 1.0)


def test_seeds_follow_the_slope_between_the_screening_points():
    problem = (AND2, "B", (1, 1), (0, 0))
    label = side_label(LOGIC[AND2], (1, 1), (0, 0))
    screens = [screen_of([(label, 0.25)]), screen_of([(label, 6.67)])]
    near = screen_of([(label, 1.49)])
    span = lambda slew, data: slew / 0.6 + data / 0.2
    found = tables.seeds("hold_fall", near, screens, [FAST, SLOW], (0.1, 1.0), MIDDLE, [problem])
    slope = (6.67 - 0.25) / (span(*SLOW) - span(*FAST))
    seed, spread = found[problem]
    assert seed == pytest.approx(1.49 + slope * (span(*MIDDLE) - span(0.1, 1.0)))
    change = span(*MIDDLE) - span(0.1, 1.0)
    assert spread == pytest.approx(max(slope * change, 0.25 * change))
    held = [screen_of([(label, 0.25)]), {"cells": {AND2: {"B": {label: {"limit": 6.67, "end": True, "floor": True}}}}}]
    assert tables.seeds("hold_fall", near, held, [FAST, SLOW], (0.1, 1.0), MIDDLE, [problem]) == {problem: (1.49, 0.5 * change)}
    assert tables.seeds("hold_fall", screen_of([]), screens, [FAST, SLOW], (0.1, 1.0), MIDDLE, [problem]) == {problem: None}


def test_seeds_along_a_row_follow_the_slope_from_the_point_before():
    problem = (AND2, "B", (1, 1), (0, 0))
    label = side_label(LOGIC[AND2], (1, 1), (0, 0))
    screens = [screen_of([(label, 0.25)]), screen_of([(label, 6.67)])]
    before, near = screen_of([(label, 1.49)]), screen_of([(label, 1.70)])
    found = tables.seeds("hold_fall", near, screens, [FAST, SLOW], MIDDLE, (10.0, 1.0), [problem], before, (0.1, 1.0))
    slope = (1.70 - 1.49) / (2.0 / 0.6 - 0.1 / 0.6)
    change = slope * (10.0 / 0.6 - 2.0 / 0.6)
    assert found[problem] == (pytest.approx(1.70 + change), pytest.approx(0.5 * change))
    held = {"cells": {AND2: {"B": {label: {"held_at": 1.5}, "other": {"limit": 1.5, "end": False}}}}}
    found = tables.seeds("hold_fall", near, screens, [FAST, SLOW], MIDDLE, (10.0, 1.0), [problem], held, (0.1, 1.0))
    assert found[problem][0] == pytest.approx(1.70 + (1.70 - 1.5) / (2.0 / 0.6 - 0.1 / 0.6) * (10.0 / 0.6 - 2.0 / 0.6))


def test_the_point_before_along_a_row():
    assert charz_main.earlier((10.0, 1.0)) == (2.0, 1.0)
    assert charz_main.earlier((0.1, 1.0)) is None


def test_constraint_screening_decks_hold_at_most_a_batch_of_lanes(tmp_path):
    # a deck of every needed side state costs each lane the time steps of all the others
    from plaq.charz import __main__ as charz_main

    plan = charz_main.Plan("tt", tmp_path)
    sizes = {}
    plan.deck = lambda name, cells, lanes, held=False, saved=(): sizes.setdefault(name, lanes) and name
    charz_main.logic_jobs(plan, "plaq_mux2_x1")
    screens = {name: size for name, size in sizes.items() if name.endswith("screen") and "enable" not in name}
    assert len(screens) == 3 and all(size == charz_main.LANES_A_DECK for size in screens.values())
    problems = charz_main.jobs.constraint_problems(charz_main.LOGIC["plaq_mux2_x1"], "setup_rise")[0]
    assert len(problems) > charz_main.LANES_A_DECK


# enable tables: every side state at every point

def enable_plan(tmp_path, name):
    plan = charz_main.Plan("tt", tmp_path)
    sizes = {}
    plan.deck = lambda deck_name, cells, lanes, held=False, saved=(): sizes.setdefault(deck_name, lanes) and deck_name
    charz_main.logic_jobs(plan, name)
    return plan, sizes


def test_every_side_state_runs_at_every_enable_point_in_batches(tmp_path):
    plan, sizes = enable_plan(tmp_path, "plaq_mux2_x1")
    every = jobs.side_states(LOGIC["plaq_mux2_x1"])
    assert sizes["plaq_mux2_x1 enable"] == charz_main.LANES_A_DECK < len(every)
    for kind in ("enable", "enable_fall"):
        keys = [job.key for job in plan.jobs if job.key[0] == kind]
        batches = len(every) // charz_main.LANES_A_DECK
        assert len(keys) == len(jobs.PC_INDEX) * len(jobs.LOADS) * batches
        assert {key[2:4] for key in keys} == {(slew, load) for slew in jobs.PC_INDEX for load in jobs.LOADS}
    assert len([job for job in plan.jobs if job.key[0] == "pc_charge"]) == len(every) // charz_main.LANES_A_DECK


def arc_results(values, kind="enable"):
    """Results of two batches of plaq_buf_x1 at every point: values is {(batch, label): (output, delay)} at every point."""
    results = {}
    for slew in jobs.PC_INDEX:
        for load in jobs.LOADS:
            for batch in (0, 1):
                entries = {label: {"output": output, "delay": delay, "transition": delay, "energy": delay, "disable": delay}
                           for (number, label), (output, delay) in values.items() if number == batch}
                results[(kind, "plaq_buf_x1", slew, load, batch)] = {"logic": {"plaq_buf_x1": entries}} if kind == "enable" else {"plaq_buf_x1": entries}
    return results


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_an_enable_entry_is_the_slowest_side_state_across_batches(first, second):
    results = arc_results({(0, "a"): ("Y", first), (1, "b"): ("Y", second), (0, "c"): ("Y_N", 0.9)})
    entries = tables.arc_entries(results, "enable", "plaq_buf_x1", 2.0, 3.0)
    assert set(entries) == {"a", "b", "c"}
    assert tables.slowest(entries, "Y", "delay", "here") == (0.3, "a" if first > second else "b")
    assert tables.slowest(entries, "Y_N", "delay", "here") == (0.9, "c")


def test_an_enable_point_with_no_run_or_no_state_fails():
    results = arc_results({(0, "a"): ("Y", 0.2)})
    with pytest.raises(CharzError, match="no enable_fall run at 2.0 ns and 3.0 fF"):
        tables.arc_entries(results, "enable_fall", "plaq_buf_x1", 2.0, 3.0)
    with pytest.raises(CharzError, match="no side state gives Y_N"):
        tables.slowest(tables.arc_entries(results, "enable", "plaq_buf_x1", 2.0, 3.0), "Y_N", "delay", "here")
    results = arc_results({(0, "a"): ("Y", float("nan"))})
    with pytest.raises(CharzError, match="no figure"):
        tables.slowest(tables.arc_entries(results, "enable", "plaq_buf_x1", 2.0, 3.0), "Y", "delay", "here")


def test_a_table_takes_a_different_side_state_where_another_is_slower(monkeypatch):
    # a slower at the fastest PC, b everywhere else: each entry names its own state
    results = {}
    for slew in jobs.PC_INDEX:
        for load in jobs.LOADS:
            a, b = (0.5, 0.1) if slew == jobs.PC_INDEX[0] else (0.1, 0.2)
            for kind in ("enable", "enable_fall"):
                entries = {label: {"output": output, "delay": value, "transition": value, "energy": value, "disable": value}
                           for label, output, value in (("a", "Y", a), ("b", "Y", b), ("c", "Y_N", 0.3), ("d", "Y_N", 0.3))}
                results[(kind, "plaq_buf_x1", slew, load, 0)] = {"logic": {"plaq_buf_x1": entries}} if kind == "enable" else {"plaq_buf_x1": entries}
    arc = tables.logic_arcs("plaq_buf_x1", results)[0]
    assert arc["pin"] == "Y"
    assert arc["cell_fall"][0] == [0.5] * len(jobs.LOADS) and arc["cell_fall"][1] == [0.2] * len(jobs.LOADS)
    assert arc["side_states"]["cell_fall"][0] == ["a"] * len(jobs.LOADS)
    assert arc["side_states"]["cell_rise"][-1] == ["b"] * len(jobs.LOADS)
