import os
from pathlib import Path

import klayout.db as db
import pytest

from picsel.layout import access, cells, lef, tech
from picsel.layout.draw import LayoutError

CASES = Path(__file__).parent / "cases" / "tracks"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
FLOW_TRACKS = PLATFORM / "make_tracks.tcl"
TECH_LEF = PLATFORM / "lef" / "sg13g2_tech.lef"


def signal_pins(tmp_path, name):
    """Each signal pin's LEF rectangles on each of its metals, with the cell's width."""
    gds = tmp_path / f"{name}.gds"
    cells.draw(name).write(gds)
    _, size, pins, _ = lef.abstract(gds, cells.ports(name))
    width = size.width() * tech.DBU
    for pin, shapes in pins.items():
        if pin in ("VDD", "VSS"):
            continue
        by_metal = {}
        for metal, boxes in shapes:
            by_metal.setdefault(metal, []).extend(boxes)
        for metal, rects in by_metal.items():
            yield pin, metal, width, rects


# The bank is a block, whose pins sit at its edges (tests/test_bank_tiler.py).
ROW_CELLS = sorted(name for name in cells.GENERATORS if not cells.is_block(name))


def strip(left, right):
    return [db.Box(round(left / tech.DBU), 0, round(right / tech.DBU), round(1.0 / tech.DBU))]


def box(left, bottom, right, top):
    return [db.Box(*(round(value / tech.DBU) for value in (left, bottom, right, top)))]


# SITE GRID
@pytest.mark.parametrize("name", ROW_CELLS)
def test_signal_pins_reach_a_site_track(tmp_path, name):
    # A composed cell's ports are Metal3 trunks, which the flow's Metal4 grid reaches (below).
    for pin, metal, width, rects in signal_pins(tmp_path, name):
        if metal != "Metal1":
            assert metal == "Metal3", f"{name} pin {pin} is on {metal}"
            continue
        assert access.access_points(rects, access.site_tracks(width)), \
            f"{name} pin {pin} has no Via1 on a 0.48 um Metal2 track"


def test_access_needs_a_whole_via_landing():
    # a landing is 0.21 um wide, centred on the 0.48 um track
    tracks = access.site_tracks(1.44)
    assert access.access_points(strip(0.375, 0.585), tracks) == [(0.48, 0.145)]
    assert access.access_points(strip(0.38, 0.585), tracks) == []
    assert access.access_points(strip(0.375, 0.58), tracks) == []
    assert access.access_points(strip(0.30, 0.46), tracks) == []


def test_metal3_access_needs_a_whole_via3_landing():
    # a Via3 landing on Metal3 is 0.29 um along the wire and 0.20 um across, a Via1 landing on Metal1 0.21 um across
    tracks = access.site_tracks(1.44)
    assert access.access_points(box(0.335, 0.0, 0.625, 0.20), tracks, "Metal3") == [(0.48, 0.10)]
    assert access.access_points(box(0.38, 0.0, 0.58, 0.29), tracks, "Metal3") == [(0.48, 0.145)]
    assert access.access_points(box(0.335, 0.0, 0.625, 0.195), tracks, "Metal3") == []
    assert access.access_points(box(0.34, 0.0, 0.625, 0.20), tracks, "Metal3") == []
    assert access.access_points(box(0.385, 0.0, 0.58, 0.29), tracks, "Metal3") == []
    assert access.access_points(box(0.335, 0.0, 0.625, 0.20), tracks) == []


def test_pin_on_a_metal_without_a_via_rule_fails():
    with pytest.raises(LayoutError):
        access.access_points(strip(0.0, 1.44), access.site_tracks(1.44), "Metal2")


# FLOW GRID
def flow_grids():
    return access.flow_tracks(FLOW_TRACKS)


@pytest.mark.parametrize("metal", ["Metal2", "Metal4"])
def test_flow_grid_is_read_from_the_platform(metal):
    grid = flow_grids()[metal]
    assert grid.x_pitch == pytest.approx(0.42)
    assert grid.x_offset == pytest.approx(0.0)


@pytest.mark.parametrize("name", ROW_CELLS)
def test_signal_pins_reach_a_flow_track(tmp_path, name):
    grids = flow_grids()
    for pin, metal, width, rects in signal_pins(tmp_path, name):
        above = access.via_above(metal)[0]
        grid = grids[above]
        assert access.reached(rects, width, grid, metal=metal), \
            f"{name} pin {pin}: no {grid.x_pitch} um {above} track of the flow lands a via on its {metal} in any placement"


def test_flow_placements_cover_the_site_and_track_period():
    grid = access.Tracks(0.0, 0.42, 0.0, 0.42)
    found = list(access.placements(1.44, grid))
    assert len(found) == 14
    assert found[0] == (0, False, [0, 420, 840, 1260])
    assert found[1] == (0, True, [180, 600, 1020, 1440])
    assert found[2] == (1, False, [360, 780, 1200])


def test_pin_that_no_flow_track_reaches_fails():
    # a 0.215 um strip admits one landing centre; on a 0.42 um grid from 0.48 um sites the
    # reachable centres are multiples of 0.06 um
    grid = access.Tracks(0.0, 0.42, 0.0, 0.42)
    assert access.reached(strip(0.375, 0.59), 1.44, grid)
    assert access.reached(strip(0.38, 0.59), 1.44, grid) == []
    assert access.reached(strip(0.37, 0.58), 1.44, grid) == []


def test_metal3_pin_that_no_flow_track_reaches_fails():
    # a 0.29 um Metal3 wire admits one Via3 centre, and the reachable centres are multiples of 0.06 um
    grid = access.Tracks(0.0, 0.42, 0.0, 0.42)
    assert access.reached(box(0.335, 0.0, 0.625, 0.20), 1.44, grid, metal="Metal3")
    assert access.reached(box(0.34, 0.0, 0.63, 0.20), 1.44, grid, metal="Metal3") == []
    assert access.reached(box(0.335, 0.0, 0.62, 0.20), 1.44, grid, metal="Metal3") == []


def test_pin_reach_follows_the_track_offset():
    shifted = access.flow_tracks(CASES / "shifted.tcl")["Metal2"]
    assert access.reached(strip(0.405, 0.62), 1.44, shifted)
    assert access.reached(strip(0.375, 0.59), 1.44, shifted) == []


def test_reach_lists_each_placement():
    grid = access.Tracks(0.0, 0.42, 0.0, 0.42)
    wide = access.reached(strip(0.0, 1.44), 1.44, grid)
    assert len(wide) == 14
    narrow = access.reached(strip(0.375, 0.585), 1.44, grid)
    assert (1, False) not in narrow and 0 < len(narrow) < 14


@pytest.mark.parametrize("case", ["missing_value", "repeated_option", "not_a_number", "zero_pitch", "twice", "other_command", "empty"])
def test_garbled_track_script_fails(case):
    with pytest.raises(LayoutError):
        access.flow_tracks(CASES / f"{case}.tcl")


def test_track_script_without_metal2_gives_no_grid():
    with pytest.raises(KeyError):
        access.flow_tracks(CASES / "no_metal2.tcl")["Metal2"]


def test_missing_track_script_fails(tmp_path):
    with pytest.raises(LayoutError):
        access.flow_tracks(tmp_path / "make_tracks.tcl")


# ROUTER PADS ON METAL3 PORTS
def via3_pad():
    return access.via_pad(TECH_LEF, "Via3_XX", "Metal3")


def metal3_ports(tmp_path, name):
    """(port, LEF pin box, the rest of the cell's Metal3, cell width) of each Metal3 port, in dbu. The rest takes in
    the port's own trunk beyond its pin, which the LEF gives as an obstruction."""
    gds = tmp_path / f"{name}.gds"
    cells.draw(name).write(gds)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(*tech.LAYERS["Metal3"]))).merged()
    for pin, found, width, rects in signal_pins(tmp_path, name):
        if found == "Metal3":
            assert len(rects) == 1, f"{name} port {pin} has {len(rects)} rectangles"
            yield pin, rects[0], metal - db.Region(rects[0]), width


def test_platform_via3_pad_is_read_from_its_lef():
    assert via3_pad() == pytest.approx((0.29, 0.21))


@pytest.mark.parametrize("name", ROW_CELLS)
def test_metal3_ports_keep_a_clear_via3_pad(tmp_path, name):
    # the router's pad is 0.21 um across a 0.20 um trunk, so the trunks beside it must give way somewhere
    for pin, box, others, width in metal3_ports(tmp_path, name):
        assert access.pad_places(box, others, via3_pad(), width), f"{name} port {pin} has no place for a Via3 pad"


def test_pad_keeps_the_least_spacing_to_a_neighbour():
    # a 0.20 um trunk from y = 0; the 0.21 um pad reaches y = 0.205, so a neighbour may start at 0.415
    pin = db.Box(1000, 0, 2000, 200)
    for bottom, places in ((415, True), (410, False)):
        neighbour = db.Region(db.Box(0, bottom, 3000, bottom + 200))
        assert bool(access.pad_places(pin, neighbour, (0.29, 0.21), 3.0)) == places


def test_pad_boxed_in_on_its_own_track_finds_no_place():
    pin = db.Box(1000, 0, 2000, 200)
    above = db.Box(0, 410, 3000, 610)
    ends = [db.Box(500, 0, 790, 200), db.Box(2210, 0, 2500, 200)]
    others = db.Region(above)
    for box in ends:
        others.insert(box)
    assert access.pad_places(pin, others, (0.29, 0.21), 3.0) == []
    assert access.pad_places(pin, db.Region(above).moved(0, 5), (0.29, 0.21), 3.0)


def test_pad_reached_past_an_open_end_of_the_trunk():
    pin = db.Box(1000, 0, 2000, 200)
    above = db.Region(db.Box(800, 410, 2400, 610))
    places = access.pad_places(pin, above, (0.29, 0.21), 3.0)
    assert places and all(place <= 0.445 or place >= 2.755 for place in places)


@pytest.mark.parametrize("case", ["missing", "garbled", "no_via"])
def test_unreadable_via_pad_fails(tmp_path, case):
    source = {"missing": tmp_path / "none.lef", "garbled": CASES / "garbled_via.lef", "no_via": CASES / "garbled_via.lef"}[case]
    with pytest.raises(LayoutError):
        access.via_pad(source, "Via3_XX" if case != "no_via" else "Via4_XX", "Metal3")
