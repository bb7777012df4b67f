from . import tech
from .draw import Drawing


def row_cell(name, sites):
    """A Drawing with the row frame of a PICSEL cell: rails, taps, wells and boundary."""
    drawing = Drawing(name, sites)
    width = drawing.width
    top = tech.ROW_HEIGHT

    # RAILS
    for net, y in (("VSS", 0.0), ("VDD", top)):
        drawing.pin(net, 0, y - tech.RAIL_HALF, width, y + tech.RAIL_HALF, label_at=(width / 2, y))

    # TAPS
    for y in (0.0, top):
        drawing.rect("Activ", 0, y - tech.TAP_HALF, width, y + tech.TAP_HALF)
        for site in range(sites):
            drawing.cont(site * tech.SITE_WIDTH + tech.SITE_WIDTH / 2, y)
    drawing.rect("pSD", -tech.SD_OVERHANG, -tech.TAP_SD_HALF,
                 width + tech.SD_OVERHANG, tech.TAP_SD_HALF)

    # WELLS
    drawing.rect("NWell", -tech.NWELL_OVERHANG_SIDE, tech.NWELL_BOTTOM,
                 width + tech.NWELL_OVERHANG_SIDE, top + tech.NWELL_OVERHANG_TOP)
    drawing.rect("pSD", -tech.SD_OVERHANG, tech.PSD_BOTTOM, width + tech.SD_OVERHANG, tech.PSD_TOP)

    drawing.rect("prBoundary", 0, 0, width, top)
    return drawing
