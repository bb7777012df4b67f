from . import gates, latn, latp
from .compose import Row, wire

PORTS = {"Y": "OUTPUT", "CLK0": "INPUT", "CLK1": "INPUT", "S": "INPUT", "RESET_B": "INPUT",
         "VDD": "INOUT", "VSS": "INOUT"}

# PLACEMENT
# Each path's latches sit at its own end, path 1 mirrored, and each enable NOR3
# sits beside the other path's settling latch, so that only the two enables
# and RESET_B cross the middle of the row.
ORDER = [
    ("master0", "latp", False), ("slave0", "latn", False), ("settle0", "latp", False), ("gate0", "nand2", False),
    ("enable1", "nor3", False), ("select_b", "inv", False), ("output", "nand2", False), ("enable0", "nor3", True),
    ("gate1", "nand2", True), ("settle1", "latp", True), ("slave1", "latn", True), ("master1", "latp", True),
]

# NETS
NETS = {
    "CLK0": [("master0", "GATE"), ("slave0", "GATE_N"), ("settle0", "GATE"), ("gate0", "B")],
    "CLK1": [("master1", "GATE"), ("slave1", "GATE_N"), ("settle1", "GATE"), ("gate1", "B")],
    "RESET_B": [(name, "RESET_B") for name in ("master0", "slave0", "settle0", "master1", "slave1", "settle1")],
    "S": [("enable0", "A"), ("select_b", "A")],
    "S_B": [("select_b", "Y"), ("enable1", "A")],
    "E0": [("enable0", "Y"), ("master0", "D")],
    "E1": [("enable1", "Y"), ("master1", "D")],
    "M0": [("master0", "Q"), ("slave0", "D")],
    "M1": [("master1", "Q"), ("slave1", "D")],
    "Q0": [("slave0", "Q"), ("settle0", "D"), ("gate0", "A"), ("enable1", "B")],
    "Q1": [("slave1", "Q"), ("settle1", "D"), ("gate1", "A"), ("enable0", "B")],
    "Q0S": [("settle0", "Q"), ("enable1", "C")],
    "Q1S": [("settle1", "Q"), ("enable0", "C")],
    "G0_B": [("gate0", "Y"), ("output", "A")],
    "G1_B": [("gate1", "Y"), ("output", "B")],
    "Y": [("output", "Y")],
}

LEAVES = {"latp": latp.draw, "latn": latn.draw, "nor3": gates.nor3, "nand2": gates.nand2, "inv": gates.inv}


def row(name="picsel_clksw_1"):
    drawings = {}
    parts = []
    for instance, kind, mirrored in ORDER:
        if kind not in drawings:
            drawings[kind] = LEAVES[kind]()
        parts.append((instance, drawings[kind], mirrored))
    return Row(name, parts)


def draw():
    composed = row()
    wire(composed, NETS, [port for port in PORTS if port not in ("VDD", "VSS")])
    return composed.drawing
