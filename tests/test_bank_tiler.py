import shutil
from pathlib import Path

import klayout.db as db
import pytest

from picsel.layout import bank, lef, tech
from picsel.layout.compose import dbu
from picsel.layout.draw import LayoutError

ROOT = Path(__file__).resolve().parents[1]
BUILT_LEF = ROOT / "build" / "lef"
BUILT_GDS = ROOT / "build" / "gds" / "picsel_bank4.gds"


# PADDING
@pytest.mark.parametrize("reverse", [False, True])
def test_shorter_row_takes_the_decaps(reverse):
    contents = {"long": 138, "short": 130}
    if reverse:
        contents = dict(reversed(contents.items()))
    assert bank.pad(contents, 4, least=2) == {"long": 2, "short": 4}


def test_equal_rows_take_the_least_decaps():
    assert bank.pad({bit: 138 for bit in range(4)}, 4, least=2) == {bit: 2 for bit in range(4)}


@pytest.mark.parametrize("short", [137, 135, 131])
def test_row_off_the_decap_grid_fails(short):
    with pytest.raises(LayoutError, match="cannot reach"):
        bank.pad({"long": 138, "short": short}, 4)


def test_no_rows_fail():
    with pytest.raises(LayoutError):
        bank.pad({}, 4)


# WIDTHS FROM THE LEFS
def test_width_comes_from_the_lef(tmp_path):
    (tmp_path / "cell.lef").write_text("MACRO cell\n  SIZE 6.24 BY 3.78 ;\nEND cell\n")
    assert bank.sites("cell", tmp_path) == 13


@pytest.mark.parametrize("size", ["6.25 BY 3.78", "6.24 BY 7.56"])
def test_width_off_the_site_grid_fails(tmp_path, size):
    (tmp_path / "cell.lef").write_text(f"MACRO cell\n  SIZE {size} ;\nEND cell\n")
    with pytest.raises(LayoutError, match="not whole sites"):
        bank.sites("cell", tmp_path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LayoutError, match="no LEF file"):
        bank.sites("cell", tmp_path)


def test_lef_that_disagrees_with_the_drawing_fails(tmp_path):
    for path in BUILT_LEF.glob("picsel_*.lef"):
        shutil.copy(path, tmp_path)
    (tmp_path / "picsel_latn_1.lef").write_text("MACRO picsel_latn_1\n  SIZE 6.72 BY 3.78 ;\nEND picsel_latn_1\n")
    with pytest.raises(LayoutError, match="picsel_latn_1 is drawn 13 sites"):
        bank.Bank(tmp_path)


# WIRING
@pytest.fixture(scope="module")
def drawings():
    return bank.leaf_drawings()


@pytest.mark.parametrize("terminal", [("enable_q", "D"), ("gate", "RESET_B")])
def test_net_on_a_missing_instance_or_pin_fails(drawings, monkeypatch, terminal):
    nets = bank.channel_nets

    def broken(bit):
        found = nets(bit)
        found[f"EN[{bit}]"] = [terminal]
        return found

    monkeypatch.setattr(bank, "channel_nets", broken)
    with pytest.raises(LayoutError, match="has no pin"):
        bank.channel(0, drawings, 2)


def test_channel_nets_join_the_synchroniser_in_order():
    nets = bank.channel_nets(2)
    assert nets["EN[2]"] == [("enable_m", "D")]
    assert nets["ENM2"] == [("enable_m", "Q"), ("enable_s", "D")]
    assert nets["ENS2"] == [("enable_s", "Q"), ("gate", "GATE")]
    assert {("enable_m", "GATE_N"), ("enable_s", "GATE"), ("gate", "CLK"), ("output", "Y")} <= set(nets["SWCLK2"])
    assert {"S", "Y", "RESET_B"}.isdisjoint(nets)


# PINS OF THE BUILT BANK
@pytest.fixture(scope="module")
def built():
    if not BUILT_GDS.is_file():
        pytest.fail(f"no {BUILT_GDS}; make views builds it")
    layout = db.Layout()
    layout.read(str(BUILT_GDS))
    return layout, layout.top_cell()


def pin_shapes(layout, cell, name, metal):
    labels = [shape.text for shape in cell.shapes(layout.find_layer(*tech.LAYERS[f"{metal}.text"])).each()
              if shape.is_text() and shape.text.string == name]
    pins = db.Region(cell.shapes(layout.find_layer(*tech.LAYERS[f"{metal}.pin"])))
    return db.Region().join(*[pins.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
                              for text in labels]) if labels else db.Region()


def edges(layout, cell):
    box = db.Region(cell.shapes(layout.find_layer(*tech.LAYERS["prBoundary"]))).bbox()
    return {"left": box.left, "right": box.right, "bottom": box.bottom, "top": box.top}


STATED = {"CLK0": ("Metal2", "bottom"), "CLK1": ("Metal2", "bottom"), "VDD": ("Metal2", "bottom"),
          "VSS": ("Metal2", "bottom")}
for _bit in range(bank.CHANNELS):
    STATED.update({f"S[{_bit}]": ("Metal2", "bottom"), f"RESET_B[{_bit}]": ("Metal3", "left"),
                   f"EN[{_bit}]": ("Metal3", "right"), f"GCLK[{_bit}]": ("Metal3", "right")})


def test_every_port_has_a_stated_place():
    assert set(STATED) == set(bank.PORTS)


@pytest.mark.parametrize("port", sorted(STATED))
def test_pin_on_its_metal_and_edge(built, port):
    layout, cell = built
    metal, side = STATED[port]
    shapes = pin_shapes(layout, cell, port, metal)
    assert not shapes.is_empty(), f"{port} has no pin on {metal}"
    others = [other for other in ("Metal1", "Metal2", "Metal3") if other != metal]
    assert all(pin_shapes(layout, cell, port, other).is_empty() for other in others)
    box, edge = shapes.bbox(), edges(layout, cell)
    reach = {"left": box.left, "right": box.right, "bottom": box.bottom, "top": box.top}
    assert reach[side] == edge[side], f"{port} does not reach the {side} edge"


@pytest.mark.parametrize("net", ["VDD", "VSS"])
def test_supply_straps_run_edge_to_edge(built, net):
    layout, cell = built
    box, edge = pin_shapes(layout, cell, net, "Metal2").bbox(), edges(layout, cell)
    assert (box.bottom, box.top) == (edge["bottom"], edge["top"])


def test_switched_clocks_are_labelled(built):
    layout, cell = built
    names = {shape.text.string for shape in cell.shapes(layout.find_layer(*tech.LAYERS["Metal3.text"])).each()
             if shape.is_text()}
    assert {f"SWCLK{bit}" for bit in range(bank.CHANNELS)} <= names


def test_lef_is_a_block_with_the_ports_in_order():
    text = (BUILT_LEF / "picsel_bank4.lef").read_text()
    assert "CLASS BLOCK ;" in text and "SITE" not in text
    order = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert order == list(bank.PORTS)


def one_pin_block(tmp_path, metal, wire, pin, label, boundary):
    """A block of one wire with a pin shape and a label, written to GDS; boxes in um."""
    drawing = bank.Drawing("block", 0)
    drawing.rect(metal, *wire)
    drawing.rect(f"{metal}.pin", *pin)
    drawing.text(f"{metal}.text", *label)
    drawing.rect("prBoundary", *boundary)
    drawing.write(tmp_path / "block.gds")
    return tmp_path / "block.gds"


def test_block_label_on_a_pin_shape_of_no_port_fails(tmp_path):
    gds = one_pin_block(tmp_path, "Metal3", (0, 0, 2.0, 0.2), (0, 0, 1.0, 0.2), ("Q", 0.5, 0.1), (0, 0, 2.0, 1.0))
    with pytest.raises(LayoutError, match="which is no port"):
        lef.abstract(gds, {"A": "INPUT"}, block=True)


def test_block_with_metal_outside_its_boundary_fails(tmp_path):
    gds = one_pin_block(tmp_path, "Metal2", (0, 0, 0.2, 1.2), (0, 0, 0.2, 0.5), ("A", 0.1, 0.25), (0, 0, 2.0, 1.0))
    with pytest.raises(LayoutError, match="outside its boundary"):
        lef.abstract(gds, {"A": "INPUT"}, block=True)


def test_block_obstruction_keeps_a_space_around_each_pin(tmp_path):
    gds = one_pin_block(tmp_path, "Metal2", (1.0, 0, 1.2, 1.8), (1.0, 0, 1.2, 0.5), ("A", 1.1, 0.25), (0, 0, 2.0, 2.0))
    _, _, pins, obstructions = lef.abstract(gds, {"A": "INPUT"}, block=True)
    assert pins["A"] == [("Metal2", [db.Box(dbu(1.0), 0, dbu(1.2), dbu(0.5))])]
    blocked = db.Region()
    for metal, boxes in obstructions:
        if metal == "Metal2":
            for item in boxes:
                blocked.insert(item)
    space = dbu(tech.MN_SPACE)
    clear = db.Region(db.Box(dbu(1.0) - space, 0, dbu(1.2) + space, dbu(0.5))) - db.Region(db.Box(dbu(1.0), 0, dbu(1.2), dbu(1.8)))
    assert (blocked & clear).is_empty()
    assert not (blocked & db.Region(db.Box(dbu(1.0), dbu(0.5), dbu(1.2), dbu(1.8)))).is_empty()
    assert not (blocked & db.Region(db.Box(0, 0, dbu(1.0) - space, dbu(2.0)))).is_empty()


@pytest.mark.parametrize("bit", range(bank.CHANNELS))
def test_select_column_ends_in_its_own_row(built, bit):
    layout, cell = built
    pin = pin_shapes(layout, cell, f"S[{bit}]", "Metal2")
    column = db.Region(cell.shapes(layout.find_layer(*tech.LAYERS["Metal2"]))).merged().interacting(pin)
    bottom = dbu(tech.RAIL_HALF + bit * tech.ROW_HEIGHT)
    assert bottom < column.bbox().top < bottom + dbu(tech.ROW_HEIGHT)
