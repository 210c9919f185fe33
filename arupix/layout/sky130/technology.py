from ..drawing import contact_row, nm, snap

LAYERS = {
    "diff": {"drawing": (65, 20)},
    "tap": {"drawing": (65, 44)},
    "poly": {"drawing": (66, 20)},
    "licon": {"drawing": (66, 44)},
    "npc": {"drawing": (95, 20)},
    "nsdm": {"drawing": (93, 44)},
    "psdm": {"drawing": (94, 20)},
    "hvi": {"drawing": (75, 20)},
    "nwell": {"drawing": (64, 20)},
    "diode": {"drawing": (81, 23)},
    "li": {"drawing": (67, 20), "label": (67, 5), "pin": (67, 16)},
    "mcon": {"drawing": (67, 44)},
    "met1": {"drawing": (68, 20), "label": (68, 5), "pin": (68, 16)},
    "via": {"drawing": (68, 44)},
    "met2": {"drawing": (69, 20), "label": (69, 5), "pin": (69, 16)},
    "via2": {"drawing": (69, 44)},
    "met3": {"drawing": (70, 20), "label": (70, 5), "pin": (70, 16)},
    "via3": {"drawing": (70, 44)},
    "met4": {"drawing": (71, 20), "label": (71, 5), "pin": (71, 16)},
    "capm": {"drawing": (89, 44)},
    "boundary": {"drawing": (235, 4)},
}

NWELL = LAYERS["nwell"]["drawing"]

# CONTACTS AND VIAS
LICON = 170
LICON_SPACE = 170
DIFF_LICON_ENCLOSURE = 60
NPC_LICON_ENCLOSURE = 100
LI_LICON_ENCLOSURE = 80
MCON = 170
MCON_SPACE = 190
MET1_MCON_ENCLOSURE = (30, 60)
VIA1 = 150
VIA1_MET1_ENCLOSURE = (60, 85)
VIA1_MET2_ENCLOSURE = (85, 60)
VIA2 = 200
VIA2_MET2_ENCLOSURE = (85, 45)
VIA2_MET3_ENCLOSURE = 65
VIA3 = 200
VIA3_SPACE = 200
VIA3_MET3_ENCLOSURE = (90, 60)
VIA3_MET4_ENCLOSURE = 65

# THICK-OXIDE NMOS
GATE_LICON_SPACE = 90
POLY_ENDCAP = 130
POLY_LICON_TO_DIFF = 230
# Magic asks 5 nm more from a poly contact to p+ diffusion than to n+ (licon.9 with psdm.5a).
POLY_LICON_TO_PDIFF = 235
POLY_LICON_END = 50
# Poly round a poly contact, across the gate and along it (licon.8a and licon.8)
POLY_LICON_ENCLOSURE = (80, 50)
SDM_DIFF_ENCLOSURE = 125
HVI_DIFF_ENCLOSURE = 180

# THICK-OXIDE PMOS AND TAPS
TAP_HALF = 205
NWELL_PDIFF_ENCLOSURE = 330
NWELL_NTAP_ENCLOSURE = 330
# Magic asks 0.34 um from n+ diffusion to any n-well, and the kit's rules 0.43 um from an HV n-well.
NWELL_NDIFF_SPACE = 430
MV_DIFF_TAP_SPACE = 270
MV_NDIFF_PTAP_SPACE = 370

# MIM CAPACITOR
CAPM_MET3_ENCLOSURE = 140
CAPM_VIA3_ENCLOSURE = 140
# Met3 that is not a bottom plate stays this far from any capm (Magic capm.11).
CAPM_FOREIGN_MET3_SPACE = 1340

# ROUTING
# Wires are as wide as a via pad, so that a wire between two pads leaves no notch.
MET1_WIDTH = 270
MET2_WIDTH = 270
MET3_WIDTH = 300
TRACK_PITCH = 460
