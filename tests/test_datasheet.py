import csv
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from plaq import liberty, phase
from plaq.cells import DESCRIPTIONS, SLICES
from plaq.views import datasheet
from plaq.views.datasheet import DatasheetError, Sources

ROOT = datasheet.ROOT
CELL = "plaq_and2_x1"
COMMITTED = ROOT / "cells"


@pytest.fixture(scope="module")
def and2():
    markdown, _ = datasheet.page(Sources(), CELL)
    return markdown


def row(markdown, label):
    for line in markdown.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] == label:
            return cells
    raise AssertionError(f"no row {label!r} on the page")


def figure(text):
    """The number of a table cell, without the pin that the page names beside it."""
    return float(re.match(r"-?[0-9.]+", text).group())


# each kind of figure against its source

def test_function_follows_the_description(and2):
    cell = SLICES[CELL]
    for datum in cell.data:
        label = " | ".join(str(bit) for bit in datum)
        expected = f"| {label} | {cell.output(datum)} | {1 - cell.output(datum)} |"
        assert expected in and2


def test_area_is_width_times_height(and2):
    width, height = (float(value) for value in
                     re.search(r"SIZE ([0-9.]+) BY ([0-9.]+) ;", (ROOT / "lef" / f"{CELL}.lef").read_text()).groups())
    assert figure(row(and2, CELL)[2]) == pytest.approx(width * height, abs=0.0005)


def test_kit_area_is_that_of_the_kit_lef(and2):
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef").read_text()
    total = 0.0
    for cell in ("sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__nand2_1"):
        macro = text.split(f"MACRO {cell}\n", 1)[1]
        width, height = (float(value) for value in re.search(r"SIZE ([0-9.]+) BY ([0-9.]+) ;", macro).groups())
        total += width * height
    kit = row(and2, "sky130_fd_sc_hd__and2_1 + sky130_fd_sc_hd__nand2_1")
    assert figure(kit[2]) == pytest.approx(total, abs=0.0005)
    assert figure(row(and2, CELL)[3]) == pytest.approx(figure(row(and2, CELL)[2]) / total, abs=0.005)


def test_enable_delay_is_the_liberty_entry_and_the_specify_delay(and2):
    cell = liberty.read(ROOT / "lib" / "plaq_tt.lib").group("cell", CELL)
    entry = cell.group("pin", "Y").timing("three_state_enable").table("cell_rise").nearest(6.0, 0.01)
    page = row(and2, "Z to 1 delay, PC to Y / Y_N (ns)")[1].split(" / ")[0]
    assert float(page) == pytest.approx(entry, abs=0.0005)
    specify = re.search(r"\(PC => Y\) = \(([0-9.]+),", (COMMITTED / CELL / f"{CELL}.v").read_text()).group(1)
    assert page == specify


def test_constraints_and_capacitance_are_the_liberty_entries(and2):
    cell = liberty.read(ROOT / "lib" / "plaq_ss.lib").group("cell", CELL)
    holds = [cell.group("pin", pin).timing("hold_rising").table("fall_constraint").nearest(2.0, 1.0) for pin in SLICES[CELL].inputs]
    assert figure(row(and2, "hold, falling data (ns)")[2]) == pytest.approx(max(holds), abs=0.0005)
    setups = [cell.group("pin", pin).timing("setup_rising").table("rise_constraint").nearest(2.0, 1.0) for pin in SLICES[CELL].inputs]
    assert figure(row(and2, "setup, published (ns)")[2]) == pytest.approx(max(setups), abs=0.0005)
    capacitance = cell.group("pin", "PC").number("capacitance") * 1000
    assert figure(row(and2, "capacitance, PC (fF)")[2]) == pytest.approx(capacitance, abs=0.0005)


def test_measured_setup_is_the_characterisation(and2):
    corner = json.loads((ROOT / "build" / "charz" / "ff.json").read_text())
    setups = {entry["pin"]: entry["rise_constraint"][1][1] for entry in corner["cells"][CELL]["constraints"]
              if entry["type"] == "setup_rising"}
    pin = max(setups, key=setups.get)
    assert row(and2, "setup, measured (ns)")[3] == f"{setups[pin]:.2f} ({pin})"


def spec_values():
    lines = [line for line in (ROOT / "reports" / "spec_values.csv").read_text().splitlines() if not line.startswith("#")]
    return {(entry["row"], entry["where"]): float(entry["value"]) for entry in csv.DictReader(lines)}


def test_energies_average_to_the_spec_value(and2):
    # the spec row is the mean over every judged cycle of the bench, toggles and repeats alike
    toggles, repeats = phase.transitions(SLICES[CELL])
    toggle = figure(row(and2, "energy a cycle, toggle (fJ)")[1])
    repeat = figure(row(and2, "energy a cycle, repeat (fJ)")[1])
    mean = (toggles * toggle + repeats * repeat) / (toggles + repeats)
    assert mean == pytest.approx(spec_values()["and2_energy", "tt"], abs=0.002)


def test_residual_and_levels_are_the_spec_values(and2):
    values = spec_values()
    assert figure(row(and2, "residual of the old high rail (of vdd)")[2]) == pytest.approx(values["and2_residual", "ss"], abs=0.0005)
    high, low = (float(text) for text in row(and2, "high / low rail in hold (of vdd)")[3].split(" / "))
    assert high == pytest.approx(values["and2_high", "ff"], abs=5e-6)
    assert low == pytest.approx(values["and2_low", "ff"], abs=5e-6)


def test_imbalance_is_that_of_plaq_balance(and2):
    for line in (ROOT / "reports" / "balance.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[:2] == [CELL, "B/B_N"]:
            assert row(and2, "B/B_N")[3] == cells[8]
            return
    raise AssertionError("reports/balance.md has no B/B_N of the AND2")


# pages as a whole

def test_committed_pages_are_the_generated_ones():
    sources = Sources()
    for name in DESCRIPTIONS:
        markdown, picture = datasheet.page(sources, name)
        assert (COMMITTED / name / f"{name}.md").read_text() == markdown, name
        assert (COMMITTED / name / f"{name}.svg").read_text() == picture, name


# the MUX2's page runs to 72 lines with its six inputs, a listed miss (plan:view:datasheet_length)
LONG_PAGES = {"plaq_mux2_x1"}


@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason="plan:view:datasheet_length"))
                                  if name in LONG_PAGES else name for name in DESCRIPTIONS])
def test_page_fits_one_printed_page(name):
    lines = (COMMITTED / name / f"{name}.md").read_text().splitlines()
    assert len(lines) <= 66
    assert f"![{name}]({name}.svg)" in lines


def test_two_runs_write_the_same_bytes(tmp_path):
    runs = []
    for seed in ("1", "2"):
        out = tmp_path / seed
        subprocess.run([sys.executable, "-m", "plaq.views.datasheet", "--out", str(out), "plaq_tap", CELL],
                       cwd=ROOT, check=True, capture_output=True, env=os.environ | {"PYTHONHASHSEED": seed})
        runs.append({path.name: path.read_bytes() for path in sorted(out.iterdir())})
    assert runs[0] == runs[1]
    assert len(runs[0]) == 4
    for text in runs[0].values():
        assert str(ROOT).encode() not in text
        assert b' id="0x' not in text


# a missing or garbled source stops the writer

def copy_of(tmp_path, source, name):
    target = tmp_path / name
    shutil.copy(source, target)
    return target


def broken_sources(tmp_path, case):
    if case == "no Liberty":
        return Sources(lib=tmp_path), "plaq_tt.lib is missing"
    if case == "no spec values":
        return Sources(spec_values=tmp_path / "spec_values.csv"), "spec_values.csv is missing"
    if case == "spec row without its corner":
        values = copy_of(tmp_path, ROOT / "reports" / "spec_values.csv", "spec_values.csv")
        values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("and2_residual,ff")))
        return Sources(spec_values=values), "no value of and2_residual at ff"
    if case == "energy report without the section":
        report = copy_of(tmp_path, ROOT / "reports" / "phase_energy.md", "phase_energy.md")
        report.write_text(report.read_text().replace(f"## {CELL}\n", "## nokit_and2_x1\n"))
        return Sources(phase_energy=report), f"has no section {CELL}"
    if case == "energy left blank":
        report = copy_of(tmp_path, ROOT / "reports" / "phase_energy.md", "phase_energy.md")
        lines = report.read_text().splitlines(True)
        start = lines.index(f"## {CELL}\n")
        header = next(line for line in lines[start:] if line.startswith("| corner |")).split("|")
        tt = next(index for index in range(start, len(lines)) if lines[index].startswith("| tt |"))
        cells = lines[tt].split("|")
        cells[header.index(" energy_toggle_fj ")] = "  "
        lines[tt] = "|".join(cells)
        report.write_text("".join(lines))
        return Sources(phase_energy=report), "energy_toggle_fj at tt is not a number"
    if case == "balance without the cell":
        report = copy_of(tmp_path, ROOT / "reports" / "balance.md", "balance.md")
        report.write_text("".join(line for line in report.read_text().splitlines(True) if not line.startswith(f"| {CELL} |")))
        return Sources(balance=report), f"has no pair of {CELL}"
    if case == "no characterisation":
        return Sources(charz=tmp_path), "tt.json is missing"
    if case == "no layout":
        return Sources(gds=tmp_path), ".gds is missing"
    if case == "no kit":
        return Sources(pdk_root=tmp_path / "nokit"), "sky130_fd_sc_hd.lef is missing"
    raise AssertionError(case)


CASES = ["no Liberty", "no spec values", "spec row without its corner", "energy report without the section",
         "energy left blank", "balance without the cell", "no characterisation", "no layout", "no kit"]


@pytest.mark.parametrize("case", CASES)
def test_missing_source_stops_the_writer(tmp_path, case, capsys):
    sources, message = broken_sources(tmp_path, case)
    with pytest.raises(DatasheetError, match=re.escape(message)):
        datasheet.page(sources, CELL)

    out = tmp_path / "datasheets"
    assert datasheet.main(["--out", str(out), "plaq_tap", CELL], sources=sources) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()
