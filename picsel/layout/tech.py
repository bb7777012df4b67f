DBU = 0.001
GRID = 0.005

# LAYERS (GDS number, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "prBoundary": (189, 4),
}

# ROW
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
RAIL_HALF = 0.22          # Metal1 rail, centred on the cell edge
TAP_HALF = 0.15           # Activ tap strip under each rail
TAP_SD_HALF = 0.18        # pSD around the substrate tap
SD_OVERHANG = 0.07        # pSD past the cell's sides
NWELL_BOTTOM = 1.75
NWELL_OVERHANG_SIDE = 0.24
NWELL_OVERHANG_TOP = 0.39
PSD_BOTTOM = 1.76         # pSD over the PMOS half
PSD_TOP = 3.60            # stops 0.03 short of the n-well tap (pSD.d1)
TAP_CONTACT_OFFSET = 0.16  # first tap contact from a site's left edge

# RULES (um)
ACT_SPACE = 0.21          # Act.b
CNT = 0.16                # Cnt.a
CNT_SPACE = 0.18          # Cnt.b
CNT_ACT_ENC = 0.07        # Cnt.c
CNT_POLY_ENC = 0.07       # Cnt.d
CNT_POLY_ACT = 0.14       # Cnt.e
CNT_GATE = 0.11           # Cnt.f
POLY_W = 0.13             # Gat.a
POLY_SPACE = 0.18         # Gat.b
POLY_ENDCAP = 0.18        # Gat.c
POLY_ACT = 0.07           # Gat.d
M1_W = 0.16               # M1.a
M1_SPACE = 0.18           # M1.b
M1_ENDCAP = 0.05          # M1.c1
V1 = 0.19                 # V1.a
V1_M1_ENC = 0.01          # V1.c
V1_M1_ENDCAP = 0.05       # V1.c1
VIA_ENC = 0.005           # Vn.c and Mn.c
VIA_ENDCAP = 0.05         # Vn.c1 and Mn.c1
V2 = 0.19                 # Vn.a
MN_W = 0.20               # Mn.a
MN_SPACE = 0.21           # Mn.b
MN_AREA = 0.144           # Mn.d
