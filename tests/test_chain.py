import pytest

from plaq import chain
from plaq.chain import ChainError, decide, disagreements, spice_levels, verilog_levels

CYCLES = 3


def table(value=1):
    return {key: value for key in chain.judged(CYCLES)}


def spice_results(y=1.8, y_n=0.0):
    return {chain.measure_name(stage, rail, cycle): (y if rail == "y" else y_n)
            for stage, cycle in chain.judged(CYCLES) for rail in ("y", "y_n")}


def verilog_text(y="1", y_n="0"):
    return "\n".join(f"level {stage} {cycle} {y} {y_n}" for stage, cycle in chain.judged(CYCLES)) + "\n"


# comparison

def test_equal_tables_agree():
    assert disagreements({"expected": table(), "iverilog": table(), "ngspice": table()}) == []


def test_unequal_tables_fail_in_both_orders():
    assert len(disagreements({"iverilog": table(1), "ngspice": table(0)})) == len(chain.judged(CYCLES))
    assert len(disagreements({"ngspice": table(0), "iverilog": table(1)})) == len(chain.judged(CYCLES))


def test_one_stage_at_one_hold_fails():
    wrong = table()
    wrong[("s2", 1)] = 0
    lines = disagreements({"expected": table(), "iverilog": table(), "ngspice": wrong})
    assert lines == ["s2 cycle 1: expected 1, iverilog 1, ngspice 0"]


def test_undecided_fails_even_when_the_others_agree():
    undecided = table()
    undecided[("s0", 0)] = None
    lines = disagreements({"expected": table(), "iverilog": table(), "ngspice": undecided})
    assert lines == ["s0 cycle 0: expected 1, iverilog 1, ngspice undecided"]


def test_missing_hold_fails():
    short = table()
    del short[("s3", 2)]
    assert disagreements({"expected": table(), "ngspice": short}) == ["s3 cycle 2: expected 1, ngspice missing"]


# levels

@pytest.mark.parametrize("y, y_n, datum", [
    (1.62, 0.18, 1), (0.18, 1.62, 0),
    (1.61, 0.0, None), (1.8, 0.19, None), (0.9, 0.0, None), (0.69, 0.69, None), (1.8, 1.8, None),
])
def test_a_level_between_10_and_90_percent_is_undecided(y, y_n, datum):
    assert decide(y, y_n, 1.8) == datum


def test_undecided_spice_level_never_passes():
    results = spice_results()
    results[chain.measure_name("s1", "y", 2)] = 1.2
    levels, _ = spice_levels(results, 1.8, CYCLES)
    assert levels[("s1", 2)] is None
    assert disagreements({"expected": table(), "ngspice": levels})


def test_missing_spice_measure_fails():
    results = spice_results()
    del results[chain.measure_name("s3", "y_n", 1)]
    with pytest.raises(ChainError, match="s3_y_n_1"):
        spice_levels(results, 1.8, CYCLES)


@pytest.mark.parametrize("y, y_n, datum", [("1", "0", 1), ("0", "1", 0), ("z", "z", None), ("x", "x", None), ("1", "1", None)])
def test_verilog_levels(y, y_n, datum):
    levels, _ = verilog_levels(verilog_text(y, y_n), CYCLES)
    assert set(levels.values()) == {datum}


def test_missing_verilog_output_fails():
    text = "".join(line + "\n" for line in verilog_text().splitlines() if line != "level s1 2 1 0")
    with pytest.raises(ChainError, match="no level"):
        verilog_levels(text, CYCLES)
    with pytest.raises(ChainError, match="no level"):
        verilog_levels("", CYCLES)


def test_repeated_verilog_output_fails():
    with pytest.raises(ChainError, match="twice"):
        verilog_levels(verilog_text() + "level s0 0 1 0\n", CYCLES)


# stimulus

def level_at(points, time):
    for (start, before), (end, after) in zip(points, points[1:]):
        if start <= time <= end:
            return before if end == start else before + (after - before) * (time - start) / (end - start)
    return points[-1][1]


@pytest.mark.parametrize("late", [False, True])
def test_inputs_keep_the_four_phase_discipline(late):
    data = chain.late_data() if late else chain.random_data(7, 6)
    waves = chain.stimulus(data, late)
    for stage in chain.STAGES:
        clock = waves[f"pc{stage.phase}"]
        for _, source in stage.inputs:
            if source not in chain.SOURCES:
                continue
            for rail in (source, f"{source}_n"):
                points = waves[rail]
                for (start, before), (end, after) in zip(points, points[1:]):
                    if after > before and not (late and source == "a"):
                        # a rail rises only while its stage's PC is low
                        assert level_at(clock, start) == 0 and level_at(clock, end) == 0
                    if after < before:
                        # and returns to 00 while it is high
                        assert level_at(clock, start) == 1 and level_at(clock, end) == 1


def test_late_datum_arrives_after_the_midpoint():
    waves = chain.stimulus(chain.late_data(), late=True)
    rises = [time for time, level in chain.events(waves["a"]) if level == 1]
    assert rises and all(abs((time - chain.midpoint(1, 0)) % chain.PERIOD - chain.LATE) < 1e-6 for time in rises)


def test_expected_levels_follow_the_functions():
    data = {"a": [1, 1, 0], "b": [1, 0, 1], "c": [0, 0, 1], "d": [0, 1, 0], "e": [0, 0, 1], "f": [0, 1, 1]}
    levels = chain.expected_levels(data)
    assert [levels[("s1", cycle)] for cycle in range(3)] == [1, 0, 0]
    assert [levels[("s2", cycle)] for cycle in range(3)] == [1, 0, 1]
    assert [levels[("s3", cycle)] for cycle in range(3)] == [1, 1, 1]
    assert [levels[("s4", cycle)] for cycle in range(3)] == [1, 0, 1]
    assert [levels[("s5", cycle)] for cycle in range(3)] == [1, 0, 1]


# one short run of both simulations

def test_four_cycles_at_tt_agree(tmp_path, monkeypatch):
    monkeypatch.setattr(chain, "FOLDER", tmp_path)
    monkeypatch.setattr(chain, "RUNS", tmp_path / "runs")
    report = tmp_path / "chain.md"
    assert chain.main(["--cycles", "4", "--no-late", "--no-rom", "--report", str(report)]) == 0
    assert "| tt | 24 | 0 |" in report.read_text()
