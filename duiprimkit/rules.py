"""SG13G2 layers and the rule values that the primitives use.

Each value carries its rule name from the SG13G2 Layout Rules, or its parameter name from the
SG13G2 Process Specification, section 2.15 (Maximum Current Densities). Lengths are in um.
"""

GRID = 0.005

# GDS layer and datatype, from the layer table of the SG13G2 Layout Rules
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_TEXT = (50, 25)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL5_TEXT = (67, 25)
MIM = (36, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_TEXT = (126, 25)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_TEXT = (134, 25)
POLYRES = (128, 0)
VMIM = (129, 0)

TEXT_OF = {METAL1: METAL1_TEXT, METAL2: METAL2_TEXT, METAL3: METAL3_TEXT, METAL4: METAL4_TEXT,
           METAL5: METAL5_TEXT, TOPMETAL1: TOPMETAL1_TEXT, TOPMETAL2: TOPMETAL2_TEXT}

# Activ
ACT_A = 0.15    # Act.a  min width
ACT_B = 0.21    # Act.b  min space or notch
ACT_C = 0.23    # Act.c  min drain/source extension

# ThickGateOx
TGO_A = 0.27    # TGO.a  extension over Activ
TGO_B = 0.27    # TGO.b  space to Activ outside thick gate
TGO_C = 0.34    # TGO.c  extension over GatPoly over Activ
TGO_F = 0.86    # TGO.f  min width

# GatPoly
GAT_A1 = 0.13   # Gat.a1 min length of a 1.2 V NFET
GAT_A3 = 0.45   # Gat.a3 min length of a 3.3 V NFET
GAT_B = 0.18    # Gat.b  min space or notch
GAT_B1 = 0.25   # Gat.b1 min space between unrelated 3.3 V GatPoly over Activ
GAT_C = 0.18    # Gat.c  min extension over Activ (end cap)
GAT_D = 0.07    # Gat.d  min space to Activ

# pSD
PSD_C1 = 0.03   # pSD.c1 min enclosure of P+Activ in PWell
PSD_D = 0.18    # pSD.d  min space to unrelated N+Activ in PWell
PSD_J = 0.30    # pSD.j  min space to NFET gate outside ThickGateOx
PSD_J1 = 0.40   # pSD.j1 min space to NFET gate inside ThickGateOx

# Cont
CNT_A = 0.16    # Cnt.a  width
CNT_B = 0.18    # Cnt.b  min space
CNT_C = 0.07    # Cnt.c  min Activ enclosure
CNT_D = 0.07    # Cnt.d  min GatPoly enclosure
CNT_E = 0.14    # Cnt.e  min space of Cont on GatPoly to Activ
CNT_F = 0.11    # Cnt.f  min space of Cont on Activ to GatPoly

# Metal1
M1_A = 0.16     # M1.a   min width
M1_B = 0.18     # M1.b   min space
M1_C1 = 0.05    # M1.c1  min endcap enclosure of Cont
M1_D = 0.09     # M1.d   min Metal1 area (um2)
M1_E = 0.22     # M1.e   min space where a line is wider than 0.3 um

# Via1 and Metal(n)
V1_A = 0.19     # V1.a   width
V1_B = 0.22     # V1.b   min space
V1_B1 = 0.29    # V1.b1  min space in an array of more than 3 by 3
V1_C = 0.01     # V1.c   min Metal1 enclosure
V1_C1 = 0.05    # V1.c1  min Metal1 endcap enclosure
MN_A = 0.20     # Mn.a   min Metal(n) width
MN_B = 0.21     # Mn.b   min Metal(n) space
MN_C = 0.005    # Mn.c   min Metal(n) enclosure of Via(n-1)
MN_C1 = 0.05    # Mn.c1  min Metal(n) endcap enclosure of Via(n-1)
MN_E = 0.24     # Mn.e   min space where a line is wide
VN_A = 0.19     # Vn.a   Via(n) width
VN_B = 0.22     # Vn.b   min Via(n) space
VN_B1 = 0.29    # Vn.b1  min space in an array of more than 3 by 3
VN_C = 0.005    # Vn.c   min Metal(n) enclosure of Via(n)
VN_C1 = 0.05    # Vn.c1  min Metal(n) endcap enclosure of Via(n)

# TopVia1 and TopMetal1
TV1_A = 0.42    # TV1.a  width
TV1_B = 0.42    # TV1.b  min space
TV1_C = 0.10    # TV1.c  min Metal5 enclosure
TV1_D = 0.42    # TV1.d  min TopMetal1 enclosure
TM1_A = 1.64    # TM1.a  min width
TM1_B = 1.64    # TM1.b  min space

# TopVia2 and TopMetal2
TV2_A = 0.90    # TV2.a  width
TV2_B = 1.06    # TV2.b  min space
TV2_C = 0.50    # TV2.c  min TopMetal1 enclosure
TV2_D = 0.50    # TV2.d  min TopMetal2 enclosure
TM2_A = 2.00    # TM2.a  min width
TM2_B = 2.00    # TM2.b  min space

# MIM
MIM_A = 1.14    # MIM.a  min width
MIM_B = 0.60    # MIM.b  min space
MIM_C = 0.60    # MIM.c  min Metal5 enclosure
MIM_D = 0.36    # MIM.d  min enclosure of TopVia1
MIM_E = 0.60    # MIM.e  min TopMetal1 space to MIM
MIM_F = 1.30    # MIM.f  min area of one device (um2)
MIM_G = 5625.0  # MIM.g  max area of one device (um2)

# Rppd, SalBlock and EXTBlock
RPPD_A = 0.50   # Rppd.a min GatPoly width
RPPD_B = 0.18   # Rppd.b min pSD enclosure of GatPoly
RPPD_C = 0.20   # Rppd.c min and max SalBlock space to Cont
RPPD_D = 0.18   # Rppd.d min EXTBlock enclosure of GatPoly
RPPD_E = 0.50   # Rppd.e min SalBlock length
SAL_C = 0.20    # Sal.c  min extension over Activ or GatPoly
EXTB_C = 0.31   # EXTB.c min space to pSD

# Latch-up
LU_B = 20.0     # LU.b   max space from N+Activ in PWell to a substrate tie

# Current limits of the SG13G2 Process Specification, section 2.15, for 11 years at 105 C (mA, mA/um)
IMAXM1 = 0.36   # Metal1 line of 0.16 to 0.36 um
JMAXM1 = 1.0    # Metal1 wider than 0.36 um
IMAXMN = 0.6    # Metal2 to Metal5 line of 0.2 to 0.3 um
JMAXMN = 2.0    # Metal2 to Metal5 wider than 0.3 um
JMAXTM1 = 15.0  # TopMetal1
JMAXTM2 = 16.0  # TopMetal2
JMAXTV1 = 1.4   # per TopVia1
JMAXCNT = 0.3   # per Cont
JMAXVIA = 0.4   # per Via1 to Via4
CUT_LIMIT = {"contact": JMAXCNT, "Via1": JMAXVIA, "Via2": JMAXVIA, "Via3": JMAXVIA, "Via4": JMAXVIA}

# Least and greatest sheet resistance of the SG13G2 Process Specification, section 2.13 (ohm/sq)
SHEET_RESISTANCE = {METAL1: (0.085, 0.135), METAL2: (0.073, 0.103), METAL3: (0.073, 0.103),
                    METAL4: (0.073, 0.103), METAL5: (0.073, 0.103)}

# The limits above hold at 105 C and our range reaches 125 C. By Black's equation with n = 2 and an
# activation energy of 0.9 eV, lifetime at 125 C falls by about 4, so we allow half the current.
DERATE_125C = 0.5

# Device kinds of the kit: model name, least gate length, whether the gate is thick oxide
DEVICES = {
    "sg13_lv_nmos": {"lmin": GAT_A1, "thick": False},
    "sg13_hv_nmos": {"lmin": GAT_A3, "thick": True},
}

# Widest finger we draw, our own bound. The kit's models set none, but a wider finger fed from both
# ends adds gate resistance that 2.4 GHz work cannot afford.
FINGER_WMAX = 20.0
FINGER_WMIN = ACT_A


def line_capacity_ma(layer, width):
    """Average current a line may carry at 125 C, from section 2.15 and the derating above."""
    if layer == METAL1:
        limit = IMAXM1 if width <= 0.36 else JMAXM1 * width
    else:
        limit = IMAXMN if width <= 0.3 else JMAXMN * width
    return DERATE_125C * limit


def on_grid(value):
    return abs(round(value / GRID) * GRID - value) < 1e-9
