import math
import re

import numpy
import pytest

from plaq import benches, rom_bench
from plaq.rom import SBOX
from plaq.views.rom import every_pair

DECK = rom_bench.BENCH.read_text()
CDL = benches.ROOT / "cells" / "plaq_rom16" / "plaq_rom16.cdl"
PULSE = re.compile(r"^Vpc(\d) pc\1 0 PULSE\(0 \{vdd\} (\S+)n 10n 10n 10n 40n\)$", re.MULTILINE)


def elements(text):
    """(name, nodes) of every element line, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text.split(".control")[0])
    found = []
    for line in joined.splitlines():
        if line and line[0].upper() in "VIBEFGHCRX":
            words = line.split()
            found.append((words[0], words[1:3]))
    return found


def fake_ngspice(tmp_path, lines, code=0):
    path = tmp_path / "ngspice"
    echoes = "".join(f"echo '{line}'\n" for line in lines)
    results = "errors = 0\nhigh_min = 1\nlow_max = 0\nenergy_fj = 1\n"
    path.write_text(f"#!/bin/sh\n{echoes}cat > results.txt <<EOF\n{results}EOF\nexit {code}\n")
    path.chmod(0o755)
    return str(path)


# the deck

def test_committed_deck_is_the_generated_one():
    assert DECK == rom_bench.deck(rom_bench.bench_order())


def test_four_phases_a_quarter_apart():
    delays = {int(phase): float(delay) for phase, delay in PULSE.findall(DECK)}
    assert delays == {0: 10, 1: 20, 2: 30, 3: 0}


def test_no_source_drives_a_data_rail():
    rails = {f"d{bit}{suffix}" for bit in range(4) for suffix in ("", "_n")}
    loads = {}
    for name, nodes in elements(DECK):
        if name[0].upper() in "VIBEFGH":
            assert not rails & {node.lower() for node in nodes}, name
        if name[0].upper() == "C":
            loads[nodes[0]] = nodes[1]
    assert {rail: loads.get(rail) for rail in rails} == {rail: "0" for rail in rails}
    assert re.search(r"^\.param vdd=1\.80 cload=3f$", DECK, re.MULTILINE)


def test_instance_follows_the_subcircuit_ports():
    ports = next(line for line in CDL.read_text().splitlines() if line.lower().startswith(".subckt plaq_rom16")).split()[2:]
    nodes = rom_bench.instance().split()[1:-1]
    assert [port.lower() for port in ports] == ["vgnd" if node == "0" else node for node in nodes]
    assert rom_bench.instance() in DECK


def test_address_follows_pc3_and_changes_while_it_is_low():
    for bit in range(4):
        assert f"Ba{bit} a{bit} 0 V = v(pc3) * v(bit_a{bit})" in DECK
        assert f"Ba{bit}_n a{bit}_n 0 V = v(pc3) * (1 - v(bit_a{bit}))" in DECK
    pc3 = dict(PULSE.findall(DECK))["3"]
    changes = [float(value) for value in re.findall(r"^\+ (\S+)n \d (\S+)n \d", DECK, re.MULTILINE) for value in value]
    assert changes
    for change in changes:
        # pc3 is low for the last quarter of its period
        assert 30 < (change - float(pc3)) % 40 < 40


def test_judged_points_lie_in_the_hold_of_pc0():
    pc0 = float(dict(PULSE.findall(DECK))["0"])
    offset = float(re.search(r"let middle = \(cycle \* 40 \+ (\S+)\) \* 100", DECK).group(1))

    # one period after the address, halfway through the quarter in which pc0 is held high
    assert 40 <= offset < 80
    assert offset % 40 == pc0 + 15


def test_every_word_is_judged_once_after_the_word_before():
    order = rom_bench.bench_order()
    pairs = rom_bench.judged_pairs(order)
    assert sorted(address for _, address in pairs) == list(range(16))
    assert all(address == (previous + 1) % 16 for previous, address in pairs)
    assert f"repeat {len(pairs)}" in DECK
    assert f"if counted < {len(pairs)}" in DECK
    for bit in range(4):
        line = re.search(rf"^compose word_{bit} values (.*)$", DECK, re.MULTILINE).group(1).split()
        assert line == [str((SBOX[address] >> bit) & 1) for address in order]


def test_guards_and_figures():
    assert re.search(r"^if reached < \S+n$", DECK, re.MULTILINE)
    assert re.search(r"^if points < 72001$", DECK, re.MULTILINE)
    assert DECK.count("quit 1") == 3
    assert "set figures = ( errors high_min low_max energy_fj )" in DECK
    assert "energy_ned" not in DECK
    assert "echo \"read" not in DECK


# the study's order

@pytest.mark.parametrize("count", [1, 2, 3, 4, 7, 8])
def test_segments_read_every_pair_once(count):
    walk = every_pair()
    orders = rom_bench.segments(count)
    assert len(orders) == count
    pairs = [pair for order in orders for pair in rom_bench.judged_pairs(order)]
    assert pairs == rom_bench.pairs_of(walk)
    assert sorted(pairs) == [(first, second) for first in range(16) for second in range(16)]


def test_segments_refuse_more_runs_than_pairs():
    with pytest.raises(ValueError):
        rom_bench.segments(257)


# Pearson's r

X = [1.0, 2.0, 3.0, 4.0]
Y = [1.0, 3.0, 2.0, 5.0]


def test_pearson_against_the_written_formula():
    # deviations -1.5 -0.5 0.5 1.5 and -1.75 0.25 -0.75 2.25
    expected = 5.5 / math.sqrt(5.0 * 8.75)
    assert rom_bench.pearson_written(X, Y) == pytest.approx(expected, abs=1e-12)
    assert rom_bench.pearson(X, Y) == pytest.approx(expected, abs=1e-12)
    assert rom_bench.pearson(Y, X) == pytest.approx(expected, abs=1e-12)
    assert rom_bench.pearson(X, [-value for value in Y]) == pytest.approx(-expected, abs=1e-12)


def test_pearson_of_a_constant_series_is_refused():
    with pytest.raises(ValueError):
        rom_bench.pearson(X, [2.0] * 4)


def test_pearson_disagreement_stops(monkeypatch):
    monkeypatch.setattr(numpy, "corrcoef", lambda x, y: numpy.array([[1.0, 0.5], [0.5, 1.0]]))
    with pytest.raises(rom_bench.StudyError):
        rom_bench.pearson(X, Y)


def test_figures_of_made_up_reads():
    reads = [rom_bench.Read(previous, address, 0, (100 + 15 * rom_bench.hamming(SBOX[previous], SBOX[address])) * 1e-15,
                            200e-15 + 10e-15 * (previous != address))
             for previous, address in rom_bench.pairs_of(every_pair())]
    result = rom_bench.figures(reads)
    assert result.reads == 256
    assert result.slope_fc == pytest.approx(15)
    assert result.repeat_step_fc == pytest.approx(0, abs=1e-9)
    assert result.energy_changed_fj - result.energy_repeated_fj == pytest.approx(10)
    assert result.energy_ned == pytest.approx(10 / 210)
    assert rom_bench.within_factor(result.slope_fc, 14, 18)
    assert not rom_bench.within_factor(40, 14, 18)


# failures

def test_missing_netlist_fails(tmp_path, capsys):
    assert rom_bench.main(["--study", "--netlist", str(tmp_path / "absent.spice"), "--report", str(tmp_path / "r.md")]) == 2
    assert "is missing" in capsys.readouterr().err
    with pytest.raises(benches.BenchError):
        rom_bench.run(rom_bench.BENCH, netlist=tmp_path / "absent.spice")


def test_failed_run_fails(tmp_path, capsys):
    netlist = tmp_path / "plaq_rom16.spice"
    netlist.write_text("* stand-in\n")
    executable = fake_ngspice(tmp_path, [], code=1)
    assert rom_bench.main(["--study", "--ngspice", executable, "--netlist", str(netlist),
                           "--report", str(tmp_path / "r.md")]) == 2
    assert "exited with 1" in capsys.readouterr().err
    assert not (tmp_path / "r.md").exists()


def test_short_run_fails(tmp_path):
    netlist = tmp_path / "plaq_rom16.spice"
    netlist.write_text("* stand-in\n")
    executable = fake_ngspice(tmp_path, ["read 1 0 1e-13 2e-13"])
    with pytest.raises(rom_bench.StudyError, match="1 of 128 reads"):
        rom_bench.study(workers=2, executable=executable, runs=tmp_path / "runs", netlist=netlist)


def test_reads_must_come_in_order():
    order = [0, 1, 2, 3]
    with pytest.raises(rom_bench.StudyError):
        rom_bench.reads_of("read 2 0 1e-13 2e-13\nread 1 0 1e-13 2e-13\n", order)
    reads = rom_bench.reads_of("read 1 0 1e-13 2e-13\nread 2 1 3e-13 4e-13\n", order)
    assert [(read.previous, read.address, read.wrong_bits) for read in reads] == [(0, 1, 0), (1, 2, 1)]
