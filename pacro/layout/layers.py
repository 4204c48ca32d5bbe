"""SG13G2 layers (GDS number, datatype) and the design rules our primitives draw to."""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
MIM = (36, 0)
PWELL_BLOCK = (46, 21)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
DIGISUB = (60, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
METAL5_TEXT = (67, 25)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)
VMIM = (129, 0)
TOPMETAL2 = (134, 0)
RECOG_DIODE = (99, 31)

PIN_LAYERS = {
    "Metal1": (METAL1, METAL1_PIN, METAL1_TEXT),
    "Metal2": (METAL2, METAL2_PIN, METAL2_TEXT),
    "Metal3": (METAL3, METAL3_PIN, METAL3_TEXT),
    "Metal4": (METAL4, METAL4_PIN, METAL4_TEXT),
    "Metal5": (METAL5, METAL5_PIN, METAL5_TEXT),
    "TopMetal1": (TOPMETAL1, TOPMETAL1_PIN, TOPMETAL1_TEXT),
}

# database unit in um
DBU = 0.001

# rules from the SG13G2 layout rules (values in um, areas in um2)
RULES = {
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.c": 0.23,
    "Gat.a": 0.13,
    "Gat.b": 0.18,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.b1": 0.20,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "Cnt.g2": 0.09,
    "pSD.c": 0.18,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.d1": 0.03,
    "pSD.i": 0.30,
    "pSD.j": 0.30,
    "NW.a": 0.62,
    "NW.c": 0.31,
    "NW.d": 0.31,
    "NW.e": 0.24,
    "NW.f": 0.24,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "M1.e": 0.22,
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M2.e": 0.24,
    "Mn.f": 0.60,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c1": 0.05,
    "Vn.a": 0.19,
    "Vn.b": 0.22,
    "Vn.c1": 0.05,
    "Vn.b1": 0.29,
    "Mn.d": 0.144,
    "TV1.a": 0.42,
    "TV1.b": 0.42,
    "TV1.c": 0.10,
    "TV1.d": 0.42,
    "TM1.a": 1.64,
    "TM1.b": 1.64,
    "TM2.bR": 5.0,
    "MIM.a": 1.14,
    "MIM.b": 0.60,
    "MIM.c": 0.60,
    "MIM.d": 0.36,
    "MIM.e": 0.60,
    "MIM.f": 1.30,
    "MIM.g": 5625.0,
    "LU.b": 20.0,
}

# least width and length of the kit's dantenna and dpantenna (their PCells' minW and minL), and the
# overlap of their Recog.diode marker on the Activ (dov)
DIODE_MIN = 0.48
DIODE_MARKER = 0.02

# widest finger we draw, because the PSP model scales current wrongly above it
MAX_FINGER_WIDTH = 10.0
