import math

from ..drawing import DrawnTemplate, Geometry, pad, rectangle, square
from . import technology as tech


# VIAS
def draw_via1(params=None):
    """Via1 as a crossing of a vertical Metal1 and a horizontal Metal2 wire, each with its endcaps."""
    geometry = Geometry()
    geometry.add("cut", square("via1", 0, 0, tech.VIA))
    side, end = tech.MET1_VIA1_ENCLOSURE
    geometry.add("bottom", pad("metal1", 0, 0, (side, end), tech.VIA))
    side, end = tech.METN_VIA_ENCLOSURE
    geometry.add("top", pad("metal2", 0, 0, (end, tech.MET2_WIDTH // 2 - tech.VIA // 2), tech.VIA))
    geometry.fit_bbox()
    return geometry


# Pads of a stack are no smaller than the least area of Metal2 to Metal4.
STACK_PAD = 10 * math.ceil(math.sqrt(tech.METN_AREA) / 10)
STACK_MET2_LENGTH = 10 * math.ceil(tech.METN_AREA / tech.MET2_WIDTH / 10)


def draw_stack(params=None):
    """Metal2 up to a Metal4 pad through stacked Via2 and Via3, each pad at least the metals' least area."""
    geometry = Geometry()
    half = tech.MET2_WIDTH // 2
    geometry.add_pin("bottom", rectangle("metal2", -STACK_MET2_LENGTH // 2, -half, STACK_MET2_LENGTH // 2, half))
    geometry.add("via2", square("via2", 0, 0, tech.VIA))
    geometry.add("metal3", square("metal3", 0, 0, STACK_PAD))
    geometry.add("via3", square("via3", 0, 0, tech.VIA))
    geometry.add_pin("top", square("metal4", 0, 0, STACK_PAD))
    geometry.fit_bbox()
    return geometry


def draw_island(params=None):
    """A Metal5 island with TopVia1 above and Via4 below its centre, and the Metal4 landing of Via4."""
    geometry = Geometry()
    geometry.add_pin("island", square("metal5", 0, 0, tech.ISLAND))
    geometry.add("topvia1", square("topvia1", 0, 0, tech.TOPVIA1))
    geometry.add("via4", square("via4", 0, 0, tech.VIA))
    geometry.add_pin("bottom", square("metal4", 0, 0, STACK_PAD))
    geometry.fit_bbox()
    return geometry


def draw_ground_stack(params=None):
    """Via3 and Via4 side by side on one Metal4 pad, from a Metal3 sheet up to the Metal5 plate."""
    geometry = Geometry()
    offset = (tech.VIA + tech.VIA_SPACE) // 2 + 5
    geometry.add("via3", square("via3", -offset, 0, tech.VIA))
    geometry.add("via4", square("via4", offset, 0, tech.VIA))
    side, end = tech.METN_VIA_ENCLOSURE
    reach = offset + tech.VIA // 2 + end
    geometry.add("metal3", rectangle("metal3", -reach, -STACK_PAD // 2, reach, STACK_PAD // 2))
    geometry.add("metal4", rectangle("metal4", -reach, -STACK_PAD // 2, reach, STACK_PAD // 2))
    geometry.add("metal5", rectangle("metal5", -reach, -STACK_PAD // 2, reach, STACK_PAD // 2))
    geometry.fit_bbox()
    return geometry


# THICK-OXIDE NMOS
GATE_PAD = 300
# A strip over a single contact grows downwards to the Metal1 least area.
STRIP_LEAST_LENGTH = 5 * math.ceil(tech.MET1_AREA / tech.MET1_WIDTH / 5)


def nmos_tracks(params):
    """Source-to-drain and source-to-gate distances of a unit, in routing tracks."""
    length = params["l"]
    drain = math.ceil((length + 2 * (tech.CONT // 2 + tech.ACTIV_CONT_TO_POLY)) / tech.TRACK_PITCH)
    return drain, drain // 2


def diffusion_top():
    return -(tech.POLY_CONT_TO_ACTIV + tech.CONT // 2)


def nmos_pin_rows(params):
    """Track rows (relative to the gate row) where the source and drain strips take a via."""
    top = diffusion_top()
    bottom = top - params["w"]
    rows = [row for row in range(-1, -40, -1) if bottom <= row * tech.TRACK_PITCH <= top]
    return rows or [round((top + bottom) / 2 / tech.TRACK_PITCH)]


def draw_nmos(params):
    """One sg13_hv_nmos finger. Origin: source track, gate row; the gate contact sits above the Activ."""
    width, length = params["w"], params["l"]
    pitch = tech.TRACK_PITCH
    drain_track, gate_track = nmos_tracks(params)
    x_drain = drain_track * pitch
    x_gate = gate_track * pitch
    x_centre = x_drain // 2
    half_cont = tech.CONT // 2
    geometry = Geometry()

    # Activ and gate
    diff_top = diffusion_top()
    diff_bottom = diff_top - width
    diff_left = -half_cont - tech.ACTIV_CONT_ENCLOSURE
    diff_right = x_drain + half_cont + tech.ACTIV_CONT_ENCLOSURE
    geometry.add("activ", rectangle("activ", diff_left, diff_bottom, diff_right, diff_top))
    poly_top = half_cont + tech.POLY_CONT_ENCLOSURE
    geometry.add("gatpoly", rectangle("gatpoly", x_centre - length // 2, diff_bottom - tech.POLY_ENDCAP,
                                  x_centre + length // 2, poly_top))

    # gate contact
    geometry.add("gate_poly", pad("gatpoly", x_gate, 0, tech.POLY_CONT_ENCLOSURE, tech.CONT))
    geometry.add("gate_cont", square("cont", x_gate, 0, tech.CONT))
    geometry.add_pin("G", square("metal1", x_gate, 0, GATE_PAD))

    # source and drain columns
    rows = tech.contact_row(diff_bottom, diff_top, tech.CONT, tech.CONT_SPACE, tech.ACTIV_CONT_ENCLOSURE)
    pin_rows = nmos_pin_rows(params)
    landing = tech.VIA // 2 + tech.MET1_VIA1_ENCLOSURE[1]
    half_strip = tech.MET1_WIDTH // 2
    for terminal, x in (("S", 0), ("D", x_drain)):
        for index, y in enumerate(rows):
            geometry.add(f"{terminal}_cont{index}", rectangle("cont", x - half_cont, y, x + half_cont, y + tech.CONT))
        strip_bottom = min(rows[0] - tech.MET1_CONT_ENDCAP, pin_rows[-1] * pitch - landing)
        strip_top = max(rows[-1] + tech.CONT + tech.MET1_CONT_ENDCAP, pin_rows[0] * pitch + landing)
        strip_bottom = min(strip_bottom, strip_top - STRIP_LEAST_LENGTH)
        geometry.add_pin(terminal, rectangle("metal1", x - half_strip, strip_bottom, x + half_strip, strip_top))

    geometry.fit_bbox(layers={"activ", "gatpoly", "metal1"})
    return geometry


# THICK-OXIDE PMOS
def pmos_tap_row(params):
    """Highest track row, relative to the gate row, where the well's n-tap clears the pSD of the diffusion."""
    diff_bottom = diffusion_top() - params["w"]
    reach = tech.PSD_PGATE_ENCLOSURE + tech.PSD_NTAP_SPACE + NTAP_ACTIV // 2
    return math.floor((diff_bottom - reach) / tech.TRACK_PITCH)


def draw_pmos(params):
    """One sg13_hv_pmos finger, drawn as the NMOS finger with pSD, its NWell and its thick gate oxide.

    The body is tied by n-taps that the cell places under the diffusion. Origin: source track, gate row.
    """
    geometry = draw_nmos(params)
    (x0, y0), (x1, y1) = geometry.shapes["activ"].xy
    psd, well, oxide = tech.PSD_PGATE_ENCLOSURE, tech.NWELL_PDIFF_ENCLOSURE, tech.TGO_GATE_ENCLOSURE
    geometry.add("psd", rectangle("psd", x0 - psd, y0 - psd, x1 + psd, y1 + psd))
    geometry.add("nwell", rectangle("nwell", x0 - well, y0 - well, x1 + well, y1 + well))
    geometry.add("thickgateox", rectangle("thickgateox", x0 - oxide, y0 - oxide, x1 + oxide, y1 + oxide))
    geometry.fit_bbox(layers={"activ", "gatpoly", "metal1"})
    return geometry


# N-TAP
NTAP_ACTIV = tech.CONT + 2 * tech.ACTIV_CONT_ENCLOSURE


def draw_ntap(params):
    """An n+ Activ strip l long in its NWell, contacted at its centre up to a Metal1 pad. Origin: the contact.

    Activ outside pSD is n+ on this kit, in both decks and in Magic, so the tap draws no nSD.
    """
    half_length, half_height = params["l"] // 2, NTAP_ACTIV // 2
    geometry = Geometry()
    geometry.add("activ", rectangle("activ", -half_length, -half_height, half_length, half_height))
    geometry.add("cont", square("cont", 0, 0, tech.CONT))
    geometry.add_pin("B", square("metal1", 0, 0, GATE_PAD))
    well, oxide = tech.NWELL_NTAP_ENCLOSURE, tech.TGO_ACTIV_ENCLOSURE
    geometry.add("nwell", rectangle("nwell", -half_length - well, -half_height - well,
                                    half_length + well, half_height + well))
    geometry.add("thickgateox", rectangle("thickgateox", -half_length - oxide, -half_height - oxide,
                                          half_length + oxide, half_height + oxide))
    geometry.fit_bbox(layers={"activ", "metal1"})
    return geometry


# SUBSTRATE TAP
TAP_ACTIV = 400


def draw_substrate_tap(params=None):
    """A p+ tap contacted up to a Metal1 pad. Origin: the contact."""
    geometry = Geometry()
    half = TAP_ACTIV // 2
    geometry.add("activ", rectangle("activ", -half, -half, half, half))
    psd = half + tech.PSD_TAP_ENCLOSURE
    geometry.add("psd", rectangle("psd", -psd, -psd, psd, psd))
    geometry.add("cont", square("cont", 0, 0, tech.CONT))
    geometry.add_pin("B", square("metal1", 0, 0, GATE_PAD))
    geometry.fit_bbox(layers={"psd"})
    return geometry


# SENSING DIODE WITH GUARD RING
RING_ACTIV = tech.CONT + 2 * tech.ACTIV_CONT_ENCLOSURE
RING_GAP = 500


def diode_sides(area, perimeter):
    half = perimeter / 2
    root = math.sqrt(max(half * half - 4 * area, 0.0))
    return (half + root) / 2, (half - root) / 2


def diode_box(params):
    side_x, side_y = (tech.nm(value) for value in diode_sides(params["area_um2"], params["perimeter_um"]))
    x0, y0 = -tech.snap(side_x / 2), -tech.snap(side_y / 2)
    return x0, y0, x0 + side_x, y0 + side_y


def ring_offset(params):
    """Distance from the diode centre to the centre line of the ring, a whole number of tracks."""
    x0, y0, x1, y1 = diode_box(params)
    reach = max(x1, y1, -x0, -y0) + RING_GAP + RING_ACTIV // 2
    return math.ceil(reach / tech.TRACK_PITCH) * tech.TRACK_PITCH


def ring_sides(centre, half):
    """The four sides of a square ring of the given half width about its centre line."""
    outer, inner = centre + half, centre - half
    return {
        "bottom": (-outer, -outer, outer, -inner),
        "top": (-outer, inner, outer, outer),
        "left": (-outer, -inner, -inner, inner),
        "right": (inner, -inner, outer, inner),
    }


def draw_diode_ring(params):
    """The dantenna n+ Activ inside a closed p+ tap ring. Origin: the diode centre.

    The diode stays clear of pSD, NWell and ThickGateOx, and carries the Recog.diode marker on its Activ
    alone, as both of the kit's extractors recognise a dantenna.
    """
    x0, y0, x1, y1 = diode_box(params)
    geometry = Geometry()

    # diode
    geometry.add("activ", rectangle("activ", x0, y0, x1, y1))
    geometry.add("marker", rectangle("diode", x0, y0, x1, y1))
    columns = tech.contact_row(x0, x1, tech.CONT, tech.CONT_ARRAY_SPACE, tech.ACTIV_CONT_ENCLOSURE)
    rows = tech.contact_row(y0, y1, tech.CONT, tech.CONT_ARRAY_SPACE, tech.ACTIV_CONT_ENCLOSURE)
    for i, x in enumerate(columns):
        for j, y in enumerate(rows):
            geometry.add(f"cont_{i}_{j}", rectangle("cont", x, y, x + tech.CONT, y + tech.CONT))
    # Metal1 keeps its endcap on every side of the array (M1.c1).
    end = tech.MET1_CONT_ENDCAP
    geometry.add_pin("cathode", rectangle("metal1", columns[0] - end, rows[0] - end,
                                      columns[-1] + tech.CONT + end, rows[-1] + tech.CONT + end))

    # guard ring
    centre = ring_offset(params)
    for side, box in ring_sides(centre, RING_ACTIV // 2).items():
        geometry.add(f"ring_activ_{side}", rectangle("activ", *box))
    for side, box in ring_sides(centre, RING_ACTIV // 2 + tech.PSD_TAP_ENCLOSURE).items():
        geometry.add(f"ring_psd_{side}", rectangle("psd", *box))
    for side, box in ring_sides(centre, tech.MET1_WIDTH // 2).items():
        shape = rectangle("metal1", *box)
        if side == "left":
            geometry.add_pin("anode", shape)
        else:
            geometry.add(f"ring_metal1_{side}", shape)
    inner = centre - RING_ACTIV // 2
    cuts = tech.contact_row(-inner, inner, tech.CONT, tech.CONT_SPACE + 160, 0)
    half_cont = tech.CONT // 2
    for index, position in enumerate(cuts):
        for side, (x, y) in {"bottom": (position, -centre - half_cont), "top": (position, centre - half_cont),
                             "left": (-centre - half_cont, position), "right": (centre - half_cont, position)}.items():
            geometry.add(f"ring_cont_{side}{index}", rectangle("cont", x, y, x + tech.CONT, y + tech.CONT))
    geometry.fit_bbox(layers={"psd"})
    return geometry


# MIM CAPACITOR
def draw_cmim(params):
    """One cap_cmim plate with its Metal5 enclosure, Vmim cuts and a TopMetal1 strap. Origin: MIM corner.

    The strap is the box top = (x0, y0, x1, y1) relative to the origin. Vmim cuts fill the part of the
    strap that lies over the MIM, away from its edges.
    """
    width, length = params["w"], params["l"]
    x0, y0, x1, y1 = params["top"]
    geometry = Geometry()
    geometry.add("mim", rectangle("mim", 0, 0, width, length))
    enclosure = tech.MET5_MIM_ENCLOSURE
    geometry.add_pin("bottom", rectangle("metal5", -enclosure, -enclosure, width + enclosure, length + enclosure))
    geometry.add_pin("top", rectangle("topmetal1", x0, y0, x1, y1))
    space = tech.VMIM_PITCH - tech.VMIM
    inside, under = tech.MIM_VMIM_ENCLOSURE, tech.TOPMETAL1_VMIM_ENCLOSURE
    columns = tech.contact_row(max(inside, x0 + under), min(width - inside, x1 - under), tech.VMIM, space, 0)
    rows = tech.contact_row(max(inside, y0 + under), min(length - inside, y1 - under), tech.VMIM, space, 0)
    for i, x in enumerate(columns):
        for j, y in enumerate(rows):
            geometry.add(f"vmim_{i}_{j}", rectangle("vmim", x, y, x + tech.VMIM, y + tech.VMIM))
    geometry.fit_bbox(layers={"metal5", "topmetal1"})
    return geometry


def template_library():
    return {
        "via1": DrawnTemplate("via1", draw_via1, "arupix_via1"),
        "stack": DrawnTemplate("stack", draw_stack, "arupix_stack"),
        "island": DrawnTemplate("island", draw_island, "arupix_island"),
        "ground_stack": DrawnTemplate("ground_stack", draw_ground_stack, "arupix_ground_stack"),
        "nmos": DrawnTemplate("nmos", draw_nmos, "arupix_sg13_hv_nmos"),
        "pmos": DrawnTemplate("pmos", draw_pmos, "arupix_sg13_hv_pmos"),
        "ntap": DrawnTemplate("ntap", draw_ntap, "arupix_ntap"),
        "substrate_tap": DrawnTemplate("substrate_tap", draw_substrate_tap, "arupix_substrate_tap"),
        "diode_ring": DrawnTemplate("diode_ring", draw_diode_ring, "arupix_dantenna_ring"),
        "cmim": DrawnTemplate("cmim", draw_cmim, "arupix_cap_cmim"),
    }
