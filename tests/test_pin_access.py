import klayout.db as db
import pytest

from picsel.layout import cells, lef, tech

VIA_HALF = tech.V1 / 2


def access_points(rects, width):
    """Metal2 track x positions where a Via1 landing (either way round) fits inside the pin's Metal1."""
    pin = db.Region()
    for box in rects:
        pin.insert(box)
    pin.merge()
    narrow = round((VIA_HALF + tech.V1_M1_ENC) / tech.DBU)
    long = round((VIA_HALF + tech.V1_M1_ENDCAP) / tech.DBU)
    found = []
    for track in range(round(width / tech.SITE_WIDTH) + 1):
        x = round(track * tech.SITE_WIDTH / tech.DBU)
        for half_x, half_y in ((narrow, long), (long, narrow)):
            for polygon in pin.each():
                box = polygon.bbox()
                for y in range(box.bottom + half_y, box.top - half_y + 1, 5):
                    landing = db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y))
                    if (landing - pin).is_empty():
                        found.append((x * tech.DBU, y * tech.DBU))
                        break
    return sorted(set(found))


@pytest.mark.parametrize("name", sorted(cells.GENERATORS))
def test_signal_pins_reach_a_metal2_track(tmp_path, name):
    gds = tmp_path / f"{name}.gds"
    cells.draw(name).write(gds)
    ports = cells.ports(name)
    _, size, pins, _ = lef.abstract(gds, ports)
    for pin, shapes in pins.items():
        if pin in ("VDD", "VSS"):
            continue
        rects = [box for metal, boxes in shapes if metal == "Metal1" for box in boxes]
        assert access_points(rects, size.width() * tech.DBU), f"{name} pin {pin} has no Via1 on a 0.48 um Metal2 track"


def strip(left, right):
    return [db.Box(round(left / tech.DBU), 0, round(right / tech.DBU), round(1.0 / tech.DBU))]


def test_access_needs_a_whole_via_landing():
    # a landing is 0.21 um wide, centred on the 0.48 um track
    assert access_points(strip(0.375, 0.585), 1.44) == [(0.48, 0.145)]
    assert access_points(strip(0.38, 0.585), 1.44) == []
    assert access_points(strip(0.375, 0.58), 1.44) == []
    assert access_points(strip(0.30, 0.46), 1.44) == []
