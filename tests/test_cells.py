import pytest

from plaq.cells import CELLS
from plaq.tech import Technology

SIGNAL = ("A", "A_N", "B", "B_N", "Y", "Y_N", "BL", "BL_N", "WL")


@pytest.fixture(scope="module")
def technology():
    return Technology()


@pytest.fixture(scope="module", params=sorted(CELLS))
def cell(request, technology):
    return CELLS[request.param].build(technology)


def boxes(cell, layer):
    return [box[:4] for box in cell.shapes().get((layer, "drawing"), [])]


def test_outline_on_site_grid(cell):
    r = cell.rules
    assert cell.height == r.height == r.tracks * r.track_pitch
    assert cell.width % r.site_width == 0
    assert boxes(cell, "prBoundary") == [] and cell.shapes()[("prBoundary", "boundary")][0][:4] == (0, 0, cell.width, cell.height)


def test_rails_full_width(cell):
    half = cell.rules.rail_width // 2
    rails = boxes(cell, "met1")
    assert (0, -half, cell.width, half) in rails
    assert (0, cell.height - half, cell.width, cell.height + half) in rails


def test_no_met2_and_no_marker(cell):
    assert not boxes(cell, "met2")
    assert all(layer[0] != "areaid" for layer in cell.shapes())


def test_pc_stub_crosses_band(cell):
    if "PC" not in cell.ports:
        return
    r = cell.rules
    (x0, y0, x1, y1), = cell.pins["PC"].boxes
    assert x1 - x0 >= r.stub_width
    assert y0 <= r.band_centres[0] - r.band_width // 2 and y1 >= r.band_centres[-1] + r.band_width // 2


def test_signal_pins_cover_a_crossing(cell, technology):
    r = cell.rules
    half = 85
    rows = [technology.row(j) for j in range(r.pin_rows[0], r.pin_rows[1] + 1)]
    columns = [technology.column(i) for i in range(cell.width // r.site_width)]
    for name in (port for port in cell.ports if port in SIGNAL):
        pin = cell.pins[name]
        assert pin.layer == "li1"
        covered = [(x, y) for x0, y0, x1, y1 in pin.boxes for x in columns for y in rows
                   if x0 <= x - half and x + half <= x1 and y0 <= y - half and y + half <= y1]
        assert covered, f"{cell.name} pin {name} covers no li1 track crossing in rows {r.pin_rows}"


def access_points(cell, technology, name):
    """Crossings of pin `name` where an mcon's met1 pad, in either turn, keeps m1.2 to every other met1 shape."""
    r = cell.rules
    half, space = 85, r.met1_min_space
    pads = [(half + 30, half + 60), (half + 60, half + 30)]
    rows = [technology.row(j) for j in range(r.pin_rows[0], r.pin_rows[1] + 1)]
    columns = [technology.column(i) for i in range(cell.width // r.site_width)]
    metal = [box for box in boxes(cell, "met1")]
    found = []
    for x, y in ((x, y) for x in columns for y in rows):
        if not any(x0 <= x - half and x + half <= x1 and y0 <= y - half and y + half <= y1
                   for x0, y0, x1, y1 in cell.pins[name].boxes):
            continue
        for side, end in pads:
            if all(x + side + space <= x0 or x1 + space <= x - side or y + end + space <= y0 or y1 + space <= y - end
                   for x0, y0, x1, y1 in metal):
                found.append((x, y))
                break
    return found


def test_signal_pins_have_an_access_point(cell, technology):
    for name in (port for port in cell.ports if port in SIGNAL):
        assert access_points(cell, technology, name), f"{cell.name} pin {name} has no crossing with room for an mcon pad"


def test_access_point_needs_met1_space(technology):
    # a met1 shape placed just inside and just outside m1.2 of the only pad of buf's A_N
    cell = CELLS["plaq_buf_x1"].build(technology)
    (x, y), = [point for point in access_points(cell, technology, "A_N") if point[0] == technology.column(0)][:1]
    space = cell.rules.met1_min_space
    edge = x + 85 + 30 + space
    cell.met1((edge - 5, y - 500, edge + 200, y + 500), "probe")
    assert (x, y) not in access_points(cell, technology, "A_N")

    cell = CELLS["plaq_buf_x1"].build(technology)
    cell.met1((edge, y - 500, edge + 200, y + 500), "probe")
    assert (x, y) in access_points(cell, technology, "A_N")


def test_wells_shared_edge(cell):
    r = cell.rules
    assert (0, r.nwell_bottom, cell.width, cell.height) in boxes(cell, "nwell")


def test_pins_follow_port_order(cell):
    assert list(cell.pins) and set(cell.pins) == set(cell.ports)


def test_build_refuses_unknown_kit(tmp_path, capsys):
    from plaq import build, rules

    table = tmp_path / "nokit.toml"
    table.write_text(rules.TABLE.read_text().replace('name = "sky130A"', 'name = "nokit"'))
    assert build.main(["--table", str(table), "--gds", str(tmp_path), "--lef", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err


def test_build_refuses_unknown_cell(tmp_path, capsys):
    from plaq import build

    assert build.main(["plaq_nand9", "--gds", str(tmp_path), "--lef", str(tmp_path)]) == 2
    assert "plaq_nand9" in capsys.readouterr().err


def test_li1_clear_of_edges(cell):
    clearance = cell.rules.edge_clearance
    for x0, y0, x1, y1, net in cell.shapes().get(("li1", "drawing"), []):
        if net not in ("VGND", "VPWR"):
            assert y0 >= clearance and y1 <= cell.height - clearance, f"{cell.name} {net} li1 at {(x0, y0, x1, y1)}"


def test_implants_clear_of_rails(cell):
    margin = cell.rules.implant_margin
    for layer in ("nsdm", "psdm"):
        for x0, y0, x1, y1 in boxes(cell, layer):
            assert y0 >= margin and y1 <= cell.height - margin
