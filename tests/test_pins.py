import json
import os
import shutil
import subprocess
import sys
import tarfile
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from plaq import build, rules as rule_table
from plaq.qa import pins
from plaq.cells import DESCRIPTIONS
from plaq.qa.pins import Point, best, main
from plaq.rules import RuleError, drc_value
from plaq.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pins"
SLICES = tomllib.loads((CASES / "cases.toml").read_text())["case"]
OLD = tomllib.loads((CASES / "old_slices.toml").read_text())
CASE = "plaq_pins_case"


@pytest.fixture(scope="module")
def rules():
    return rule_table.load()


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("library")
    assert build.main(["--gds", str(folder / "gds"), "--lef", str(folder / "lef")]) == 0
    return folder / "gds"


@pytest.fixture(scope="module")
def old_slices(tmp_path_factory):
    """The slices of the recipe's commit, built with that commit's own generators."""
    folder = tmp_path_factory.mktemp("old")
    archive = folder / "source.tar"
    with open(archive, "wb") as handle:
        subprocess.run(["git", "archive", OLD["commit"], "plaq", "rules"], cwd=ROOT, stdout=handle, check=True)
    source = folder / "source"
    with tarfile.open(archive) as bundle:
        bundle.extractall(source, filter="data")
    subprocess.run([sys.executable, "-m", "plaq.build", "--gds", str(folder / "gds"), "--lef", str(folder / "lef"),
                    *OLD["cells"]], cwd=source, env=os.environ | {"PYTHONPATH": str(source)}, check=True,
                   capture_output=True)
    return folder / "gds"


def copy(library, tmp_path):
    target = tmp_path / "gds"
    shutil.copytree(library, target)
    return target


def judge(gds, tmp_path, *cells, table=None):
    out = tmp_path / "verdict.json"
    arguments = [*cells, "--gds", str(gds), "--out", str(out)]
    if table:
        arguments += ["--table", str(table)]
    code = main(arguments)
    return code, json.loads(out.read_text())


def layer(layout, name, purpose="drawing"):
    return layout.layer(*LAYERS[(name, purpose)])


def draw(folder, rules, case, met1=()):
    """A slice of the case on the frame of the rule table, written as CASE.gds."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CASE)
    width = case.get("sites", 2) * rules.site_width
    cell.shapes(layer(layout, "prBoundary", "boundary")).insert(db.Box(0, 0, width, rules.height))
    half = rules.rail_width // 2
    for net, y in (("VGND", 0), ("VPWR", rules.height)):
        box = db.Box(0, y - half, width, y + half)
        cell.shapes(layer(layout, "met1")).insert(box)
        cell.shapes(layer(layout, "met1", "pin")).insert(box)
        cell.shapes(layer(layout, "met1", "label")).insert(db.Text(net, width // 2, y))
    for name, *box in case["pins"]:
        box = db.Box(*box)
        cell.shapes(layer(layout, "li1")).insert(box)
        cell.shapes(layer(layout, "li1", "pin")).insert(box)
        cell.shapes(layer(layout, "li1", "label")).insert(db.Text(name, box.center().x, box.center().y))
    for box in list(case.get("met1", [])) + list(met1):
        cell.shapes(layer(layout, "met1")).insert(db.Box(*box))
    path = Path(folder) / f"{CASE}.gds"
    layout.write(str(path))
    return path


def points(verdict, cell, pin):
    return [[point["x"], point["y"]] for point in verdict["counts"]["access"][cell][pin]["points"]]


# the library

def test_library_passes(library, tmp_path):
    code, verdict = judge(library, tmp_path)
    assert code == 0, verdict["findings"][:5]
    access = verdict["counts"]["access"]
    assert sorted(access) == sorted(pins.CELLS)
    assert verdict["counts"]["pins"] == sum(len(found) for found in access.values())
    for cell, found in access.items():
        for pin, entry in found.items():
            assert entry["count"] >= 1 and entry["best"], (cell, pin)
            assert set(entry["by_context"].values()) == {entry["count"]}, (cell, pin)


def test_reported_point_matches_the_rule_table(library, tmp_path):
    # A_N of plaq_buf_x1 reaches li1 column 0 along pin row 4: x = x_offset, y = y_offset + 4 y_pitch
    table = tomllib.loads(rule_table.TABLE.read_text())["li1_grid"]
    code, verdict = judge(library, tmp_path, "plaq_buf_x1")
    assert code == 0
    assert [table["x_offset"], table["y_offset"] + 4 * table["y_pitch"]] == [230, 1530]
    assert points(verdict, "plaq_buf_x1", "A_N") == [[table["x_offset"], table["y_offset"] + 4 * table["y_pitch"]]]


# the slices before the routed block, design review row 28

def test_old_slices_fail(library, old_slices, tmp_path):
    gds = copy(library, tmp_path)
    for name in OLD["cells"]:
        shutil.copy(old_slices / f"{name}.gds", gds / f"{name}.gds")
    code, verdict = judge(gds, tmp_path, *OLD["cells"])
    assert code == 1
    failing = {}
    for finding in verdict["findings"]:
        assert finding["rule"] == "pins.access"
        failing.setdefault(finding["cell"], []).append(finding["message"].split()[1])
    assert {cell: sorted(found) for cell, found in failing.items()} == {
        cell: sorted(found) for cell, found in OLD["failing"].items()}
    messages = " ".join(finding["message"] for finding in verdict["findings"])
    assert "(690, 1530) row 4" in messages and "(1610, 1530) row 4" in messages


# drawn cases

@pytest.mark.parametrize("case", SLICES, ids=[case["name"] for case in SLICES])
def test_case(case, library, rules, tmp_path):
    gds = copy(library, tmp_path)
    draw(gds, rules, case)
    code, verdict = judge(gds, tmp_path, CASE)
    assert code == case["code"], verdict["findings"][:3]
    assert points(verdict, CASE, "A") == case["points"]
    if "message" in case:
        assert case["message"] in verdict["findings"][0]["message"]
    if "ways" in case:
        assert verdict["counts"]["access"][CASE]["A"]["best"]["ways"] == case["ways"]


def test_row_ten_is_blocked_in_the_band(library, rules, tmp_path):
    case = next(case for case in SLICES if case["name"] == "row_ten")
    gds = copy(library, tmp_path)
    draw(gds, rules, case)
    code, verdict = judge(gds, tmp_path, CASE)
    assert code == 1
    message, = [finding["message"] for finding in verdict["findings"]]
    assert f"no li1 crossing of rows {rules.pin_rows[0]} to {rules.pin_rows[1]}" in message
    assert "(230, 3570) row 10" in message and "no via1 clear of the band" in message


@pytest.mark.parametrize("offset, code", [(0, 0), (-5, 1)])
def test_met1_beside_the_only_pad(library, rules, tmp_path, offset, code):
    # the narrow turn of the pad ends at x = 230 + 85 + 30; met1 at the space from it passes, 5 nm nearer fails
    case = next(case for case in SLICES if case["name"] == "one_point")
    edge = 230 + 85 + 30 + rules.met1_min_space + offset
    gds = copy(library, tmp_path)
    draw(gds, rules, case, met1=[(edge, 1000, edge + 200, 2000)])
    found, verdict = judge(gds, tmp_path, CASE)
    assert found == code, verdict["findings"][:3]
    if code:
        assert f"pad keeps {rules.met1_min_space} nm" in verdict["findings"][0]["message"]
    else:
        assert points(verdict, CASE, "A") == [[230, 1530]]


# best access point, in both orders

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_best_point(order):
    candidates = [Point("A", 230, 1530, 0, 4, clearance=200 ** 2, ways=["met1 left", "via1"]),
                  Point("A", 690, 1530, 1, 4, clearance=300 ** 2, ways=["met1 left", "via1"]),
                  Point("A", 1150, 1530, 2, 4, clearance=900 ** 2, ways=["via1"])]
    assert best([candidates[index] for index in order]).x == 690


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_point_on_a_tie(order):
    candidates = [Point("A", 690, 2210, 1, 6, clearance=400, ways=["via1"]),
                  Point("A", 230, 2210, 0, 6, clearance=400, ways=["via1"])]
    assert best([candidates[index] for index in order]).x == 230


# deck values

def test_deck_values():
    lines = ['m1.edges.enclosing(rectVIA.drc(width == 0.15), 0.055, euclidian).output("via.4a", "via.4a : x")',
             'via2_interact.output("via.5a", "via.5a : min. m1 enclosure of 0.15um via of 2 adjacent edges : 0.085um")',
             'via_not_mt.width(0.15, euclidian).output("via.1a_a", "via.1a_a : min. width : 0.15um")']
    assert drc_value("deck", lines, "via.4a", "enclosing", 5) == (55, 1)
    assert drc_value("deck", lines, "via.5a", None, 5) == (85, 2)
    assert drc_value("deck", lines, "via.1a_a", "width", 5) == (150, 3)
    assert drc_value("deck", lines + lines[:1], "via.4a", "enclosing", 5) == (55, 1)
    with pytest.raises(RuleError, match="different values"):
        drc_value("deck", lines + [lines[0].replace("0.055", "0.06")], "via.4a", "enclosing", 5)


def test_limits_come_from_the_deck(rules):
    limits = pins.deck_limits(rules)
    assert limits.met1_space == rules.met1_min_space
    for name, (rule, _, _) in pins.DECK.items():
        assert limits.sources[name][0] == rule and getattr(limits, name) > 0


# could not run

def test_missing_gds(library, tmp_path):
    gds = copy(library, tmp_path)
    (gds / "plaq_and2_x1.gds").unlink()
    code, verdict = judge(gds, tmp_path, "plaq_and2_x1")
    assert code == 2 and "does not exist" in verdict["error"]


def test_garbled_gds(library, tmp_path):
    gds = copy(library, tmp_path)
    (gds / "plaq_and2_x1.gds").write_bytes(b"not a stream file\n" * 4)
    code, verdict = judge(gds, tmp_path, "plaq_and2_x1")
    assert code == 2 and "cannot be read" in verdict["error"]


def test_missing_layer(library, tmp_path):
    gds = copy(library, tmp_path)
    path = gds / "plaq_and2_x1.gds"
    layout = db.Layout()
    layout.read(str(path))
    layout.delete_layer(layout.find_layer(*LAYERS[("met1", "drawing")]))
    layout.write(str(path))
    code, verdict = judge(gds, tmp_path, "plaq_and2_x1")
    assert code == 2 and "layer met1 (68/20) is missing" in verdict["error"]


def test_label_without_pin_shape(library, tmp_path):
    gds = copy(library, tmp_path)
    path = gds / "plaq_and2_x1.gds"
    layout = db.Layout()
    layout.read(str(path))
    layout.delete_layer(layout.find_layer(*LAYERS[("li1", "pin")]))
    layout.write(str(path))
    code, verdict = judge(gds, tmp_path, "plaq_and2_x1")
    assert code == 2 and "has no li1 pin shape under it" in verdict["error"]


def test_kit_nokit(library, tmp_path):
    table = tmp_path / "plaq_slice.toml"
    kit = tomllib.loads(rule_table.TABLE.read_text())["kit"]["name"]
    table.write_text(rule_table.TABLE.read_text().replace(f'name = "{kit}"', 'name = "nokit"', 1))
    code, verdict = judge(library, tmp_path, "plaq_and2_x1", table=table)
    assert code == 2 and "nokit does not exist" in verdict["error"]


# the PC stub

STUBS = tomllib.loads((CASES / "stubs.toml").read_text())["case"]


def cut_stub(folder, rules, case):
    """plaq_buf_x1 with its PC stub cut as the case says, written over the copy in folder."""
    path = Path(folder) / "plaq_buf_x1.gds"
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("plaq_buf_x1")
    labels = cell.shapes(layer(layout, "met1", "label"))
    pins_ = cell.shapes(layer(layout, "met1", "pin"))
    texts = [shape for shape in labels.each() if shape.is_text() and shape.text.string == "PC"]
    assert len(texts) == 1
    stub = next(shape.bbox() for shape in pins_.each() if shape.bbox().contains(texts[0].text.position()))
    if case.get("remove"):
        labels.erase(texts[0])
        pins_.erase(next(shape for shape in pins_.each() if shape.bbox() == stub))
    else:
        cut = db.Box(stub.left, case.get("top", stub.top), stub.right, stub.top) if "top" in case else \
            db.Box(stub.left, stub.bottom, stub.right, case["bottom"])
        for purpose in ("drawing", "pin"):
            index = layer(layout, "met1", purpose)
            kept = (db.Region(cell.shapes(index)) - db.Region(cut)).merged()
            cell.shapes(index).clear()
            cell.shapes(index).insert(kept)
        labels.erase(texts[0])
        remaining = stub & db.Box(cut.left, stub.bottom, cut.right, cut.bottom) if "top" in case else \
            stub & db.Box(cut.left, cut.top, cut.right, stub.top)
        labels.insert(db.Text("PC", remaining.center().x, remaining.center().y))
    layout.write(str(path))


@pytest.mark.parametrize("case", STUBS, ids=[case["name"] for case in STUBS])
def test_stub_case(case, library, rules, tmp_path):
    gds = copy(library, tmp_path)
    cut_stub(gds, rules, case)
    code, verdict = judge(gds, tmp_path, "plaq_buf_x1")
    assert code == case["code"], verdict["findings"][:3]
    stubs = [finding for finding in verdict["findings"] if finding["rule"] == "pins.pc_stub"]
    if case["code"]:
        assert len(stubs) == 1 and case["message"] in stubs[0]["message"]
    else:
        assert not stubs and verdict["counts"]["pc_stubs"] == 1


def test_library_stubs_are_judged(library, tmp_path):
    code, verdict = judge(library, tmp_path)
    assert code == 0
    assert verdict["counts"]["pc_stubs"] == len([name for name in pins.CELLS if "PC" in DESCRIPTIONS[name].ports])
