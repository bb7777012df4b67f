import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import tech
from .draw import LayoutError

TRACK_LINE = re.compile(r"make_tracks\s+(\S+)((?:\s+-[xy]_(?:offset|pitch)\s+\S+)+)$")
TRACK_OPTION = re.compile(r"-([xy]_(?:offset|pitch))\s+(\S+)")
STEP = 5                                    # landing search step, dbu

# VIAS UP FROM A PIN
# metal: (track metal above, cut, enclosure on the sides, enclosure on the ends)
VIAS = {
    "Metal1": ("Metal2", tech.V1, tech.V1_M1_ENC, tech.V1_M1_ENDCAP),
    "Metal3": ("Metal4", tech.V2, tech.VIA_ENC, tech.VIA_ENDCAP),
}


@dataclass(frozen=True)
class Tracks:
    x_offset: float
    x_pitch: float
    y_offset: float
    y_pitch: float


def flow_tracks(path):
    """Track grids of an OpenROAD make_tracks script, by layer."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no track script {path}")
    grids = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = TRACK_LINE.match(text)
        if not match:
            raise LayoutError(f"{path}:{number}: cannot read {text!r}")
        layer = match.group(1)
        options = TRACK_OPTION.findall(match.group(2))
        keys = [key for key, _ in options]
        if sorted(keys) != sorted(Tracks.__dataclass_fields__):
            raise LayoutError(f"{path}:{number}: {layer} needs each of -x_offset, -x_pitch, -y_offset and -y_pitch once")
        try:
            values = {key: float(value) for key, value in options}
        except ValueError:
            raise LayoutError(f"{path}:{number}: {text!r} has a value that is no number") from None
        if values["x_pitch"] <= 0 or values["y_pitch"] <= 0:
            raise LayoutError(f"{path}:{number}: {layer} has a pitch that is not positive")
        if layer in grids:
            raise LayoutError(f"{path}:{number}: {layer} has tracks twice")
        grids[layer] = Tracks(**values)
    if not grids:
        raise LayoutError(f"{path} makes no tracks")
    return grids


def pin_region(rects):
    pin = db.Region()
    for box in rects:
        pin.insert(box)
    return pin.merged()


def via_above(metal):
    try:
        return VIAS[metal]
    except KeyError:
        raise LayoutError(f"no via rule for a pin on {metal}") from None


def landings(pin, x, metal="Metal1"):
    """Landings of the via above the pin's metal, either way round, centred on x (dbu) inside the pin."""
    _, cut, side, end = via_above(metal)
    narrow = round((cut / 2 + side) / tech.DBU)
    long = round((cut / 2 + end) / tech.DBU)
    found = []
    for half_x, half_y in ((narrow, long), (long, narrow)):
        for polygon in pin.each():
            box = polygon.bbox()
            if box.left > x - half_x or box.right < x + half_x:
                continue
            for y in range(box.bottom + half_y, box.top - half_y + 1, STEP):
                if (db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y)) - pin).is_empty():
                    found.append(y)
                    break
    return found


def access_points(rects, track_xs, metal="Metal1"):
    """(x, y) in um of a via landing on each track x (dbu) that the pin on metal admits."""
    pin = pin_region(rects)
    return sorted({(x * tech.DBU, y * tech.DBU) for x in track_xs for y in landings(pin, x, metal)})


def site_tracks(width, pitch=tech.SITE_WIDTH):
    """Track x positions (dbu) at every multiple of pitch from the cell's origin."""
    step = round(pitch / tech.DBU)
    return list(range(0, round(width / tech.DBU) + 1, step))


def placements(width, tracks, site=tech.SITE_WIDTH):
    """Vertical track x positions (dbu, in the cell's own frame) for each distinct CoreSite placement.

    Rows start on a whole site from the track origin, as the flow's floorplan snaps the core, so a
    cell's origin sits at n sites. Each placement is also taken mirrored in x.
    """
    site_dbu = round(site / tech.DBU)
    pitch = round(tracks.x_pitch / tech.DBU)
    offset = round(tracks.x_offset / tech.DBU)
    span = round(width / tech.DBU)
    period = site_dbu * pitch // math.gcd(site_dbu, pitch)
    for sites in range(period // site_dbu):
        origin = sites * site_dbu
        first = offset + math.ceil((origin - offset) / pitch) * pitch
        xs = [x - origin for x in range(first, origin + span + 1, pitch)]
        yield sites, False, xs
        yield sites, True, sorted(span - x for x in xs)


def reached(rects, width, tracks, site=tech.SITE_WIDTH, metal="Metal1"):
    """Placements (sites, mirrored) at which a track lands a whole via in the pin on metal."""
    pin = pin_region(rects)
    return [(sites, mirrored) for sites, mirrored, xs in placements(width, tracks, site)
            if any(landings(pin, x, metal) for x in xs)]


# ROUTER PADS ON METAL3 PORTS
VIA_LINE = re.compile(r"^\s*via\s+(\S+)", re.I)


def via_pad(tech_lef, via, metal):
    """(width, height) in um of the rectangle that a fixed via of the platform's technology LEF draws on metal."""
    path = Path(tech_lef)
    if not path.is_file():
        raise LayoutError(f"no technology LEF {path}")
    inside = layer = None
    for line in path.read_text().splitlines():
        words = line.split()
        if VIA_LINE.match(line) and len(words) >= 2 and words[0].lower() == "via":
            inside, layer = words[1], None
        elif inside == via and words[:1] == ["LAYER"] and len(words) >= 2:
            layer = words[1]
        elif inside == via and layer == metal and words[:1] == ["RECT"]:
            try:
                left, bottom, right, top = (float(word) for word in words[1:5])
            except ValueError:
                raise LayoutError(f"{path}: cannot read {line.strip()!r}") from None
            if right <= left or top <= bottom:
                raise LayoutError(f"{path}: {via} has an empty rectangle on {metal}")
            return right - left, top - bottom
        elif words[:2] == ["END", via]:
            inside = None
    raise LayoutError(f"{path} has no via {via} with a rectangle on {metal}")


def pad_places(pin, others, pad, width, space=tech.MN_SPACE):
    """x centres (um) on a horizontal pin's centre line where a pad of (width, height) um keeps space from every
    other shape, reached from the pin by a wire of the pin's height along its own track that keeps the same space.
    pin is a Box and others a Region, in dbu, which may take in metal of the pin's own net beyond the pin; width is
    the cell's width."""
    gap = round(space / tech.DBU) - 1
    blocked = others.sized(gap)
    half_x, half_y = round(pad[0] / 2 / tech.DBU), round(pad[1] / 2 / tech.DBU)
    middle = (pin.bottom + pin.top) // 2
    found = []
    for x in range(half_x, round(width / tech.DBU) - half_x + 1, STEP):
        shape = db.Region(db.Box(x - half_x, middle - half_y, x + half_x, middle + half_y))
        if x > pin.right:
            shape.insert(db.Box(pin.right, pin.bottom, x, pin.top))
        elif x < pin.left:
            shape.insert(db.Box(x, pin.bottom, pin.left, pin.top))
        if (shape & blocked).is_empty():
            found.append(x * tech.DBU)
    return found
