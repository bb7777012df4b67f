import bisect
from dataclasses import dataclass, field

import klayout.db as db

from . import access, tech
from .draw import Drawing, LayoutError

STUB_PITCH = 0.41         # Mn.a + Mn.b, between any two stubs
VIA_HALF = tech.V1 / 2
WIRE_HALF = tech.MN_W / 2
WIRE_END = VIA_HALF + tech.VIA_ENDCAP
MIN_WIRE = round(tech.MN_AREA / tech.MN_W, 3)
EDGE = tech.MN_SPACE / 2 + WIRE_HALF     # least stub centre from the cell's sides
# The platform's power grid drops via stacks onto the rails wherever a strap
# crosses a row, so no Metal2 or Metal3 comes within 0.5 um of either rail
# centre. The outer tracks sit a Via2 end cap further in, at the least pitch.
RAIL_CLEARANCE = 0.5
TRACKS = tuple(round(RAIL_CLEARANCE + VIA_HALF + tech.VIA_ENDCAP + index * STUB_PITCH, 3) for index in range(7))
PORT_TRUNK = 1.0          # least Metal3 under a port label
PAD_HALF = 0.145          # half length of the platform's Via3 pad on Metal3, which is 0.21 um across a 0.20 um trunk
PAD_ACROSS = 0.21         # the pad's width across the trunk
PAD_STEP = 0.42           # between the pad places tried along a port


def dbu(value):
    return round(value / tech.DBU)


def um(value):
    return round(value * tech.DBU, 3)


@dataclass
class Instance:
    name: str
    drawing: Drawing
    x: float
    mirrored: bool
    pins: dict = field(default_factory=dict)     # pin: Metal1 Region in the row's frame


@dataclass
class Stub:
    net: str
    terminal: tuple       # (instance, pin), or (None, port)
    landings: dict        # x (dbu): [y (dbu) of landings at that x]
    x: int = None
    y: int = None


class Row:
    """Leaf cells abutted from x = 0 in the order given, each (instance, drawing, mirrored in x); the composed
    cell takes their rails, taps and wells."""

    def __init__(self, name, parts):
        sites = sum(drawing.sites for _, drawing, _ in parts)
        self.drawing = Drawing(name, sites)
        self.instances = {}
        self.trunks = {}
        leaves = {}
        x = 0.0
        for instance, drawing, mirrored in parts:
            if instance in self.instances:
                raise LayoutError(f"instance {instance} is placed twice in {name}")
            if drawing.name not in leaves:
                leaf = self.drawing.layout.create_cell(drawing.name)
                leaf.copy_tree(drawing.cell)
                leaves[drawing.name] = leaf
            leaf = leaves[drawing.name]
            place = db.Trans(db.Trans.M90, dbu(x + drawing.width), 0) if mirrored else db.Trans(dbu(x), 0)
            self.drawing.cell.insert(db.CellInstArray(leaf.cell_index(), place))
            self.instances[instance] = Instance(instance, drawing, x, mirrored, leaf_pins(drawing, place))
            x = round(x + drawing.width, 3)
        self.drawing.rect("prBoundary", 0, 0, self.drawing.width, tech.ROW_HEIGHT)
        for net, y in (("VSS", 0.0), ("VDD", tech.ROW_HEIGHT)):
            self.drawing.text("Metal1.text", net, round(self.drawing.width / 2, 3), y)

    def pin(self, instance, pin):
        try:
            return self.instances[instance].pins[pin]
        except KeyError:
            raise LayoutError(f"{self.drawing.name} has no pin {pin} on an instance {instance}") from None


def leaf_pins(drawing, place):
    """Metal1 of each labelled pin of a leaf drawing, placed in the row by the transformation place."""
    layout, cell = drawing.layout, drawing.cell
    metal = db.Region(cell.begin_shapes_rec(layout.find_layer(*tech.LAYERS["Metal1"]))).merged()
    pins = {}
    for shape in cell.shapes(layout.find_layer(*tech.LAYERS["Metal1.text"])).each():
        if not shape.is_text():
            continue
        text = shape.text
        if text.string in ("VDD", "VSS"):
            continue
        point = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        net = metal.interacting(point)
        if net.is_empty():
            raise LayoutError(f"label {text.string} of {drawing.name} is on no Metal1")
        pins[text.string] = pins.get(text.string, db.Region()) + net
    return {name: region.merged().transformed(place) for name, region in pins.items()}


def landings(pin):
    """Via1 centres (dbu) whose Metal1 enclosure lies inside the pin, either way round, by x."""
    narrow = dbu(VIA_HALF + tech.V1_M1_ENC)
    long = dbu(VIA_HALF + tech.V1_M1_ENDCAP)
    step = dbu(tech.GRID)
    found = {}
    for half_x, half_y in ((narrow, long), (long, narrow)):
        # A pad that holds the via exactly erodes to nothing, so erode 1 dbu short and test each point.
        for polygon in pin.sized(1 - half_x, 1 - half_y, 2).each():
            box = polygon.bbox()
            for x in range(ceil_to(box.left, step), box.right + 1, step):
                for y in range(ceil_to(box.bottom, step), box.top + 1, step):
                    if (db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y)) - pin).is_empty():
                        found.setdefault(x, set()).add(y)
    return {x: sorted(ys) for x, ys in sorted(found.items())}


def ceil_to(value, step):
    return -(-value // step) * step


def place_stubs(stubs, left, right, blocked=()):
    """Give each stub an x at least STUB_PITCH from every other, earliest deadline first, and clear of the Metal2
    columns blocked [(left, right)] in um."""
    pitch = dbu(STUB_PITCH)
    clear = dbu(WIRE_HALF + tech.MN_SPACE)
    taken = []
    for stub in sorted(stubs, key=lambda stub: (max(stub.landings), min(stub.landings))):
        xs = [x for x in stub.landings if dbu(left) <= x <= dbu(right)
              and all(x <= dbu(start) - clear or x >= dbu(end) + clear for start, end in blocked)]
        chosen = None
        for x in xs:
            at = bisect.bisect_left(taken, x)
            if (at == 0 or x - taken[at - 1] >= pitch) and (at == len(taken) or taken[at] - x >= pitch):
                chosen = x
                break
        if chosen is None:
            where = f"{stub.terminal[0]}.{stub.terminal[1]}" if stub.terminal[0] else stub.terminal[1]
            raise LayoutError(f"no Via1 landing for {where} (net {stub.net}) clears the stubs beside it")
        stub.x = chosen
        bisect.insort(taken, chosen)


def assign_tracks(spans, tracks, pads=None):
    """Tracks (um) for net spans {net: (left, right)} in dbu. A net in pads {net: [(left, right)]} also keeps the
    first of those stretches that it can clear on the tracks either side, so that a router's Via3 pad, which is
    wider than the trunk, can land on it there. Such nets are placed first, outer tracks first, and the others then
    by the left-edge rule."""
    pads = pads or {}
    gap = dbu(tech.MN_SPACE)
    taken = [[] for _ in tracks]     # (left, right) of trunks and kept stretches, dbu

    def free(index, left, right):
        return all(left - end >= gap or start - right >= gap for start, end in taken[index])

    outward = sorted(range(len(tracks)), key=lambda index: (min(index, len(tracks) - 1 - index), index))
    order = sorted(pads) + sorted((net for net in spans if net not in pads), key=lambda net: (spans[net][0], net))
    chosen = {}
    for net in order:
        left, right = spans[net]
        for index in outward if net in pads else range(len(tracks)):
            if not free(index, left, right):
                continue
            beside = [other for other in (index - 1, index + 1) if 0 <= other < len(tracks)]
            kept = next((pad for pad in pads.get(net, []) if all(free(other, *pad) for other in beside)), None)
            if net in pads and kept is None:
                continue
            chosen[net] = tracks[index]
            taken[index].append((left, right))
            for other in beside if kept else []:
                taken[other].append(kept)
            break
        else:
            raise LayoutError(f"net {net} finds no free Metal3 track among {len(tracks)}")
    return chosen


def span(xs, width, least):
    """Trunk ends (dbu) over stubs at xs, at least least um long and inside the cell."""
    step = dbu(tech.GRID)
    left, right = min(xs) - dbu(WIRE_END), max(xs) + dbu(WIRE_END)
    short = dbu(least) - (right - left)
    if short > 0:
        half = short // 2 // step * step
        left -= half
        right += ceil_to(short - half, step)
    low, high = dbu(tech.MN_SPACE / 2), dbu(width - tech.MN_SPACE / 2)
    if left < low:
        left, right = low, right + low - left
    if right > high:
        left, right = left - (right - high), high
    if left < low:
        raise LayoutError("a trunk does not fit in the cell")
    return left, right


def wire(row, nets, ports, tracks=TRACKS, edges=None, columns=None, blocked=(), band=None):
    """Join each net's terminals [(instance, pin)] by a vertical Metal2 stub from a Via1 on each pin to one
    horizontal Metal3 trunk for the net; a port's trunk is its labelled pin. A port in edges {port: "left" or
    "right"} runs its trunk to that side of the row and gets no pin here. Each of columns [(name, net, [x in um])]
    is a Metal2 column that the caller draws across the row at one of those x; it meets its net's trunk by a
    Via2, or with net None only passes. Stubs keep clear of the blocked Metal2 columns [(left, right)] in um,
    and inside band (bottom, top) in um where one is given.
    Returns the tracks and stubs, and keeps the trunks in row.trunks."""
    drawing = row.drawing
    edges, columns = edges or {}, columns or []
    joined = {net for _, net, _ in columns}
    stubs = []
    for net, terminals in nets.items():
        if len(terminals) + (net in joined) < (1 if net in ports else 2):
            raise LayoutError(f"net {net} of {drawing.name} has too few terminals")
        for instance, pin in terminals:
            found = landings(row.pin(instance, pin))
            if not found:
                raise LayoutError(f"pin {pin} of {instance} holds no Via1 landing")
            stubs.append(Stub(net, (instance, pin), found))
    for name, net, xs in columns:
        if net is not None and net not in nets:
            raise LayoutError(f"column {name} of {drawing.name} joins {net}, which is no net of the row")
        stubs.append(Stub(net, (None, f"{name} column"), {dbu(x): [] for x in xs}))
    unknown = (set(ports) | set(edges)) - set(nets)
    if unknown:
        raise LayoutError(f"ports {' '.join(sorted(unknown))} of {drawing.name} have no net")
    place_stubs(stubs, EDGE, drawing.width - EDGE, blocked)

    by_net = {}
    for stub in stubs:
        if stub.net is not None:
            by_net.setdefault(stub.net, []).append(stub)
    spans = {net: span([stub.x for stub in group], drawing.width, PORT_TRUNK if net in ports else MIN_WIRE)
             for net, group in by_net.items()}
    for net, side in edges.items():
        left, right = spans[net]
        if side == "left":
            spans[net] = (0, max(right, dbu(PORT_TRUNK)))
        elif side == "right":
            spans[net] = (min(left, dbu(drawing.width - PORT_TRUNK)), dbu(drawing.width))
        else:
            raise LayoutError(f"port {net} of {drawing.name} is on side {side!r}, not left or right")
    # A port with one terminal has the shortest trunk, which trunks on its own track can box in, so it keeps a
    # pad clear beside it. The longer port trunks reach open track at an end.
    pads = {}
    for net in (net for net in ports if len(by_net[net]) == 1 and net not in edges):
        left, right = spans[net]
        half = dbu(PAD_HALF)
        centres = sorted(range(left + half, right - half + 1, dbu(PAD_STEP)), key=lambda x: (abs(2 * x - left - right), x))
        pads[net] = [(x - half, x + half) for x in centres]
    track_of = assign_tracks(spans, tracks, pads)

    trunks = {}
    for net, group in by_net.items():
        track = dbu(track_of[net])
        for stub in group:
            if stub.landings[stub.x]:
                stub.y = min(stub.landings[stub.x], key=lambda y: (abs(y - track), y))
                draw_stub(drawing, stub.x, stub.y, track, band and (dbu(band[0]), dbu(band[1])))
            else:
                stub.y = track
                drawing.rect("Via2", um(stub.x - dbu(VIA_HALF)), um(track - dbu(VIA_HALF)),
                             um(stub.x + dbu(VIA_HALF)), um(track + dbu(VIA_HALF)))
        left, right = spans[net]
        trunks[net] = db.Box(left, track - dbu(WIRE_HALF), right, track + dbu(WIRE_HALF))
        drawing.rect("Metal3", um(left), um(track - dbu(WIRE_HALF)), um(right), um(track + dbu(WIRE_HALF)))
    row.trunks = trunks

    # PORT WINDOWS
    for net in (net for net in ports if net not in edges):
        left, right = window(trunks, net, drawing.width)
        box = trunks[net]
        drawing.rect("Metal3.pin", um(left), um(box.bottom), um(right), um(box.top))
        drawing.text("Metal3.text", net, um((left + right) // 2 // 5 * 5), um(box.center().y))
    return {net: track_of[net] for net in nets}, stubs


def window(trunks, net, width):
    """Ends (dbu) of the PORT_TRUNK of a port's trunk that its LEF pin keeps: centred on the place nearest the trunk's
    middle where a router's Via3 pad keeps Mn.b from every other trunk, or, where the trunk holds no such place, at
    the end from which its own track leads to one."""
    box = trunks[net]
    others = db.Region()
    for other, trunk in trunks.items():
        if other != net:
            others.insert(trunk)
    places = [dbu(x) for x in access.pad_places(box, others, (2 * PAD_HALF, PAD_ACROSS), width)]
    if not places:
        raise LayoutError(f"port {net} has no place for a Via3 pad")
    half, length = dbu(PAD_HALF), dbu(PORT_TRUNK)
    inside = [x for x in places if box.left + half <= x <= box.right - half]
    if inside:
        middle = min(inside, key=lambda x: (abs(2 * x - box.left - box.right), x))
        left = min(max(box.left, (middle - length // 2) // 5 * 5), box.right - length)
        return max(left, box.left), min(left + length, box.right)
    nearest = min(places, key=lambda x: (min(abs(x - box.left), abs(x - box.right)), x))
    if abs(nearest - box.left) < abs(nearest - box.right):
        return box.left, min(box.left + length, box.right)
    return max(box.right - length, box.left), box.right


def draw_stub(drawing, x, y, track, band=None):
    """Via1 at (x, y), Metal2 from it to the track, and Via2 there (dbu in, um drawn). A short stub grows to the
    least area about its middle, or inside band (bottom, top) in dbu where one is given."""
    via, half, end = dbu(VIA_HALF), dbu(WIRE_HALF), dbu(WIRE_END)
    bottom, top = min(y, track) - end, max(y, track) + end
    short = dbu(MIN_WIRE) - (top - bottom)
    if short > 0:
        bottom -= short // 2 // 5 * 5
        top = bottom + dbu(MIN_WIRE)
        if band and bottom < band[0]:
            bottom, top = band[0], band[0] + dbu(MIN_WIRE)
        if band and top > band[1]:
            bottom, top = band[1] - dbu(MIN_WIRE), band[1]
    if band and (bottom < band[0] or top > band[1]):
        raise LayoutError(f"a stub at x {um(x)} um leaves its band")
    drawing.rect("Via1", um(x - via), um(y - via), um(x + via), um(y + via))
    drawing.rect("Metal2", um(x - half), um(bottom), um(x + half), um(top))
    drawing.rect("Via2", um(x - via), um(track - via), um(x + via), um(track + via))
