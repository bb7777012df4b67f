from pathlib import Path

import klayout.db as db

from . import clksw, decap, icg, latn, latp, tech
from .area import lef_size
from .compose import PORT_TRUNK, STUB_PITCH, VIA_HALF, WIRE_HALF, Row, dbu, um, wire
from .draw import Drawing, LayoutError

NAME = "picsel_bank4"
BLOCK = True
CHANNELS = 4
LEF_FOLDER = Path("build/lef")
DECAP = "picsel_decap_4"
DECAPS_LEAST = 2          # decaps that end the widest row, one under each supply strap

PORTS = {"CLK0": "INPUT", "CLK1": "INPUT"}
for _field, _direction in (("S", "INPUT"), ("EN", "INPUT"), ("RESET_B", "INPUT"), ("GCLK", "OUTPUT")):
    PORTS.update({f"{_field}[{bit}]": _direction for bit in reversed(range(CHANNELS))})
PORTS.update({"VDD": "INOUT", "VSS": "INOUT"})

# PLACEMENT
# Each row is the switch's own placement, then the enable synchroniser and
# the clock gate, then decaps.
CHANNEL = [("enable_m", "picsel_latn_1"), ("enable_s", "picsel_latp_1"), ("gate", "picsel_icg_1")]
SWITCH = "picsel_clksw_1"
SIDES = {"RESET_B": "left", "EN": "right", "GCLK": "right"}

# EDGES
# Metal2 columns from the bottom edge cross the rows: the two clocks, and each
# channel's select up to its own row. A VDD and a VSS strap run over the decaps.
COLUMN_REACH = {"CLK0": ("master0", "gate0"), "CLK1": ("gate1", "master1"), "S": ("enable1", "enable0")}
COLUMNS = ["CLK0", "CLK1"] + [f"S[{bit}]" for bit in range(CHANNELS)]
STRAP_WIDTH = 0.80
STRAP_VIAS = 2            # Via1 on each rail that a strap crosses
VIA_PITCH = 0.41          # V1.a + V1.b
EDGE_CLEAR = round(tech.MN_SPACE / 2 + VIA_HALF + tech.VIA_ENDCAP, 3)   # column from a row's side, Mn.c1 kept
# Inside the bank no power grid lands on the rails, so the rows take nine
# Metal3 tracks, and stubs keep half a Metal2 space from the row's edges,
# where the mirrored row's stubs meet them.
BAND = (round(tech.MN_SPACE / 2, 3), round(tech.ROW_HEIGHT - tech.MN_SPACE / 2, 3))
TRACKS = tuple(round(BAND[0] + VIA_HALF + tech.VIA_ENDCAP + index * STUB_PITCH, 3) for index in range(9))
PIN_LENGTH = 1.0          # Metal2 pin at the bottom edge of a clock column


def leaf_drawings():
    return {"picsel_latp_1": latp.draw(), "picsel_latn_1": latn.draw(), "picsel_icg_1": icg.draw(),
            DECAP: decap.draw(), **{kind: clksw.LEAVES[kind]() for kind in ("nor3", "nand2", "inv")}}


def sites(cell, folder=LEF_FOLDER):
    """A cell's width in sites, from its LEF."""
    width, height = lef_size(Path(folder) / f"{cell}.lef", cell)
    count = round(width / tech.SITE_WIDTH)
    if abs(count * tech.SITE_WIDTH - width) > 1e-6 or abs(height - tech.ROW_HEIGHT) > 1e-6:
        raise LayoutError(f"{cell} is {width} by {height} um, not whole sites of one row")
    return count


def pad(contents, decap, least=DECAPS_LEAST):
    """{row: decaps} that end every row at one width, least decaps past the widest row's content (all in sites)."""
    if not contents:
        raise LayoutError("no rows to pad")
    common = max(contents.values()) + least * decap
    counts = {}
    for row, width in contents.items():
        count, rest = divmod(common - width, decap)
        if rest:
            raise LayoutError(f"row {row} of {width} sites cannot reach {common} sites in whole decaps of {decap}")
        counts[row] = count
    return counts


def channel_nets(bit):
    """The switch's nets with its ports renamed for one channel, and the channel's own."""
    names = {"S": f"S[{bit}]", "RESET_B": f"RESET_B[{bit}]", "Y": f"SWCLK{bit}"}
    nets = {names.get(net, net): list(terminals) for net, terminals in clksw.NETS.items()}
    nets[f"SWCLK{bit}"] += [("enable_m", "GATE_N"), ("enable_s", "GATE"), ("gate", "CLK")]
    nets[f"RESET_B[{bit}]"] += [("enable_m", "RESET_B"), ("enable_s", "RESET_B")]
    nets[f"EN[{bit}]"] = [("enable_m", "D")]
    nets[f"ENM{bit}"] = [("enable_m", "Q"), ("enable_s", "D")]
    nets[f"ENS{bit}"] = [("enable_s", "Q"), ("gate", "GATE")]
    nets[f"GCLK[{bit}]"] = [("gate", "GCLK")]
    return nets


def channel_parts(drawings, decaps):
    parts = [(instance, drawings[clksw_kind(kind)], mirrored) for instance, kind, mirrored in clksw.ORDER]
    parts += [(instance, drawings[cell], False) for instance, cell in CHANNEL]
    parts += [(f"decap{index}", drawings[DECAP], False) for index in range(decaps)]
    return parts


def clksw_kind(kind):
    return {"latp": "picsel_latp_1", "latn": "picsel_latn_1"}.get(kind, kind)


def straps(width, decap):
    """x spans (um) of the VSS and VDD straps, over the last two decaps (decap um wide) of a row of the given width."""
    vss_centre = round(width - 1.5 * decap, 3)
    vdd_centre = round(width - 0.5 * decap, 3)
    half = STRAP_WIDTH / 2
    return {"VSS": (round(vss_centre - half, 3), round(vss_centre + half, 3)),
            "VDD": (round(vdd_centre - half, 3), round(vdd_centre + half, 3))}


def joins(name, bit):
    """Whether the Metal2 column name meets a trunk in channel bit: a clock in every row, a select in its own."""
    return name in ("CLK0", "CLK1") or name == f"S[{bit}]"


def columns(row, bit):
    """(name, net, x candidates in um) of every Metal2 column across a channel row: each column may lie anywhere
    over the parts that its net joins, and a select column of another channel only passes."""
    found = []
    for name in COLUMNS:
        field = name.split("[")[0]
        first, last = COLUMN_REACH[field]
        start = max(row.instances[first].x, EDGE_CLEAR)
        end = min(row.instances[last].x + row.instances[last].drawing.width, row.drawing.width - EDGE_CLEAR)
        count = int(round((end - start) / tech.GRID))
        xs = [round(start + index * tech.GRID, 3) for index in range(count + 1)]
        found.append((name, name if joins(name, bit) else None, xs))
    return found


def channel(bit, drawings, decaps):
    """One channel row, wired, in its own frame."""
    row = Row(f"{NAME}_channel{bit}", channel_parts(drawings, decaps))
    nets = channel_nets(bit)
    edges = {f"{field}[{bit}]": side for field, side in SIDES.items()}
    row.tracks, row.stubs = wire(row, nets, list(edges), tracks=TRACKS, edges=edges, columns=columns(row, bit),
                                 blocked=list(straps(row.drawing.width, drawings[DECAP].width).values()), band=BAND)
    return row


class Bank:
    """Four channel rows, alternate rows flipped so that neighbours share a rail, joined by Metal2 columns."""

    def __init__(self, folder=LEF_FOLDER):
        drawings = leaf_drawings()
        for cell, drawing in drawings.items():
            if cell.startswith("picsel_") and sites(cell, folder) != drawing.sites:
                raise LayoutError(f"{cell} is drawn {drawing.sites} sites wide and its LEF says {sites(cell, folder)}")
        switch = sites(SWITCH, folder)
        drawn = sum(drawings[clksw_kind(kind)].sites for _, kind, _ in clksw.ORDER)
        if drawn != switch:
            raise LayoutError(f"the switch's parts take {drawn} sites and its LEF {switch}")
        content = switch + sum(sites(cell, folder) for _, cell in CHANNEL)
        self.decaps = pad({bit: content for bit in range(CHANNELS)}, sites(DECAP, folder))
        self.rows = [channel(bit, drawings, self.decaps[bit]) for bit in range(CHANNELS)]
        self.row_width = self.rows[0].drawing.width
        self.decap_width = drawings[DECAP].width
        found = [{name: column_x(row, name) for name in COLUMNS} for row in self.rows]
        if any(places != found[0] for places in found):
            raise LayoutError(f"the Metal2 columns lie at different places in the rows: {found}")
        self.columns = found[0]
        self.drawing = self.draw()

    def draw(self):
        # The frame's well and rails stick out of the rows; the bank's boundary takes them in.
        margin_x, margin_y = tech.NWELL_OVERHANG_SIDE, tech.RAIL_HALF
        height = CHANNELS * tech.ROW_HEIGHT
        self.width = round(self.row_width + 2 * margin_x, 3)
        self.height = round(height + 2 * margin_y, 3)
        drawing = Drawing(NAME, 0)
        drawing.width = self.width
        leaves = {}
        for bit, row in enumerate(self.rows):
            if bit % 2:
                place = db.Trans(db.Trans.M0, dbu(margin_x), dbu(margin_y + (bit + 1) * tech.ROW_HEIGHT))
            else:
                place = db.Trans(dbu(margin_x), dbu(margin_y + bit * tech.ROW_HEIGHT))
            merge(drawing, row.drawing, place, leaves)
            row.place = place

        # INPUT COLUMNS
        for name, x in self.columns.items():
            joined = [row for bit, row in enumerate(self.rows) if joins(name, bit)]
            vias = [row.place * db.Point(x, row.trunks[name].center().y) for row in joined]
            centre = um(vias[0].x)
            top = um(max(via.y for via in vias) + dbu(VIA_HALF + tech.VIA_ENDCAP))
            left, right = round(centre - WIRE_HALF, 3), round(centre + WIRE_HALF, 3)
            drawing.rect("Metal2", left, 0, right, top)
            drawing.rect("Metal2.pin", left, 0, right, PIN_LENGTH)
            drawing.text("Metal2.text", name, centre, round(PIN_LENGTH / 2, 3))

        # SUPPLY STRAPS
        for net, (left, right) in straps(self.row_width, self.decap_width).items():
            left, right = round(left + margin_x, 3), round(right + margin_x, 3)
            drawing.rect("Metal2", left, 0, right, self.height)
            drawing.rect("Metal2.pin", left, 0, right, self.height)
            drawing.text("Metal2.text", net, round((left + right) / 2, 3), round(self.height / 2, 3))
            first = 0 if net == "VSS" else 1
            for rail in range(first, CHANNELS + 1, 2):
                y = margin_y + rail * tech.ROW_HEIGHT
                for index in range(STRAP_VIAS):
                    x = round((left + right) / 2 + (index - (STRAP_VIAS - 1) / 2) * VIA_PITCH, 3)
                    drawing.rect("Via1", round(x - VIA_HALF, 3), round(y - VIA_HALF, 3),
                                 round(x + VIA_HALF, 3), round(y + VIA_HALF, 3))

        # SIDE PINS
        for bit, row in enumerate(self.rows):
            for field, side in SIDES.items():
                net = f"{field}[{bit}]"
                trunk = row.place * row.trunks[net]
                bottom, top = um(trunk.bottom), um(trunk.top)
                if side == "left":
                    drawing.rect("Metal3", 0, bottom, um(trunk.left), top)
                    window = (0, PORT_TRUNK)
                else:
                    drawing.rect("Metal3", um(trunk.right), bottom, self.width, top)
                    window = (round(self.width - PORT_TRUNK, 3), self.width)
                drawing.rect("Metal3.pin", window[0], bottom, window[1], top)
                drawing.text("Metal3.text", net, round(sum(window) / 2, 3), round((bottom + top) / 2, 3))
            probe = row.place * row.trunks[f"SWCLK{bit}"]
            drawing.text("Metal3.text", f"SWCLK{bit}", um(probe.center().x // 5 * 5), um(probe.center().y))

        drawing.rect("prBoundary", 0, 0, self.width, self.height)
        return drawing


def column_x(row, name):
    return next(stub.x for stub in row.stubs if stub.terminal == (None, f"{name} column"))


def merge(target, source, place, leaves):
    """The source drawing's top shapes and leaf instances in the target's top cell, moved by place; leaf cells
    are shared by name. Its prBoundary and labels stay behind: the bank draws its own."""
    layout, top = source.layout, source.cell
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        if child.name not in leaves:
            leaf = target.layout.create_cell(child.name)
            leaf.copy_tree(child)
            leaves[child.name] = leaf
        target.cell.insert(db.CellInstArray(leaves[child.name].cell_index(), place * instance.trans))
    dropped = {tech.LAYERS[name] for name in ("prBoundary", "Metal1.text", "Metal2.text", "Metal3.text")}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in dropped:
            continue
        shapes = target.cell.shapes(target.layout.layer(info.layer, info.datatype))
        for shape in top.shapes(index).each():
            shapes.insert(shape, place)


def draw(folder=LEF_FOLDER):
    return Bank(folder).drawing
