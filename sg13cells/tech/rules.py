"""SG13G2 design-rule values"""

# Keep values in um, named as in the kit's DRC rule table (M1.b is M1_b); templates convert them with nm().
GRID = 0.005          # manufacturing grid

# NWell (SG13G2 Layout Rules, 5.1)
NW_a = 0.62           # min NWell width
NW_b = 0.62           # min NWell space or notch (same net)
NW_c = 0.31           # min NWell enclosure of P+Activ not inside ThickGateOx
NW_d = 0.31           # min NWell space to external N+Activ not inside ThickGateOx
NW_e = 0.24           # min NWell enclosure of NWell tie
NW_f = 0.24           # min NWell space to substrate tie in P+Activ

# Activ (5.5)
Act_a = 0.15          # min Activ width
Act_b = 0.21          # min Activ space or notch
Act_c = 0.23          # min Activ drain/source extension
Act_d = 0.122         # min Activ area (um2)

# GatPoly (5.8)
Gat_a = 0.13          # min GatPoly width (channel length)
Gat_b = 0.18          # min GatPoly space or notch
Gat_c = 0.18          # min GatPoly extension over Activ (end cap)
Gat_d = 0.07          # min GatPoly space to Activ
Gat_e = 0.09          # min GatPoly area (um2)

# pSD (5.10)
pSD_a = 0.31          # min pSD width
pSD_b = 0.31          # min pSD space or notch
pSD_c = 0.18          # min pSD enclosure of P+Activ in NWell
pSD_c1 = 0.03         # min pSD enclosure of P+Activ in PWell
pSD_d = 0.18          # min pSD space to unrelated N+Activ in PWell
pSD_d1 = 0.03         # min pSD space to N+Activ in NWell
pSD_i = 0.30          # min pSD enclosure of PFET gate not inside ThickGateOx
pSD_j = 0.30          # min pSD space to NFET gate not inside ThickGateOx

# Cont (5.14)
Cnt_a = 0.16          # min and max Cont width
Cnt_b = 0.18          # min Cont space
Cnt_c = 0.07          # min Activ enclosure of Cont
Cnt_d = 0.07          # min GatPoly enclosure of Cont
Cnt_e = 0.14          # min Cont on GatPoly space to Activ
Cnt_f = 0.11          # min Cont on Activ space to GatPoly
Cnt_g1 = 0.09         # min pSD space to Cont on nSD-Activ
Cnt_g2 = 0.09         # min pSD overlap of Cont on pSD-Activ

# Metal1 (5.16)
M1_a = 0.16           # min Metal1 width
M1_b = 0.18           # min Metal1 space or notch
M1_c = 0.0            # min Metal1 enclosure of Cont
M1_c1 = 0.05          # min Metal1 endcap enclosure of Cont
M1_d = 0.09           # min Metal1 area (um2)
M1_e = 0.22           # min space if one line is wider than 0.3 um over a 1 um parallel run

# Metal(n), n = 2..5 (5.17)
Mn_a = 0.20           # min Metal(n) width
Mn_b = 0.21           # min Metal(n) space or notch
Mn_f = 0.6            # min Metal(n) space where a line of 10 um or more runs beside another
Mn_f_cr = 10.0        # parallel run past which Mn.f applies
Mn_c = 0.005          # min Metal(n) enclosure of Via(n-1)
Mn_c1 = 0.05          # min Metal(n) endcap enclosure of Via(n-1); not in the deck's table, stated in its M2.c1 message
Mn_d = 0.144          # min Metal(n) area (um2)

# Via1 (5.19), Via(n) (5.20)
V1_a = 0.19           # min and max Via1 width
V1_b = 0.22           # min Via1 space
V1_b1 = 0.29          # min Via1 space, in one direction, in an array of more than 3 x 3
V1_c = 0.01           # min Metal1 enclosure of Via1
V1_c1 = 0.05          # min Metal1 endcap enclosure of Via1
Vn_a = 0.19           # min and max Via(n) width
Vn_b = 0.22           # min Via(n) space
Vn_b1 = 0.29          # min Via(n) space, in one direction, in an array of more than 3 x 3
Vn_c = 0.005          # min Metal(n) enclosure of Via(n)
Vn_c1 = 0.05          # min Metal(n) endcap enclosure of Via(n)

# TopVia1 (5.21), TopMetal1 (5.22), TopVia2 (5.24), TopMetal2 (5.25)
TV1_a = 0.42          # min and max TopVia1 width
TV1_b = 0.42          # min TopVia1 space
TV1_c = 0.10          # min Metal5 enclosure of TopVia1
TV1_d = 0.42          # min TopMetal1 enclosure of TopVia1
TM1_a = 1.64          # min TopMetal1 width
TM1_b = 1.64          # min TopMetal1 space or notch
TV2_a = 0.90          # min and max TopVia2 width
TV2_b = 1.06          # min TopVia2 space
TV2_c = 0.50          # min TopMetal1 enclosure of TopVia2
TV2_d = 0.50          # min TopMetal2 enclosure of TopVia2
TM2_a = 2.00          # min TopMetal2 width
TM2_b = 2.00          # min TopMetal2 space or notch

# MIM (6.11)
Mim_a = 1.14          # min MIM width
Mim_b = 0.60          # min MIM space
Mim_c = 0.60          # min Metal5 enclosure of MIM
Mim_d = 0.36          # min MIM enclosure of Vmim (the deck's TopVia1 on MIM)
Mim_e = 0.60          # min TopMetal1 space to MIM
Mim_f = 1.30          # min MIM area per device (um2)
Mim_g = 5625.0        # max MIM area per device (um2)

# Space the Vmim cuts as the kit's cmim PCell does, because the deck holds no Vmim space rule.
VMIM_SPACE = 0.84

# Latch-up (7.2)
LU_a = 20.0           # max space from P+Activ in NWell to an NWell tie
LU_b = 20.0           # max space from N+Activ in PWell to a substrate tie

# Device ranges of sg13_lv_nmos and sg13_lv_pmos, not layout rules
MOS_L_MIN = 0.13
MOS_L_MAX = 10.0
MOS_W_MIN = 0.15      # per finger
MOS_W_MAX = 10.0      # per finger


def nm(value_um: float) -> int:
    """A length in um as integer nm, which must lie on the 5 nm manufacturing grid."""
    value_nm = round(value_um * 1000)
    if abs(value_nm - value_um * 1000) > 1e-6 or value_nm % round(GRID * 1000):
        raise ValueError(f"{value_um} um is not on the {GRID} um grid")
    return value_nm


# Read these values from the deck's rule message, because its rule table lacks them.
IN_DECK_MESSAGE = {"Mn_c1": "M2.c1", "V1_b1": "V1.b1", "Vn_b1": "V2.b1"}


def rule_names() -> list[str]:
    """Names of the rule values above that the kit's rule table also holds."""
    return [name for name, value in globals().items()
            if name[:1].isalpha() and "_" in name and name[0] != "_" and not name.startswith(("MOS_", "VMIM_"))
            and isinstance(value, float) and name != "GRID"]
