import json
import os
import re
import shutil
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from plaq import rules
from plaq.build import main as build
from plaq.qa import abutment
from plaq.qa.abutment import LIBRARY, Least, main, nearest
from plaq.rules import RuleError, drc_value
from plaq.tech import LAYERS

CASES = tomllib.loads((Path(__file__).parent / "cases" / "abutment" / "cases.toml").read_text())["case"]
CELL = "plaq_buf_x1"


def deck_half(rule):
    """Half the space of a deck rule, read here from the deck's own line."""
    table = tomllib.loads(rules.TABLE.read_text())["kit"]
    deck = Path(os.environ["PDK_ROOT"]) / table["name"] / table["drc_deck"]
    spaces = set(re.findall(r"\.space\(([0-9.]+), euclidian\)\.output\(\"" + re.escape(rule) + "\"", deck.read_text()))
    assert len(spaces) == 1, f"{rule}: {spaces}"
    space = round(float(spaces.pop()) * 1000)
    return space // 2


def limit(name):
    if name == "li1_grid.edge_clearance":
        return rules.load().edge_clearance
    return deck_half(name)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("library")
    assert build(["--gds", str(folder / "gds"), "--lef", str(folder / "lef")]) == 0
    return folder / "gds"


def copy(library, tmp_path):
    target = tmp_path / "gds"
    shutil.copytree(library, target)
    return target


def judge(gds, tmp_path, *cells, table=None):
    out = tmp_path / "verdict.json"
    arguments = [*cells, "--gds", str(gds), "--out", str(out), "--arrays", str(tmp_path / "arrays")]
    if table:
        arguments += ["--table", str(table)]
    code = main(arguments)
    return code, json.loads(out.read_text())


# edits of a slice

def layer_of(layout, name):
    return layout.layer(*LAYERS[(name, "drawing")])


def gap(box, edge, width, height):
    return {"left": box.left, "right": width - box.right, "bottom": box.bottom, "top": height - box.top}[edge]


def move(path, cell_name, layer, edge, distance):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    index = layer_of(layout, layer)
    shapes = db.Region(cell.shapes(index)).merged()
    outline = cell.bbox_per_layer(layout.find_layer(*LAYERS[("prBoundary", "boundary")]))
    width, height = outline.width(), outline.height()
    apart = [polygon for polygon in shapes.each() if gap(polygon.bbox(), edge, width, height) > 0]
    chosen = min(apart, key=lambda polygon: gap(polygon.bbox(), edge, width, height))
    step = gap(chosen.bbox(), edge, width, height) - distance
    shift = {"left": (-step, 0), "right": (step, 0), "bottom": (0, -step), "top": (0, step)}[edge]
    moved = (shapes - db.Region(chosen)) + db.Region(chosen.moved(*shift))
    # the moved shape must stay a shape of its own, or the case judges something else
    assert moved.merged().count() == shapes.count()
    cell.shapes(index).clear()
    cell.shapes(index).insert(moved.merged())
    layout.write(str(path))


def cut(path, cell_name, edge, depth, rail):
    r = rules.load()
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    index = layer_of(layout, r.rail_layer)
    half = r.rail_width // 2
    y = 0 if rail == "VGND" else r.height
    width = cell.bbox_per_layer(layout.find_layer(*LAYERS[("prBoundary", "boundary")])).width()
    x = 0 if edge == "left" else width - depth
    shapes = db.Region(cell.shapes(index)) - db.Region(db.Box(x, y - half, x + depth, y + half))
    cell.shapes(index).clear()
    cell.shapes(index).insert(shapes.merged())
    layout.write(str(path))


# the library

def test_library_passes(library, tmp_path):
    code, verdict = judge(library, tmp_path)
    assert code == 0, verdict["findings"][:5]
    symbols = (2 * len(LIBRARY)) ** 2
    counts = verdict["counts"]
    assert counts["side_pairs"] == counts["VPWR_pairs"] == counts["VGND_pairs"] == symbols
    assert counts["side_junctions"] >= symbols and counts["vertical_junctions"] >= 2 * symbols
    names = [name for name, _ in abutment.plans(LIBRARY, {name: 460 for name in LIBRARY}, rules.load())]
    assert sorted(path.name for path in (tmp_path / "arrays").iterdir()) == sorted(f"{name}.gds" for name in names)


def test_arrays_match_the_signoff_configuration():
    config = tomllib.loads((Path(__file__).parent.parent / "signoff" / "arrays.toml").read_text())
    names = [name for name, _ in abutment.plans(LIBRARY, {name: 460 for name in LIBRARY}, rules.load())]
    assert config["library"]["cells"] == names
    assert [entry["name"] for entry in config["cell"]] == names
    assert all(entry["row"] is False for entry in config["cell"])


def test_rows_start_and_end_with_the_row_end():
    widths = {name: 460 for name in LIBRARY}
    for name, plan in abutment.plans(LIBRARY, widths, rules.load()):
        for row in plan:
            assert row[0] == (abutment.END, False) and row[-1] == (abutment.END, True), name


def test_spacings_come_from_the_deck():
    spaces = abutment.spacings(rules.load())
    for layer in ("li1", "met1", "poly", "nsdm"):
        assert spaces[layer].space == 2 * deck_half(spaces[layer].rule)


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case(case, library, tmp_path):
    gds = copy(library, tmp_path)
    path = gds / f"{case['cell']}.gds"
    if case["edit"] == "move":
        move(path, case["cell"], case["layer"], case["edge"], limit(case["limit"]) + case["offset"])
    else:
        cut(path, case["cell"], case["edge"], case["depth"], "VGND")
    code, verdict = judge(gds, tmp_path, case["cell"])
    assert code == case["code"], verdict["findings"][:5]
    if code:
        assert case["rule"] in {finding["rule"] for finding in verdict["findings"]}
        assert all(case["cell"] in finding["cell"] for finding in verdict["findings"])


def test_reported_distance_is_half_the_deck_rule(library, tmp_path):
    # the li1 moved to half of li.3 from the left edge is the closest unmerged li1 of any side junction
    gds = copy(library, tmp_path)
    move(gds / f"{CELL}.gds", CELL, "li1", "left", deck_half("li.3"))
    code, verdict = judge(gds, tmp_path, CELL)
    assert code == 0
    assert verdict["counts"]["least_side_li1"] == deck_half("li.3")
    assert verdict["rules"]["li.3"]["half"] == deck_half("li.3")


def test_finding_names_the_distance(library, tmp_path):
    gds = copy(library, tmp_path)
    distance = deck_half("li.3") - 5
    move(gds / f"{CELL}.gds", CELL, "li1", "left", distance)
    code, verdict = judge(gds, tmp_path, CELL)
    assert code == 1
    messages = [finding["message"] for finding in verdict["findings"] if finding["rule"] == "li.3"]
    assert messages and all(f"lies {distance} nm from the edge" in message for message in messages)
    assert any("mirrored" in finding["cell"] for finding in verdict["findings"])


# least and nearest, in both orders

@pytest.mark.parametrize("order", [(10, 20), (20, 10)])
def test_least_keeps_the_smaller(order):
    least = Least()
    for value in order:
        least.offer("side", "li1", value, f"at {value}")
    assert least.get("side", "li1") == (10, "at 10")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_nearest_pair(order):
    pairs = [db.EdgePair(db.Edge(0, 0, 0, 100), db.Edge(50, 0, 50, 100)),
             db.EdgePair(db.Edge(0, 0, 0, 100), db.Edge(30, 0, 30, 100))]
    assert nearest([pairs[index] for index in order]).distance() == 30


# could not run

def test_missing_gds(library, tmp_path):
    gds = copy(library, tmp_path)
    (gds / f"{CELL}.gds").unlink()
    code, verdict = judge(gds, tmp_path, CELL)
    assert code == 2 and "does not exist" in verdict["error"]


def test_missing_row_end(library, tmp_path):
    gds = copy(library, tmp_path)
    (gds / f"{abutment.END}.gds").unlink()
    code, verdict = judge(gds, tmp_path, CELL)
    assert code == 2 and f"{abutment.END}.gds does not exist" in verdict["error"]


def test_garbled_gds(library, tmp_path):
    gds = copy(library, tmp_path)
    (gds / f"{CELL}.gds").write_bytes(b"not a stream file\n" * 4)
    code, verdict = judge(gds, tmp_path, CELL)
    assert code == 2 and "cannot be read" in verdict["error"]


def test_missing_cell(library, tmp_path):
    gds = copy(library, tmp_path)
    path = gds / f"{CELL}.gds"
    layout = db.Layout()
    layout.read(str(path))
    layout.cell(CELL).name = "plaq_other"
    layout.write(str(path))
    code, verdict = judge(gds, tmp_path, CELL)
    assert code == 2 and f"has no cell {CELL}" in verdict["error"]


def test_unparsed_rule_table(library, tmp_path):
    table = tmp_path / "plaq_slice.toml"
    table.write_text(rules.TABLE.read_text().replace("[site]", "[site"))
    code, verdict = judge(library, tmp_path, CELL, table=table)
    assert code == 2 and "rule table" in verdict["error"]


def test_kit_nokit(library, tmp_path):
    table = tmp_path / "plaq_slice.toml"
    kit = tomllib.loads(rules.TABLE.read_text())["kit"]["name"]
    table.write_text(rules.TABLE.read_text().replace(f'name = "{kit}"', 'name = "nokit"', 1))
    code, verdict = judge(library, tmp_path, CELL, table=table)
    assert code == 2 and "nokit does not exist" in verdict["error"]


def test_deck_rule_on_two_lines(tmp_path):
    line = 'x.space({}, euclidian).output("x.1", "x.1 : spacing")'
    same = [line.format("0.5"), "else", line.format("0.5")]
    assert drc_value(tmp_path, same, "x.1", "space", 5) == (500, 1)
    with pytest.raises(RuleError, match="different values"):
        drc_value(tmp_path, [line.format("0.5"), line.format("0.6")], "x.1", "space", 5)
    with pytest.raises(RuleError, match="cannot parse"):
        drc_value(tmp_path, [line.format("O.5")], "x.1", "space", 5)
