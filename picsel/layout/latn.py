from . import latp

PORTS = {"Q": "OUTPUT", "D": "INPUT", "GATE_N": "INPUT", "RESET_B": "INPUT",
         "VDD": "INOUT", "VSS": "INOUT"}


def draw():
    return latp.draw(latp.NEGATIVE_SITES, name="picsel_latn_1", negative=True)
