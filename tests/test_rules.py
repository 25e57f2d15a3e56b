import os
import shutil
import tomllib
from pathlib import Path

import pytest

from plaq import rules
from plaq.rules import RuleError, load, main

KIT = tomllib.loads(rules.TABLE.read_text())["kit"]
DRC = KIT["drc_deck"]
TECH = KIT["magic_tech"]


@pytest.fixture
def real_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must name the folder that holds the kit"
    return Path(root)


@pytest.fixture
def kit_root(tmp_path, real_root):
    for deck in (DRC, TECH):
        target = tmp_path / KIT["name"] / deck
        target.parent.mkdir(parents=True)
        shutil.copy(real_root / KIT["name"] / deck, target)
    return tmp_path


def edit(root, deck, old, new, after=None):
    path = root / KIT["name"] / deck
    text = path.read_text()
    at = text.index(old, text.index(after) if after else 0)
    path.write_text(text[:at] + new + text[at + len(old):])


def table_with(tmp_path, old, new):
    text = rules.TABLE.read_text()
    assert old in text
    path = tmp_path / "plaq_slice.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# real kit

def test_real_kit(real_root):
    slice_rules = load(pdk_root=real_root)
    assert slice_rules.nwell_min_width == 840
    assert slice_rules.nwell_min_space == 1270
    assert slice_rules.lu2_steps == (840,) * 17 + (635,)
    assert slice_rules.lu3_steps == (1270,) * 11 + (945,)
    assert sum(slice_rules.lu2_steps) == sum(slice_rules.lu3_steps) == 14915
    assert slice_rules.lu2_limit == slice_rules.lu3_limit == 15000
    assert slice_rules.pin_ys() == tuple(170 + 340 * j for j in range(1, 9))
    assert slice_rules.li1_x(0) == 230


def test_pdk_root_from_environment(monkeypatch, real_root):
    monkeypatch.setenv("PDK_ROOT", str(real_root))
    assert load().kit == real_root / KIT["name"]


# nwell rules against the slice

@pytest.mark.parametrize("width, passes", [("2.38", True), ("2.385", False)])
def test_nwell_width(kit_root, width, passes):
    edit(kit_root, DRC, "nwell.width(0.84,", f"nwell.width({width},")
    if passes:
        assert load(pdk_root=kit_root).nwell_min_width == 2380
    else:
        with pytest.raises(RuleError, match=r"2380 nm wide, below nwell\.1 \(2385 nm"):
            load(pdk_root=kit_root)


@pytest.mark.parametrize("space, passes", [("6.12", True), ("6.125", False)])
def test_nwell_space(kit_root, space, passes):
    edit(kit_root, DRC, "nwell.space(1.27,", f"nwell.space({space},")
    if passes:
        assert load(pdk_root=kit_root).nwell_min_space == 6120
    else:
        with pytest.raises(RuleError, match=r"6120 nm, below nwell\.2a \(6125 nm"):
            load(pdk_root=kit_root)


# latch-up reach

@pytest.mark.parametrize("reach, old, last, passes", [
    ("ptap_reach", "grow 635", "grow 720", True),
    ("ptap_reach", "grow 635", "grow 725", False),
    ("ntap_reach", "grow 945", "grow 1035", False),
])
def test_reach_limit(kit_root, reach, old, last, passes):
    edit(kit_root, TECH, old, last, after=f"templayer {reach}")
    if passes:
        assert sum(load(pdk_root=kit_root).lu2_steps) == 15000
    else:
        with pytest.raises(RuleError, match=rf"{reach} grows 15005 nm in total, past the LU\.. limit"):
            load(pdk_root=kit_root)


# broken decks

@pytest.mark.parametrize("deck, what", [(DRC, "KLayout DRC deck"), (TECH, "Magic tech file")])
def test_missing_deck(kit_root, deck, what):
    (kit_root / KIT["name"] / deck).unlink()
    with pytest.raises(RuleError, match=f"{what} .* is missing"):
        load(pdk_root=kit_root)


@pytest.mark.parametrize("garbled", ["nwell.width(O.84,", "nwell.wdth(0.84,"])
def test_garbled_nwell_line(kit_root, garbled):
    edit(kit_root, DRC, "nwell.width(0.84,", garbled)
    with pytest.raises(RuleError, match=r"sky130A_mr\.drc:271: cannot parse the width of rule nwell\.1"):
        load(pdk_root=kit_root)


def test_off_grid_deck_value(kit_root):
    edit(kit_root, DRC, "nwell.width(0.84,", "nwell.width(0.842,")
    with pytest.raises(RuleError, match=r"0\.842 um is off the 5 nm manufacturing grid"):
        load(pdk_root=kit_root)


def test_missing_nwell_rule(kit_root):
    edit(kit_root, DRC, '.output("nwell.2a"', '.output("nwell.2"')
    with pytest.raises(RuleError, match=r"rule nwell\.2a not found"):
        load(pdk_root=kit_root)


def test_garbled_grow_line(kit_root):
    edit(kit_root, TECH, "grow 840", "grow 84O", after="templayer ptap_reach")
    with pytest.raises(RuleError, match=r"sky130A\.tech:1494: cannot parse the grow step of templayer ptap_reach"):
        load(pdk_root=kit_root)


def test_missing_ntap_reach(kit_root):
    edit(kit_root, TECH, "templayer ntap_reach", "templayer ntap_rech")
    with pytest.raises(RuleError, match="templayer ntap_reach not found"):
        load(pdk_root=kit_root)


def test_wrong_lu_rule_name(kit_root):
    edit(kit_root, TECH, "(LU.3)", "(LU.4)")
    with pytest.raises(RuleError, match=r"names rule LU\.4, expected LU\.3"):
        load(pdk_root=kit_root)


# table and environment

def test_unknown_kit(tmp_path):
    table = table_with(tmp_path, f'name = "{KIT["name"]}"', 'name = "nokit"')
    with pytest.raises(RuleError, match="kit folder .*nokit does not exist"):
        load(table, pdk_root=tmp_path)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT is not set"):
        load()


def test_off_grid_table_value(real_root, tmp_path):
    table = table_with(tmp_path, "width = 280", "width = 282")
    with pytest.raises(RuleError, match=r"\[band\] width = 282 nm is off the 5 nm manufacturing grid"):
        load(table, pdk_root=real_root)


def test_height_not_tracks(real_root, tmp_path):
    table = table_with(tmp_path, "track_pitch = 340", "track_pitch = 335")
    with pytest.raises(RuleError, match=r"height 5440 is not tracks x track_pitch"):
        load(table, pdk_root=real_root)


# command line

def test_cli_prints_table(real_root, capsys):
    assert main(["--pdk-root", str(real_root)]) == 0
    out = capsys.readouterr().out
    assert "nwell_min_width" in out and "840 x17, 635 (sum 14915)" in out


def test_cli_unknown_kit(tmp_path, capsys):
    table = table_with(tmp_path, f'name = "{KIT["name"]}"', 'name = "nokit"')
    assert main(["--table", str(table), "--pdk-root", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.startswith("plaq-rules: error: kit folder ")
    assert "nokit does not exist" in err


# the deck's wells templayers, which plaq-wells repeats

def test_well_templayers(real_root):
    slice_rules = load(pdk_root=real_root)
    names = [name for name, _, _ in slice_rules.well_templayers]
    assert names[:3] == ["ptap_missing", "ntap_missing", "nwell_missing_tap"]
    assert set(names) >= {"ptap_reach", "ntap_reach", "pwell_in_dnwell", "nwell_with_tap"}
    sources, steps = slice_rules.templayer("ntap_reach")
    assert sources == ("nsc", "mvnsc")
    assert [size for operation, size in steps if operation == "grow"] == list(slice_rules.lu3_steps)
    assert steps[1] == ("and", ("nwell", "pnp"))
    assert slice_rules.templayer("nwell_with_tap") == ((), (("bloat-all", (("nsc", "mvnsc"), ("nwell", "pnp"))),))
    assert slice_rules.well_tie_rule == "nwell.4"


def test_garbled_bloat_all(kit_root):
    edit(kit_root, TECH, "bloat-all nsc,mvnsc nwell,pnp", "bloat-all nsc,mvnsc")
    with pytest.raises(RuleError, match="cannot parse the bloat-all step of templayer nwell_with_tap"):
        load(pdk_root=kit_root)


def test_missing_tie_check(kit_root):
    edit(kit_root, TECH, "cifmaxwidth nwell_missing_tap", "cifmaxwidth nwell_missing_tapx")
    with pytest.raises(RuleError, match="expected one 'cifmaxwidth nwell_missing_tap' check, found 0"):
        load(pdk_root=kit_root)


def test_templayer_head_garbled(kit_root):
    edit(kit_root, TECH, "templayer pwell_in_dnwell dnwell", "templayer pwell_in_dnwell dnwell nwell")
    with pytest.raises(RuleError, match="cannot parse the head of templayer pwell_in_dnwell"):
        load(pdk_root=kit_root)
