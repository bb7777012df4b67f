from . import tech
from .frame import row_cell

PORTS = {"Q": "OUTPUT", "D": "INPUT", "GATE": "INPUT", "RESET_B": "INPUT",
         "VDD": "INOUT", "VSS": "INOUT"}

SITES = 12
SHIFT = -0.07             # lands GATE, D and RESET_B on Metal2 tracks
CLOCK_COLUMNS = ("gb", "c1", "supply1", "c2", "gbb")

# ROWS
N_CLOCK = (0.48, 0.90)
N_LOOP = (0.71, 1.19)     # transmission gate and feedback, above the bottom poly channel
N_NAND = (0.55, 1.19)
P_BOTTOM = 2.06
P_CLOCK_TOP = 2.70
P_PASS_TOP = 3.06
P_FEEDBACK_TOP = 2.48
P_NAND_TOP = 2.70

# COLUMNS (x of contact or gate centres before the shift)
X = {
    "gb": 0.42, "c1": 0.675, "supply1": 0.93, "c2": 1.185, "gbb": 1.44,
    "D": 1.97, "c3": 2.225, "qint": 2.48, "c4": 2.735, "c5": 3.045, "supply2": 3.30,
    "c7": 3.695, "pb": 3.95, "c6": 4.205, "nb": 4.46,
    "supply3": 4.97, "c8": 5.225, "Q": 5.48,
}
ISLANDS = {"clock": (0.27, 1.59), "loop": (1.82, 4.61), "out": (4.82, 5.63)}

# MIDDLE ZONE
BOTTOM_CHANNEL = (0.22, 0.35)
BAND_GBB = (1.55, 1.68)
BAND_GB = (1.86, 1.99)
LEVEL_LOW = (1.35, 1.51)
ACT_EXTENSION = 0.23      # Act.c past the pass gate where the diffusion narrows
NB_VDD_CONTACT = (2.40, 2.70)   # one contact, so RESET_B can pass under it
Y_C8_CONTACT = 1.55
LEVEL_HIGH = (1.74, 1.90)

# NEGATIVE LATCH
# The transmission gate and the feedback take the clock phases the other way
# round, so the second clock inverter's output can no longer be the poly that
# joins the top band and the bottom channel. That poly moves to its own column
# between the clock inverters and the loop, contacted twice from gbb, and the
# loop moves one site to the right to make room.
NEGATIVE_SITES = 13
LOOP_OFFSET = 0.48
X_JOIN = 1.85
Y_JOIN_LOW = 1.20
Y_JOIN_HIGH = 2.01


def draw(sites=SITES, name="picsel_latp_1", negative=False):
    cell = row_cell(name, sites)
    offset = LOOP_OFFSET if negative else 0.0
    x = {key: round(value + SHIFT + (0 if key in CLOCK_COLUMNS else offset), 3) for key, value in X.items()}
    islands = {key: (round(a + SHIFT + (0 if key == "clock" else offset), 3),
                     round(b + SHIFT + (0 if key == "clock" else offset), 3)) for key, (a, b) in ISLANDS.items()}
    join = round(X_JOIN + SHIFT, 3)
    half_cnt = tech.CNT / 2
    half_poly = tech.POLY_W / 2
    endcap = tech.POLY_ENDCAP
    enc = tech.CNT_POLY_ENC

    # DIFFUSION
    left, right = islands["clock"]
    cell.rect("Activ", left, N_CLOCK[0], right, N_CLOCK[1])
    cell.rect("Activ", left, P_BOTTOM, right, P_CLOCK_TOP)
    left, right = islands["loop"]
    cell.rect("Activ", left, N_LOOP[0], x["supply2"], N_LOOP[1])
    cell.rect("Activ", x["supply2"], N_NAND[0], right, N_NAND[1])
    pass_edge = x["c3"] + tech.POLY_W / 2 + ACT_EXTENSION
    cell.rect("Activ", left, P_BOTTOM, pass_edge, P_PASS_TOP)
    cell.rect("Activ", pass_edge, P_BOTTOM, x["supply2"], P_FEEDBACK_TOP)
    cell.rect("Activ", x["supply2"], P_BOTTOM, right, P_NAND_TOP)
    left, right = islands["out"]
    cell.rect("Activ", left, N_NAND[0], right, N_NAND[1])
    cell.rect("Activ", left, P_BOTTOM, right, P_PASS_TOP)

    # CONTACTS
    ranges = {
        "gb": (N_CLOCK, (P_BOTTOM, P_CLOCK_TOP)),
        "supply1": (N_CLOCK, (P_BOTTOM, P_CLOCK_TOP)),
        "gbb": (N_CLOCK, (P_BOTTOM, P_CLOCK_TOP)),
        "D": (N_LOOP, (P_BOTTOM, P_PASS_TOP)),
        "qint": (N_LOOP, (P_BOTTOM, P_FEEDBACK_TOP)),
        "supply2": (N_LOOP, (P_BOTTOM, P_FEEDBACK_TOP)),
        "pb": (None, (P_BOTTOM, P_NAND_TOP)),
        "nb": (N_NAND, NB_VDD_CONTACT),
        "supply3": (N_NAND, (P_BOTTOM, P_PASS_TOP)),
        "Q": (N_NAND, (P_BOTTOM, P_PASS_TOP)),
    }
    low, high = cell.diffusion_contacts(x, ranges)

    # GATES
    def gate(name, y1, y2):
        cell.gate(x[name], y1, y2)

    clock_top = P_CLOCK_TOP + endcap
    gate("c1", N_CLOCK[0] - endcap, clock_top)
    gate("c2", N_CLOCK[0] - endcap if negative else BOTTOM_CHANNEL[0], clock_top)
    gate("c3", N_LOOP[0] - endcap, BAND_GBB[1])
    gate("c3", BAND_GB[0], P_PASS_TOP + endcap)
    gate("c4", BOTTOM_CHANNEL[0], N_LOOP[1] + endcap)
    gate("c4", BAND_GBB[0], P_FEEDBACK_TOP + endcap)
    gate("c5", N_LOOP[0] - endcap, P_FEEDBACK_TOP + endcap)
    gate("c7", N_NAND[0] - endcap, P_NAND_TOP + endcap)
    gate("c6", N_NAND[0] - endcap, P_NAND_TOP + endcap)
    gate("c8", N_NAND[0] - endcap, P_PASS_TOP + endcap)

    # CLOCK ROUTING IN POLY
    if negative:
        outer = join
        half_pad = half_cnt + enc
        cell.gate(join, BOTTOM_CHANNEL[0], Y_JOIN_LOW)
        cell.poly_contact(join, Y_JOIN_LOW)
        cell.poly_contact(join, Y_JOIN_HIGH)
        cell.poly(join + half_pad, BAND_GB[0], x["c3"] + half_poly, BAND_GB[1])
        cell.poly(x["c2"], BAND_GBB[0], x["c4"] + half_poly, BAND_GBB[1])
    else:
        outer = x["c2"]
        cell.poly(x["c2"] - half_poly, BAND_GB[0], x["c3"] + half_poly, BAND_GB[1])
        gbb_contact = (x["c2"] + 0.395, 1.48)
        gbb_pad = (gbb_contact[0] - 0.15, 1.33, gbb_contact[0] + 0.15, BAND_GBB[1])
        cell.poly_contact(*gbb_contact, pad=gbb_pad)
        cell.poly(gbb_pad[2], BAND_GBB[0], x["c4"] + half_poly, BAND_GBB[1])
    cell.poly(outer - half_poly, BOTTOM_CHANNEL[0], x["c4"] + half_poly, BOTTOM_CHANNEL[1])

    # POLY CONTACTS
    def pad_contact(name, centre_x, centre_y):
        return cell.gate_contact(x[name], centre_x, centre_y)

    y_low = sum(LEVEL_LOW) / 2
    y_high = sum(LEVEL_HIGH) / 2
    pad_contact("c1", x["c1"] + 0.085, 1.13)
    pad_contact("c2", x["c2"] - 0.085, 1.61)
    pad_contact("c5", x["c5"] + 0.085, y_high)
    pad_contact("c7", x["c7"] - 0.085, y_low)
    pad_contact("c6", x["c6"] + 0.085, y_high)
    pad_contact("c8", x["c8"] - 0.085, Y_C8_CONTACT)

    # SUPPLY STRAPS
    for name in ("supply1", "supply2", "supply3"):
        cell.supply_strap(x[name], low[name], high[name])
    cell.supply_strap(x["nb"], None, high["nb"])

    # SIGNAL WIRES
    def strap(name, y1, y2):
        cell.strap(x[name], y1, y2)

    contact_pad = cell.contact_pad

    strap("gb", low["gb"][0], high["gb"][1])
    cell.m1(x["gb"] - half_cnt, 1.53, x["c2"] - 0.005, 1.69)
    contact_pad(x["c2"] - 0.085, 1.61)

    strap("gbb", low["gbb"][0], high["gbb"][1])
    if negative:
        for level in (Y_JOIN_LOW, Y_JOIN_HIGH):
            cell.m1(x["gbb"] - half_cnt, level - half_cnt, join + half_cnt + tech.M1_ENDCAP, level + half_cnt)
        d_left = join + half_cnt + tech.M1_ENDCAP + tech.M1_SPACE
    else:
        cell.m1(x["gbb"] - half_cnt, gbb_contact[1] - half_cnt, gbb_contact[0] + half_cnt, gbb_contact[1] + half_cnt)
        contact_pad(*gbb_contact)
        d_left = gbb_contact[0] + half_cnt + tech.M1_SPACE

    strap("qint", low["qint"][0], high["qint"][1])
    cell.m1(x["qint"] - half_cnt, LEVEL_LOW[0], x["c7"] - 0.005, LEVEL_LOW[1])
    contact_pad(x["c7"] - 0.085, y_low)

    strap("pb", LEVEL_LOW[0], high["pb"][1])
    strap("nb", low["nb"][0], LEVEL_LOW[1])
    cell.m1(x["pb"] - half_cnt, LEVEL_LOW[0], x["c8"] - 0.005, LEVEL_LOW[1])
    contact_pad(x["c8"] - 0.085, Y_C8_CONTACT)
    cell.m1(x["c5"] + 0.005, LEVEL_HIGH[0], x["pb"] + half_cnt, LEVEL_HIGH[1])
    contact_pad(x["c5"] + 0.085, y_high)

    # PINS
    cell.pin("GATE_N" if negative else "GATE", x["c1"] + 0.005, 1.00, x["gbb"] - half_cnt - tech.M1_SPACE, 1.29, label_at=(x["c1"] + 0.25, 1.145))
    cell.pin("D", x["D"] - half_cnt, low["D"][0], x["D"] + half_cnt, high["D"][1])
    cell.pin("D", d_left, 1.20, x["qint"] - half_cnt - tech.M1_SPACE, 1.90,
             label_at=(x["D"] + 0.08, 1.55))
    cell.pin("RESET_B", x["c6"] + 0.005, LEVEL_HIGH[0] - tech.M1_ENDCAP,
             x["supply3"] - half_cnt - tech.M1_SPACE, LEVEL_HIGH[1] + tech.M1_ENDCAP, label_at=(x["nb"], y_high))
    cell.pin("Q", x["Q"] - half_cnt, low["Q"][0], x["Q"] + half_cnt, high["Q"][1])
    cell.pin("Q", x["Q"] - half_cnt, 1.20, cell.width - 0.12, 2.00, label_at=(x["Q"], 1.60))
    cell.pin("Q", x["supply3"] + half_cnt + tech.M1_SPACE, 2.15, x["Q"] + half_cnt, 2.75)
    return cell
