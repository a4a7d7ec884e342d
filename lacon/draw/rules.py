"""SKY130 layout rules used by the generators, in um, named after the SkyWater periphery rules."""

GRID = 0.005

# POLY
POLY_1A_WIDTH = 0.15
POLY_2_SPACING = 0.21
POLY_4_DIFF_SPACING = 0.075
POLY_7_DIFF_EXTENSION = 0.25
POLY_8_ENDCAP = 0.13

# DIFF AND TAP
DIFFTAP_1_WIDTH = 0.15
DIFFTAP_3_SPACING = 0.27
DIFFTAP_8_NWELL_ENCLOSURE = 0.18
DIFFTAP_9_NWELL_SPACING = 0.34

# LICON
LICON_1_SIZE = 0.17
LICON_2_SPACING = 0.17
LICON_5A_DIFF_ENCLOSURE = 0.04
LICON_5C_DIFF_ENCLOSURE_ONE_DIR = 0.06
LICON_7_TAP_ENCLOSURE_ONE_DIR = 0.12
LICON_8_POLY_ENCLOSURE = 0.05
LICON_8A_POLY_ENCLOSURE_ONE_DIR = 0.08
LICON_9_POLY_CONTACT_PSDM_SPACING = 0.11
LICON_11_GATE_SPACING = 0.055
LICON_14_POLY_CONTACT_DIFF_SPACING = 0.19

# IMPLANT
PSDM_5A_DIFF_ENCLOSURE = 0.125

# LI
LI_1_WIDTH = 0.17
LI_3_SPACING = 0.17
LI_5_LICON_ENCLOSURE_ONE_DIR = 0.08
LI_6_AREA = 0.0561

# MCON AND MET1
CT_1_SIZE = 0.17
CT_2_SPACING = 0.19
M1_1_WIDTH = 0.14
M1_2_SPACING = 0.14
M1_4_MCON_ENCLOSURE = 0.03
M1_5_MCON_ENCLOSURE_ONE_DIR = 0.06
M1_6_AREA = 0.083

# VIA AND MET2
VIA_1A_SIZE = 0.15
VIA_2_SPACING = 0.17
VIA_4A_M1_ENCLOSURE = 0.055
VIA_5A_M1_ENCLOSURE_ONE_DIR = 0.085
M2_1_WIDTH = 0.14
M2_2_SPACING = 0.14
M2_4_VIA_ENCLOSURE = 0.055
M2_5_VIA_ENCLOSURE_ONE_DIR = 0.085

# Magic draws via1 as its cut plus the metal enclosure.
MAGIC_VIA1_SIZE = VIA_1A_SIZE + 2 * VIA_4A_M1_ENCLOSURE


def contacted_gate_gap():
    """Least gap between two gates with a diffusion contact between them (licon.11 each side)."""
    return snap(2 * LICON_11_GATE_SPACING + LICON_1_SIZE)


def poly_contact_diff_gap(model):
    """Least gap from a poly contact to the diffusion of the row: licon.14 to n+ diffusion,
    licon.9 to the p+ implant that Magic grows around p+ diffusion (psdm.5a)."""
    if model.startswith("pfet"):
        return snap(LICON_9_POLY_CONTACT_PSDM_SPACING + PSDM_5A_DIFF_ENCLOSURE)
    return LICON_14_POLY_CONTACT_DIFF_SPACING


def snap(value):
    return round(round(value / GRID) * GRID, 6)
