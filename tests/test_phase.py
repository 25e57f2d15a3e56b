import re
import subprocess

import pytest

from plaq import benches, phase
from plaq.benches import BenchError
from plaq.cells import SLICES
from plaq.views.vectors import de_bruijn

NETLIST = benches.ROOT / "build" / "extracted" / "plaq_buf_x1.spice"
RESIDUAL_REPORT = benches.ROOT / "reports" / "residual.md"

# the buffer's data are 0 0 1 1 0: cycle 2 takes 1 after 0, so Y rises and is left at its residual
BUFFER_DATA = [(0,), (0,), (1,), (1,), (0,)]
TOGGLE_CYCLE = 2


def cycle_index(cycle, at_ns=0):
    return int((cycle * phase.PERIOD + at_ns) * phase.POINTS_PER_NS)


def with_lines(text, lines, names):
    """A copy of a deck that computes and prints more figures."""
    marker = "* figures\n"
    assert marker in text
    text = text.replace(marker, "\n".join(lines) + "\n" + marker)
    return re.sub(r"^set figures = \( (.*) \)$", lambda match: f"set figures = ( {match.group(1)} {' '.join(names)} )",
                  text, flags=re.MULTILINE)


def write(tmp_path, text, name="phase_copy.sp"):
    path = tmp_path / name
    path.write_text(text.replace("../build/", f"{benches.ROOT}/build/"))
    return path


# the sequence

def test_buffer_data():
    assert de_bruijn(list(SLICES["plaq_buf_x1"].data)) == BUFFER_DATA


@pytest.mark.parametrize("cell", list(phase.NAMES))
def test_committed_deck_is_the_generated_one(cell):
    assert phase.path(cell).read_text() == phase.deck(SLICES[cell])


def test_unknown_slice_is_refused(capsys):
    assert phase.main(["--out", "build/unused", "nokit_buf_x1"]) == 2
    assert "no four-phase bench" in capsys.readouterr().err


# the buffer at tt, with its figures checked by a second method

@pytest.fixture(scope="module")
def buffer_at_tt(tmp_path_factory):
    runs = tmp_path_factory.mktemp("runs")
    lines = [
        "let charge = integ(-i(vpc))",
        f"let toggle_charge = charge[{cycle_index(TOGGLE_CYCLE + 1)}] - charge[{cycle_index(TOGGLE_CYCLE)}]",
        f"let left = v(y)[{cycle_index(TOGGLE_CYCLE + 1, phase.QUARTER / 2)}]",
    ]
    text = with_lines(phase.path("plaq_buf_x1").read_text(), lines, ("toggle_charge", "left"))
    deck = write(runs, text)
    return phase.run("plaq_buf_x1", "tt", deck=deck, expected=phase.FIGURES + ("toggle_charge", "left"), runs=runs)


def residual_report_at(corner):
    for line in RESIDUAL_REPORT.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == corner:
            return float(cells[3]), float(cells[4]), float(cells[1])
    raise AssertionError(f"{RESIDUAL_REPORT} has no row for {corner}")


def test_levels_at_tt(buffer_at_tt):
    # in hold the high rail sits on PC through its pfet and the low one on VGND, with no DC load on either
    figures = buffer_at_tt.results
    assert figures["errors"] == 0
    assert 0.98 < figures["high_min"] <= 1.0
    assert -0.02 < figures["low_max"] < 0.02


def test_residual_against_the_residual_bench(buffer_at_tt):
    # the same slice, load and corner; residual.sp reads 5 ns into wait and this bench 1 ns into the next
    # rise, so the figures agree to within 10% and not exactly
    true_rail, false_rail, supply = residual_report_at("tt")
    reported = max(true_rail, false_rail) / supply
    assert buffer_at_tt.results["residual_max"] == pytest.approx(reported, rel=0.10)


def test_net_charge_of_a_toggle_against_the_residual(buffer_at_tt):
    # PC lifts the new high rail from 0 V to vdd and takes it back only down to the residual, so a toggling
    # cycle leaves C V_res on it, where C is the rail's extracted wiring, its load, and the gates, overlaps and
    # junctions of the devices on it averaged over the residual's swing. Charge that PC passes through the
    # other pfet to ground while the latch resolves is not in C V_res, so the bench may draw more, never less.
    figures = buffer_at_tt.results
    left = figures["left"]
    capacitance = sum(benches.rail_capacitance(NETLIST, "Y", left, benches.LOAD).values())
    estimate = capacitance * left
    assert 0.5 * buffer_at_tt.results["residual_max"] * 1.8 < left < 1.8 / 2
    assert 1.0 <= figures["toggle_charge"] / estimate < 1.5


def test_a_datum_forced_wrong_is_counted(tmp_path):
    cell = SLICES["plaq_buf_x1"]
    text = phase.path(cell.name).read_text()
    column = [datum[0] for datum in BUFFER_DATA]
    right = "\n".join(phase.bit_source("A", column))
    column[3] = 1 - column[3]
    wrong = "\n".join(phase.bit_source("A", column))
    assert right in text
    bench = phase.run(cell.name, "tt", deck=write(tmp_path, text.replace(right, wrong)), runs=tmp_path)
    assert bench.results["errors"] >= 1


# a bench that cannot measure exits non-zero

@pytest.mark.parametrize("change", [
    ("^X1 a a_n pc y y_n ", "X1 a a_n pc y "),
    (re.escape("v(y) v(y_n)"), "v(y) v(y_nowhere)"),
    (re.escape("let low = expected[cycle] * false_rail"), "let low = expected[cycle] * false_rail +"),
    (r"^tran 10p 200n", "tran 10p 100n"),
], ids=["garbled instance", "lost probe", "garbled measure", "short run"])
def test_broken_deck_fails(tmp_path, change):
    text = phase.path("plaq_buf_x1").read_text()
    broken, count = re.subn(change[0], change[1], text, flags=re.MULTILINE)
    assert count == 1
    with pytest.raises(BenchError, match="exited with 1"):
        phase.run("plaq_buf_x1", "tt", deck=write(tmp_path, broken), runs=tmp_path)


def test_missing_extraction_fails_in_the_runner(tmp_path):
    text = phase.path("plaq_buf_x1").read_text().replace("plaq_buf_x1.spice", "nokit_buf_x1.spice")
    with pytest.raises(BenchError, match="nokit_buf_x1.spice is missing"):
        phase.run("plaq_buf_x1", "tt", deck=write(tmp_path, text), runs=tmp_path)


def test_missing_extraction_fails_in_ngspice(tmp_path):
    copy = benches.prepare(phase.path("plaq_buf_x1"), tmp_path, "tt", {"vdd": "1.80"}, "25")
    copy.write_text(copy.read_text().replace(str(NETLIST), str(tmp_path / "nokit_buf_x1.spice")))
    process = subprocess.run(["ngspice", "-b", copy.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert process.returncode != 0
    assert not (tmp_path / benches.RESULTS_FILE).exists()


# the report of every bench at every corner

def test_toggles_and_repeats_of_the_buffer():
    # outputs 0 0 1 1 0 after the settling cycle: repeat, toggle, repeat, toggle
    assert phase.transitions(SLICES["plaq_buf_x1"]) == (2, 2)


def test_report_holds_the_seven_figures(tmp_path):
    values = dict(zip(phase.FIGURES, (0, 0.99993, -0.00006, 0.37629, 3.959, 6.684, 1.234)))
    results = {("plaq_buf_x1", corner): benches.Run("phase_buf.sp", corner, tmp_path, 1.0, values, {})
               for corner in ("tt", "ss", "ff")}
    text = phase.write_report(tmp_path / "phase_energy.md", "python -m plaq.phase --report x", results).read_text()
    assert "Made by `python -m plaq.phase --report x` on commit " in text
    assert "| corner | supply (V) | temperature (C) | " + " | ".join(phase.FIGURES) + " | run |" in text
    assert "| ss | 1.60 | 100 | 0 | 0.99993 | -0.00006 | 0.37629 | 3.959 | 6.684 | 1.234 |" in text
