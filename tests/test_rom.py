import re
from pathlib import Path

import pytest

from plaq.rom import SBOX, Rom, main, netlist, read_table

CASES = Path(__file__).parent / "cases" / "rom"


@pytest.fixture(scope="module")
def rom():
    return Rom()


def test_default_table_is_the_present_sbox():
    assert SBOX == (0xC, 5, 6, 0xB, 9, 0, 0xA, 0xD, 3, 0xE, 0xF, 8, 4, 7, 1, 2)
    assert read_table(CASES / "sbox.txt") == SBOX


@pytest.mark.parametrize("case, message", [
    ("short.txt", "has 15 words"),
    ("long.txt", "has 17 words"),
    ("range.txt", "word 15 is 0x10, outside 0..15"),
    ("garbled.txt", "word 15 is 'Z2', which is not a number"),
    ("missing.txt", "does not exist"),
])
def test_wrong_table_exits_2(case, message, tmp_path, capsys):
    assert main(["--table-file", str(CASES / case), "--cdl", str(tmp_path / "rom.cdl")]) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "rom.cdl").exists()


def test_wrong_words_on_the_command_line_exit_2(capsys):
    assert main(["--table", "C", "5", "6"]) == 2
    assert "has 3 words" in capsys.readouterr().err


def test_netlist_programs_each_bit_from_the_table():
    table = read_table(CASES / "ramp.txt")
    text = netlist(table)
    assert len(re.findall(r"^XDEC\d+ ", text, re.M)) == 16
    bits = re.findall(r"^XBIT(\d+)_(\d+) D(\d) D\d_N wl(\d+) .* (plaq_rombit[01])$", text, re.M)
    assert len(bits) == 64
    for word, column, data, line, cell in bits:
        assert word == line and column == data
        assert cell == f"plaq_rombit{(table[int(word)] >> int(column)) & 1}"
    # every false wordline carries four grounded bit devices
    assert len(re.findall(r"^XDUM\d+_\d VGND VGND wl\d+_n .* plaq_rombit0$", text, re.M)) == 64


def test_netlist_is_repeatable(tmp_path):
    first, second = tmp_path / "a.cdl", tmp_path / "b.cdl"
    assert main(["--table-file", str(CASES / "sbox.txt"), "--cdl", str(first)]) == 0
    assert main(["--cdl", str(second)]) == 0
    assert first.read_bytes() == second.read_bytes()
    assert netlist(SBOX) != netlist(read_table(CASES / "ramp.txt"))


def test_every_row_starts_and_ends_with_plaq_end(rom):
    rows = {}
    for placement in rom.array.placements:
        rows.setdefault(placement.row, []).append(placement)
    assert len(rows) == 19
    for placements in rows.values():
        placements.sort(key=lambda placement: placement.slot)
        assert placements[0].place.cell == "plaq_end" and placements[-1].place.cell == "plaq_end"
        assert placements[0].box.left == 0 and placements[-1].box.right == rom.width


def test_word_rows_hold_the_table(rom):
    for word in range(16):
        cells = [placement.place.cell for placement in rom.array.placements if placement.row == word + 1]
        data = [cell for cell in cells if cell.startswith("plaq_rombit")][0::2]
        assert data == [f"plaq_rombit{(SBOX[word] >> column) & 1}" for column in range(4)]


def test_lef_is_a_block_with_every_port(rom):
    text = rom.lef()
    assert "CLASS BLOCK ;" in text
    pins = re.findall(r"^  PIN (\S+)", text, re.M)
    assert pins == [f"A{i}" for i in range(4)] + [f"A{i}_N" for i in range(4)] + [f"D{i}" for i in range(4)] \
        + [f"D{i}_N" for i in range(4)] + [f"pc{k}" for k in range(4)] + ["VGND", "VPWR"]
