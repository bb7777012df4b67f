import klayout.db as db

from picsel.layout import tech
from picsel.layout.draw import Drawing
from picsel.layout.frame import row_cell

PORTS = {"Y": "OUTPUT", "A": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}


def inverter_pins(with_label_a=True, label_on_pin=True):
    """A frame with two signal pins; A's label can be left out or put beside its pin shape."""
    cell = row_cell("case_pins", 3)
    cell.pin("Y", 0.90, 0.60, 1.10, 3.10, label_at=(1.00, 1.60))
    cell.pin("A", 0.30, 1.50, 0.62, 1.86)
    cell.m1(0.30, 2.40, 0.60, 2.60)
    if with_label_a:
        cell.text("Metal1.text", "A", *((0.46, 1.68) if label_on_pin else (0.45, 2.50)))
    return cell


def stray_label():
    cell = inverter_pins()
    cell.pin("Z", 0.30, 2.40, 0.60, 2.60, label_at=(0.45, 2.50))
    return cell


def unknown_layer():
    cell = inverter_pins()
    cell.cell.shapes(cell.layout.layer(99, 0)).insert(db.Box(0, 0, 100, 100))
    return cell


def boundary(width, height):
    """A cell whose prBoundary is width by height um, pins as above."""
    cell = Drawing("case_size", 3)
    source = inverter_pins()
    cell.layout = source.layout
    cell.cell = source.cell
    cell.layers = source.layers
    shapes = cell.cell.shapes(cell.layers["prBoundary"])
    shapes.clear()
    cell.rect("prBoundary", 0, 0, width, height)
    return cell


def just_past_width():
    return boundary(3 * tech.SITE_WIDTH + 0.005, tech.ROW_HEIGHT)


def just_past_height():
    return boundary(3 * tech.SITE_WIDTH, tech.ROW_HEIGHT + 0.005)
