import json
import os
import shutil
import subprocess
import tomllib
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

from plaq import rules as rule_table
from plaq.qa import balance, balance_magic
from plaq.qa.balance import main
from plaq.qa.verdict import CannotRun
from plaq.tech import LAYERS

from test_rules import KIT, TECH, edit, kit_root, real_root  # noqa: F401 (fixtures)

ROOT = Path(__file__).resolve().parent.parent
CASES = tomllib.loads((ROOT / "tests" / "cases" / "balance" / "cases.toml").read_text())["case"]
CELL = "plaq_case"
WIDTH = 2760
STRAPS = {"low": (300, 2300), "band": (2950, 4950)}
PORTS = "Y Y_N VGND VPWR VPB VNB"


def box(layout, top, layer, x0, y0, x1, y1, purpose="drawing"):
    top.shapes(layout.layer(*LAYERS[(layer, purpose)])).insert(db.Box(x0, y0, x1, y1))


def draw(folder, case):
    """The case's slice, extracted netlist and schematic in `folder`, laid out as the library's are."""
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "extracted").mkdir(exist_ok=True)
    (folder / "cells" / CELL).mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    box(layout, top, "prBoundary", 0, 0, WIDTH, 5440, "boundary")
    for net, x, where in (("Y", 690, case.get("y", "low")), ("Y_N", 2070, case.get("y_n", "low"))):
        low, high = STRAPS[where]
        box(layout, top, "li1", x - 85, low, x + 85, low + 500)
        box(layout, top, "li1", x - 85, low, x + 85, low + 500, "pin")
        top.shapes(layout.layer(*LAYERS[("li1", "label")])).insert(db.Text(net, db.Trans(db.Vector(x, low + 250))))
        box(layout, top, "mcon", x - 85, low + 165, x + 85, low + 335)
        box(layout, top, "met1", x - 70, low, x + 70, high)
    layout.write(str(folder / "gds" / f"{CELL}.gds"))
    lines = [f".subckt {CELL} {case.get('ports', PORTS)}"]
    lines += [f"Cw{number} {first} {second} {value}" for number, (first, second, value) in enumerate(case["caps"])]
    (folder / "extracted" / f"{CELL}.spice").write_text("\n".join(lines + [".ends"]) + "\n")
    (folder / "cells" / CELL / f"{CELL}.cdl").write_text(f".SUBCKT {CELL} {PORTS}\nRY Y Y_N 1k\n.ENDS {CELL}\n")
    return folder


def judge(folder, *cells, table=None, pdk_root=None):
    out = folder / "verdict.json"
    arguments = [*(cells or [CELL]), "--gds", str(folder / "gds"), "--extracted", str(folder / "extracted"),
                 "--schematics", str(folder / "cells"), "--out", str(out)]
    if table:
        arguments += ["--table", str(table)]
    if pdk_root:
        arguments += ["--pdk-root", str(pdk_root)]
    code = main(arguments)
    return code, json.loads(out.read_text())


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case(case, tmp_path):
    code, verdict = judge(draw(tmp_path, case))
    assert code == case["code"], verdict
    if "says" in case:
        text = verdict.get("error", "") + " ".join(finding["message"] for finding in verdict["findings"])
        assert case["says"] in text


def test_row4_band_coupling_is_on_one_rail_only(tmp_path):
    case = next(case for case in CASES if case["name"] == "row4_band_on_one_rail")
    _, verdict = judge(draw(tmp_path, case))
    entry = verdict["counts"]["balance"][CELL][0]
    assert Decimal(entry["true"]["band_aF"]) > 0 and Decimal(entry["false"]["band_aF"]) == 0
    # the met1 area under the rails alone: 140 nm wide under three whole rails of 280 nm and 260 nm of the fourth,
    # at 133.86 aF/um2
    assert entry["true"]["band_parts_aF"]["met1"][0] == str((Decimal("0.14") * Decimal("1.10") * Decimal("133.86")).quantize(Decimal("0.01")))


def test_limit_comes_from_the_rule_table(tmp_path):
    case = next(case for case in CASES if case["name"] == "just_past")
    table = tmp_path / "plaq_slice.toml"
    table.write_text(rule_table.TABLE.read_text().replace("limit_percent = 2\n", "limit_percent = 2.5\n", 1))
    code, verdict = judge(draw(tmp_path, case), table=table)
    assert code == 0 and verdict["rules"]["balance"]["limit_percent"] == "2.5"


# picking the worse and the larger

@pytest.mark.parametrize("first, second", [(Decimal(100), Decimal(98)), (Decimal(98), Decimal(100))])
def test_imbalance_in_both_orders(first, second):
    assert balance.imbalance(first, second) == 2


def test_imbalance_of_nothing():
    assert balance.imbalance(Decimal(0), Decimal(0)) == 0


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_worst_in_both_orders(order):
    results = [{"pair": f"p{value}", "imbalance": Decimal(value)} for value in order]
    assert balance.worst(results)["pair"] == "p3"


# the netlist reader

@pytest.mark.parametrize("text, farads", [("1.5f", "1.5e-15"), ("2.5e-17", "2.5e-17"), ("300a", "3e-16"), ("0", "0")])
def test_value(text, farads):
    assert balance.value(text, "x") == Decimal(farads)


@pytest.mark.parametrize("text", ["1.5e", "f", "1..5", "1.5x"])
def test_value_garbled(text):
    with pytest.raises(CannotRun, match="cannot parse the value"):
        balance.value(text, "x")


def test_continued_capacitor_line(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt {CELL} Y Y_N\nCw0 Y\n+ Y_N 1f\n.ends\n")
    assert balance.wiring(path, CELL) == {"Y": {"Y_N": Decimal(1000)}, "Y_N": {"Y": Decimal(1000)}}


# could not run

def test_missing_netlist(tmp_path):
    folder = draw(tmp_path, CASES[1])
    (folder / "extracted" / f"{CELL}.spice").unlink()
    code, verdict = judge(folder)
    assert code == 2 and "signoff extract writes it" in verdict["error"]


def test_netlist_without_the_cell(tmp_path):
    folder = draw(tmp_path, CASES[1])
    (folder / "extracted" / f"{CELL}.spice").write_text(".subckt other Y\nC0 Y 0 1f\n.ends\n")
    code, verdict = judge(folder)
    assert code == 2 and "holds no subcircuit plaq_case" in verdict["error"]


def test_missing_gds(tmp_path):
    folder = draw(tmp_path, CASES[1])
    (folder / "gds" / f"{CELL}.gds").unlink()
    code, verdict = judge(folder)
    assert code == 2 and "does not exist" in verdict["error"]


def test_garbled_gds(tmp_path):
    folder = draw(tmp_path, CASES[1])
    (folder / "gds" / f"{CELL}.gds").write_bytes(b"not a stream file\n" * 4)
    code, verdict = judge(folder)
    assert code == 2 and "cannot be read" in verdict["error"]


def test_missing_schematic(tmp_path):
    folder = draw(tmp_path, CASES[1])
    (folder / "cells" / CELL / f"{CELL}.cdl").unlink()
    code, verdict = judge(folder)
    assert code == 2 and "does not exist" in verdict["error"]


def test_two_labels_on_one_net(tmp_path):
    folder = draw(tmp_path, CASES[1])
    path = folder / "gds" / f"{CELL}.gds"
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.shapes(layout.layer(*LAYERS[("li1", "label")])).insert(db.Text("Y_N", db.Trans(db.Vector(690, 550))))
    layout.write(str(path))
    code, verdict = judge(folder)
    assert code == 2 and "one net carries the labels" in verdict["error"]


def test_kit_nokit(tmp_path):
    table = tmp_path / "plaq_slice.toml"
    table.write_text(rule_table.TABLE.read_text().replace(f'name = "{KIT["name"]}"', 'name = "nokit"', 1))
    code, verdict = judge(draw(tmp_path, CASES[1]), table=table)
    assert code == 2 and "nokit does not exist" in verdict["error"]


def test_kit_coefficient_missing(kit_root, tmp_path):
    edit(kit_root, TECH, " defaultoverlap     allm2 metal2 allm1 metal1 133.86", " defaultoverlap     allm2 metal2 allm1 metal1x 133.86")
    code, verdict = judge(draw(tmp_path, CASES[1]), pdk_root=kit_root)
    assert code == 2 and "expected one 'defaultoverlap allm2 metal2 allm1 metal1' line" in verdict["error"]


def test_kit_coefficient_garbled(kit_root, tmp_path):
    edit(kit_root, TECH, "allm2 metal2 allm1 metal1 133.86", "allm2 metal2 allm1 metal1 13x.86")
    code, verdict = judge(draw(tmp_path, CASES[1]), pdk_root=kit_root)
    assert code == 2 and "cannot parse the coefficient" in verdict["error"]


@pytest.mark.parametrize("limit", ["0", "100", '"2"'])
def test_limit_garbled(tmp_path, limit):
    table = tmp_path / "plaq_slice.toml"
    table.write_text(rule_table.TABLE.read_text().replace("limit_percent = 2\n", f"limit_percent = {limit}\n", 1))
    code, verdict = judge(draw(tmp_path, CASES[1]), table=table)
    assert code == 2 and "limit_percent" in verdict["error"]


def test_magic_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CannotRun, match="magic is not on PATH"):
        balance_magic.magic_coupling(tmp_path / "case.gds", CELL, CELL, ["Y"], ["pc0"])


# the library and the second method

def test_library_passes(tmp_path):
    code, verdict = judge_library(tmp_path)
    assert code == 0, [finding["message"] for finding in verdict["findings"]]
    assert verdict["counts"]["pairs"] == 22


def judge_library(tmp_path):
    out = tmp_path / "verdict.json"
    code = main(["--out", str(out)])
    return code, json.loads(out.read_text())


def test_band_coupling_against_magic(tmp_path):
    """Y of plaq_and2_x1 under a band that the tiler draws: the model reads high, but within a factor
    that a coefficient off by two would leave."""
    (net, ours, theirs), = balance_magic.compare("plaq_and2_x1", ["Y"], ROOT / "build" / "gds", tmp_path)
    assert theirs > 0
    assert Decimal("0.8") <= ours / theirs <= Decimal("1.6")


@pytest.mark.parametrize("patch, code", [("balance_past", 1), ("balance_inside", 0)])
def test_planted_widening(tmp_path, patch, code):
    """The planted fault and its partner inside the limit, each sized from the base cell's own extraction."""
    project = tmp_path / "project"
    for folder in ("plaq", "rules", "signoff", "cells"):
        shutil.copytree(ROOT / folder, project / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for folder in ("gds", "extracted", "lef"):
        shutil.copytree(ROOT / "build" / folder, project / "build" / folder)
    python = str(ROOT / "build" / "venv" / "bin" / "python")
    environment = os.environ | {"PYTHONPATH": str(project)}

    def step(*command):
        return subprocess.run(command, cwd=project, env=environment, capture_output=True, text=True)

    assert step(python, "-m", "plaq.qa.balance", "plaq_and2_x1", "--out", "build/qa/balance_base.json").returncode == 0
    assert step("patch", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{patch}.patch")).returncode == 0
    assert step(python, "-m", "plaq.build", "--gds", "build/gds", "--lef", "build/lef", "plaq_and2_x1").returncode == 0
    assert step("signoff", "extract", "signoff/plaq.toml", "plaq_and2_x1").returncode == 0
    judged = step(python, "-m", "plaq.qa.balance", "plaq_and2_x1", "--out", "build/qa/balance.json")
    assert judged.returncode == code, judged.stdout
    pair = next(entry for entry in json.loads((project / "build" / "qa" / "balance.json").read_text())["counts"]["balance"]["plaq_and2_x1"]
                if entry["pair"] == "Y/Y_N")
    # the widening lands within half a percentage point of its target, 0.25 points from the limit
    target = Decimal("2.25") if code else Decimal("1.75")
    assert abs(Decimal(pair["imbalance_percent"]) - target) < Decimal("0.5")
