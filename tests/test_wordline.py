import re
from pathlib import Path
import os

import pytest

from plaq import lef, liberty

ROOT = Path(__file__).resolve().parent.parent
TECH_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# the ROM slice's four-phase clock: T = 40 ns, so each quarter and each PC ramp (0 to 100%) is 10 ns,
# a 6 ns transition over 20-80%, and the PC midpoint lies 5 ns into the evaluate quarter
QUARTER = 10.0
PC_TRANSITION = 6.0
BITS_A_WORD = 4


def met1_per_um(text):
    """fF per um of a minimum met1 wire, from the kit's technology LEF."""
    layer = re.search(r"LAYER met1\b(.*?)END met1", text, re.S)
    if layer is None:
        raise ValueError("the technology LEF has no met1 layer")
    width = float(re.search(r"^\s*WIDTH\s+([0-9.]+)\s*;", layer[1], re.M)[1])
    area = float(re.search(r"CAPACITANCE\s+CPERSQDIST\s+([0-9.Ee+-]+)", layer[1])[1])
    edge = float(re.search(r"EDGECAPACITANCE\s+([0-9.Ee+-]+)", layer[1])[1])
    return (width * area + 2 * edge) * 1e3


def wordline_load():
    """Four bit-cell gates and a met1 wire over the driver and the four bits, in fF, at ss."""
    library = liberty.read(ROOT / "lib" / "plaq_ss.lib")
    gate = library.group("cell", "plaq_rombit0").group("pin", "WL").number("capacitance") * 1e3
    bit = lef.size((ROOT / "lef" / "plaq_rombit0.lef").read_text())[0]
    driver = lef.size((ROOT / "lef" / "plaq_buf_x2.lef").read_text())[0]
    wire = (BITS_A_WORD * bit + driver) * met1_per_um(TECH_LEF.read_text())
    return BITS_A_WORD * gate + wire


def rise_end(cell, load_ff):
    """ns from the start of the evaluate quarter to the rising rail's 80% point, read at the next larger load."""
    timing = liberty.read(ROOT / "lib" / "plaq_ss.lib").group("cell", cell).group("pin", "Y").timing("three_state_enable")
    delay, transition = timing.table("cell_rise"), timing.table("rise_transition")
    column = next(n for n, load in enumerate(delay.index_2) if load * 1e3 >= load_ff)
    row = delay.index_1.index(PC_TRANSITION)
    return QUARTER / 2 + delay.values[row][column] + transition.values[row][column] / 2, delay.index_2[column] * 1e3


def test_met1_capacitance_is_read_from_the_kit():
    per_um = met1_per_um(TECH_LEF.read_text())
    assert 0.05 < per_um < 0.2


def test_a_technology_lef_without_met1_fails():
    with pytest.raises(ValueError):
        met1_per_um("LAYER met2\n  WIDTH 0.14 ;\nEND met2\n")


def test_buf_x2_drives_a_wordline_within_a_quarter_at_ss():
    load = wordline_load()
    end, table_load = rise_end("plaq_buf_x2", load)
    assert load <= table_load
    assert end <= QUARTER, f"the wordline reaches 80% {end:.2f} ns into the evaluate quarter, with {load:.2f} fF"
