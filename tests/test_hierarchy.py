import json
import math
import re
import shutil
import subprocess
import tomllib
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

from plaq import rules as rule_table
from plaq.cells import LIBRARY
from plaq.qa import abutment, balance, grid, pins, wells
from plaq.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "gds"
CASES = ROOT / "tests" / "cases"
CHILD = "body"
COMMANDS = {"grid": grid, "pins": pins, "abutment": abutment, "wells": wells, "balance": balance}
# the width of the first widening, from which the one past the limit is scaled
TRIAL = 100


def cases(command, kind="case"):
    return tomllib.loads((CASES / command / "hierarchy.toml").read_text()).get(kind, [])


def listed(commands, kind="case", keep=lambda case: True, misses=True):
    """(command, case) parameters; a case with a listed miss is a strict xfail."""
    found = []
    for command in commands:
        for case in cases(command, kind):
            if not keep(case):
                continue
            marks = [pytest.mark.xfail(strict=True, reason=case["miss"])] if misses and "miss" in case else []
            found.append(pytest.param(command, case, id=f"{command}-{case['name']}", marks=marks))
    return found


@pytest.fixture(scope="module")
def rules():
    return rule_table.load()


# building the copies

def layer(layout, name, purpose="drawing"):
    return layout.layer(*LAYERS[(name, purpose)])


def fitting(code, box):
    """The transformation named by `code` that maps `box` onto itself."""
    turn = db.Trans.from_s(code)
    return db.Trans(turn.rot, turn.is_mirror(), box.p1 - box.transformed(turn).p1)


def replace(cell, index, found):
    cell.shapes(index).clear()
    cell.shapes(index).insert(found.merged())


def outline_of(layout, cell):
    return db.Region(cell.shapes(layer(layout, "prBoundary", "boundary"))).bbox()


def gap(box, edge, outline):
    return {"left": box.left - outline.left, "right": outline.right - box.right}[edge]


def nearest_apart(found, edge, outline):
    """The shape nearest to a side edge that does not touch it."""
    apart = [polygon for polygon in found.each() if gap(polygon.bbox(), edge, outline) > 0]
    return min(apart, key=lambda polygon: (gap(polygon.bbox(), edge, outline), polygon.bbox().bottom))


def edit(layout, cell, case, width=None):
    """Apply the case's edit to the flat slice, before its shapes move into the child."""
    outline = outline_of(layout, cell)
    if "shift" in case:
        spec = case["shift"]
        index = layer(layout, spec["layer"])
        found = db.Region(cell.shapes(index)).merged()
        chosen = [polygon for polygon in found.each() if polygon.inside(db.Point(*spec["at"]))]
        assert len(chosen) == 1, f"{len(chosen)} {spec['layer']} shapes under {spec['at']}"
        replace(cell, index, (found - db.Region(chosen[0])) + db.Region(chosen[0].moved(*spec["by"])))
    if "cut" in case:
        label = next(shape.text for shape in cell.shapes(layer(layout, "met1", "label")).each()
                     if shape.is_text() and shape.text.string == "PC")
        stub = next(polygon.bbox() for polygon in db.Region(cell.shapes(layer(layout, "met1", "pin"))).merged().each()
                    if polygon.inside(label.position()))
        cut = db.Box(stub.left, case["cut"]["top"], stub.right, stub.top)
        assert not cut.empty()
        for purpose in ("drawing", "pin"):
            index = layer(layout, "met1", purpose)
            replace(cell, index, db.Region(cell.shapes(index)) - db.Region(cut))
    if "remove" in case:
        spec = case["remove"]
        index = layer(layout, spec["layer"])
        inside = None
        for name in spec["inside"]:
            found = db.Region(cell.shapes(layer(layout, name))).merged()
            inside = found if inside is None else inside & found
        shapes = db.Region(cell.shapes(index)).merged()
        removed = shapes.inside(inside)
        assert not removed.is_empty(), f"no {spec['layer']} inside {spec['inside']}"
        replace(cell, index, shapes - removed)
    if "stretch" in case:
        spec = case["stretch"]
        index = layer(layout, spec["layer"])
        found = db.Region(cell.shapes(index)).merged()
        box = nearest_apart(found, spec["edge"], outline).bbox()
        past = spec["past"]
        extension = (db.Box(outline.left - past, box.bottom, box.left, box.top) if spec["edge"] == "left"
                     else db.Box(box.right, box.bottom, outline.right + past, box.top))
        replace(cell, index, found + db.Region(extension))
    if "widen" in case and width:
        spec = case["widen"]
        index = layer(layout, spec["layer"])
        found = db.Region(cell.shapes(index)).merged()
        box = nearest_apart(found, spec["edge"], outline).bbox()
        assert width < gap(box, spec["edge"], outline), f"a widening of {width} nm leaves the slice"
        extension = (db.Box(box.left - width, spec["bottom"], box.left, spec["top"]) if spec["edge"] == "left"
                     else db.Box(box.right, spec["bottom"], box.right + width, spec["top"]))
        replace(cell, index, found + db.Region(extension))


def nest(layout, top, places):
    """Move every shape of `top` but its labels and prBoundary into a chain of child cells, each placed by one
    code of `places` so that the slice is unchanged. Give the innermost child and its transformation."""
    boundary = layer(layout, "prBoundary", "boundary")
    outline = outline_of(layout, top)
    parent, total = top, db.Trans()
    for level, code in enumerate(places):
        child = layout.create_cell(CHILD if level == 0 else f"{CHILD}{level + 1}")
        place = fitting(code, outline)
        for index in layout.layer_indexes():
            if parent is top and index == boundary:
                continue
            shapes = parent.shapes(index)
            labels = [shape.text for shape in shapes.each() if shape.is_text()] if parent is top else []
            for shape in shapes.each():
                if not (parent is top and shape.is_text()):
                    child.shapes(index).insert(shape, place.inverted())
            shapes.clear()
            for text in labels:
                shapes.insert(text)
        parent.insert(db.CellInstArray(child.cell_index(), place))
        parent, total = child, total * place
    return parent, total


def move_label(layout, top, child, total, name):
    for purpose_layer in [key for key in LAYERS if key[1] == "label"]:
        index = layout.find_layer(*LAYERS[purpose_layer])
        if index is None:
            continue
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text.string == name:
                child.shapes(index).insert(shape.text.transformed(total.inverted()))
                top.shapes(index).erase(shape)
                return
    raise AssertionError(f"no label {name} in {top.name}")


def split(layout, cell, name, purpose, grid_step):
    """Cut every shape of a layer across its length into two pieces that overlap by two grid steps, and give
    the number of shapes cut."""
    index = layout.find_layer(*LAYERS[(name, purpose)])
    if index is None:
        return 0
    before = db.Region(cell.shapes(index)).merged()
    pieces, cut = [], 0
    for shape in cell.shapes(index).each():
        if shape.is_text():
            continue
        polygon = shape.polygon
        box = polygon.bbox()
        if box.width() >= box.height():
            middle = (box.left + box.right) // 2 // grid_step * grid_step
            halves = (db.Box(box.left, box.bottom, middle + grid_step, box.top),
                      db.Box(middle - grid_step, box.bottom, box.right, box.top))
        else:
            middle = (box.bottom + box.top) // 2 // grid_step * grid_step
            halves = (db.Box(box.left, box.bottom, box.right, middle + grid_step),
                      db.Box(box.left, middle - grid_step, box.right, box.top))
        for half in halves:
            piece = db.Region(polygon) & db.Region(half)
            assert not piece.is_empty()
            pieces += list(piece.each())
        cut += 1
    cell.shapes(index).clear()
    for piece in pieces:
        cell.shapes(index).insert(piece)
    assert (db.Region(cell.shapes(index)).merged() ^ before).is_empty()
    return cut


def build_case(path, name, case, rules, edited, width=None):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    if edited:
        edit(layout, top, case, width)
    child, total = nest(layout, top, case.get("place", ["r0"]))
    cut = split(layout, child, *case["split"], rules.grid) if "split" in case else 0
    if edited and "label" in case:
        move_label(layout, top, child, total, case["label"])
    layout.write(str(path))
    return cut


def library_copy(folder, case, rules, width=None):
    """build/gds copied to `folder`, with every row cell nested as the case says and its one cell edited."""
    folder.mkdir(parents=True)
    cut = 0
    for name in LIBRARY:
        shutil.copy(BUILT / f"{name}.gds", folder)
        cut += build_case(folder / f"{name}.gds", name, case, rules, name == case.get("cell"), width)
    assert cut or "split" not in case, f"no slice holds {case['split']}"
    return folder


def flat(path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = db.Region(cell.begin_shapes_rec(index)).merged()
        texts = sorted((text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each())
        found[(info.layer, info.datatype)] = (shapes, texts)
    return found


# running the commands

def extract(gds, names, tmp_path):
    """CELL.spice of each copy, written by `signoff extract` from a copy of the project's configuration."""
    project = tmp_path / "project"
    for folder in ("signoff", "cells", "lef"):
        shutil.copytree(ROOT / folder, project / folder)
    shutil.copytree(gds, project / "build" / "gds")
    out = tmp_path / "extracted"
    done = subprocess.run(["signoff", "extract", "signoff/plaq.toml", *names, "--to", str(out),
                           "--out", str(tmp_path / "signoff")], cwd=project, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    return out


def judge(command, gds, case, tmp_path):
    cell = case.get("cell") if case.get("judged") != "all" else None
    named = [cell] if cell else []
    if command == "grid":
        arguments = [gds / f"{name}.gds" for name in named or LIBRARY]
    elif command == "pins":
        arguments = [*named, "--gds", gds]
    elif command == "abutment":
        arguments = [*named, "--gds", gds, "--arrays", tmp_path / "arrays"]
    elif command == "wells":
        arguments = [*(["--cells", cell] if cell else []), "--gds", gds, "--arrays", tmp_path / "arrays"]
    else:
        if case.get("netlists") == "built":
            extracted = ROOT / "build" / "extracted"
        else:
            extracted = extract(gds, named or LIBRARY, tmp_path)
        arguments = [*named, "--gds", gds, "--extracted", extracted]
    out = tmp_path / f"{command}.json"
    code = COMMANDS[command].main([*map(str, arguments), "--out", str(out)])
    return code, json.loads(out.read_text())


def shown(verdict):
    return verdict.get("error") or [(finding["rule"], finding["message"]) for finding in verdict["findings"][:5]]


# the copies match the slices

@pytest.mark.parametrize("case", [case for case in cases("grid") if "cell" not in case], ids=lambda case: case["name"])
def test_copies_match_the_slices(case, rules, tmp_path):
    gds = library_copy(tmp_path / "gds", case, rules)
    for name in LIBRARY:
        layout = db.Layout()
        layout.read(str(gds / f"{name}.gds"))
        top = layout.cell(name)
        boundary = layout.find_layer(*LAYERS[("prBoundary", "boundary")])
        assert [instance.cell.name for instance in top.each_inst()] == [CHILD]
        for index in layout.layer_indexes():
            drawn = [shape for shape in top.shapes(index).each() if not shape.is_text()]
            assert not drawn or index == boundary, (name, layout.get_info(index).to_s())
        copy, built = flat(gds / f"{name}.gds", name), flat(BUILT / f"{name}.gds", name)
        assert sorted(copy) == sorted(built)
        for key, (shapes, texts) in built.items():
            assert (copy[key][0] ^ shapes).is_empty() and copy[key][1] == texts, (name, key)


# the cases

@pytest.mark.parametrize("command, case", listed(COMMANDS, keep=lambda case: "widen" not in case))
def test_case(command, case, rules, tmp_path):
    gds = library_copy(tmp_path / "gds", case, rules)
    code, verdict = judge(command, gds, case, tmp_path)
    assert code == case["code"], shown(verdict)
    found = {finding["rule"] for finding in verdict["findings"]}
    if "rule" in case:
        assert case["rule"] in found, shown(verdict)
    if "rules" in case:
        assert sorted(found) == case["rules"], shown(verdict)
    if "says" in case and code == 2:
        assert case["says"] in verdict["error"], shown(verdict)
    elif "says" in case:
        assert any(case["says"] in finding["message"] for finding in verdict["findings"]
                   if finding["rule"] == case["rule"]), shown(verdict)


def pair_totals(verdict, cell):
    return {entry["pair"]: (Decimal(entry["true"]["total_aF"]), Decimal(entry["false"]["total_aF"]))
            for entry in verdict["counts"]["balance"][cell]}


@pytest.mark.parametrize("command, case", listed(["balance"], keep=lambda case: "widen" in case))
def test_widened_past_the_limit(command, case, rules, tmp_path):
    """The widening is scaled from the copy without it and one with TRIAL nm of it, so that the pair lands
    the case's margin past the limit, and the copy with that widening must fail."""
    cell = case["cell"]

    def totals(name, width):
        gds = library_copy(tmp_path / name / "gds", case, rules, width)
        code, verdict = judge(command, gds, case, tmp_path / name)
        return code, verdict, pair_totals(verdict, cell)

    code, verdict, base = totals("base", None)
    assert code == 0, shown(verdict)
    _, _, trial = totals("trial", TRIAL)
    pair, side = max(((pair, side) for pair in base for side in (0, 1)),
                     key=lambda key: trial[key[0]][key[1]] - base[key[0]][key[1]])
    before, after = (base[pair][side], base[pair][1 - side]), (trial[pair][side], trial[pair][1 - side])
    rates = [(new - old) / TRIAL for old, new in zip(before, after)]
    assert rates[0] > 0

    # the other net of the pair gains a little too, so both sides are scaled
    margin = Decimal(case["widen"]["margin"])
    kept = 1 - (rules.balance_limit + margin) / 100
    width = math.ceil((before[1] - before[0] * kept) / (rates[0] * kept - rates[1]) / rules.grid) * rules.grid

    code, verdict, _ = totals("past", width)
    assert code == case["code"], shown(verdict)
    assert any(case["says"] in finding["message"] for finding in verdict["findings"] if finding["rule"] == case["rule"])
    entry = next(entry for entry in verdict["counts"]["balance"][cell] if entry["pair"] == pair)
    assert rules.balance_limit < Decimal(entry["imbalance_percent"]) < rules.balance_limit + 2 * margin, (width, entry)


# a kit cell read in place

def judge_kit(command, case, rules, tmp_path):
    layout = rules.kit / case["layout"]
    out = tmp_path / f"{command}.json"
    if command == "grid":
        arguments = [layout, "--cell", case["cell"]]
    else:
        arguments = [case["cell"], "--layout", layout]
    code = COMMANDS[command].main([*map(str, arguments), "--out", str(out)])
    return code, json.loads(out.read_text())


@pytest.mark.parametrize("command, case", listed(["grid", "pins"], "kit_case", misses=False))
def test_kit_cell_ports(command, case, rules, tmp_path):
    _, verdict = judge_kit(command, case, rules, tmp_path)
    assert verdict["counts"]["ports"] == {case["cell"]: case["ports"]}
    texts = [finding["message"] for finding in verdict["findings"]] + [verdict.get("error", "")]
    for label in case["child_labels"]:
        named = re.compile(rf"\b(label|pin|port|net) {re.escape(label)}\b")
        assert not any(named.search(text) for text in texts), (label, texts)
    assert not [finding for finding in verdict["findings"] if finding["rule"].endswith(".port")]


@pytest.mark.parametrize("command, case", listed(["grid", "pins"], "kit_case"))
def test_kit_cell(command, case, rules, tmp_path):
    code, verdict = judge_kit(command, case, rules, tmp_path)
    assert code == case["code"], shown(verdict)


def test_slices_read_in_place(rules, tmp_path):
    """Two nested copies in one GDS, judged in place, give the verdicts of their own files."""
    case = {"name": "child_mirrored", "place": ["m90"]}
    gds = library_copy(tmp_path / "gds", case, rules)
    names = ["plaq_buf_x1", "plaq_and2_x1"]
    layout = db.Layout()
    layout.dbu = 0.001
    for name in names:
        source = db.Layout()
        source.read(str(gds / f"{name}.gds"))
        # copied cell by cell, since reading both files into one layout would join their two cells named body
        layout.create_cell(name).copy_tree(source.cell(name))
    assert sorted(cell.name for cell in layout.top_cells()) == sorted(names)
    library = tmp_path / "slices.gds"
    layout.write(str(library))

    out = tmp_path / "verdict.json"
    assert pins.main([*names, "--layout", str(library), "--out", str(out)]) == 0
    in_place = json.loads(out.read_text())
    assert pins.main([*names, "--gds", str(gds), "--out", str(out)]) == 0
    assert in_place["counts"]["access"] == json.loads(out.read_text())["counts"]["access"]
    for name in names:
        assert grid.main([str(library), "--cell", name, "--out", str(out)]) == 0


@pytest.mark.parametrize("child, code", [("plaq_buf_x1", 0), ("buf_copy", 1)])
def test_placed_library_cell(child, code, rules, tmp_path):
    """A slice that only places plaq_buf_x1 has no ports, and the buffer's pins are its own; the same cell
    under a name outside the library is a plain child, whose labels name no port."""
    source = db.Layout()
    source.read(str(BUILT / "plaq_buf_x1.gds"))
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("plaq_placing")
    placed = layout.create_cell(child)
    placed.copy_tree(source.cell("plaq_buf_x1"))
    top.insert(db.CellInstArray(placed.cell_index(), db.Trans()))
    top.shapes(layer(layout, "prBoundary", "boundary")).insert(outline_of(source, source.cell("plaq_buf_x1")))
    path = tmp_path / "plaq_placing.gds"
    layout.write(str(path))

    out = tmp_path / "verdict.json"
    assert grid.main([str(path), "--out", str(out)]) == code
    verdict = json.loads(out.read_text())
    assert verdict["counts"]["ports"] == {"plaq_placing": []}
    strays = sorted({finding["message"].split()[2] for finding in verdict["findings"] if finding["rule"] == "grid.port"})
    if code:
        assert strays == sorted(set(labels_of(source, source.cell("plaq_buf_x1"))))
    else:
        assert not verdict["findings"] and verdict["counts"]["pins"] == 0


def labels_of(layout, cell):
    found = []
    for key in [key for key in LAYERS if key[1] == "label"]:
        index = layout.find_layer(*LAYERS[key])
        if index is not None:
            found += [shape.text.string for shape in cell.shapes(index).each() if shape.is_text()]
    return found
