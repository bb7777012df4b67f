from . import tech
from .frame import row_cell
from .latp import (ACT_EXTENSION, BAND_GB, BAND_GBB, BOTTOM_CHANNEL, LEVEL_HIGH, LEVEL_LOW, N_CLOCK, N_LOOP, N_NAND,
                   NB_VDD_CONTACT, P_BOTTOM, P_CLOCK_TOP, P_FEEDBACK_TOP, P_NAND_TOP, P_PASS_TOP, Y_C8_CONTACT)

PORTS = {"GCLK": "OUTPUT", "CLK": "INPUT", "GATE": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}

SITES = 14
SHIFT = -0.55             # one site left of the latch's columns, and GATE and CLK on Metal2 tracks

# COLUMNS (x of contact or gate centres before the shift)
# The latch loop keeps picsel_latp_1's columns. CLK is the poly that joins the
# top band and the bottom channel, and the bottom channel runs on under the
# forward inverter to the NAND's clock gate, so CLK needs no metal inside.
X = {
    "supply1": 0.93, "c2": 1.185, "clkb": 1.44,
    "D": 1.97, "c3": 2.225, "qint": 2.48, "c4": 2.735, "c5": 3.045, "supply2": 3.30,
    "c7": 3.695, "qb": 3.95,
    "supply3": 4.46, "cE": 4.715, "nclk": 4.97, "cK": 5.225, "nb": 5.48,
    "supply4": 5.99, "c8": 6.245, "GCLK": 6.50,
}
ISLANDS = {"clock": (0.78, 1.59), "loop": (1.82, 4.10), "nand": (4.31, 5.63), "out": (5.84, 6.65)}
E_BAND = (1.55, 1.68)
CLK_PIN = (0.12, 1.30, 1.74)     # left edge, bottom and top of the CLK pin


def draw(sites=SITES):
    cell = row_cell("picsel_icg_1", sites)
    x = {name: round(value + SHIFT, 3) for name, value in X.items()}
    islands = {name: (round(a + SHIFT, 3), round(b + SHIFT, 3)) for name, (a, b) in ISLANDS.items()}
    half_cnt = tech.CNT / 2
    half_poly = tech.POLY_W / 2
    endcap = tech.POLY_ENDCAP

    # DIFFUSION
    left, right = islands["clock"]
    cell.rect("Activ", left, N_CLOCK[0], right, N_CLOCK[1])
    cell.rect("Activ", left, P_BOTTOM, right, P_CLOCK_TOP)
    left, right = islands["loop"]
    cell.rect("Activ", left, N_LOOP[0], right, N_LOOP[1])
    pass_edge = x["c3"] + tech.POLY_W / 2 + ACT_EXTENSION
    cell.rect("Activ", left, P_BOTTOM, pass_edge, P_NAND_TOP)
    cell.rect("Activ", pass_edge, P_BOTTOM, x["supply2"], P_FEEDBACK_TOP)
    cell.rect("Activ", x["supply2"], P_BOTTOM, right, P_NAND_TOP)
    left, right = islands["nand"]
    cell.rect("Activ", left, N_LOOP[0], right, N_LOOP[1])
    cell.rect("Activ", left, P_BOTTOM, right, P_NAND_TOP)
    left, right = islands["out"]
    cell.rect("Activ", left, N_NAND[0], right, N_NAND[1])
    cell.rect("Activ", left, P_BOTTOM, right, P_PASS_TOP)

    # CONTACTS
    ranges = {
        "supply1": (N_CLOCK, (P_BOTTOM, P_CLOCK_TOP)),
        "clkb": (N_CLOCK, (P_BOTTOM, P_CLOCK_TOP)),
        "D": (N_LOOP, (P_BOTTOM, P_NAND_TOP)),
        "qint": (N_LOOP, (P_BOTTOM, P_FEEDBACK_TOP)),
        "supply2": (N_LOOP, (P_BOTTOM, P_FEEDBACK_TOP)),
        "qb": (N_LOOP, (P_BOTTOM, P_NAND_TOP)),
        "supply3": (N_LOOP, (P_BOTTOM, P_NAND_TOP)),
        "nclk": (None, (P_BOTTOM, P_NAND_TOP)),
        "nb": (N_LOOP, NB_VDD_CONTACT),
        "supply4": (N_NAND, (P_BOTTOM, P_PASS_TOP)),
        "GCLK": (N_NAND, (P_BOTTOM, P_PASS_TOP)),
    }
    low, high = cell.diffusion_contacts(x, ranges)

    # GATES
    def gate(name, y1, y2):
        cell.gate(x[name], y1, y2)

    gate("c2", BOTTOM_CHANNEL[0], P_CLOCK_TOP + endcap)
    gate("c3", N_LOOP[0] - endcap, BAND_GBB[1])
    gate("c3", BAND_GB[0], P_NAND_TOP + endcap)
    gate("c4", BOTTOM_CHANNEL[0], N_LOOP[1] + endcap)
    gate("c4", BAND_GBB[0], P_FEEDBACK_TOP + endcap)
    gate("c5", N_LOOP[0] - endcap, P_FEEDBACK_TOP + endcap)
    gate("c7", N_LOOP[0] - endcap, P_NAND_TOP + endcap)
    gate("cE", N_LOOP[0] - endcap, P_NAND_TOP + endcap)
    gate("cK", BOTTOM_CHANNEL[0], P_NAND_TOP + endcap)
    gate("c8", N_NAND[0] - endcap, P_PASS_TOP + endcap)

    # CLOCK AND ENABLE IN POLY
    cell.poly(x["c2"] - half_poly, BOTTOM_CHANNEL[0], x["cK"] + half_poly, BOTTOM_CHANNEL[1])
    cell.poly(x["c2"] - half_poly, BAND_GB[0], x["c3"] + half_poly, BAND_GB[1])
    clkb_contact = (x["c2"] + 0.395, 1.48)
    clkb_pad = (clkb_contact[0] - 0.15, 1.33, clkb_contact[0] + 0.15, BAND_GBB[1])
    cell.poly_contact(*clkb_contact, pad=clkb_pad)
    cell.poly(clkb_pad[2], BAND_GBB[0], x["c4"] + half_poly, BAND_GBB[1])
    cell.poly(x["c7"] - half_poly, E_BAND[0], x["cE"] + half_poly, E_BAND[1])

    # POLY CONTACTS
    def pad_contact(name, centre_x, centre_y):
        return cell.gate_contact(x[name], centre_x, centre_y)

    y_low = sum(LEVEL_LOW) / 2
    y_high = sum(LEVEL_HIGH) / 2
    clk_contact = (x["c2"] - 0.085, 1.61)
    pad_contact("c2", *clk_contact)
    pad_contact("c5", x["c5"] + 0.085, y_high)
    pad_contact("c7", x["c7"] - 0.085, y_low)
    pad_contact("c8", x["c8"] - 0.085, Y_C8_CONTACT)

    # SUPPLY STRAPS
    for name in ("supply1", "supply2", "supply3", "supply4"):
        cell.supply_strap(x[name], low[name], high[name])
    cell.supply_strap(x["nb"], None, high["nb"])

    # SIGNAL WIRES
    def strap(name, y1, y2):
        cell.strap(x[name], y1, y2)

    contact_pad = cell.contact_pad

    strap("clkb", low["clkb"][0], high["clkb"][1])
    cell.m1(x["clkb"] - half_cnt, clkb_contact[1] - half_cnt, clkb_contact[0] + half_cnt, clkb_contact[1] + half_cnt)
    contact_pad(*clkb_contact)

    strap("qint", low["qint"][0], high["qint"][1])
    cell.m1(x["qint"] - half_cnt, LEVEL_LOW[0], x["c7"] - 0.005, LEVEL_LOW[1])
    contact_pad(x["c7"] - 0.085, y_low)

    strap("qb", low["qb"][0], high["qb"][1])
    cell.m1(x["c5"] + 0.005, LEVEL_HIGH[0], x["qb"] + half_cnt, LEVEL_HIGH[1])
    contact_pad(x["c5"] + 0.085, y_high)

    strap("nclk", LEVEL_LOW[0], high["nclk"][1])
    strap("nb", low["nb"][0], LEVEL_LOW[1])
    cell.m1(x["nclk"] - half_cnt, LEVEL_LOW[0], x["c8"] - 0.005, LEVEL_LOW[1])
    contact_pad(x["c8"] - 0.085, Y_C8_CONTACT)

    # PINS
    cell.pin("CLK", CLK_PIN[0], CLK_PIN[1], x["c2"] - 0.005, CLK_PIN[2],
             label_at=(x["c2"] - 0.2, 1.45))
    cell.pin("GATE", x["D"] - half_cnt, low["D"][0], x["D"] + half_cnt, high["D"][1])
    cell.pin("GATE", clkb_contact[0] + half_cnt + tech.M1_SPACE, 1.20, x["qint"] - half_cnt - tech.M1_SPACE, 1.90,
             label_at=(x["D"] + 0.08, 1.55))
    cell.pin("GCLK", x["GCLK"] - half_cnt, low["GCLK"][0], x["GCLK"] + half_cnt, high["GCLK"][1])
    cell.pin("GCLK", x["GCLK"] - half_cnt, 1.20, cell.width - 0.12, 2.00, label_at=(x["GCLK"], 1.60))
    cell.pin("GCLK", x["supply4"] + half_cnt + tech.M1_SPACE, 2.15, x["GCLK"] + half_cnt, 2.75)
    return cell
