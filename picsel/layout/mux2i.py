from . import tech
from .frame import row_cell

PORTS = {"Y": "OUTPUT", "A0": "INPUT", "A1": "INPUT", "S": "INPUT",
         "VDD": "INOUT", "VSS": "INOUT"}

# ROWS
N_BOTTOM, N_TOP = 0.48, 1.12
SEL_N_TOP = 0.90
P_BOTTOM, P_TOP = 2.06, 3.04
SEL_P_TOP = 2.70
N_CONTACTS = (0.55, 1.05)
SEL_N_CONTACTS = (0.55, 0.83)
P_CONTACTS = (2.13, 2.85)
SEL_P_CONTACTS = (2.13, 2.63)

# COLUMNS (x of contact or gate centres)
X_SUPPLY_SEL = 0.38
X_S = 0.635
X_SB = 0.89
X_A1 = 1.42
X_B = 1.675
X_MID = 1.93
X_A = 2.185
X_A0 = 2.44
X_Y = 2.95
X_C = 3.205
X_SUPPLY_OUT = 3.46

# POLY ROUTES
BAND_S = (1.19, 1.32)
BAND_SB = (1.50, 1.63)
SB_CONTACT = (1.03, 1.65)
S_CONTACT = (0.55, 1.55)
C_CONTACT = (3.07, 3.26)
TOP_CHANNEL = (3.43, 3.56)
MID_CHANNEL = (3.18, 3.34)


def draw(sites=8):
    cell = row_cell("picsel_mux2i_1", sites)
    half_cnt = tech.CNT / 2
    half_poly = tech.POLY_W / 2
    endcap = tech.POLY_ENDCAP

    # DIFFUSION
    for x1, x2, n_top, p_top in ((0.23, 1.04, SEL_N_TOP, SEL_P_TOP),
                                 (1.27, 2.59, N_TOP, P_TOP),
                                 (2.80, 3.61, N_TOP, P_TOP)):
        cell.rect("Activ", x1, N_BOTTOM, x2, n_top)
        cell.rect("Activ", x1, P_BOTTOM, x2, p_top)

    # CONTACTS
    contacts = {}
    for x in (X_SUPPLY_SEL, X_SB):
        contacts[x] = cell.contact_column(x, *SEL_N_CONTACTS) + cell.contact_column(x, *SEL_P_CONTACTS)
    for x in (X_A1, X_MID, X_A0, X_Y, X_SUPPLY_OUT):
        contacts[x] = cell.contact_column(x, *N_CONTACTS) + cell.contact_column(x, *P_CONTACTS)
    low = {x: cell.strap_span(boxes, below=1.5) for x, boxes in contacts.items()}
    high = {x: cell.strap_span(boxes, above=1.5) for x, boxes in contacts.items()}

    # GATES
    bottom = N_BOTTOM - endcap
    cell.gate(X_S, bottom, TOP_CHANNEL[1])
    cell.gate(X_B, bottom, BAND_S[1])
    cell.gate(X_B, BAND_SB[0], P_TOP + endcap)
    cell.gate(X_A, bottom, BAND_SB[1])
    cell.gate(X_A, BAND_SB[1] + tech.POLY_SPACE, TOP_CHANNEL[1])
    cell.gate(X_C, bottom, C_CONTACT[1] + half_cnt + tech.CNT_POLY_ENC)

    # SELECT ROUTING IN POLY
    cell.poly(X_S - half_poly, BAND_S[0], X_B + half_poly, BAND_S[1])
    cell.poly(X_S - half_poly, TOP_CHANNEL[0], X_A + half_poly, TOP_CHANNEL[1])
    sb_pad = (SB_CONTACT[0] - 0.15, SB_CONTACT[1] - 0.15, SB_CONTACT[0] + 0.15, SB_CONTACT[1] + 0.15)
    cell.poly_contact(*SB_CONTACT, pad=sb_pad)
    cell.poly(sb_pad[2], BAND_SB[0], X_A + half_poly, BAND_SB[1])
    cell.poly_contact(*S_CONTACT, pad=(S_CONTACT[0] - 0.15, S_CONTACT[1] - 0.15,
                                       X_S + half_poly, S_CONTACT[1] + 0.15))
    cell.poly_contact(*C_CONTACT, pad=(C_CONTACT[0] - 0.15, C_CONTACT[1] - 0.15,
                                       X_C + half_poly, C_CONTACT[1] + 0.15))

    # SUPPLY STRAPS
    rail = tech.RAIL_HALF
    top = tech.ROW_HEIGHT
    for x in (X_SUPPLY_SEL, X_SUPPLY_OUT):
        cell.m1(x - half_cnt, -rail, x + half_cnt, low[x][1])
        cell.m1(x - half_cnt, high[x][0], x + half_cnt, top + rail)

    # SIGNAL WIRES
    cell.m1(X_SB - half_cnt, low[X_SB][0], X_SB + half_cnt, high[X_SB][1])
    cell.m1(X_SB - half_cnt, SB_CONTACT[1] - half_cnt, SB_CONTACT[0] + half_cnt, SB_CONTACT[1] + half_cnt)
    cell.m1(SB_CONTACT[0] - half_cnt, SB_CONTACT[1] - half_cnt - tech.M1_ENDCAP,
            SB_CONTACT[0] + half_cnt, SB_CONTACT[1] + half_cnt + tech.M1_ENDCAP)
    cell.m1(X_MID - half_cnt, low[X_MID][0], X_MID + half_cnt, MID_CHANNEL[1])
    cell.m1(X_MID - half_cnt, MID_CHANNEL[0], C_CONTACT[0] + half_cnt + tech.M1_ENDCAP, MID_CHANNEL[1])

    # PINS
    cell.pin("S", 0.12, 1.36, S_CONTACT[0] + half_cnt, 1.74, label_at=(0.30, 1.55))
    for net, x, wide in (("A1", X_A1, (SB_CONTACT[0] + half_cnt + tech.M1_SPACE, 1.67)),
                         ("A0", X_A0, (2.19, X_A0 + half_cnt)),
                         ("Y", X_Y, (2.70, 3.20))):
        cell.pin(net, x - half_cnt, low[x][0], x + half_cnt, high[x][1])
        cell.pin(net, wide[0], 1.26, wide[1], 1.91, label_at=((wide[0] + wide[1]) / 2, 1.585))
    return cell
