from . import tech
from .frame import row_cell

PORTS = {"X": "OUTPUT", "X_N": "OUTPUT", "A0": "INPUT", "A0_N": "INPUT", "A1": "INPUT", "A1_N": "INPUT",
         "S": "INPUT", "S_N": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}

SITES = 11                # the gap between the pass strips gives S a Metal2 track of its own

# ROWS
N_ROW = (0.48, 1.12)
P_ROW = (2.06, 3.04)
KEEPER_ROW = (2.77, 3.07)     # restoring pair, below the top poly channel

# COLUMNS (x of contact centres)
N_COLUMNS = {"A0": 0.35, "mid": 0.86, "A1": 1.37, "A1_N": 2.36, "mid_b": 2.87, "A0_N": 3.38,
             "X": 3.89, "supply": 4.40, "X_N": 4.91}
P_COLUMNS = ("X", "supply", "X_N")
KEEPER_COLUMNS = {"mid": 0.86, "supply": 1.42, "mid_b": 1.93}
ISLANDS = {"true": (0.20, 1.52), "complement": (2.21, 3.53), "output": (3.74, 5.06), "keeper": (0.71, 2.08)}

# GATES (x of gate centres, by the net they drive or the strip they pass)
GATES = {"S_N_true": 0.605, "S_true": 1.115, "S_complement": 2.615, "S_N_complement": 3.125,
         "X": 4.145, "X_N": 4.655, "keeper_mid": 1.115, "keeper_mid_b": 1.675}

# POLY ROUTES
S_BAND = (1.19, 1.32)
S_N_BAND = (1.50, 1.63)
TOP_CHANNEL = (3.43, 3.56)
S_CONTACT = (1.92, 1.00)              # in the gap between the pass strips
S_N_CONTACT = (3.125, 2.95)
MID_B_CONTACT = (3.52, 1.42)          # left of X, on a band under it to the X gate
KEEPER_MID_CONTACT = (1.22, 2.42)     # gate on mid_b, from the mid_b wire
KEEPER_MID_B_CONTACT = (1.675, 2.00)  # gate on mid, from the mid wire

# METAL1 LEVELS
MID_WIRE = (1.92, 2.08)
MID_B_HIGH = (2.34, 2.50)
MID_B_LOW = (1.34, 1.50)
PIN_TOP = 1.69                        # A1 and S stop below the mid wire
UPPER_PADS = 1.28                     # A1 and A1_N widen above the wide part of S


def draw(sites=SITES):
    cell = row_cell("picsel_cplmux2_1", sites)
    half_cnt = tech.CNT / 2
    half_poly = tech.POLY_W / 2
    endcap = tech.POLY_ENDCAP
    inside = tech.CNT_ACT_ENC
    x = N_COLUMNS

    # DIFFUSION
    for name, row in (("true", N_ROW), ("complement", N_ROW), ("output", N_ROW), ("output", P_ROW),
                      ("keeper", KEEPER_ROW)):
        left, right = ISLANDS[name]
        cell.rect("Activ", left, row[0], right, row[1])

    # CONTACTS
    def column(column_x, row):
        return cell.strap_span(cell.contact_column(column_x, row[0] + inside, row[1] - inside))

    low = {name: column(column_x, N_ROW) for name, column_x in x.items()}
    high = {name: column(x[name], P_ROW) for name in P_COLUMNS}
    keeper = {name: column(column_x, KEEPER_ROW) for name, column_x in KEEPER_COLUMNS.items()}

    # GATES
    bottom = N_ROW[0] - endcap
    cell.gate(GATES["S_N_true"], bottom, S_N_BAND[1])
    cell.gate(GATES["S_true"], bottom, S_BAND[1])
    cell.gate(GATES["S_complement"], bottom, S_BAND[1])
    cell.gate(GATES["S_N_complement"], bottom, S_N_CONTACT[1])
    cell.gate(GATES["X"], bottom, P_ROW[1] + endcap)
    cell.gate(GATES["X_N"], bottom, TOP_CHANNEL[1])
    cell.gate(GATES["keeper_mid"], KEEPER_MID_CONTACT[1], KEEPER_ROW[1] + endcap)
    cell.gate(GATES["keeper_mid_b"], KEEPER_MID_B_CONTACT[1], TOP_CHANNEL[1])

    # SELECT ROUTING IN POLY
    cell.poly(GATES["S_true"] - half_poly, S_BAND[0], GATES["S_complement"] + half_poly, S_BAND[1])
    cell.poly(GATES["S_N_true"] - half_poly, S_N_BAND[0], GATES["S_N_complement"] + half_poly, S_N_BAND[1])
    s_x, s_y = S_CONTACT
    cell.poly_contact(s_x, s_y, pad=(s_x - 0.15, s_y - 0.15, s_x + 0.15, S_BAND[1]))
    cell.gate_contact(GATES["S_N_complement"], *S_N_CONTACT)

    # MID AND MID_B IN POLY
    # mid crosses to the X_N gate in the top channel, over the output PMOS, and mid_b reaches the X gate on a
    # band under the X strap. Neither net can cross the other in Metal1, so each crossing is in poly.
    cell.poly(GATES["keeper_mid_b"] - half_poly, TOP_CHANNEL[0], GATES["X_N"] + half_poly, TOP_CHANNEL[1])
    band_x, band_y = MID_B_CONTACT
    cell.poly_contact(band_x, band_y)
    cell.poly(band_x + 0.15, band_y - 0.15, GATES["X"], band_y - 0.02)
    cell.gate_contact(GATES["keeper_mid"], *KEEPER_MID_CONTACT)
    cell.gate_contact(GATES["keeper_mid_b"], *KEEPER_MID_B_CONTACT)

    # SUPPLY STRAPS
    rail = tech.RAIL_HALF
    top = tech.ROW_HEIGHT
    cell.strap(x["supply"], -rail, low["supply"][1])
    cell.strap(x["supply"], high["supply"][0], top + rail)
    cell.strap(KEEPER_COLUMNS["supply"], keeper["supply"][0], top + rail)

    # MID
    contact_x, contact_y = KEEPER_MID_B_CONTACT
    cell.strap(x["mid"], low["mid"][0], keeper["mid"][1])
    cell.m1(x["mid"] - half_cnt, MID_WIRE[0], contact_x + half_cnt, MID_WIRE[1])
    cell.contact_pad(contact_x, contact_y)

    # MID_B
    contact_x, contact_y = KEEPER_MID_CONTACT
    cell.strap(x["mid_b"], low["mid_b"][0], MID_B_HIGH[1])
    cell.strap(KEEPER_COLUMNS["mid_b"], MID_B_HIGH[0], keeper["mid_b"][1])
    cell.m1(contact_x - half_cnt, MID_B_HIGH[0], x["mid_b"] + half_cnt, MID_B_HIGH[1])
    cell.contact_pad(contact_x, contact_y)
    cell.m1(x["mid_b"] - half_cnt, MID_B_LOW[0], band_x + half_cnt, MID_B_LOW[1])
    cell.contact_pad(band_x, band_y)

    # PINS
    # A pad wider than 0.3 um that runs beside a strap for more than 1 um keeps M1.e's 0.22 um from it. S takes
    # the width between the A1 and A1_N straps up to UPPER_PADS, and A1 and A1_N widen above it.
    def column_pin(net, y2):
        cell.pin(net, x[net] - half_cnt, low[net][0], x[net] + half_cnt, y2)

    column_pin("A0", low["A0"][1])
    cell.pin("A0", 0.20, low["A0"][0], 0.60, 1.40, label_at=(x["A0"], 0.95))
    column_pin("A1", UPPER_PADS)
    cell.pin("A1", 1.16, UPPER_PADS, 1.56, PIN_TOP, label_at=(x["A1"], 1.50))
    column_pin("A1_N", UPPER_PADS)
    cell.pin("A1_N", 2.28, UPPER_PADS, 2.61, 2.10, label_at=(x["A1_N"], 1.70))
    column_pin("A0_N", low["A0_N"][1])
    cell.pin("A0_N", 3.15, low["A0_N"][0], 3.60, low["A0_N"][1], label_at=(x["A0_N"], 0.80))
    cell.pin("S", 1.63, 0.40, 2.06, low["A1"][1], label_at=(s_x, 0.70))
    cell.pin("S", 1.74, low["A1"][1], 2.06, PIN_TOP)
    cell.pin("S_N", 2.66, 2.72, 3.50, 3.30, label_at=(S_N_CONTACT[0], 3.15))
    for net in ("X", "X_N"):
        cell.pin(net, x[net] - half_cnt, low[net][0], x[net] + half_cnt, high[net][1])
    cell.pin("X", 3.68, high["X"][0], x["X"] + half_cnt, high["X"][1], label_at=(3.825, 2.55))
    cell.pin("X", 3.15, 1.73, x["X"] + half_cnt, high["X"][0])
    cell.pin("X_N", 4.215, 1.30, x["X_N"] + half_cnt, 1.90, label_at=(4.60, 1.60))
    return cell
