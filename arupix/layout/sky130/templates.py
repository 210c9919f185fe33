import math

from ..drawing import DrawnTemplate, Geometry, pad, rectangle, square
from . import technology as tech


# VIAS
def draw_via1(params=None):
    geometry = Geometry()
    geometry.add("cut", square("via", 0, 0, tech.VIA1))
    geometry.add("bottom", pad("met1", 0, 0, tech.VIA1_MET1_ENCLOSURE, tech.VIA1))
    geometry.add("top", pad("met2", 0, 0, tech.VIA1_MET2_ENCLOSURE, tech.VIA1))
    geometry.fit_bbox()
    return geometry


def draw_via2(params=None):
    geometry = Geometry()
    geometry.add("cut", square("via2", 0, 0, tech.VIA2))
    geometry.add("bottom", pad("met2", 0, 0, tech.VIA2_MET2_ENCLOSURE, tech.VIA2))
    geometry.add("top", pad("met3", 0, 0, tech.VIA2_MET3_ENCLOSURE, tech.VIA2))
    geometry.fit_bbox()
    return geometry


NODE_DROP_HALF_WIDTH = 250
NODE_DROP_VIA3_OFFSET = 550


def draw_node_drop(params=None):
    """Met2 up to met4 through a met3 island, for a plate that must reach the lower metals."""
    geometry = Geometry()
    geometry.add("via2", square("via2", 0, 0, tech.VIA2))
    geometry.add("met2", pad("met2", 0, 0, tech.VIA2_MET2_ENCLOSURE, tech.VIA2))
    half = NODE_DROP_HALF_WIDTH
    top = NODE_DROP_VIA3_OFFSET + tech.VIA3 // 2 + tech.VIA3_MET3_ENCLOSURE[0] + 60
    geometry.add_pin("island", rectangle("met3", -half, -half, half, top))
    geometry.add("via3", square("via3", 0, NODE_DROP_VIA3_OFFSET, tech.VIA3))
    geometry.add_pin("top", pad("met4", 0, NODE_DROP_VIA3_OFFSET, tech.VIA3_MET4_ENCLOSURE, tech.VIA3))
    geometry.fit_bbox()
    return geometry


# THICK-OXIDE NMOS
def nmos_tracks(params):
    """Source-to-drain and source-to-gate distances of a unit, in routing tracks."""
    length = params["l"]
    drain = math.ceil((length + 2 * (tech.LICON // 2 + tech.GATE_LICON_SPACE)) / tech.TRACK_PITCH)
    return drain, drain // 2


def nmos_pin_rows(params):
    """Track rows (relative to the gate row) where the source and drain strips take a via."""
    top = -(params.get("licon_to_diff", tech.POLY_LICON_TO_DIFF) + tech.LICON // 2)
    bottom = top - params["w"]
    rows = [row for row in range(-1, -40, -1) if bottom <= row * tech.TRACK_PITCH <= top]
    return rows or [round((top + bottom) / 2 / tech.TRACK_PITCH)]


def draw_nmos(params):
    """One nfet_g5v0d10v5 finger. Origin: source track, gate row; the gate pad sits above the diffusion."""
    width, length = params["w"], params["l"]
    pitch = tech.TRACK_PITCH
    drain_track, gate_track = nmos_tracks(params)
    x_drain = drain_track * pitch
    x_gate_pad = gate_track * pitch
    x_centre = x_drain // 2
    half_licon = tech.LICON // 2
    geometry = Geometry()

    # diffusion and gate
    diff_top = -(params.get("licon_to_diff", tech.POLY_LICON_TO_DIFF) + half_licon)
    diff_bottom = diff_top - width
    diff_left = -half_licon - tech.DIFF_LICON_ENCLOSURE
    diff_right = x_drain + half_licon + tech.DIFF_LICON_ENCLOSURE
    geometry.add("diff", rectangle("diff", diff_left, diff_bottom, diff_right, diff_top))
    poly_top = half_licon + tech.POLY_LICON_END
    geometry.add("poly", rectangle("poly", x_centre - length // 2, diff_bottom - tech.POLY_ENDCAP,
                               x_centre + length // 2, poly_top))
    # A unit of an odd track count has its gate contact off the gate's centre, and a short gate then leaves the
    # contact without its poly enclosure. Such a gate gets a head round the contact.
    head = pad("poly", x_gate_pad, 0, tech.POLY_LICON_ENCLOSURE, tech.LICON)
    (head_left, _), (head_right, _) = head.xy
    if head_left < x_centre - length // 2 or head_right > x_centre + length // 2:
        geometry.add("gate_head", head)

    # implants
    sdm = tech.SDM_DIFF_ENCLOSURE
    geometry.add("nsdm", rectangle("nsdm", diff_left - sdm, diff_bottom - sdm, diff_right + sdm, diff_top + sdm))
    hvi = tech.HVI_DIFF_ENCLOSURE
    geometry.add("hvi", rectangle("hvi", diff_left - hvi, diff_bottom - hvi, diff_right + hvi, poly_top + hvi))

    # gate contact
    geometry.add("gate_licon", square("licon", x_gate_pad, 0, tech.LICON))
    npc = tech.NPC_LICON_ENCLOSURE
    geometry.add("gate_npc", pad("npc", x_gate_pad, 0, npc, tech.LICON))
    geometry.add("gate_li", pad("li", x_gate_pad, 0, tech.LI_LICON_ENCLOSURE, tech.LICON))
    geometry.add("gate_mcon", square("mcon", x_gate_pad, 0, tech.MCON))
    geometry.add_pin("G", pad("met1", x_gate_pad, 0, tech.VIA1_MET1_ENCLOSURE, tech.VIA1))

    # source and drain columns
    rows = tech.contact_row(diff_bottom, diff_top, tech.LICON, tech.LICON_SPACE, tech.DIFF_LICON_ENCLOSURE)
    pin_rows = nmos_pin_rows(params)
    for terminal, x in (("S", 0), ("D", x_drain)):
        for index, y in enumerate(rows):
            geometry.add(f"{terminal}_licon{index}", rectangle("licon", x - half_licon, y, x + half_licon, y + tech.LICON))
        li_bottom = rows[0] - tech.LI_LICON_ENCLOSURE
        li_top = rows[-1] + tech.LICON + tech.LI_LICON_ENCLOSURE
        geometry.add(f"{terminal}_li", rectangle("li", x - half_licon - 10, li_bottom, x + half_licon + 10, li_top))
        mcons = rows[::2]
        for index, y in enumerate(mcons):
            geometry.add(f"{terminal}_mcon{index}", rectangle("mcon", x - half_licon, y, x + half_licon, y + tech.MCON))
        strip_bottom = min(mcons[0] - tech.MET1_MCON_ENCLOSURE[1], pin_rows[-1] * pitch - 160)
        strip_top = max(mcons[-1] + tech.MCON + tech.MET1_MCON_ENCLOSURE[1], pin_rows[0] * pitch + 160)
        half_strip = tech.VIA1 // 2 + tech.VIA1_MET1_ENCLOSURE[0]
        geometry.add_pin(terminal, rectangle("met1", x - half_strip, strip_bottom, x + half_strip, strip_top))

    geometry.fit_bbox(layers={"nsdm", "poly", "npc", "met1", "li"})
    return geometry


# THICK-OXIDE PMOS
def pmos_params(params):
    """The NMOS finger's parameters with the gate contact further from the diffusion, as p+ needs."""
    return {"licon_to_diff": tech.POLY_LICON_TO_PDIFF} | params


def pmos_pin_rows(params):
    return nmos_pin_rows(pmos_params(params))


def pmos_tap_row(params):
    """Highest track row, relative to the gate row, where the well's n-tap clears the p+ diffusion."""
    diff_bottom = -(tech.POLY_LICON_TO_PDIFF + tech.LICON // 2) - params["w"]
    return math.floor((diff_bottom - tech.MV_DIFF_TAP_SPACE - tech.TAP_HALF) / tech.TRACK_PITCH)


def draw_pmos(params):
    """One pfet_g5v0d10v5 finger in its own n-well, drawn as the NMOS finger with a p+ implant.

    The well's n-tap runs under the diffusion on track row tap_row, contacted under the gate track, where
    the body pin B is. Origin: source track, gate row.
    """
    geometry = draw_nmos(pmos_params(params))
    (x0, y0), (x1, y1) = geometry.shapes.pop("nsdm").xy
    geometry.add("psdm", rectangle("psdm", x0, y0, x1, y1))

    # well tap
    # The tap runs under the whole diffusion, so that the taps of neighbouring units merge or keep the
    # diffusion spacing. Squares under the gates alone leave their nsdm closer than 0.38 um at short L.
    (diff_left, _), (diff_right, diff_top) = geometry.shapes["diff"].xy
    _, gate_track = nmos_tracks(params)
    x_tap = gate_track * tech.TRACK_PITCH
    y_tap = params.get("tap_row", pmos_tap_row(params)) * tech.TRACK_PITCH
    half = tech.TAP_HALF
    geometry.add("tap", rectangle("tap", diff_left, y_tap - half, diff_right, y_tap + half))
    sdm = tech.SDM_DIFF_ENCLOSURE
    geometry.add("tap_nsdm", rectangle("nsdm", diff_left - sdm, y_tap - half - sdm, diff_right + sdm, y_tap + half + sdm))
    geometry.add("tap_licon", square("licon", x_tap, y_tap, tech.LICON))
    geometry.add("tap_li", pad("li", x_tap, y_tap, tech.LI_LICON_ENCLOSURE, tech.LICON))
    geometry.add("tap_mcon", square("mcon", x_tap, y_tap, tech.MCON))
    geometry.add_pin("B", pad("met1", x_tap, y_tap, tech.VIA1_MET1_ENCLOSURE, tech.VIA1))

    # well and thick-oxide marker
    pdiff, ntap = tech.NWELL_PDIFF_ENCLOSURE, tech.NWELL_NTAP_ENCLOSURE
    well_left, well_right = diff_left - max(pdiff, ntap), diff_right + max(pdiff, ntap)
    well_bottom, well_top = y_tap - half - ntap, diff_top + pdiff
    geometry.add("nwell", rectangle("nwell", well_left, well_bottom, well_right, well_top))
    poly_top = geometry.shapes["poly"].xy[1][1]
    geometry.add("hvi", rectangle("hvi", well_left, well_bottom, well_right,
                              max(well_top, poly_top + tech.HVI_DIFF_ENCLOSURE)))
    geometry.fit_bbox(layers={"nwell", "hvi", "poly", "npc", "met1", "li"})
    return geometry


# SUBSTRATE TAP
def draw_substrate_tap(params=None):
    """A p+ tap contacted up to a met1 pad. Origin: the contact."""
    geometry = Geometry()
    half = 205
    geometry.add("tap", rectangle("tap", -half, -half, half, half))
    sdm = tech.SDM_DIFF_ENCLOSURE
    geometry.add("psdm", rectangle("psdm", -half - sdm, -half - sdm, half + sdm, half + sdm))
    geometry.add("licon", square("licon", 0, 0, tech.LICON))
    geometry.add("li", pad("li", 0, 0, tech.LI_LICON_ENCLOSURE, tech.LICON))
    geometry.add("mcon", square("mcon", 0, 0, tech.MCON))
    geometry.add_pin("B", pad("met1", 0, 0, tech.VIA1_MET1_ENCLOSURE, tech.VIA1))
    geometry.fit_bbox(layers={"psdm"})
    return geometry


# SENSING DIODE WITH GUARD RING
def diode_sides(area, perimeter):
    half = perimeter / 2
    root = math.sqrt(max(half * half - 4 * area, 0.0))
    return (half + root) / 2, (half - root) / 2


def ring_offset(params):
    """Distance from the diode centre to the centre line of the ring, a whole number of tracks."""
    side_x, side_y = (tech.nm(value) for value in diode_sides(params["area_um2"], params["perimeter_um"]))
    reach = max(side_x, side_y) / 2 + 500 + 205
    return math.ceil(reach / tech.TRACK_PITCH) * tech.TRACK_PITCH


def draw_diode_ring(params):
    """The n+ diffusion diode inside a closed p+ tap ring. Origin: the diode centre."""
    side_x, side_y = (tech.nm(value) for value in diode_sides(params["area_um2"], params["perimeter_um"]))
    x0, y0 = -tech.snap(side_x / 2), -tech.snap(side_y / 2)
    x1, y1 = x0 + side_x, y0 + side_y
    geometry = Geometry()

    # diode
    geometry.add("diff", rectangle("diff", x0, y0, x1, y1))
    geometry.add("marker", rectangle("diode", x0, y0, x1, y1))
    sdm = tech.SDM_DIFF_ENCLOSURE
    geometry.add("nsdm", rectangle("nsdm", x0 - sdm, y0 - sdm, x1 + sdm, y1 + sdm))
    columns = tech.contact_row(x0, x1, tech.LICON, tech.LICON_SPACE, tech.DIFF_LICON_ENCLOSURE)
    rows = tech.contact_row(y0, y1, tech.LICON, tech.LICON_SPACE, tech.DIFF_LICON_ENCLOSURE)
    for i, x in enumerate(columns):
        for j, y in enumerate(rows):
            geometry.add(f"licon_{i}_{j}", rectangle("licon", x, y, x + tech.LICON, y + tech.LICON))
    enclosure = tech.LI_LICON_ENCLOSURE
    geometry.add("li", rectangle("li", columns[0] - enclosure, rows[0] - enclosure,
                             columns[-1] + tech.LICON + enclosure, rows[-1] + tech.LICON + enclosure))
    for i, x in enumerate(columns[::2]):
        for j, y in enumerate(rows[::2]):
            geometry.add(f"mcon_{i}_{j}", rectangle("mcon", x, y, x + tech.MCON, y + tech.MCON))
    mcon_x, mcon_y = columns[::2], rows[::2]
    geometry.add_pin("cathode", rectangle("met1", min(mcon_x[0] - 60, -160), min(mcon_y[0] - 60, -160),
                                      max(mcon_x[-1] + tech.MCON + 60, 160),
                                      max(mcon_y[-1] + tech.MCON + 60, 160)))

    # guard ring
    centre = ring_offset(params)
    half_tap = 205
    outer, inner = centre + half_tap, centre - half_tap
    sides = {
        "bottom": (-outer, -outer, outer, -inner),
        "top": (-outer, inner, outer, outer),
        "left": (-outer, -inner, -inner, inner),
        "right": (inner, -inner, outer, inner),
    }
    for side, box in sides.items():
        geometry.add(f"ring_tap_{side}", rectangle("tap", *box))
    psdm_outer, psdm_inner = outer + sdm, inner - sdm
    psdm_sides = {
        "bottom": (-psdm_outer, -psdm_outer, psdm_outer, -psdm_inner),
        "top": (-psdm_outer, psdm_inner, psdm_outer, psdm_outer),
        "left": (-psdm_outer, -psdm_inner, -psdm_inner, psdm_inner),
        "right": (psdm_inner, -psdm_inner, psdm_outer, psdm_inner),
    }
    for side, box in psdm_sides.items():
        geometry.add(f"ring_psdm_{side}", rectangle("psdm", *box))
    half_li = tech.LICON // 2 + tech.LI_LICON_ENCLOSURE
    half_met1 = tech.MCON // 2 + 60
    for layer, half in (("li", half_li), ("met1", half_met1)):
        lo, hi = centre - half, centre + half
        ring = {
            "bottom": (-hi, -hi, hi, -lo),
            "top": (-hi, lo, hi, hi),
            "left": (-hi, -lo, -lo, lo),
            "right": (lo, -lo, hi, lo),
        }
        for side, box in ring.items():
            shape = rectangle(layer, *box)
            if layer == "met1" and side == "left":
                geometry.add_pin("anode", shape)
            else:
                geometry.add(f"ring_{layer}_{side}", shape)
    cuts = tech.contact_row(-inner, inner, tech.LICON, tech.LICON_SPACE, 0)
    mcons = tech.contact_row(-inner, inner, tech.MCON, tech.MCON_SPACE + 100, 0)
    for index, position in enumerate(cuts):
        for side, (x, y) in {"bottom": (position, -centre - 85), "top": (position, centre - 85),
                             "left": (-centre - 85, position), "right": (centre - 85, position)}.items():
            geometry.add(f"ring_licon_{side}{index}", rectangle("licon", x, y, x + tech.LICON, y + tech.LICON))
    for index, position in enumerate(mcons):
        for side, (x, y) in {"bottom": (position, -centre - 85), "top": (position, centre - 85),
                             "left": (-centre - 85, position), "right": (centre - 85, position)}.items():
            geometry.add(f"ring_mcon_{side}{index}", rectangle("mcon", x, y, x + tech.MCON, y + tech.MCON))
    geometry.fit_bbox(layers={"psdm"})
    return geometry


# MIM CAPACITOR
def draw_mim(params):
    """One cap_mim_m3_1 plate. Origin: lower left corner of capm."""
    width, length = params["w"], params["l"]
    geometry = Geometry()
    geometry.add("capm", rectangle("capm", 0, 0, width, length))
    enclosure = tech.CAPM_MET3_ENCLOSURE
    geometry.add_pin("bottom", rectangle("met3", -enclosure, -enclosure, width + enclosure, length + enclosure))
    inset = params.get("top_inset", 0)
    geometry.add_pin("top", rectangle("met4", 0, inset, width, length - inset))
    columns = tech.contact_row(0, width, tech.VIA3, tech.VIA3_SPACE, tech.CAPM_VIA3_ENCLOSURE)
    row_enclosure = max(tech.CAPM_VIA3_ENCLOSURE, inset + tech.VIA3_MET4_ENCLOSURE)
    rows = tech.contact_row(0, length, tech.VIA3, tech.VIA3_SPACE, row_enclosure)
    for i, x in enumerate(columns):
        for j, y in enumerate(rows):
            geometry.add(f"via3_{i}_{j}", rectangle("via3", x, y, x + tech.VIA3, y + tech.VIA3))
    geometry.fit_bbox()
    return geometry


def template_library():
    return {
        "via1": DrawnTemplate("via1", draw_via1, "arupix_via1"),
        "via2": DrawnTemplate("via2", draw_via2, "arupix_via2"),
        "node_drop": DrawnTemplate("node_drop", draw_node_drop, "arupix_node_drop"),
        "nmos": DrawnTemplate("nmos", draw_nmos, "arupix_nfet_g5v0d10v5"),
        "pmos": DrawnTemplate("pmos", draw_pmos, "arupix_pfet_g5v0d10v5"),
        "substrate_tap": DrawnTemplate("substrate_tap", draw_substrate_tap, "arupix_substrate_tap"),
        "diode_ring": DrawnTemplate("diode_ring", draw_diode_ring, "arupix_diode_ring"),
        "mim": DrawnTemplate("mim", draw_mim, "arupix_cap_mim_m3_1"),
    }
