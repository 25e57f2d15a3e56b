import klayout.db as db
import pytest

from plaq.tech import LAYERS
from plaq.tiler import Array, Place, TilerError, main


def shapes(array, layer):
    index = array.layout.find_layer(*LAYERS[layer])
    return [shape.bbox() for shape in array.top.shapes(index).each()] if index is not None else []


def test_row_abuts_slices_by_their_widths():
    array = Array("row", [[Place("plaq_tap"), Place("plaq_buf_x1", phase=0), Place("plaq_and2_x1", True, 1)]])
    boxes = [placement.box for placement in array.placements]
    assert [(box.left, box.right) for box in boxes] == [(0, 920), (920, 3680), (3680, 7820)]
    assert array.width == 7820 and array.height == 5440


def test_mirrored_slice_keeps_its_box():
    array = Array("mirror", [[Place("plaq_buf_x1", True, 0)]])
    cell = array.top.each_inst().__next__()
    assert cell.bbox() == db.Box(0, -240, 2760, 5680)


def test_odd_rows_flip_about_the_shared_rail():
    array = Array("stack", [[Place("plaq_tap")], [Place("plaq_tap")], [Place("plaq_tap")]])
    assert [placement.trans.is_mirror() for placement in array.placements] == [False, True, False]
    # the flipped row's VGND rail lies on its top edge and its VPWR rail on the row below's
    assert array.placements[1].trans.trans(db.Point(0, 0)) == db.Point(0, 2 * 5440)
    assert array.placements[1].trans.trans(db.Point(0, 5440)) == db.Point(0, 5440)


@pytest.mark.parametrize("row, phase", [(0, 0), (0, 3), (1, 0), (1, 2)])
def test_strap_via_sits_on_its_phase_track(row, phase):
    rows = [[Place("plaq_buf_x1", phase=phase if row == 0 else 1)], [Place("plaq_buf_x1", phase=phase if row == 1 else 1)]]
    array = Array("band", rows)
    vias = shapes(array, ("via", "drawing"))
    centre = array.band_centres(row)[phase]
    # the buffer's PC stub is centred 1.38 um from its left edge
    assert any(box.center() == db.Point(1380, centre) for box in vias)
    # from the rule table: an upright row puts track k at 3.45 + 0.46 k um, a flipped one at its top edge less that
    expected = 3450 + 460 * phase if row == 0 else 2 * 5440 - (3450 + 460 * phase)
    assert centre == expected


def test_band_has_four_stripes_a_row():
    array = Array("stripes", [[Place("plaq_tap")], [Place("plaq_tap")]])
    stripes = shapes(array, ("met2", "drawing"))
    assert len(stripes) == 8 and all(box.height() == 280 and box.width() == 920 for box in stripes)


def test_clock_slice_needs_a_phase():
    with pytest.raises(TilerError, match="has a PC pin"):
        Array("bad", [[Place("plaq_buf_x1")]])
    with pytest.raises(TilerError, match="has a PC pin"):
        Array("bad", [[Place("plaq_buf_x1", phase=4)]])


def test_slice_without_clock_takes_no_phase():
    with pytest.raises(TilerError, match="takes no phase"):
        Array("bad", [[Place("plaq_tap", phase=0)]])


def test_missing_and_garbled_gds(tmp_path):
    with pytest.raises(TilerError, match="does not exist"):
        Array("bad", [[Place("plaq_tap")]], gds=tmp_path)
    (tmp_path / "plaq_tap.gds").write_text("not a layout\n")
    with pytest.raises(TilerError, match="cannot be read"):
        Array("bad", [[Place("plaq_tap")]], gds=tmp_path)


def test_command_writes_the_array(tmp_path, capsys):
    assert main(["plaq_tap,plaq_buf_x1:m@2", "--out", str(tmp_path / "a.gds")]) == 0
    assert (tmp_path / "a.gds").is_file()
    assert main(["plaq_nand9", "--out", str(tmp_path / "b.gds")]) == 2
    assert "plaq_nand9" in capsys.readouterr().err
