import re

import klayout.db as db
import pytest

from picsel.layout import cells, lef, tech
from picsel.layout.draw import LayoutError
from tests.cases import lef_cases


def by_layer(body):
    """RECTs of a PIN or OBS body, under the LAYER line that each follows."""
    found, layer = {}, None
    for line in body.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found.setdefault(layer, []).append(tuple(float(value) for value in words[1:5]))
    return found


def parse(text):
    """Pins (in file order) with direction, use, shape and rectangles by layer, and the OBS rectangles by layer."""
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1\n", text, re.MULTILINE | re.DOTALL):
        pins[name] = {
            "direction": re.search(r"DIRECTION (\S+) ;", body).group(1),
            "use": re.search(r"USE (\S+) ;", body).group(1),
            "abutment": "SHAPE ABUTMENT" in body,
            "rects": by_layer(body),
        }
    obs = re.search(r"^  OBS\n(.*?)^  END\n", text, re.MULTILINE | re.DOTALL)
    return pins, by_layer(obs.group(1)) if obs else {}


def region_of(rects):
    region = db.Region()
    for x1, y1, x2, y2 in rects:
        region.insert(db.Box(round(x1 / tech.DBU), round(y1 / tech.DBU), round(x2 / tech.DBU), round(y2 / tech.DBU)))
    return region.merged()


def write(drawing, tmp_path, ports):
    gds = tmp_path / f"{drawing.name}.gds"
    drawing.write(gds)
    output = tmp_path / f"{drawing.name}.lef"
    lef.write_file(gds, output, ports=ports)
    return gds, output.read_text()


@pytest.mark.parametrize("name", sorted(cells.GENERATORS))
def test_every_pin_has_its_own_shapes(tmp_path, name):
    drawing = cells.draw(name)
    ports = cells.ports(name)
    gds, text = write(drawing, tmp_path, ports)
    pins, obstructions = parse(text)

    assert list(pins) == list(ports)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    for pin, data in pins.items():
        assert data["direction"] == ports[pin]
        assert data["use"] == {"VDD": "POWER", "VSS": "GROUND"}.get(pin, "SIGNAL")
        assert data["abutment"] == (pin in ("VDD", "VSS") and not cells.is_block(name))
    for metal in ("Metal1", "Metal2", "Metal3"):
        index, text_index = layout.find_layer(*tech.LAYERS[metal]), layout.find_layer(*tech.LAYERS[f"{metal}.text"])
        shapes = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        labels = {s.text.string: db.Point(s.text.x, s.text.y)
                  for s in top.shapes(text_index).each() if s.is_text()} if text_index is not None else {}
        covered = db.Region()
        for pin, data in pins.items():
            drawn = shapes.interacting(db.Region(db.Box(labels[pin], labels[pin]).enlarged(1, 1))) \
                if pin in labels else db.Region()
            if metal == "Metal3" or cells.is_block(name):
                # a composed cell's port is the window of its trunk under the pin shapes, the rest an obstruction
                drawn &= db.Region(top.begin_shapes_rec(layout.find_layer(*tech.LAYERS[f"{metal}.pin"]))).merged()
            written = region_of(data["rects"].get(metal, []))
            assert (drawn ^ written).is_empty(), f"{pin} in the LEF differs from its drawn {metal}"
            assert (written & covered).is_empty(), f"{pin} shares {metal} with another pin"
            covered += written
        if cells.is_block(name):
            # a block's obstructions cover its whole area but a space around each pin
            assert (shapes - covered - region_of(obstructions.get(metal, []))).is_empty(), metal
        else:
            assert ((shapes - covered) ^ region_of(obstructions.get(metal, []))).is_empty(), metal


def test_pin_order_follows_ports(tmp_path):
    ports = dict(reversed(list(lef_cases.PORTS.items())))
    _, text = write(lef_cases.inverter_pins(), tmp_path, ports)
    assert list(parse(text)[0]) == list(ports)


@pytest.mark.parametrize("case, message", [
    (lambda: lef_cases.inverter_pins(with_label_a=False), "no pin label for A"),
    (lambda: lef_cases.inverter_pins(label_on_pin=False), "label A of case_pins is not on a Metal1.pin shape"),
    (lef_cases.stray_label, "label Z on Metal1, which is no port"),
    (lef_cases.unknown_layer, "uses layer 99/0"),
    (lef_cases.just_past_width, "not whole sites"),
    (lef_cases.just_past_height, "not whole sites"),
])
def test_bad_layouts_fail_clearly(tmp_path, case, message):
    with pytest.raises(LayoutError, match=re.escape(message)):
        write(case(), tmp_path, lef_cases.PORTS)


def test_whole_sites_pass(tmp_path):
    _, text = write(lef_cases.boundary(3 * tech.SITE_WIDTH, tech.ROW_HEIGHT), tmp_path, lef_cases.PORTS)
    assert "SIZE 1.44 BY 3.78 ;" in text


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(LayoutError, match="no layout file"):
        lef.write_file(tmp_path / "absent.gds", tmp_path / "absent.lef", ports=lef_cases.PORTS)
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a stream file\n")
    with pytest.raises(LayoutError, match="cannot read"):
        lef.write_file(garbled, tmp_path / "garbled.lef", ports=lef_cases.PORTS)
    truncated = tmp_path / "truncated.gds"
    lef_cases.inverter_pins().write(truncated)
    truncated.write_bytes(truncated.read_bytes()[:200])
    with pytest.raises(LayoutError, match="cannot read"):
        lef.write_file(truncated, tmp_path / "truncated.lef", ports=lef_cases.PORTS)
