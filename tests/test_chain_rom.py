import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from plaq import chain
from plaq.chain import ChainError, disagreements, spice_levels, verilog_levels

READS = [0, 1, 3, 5]


def tables(addresses=READS, contents=None):
    table = chain.rom_expected(addresses, contents or chain.rom_contents())
    return {"expected": table, "iverilog": dict(table), "ngspice": dict(table)}


def level_at(points, time):
    for (start, before), (end, after) in zip(points, points[1:]):
        if start <= time <= end:
            return before if end == start else before + (after - before) * (time - start) / (end - start)
    return points[-1][1]


# contents

def test_the_column_is_bit_0_of_the_present_sbox():
    assert chain.rom_contents() == (0, 1, 0, 1, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0)
    cells = {cell for _, cell, _ in chain.rom_instances(chain.rom_contents())}
    assert cells == {"plaq_buf_x2", "plaq_rombit0", "plaq_rombit1", "plaq_bitline_x2"}


def test_every_bit_shares_the_bitline_pair_of_one_stage():
    instances = chain.rom_instances(chain.rom_contents())
    bits = [connected for _, cell, connected in instances if cell.startswith("plaq_rombit")]
    stages = [connected for _, cell, connected in instances if cell == "plaq_bitline_x2"]
    assert len(bits) == 16 and len(stages) == 1
    assert all((bit["BL"], bit["BL_N"]) == (stages[0]["BL"], stages[0]["BL_N"]) for bit in bits)
    assert len({bit["WL"] for bit in bits}) == 16


# comparison

def test_equal_reads_agree():
    assert disagreements(tables()) == []


def test_a_wrong_expected_word_is_caught():
    wrong = list(chain.rom_contents())
    wrong[3] = 1 - wrong[3]
    found = tables()
    found["expected"] = chain.rom_expected(READS, wrong)
    assert disagreements(found) == ["column cycle 2: expected 0, iverilog 1, ngspice 1"]


def test_an_undecided_bitline_fails():
    results = {chain.measure_name("column", rail, cycle): (1.8 if rail == "y" else 0.0)
               for cycle in range(len(READS)) for rail in ("y", "y_n")}
    results[chain.measure_name("column", "y_n", 1)] = 0.5
    levels, shown = spice_levels(results, 1.8, len(READS), chain.rom_keys(len(READS)), ("BL", "BL_N"))
    assert levels[("column", 1)] is None and shown[("column", 1)] == "BL 1.800 V, BL_N 0.500 V"


def test_a_missing_column_level_fails():
    text = "level column 0 1 0\nlevel column 1 0 1\n"
    with pytest.raises(ChainError, match="no level for 2 holds"):
        verilog_levels(text, 4, chain.rom_keys(4))


# stimulus

def test_the_address_is_one_hot_and_keeps_the_four_phase_discipline():
    waves = chain.rom_stimulus(READS, 16)
    clock = waves["pc3"]
    for cycle, address in enumerate(READS):
        held = chain.mid_hold(chain.ADDRESS_DEPTH, cycle)
        assert [word for word in range(16) if level_at(waves[f"w{word}"], held) == 1] == [address]
        assert all(level_at(waves[f"w{word}_n"], held) == int(word != address) for word in range(16))
    for word in range(16):
        for rail in (f"w{word}", f"w{word}_n"):
            points = waves[rail]
            for (start, before), (end, after) in zip(points, points[1:]):
                if after > before:
                    assert level_at(clock, start) == 0 and level_at(clock, end) == 0
                if after < before:
                    assert level_at(clock, start) == 1 and level_at(clock, end) == 1


def test_an_address_outside_the_column_fails():
    with pytest.raises(ChainError, match="outside"):
        chain.rom_stimulus([0, 16], 16)


# views

def test_a_missing_netlist_fails(tmp_path):
    for cell in chain.ROM_CELLS:
        if cell != "plaq_bitline_x2":
            shutil.copy(chain.EXTRACTED / f"{cell}.spice", tmp_path)
    waves = chain.rom_stimulus(READS, 16)
    with pytest.raises(ChainError, match="plaq_bitline_x2.spice is missing"):
        chain.rom_deck(waves, chain.rom_contents(), len(READS), "missing stage", tmp_path)


def test_a_missing_model_fails(tmp_path):
    source = tmp_path / "rom_tb.v"
    source.write_text("module rom_tb;\nendmodule\n")
    with pytest.raises(ChainError, match="plaq_nocell.v is missing"):
        chain.run_verilog(source, 1, cells={"plaq_bitline_x2", "plaq_nocell"})


# short run of both simulations

def test_four_reads_at_tt_agree_and_a_wrong_word_is_caught(tmp_path, monkeypatch):
    monkeypatch.setattr(chain, "FOLDER", tmp_path)
    monkeypatch.setattr(chain, "RUNS", tmp_path / "runs")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results, _ = chain.simulate_rom(READS, ["tt"], pool)
    assert results[0].problems == []
    assert [results[0].tables["ngspice"][("column", cycle)] for cycle in range(len(READS))] == [0, 1, 1, 0]

    wrong = list(chain.rom_contents())
    wrong[5] = 1 - wrong[5]
    found = dict(results[0].tables, expected=chain.rom_expected(READS, wrong))
    assert [line.split(":")[0] for line in disagreements(found)] == ["column cycle 3"]


def test_the_command_reads_the_column(tmp_path, monkeypatch):
    monkeypatch.setattr(chain, "FOLDER", tmp_path)
    monkeypatch.setattr(chain, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(chain, "SBOX", (0xC, 0x5, 0x6, 0xB))
    report = tmp_path / "chain.md"
    assert chain.main(["--cycles", "2", "--no-late", "--report", str(report)]) == 0
    text = report.read_text()
    assert "## ROM column read" in text and "| tt | 4 | 0 |" in text
