import re
import tomllib
from pathlib import Path

from .draw import LayoutError

SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.MULTILINE)


def lef_size(path, macro=None):
    """Width and height of a macro's SIZE statement (the only macro, or the one named)."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no LEF file {path}")
    text = path.read_text()
    if macro is not None:
        block = re.search(rf"^MACRO\s+{re.escape(macro)}\s*$(.*?)^END\s+{re.escape(macro)}\s*$",
                          text, re.MULTILINE | re.DOTALL)
        if not block:
            raise LayoutError(f"{path} has no macro {macro}")
        text = block.group(1)
    sizes = SIZE.findall(text)
    if len(sizes) != 1:
        raise LayoutError(f"{path} has {len(sizes)} SIZE statements where one was expected")
    width, height = (float(value) for value in sizes[0])
    return width, height


def spec_bound(limits_path, row):
    with open(limits_path, "rb") as handle:
        limits = tomllib.load(handle)
    for spec in limits.get("spec", []):
        if spec.get("name") == row:
            if "max" not in spec:
                raise LayoutError(f"spec row {row} has no max")
            return spec["figure"], spec["max"]
    raise LayoutError(f"no spec row {row} in {limits_path}")


def check_area(lef_path, limits_path, row):
    """Boundary area of a cell from its LEF against the max of a spec row; returns (area, bound)."""
    figure, bound = spec_bound(limits_path, row)
    cell = figure.split(".")[0]
    width, height = lef_size(lef_path, cell)
    area = round(width * height, 6)
    if area > bound:
        raise LayoutError(f"{cell} is {area} um2, over the {bound} um2 of spec row {row}")
    return area, bound
