from . import latp, mux2i
from .draw import LayoutError

GENERATORS = {
    "picsel_mux2i_1": mux2i,
    "picsel_latp_1": latp,
}


def generator(name):
    try:
        return GENERATORS[name]
    except KeyError:
        raise LayoutError(f"no generator for cell {name}") from None


def draw(name):
    return generator(name).draw()


def ports(name):
    return generator(name).PORTS
