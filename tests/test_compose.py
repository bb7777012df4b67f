import klayout.db as db
import pytest

from picsel.layout import cells, gates, tech
from picsel.layout.compose import MIN_WIRE, Row, Stub, assign_tracks, dbu, draw_stub, landings, place_stubs, span, window, wire
from picsel.layout.draw import LayoutError

RAIL_CLEARANCE = 0.5
TRACKS = (0.63, 1.05, 1.47)


def box(left, bottom, right, top):
    return db.Region(db.Box(*(dbu(value) for value in (left, bottom, right, top))))


def stub(net, xs):
    return Stub(net, (None, net), {x: [0] for x in xs})


# VIA1 LANDINGS
def test_landing_needs_the_whole_enclosure():
    assert landings(box(0, 0, 0.21, 0.29)) == {105: [145]}
    assert landings(box(0, 0, 0.29, 0.21)) == {145: [105]}
    for width, height in ((0.20, 0.29), (0.21, 0.28), (0.29, 0.20), (0.28, 0.21)):
        assert landings(box(0, 0, width, height)) == {}, (width, height)


# STUBS
def test_stubs_keep_the_pitch():
    stubs = [stub(net, range(0, 2000, 5)) for net in "ABC"]
    place_stubs(stubs, 0, 2.0)
    assert [item.x for item in stubs] == [0, 410, 820]


@pytest.mark.parametrize("reverse", [False, True])
def test_stubs_go_earliest_deadline_first(reverse):
    early, late = stub("early", range(0, 305, 5)), stub("late", range(0, 2005, 5))
    place_stubs([late, early] if reverse else [early, late], 0, 2.0)
    assert (early.x, late.x) == (0, 410)


def test_lone_landings_need_the_pitch():
    apart = [stub("A", [1000]), stub("B", [1410])]
    place_stubs(apart, 0, 2.0)
    assert [item.x for item in apart] == [1000, 1410]
    with pytest.raises(LayoutError, match="clears the stubs"):
        place_stubs([stub("A", [1000]), stub("B", [1405])], 0, 2.0)


def test_stub_stays_between_the_edges():
    place_stubs([stub("A", [100])], 0.10, 2.0)
    with pytest.raises(LayoutError):
        place_stubs([stub("A", [100])], 0.105, 2.0)
    with pytest.raises(LayoutError):
        place_stubs([stub("A", [2005])], 0, 2.0)


# TRACKS
@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("gap, shared", [(0.21, True), (0.205, False)])
def test_spans_share_a_track_only_across_the_metal_space(gap, shared, reverse):
    spans = {"A": (0, 1000), "B": (1000 + dbu(gap), 2000)}
    if reverse:
        spans = dict(reversed(spans.items()))
    chosen = assign_tracks(spans, TRACKS)
    assert chosen["A"] == 0.63
    assert chosen["B"] == (0.63 if shared else 1.05)


def test_overlapping_spans_run_out_of_tracks():
    spans = {net: (0, 1000) for net in "ABC"}
    assert sorted(assign_tracks(spans, TRACKS).values()) == list(TRACKS)
    with pytest.raises(LayoutError, match="no free Metal3 track"):
        assign_tracks(spans, TRACKS[:2])


# TRUNKS
def test_trunk_covers_its_stubs():
    assert span([1000, 3000], 10.0, 0.72) == (855, 3145)


def test_short_trunk_grows_to_the_least_length():
    assert span([5000], 10.0, 1.0) == (4500, 5500)


def test_trunk_stays_inside_the_cell():
    assert span([200], 10.0, 1.0) == (105, 1105)
    assert span([9800], 10.0, 1.0) == (8895, 9895)


def test_trunk_longer_than_the_cell_fails():
    assert span([600], 1.2, 0.99) == (105, 1095)
    with pytest.raises(LayoutError):
        span([600], 1.2, 1.0)


def test_trunk_ends_on_the_grid():
    step = dbu(tech.GRID)
    for gap in (410, 415, 420, 425):
        left, right = span([1000, 1000 + gap], 10.0, 0.72)
        assert left % step == 0 and right % step == 0, gap


# WIRING
@pytest.fixture
def row():
    return Row("picsel_wire_test", [("inverter", gates.inv(), False), ("gate", gates.nand2(), True)])


def test_wire_draws_a_port_trunk(row):
    tracks, stubs = wire(row, {"N": [("inverter", "Y"), ("gate", "A")], "A": [("inverter", "A")]}, ["A"])
    assert sorted(tracks) == ["A", "N"] and len(stubs) == 3
    drawing = row.drawing
    labels = [shape.text.string for shape in drawing.cell.shapes(drawing.layers["Metal3.text"]).each()]
    assert labels == ["A"]


def test_net_with_one_terminal_fails(row):
    wire(row, {"N": [("inverter", "Y")]}, ["N"])
    with pytest.raises(LayoutError, match="too few terminals"):
        wire(row, {"M": [("gate", "Y")]}, [])


def test_port_with_no_terminal_fails(row):
    with pytest.raises(LayoutError, match="too few terminals"):
        wire(row, {"N": []}, ["N"])


@pytest.mark.parametrize("terminal", [("gate", "C"), ("buffer", "A")])
def test_unknown_pin_fails(row, terminal):
    with pytest.raises(LayoutError, match="has no pin"):
        wire(row, {"N": [("inverter", "Y"), terminal]}, [])


def test_port_without_a_net_fails(row):
    with pytest.raises(LayoutError, match="have no net"):
        wire(row, {"N": [("inverter", "Y"), ("gate", "A")]}, ["Q"])


# CLOCK SWITCH
def near_rails(region):
    """The parts of a region within RAIL_CLEARANCE of either rail centre."""
    if region.is_empty():
        return region
    extent, clearance = region.bbox(), dbu(RAIL_CLEARANCE)
    bands = db.Region()
    for centre in (0, dbu(tech.ROW_HEIGHT)):
        bands.insert(db.Box(extent.left, centre - clearance, extent.right, centre + clearance))
    return region & bands


def test_rail_band_is_exact():
    assert near_rails(box(0, 0.5, 1.0, 3.28)).is_empty()
    assert not near_rails(box(0, 0.495, 1.0, 3.28)).is_empty()
    assert not near_rails(box(0, 0.5, 1.0, 3.285)).is_empty()


@pytest.fixture(scope="module")
def switch():
    return cells.draw("picsel_clksw_1")


# The platform's power grid drops via stacks on the rails wherever a strap crosses the row.
@pytest.mark.parametrize("layer", ["Metal3", "Metal2"])
def test_switch_keeps_upper_metal_off_the_rails(switch, layer):
    metal = db.Region(switch.cell.begin_shapes_rec(switch.layers[layer]))
    assert not metal.is_empty()
    assert near_rails(metal).is_empty(), f"{layer} of picsel_clksw_1 comes within {RAIL_CLEARANCE} um of a rail"


def test_port_with_a_pad_takes_an_outer_track_and_keeps_its_neighbour_clear():
    spans = {"a": (0, 3000), "b": (0, 3000), "port": (1000, 2000)}
    pads = {"port": [(1355, 1645)]}
    chosen = assign_tracks(spans, (1.0, 2.0, 3.0, 4.0), pads)
    assert chosen["port"] == 1.0
    assert sorted((chosen["a"], chosen["b"])) == [3.0, 4.0]
    with pytest.raises(LayoutError):
        assign_tracks(spans, (1.0, 2.0, 3.0), pads)
    assert sorted(assign_tracks(spans, (1.0, 2.0, 3.0)).values()) == [1.0, 2.0, 3.0]


def test_neighbour_may_pass_the_pad_at_the_least_spacing():
    pads = {"port": [(1355, 1645)]}
    ends = {"port": (1000, 2000), "a": (0, 1145), "b": (1855, 3000)}
    chosen = assign_tracks(ends, (1.0, 2.0), pads)
    assert chosen == {"port": 1.0, "a": 2.0, "b": 2.0}
    with pytest.raises(LayoutError):
        assign_tracks(ends | {"a": (0, 1150)}, (1.0, 2.0), pads)


# PORT WINDOWS
def test_port_window_sits_on_a_clear_pad_place_nearest_the_middle():
    trunks = {"port": db.Box(1000, 0, 9000, 200), "below": db.Box(0, -410, 4800, -210)}
    left, right = window(trunks, "port", 10.0)
    assert right - left == dbu(1.0)
    assert 5000 <= (left + right) // 2 <= 5300


def test_boxed_port_window_takes_the_end_that_leads_to_a_pad_place():
    # the track above is busy over the whole trunk, and the port's own track is open to the right
    trunks = {"port": db.Box(3000, 0, 7000, 200), "above": db.Box(0, 410, 8000, 610),
              "left": db.Box(1000, 0, 2790, 200)}
    assert window(trunks, "port", 10.0) == (6000, 7000)


def test_port_with_no_pad_place_fails():
    trunks = {"port": db.Box(3000, 0, 7000, 200), "above": db.Box(0, 410, 8000, 610),
              "left": db.Box(1000, 0, 2790, 200), "right": db.Box(7210, 0, 10000, 200)}
    with pytest.raises(LayoutError, match="no place for a Via3 pad"):
        window(trunks, "port", 10.0)


# EDGES, COLUMNS AND BANDS
def shapes(row, layer):
    return db.Region(row.drawing.cell.shapes(row.drawing.layers[layer]))


@pytest.mark.parametrize("side", ["left", "right"])
def test_edge_port_runs_to_its_side_without_a_pin(row, side):
    wire(row, {"N": [("inverter", "Y"), ("gate", "A")], "A": [("inverter", "A")]}, ["A"], edges={"A": side})
    trunk = row.trunks["A"]
    assert (trunk.left == 0) if side == "left" else (trunk.right == dbu(row.drawing.width))
    assert shapes(row, "Metal3.pin").is_empty()


def test_edge_on_no_side_fails(row):
    with pytest.raises(LayoutError, match="not left or right"):
        wire(row, {"N": [("inverter", "Y"), ("gate", "A")], "A": [("inverter", "A")]}, ["A"], edges={"A": "top"})


def test_column_joins_its_trunk_by_a_via2_alone(row):
    xs = [round(0.3 + index * 0.005, 3) for index in range(300)]
    tracks, stubs = wire(row, {"N": [("inverter", "A")]}, [], columns=[("N", "N", xs), ("P", None, xs)])
    joined = next(stub for stub in stubs if stub.terminal == (None, "N column"))
    passing = next(stub for stub in stubs if stub.terminal == (None, "P column"))
    assert abs(joined.x - passing.x) >= dbu(0.41)
    via2 = shapes(row, "Via2")
    assert len(list(via2.each())) == 2
    assert not via2.interacting(db.Region(db.Box(joined.x - 1, joined.y - 1, joined.x + 1, joined.y + 1))).is_empty()
    assert via2.interacting(db.Region(db.Box(passing.x - 1, 0, passing.x + 1, dbu(3.78)))).is_empty()
    assert len(list(shapes(row, "Via1").each())) == 1


def test_column_on_a_net_the_row_lacks_fails(row):
    with pytest.raises(LayoutError, match="no net of the row"):
        wire(row, {"N": [("inverter", "Y"), ("gate", "A")]}, [], columns=[("M", "M", [0.5])])


@pytest.mark.parametrize("gap, fits", [(0.31, True), (0.305, False)])
def test_stub_keeps_clear_of_a_blocked_column(gap, fits):
    lone = [stub("A", [1000])]
    blocked = [(1.0 + gap, 2.0)]
    if fits:
        place_stubs(lone, 0, 3.0, blocked)
        assert lone[0].x == 1000
    else:
        with pytest.raises(LayoutError, match="clears the stubs"):
            place_stubs(lone, 0, 3.0, blocked)


def test_short_stub_grows_inside_its_band():
    drawing = gates.inv()
    draw_stub(drawing, 1000, 300, 300, band=(200, 3580))
    metal = db.Region(drawing.cell.shapes(drawing.layers["Metal2"])).bbox()
    assert metal.bottom == 200 and metal.height() == dbu(MIN_WIRE)


def test_stub_that_leaves_its_band_fails():
    drawing = gates.inv()
    with pytest.raises(LayoutError, match="leaves its band"):
        draw_stub(drawing, 1000, 300, 2000, band=(200, 1800))
