"""SG13G2 layers and the layout rules that the Libas generator draws to.

Every value is in um and comes from the SG13G2 Layout Rules; the comment after it names the
rule and its section there. The generator draws to these values and never below them; the kit's
KLayout deck, run by signoff, is the judge.
"""

from __future__ import annotations

# Geometry is on the 5 nm grid (SG13G2 Layout Rules, section 4: the OffGrid checks).
GRID = 0.005

# GDS (layer, datatype) pairs. Pins are datatype 2, net labels datatype 25.
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PRBOUNDARY = (189, 0)

PIN_DATATYPE = 2
LABEL_DATATYPE = 25

# Metal name as used in LEF, and its drawing layer.
METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5}

# Section 5.1, NWell.
NW_WIDTH = 0.62            # NW.a
NW_ENCL_PACTIV = 0.31      # NW.c: NWell enclosure of P+Activ
NW_SPACE_NACTIV = 0.31     # NW.d: NWell space to external N+Activ
NW_ENCL_NTAP = 0.24        # NW.e: NWell enclosure of an NWell tie
NW_SPACE_PTAP = 0.24       # NW.f: NWell space to a substrate tie

# Section 5.5, Activ.
ACT_WIDTH = 0.15           # Act.a
ACT_SPACE = 0.21           # Act.b
ACT_EXT = 0.23             # Act.c: drain/source extension beyond the gate
ACT_AREA = 0.122           # Act.d, um2

# Section 5.8, GatPoly.
POLY_WIDTH = 0.13          # Gat.a
POLY_SPACE = 0.18          # Gat.b
POLY_ENDCAP = 0.18         # Gat.c: extension over Activ
POLY_SPACE_ACTIV = 0.07    # Gat.d
POLY_AREA = 0.09           # Gat.e, um2

# Section 5.10, pSD.
PSD_WIDTH = 0.31           # pSD.a
PSD_ENCL_PACTIV_NW = 0.18  # pSD.c: enclosure of P+Activ in NWell
PSD_ENCL_PTAP = 0.03       # pSD.c1: enclosure of P+Activ in PWell
PSD_SPACE_NACTIV = 0.18    # pSD.d: space to N+Activ in PWell
PSD_SPACE_NACTIV_NW = 0.03 # pSD.d1: space to N+Activ in NWell
PSD_SPACE = 0.31           # pSD.b: pSD space
PSD_ENCL_PGATE = 0.30      # pSD.i: enclosure of a PFET gate
PSD_SPACE_NGATE = 0.30     # pSD.j: space to an NFET gate
PSD_AREA = 0.25            # pSD.k, um2

# Section 5.14, Cont.
CONT_SIZE = 0.16           # Cnt.a
CONT_SPACE = 0.18          # Cnt.b
CONT_ENCL_ACTIV = 0.07     # Cnt.c
CONT_ENCL_POLY = 0.07      # Cnt.d
CONT_POLY_SPACE_ACTIV = 0.14  # Cnt.e: Cont on GatPoly to Activ
CONT_SPACE_GATE = 0.11     # Cnt.f: Cont on Activ to GatPoly
CONT_PSD_SPACE = 0.09      # Cnt.g1 and Cnt.g2

# Section 5.16, Metal1.
M1_WIDTH = 0.16            # M1.a
M1_SPACE = 0.18            # M1.b
M1_SPACE_WIDE = 0.22       # M1.e: beside a line over 0.3 um wide, parallel run over 1 um
M1_ENDCAP_CONT = 0.05      # M1.c1
M1_AREA = 0.09             # M1.d, um2

# Section 5.17, Metal2 to Metal5.
MX_WIDTH = 0.20            # M2.a .. M5.a
MX_SPACE = 0.21            # M2.b .. M5.b
MX_SPACE_WIDE = 0.24       # M2.e .. M5.e
MX_ENDCAP_VIA = 0.05       # M2.c1 .. M5.c1
MX_AREA = 0.144            # M2.d .. M5.d, um2

# Sections 5.19 and 5.20, Via1 to Via4.
VIA_SIZE = 0.19            # V1.a .. V4.a
VIA_SPACE = 0.22           # V1.b .. V4.b
VIA_ENCL = 0.01            # V1.c (Metal1); Vn.c below is 0.005, the larger is used for all
VIA_ENDCAP = 0.05          # V1.c1 .. V4.c1

# Section 5.21, TopVia1 and section 6.11, MIM.
TOPVIA1_SIZE = 0.42        # TV1.a
TOPVIA1_SPACE = 0.42       # TV1.b
MIM_ENCL_TOPVIA1 = 0.36    # MIM.d
M5_ENCL_MIM = 0.60         # MIM.c
TM1_ENCL_TOPVIA1 = 0.42    # TV1.d
TM1_WIDTH = 1.64           # TM1.a
MIM_MIN_SIDE = 1.14        # MIM.a

# Section 7.2, latch-up: every N+Activ in PWell within 20 um of a substrate tie (LU.b), every P+Activ
# in NWell within 20 um of an NWell tie (LU.a).
LU_TIE_REACH = 20.0

# Device limits of the kit's sg13_lv models (the models' wmin; section 5.8 for L).
MOS_MIN_W = 0.15
MOS_MIN_L = 0.13


def snap(value: float) -> float:
    """The value on the 5 nm grid."""
    return round(round(value / GRID) * GRID, 4)


def on_grid(value: float) -> bool:
    return abs(value / GRID - round(value / GRID)) < 1e-6
