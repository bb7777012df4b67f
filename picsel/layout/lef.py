from pathlib import Path

import klayout.db as db

from . import tech
from .draw import LayoutError

PIN_LAYERS = {"Metal1": ("Metal1.pin", "Metal1.text"), "Metal2": ("Metal2.pin", "Metal2.text"),
              "Metal3": ("Metal3.pin", "Metal3.text")}
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}
SPACES = {"Metal1": tech.M1_SPACE, "Metal2": tech.MN_SPACE, "Metal3": tech.MN_SPACE}
WINDOWED = "Metal3"


def read(gds_path):
    path = Path(gds_path)
    if not path.is_file():
        raise LayoutError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    known = {gds: name for name, gds in tech.LAYERS.items()}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in known and not tops[0].bbox_per_layer(index).empty():
            raise LayoutError(f"{path} uses layer {info.layer}/{info.datatype}, which is no SG13G2 layer we draw")
    return layout, tops[0]


def region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def rectangles(polygons):
    boxes = []
    for polygon in polygons.each():
        for part in db.Region(polygon).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            if not part.is_box():
                raise LayoutError(f"pin or obstruction shape {part} is not Manhattan")
            boxes.append(part.bbox())
    return sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


def labels(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    found = []
    if index is None:
        return found
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found.append((shape.text.string, shape.text.x, shape.text.y))
    return found


def abstract(gds_path, ports, block=False):
    """Pins, obstructions and size of a drawn cell, for the given ports and their directions. A block's pins are
    the parts of its labelled nets under the pin shapes, and its obstructions cover the rest of its area on every
    metal but a space around each pin, so that its inner wires give the router nothing to reach."""
    layout, cell = read(gds_path)
    boundary = region(layout, cell, "prBoundary")
    if boundary.is_empty():
        raise LayoutError(f"{cell.name} has no prBoundary")
    size = boundary.bbox()
    if size.left != 0 or size.bottom != 0:
        raise LayoutError(f"{cell.name} boundary does not start at the origin")
    site = round(tech.SITE_WIDTH / tech.DBU)
    if block:
        outside = region(layout, cell, "Metal1") + region(layout, cell, "Metal2") + region(layout, cell, "Metal3")
        if not (outside - boundary).is_empty():
            raise LayoutError(f"{cell.name} has metal outside its boundary")
    elif size.width() % site or size.height() != round(tech.ROW_HEIGHT / tech.DBU):
        raise LayoutError(f"{cell.name} is {size.width() * tech.DBU} by {size.height() * tech.DBU} um, "
                          f"not whole sites of {tech.SITE_WIDTH} by {tech.ROW_HEIGHT} um")

    pins = {name: [] for name in ports}
    obstructions = []
    for metal, (pin_layer, text_layer) in PIN_LAYERS.items():
        shapes = region(layout, cell, metal)
        pin_shapes = region(layout, cell, pin_layer)
        if not (pin_shapes - shapes).is_empty():
            raise LayoutError(f"{cell.name} has {pin_layer} shapes off {metal}")
        taken = db.Region()
        for text, x, y in labels(layout, cell, text_layer):
            point = db.Box(x - 1, y - 1, x + 1, y + 1)
            if text not in ports:
                # A block may name an inner net for its benches, on metal with no pin shape.
                if block and pin_shapes.interacting(db.Region(point)).is_empty():
                    continue
                raise LayoutError(f"{cell.name} has a label {text} on {metal}, which is no port")
            if pin_shapes.interacting(db.Region(point)).is_empty():
                raise LayoutError(f"label {text} of {cell.name} is not on a {pin_layer} shape")
            # A Metal3 port is a composed cell's trunk, and only its part under the pin shapes is the pin: the rest
            # is an obstruction, so that a long trunk offers the router a short window rather than many access points.
            net = shapes.interacting(db.Region(point))
            if metal == WINDOWED or block:
                net = (net & pin_shapes).interacting(db.Region(point))
            pins[text].append((metal, rectangles(net)))
            taken += net
        if block:
            space = round(SPACES[metal] / tech.DBU)
            rest = (boundary - taken.sized(space)) + (shapes - taken)
        else:
            rest = shapes - taken
        if not rest.is_empty():
            obstructions.append((metal, rectangles(rest.merged())))
    missing = [name for name, shapes in pins.items() if not shapes]
    if missing:
        raise LayoutError(f"{cell.name} has no pin label for {', '.join(missing)}")
    return cell.name, size, pins, obstructions


def number(dbu_value):
    text = f"{dbu_value * tech.DBU:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def format_lef(name, size, pins, obstructions, ports, source, block=False):
    lines = [
        f"# Generated by picsel.layout.lef from {source}. Do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        f"  CLASS {'BLOCK' if block else 'CORE'} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {number(size.width())} BY {number(size.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    if not block:
        lines.append("  SITE CoreSite ;")
    for pin in ports:
        lines += [f"  PIN {pin}", f"    DIRECTION {ports[pin]} ;", f"    USE {SUPPLY_USE.get(pin, 'SIGNAL')} ;"]
        if pin in SUPPLY_USE and not block:
            lines.append("    SHAPE ABUTMENT ;")
        for metal, boxes in pins[pin]:
            lines += ["    PORT", f"      LAYER {metal} ;"]
            lines += [f"        RECT {number(b.left)} {number(b.bottom)} {number(b.right)} {number(b.top)} ;"
                      for b in boxes]
            lines.append("    END")
        lines.append(f"  END {pin}")
    if obstructions:
        lines.append("  OBS")
        for metal, boxes in obstructions:
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      RECT {number(b.left)} {number(b.bottom)} {number(b.right)} {number(b.top)} ;"
                      for b in boxes]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_file(gds_path, output, ports=None, block=None):
    if ports is None or block is None:
        from . import cells
        layout, cell = read(gds_path)
        name = cell.name
        ports = cells.ports(name) if ports is None else ports
        block = (name in cells.GENERATORS and cells.is_block(name)) if block is None else block
    name, size, pins, obstructions = abstract(gds_path, ports, block)
    text = format_lef(name, size, pins, obstructions, ports, Path(gds_path).name, block)
    Path(output).write_text(text)
