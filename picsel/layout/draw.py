import klayout.db as db

from . import tech


class LayoutError(Exception):
    pass


def to_dbu(value):
    units = round(value / tech.DBU)
    if units % round(tech.GRID / tech.DBU):
        raise LayoutError(f"{value} um is off the {tech.GRID} um grid")
    return units


class Drawing:
    def __init__(self, name, sites):
        self.name = name
        self.sites = sites
        self.width = round(sites * tech.SITE_WIDTH, 3)
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*gds) for key, gds in tech.LAYERS.items()}

    # SHAPES
    def rect(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"empty {layer} box {x1} {y1} {x2} {y2} in {self.name}")
        box = db.Box(to_dbu(x1), to_dbu(y1), to_dbu(x2), to_dbu(y2))
        self.cell.shapes(self.layers[layer]).insert(box)
        return box

    def text(self, layer, string, x, y):
        self.cell.shapes(self.layers[layer]).insert(db.Text(string, to_dbu(x), to_dbu(y)))

    def m1(self, x1, y1, x2, y2):
        return self.rect("Metal1", x1, y1, x2, y2)

    def poly(self, x1, y1, x2, y2):
        return self.rect("GatPoly", x1, y1, x2, y2)

    def cont(self, x, y):
        half = tech.CNT / 2
        return self.rect("Cont", x - half, y - half, x + half, y + half)

    # DEVICES
    def gate(self, x, y1, y2):
        half = tech.POLY_W / 2
        return self.poly(x - half, y1, x + half, y2)

    def contact_column(self, x, y1, y2):
        """Contacts centred on x, filling the span y1..y2 (contact edges) from the bottom up."""
        pitch = tech.CNT + tech.CNT_SPACE
        count = int((y2 - y1 - tech.CNT) / pitch + 1e-6) + 1
        if y2 - y1 < tech.CNT - 1e-9:
            raise LayoutError(f"no room for a contact at x={x} between {y1} and {y2} in {self.name}")
        used = tech.CNT + (count - 1) * pitch
        start = snap(y1 + (y2 - y1 - used) / 2 + tech.CNT / 2)
        return [self.cont(x, start + index * pitch) for index in range(count)]

    def strap_span(self, boxes, below=None, above=None):
        """Bottom and top of Metal1 covering the contacts (optionally those below or above a height)."""
        chosen = [box for box in boxes
                  if (below is None or box.top * tech.DBU < below)
                  and (above is None or box.bottom * tech.DBU > above)]
        if not chosen:
            raise LayoutError(f"no contacts to strap in {self.name}")
        bottom = min(box.bottom for box in chosen) * tech.DBU - tech.M1_ENDCAP
        top = max(box.top for box in chosen) * tech.DBU + tech.M1_ENDCAP
        return snap(bottom), snap(top)

    def poly_contact(self, x, y, pad=None):
        """Contact on a GatPoly pad; pad is (x1, y1, x2, y2) or the minimum square."""
        half = tech.CNT / 2 + tech.CNT_POLY_ENC
        self.poly(*(pad or (x - half, y - half, x + half, y + half)))
        return self.cont(x, y)

    def diffusion_contacts(self, columns, ranges):
        """Contact columns at columns[name] over the N and P diffusion ranges given for each name (None: no N
        contact); returns the Metal1 spans (bottom, top) over the N and over the P contacts."""
        inside = tech.CNT_ACT_ENC
        low, high = {}, {}
        for name, (n_range, p_range) in ranges.items():
            if n_range:
                low[name] = self.strap_span(self.contact_column(columns[name], n_range[0] + inside, n_range[1] - inside))
            high[name] = self.strap_span(self.contact_column(columns[name], p_range[0] + inside, p_range[1] - inside))
        return low, high

    def gate_contact(self, column, centre_x, centre_y):
        """A poly contact beside or on the gate at column x, on a pad that joins the gate."""
        half_cnt, half_poly, enc = tech.CNT / 2, tech.POLY_W / 2, tech.CNT_POLY_ENC
        pad = (min(centre_x - half_cnt - enc, column - half_poly), centre_y - half_cnt - enc,
               max(centre_x + half_cnt + enc, column + half_poly), centre_y + half_cnt + enc)
        return self.poly_contact(centre_x, centre_y, pad=pad)

    # METAL1
    def strap(self, x, y1, y2):
        half = tech.CNT / 2
        return self.m1(x - half, y1, x + half, y2)

    def contact_pad(self, x, y):
        """Metal1 over a contact, with the end cap above and below."""
        half = tech.CNT / 2
        return self.m1(x - half, y - half - tech.M1_ENDCAP, x + half, y + half + tech.M1_ENDCAP)

    def supply_strap(self, x, low, high):
        """Metal1 from the rails to the N contacts' span low and the P contacts' span high at x."""
        if low:
            self.strap(x, -tech.RAIL_HALF, low[1])
        self.strap(x, high[0], tech.ROW_HEIGHT + tech.RAIL_HALF)

    # PINS
    def pin(self, net, x1, y1, x2, y2, label_at=None):
        self.m1(x1, y1, x2, y2)
        self.rect("Metal1.pin", x1, y1, x2, y2)
        if label_at is not None:
            self.text("Metal1.text", net, *label_at)

    def write(self, path):
        self.layout.write(str(path))


def snap(value):
    step = tech.GRID
    return round(round(value / step) * step, 3)
