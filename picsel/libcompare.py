import argparse
import sys
from dataclasses import dataclass

from . import libread

TIMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINTS = ("rise_constraint", "fall_constraint")
ENERGIES = ("rise_power", "fall_power")
SCALARS = ("capacitance", "rise_capacitance", "fall_capacitance", "cell_leakage_power")
SHARE = 0.005  # of the entry, for every table and figure
TIME = 0.0005  # ns, or this for delays and slews
CONSTRAINT = 0.001  # ns, for setup, hold, recovery, removal and pulse width


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    place: str  # the groups down to the table or attribute
    kind: str  # table or attribute name
    index: int


def label(group):
    parts = [group.kind, group.name]
    for attribute in ("related_pin", "timing_type", "when"):
        if group.get(attribute):
            parts.append(f"{attribute}={group.get(attribute)}")
    return " ".join(part for part in parts if part)


def figures(path, cell):
    """{Entry: value} of every table entry and figure of one cell in a Liberty file."""
    library = libread.read(path)
    group = library.find("cell", cell)
    if group is None:
        raise CompareError(f"{path} has no cell {cell}")
    found = {}

    def add(entry, value):
        if entry in found:
            raise CompareError(f"{path}: {entry.place} holds two {entry.kind} of one name")
        found[entry] = value

    def walk(group, trail):
        for name in SCALARS:
            if name in group.attributes:
                add(Entry(trail, name, 0), number(group.get(name), path, group))
        if group.kind == "leakage_power":
            add(Entry(trail, "leakage_power", 0), number(group.get("value"), path, group))
        for child in group.groups:
            place = f"{trail} / {label(child)}"
            if child.kind in TIMES + CONSTRAINTS + ENERGIES:
                _, _, rows = libread.table(child, library)
                for index, value in enumerate(value for row in rows for value in row):
                    add(Entry(trail, child.kind, index), value)
            else:
                walk(child, place)
    walk(group, cell)
    return found


def number(value, path, group):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise CompareError(f"{path}: {label(group)} gives {value!r}, not a number") from None


def allowed(entry, before):
    """The largest difference that an entry may show against its value before."""
    if entry.kind in CONSTRAINTS:
        return CONSTRAINT
    if entry.kind in TIMES:
        return max(SHARE * abs(before), TIME)
    return SHARE * abs(before)


def differences(before_path, after_path, cell, kinds=None):
    """[(entry, before, after)] of every entry of the chosen kinds that differs by more than allowed(); the two files
    must hold the same entries."""
    before, after = figures(before_path, cell), figures(after_path, cell)
    if set(before) != set(after):
        missing = sorted(set(before) ^ set(after), key=str)[:3]
        raise CompareError(f"{before_path} and {after_path} differ in their entries of {cell}: "
                           + "; ".join(f"{entry.place} {entry.kind}" for entry in missing))
    found = []
    for entry, value in before.items():
        if kinds and entry.kind not in kinds:
            continue
        if abs(after[entry] - value) > allowed(entry, value) * (1 + 1e-9):
            found.append((entry, value, after[entry]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m picsel.libcompare",
                                     description="list the entries of a cell that differ between two Liberty files")
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        found = differences(args.before, args.after, args.cell)
    except (CompareError, libread.LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for entry, before, after in found:
        print(f"{entry.place} {entry.kind}[{entry.index}]: {before:g} -> {after:g}")
    print(f"{len(found)} entries beyond their bounds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
