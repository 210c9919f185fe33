from ..drawing import NM_PER_UM, contact_row, nm, snap

LAYERS = {
    "activ": {"drawing": (1, 0)},
    "gatpoly": {"drawing": (5, 0)},
    "cont": {"drawing": (6, 0)},
    "psd": {"drawing": (14, 0)},
    "nwell": {"drawing": (31, 0)},
    "thickgateox": {"drawing": (44, 0)},
    "diode": {"drawing": (99, 31)},
    "metal1": {"drawing": (8, 0), "pin": (8, 2), "label": (8, 25)},
    "via1": {"drawing": (19, 0)},
    "metal2": {"drawing": (10, 0), "pin": (10, 2), "label": (10, 25)},
    "via2": {"drawing": (29, 0)},
    "metal3": {"drawing": (30, 0), "pin": (30, 2), "label": (30, 25)},
    "via3": {"drawing": (49, 0)},
    "metal4": {"drawing": (50, 0), "pin": (50, 2), "label": (50, 25)},
    "via4": {"drawing": (66, 0)},
    "metal5": {"drawing": (67, 0), "pin": (67, 2), "label": (67, 25)},
    "mim": {"drawing": (36, 0)},
    "vmim": {"drawing": (129, 0)},
    "topvia1": {"drawing": (125, 0)},
    "topmetal1": {"drawing": (126, 0), "pin": (126, 2), "label": (126, 25)},
}

NWELL = LAYERS["nwell"]["drawing"]

# ACTIVE AND GATE
ACTIV_SPACE = 210
POLY_ENDCAP = 180
POLY_ACTIV_SPACE = 70
# Gat.b1 between the gates of two unrelated 3.3 V devices
GATE_SPACE = 250

# CONTACTS
CONT = 160
CONT_SPACE = 180
# Cnt.b1 applies to arrays of more than four rows and columns.
CONT_ARRAY_SPACE = 200
ACTIV_CONT_ENCLOSURE = 70
POLY_CONT_ENCLOSURE = 70
POLY_CONT_TO_ACTIV = 140
ACTIV_CONT_TO_POLY = 110
MET1_CONT_ENDCAP = 50

# METALS AND VIAS
MET1_WIDTH = 210
MET1_SPACE = 180
MET1_AREA = 90_000
VIA = 190
VIA_SPACE = 220
# Side and endcap enclosures of a via by the metal below and above it
MET1_VIA1_ENCLOSURE = (10, 50)
METN_VIA_ENCLOSURE = (5, 50)
METN_SPACE = 210
# Mn.e for a line wider than 0.39 um beside a run longer than 1 um
METN_WIDE_SPACE = 240
METN_AREA = 144_000

# THICK GATE OXIDE
TGO_ACTIV_SPACE = 270
TGO_ACTIV_ENCLOSURE = 270
TGO_GATE_ENCLOSURE = 340

# P+ TAPS
PSD_TAP_ENCLOSURE = 100

# THICK-OXIDE PMOS AND N-TAPS
# pSD.i1 and pSD.j1, the pSD enclosure of a 3.3 V PFET gate and its space to a 3.3 V NFET gate
PSD_PGATE_ENCLOSURE = 400
PSD_NGATE_SPACE = 400
PSD_NTAP_SPACE = 30
# NW.c1, NW.e1 and NW.d1 for diffusions inside ThickGateOx
NWELL_PDIFF_ENCLOSURE = 620
NWELL_NTAP_ENCLOSURE = 620
NWELL_NDIFF_SPACE = 620

# MIM CAPACITOR AND TOP METAL
MIM_SPACE = 600
MET5_MIM_ENCLOSURE = 600
TOPVIA1 = 420
MET5_TOPVIA1_ENCLOSURE = 100
TOPMETAL1_TOPVIA1_ENCLOSURE = 420
TOPMETAL1_WIDTH = 1640
TOPMETAL1_SPACE = 1640
# The kit's decks set no rule on Vmim. Its cuts are 0.42 um on a 1.26 um pitch, as in the kit's own
# cap_cmim drawing. Magic grows each cut by 0.36 um into its contact region, which it counts as MIM, so
# the cuts stay that far inside the MIM. They stay 0.1 um inside TopMetal1.
VMIM = 420
VMIM_PITCH = 1260
MIM_VMIM_ENCLOSURE = 360
TOPMETAL1_VMIM_ENCLOSURE = 100

# ROUTING
TRACK_PITCH = 460
MET2_WIDTH = 210

# MEMORY CAPACITOR SLOT
# Two columns of five plates on one GND Metal5 plate. Each top plate reaches its TopMetal1 pad over a
# Metal5 island in a hole of the plate, in the channel between the columns, and the pads of a row face
# each other across the channel. The Metal5 plate ends at the cell edge, so every MIM keeps the full
# Metal5 enclosure inside its own cell.
SLOT_PITCH = 25000
SLOT_ROWS = 5
ISLAND = TOPVIA1 + 2 * MET5_TOPVIA1_ENCLOSURE
ISLAND_GAP = METN_SPACE
# From the channel-side edge of a plate to the channel-side edge of its pad
PAD_REACH = MET5_MIM_ENCLOSURE + ISLAND_GAP + MET5_TOPVIA1_ENCLOSURE + TOPVIA1 + TOPMETAL1_TOPVIA1_ENCLOSURE


def cap_slot(pitch=SLOT_PITCH, rows=SLOT_ROWS):
    """Largest plate, W by L in nm, that two columns of rows plates allow in a cell of the pitch."""
    usable = pitch - 2 * MET5_MIM_ENCLOSURE
    width = (usable - TOPMETAL1_SPACE) // 2 - PAD_REACH
    length = (usable - (rows - 1) * MIM_SPACE) // rows
    return 10 * (width // 10), 10 * (length // 10)


CAP_SLOT = cap_slot()
CAP_SLOT_UM = (CAP_SLOT[0] / NM_PER_UM, CAP_SLOT[1] / NM_PER_UM)
