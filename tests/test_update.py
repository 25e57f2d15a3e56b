import json
import os

import pytest

from plaq import update
from plaq.update import UpdateError, main

OLD = 1_000_000_000


def aged(path):
    os.utime(path, (OLD, OLD))
    return path


def corner(cells, residual=0.6885):
    document = {"corner": "tt", "vdd": 1.8, "residual": {"plaq_buf_x1": residual}, "cells": cells}
    return json.dumps(document, indent=1) + "\n"


def test_copy_touches_only_changed_files(tmp_path):
    source, target = tmp_path / "stage", tmp_path / "gds"
    source.mkdir()
    (source / "same.gds").write_bytes(b"same")
    (source / "moved.gds").write_bytes(b"new")
    (source / "added.gds").write_bytes(b"added")
    target.mkdir()
    same = target / "same.gds"
    same.write_bytes(b"same")
    aged(same)
    (target / "moved.gds").write_bytes(b"old")

    files, changed = update.copy(source, target)

    assert len(files) == 3
    assert sorted(path.name for path in changed) == ["added.gds", "moved.gds"]
    assert same.stat().st_mtime == OLD
    assert (target / "moved.gds").read_bytes() == b"new"
    assert not list(target.glob("*.partial"))


def test_copy_of_one_file(tmp_path):
    model = tmp_path / "plaq_buf_x1.v"
    model.write_text("module plaq_buf_x1;\nendmodule\n")
    assert update.copy(model, tmp_path / "cell")[1] == [tmp_path / "cell" / "plaq_buf_x1.v"]
    assert update.copy(model, tmp_path / "cell")[1] == []


@pytest.mark.parametrize("make", [None, "mkdir"])
def test_copy_fails_without_source(tmp_path, make):
    source = tmp_path / "stage"
    if make:
        source.mkdir()
    with pytest.raises(UpdateError):
        update.copy(source, tmp_path / "gds")
    assert main(["copy", str(source), str(tmp_path / "gds")]) == 2


def test_write_keeps_time_of_same_text(tmp_path):
    path = tmp_path / "note.txt"
    assert update.write(path, "a\n")
    aged(path)
    assert not update.write(path, "a\n")
    assert path.stat().st_mtime == OLD
    assert update.write(path, "b\n")


def test_describe_is_stable(tmp_path):
    files, changed = update.describe(tmp_path)
    assert len(changed) == len(files)
    assert "plaq_buf_x1" in (tmp_path / "plaq_buf_x1.txt").read_text()
    assert (tmp_path / "modelled.txt").read_text().split()[0] == "plaq_buf_x1"
    assert update.describe(tmp_path)[1] == []


def test_merge_replaces_the_run_cells(tmp_path):
    subset, target = tmp_path / "subset", tmp_path / "charz"
    subset.mkdir()
    target.mkdir()
    (target / "tt.json").write_text(corner({"plaq_buf_x1": {"c": 1}, "plaq_and2_x1": {"c": 2}, "plaq_rombit0": {"c": 3}}))
    (subset / "tt.json").write_text(corner({"plaq_buf_x1": {"c": 1}, "plaq_and2_x1": {"c": 5}}))

    assert update.merge(subset, target, ["tt"]) == [target / "tt.json"]
    assert (target / "tt.json").read_text() == corner({"plaq_buf_x1": {"c": 1}, "plaq_and2_x1": {"c": 5}, "plaq_rombit0": {"c": 3}})
    assert update.merge(subset, target, ["tt"]) == []


def test_merge_of_same_figures_keeps_the_file(tmp_path):
    text = corner({"plaq_buf_x1": {"cell_rise": [[0.1234567890123, 1e-05]]}})
    for folder in ("subset", "charz"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "tt.json").write_text(text)
    aged(tmp_path / "charz" / "tt.json")
    assert update.merge(tmp_path / "subset", tmp_path / "charz", ["tt"]) == []
    assert (tmp_path / "charz" / "tt.json").stat().st_mtime == OLD


@pytest.mark.parametrize("subset_text, target_text", [
    (corner({"plaq_buf_x1": {}}, residual=0.7), corner({"plaq_buf_x1": {}})),
    (corner({"plaq_xor2_x1": {}}), corner({"plaq_buf_x1": {}})),
    (corner({"plaq_buf_x1": {}}), None),
    (None, corner({"plaq_buf_x1": {}})),
    (corner({"plaq_buf_x1": {}}), "{\"corner\": \"tt\"}\n"),
])
def test_merge_fails(tmp_path, subset_text, target_text):
    for folder, text in (("subset", subset_text), ("charz", target_text)):
        (tmp_path / folder).mkdir()
        if text is not None:
            (tmp_path / folder / "tt.json").write_text(text)
    before = target_text
    with pytest.raises(UpdateError):
        update.merge(tmp_path / "subset", tmp_path / "charz", ["tt"])
    assert main(["merge", str(tmp_path / "subset"), str(tmp_path / "charz"), "tt"]) == 2
    if before is not None:
        assert (tmp_path / "charz" / "tt.json").read_text() == before
