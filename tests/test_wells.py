import json
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from plaq import build, rules as rule_table
from plaq.qa import wells, wells_magic
from plaq.qa.verdict import CannotRun
from plaq.qa.wells import main
from plaq.tech import LAYERS

from test_rules import KIT, TECH, edit, kit_root, real_root  # noqa: F401 (fixtures)

ROOT = Path(__file__).resolve().parent.parent
CASES = tomllib.loads((ROOT / "tests" / "cases" / "wells" / "cases.toml").read_text())["case"]
FAULT = ROOT / "tests" / "faults" / "nwell_tie_removed.patch"
TOP = "wells_case"
TAP = 410
CUT = 170


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("library")
    assert build.main(["--gds", str(folder / "gds"), "--lef", str(folder / "lef")]) == 0
    return folder / "gds"


def judge(tmp_path, *arguments, table=None, pdk_root=None):
    out = tmp_path / "verdict.json"
    arguments = [*arguments, "--out", str(out), "--arrays", str(tmp_path / "arrays")]
    if table:
        arguments += ["--table", str(table)]
    if pdk_root:
        arguments += ["--pdk-root", str(pdk_root)]
    code = main(arguments)
    return code, json.loads(out.read_text())


def rules_of(verdict):
    return sorted({finding["rule"] for finding in verdict["findings"]})


# drawing the limit cases

def box(layout, top, name, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[(name, "drawing")])).insert(db.Box(x0, y0, x1, y1))


def tap(layout, top, x, y, implant, licon=True, inset=120, diagonal=False):
    """A tap of TAP nm with its lower left corner at (x, y); give the licon's right and top edges."""
    box(layout, top, "tap", x, y, x + TAP, y + TAP)
    box(layout, top, implant, x - 125, y - 125, x + TAP + 125, y + TAP + 125)
    right = x + TAP - inset
    top_edge = y + TAP - inset if diagonal else y + 120 + CUT
    if licon:
        box(layout, top, "licon1", right - CUT, top_edge - CUT, right, top_edge)
    box(layout, top, "li1", right - CUT - 80, top_edge - CUT - 80, right + 80, top_edge + 80)
    return right, top_edge


def draw(case, path, nwell=True, dnwell=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    ntap = case["kind"] == "ntap"
    diagonal = case.get("diagonal", False)
    right, top_edge = tap(layout, top, 0, 0, "nsdm" if ntap else "psdm", case.get("licon", True),
                          case.get("inset", 120), diagonal)
    edge = (right, top_edge) if case.get("from", "licon") == "licon" else (TAP, TAP)
    # the far corner of the diffusion is `gap` from the edge: every point of it must lie in the reach
    x = edge[0] + case["gap"] - 420
    y = edge[1] + case["gap"] - 420 if diagonal else 120
    box(layout, top, "diff", x, y, x + 420, y + 420)
    box(layout, top, "psdm" if ntap else "nsdm", x - 125, y - 125, x + 545, y + 545)
    if nwell and ntap and case.get("other_well"):
        box(layout, top, "nwell", -3000, -3000, 3000, 3000)
        box(layout, top, "nwell", 4300, -3000, x + 1420, y + 1420)
    elif nwell and ntap:
        box(layout, top, "nwell", -3000, -3000, x + 3420, y + 3420)
    elif nwell:
        box(layout, top, "nwell", -10000, -10000, -6000, -6000)
        tap(layout, top, -8205, -8205, "nsdm")
    if dnwell:
        box(layout, top, "dnwell", 20000, 20000, 24000, 24000)
    layout.write(str(path))
    return path


# the library

def test_library_passes(library, tmp_path):
    code, verdict = judge(tmp_path, "--gds", str(library))
    assert code == 0, verdict["findings"][:5]
    assert verdict["counts"]["arrays"] == len(wells.CELLS)
    assert verdict["counts"]["ptaps"] > 0 and verdict["counts"]["ntaps"] > 0
    assert verdict["counts"]["pdiff"] > 0 and verdict["counts"]["ndiff"] > 0
    assert (tmp_path / "arrays" / "plaq_wells_and2_x1.gds").is_file()


def test_arrays_hold_both_orientations_and_taps_at_the_pitch(library):
    rules = rule_table.load()
    widths = {"plaq_and2_x1": 3680, "plaq_tap": 920, "plaq_end": 920, "plaq_fill_1": 460, "plaq_fill_2": 920}
    rows = wells.rows("plaq_and2_x1", widths, {"plaq_and2_x1"}, rules)
    row = rows[0]
    assert len(rows) == 3
    assert {place.mirror for place in row if place.cell == "plaq_and2_x1"} == {False, True}
    assert (row[0].cell, row[0].mirror, row[-1].cell, row[-1].mirror) == ("plaq_end", False, "plaq_end", True)
    origins, x = {}, 0
    for place in row:
        origins.setdefault(place.cell, []).append(x)
        x += widths[place.cell]
    assert origins["plaq_tap"] == [2 * wells.pitch(rules)]
    assert origins["plaq_end"] == [0, 3 * wells.pitch(rules)]
    assert wells.pitch(rules) == 14720  # 32 sites, the deck's reach of 14915 nm on the site grid


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case(case, tmp_path):
    code, verdict = judge(tmp_path, str(draw(case, tmp_path / "case.gds")))
    assert rules_of(verdict) == sorted(case["expect"])
    assert code == (1 if case["expect"] else 0)


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case_in_magic(case, tmp_path):
    """The second method: Magic's drc(full) reports the same rules at the same places."""
    path = draw(case, tmp_path / "case.gds")
    ours, theirs = wells_magic.compare(path, rule_table.load())
    assert sorted(rule for rule, boxes in theirs.items() if boxes) == sorted(case["expect"])
    assert wells_magic.covers(ours, theirs)


def test_tap_moved_past_the_reach(library, tmp_path):
    """The array of plaq_and2_x1 and the same array with its tap one and two sites further from the row end."""
    rows = wells_magic.study("plaq_and2_x1", tmp_path, library)
    assert [extra for _, extra, _, _, _ in rows] == [0, 1, 2]
    *inside, (_, _, ours_past, magic_past, agree_past) = rows
    for _, _, ours, theirs, agree in inside:
        assert sum(ours.values()) == sum(theirs.values()) == 0 and agree
    assert ours_past["LU.2"] > 0 and ours_past == magic_past and agree_past


def test_covers_needs_both_ways():
    big, small = (0, 0, 100, 100), (10, 10, 20, 20)
    assert wells_magic.covers({"LU.2": [big]}, {"LU.2": [small]})
    assert not wells_magic.covers({"LU.2": [small]}, {"LU.2": [big]})
    assert not wells_magic.covers({"LU.2": [big]}, {"LU.2": []})
    assert not wells_magic.covers({"LU.2": []}, {"LU.3": [small]})


# no tap

def test_cell_list_without_a_tap(library, tmp_path):
    code, verdict = judge(tmp_path, "--gds", str(library), "--cells", "plaq_buf_x1", "--tap", "plaq_fill_2",
                          "--end", "plaq_fill_2")
    assert code == 1
    assert rules_of(verdict) == ["LU.2", "LU.3", "nwell.4"]


def test_tap_cell_missing(library, tmp_path):
    code, verdict = judge(tmp_path, "--gds", str(library), "--cells", "plaq_buf_x1", "--tap", "plaq_notap")
    assert code == 2 and "plaq_notap.gds does not exist" in verdict["error"]


def test_row_end_without_a_tap(library, tmp_path):
    """A fill at the row ends leaves the slices next to them two pitches from the only tap."""
    code, verdict = judge(tmp_path, "--gds", str(library), "--cells", "plaq_buf_x1", "--end", "plaq_fill_2")
    assert code == 1
    assert rules_of(verdict) == ["LU.2", "LU.3"]
    assert all(finding["box"][0] < wells.pitch(rule_table.load()) for finding in verdict["findings"])


def test_end_cell_missing(library, tmp_path):
    code, verdict = judge(tmp_path, "--gds", str(library), "--cells", "plaq_buf_x1", "--end", "plaq_noend")
    assert code == 2 and "plaq_noend.gds does not exist" in verdict["error"]


def test_tie_removed_fault(library, tmp_path):
    """The planted fault nwell_tie_removed, applied to a copy of the generators."""
    source = tmp_path / "source"
    shutil.copytree(ROOT / "plaq", source / "plaq", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "rules", source / "rules")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=source, check=True, capture_output=True)
    gds = tmp_path / "gds"
    shutil.copytree(library, gds)
    subprocess.run([str(ROOT / "build" / "venv" / "bin" / "python"), "-m", "plaq.build", "--gds", str(gds),
                    "--lef", str(tmp_path / "lef"), "plaq_tap"],
                   cwd=source, env=os.environ | {"PYTHONPATH": str(source)}, check=True, capture_output=True)
    code, verdict = judge(tmp_path, "--gds", str(gds))
    assert code == 1
    # the row ends still tie the nwell, so the lost N-tap shows as p-diffusion out of their reach
    assert rules_of(verdict) == ["LU.3"]
    assert verdict["counts"]["ntaps"] > 0 and verdict["counts"]["ptaps"] > verdict["counts"]["ntaps"]


# could not run

def test_missing_gds(tmp_path):
    code, verdict = judge(tmp_path, str(tmp_path / "none.gds"))
    assert code == 2 and "does not exist" in verdict["error"]


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 4)
    code, verdict = judge(tmp_path, str(path))
    assert code == 2 and "cannot be read" in verdict["error"]


def test_missing_nwell_layer(tmp_path):
    path = draw(CASES[0], tmp_path / "case.gds", nwell=False)
    code, verdict = judge(tmp_path, str(path))
    assert code == 2 and "layer nwell (64/20) is missing" in verdict["error"]


def test_deep_nwell_is_not_judged(tmp_path):
    path = draw(CASES[0], tmp_path / "case.gds", dnwell=True)
    code, verdict = judge(tmp_path, str(path))
    assert code == 2 and "LU.2.1" in verdict["error"]


def test_no_diff_layer(library, tmp_path):
    code, verdict = judge(tmp_path, str(library / "plaq_fill_2.gds"))
    assert code == 2 and "layer diff (65/20) is missing" in verdict["error"]


def test_diff_without_implant(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    box(layout, top, "nwell", 0, 0, 3000, 3000)
    box(layout, top, "diff", 1000, 1000, 1420, 1420)
    layout.write(str(tmp_path / "case.gds"))
    code, verdict = judge(tmp_path, str(tmp_path / "case.gds"))
    assert code == 2 and "no n- or p-diffusion" in verdict["error"]


def test_kit_nokit(tmp_path):
    table = tmp_path / "plaq_slice.toml"
    table.write_text(rule_table.TABLE.read_text().replace(f'name = "{KIT["name"]}"', 'name = "nokit"', 1))
    code, verdict = judge(tmp_path, str(draw(CASES[0], tmp_path / "case.gds")), table=table)
    assert code == 2 and "nokit does not exist" in verdict["error"]


def test_garbled_deck(kit_root, tmp_path):
    edit(kit_root, TECH, "grow 1270", "grow 12x0", after="templayer ntap_reach")
    code, verdict = judge(tmp_path, str(draw(CASES[0], tmp_path / "case.gds")), pdk_root=kit_root)
    assert code == 2 and "cannot parse the grow step of templayer ntap_reach" in verdict["error"]


def test_deck_step_unknown(kit_root, tmp_path):
    edit(kit_root, TECH, "and nwell,pnp", "and nwell,pwellx", after="templayer ntap_reach")
    code, verdict = judge(tmp_path, str(draw(CASES[0], tmp_path / "case.gds")), pdk_root=kit_root)
    assert code == 2 and "pwellx" in verdict["error"]


def test_deck_operation_unknown(kit_root, tmp_path):
    edit(kit_root, TECH, "and-not nwell_with_tap", "shrink 10", after="templayer nwell_missing_tap")
    code, verdict = judge(tmp_path, str(draw(CASES[0], tmp_path / "case.gds")), pdk_root=kit_root)
    assert code == 2 and "unexpected 'shrink' in templayer nwell_missing_tap" in verdict["error"]


def test_tie_rule_renamed(kit_root, tmp_path):
    edit(kit_root, TECH, "(nwell.4)", "(nwell.9)")
    code, verdict = judge(tmp_path, str(draw(CASES[0], tmp_path / "case.gds")), pdk_root=kit_root)
    assert code == 2 and "does not name rule nwell.4" in verdict["error"]


@pytest.mark.parametrize("shortened, last, pitch", [("ptap_reach", "grow 635", 14260), ("ntap_reach", "grow 945", 13800)])
def test_pitch_follows_the_shorter_reach(kit_root, shortened, last, pitch):
    edit(kit_root, TECH, last, "grow 175", after=f"templayer {shortened}")
    rules = rule_table.load(pdk_root=kit_root)
    assert min(sum(rules.lu2_steps), sum(rules.lu3_steps)) == 14915 - int(last.split()[1]) + 175
    assert wells.pitch(rules) == pitch


def test_a_step_past_the_reach_in_the_deck_moves_the_limit(kit_root, tmp_path):
    """One more nm of reach in the deck turns the 14920 nm case into a pass."""
    edit(kit_root, TECH, "grow 945", "grow 955", after="templayer ntap_reach")
    case = next(case for case in CASES if case["name"] == "lu3_straight_14920")
    code, verdict = judge(tmp_path, str(draw(case, tmp_path / "case.gds")), pdk_root=kit_root)
    assert code == 0, verdict["findings"]


def test_magic_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CannotRun, match="magic is not on PATH"):
        wells_magic.magic_findings(tmp_path / "case.gds", TOP)
