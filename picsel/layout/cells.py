from . import bank, clksw, cplmux2, decap, icg, latn, latp, mux2i
from .draw import LayoutError

GENERATORS = {
    "picsel_mux2i_1": mux2i,
    "picsel_latp_1": latp,
    "picsel_latn_1": latn,
    "picsel_icg_1": icg,
    "picsel_clksw_1": clksw,
    "picsel_cplmux2_1": cplmux2,
    "picsel_decap_4": decap,
    "picsel_bank4": bank,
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


def is_block(name):
    return getattr(generator(name), "BLOCK", False)
