import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from plaq.charz import __main__ as charz_main
from plaq.charz import cells as netlists
from plaq.charz import jobs
from plaq.charz.cells import LOGIC, deck
from plaq.charz.session import Session
from plaq.cpus import cores
from plaq.models import ModelError, narrow, section

CORNERS = ("tt", "ss", "ff")


# reading the kit's sections

@pytest.mark.parametrize("corner", CORNERS)
def test_narrow_include_takes_the_switches_and_the_fet_files_of_the_corner(corner):
    lines = narrow(corner)
    params = [line for line in lines if line.startswith(".param")]
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert [line.split()[1].split("=")[0] for line in params] == [
        "MC_MM_SWITCH", "MC_PR_SWITCH", "corner_factor", "process_mc_factor", "mismatch_factor"]
    assert [path.rsplit("/", 1)[1] for path in includes] == [
        f"parameters_fet_{corner}.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
        "models_global.spice", "models_fet.spice"]
    assert all(path.startswith("$PDK_ROOT/sky130A/libs.tech/combined/continuous/") for path in includes)


def fake_library(tmp_path, body):
    path = tmp_path / "sky130.lib.spice"
    path.write_text(body)
    return path


SECTION = """.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_diodes.spice
.endl tt
"""


def test_a_well_formed_section_is_narrowed(tmp_path):
    lines = narrow("tt", fake_library(tmp_path, SECTION))
    assert lines[0] == ".param MC_MM_SWITCH=0" and len(lines) == 6
    assert not any("diodes" in line for line in lines)


@pytest.mark.parametrize("body, message", [
    (SECTION.replace(".lib tt", ".lib nokit").replace(".endl tt", ".endl nokit"), "no section tt"),
    (SECTION.replace(".endl tt\n", ""), "has no .endl"),
    (SECTION.replace(".param MC_MM_SWITCH=0\n", ""), "sets no parameters"),
    (SECTION.replace(".include continuous/models_fet.spice\n", ""), "models_fet"),
    (SECTION.replace("parameters_cap_nom", "parameters_res_low"), "parameters_res.* found 2"),
])
def test_a_garbled_section_stops_the_narrow_include(tmp_path, body, message):
    with pytest.raises(ModelError, match=message):
        narrow("tt", fake_library(tmp_path, body))


def test_a_missing_kit_stops_the_narrow_include(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(ModelError, match="missing"):
        section("tt")


# the same figures with either include

def one_of_each(folder, corner, narrowed):
    cells = ["plaq_buf_x1", "plaq_rombit0"]
    lanes = {"plaq_buf_x1": 2}
    supply, temperature = jobs.CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck(corner, f"{supply:.2f}", f"{temperature}", cells, lanes, held=True, narrowed=narrowed))
    states = [("plaq_buf_x1", *state) for state in jobs.side_states(LOGIC["plaq_buf_x1"])]
    figures = {}
    with Session(folder / "s") as session:
        session.load(path, corner)
        session.command("save all " + netlists.device_current("plaq_rombit0"))
        bench = jobs.Bench(session, corner, cells, lanes, held=True)
        figures["residual"] = jobs.residual(bench)
        bench.residual = figures["residual"]["value"]
        figures["enable"] = jobs.enable(bench, 0.1, 1.0, states)
        figures["pc_charge"] = jobs.pc_charge(bench, states)
        for kind in ("setup_rise", "setup_fall", "hold_fall"):
            problems = [("plaq_buf_x1", *problem) for problem in jobs.constraint_problems(LOGIC["plaq_buf_x1"], kind)[0]]
            figures[kind] = jobs.constraint(bench, kind, 0.1, 0.1, problems)
        setups = {"plaq_buf_x1": {rail: 0.0 for rail in LOGIC["plaq_buf_x1"].rails}}
        figures["enable_fall"] = jobs.enable_fall(bench, 0.1, 1.0, setups, states)
        figures["input_capacitance"] = jobs.input_capacitance(bench)
        figures["output_capacitance"] = jobs.output_capacitance(bench)
    return figures


def numbers(value, path=""):
    if isinstance(value, dict):
        for key, item in value.items():
            yield from numbers(item, f"{path}/{key}")
    elif isinstance(value, list):
        for index, item in enumerate(value):
            yield from numbers(item, f"{path}[{index}]")
    elif isinstance(value, float):
        yield path, value


def test_one_job_of_each_kind_gives_the_same_figures_with_either_include(tmp_path):
    runs = [(corner, narrowed) for corner in CORNERS for narrowed in (True, False)]
    with ThreadPoolExecutor(max_workers=cores()) as pool:
        futures = {run: pool.submit(one_of_each, tmp_path / f"{run[0]}_{run[1]}", *run) for run in runs}
        results = {run: future.result() for run, future in futures.items()}
    for corner in CORNERS:
        narrow_figures = dict(numbers(results[(corner, True)]))
        section_figures = dict(numbers(results[(corner, False)]))
        assert narrow_figures.keys() == section_figures.keys()
        assert len(narrow_figures) > 50
        for path, value in section_figures.items():
            assert math.isclose(narrow_figures[path], value, rel_tol=1e-6, abs_tol=1e-12), f"{corner} {path}"


# a device that the narrow include lacks

def test_a_device_outside_the_narrow_include_stops_the_characteriser(tmp_path, monkeypatch, capsys):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    text = (netlists.EXTRACTED / "plaq_buf_x1.spice").read_text()
    ends = text.lower().rindex(".ends")
    extracted.joinpath("plaq_buf_x1.spice").write_text(
        text[:ends] + "Xdiode VGND Y sky130_fd_pr__diode_pw2nd_05v5 area=0.2 pj=1.8\n" + text[ends:])
    monkeypatch.setattr(netlists, "EXTRACTED", extracted)
    code = charz_main.main(["--out", str(tmp_path / "charz"), "--corners", "tt", "--cells", "plaq_buf_x1", "--sessions", "1"])
    assert code == 2
    assert "sky130_fd_pr__diode_pw2nd_05v5" in capsys.readouterr().err
