import re

import klayout.db as db
import pytest

from picsel.layout import tech
from picsel.layout.frame import row_cell

KIT_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_mux2_1", "sg13g2_dlhrq_1"]


def um(value):
    return round(value * tech.DBU, 3)


def boxes(layout, cell, layer):
    index = layout.find_layer(*tech.LAYERS[layer])
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [tuple(um(v) for v in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top))
            for p in region.each()]


def frame_of(layout, cell, width):
    """Rails, taps, wells and tap contacts of a cell, as edges relative to the cell."""
    height = tech.ROW_HEIGHT
    activ = boxes(layout, cell, "Activ")
    taps = sorted(b for b in activ if b[0] <= 0 and b[2] >= width)
    psd = boxes(layout, cell, "pSD")
    nwell = boxes(layout, cell, "NWell")
    contacts = boxes(layout, cell, "Cont")
    tap_contacts = sorted({round((b[0] + b[2]) / 2, 3) for b in contacts if abs((b[1] + b[3]) / 2) < 1e-6})
    return {
        "taps": [(b[1], b[3]) for b in taps],
        "substrate_sd": sorted((b[0], b[1], round(b[2] - width, 3), b[3]) for b in psd if b[1] < 0),
        "well_sd_bottom": min(b[1] for b in psd if b[1] > 0),
        "well_sd_top": max(b[3] for b in psd),
        "nwell": [(b[0], b[1], round(b[2] - width, 3), round(b[3] - height, 3)) for b in nwell],
        "tap_contact_offsets": sorted({round(x % tech.SITE_WIDTH, 3) for x in tap_contacts}),
        "tap_contact_count": len(tap_contacts),
    }


@pytest.fixture(scope="module")
def kit_layout(kit):
    layout = db.Layout()
    layout.read(str(kit / "gds" / "sg13g2_stdcell.gds"))
    return layout


@pytest.fixture(scope="module")
def kit_lef(kit):
    return (kit / "lef" / "sg13g2_stdcell.lef").read_text()


def test_site_matches_kit(kit_lef):
    site = re.search(r"SITE\s+CoreSite(.*?)END\s+CoreSite", kit_lef, re.DOTALL)
    assert site, "the kit's LEF has no CoreSite"
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", site.group(1))
    assert (float(size.group(1)), float(size.group(2))) == (tech.SITE_WIDTH, tech.ROW_HEIGHT)


@pytest.mark.parametrize("name", KIT_CELLS)
def test_rails_match_kit_lef(kit_lef, name):
    macro = re.search(rf"MACRO {name}\n(.*?)END {name}\n", kit_lef, re.DOTALL).group(1)
    width = float(re.search(r"SIZE\s+([0-9.]+)\s+BY", macro).group(1))
    for pin, centre in (("VDD", tech.ROW_HEIGHT), ("VSS", 0.0)):
        body = re.search(rf"PIN {pin}\n(.*?)END {pin}\n", macro, re.DOTALL).group(1)
        rects = [tuple(float(v) for v in r) for r in re.findall(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)", body)]
        expected = (0.0, round(centre - tech.RAIL_HALF, 3), width, round(centre + tech.RAIL_HALF, 3))
        assert expected in rects, f"{name} {pin} rail is not {expected}"

    ours = row_cell("frame_test", round(width / tech.SITE_WIDTH))
    rails = sorted(b for b in boxes(ours.layout, ours.cell, "Metal1.pin"))
    assert rails == [(0.0, -tech.RAIL_HALF, width, tech.RAIL_HALF),
                     (0.0, round(tech.ROW_HEIGHT - tech.RAIL_HALF, 3), width, round(tech.ROW_HEIGHT + tech.RAIL_HALF, 3))]


@pytest.mark.parametrize("name", KIT_CELLS)
def test_taps_and_wells_match_kit_gds(kit_layout, name):
    kit_cell = kit_layout.cell(name)
    assert kit_cell is not None, f"{name} is not in the kit's GDS"
    width = boxes(kit_layout, kit_cell, "prBoundary")[0][2]
    kit_frame = frame_of(kit_layout, kit_cell, width)

    ours = row_cell("frame_test", round(width / tech.SITE_WIDTH))
    our_frame = frame_of(ours.layout, ours.cell, width)

    assert our_frame["taps"] == kit_frame["taps"]
    assert our_frame["substrate_sd"] == kit_frame["substrate_sd"]
    assert our_frame["nwell"] == kit_frame["nwell"]
    assert our_frame["well_sd_top"] == kit_frame["well_sd_top"]
    assert our_frame["well_sd_bottom"] == kit_frame["well_sd_bottom"]
    assert our_frame["tap_contact_offsets"] == kit_frame["tap_contact_offsets"]
    assert our_frame["tap_contact_count"] == kit_frame["tap_contact_count"] == round(width / tech.SITE_WIDTH)
