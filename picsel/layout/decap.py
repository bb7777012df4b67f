from . import tech
from .draw import snap
from .frame import row_cell

PORTS = {"VDD": "INOUT", "VSS": "INOUT"}

# DEVICES
# The PMOS fills the height that NW.c and pSD.i leave it. The NMOS leaks about six times more gate current per area,
# so it is kept narrow, and its bottom edge keeps pSD.j from the substrate tap's pSD. On the decap bench, widths of
# 0.30 to 0.42 um were tried, and 0.36 um leaves about 11% on both ratios against sg13g2_decap_4 at both corners.
NMOS_WIDTH = 0.36
N_ROW = (0.48, snap(0.48 + NMOS_WIDTH))
P_ROW = (2.06, 3.30)
ACTIV_X = (0.12, 1.80)
GATE_X = (0.46, 1.46)     # L = 1 um for both

# COLUMNS (x of contact centres)
X_LEFT = 0.27             # VSS on the NMOS, B on the PMOS
X_RIGHT = 1.65            # A on the NMOS, VDD on the PMOS

# GATE CONTACTS
# Each sits on its gate's poly between the two rows, Cnt.e from the Activ. The B contact is raised clear of the
# VSS strap under the same column.
B_CONTACT = (0.70, 1.20)
A_CONTACT = (1.22, snap(P_ROW[0] - tech.CNT_POLY_ACT - tech.CNT / 2))


def draw(sites=4):
    cell = row_cell("picsel_decap_4", sites)
    half = tech.CNT / 2
    inside = tech.CNT_ACT_ENC
    rail = tech.RAIL_HALF
    top = tech.ROW_HEIGHT

    # DIFFUSION
    for row in (N_ROW, P_ROW):
        cell.rect("Activ", ACTIV_X[0], row[0], ACTIV_X[1], row[1])

    # GATES
    n_gate_top = B_CONTACT[1] + half + tech.CNT_POLY_ENC
    p_gate_bottom = A_CONTACT[1] - half - tech.CNT_POLY_ENC
    cell.poly(GATE_X[0], N_ROW[0] - tech.POLY_ENDCAP, GATE_X[1], n_gate_top)
    cell.poly(GATE_X[0], p_gate_bottom, GATE_X[1], P_ROW[1] + tech.POLY_ENDCAP)
    cell.cont(*B_CONTACT)
    cell.cont(*A_CONTACT)

    # DIFFUSION CONTACTS
    spans = {}
    for name, x, row in (("vss", X_LEFT, N_ROW), ("a", X_RIGHT, N_ROW), ("b", X_LEFT, P_ROW), ("vdd", X_RIGHT, P_ROW)):
        spans[name] = cell.strap_span(cell.contact_column(x, row[0] + inside, row[1] - inside))

    # SUPPLY STRAPS
    cell.strap(X_LEFT, -rail, spans["vss"][1])
    cell.strap(X_RIGHT, spans["vdd"][0], top + rail)

    # A: NMOS DRAIN TO PMOS GATE
    cell.strap(X_RIGHT, spans["a"][0], A_CONTACT[1] + half)
    cell.m1(A_CONTACT[0] - half - tech.M1_ENDCAP, A_CONTACT[1] - half, X_RIGHT + half, A_CONTACT[1] + half)

    # B: PMOS DRAIN TO NMOS GATE
    cell.strap(X_LEFT, B_CONTACT[1] - half, spans["b"][1])
    cell.m1(X_LEFT - half, B_CONTACT[1] - half, B_CONTACT[0] + half + tech.M1_ENDCAP, B_CONTACT[1] + half)
    return cell
