import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
BUILT = ROOT / "build"


def run_flow(tmp_path, patch=None, drop_gds=None):
    """The block flow in a copy of the repository's block folder, on the built LEF and GDS."""
    shutil.copytree(ROOT / "block", tmp_path / "block")
    (tmp_path / "build" / "block").mkdir(parents=True)
    shutil.copy(BUILT / "block" / "values.tcl", tmp_path / "build" / "block")
    os.symlink(BUILT / "lef", tmp_path / "build" / "lef")
    gds = tmp_path / "build" / "gds"
    gds.mkdir()
    for path in (BUILT / "gds").glob("*.gds"):
        if path.name != drop_gds:
            os.symlink(path, gds / path.name)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / patch)], cwd=tmp_path, check=True)
    return flow(tmp_path)


def flow(folder):
    # openroad prints its Tcl errors and puts to stdout, so both streams are read together
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "block/flow.tcl"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
    return result.returncode, result.stdout


def test_one_site_gap_stops_the_flow(tmp_path):
    code, output = run_flow(tmp_path, "unfilled_site.patch")
    assert code == 1 and "has an unfilled gap from" in output
    assert not (tmp_path / "build" / "block" / "plaq_block.odb").exists()


def test_missing_fill_stops_the_flow(tmp_path):
    code, output = run_flow(tmp_path, "no_fill.patch")
    assert code == 1 and "has an unfilled gap from" in output


def test_rows_without_ends_stop_the_flow(tmp_path):
    code, output = run_flow(tmp_path, "no_end.patch")
    assert code == 1 and "has no plaq_end at its edge" in output
    assert not (tmp_path / "build" / "block" / "plaq_block.odb").exists()


def test_missing_end_gds_stops_the_flow(tmp_path):
    code, output = run_flow(tmp_path, drop_gds="plaq_end.gds")
    assert code == 1 and "build/gds/plaq_end.gds is missing" in output


def test_missing_gds_stops_the_flow(tmp_path):
    code, output = run_flow(tmp_path, drop_gds="plaq_fill_2.gds")
    assert code == 1 and "build/gds/plaq_fill_2.gds is missing" in output


def test_route_violations_stop_the_flow(tmp_path):
    code, output = run_flow(tmp_path, "short_route.patch")
    assert code == 1 and "detailed routing left" in output


def test_missing_values_stop_the_flow(tmp_path):
    (tmp_path / "build").mkdir()
    shutil.copytree(ROOT / "block", tmp_path / "block")
    code, output = flow(tmp_path)
    assert code == 1 and "values.tcl is missing" in output
