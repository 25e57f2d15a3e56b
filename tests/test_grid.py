import json
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from plaq import build, rules as rule_table
from plaq.qa import grid
from plaq.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent
CASES = tomllib.loads((ROOT / "tests" / "cases" / "grid" / "cases.toml").read_text())["case"]


@pytest.fixture(scope="module")
def rules():
    return rule_table.load()


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("library")
    assert build.main(["--gds", str(folder / "gds"), "--lef", str(folder / "lef")]) == 0
    return sorted((folder / "gds").glob("*.gds"))


def layer(layout, name, purpose="drawing"):
    return layout.layer(*LAYERS[(name, purpose)])


def draw(path, rules, case=None, cells=("case",), rails=True, boundary=True):
    """A GDS on the slice frame of the rule table, holding the shapes of one case."""
    case = case or {}
    layout = db.Layout()
    layout.dbu = 0.001
    width = case.get("width", case.get("sites", 2) * rules.site_width)
    for name in cells:
        cell = layout.create_cell(name)
        if boundary:
            cell.shapes(layer(layout, "prBoundary", "boundary")).insert(db.Box(0, 0, width, rules.height))
        if rails:
            half = rules.rail_width // 2
            for net, y in (("VGND", 0), ("VPWR", rules.height)):
                box = db.Box(0, y - half, width, y + half)
                cell.shapes(layer(layout, "met1")).insert(box)
                cell.shapes(layer(layout, "met1", "pin")).insert(box)
                cell.shapes(layer(layout, "met1", "label")).insert(db.Text(net, width // 2, y))
        for pin, *box in case.get("pins", []):
            box = db.Box(*box)
            cell.shapes(layer(layout, "li1")).insert(box)
            cell.shapes(layer(layout, "li1", "pin")).insert(box)
            cell.shapes(layer(layout, "li1", "label")).insert(db.Text(pin, box.center().x, box.center().y))
        for kind in ("li1", "met1"):
            for box in case.get(kind, []):
                cell.shapes(layer(layout, kind)).insert(db.Box(*box))
    layout.write(str(path))
    return path


def check(*arguments, out):
    code = grid.main([*map(str, arguments), "--out", str(out)])
    return code, json.loads(Path(out).read_text())


# the library

def test_library_passes(library, tmp_path):
    code, verdict = check(*library, out=tmp_path / "verdict.json")
    assert verdict["findings"] == []
    assert code == 0 and verdict["verdict"] == "pass"
    assert verdict["counts"]["cells"] == len(library)
    assert verdict["counts"]["pins"] > 0 and verdict["counts"]["wires"] > 0


def test_cell_list(library, tmp_path):
    listing = tmp_path / "cells.txt"
    listing.write_text("".join(f"{path}\n" for path in library if "fill" in path.name))
    code = grid.main(["--cells", str(listing), "--out", str(tmp_path / "verdict.json")])
    assert code == 0


# cases on the edge of each rule

@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case(case, rules, tmp_path):
    gds = draw(tmp_path / f"{case['name']}.gds", rules, case)
    code, verdict = check(gds, out=tmp_path / "verdict.json")
    assert code == case["code"], verdict["findings"]
    if code == 1:
        assert [(finding["rule"], finding["box"]) for finding in verdict["findings"]] == [(case["rule"], case["box"])]


def test_off_column_box_from_the_rule_table(rules, tmp_path):
    case = next(case for case in CASES if case["name"] == "li1_wire_off_column")
    _, verdict = check(draw(tmp_path / "case.gds", rules, case), out=tmp_path / "verdict.json")
    x = rules.li1_x_offset + 1 * rules.li1_x_pitch + 5
    assert x == 695
    assert verdict["findings"][0]["box"] == [x, 2000, x, 3000]
    assert "5 nm from the nearest track at 690 nm" in verdict["findings"][0]["message"]


def test_two_boundaries(rules, tmp_path):
    gds = draw(tmp_path / "two.gds", rules, {"pins": [["A", 145, 1445, 315, 1615]]})
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layer(layout, "prBoundary", "boundary")).insert(db.Box(0, 0, 460, rules.height))
    layout.write(str(gds))
    code, verdict = check(gds, out=tmp_path / "verdict.json")
    assert code == 1 and [finding["rule"] for finding in verdict["findings"]] == ["grid.outline"]


def test_pin_without_label(rules, tmp_path):
    gds = draw(tmp_path / "unnamed.gds", rules, {"pins": [["A", 145, 1445, 315, 1615]]})
    layout = db.Layout()
    layout.read(str(gds))
    for kind in ("drawing", "pin"):
        layout.top_cell().shapes(layer(layout, "li1", kind)).insert(db.Box(605, 2040, 775, 2380))
    layout.write(str(gds))
    code, verdict = check(gds, out=tmp_path / "verdict.json")
    assert code == 1 and [finding["rule"] for finding in verdict["findings"]] == ["grid.pin_label"]


def merged(*boxes):
    shape = db.Region()
    for box in boxes:
        shape.insert(db.Box(*box))
    polygon, = shape.merged().each()
    return sorted(tuple(map(int, (box.left, box.bottom, box.right, box.top))) for box in grid.rectangles(polygon))


def test_rectangles_of_a_corner():
    assert merged((375, 255, 545, 980), (375, 255, 1925, 425)) == [(375, 255, 545, 980), (375, 255, 1925, 425)]


def test_rectangles_of_overlapping_pads():
    # the overlap spans two more maximal rectangles, which own no area and are dropped
    assert merged((3050, 255, 3220, 810), (3135, 640, 3305, 980)) == [(3050, 255, 3220, 810), (3135, 640, 3305, 980)]


# inputs that cannot be judged

def test_missing_gds(tmp_path):
    code, verdict = check(tmp_path / "absent.gds", out=tmp_path / "verdict.json")
    assert code == 2 and verdict["verdict"] == "error" and "does not exist" in verdict["error"]


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("this is not a stream file\n")
    code, verdict = check(gds, out=tmp_path / "verdict.json")
    assert code == 2 and "cannot be read" in verdict["error"]


@pytest.mark.parametrize("cells, count", [((), 0), (("first", "second"), 2)])
def test_not_one_top_cell(cells, count, rules, tmp_path):
    gds = draw(tmp_path / "tops.gds", rules, {"pins": [["A", 145, 1445, 315, 1615]]}, cells=cells)
    code, verdict = check(gds, out=tmp_path / "verdict.json")
    assert code == 2 and f"has {count} top cells" in verdict["error"]


def test_missing_boundary(rules, tmp_path):
    gds = draw(tmp_path / "open.gds", rules, {"pins": [["A", 145, 1445, 315, 1615]]}, boundary=False)
    code, verdict = check(gds, out=tmp_path / "verdict.json")
    assert code == 2 and "no prBoundary" in verdict["error"]


def test_missing_li1(rules, tmp_path):
    gds = draw(tmp_path / "bare.gds", rules)
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layer(layout, "li1", "label")).insert(db.Text("A", 230, 1530))
    layout.write(str(gds))
    code, verdict = check(gds, out=tmp_path / "verdict.json")
    assert code == 2 and "li1 (67/20) is missing" in verdict["error"]


def test_label_without_pin(rules, tmp_path):
    gds = draw(tmp_path / "label.gds", rules, {"li1": [[145, 1445, 315, 1615]]})
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layer(layout, "li1", "label")).insert(db.Text("A", 230, 1530))
    layout.write(str(gds))
    code, verdict = check(gds, out=tmp_path / "verdict.json")
    assert code == 2 and "label A" in verdict["error"] and "no li1 pin shape" in verdict["error"]


def test_unknown_kit(rules, tmp_path):
    text = rule_table.TABLE.read_text()
    assert 'name = "sky130A"' in text
    table = tmp_path / "plaq_slice.toml"
    table.write_text(text.replace('name = "sky130A"', 'name = "nokit"', 1))
    gds = draw(tmp_path / "case.gds", rules, {"pins": [["A", 145, 1445, 315, 1615]]})
    code = grid.main([str(gds), "--table", str(table), "--out", str(tmp_path / "verdict.json")])
    verdict = json.loads((tmp_path / "verdict.json").read_text())
    assert code == 2 and "nokit" in verdict["error"]


def test_unparsed_table(rules, tmp_path):
    table = tmp_path / "plaq_slice.toml"
    table.write_text(rule_table.TABLE.read_text().replace("width = 460", "width = ", 1))
    gds = draw(tmp_path / "case.gds", rules, {"pins": [["A", 145, 1445, 315, 1615]]})
    code = grid.main([str(gds), "--table", str(table), "--out", str(tmp_path / "verdict.json")])
    assert code == 2
