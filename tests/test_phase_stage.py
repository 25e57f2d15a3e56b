import re
from pathlib import Path

import pytest

from plaq import benches, phase, rules
from plaq.benches import BenchError
from plaq.cells import BITS, SLICES, STAGES
from plaq.qa import magic

STAGE = "plaq_bitline_x2"
CASES = Path(__file__).parent / "cases" / "phase"
BITLINE = re.compile(r"bl(_n)?(_[0-9]+)?")


def deck_text():
    return phase.path(STAGE).read_text()


def elements(text, letters):
    return [line.split() for line in text.splitlines() if line and line[0].upper() in letters]


def write(tmp_path, text):
    path = tmp_path / "phase_copy.sp"
    path.write_text(text.replace("../build/", f"{benches.ROOT}/build/"))
    return path


def kit_with_lef(tmp_path, case):
    kit = tmp_path / "kit"
    lef = kit / phase.TECH_LEF
    lef.parent.mkdir(parents=True)
    lef.write_text((CASES / case).read_text())
    tech = kit / phase.MAGIC_TECH
    tech.parent.mkdir(parents=True)
    tech.symlink_to(rules.load().kit / phase.MAGIC_TECH)
    return kit


# the deck

def test_stage_has_its_own_deck():
    text = deck_text()
    assert phase.NAMES[STAGE] == "phase_bitline"
    assert text == phase.deck(STAGES[STAGE])
    assert text.splitlines()[0].startswith(f"* {STAGE} reading a column")
    assert [words for words in elements(text, "X") if words[-1] == STAGE] == [
        ["X1", "bl", "bl_n", "pc", "0", "vpwr", "vpwr", "0", STAGE]]
    assert "cload" not in text


def test_sixteen_bits_of_both_programmings():
    bits = [words for words in elements(deck_text(), "X") if words[-1] in BITS]
    assert len(bits) == 16
    assert {words[-1] for words in bits} == {"plaq_rombit0", "plaq_rombit1"}
    assert len({words[3] for words in bits}) == 16
    programmed = ["plaq_rombit1" if (word >> phase.COLUMN_BIT) & 1 else "plaq_rombit0" for word in phase.SBOX]
    assert [words[-1] for words in bits] == programmed


def test_every_word_is_read_with_toggles_and_repeats():
    assert sorted(set(phase.READS[1:])) == list(range(16))
    assert phase.transitions(STAGES[STAGE]) == (10, 6)


def test_no_source_drives_a_bitline():
    sources = elements(deck_text(), "VBEGHIF")
    assert sources
    for words in sources:
        assert not any(BITLINE.fullmatch(node) for node in words[1:3]), words


def test_wordlines_follow_pc3():
    wordlines = elements(deck_text(), "B")
    assert len(wordlines) == 16
    assert all(" ".join(words[3:]).startswith("V = v(pc3) * v(read_") for words in wordlines)


def test_generic_decks_are_unchanged(tmp_path):
    assert phase.main(["--out", str(tmp_path)]) == 0
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(f"{name}.sp" for name in phase.NAMES.values())
    for name in written:
        assert (tmp_path / name).read_bytes() == (phase.BENCHES / name).read_bytes(), name


# the wire

def test_wire_against_magic(tmp_path):
    # the same four lines extracted by magic: magic keeps a little fringe to substrate under the neighbours
    # (0.73 fF against 0.34 fF on a bitline), which is 2% of the bitline's total
    table = rules.load()
    metal = phase.wire(table.kit)
    run = (len(phase.SBOX) + 1) * table.height / 1000
    pitch = metal.width + metal.spacing
    lines = []
    for index, net in enumerate(("SHA", "BL", "BLN", "SHB")):
        left = index * pitch
        lines += [f"box {left:.3f}um 0um {left + metal.width:.3f}um {run:.3f}um", "paint metal3",
                  f"label {net} c metal3"]
    script = "\n".join(["cellname rename (UNNAMED) lines", *lines, "extract all", "ext2spice cthresh 0",
                        "ext2spice -o lines.spice", 'puts "PLAQ-END"', "quit -noprompt", ""])
    magic.run(script, tmp_path, "extract four met3 lines")
    found = {frozenset(words[1:3]): float(words[3].rstrip("f")) * 1e-15
             for words in elements((tmp_path / "lines.spice").read_text(), "C")}
    pair = found[frozenset(("BL", "BLN"))]
    total = sum(value for nets, value in found.items() if "BL" in nets)
    assert len([nets for nets in found if "BL" in nets]) == 3
    bench = metal.ground(run) + 2 * metal.coupling(run)
    assert metal.coupling(run) == pytest.approx(pair, rel=0.01)
    assert bench == pytest.approx(total, rel=0.05)


def test_spacing_table_is_read(tmp_path):
    metal = phase.wire(kit_with_lef(tmp_path, "met3_spacing_table.tlef"))
    assert (metal.width, metal.spacing, metal.sheet, metal.area) == (0.4, 0.5, 0.05, 10e-6)


def test_missing_sheet_resistance_fails(tmp_path):
    with pytest.raises(phase.WireError, match="RESISTANCE RPERSQ"):
        phase.wire(kit_with_lef(tmp_path, "met3_without_rpersq.tlef"))


def test_missing_lef_stops_the_writer(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(phase, "TECH_LEF", "libs.ref/nokit/techlef/nokit.tlef")
    assert phase.main(["--out", str(tmp_path), STAGE]) == 2
    assert "nokit.tlef is missing" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


# runs

@pytest.fixture(scope="module")
def stage_at_tt(tmp_path_factory):
    return phase.run(STAGE, "tt", runs=tmp_path_factory.mktemp("runs"))


def test_levels_at_tt(stage_at_tt):
    figures = stage_at_tt.results
    assert figures["errors"] == 0
    assert figures["high_min"] >= 0.95
    assert figures["low_max"] <= 0.05
    assert 0 < figures["residual_max"] <= 0.5
    assert figures["energy_toggle_fj"] > figures["energy_repeat_fj"] > 0


def test_a_bit_programmed_wrong_is_counted(tmp_path):
    text = deck_text()
    right = next(line for line in text.splitlines() if line.startswith("Xword3 "))
    assert right.endswith("plaq_rombit1")
    broken = text.replace(right, right.replace("plaq_rombit1", "plaq_rombit0"))
    bench = phase.run(STAGE, "tt", deck=write(tmp_path, broken), runs=tmp_path)
    assert bench.results["errors"] >= 1


def test_missing_bit_netlist_fails(tmp_path):
    text = deck_text().replace("plaq_rombit1.spice", "nokit_rombit1.spice")
    with pytest.raises(BenchError, match="nokit_rombit1.spice is missing"):
        phase.run(STAGE, "tt", deck=write(tmp_path, text), runs=tmp_path)


@pytest.mark.parametrize("change", [
    (r"^Xword5 bl_6 bl_n_6 ", "Xword5 bl_6 "),
    (r"^tran 10p 680n", "tran 10p 300n"),
], ids=["garbled bit instance", "short run"])
def test_broken_deck_fails(tmp_path, change):
    broken, count = re.subn(change[0], change[1], deck_text(), flags=re.MULTILINE)
    assert count == 1
    with pytest.raises(BenchError, match="exited with 1"):
        phase.run(STAGE, "tt", deck=write(tmp_path, broken), runs=tmp_path)


# the report

def test_report_runs_the_stage(tmp_path, monkeypatch):
    asked = []

    def run_all(cells, **options):
        asked.extend(cells)
        values = dict(zip(phase.FIGURES, (0, 1.0, -0.00003, 0.39383, 49.653, 74.385, 8.434)))
        return {(name, corner): benches.Run(f"{phase.NAMES[name]}.sp", corner, tmp_path, 1.0, values, {})
                for name in cells for corner in ("tt", "ss", "ff")}

    monkeypatch.setattr(phase, "run_all", run_all)
    report = tmp_path / "phase_energy.md"
    assert phase.main(["--report", str(report)]) == 0
    assert STAGE in asked and set(asked) == set(SLICES)
    text = report.read_text()
    assert f"## {STAGE}" in text
    assert "benches/phase_bitline.sp, 10 toggles and 6 repeats among the judged cycles." in text
    assert "bit 0 of the PRESENT S-box" in text
