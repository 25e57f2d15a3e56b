
import pytest

from plaq import rom_area
from plaq.rom import SBOX

SBOX = list(SBOX)


def test_the_table_is_written_as_a_case_statement():
    text = rom_area.verilog(SBOX)
    assert "4'h0: y = 4'hC;" in text and "4'hF: y = 4'h2;" in text and text.count(": y = ") == 16


@pytest.mark.parametrize("table", [SBOX[:15], SBOX + [0], SBOX[:15] + [16], SBOX[:15] + [-1]])
def test_a_table_that_is_not_sixteen_words_of_four_bits_is_refused(table):
    with pytest.raises(rom_area.AreaError):
        rom_area.verilog(table)


def test_a_missing_yosys_or_library_fails(tmp_path):
    with pytest.raises(rom_area.AreaError, match="not on PATH"):
        rom_area.synthesise(SBOX, tmp_path / "kit.lib", executable="nokit-yosys")
    with pytest.raises(rom_area.AreaError, match="missing"):
        rom_area.synthesise(SBOX, tmp_path / "kit.lib")
    assert rom_area.main(["--pdk-root", str(tmp_path)]) == 2


def test_registers_add_to_the_table(monkeypatch):
    import os
    areas = rom_area.synthesise(SBOX, os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), rom_area.KIT_LIB))
    assert 0 < areas["rom_table"] < areas["rom_registered"]
