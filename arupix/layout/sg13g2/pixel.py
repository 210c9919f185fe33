from ...errors import ArupixError
from .. import builder
from ..builder import Builder, columns, describe, unit_params
from . import technology as tech
from .grids import PLACEMENT_RESOLUTION, routing_grids, track_x, track_y
from .templates import RING_ACTIV, STACK_PAD, draw_nmos, nmos_pin_rows, nmos_tracks, ring_offset, template_library

CELL_SIZE = tech.SLOT_PITCH

# FLOORPLAN
# Metal2 rows of the lines that cross the whole cell. The sample rows are the memory switch gate rows.
# Rows 40 to 48 carry no line at all, so that the diode node sees none.
SAMPLE_ROWS = [3, 7, 13, 17, 24, 28, 35, 39, 49, 53]
ROW_LINES = {"INJ": 9, "TRIM0": 12, "TRIM1": 16, "RST": 20, "WRITE_INPUT": 29, "READ": 31, "WRITE_LOAD": 50}
# Metal1 tracks of the lines that cross the whole cell
COLUMN_LINES = {"VRST": 1, "GND": 6, "VDD": 52, "COL": 53}

# Memory switches: the left-column cells on tracks 25 to 27 and the right-column cells mirrored on 27 to
# 29, all draining into the OW trunk on track 27 under the middle of the channel.
OW_TRACK = 27
SWITCH_SOURCE_TRACKS = (25, 29)
# The two storage nodes of each capacitor row drop from their islands to this row.
DROP_ROWS = [5, 15, 26, 33, 52]

# Memory capacitors: two columns of five on one GND Metal5 plate, the islands and pads in the channel.
# The injection capacitor sits in the channel between capacitor rows 3 and 4, so the straps of row 3 keep
# to the bottom of their plates and those of row 4 to the top.
INJECTION_GAP_ROW = 3
# A strap reaches over its plate only as far as two Vmim columns, which keeps the straps of the rows
# above and below from coupling into each other along the whole plate.
STRAP_VMIM_COLUMNS = 2
STRAP_REACH = (tech.MIM_VMIM_ENCLOSURE + STRAP_VMIM_COLUMNS * tech.VMIM_PITCH - (tech.VMIM_PITCH - tech.VMIM)
               + tech.TOPMETAL1_VMIM_ENCLOSURE)

# Injection capacitor: its Metal5 island is the PD plate, and the INJ island sits beside it in the same
# hole. PD rises from the jumper row, and INJ runs on Metal4 under the right column to the INJ line, which
# is kept away from the storage-node drops.
PD_STACK = (24, 46)
INJ_STACK_TRACK = 36
INJ_ROUTE_WIDTH = 300

# Grounded Metal3 sheet between the row lines and the storage nodes, with a slot over the OW trunk so that
# OW keeps its wiring capacitance low. Metal4 to Metal5 ground stacks tie the sheet to the plate.
OW_SLOT_HALF_WIDTH = 500
SHEET_HOLE_MARGIN = tech.METN_WIDE_SPACE
GROUND_STACKS_X = (2000, 5500, 18500, 22000)
GROUND_STACKS_Y = (2500, 7500, 12500, 17500, 22500)
# Via2 from GND Metal2 rows up to the sheet, as (track, row)
SHEET_VIAS = [(12, 0), (20, 0), (36, 0), (12, 38), (45, 38)]

# Front end, in the band without lines
PD_ROW = 44
DIODE_CENTRE = (10, PD_ROW)
RESET_SOURCE_TRACK = 2
RESET_GATE_ROW = 42
INPUT_FIRST_TRACK = 16
INPUT_SWITCH_TRACK = 20
INPUT_SWITCH_LAST_TRACK = 25
PD_JUMPER_ROW = 46

# Amplifier and readout, right of the OW trunk in the same band. MIR and MRD share a gate row so that
# they can share the SF column.
LOAD_SWITCH_TRACK = 29
LOAD_SWITCH_GATE_ROW = 47
READOUT_GATE_ROW = 46
BAND_LAST_TRACK = 51
# No device of the two bands reaches below the shield row under them.
BAND_FLOOR_ROW = 40

# Load chains below the OW band, filled in this order. The trim rows come first and hold their trim
# units at the left end. Every chain starts on the NL trunk.
LOAD_ROWS = [16, 12, 6, 23, 27]
TRIM_LINES = {"MBT1": "TRIM1", "MBT0": "TRIM0"}
LOAD_FIRST_TRACK = 31
LOAD_LAST_TRACK = 51
LOAD_FLOOR_ROW = 1
# A tap under the chains, fed from the GND row 0
LOAD_TAP = (33, 1)
GROUND_ROW = 0
GROUND_ROW_LAST_TRACK = 36

# Two diffusions that share no contact column sit this many tracks apart.
DIFFUSION_GAP = 2
# Spacings between a chain and the gate row of the chain below it, upper layer first
CHAIN_SPACINGS = {("gatpoly", "gatpoly"): tech.GATE_SPACE, ("metal1", "metal1"): tech.MET1_SPACE,
                  ("cont", "cont"): tech.CONT_SPACE, ("activ", "gatpoly"): tech.POLY_ACTIV_SPACE,
                  ("activ", "cont"): tech.POLY_CONT_TO_ACTIV, ("activ", "activ"): tech.ACTIV_SPACE}

# Grounded Metal2 rows between the front end and the sample lines that bound its band
FRONT_END_SHIELD_ROWS = (40, 48)
FRONT_END_SHIELD_TRACKS = (2, 25)
# The same rows on VDD right of the trunk, between those sample lines and the OW devices
AMPLIFIER_SHIELD_TRACKS = (28, 52)
# Grounded Metal2 between the storage-node drops and the switching lines beside them: READ and SAMPLE6
# around the drops of capacitor row 3, and WRITE_LOAD under the drops of row 4. They rise to the Metal3
# sheet through a Via2 on their first track.
ISLAND_SHIELD_ROWS = (32, 34, 51)
ISLAND_SHIELD_TRACKS = (23, 30)

SUBSTRATE_TAPS = [(6, 10), (6, 30), (50, 38)]
# A GND row that feeds the tap beside the readout devices
TAP_GND_ROW = 38


def unit_extents(unit):
    """Lowest and highest point of each layer of a unit, relative to its gate row."""
    extents = {}
    for shape in draw_nmos(unit_params(unit)).shapes.values():
        layer = shape.layer[0]
        low, high = int(shape.xy[:, 1].min()), int(shape.xy[:, 1].max())
        if layer in extents:
            low, high = min(low, extents[layer][0]), max(high, extents[layer][1])
        extents[layer] = (low, high)
    return extents


def unit_bottom(unit):
    extents = unit_extents(unit)
    return min(extents[layer][0] for layer in ("activ", "gatpoly", "cont", "metal1"))


def plan_chain(units, nets, first_track):
    return builder.plan_chain(units, nets, first_track, nmos_tracks, DIFFUSION_GAP)


def sheet(box, holes):
    """Rectangles that cover box except the union of the hole rectangles, in vertical slabs."""
    x0, y0, x1, y1 = box
    holes = [(max(a, x0), max(b, y0), min(c, x1), min(d, y1)) for a, b, c, d in holes]
    holes = [hole for hole in holes if hole[0] < hole[2] and hole[1] < hole[3]]
    edges = sorted({x0, x1} | {x for hole in holes for x in (hole[0], hole[2])})
    pieces = []
    for left, right in zip(edges, edges[1:]):
        cuts = sorted((b, d) for a, b, c, d in holes if a <= left and c >= right)
        bottom = y0
        for low, high in cuts:
            if low > bottom:
                pieces.append((left, bottom, right, low))
            bottom = max(bottom, high)
        if bottom < y1:
            pieces.append((left, bottom, right, y1))
    return pieces


def strap_box(left, width, bottom):
    """A plate's TopMetal1 strap relative to its MIM corner, from two Vmim columns to the pad in the channel."""
    top = bottom + tech.TOPMETAL1_WIDTH
    if left:
        return width - STRAP_REACH, bottom, width + tech.PAD_REACH, top
    return -tech.PAD_REACH, bottom, STRAP_REACH, top


def island_x(left, plate_x, width):
    """Centre of a plate's island, in its hole beside the plate on the channel side."""
    reach = tech.MET5_MIM_ENCLOSURE + tech.ISLAND_GAP + tech.ISLAND // 2
    return plate_x + width + reach if left else plate_x - reach


def square(x, y, size):
    half = size // 2
    return x - half, y - half, x + half, y + half


class PixelBuilder(Builder):
    metal1 = "metal1"
    metal1_width = tech.MET1_WIDTH
    placement_resolution = PLACEMENT_RESOLUTION
    template_library = staticmethod(template_library)
    routing_grids = staticmethod(routing_grids)
    track_x = staticmethod(track_x)
    track_y = staticmethod(track_y)
    nmos_tracks = staticmethod(nmos_tracks)
    nmos_pin_rows = staticmethod(nmos_pin_rows)
    plan_chain = staticmethod(plan_chain)
    unit_bottom = staticmethod(unit_bottom)

    def __init__(self, design):
        super().__init__(design)
        self.sheet_holes = []
        self.plate_holes = []

    # ROUTING
    def via2(self, m, n):
        """A Via2 from a Metal2 row up to the Metal3 sheet."""
        x, y = track_x(m), track_y(n)
        self.rect("via2", *square(x, y, tech.VIA))
        end, side = tech.METN_VIA_ENCLOSURE[1], tech.MET2_WIDTH // 2
        self.rect("metal2", x - tech.VIA // 2 - end, y - side, x + tech.VIA // 2 + end, y + side)

    def stack(self, name, x, y):
        """Metal2 up to Metal4 at (x, y), through a hole in the Metal3 sheet."""
        self.place("stack", name, x, y)
        self.sheet_holes.append(square(x, y, STACK_PAD + 2 * SHEET_HOLE_MARGIN))

    # PLAN
    def build(self):
        self.check_plan()
        self.draw_lines()
        self.draw_capacitors()
        self.draw_switches()
        self.draw_front_end()
        self.draw_injection()
        self.draw_amplifier()
        self.draw_load()
        self.draw_ground()
        self.draw_implants()
        self.check_lines()
        return self.layout

    def check_plan(self):
        cells = self.design.cells
        if cells > len(SAMPLE_ROWS):
            raise self.error("cells", f"the floorplan holds {len(SAMPLE_ROWS)} cells, not {cells}")
        width, length = tech.CAP_SLOT
        for capacitor in self.design.capacitors:
            if capacitor.group != "CM":
                continue
            if tech.nm(capacitor.w_um) > width or tech.nm(capacitor.l_um) > length:
                raise self.error("capacitors.CM", f"{capacitor.w_um} x {capacitor.l_um} um does not fit the "
                                                  f"{width / 1000:g} x {length / 1000:g} um cap slot")
            if tech.nm(capacitor.l_um) < tech.TOPMETAL1_WIDTH:
                raise self.error("capacitors.CM.l_um", f"{capacitor.l_um} um leaves no room for a TopMetal1 "
                                                       f"strap of {tech.TOPMETAL1_WIDTH / 1000:g} um")
        for name, count in (("MS", cells), ("MRST", 1)):
            if len(self.group(name)) != count:
                raise self.error(f"transistors.{name}.units", "the floorplan places one unit per cell" if name == "MS"
                                 else "the floorplan places one unit")

    # LINES
    def draw_lines(self):
        half1, half2 = tech.MET1_WIDTH // 2, tech.MET2_WIDTH // 2
        rows = dict(ROW_LINES)
        for index in range(self.design.cells):
            rows[f"SAMPLE{index}"] = SAMPLE_ROWS[index]
        for name, row in rows.items():
            y = track_y(row)
            self.port(name, "metal2", 0, y - half2, CELL_SIZE, y + half2)
        for name, track in COLUMN_LINES.items():
            x = track_x(track)
            self.port(name, "metal1", x - half1, 0, x + half1, CELL_SIZE)
        self.rows = rows

    # MEMORY CAPACITORS
    def slot_origin(self, index):
        """Lower left corner of a cell's slot and whether the slot is in the left column."""
        column, row = index % 2, index // 2
        width, length = tech.CAP_SLOT
        x = tech.MET5_MIM_ENCLOSURE if column == 0 else CELL_SIZE - tech.MET5_MIM_ENCLOSURE - width
        y = tech.MET5_MIM_ENCLOSURE + row * (length + tech.MIM_SPACE)
        return x, y, column == 0

    def plan_straps(self, plates):
        """Bottom of each capacitor row's TopMetal1 straps, from the rows' plates as (y, length).

        The row above the injection capacitor keeps its straps at the top of its plates and the row below
        at the bottom. The rows under those spread evenly from the lowest strap that still keeps the
        TopMetal1 space to the top row of the cell below.
        """
        gap = INJECTION_GAP_ROW
        straps = {}
        for row, (y, length) in plates.items():
            if row > gap:
                straps[row] = y + length - tech.TOPMETAL1_WIDTH
        straps[gap] = plates[gap][0]
        top = max(straps)
        lowest = max(plates[0][0], straps[top] + tech.TOPMETAL1_WIDTH + tech.TOPMETAL1_SPACE - CELL_SIZE)
        for row in range(gap):
            y, length = plates[row]
            even = lowest + row * (straps[gap] - lowest) // gap
            straps[row] = min(max(tech.snap(even, 10), y), y + length - tech.TOPMETAL1_WIDTH)
        return straps

    def island_y(self, row, strap):
        """The TopVia1 of an island keeps its TopMetal1 enclosure inside the strap."""
        margin = tech.TOPMETAL1_TOPVIA1_ENCLOSURE + tech.TOPVIA1 // 2
        return min(max(track_y(DROP_ROWS[row]), strap + margin), strap + tech.TOPMETAL1_WIDTH - margin)

    def draw_capacitors(self):
        memory = [capacitor for capacitor in self.design.capacitors if capacitor.group == "CM"]
        slot_width, slot_length = tech.CAP_SLOT
        width, length = tech.nm(memory[0].w_um), tech.nm(memory[0].l_um)
        # Plates smaller than the slot keep to the channel, and the row above the injection capacitor
        # keeps to the top of its slot.
        plates = {}
        for index in range(len(memory)):
            _, y, _ = self.slot_origin(index)
            row = index // 2
            plates[row] = (y + slot_length - length if row == INJECTION_GAP_ROW + 1 else y, length)
        self.straps = self.plan_straps(plates)
        for index, capacitor in enumerate(memory):
            x, _, left = self.slot_origin(index)
            row = index // 2
            plate_y = plates[row][0]
            plate_x = x + slot_width - width if left else x
            top = strap_box(left, width, self.straps[row] - plate_y)
            self.place("cmim", capacitor.name, plate_x, plate_y, params={"w": width, "l": length, "top": top})
            self.storage_node(index, left, island_x(left, plate_x, width), self.island_y(row, self.straps[row]))
        self.check_straps()

    def check_straps(self):
        rows = sorted(self.straps)
        for lower, upper in zip(rows, rows[1:]):
            if self.straps[upper] - self.straps[lower] < 2 * tech.TOPMETAL1_WIDTH:
                raise self.error("capacitors.CM.l_um", f"the TopMetal1 straps of capacitor rows {lower} and {upper} "
                                                       f"are closer than {tech.TOPMETAL1_SPACE / 1000:g} um")

    def storage_node(self, index, left, island_x, island_y):
        """The island, the Metal4 jog to the drop and the stack down to the switch source."""
        row = index // 2
        self.place("island", f"island{index}", island_x, island_y)
        hole = tech.ISLAND // 2 + tech.ISLAND_GAP
        self.plate_holes.append((island_x - hole, island_y - hole, island_x + hole, island_y + hole))
        drop_x, drop_y = track_x(SWITCH_SOURCE_TRACKS[0 if left else 1]), track_y(DROP_ROWS[row])
        self.stack(f"node{index}", drop_x, drop_y)
        half = STACK_PAD // 2
        self.rect("metal4", min(island_x, drop_x) - half, min(island_y, drop_y) - half,
                  max(island_x, drop_x) + half, max(island_y, drop_y) + half)

    # MEMORY SWITCHES
    def check_switches(self, switches):
        """Each switch spans its two tracks and stays clear of the switch below it on the trunk."""
        unit = switches[0]
        spans = (OW_TRACK - SWITCH_SOURCE_TRACKS[0], SWITCH_SOURCE_TRACKS[1] - OW_TRACK)
        if any(nmos_tracks(unit_params(unit))[0] != span for span in spans):
            raise self.error("transistors.MS.l_um", f"{unit.l_um:g} um does not span the two tracks from a "
                                                    f"switch source to the OW trunk on track {OW_TRACK}")
        extents = unit_extents(unit)
        top = max(high for _, high in extents.values())
        rows = SAMPLE_ROWS[:len(switches)]
        gaps = [track_y(upper) + unit_bottom(unit) - track_y(lower) - top for lower, upper in zip(rows, rows[1:])]
        if min(gaps) < tech.GATE_SPACE or track_y(rows[0]) + unit_bottom(unit) < tech.GATE_SPACE // 2:
            raise self.error("transistors.MS.w_um", f"{unit.w_um:g} um reaches the switch below it on the OW "
                                                    f"trunk, {min(b - a for a, b in zip(rows, rows[1:]))} "
                                                    "rows down")

    def draw_switches(self):
        switches = self.group("MS")
        self.check_switches(switches)
        for index, unit in enumerate(switches):
            gate_row = SAMPLE_ROWS[index]
            left = index % 2 == 0
            source = SWITCH_SOURCE_TRACKS[0 if left else 1]
            net = f"S{index}"
            if left:
                device = self.nmos(unit, source, gate_row, (net, "OW"))
            else:
                device = self.nmos(unit, OW_TRACK, gate_row, ("OW", net))
            self.via1(device.gate_track, gate_row)
            drop = DROP_ROWS[index // 2]
            self.reach([device], source, drop)
            self.via1(source, drop)
        # The trunk runs past the top gate row so that every sample line crosses it once in full.
        first, last = SAMPLE_ROWS[0] - 2, SAMPLE_ROWS[len(switches) - 1]
        self.met1(OW_TRACK, first, last)

    # DIODE, RESET, INPUT PAIR, INPUT SWITCH
    def draw_front_end(self):
        diode = self.design.diodes[0]
        params = {"area_um2": diode.area_um2, "perimeter_um": diode.perimeter_um}
        centre_m, centre_n = DIODE_CENTRE
        ring_tracks = ring_offset(params) // tech.TRACK_PITCH
        if centre_m - ring_tracks != COLUMN_LINES["GND"]:
            raise self.error("diode.D1", "the guard ring no longer meets the GND line")
        self.place("diode_ring", "D1", track_x(centre_m), track_y(centre_n), params=params)
        self.diode_params = params
        ring_right = centre_m + ring_tracks

        # MRST below the PD row, its gate reached from the RST line below
        self.check_floor(self.group("MRST"), RESET_GATE_ROW, BAND_FLOOR_ROW)
        reset = self.nmos(self.group("MRST")[0], RESET_SOURCE_TRACK, RESET_GATE_ROW)
        pin_row = RESET_GATE_ROW - 1
        self.met1(reset.gate_track, self.rows["RST"], RESET_GATE_ROW)
        self.via1(reset.gate_track, self.rows["RST"])
        vrst = COLUMN_LINES["VRST"]
        self.met2(pin_row, vrst, reset.source_track, vias=[vrst, reset.source_track])
        self.met1(reset.drain_track, pin_row, PD_ROW)

        # MIN: drains on NI, sources on GND
        units = self.group("MIN")
        self.check_floor(units, PD_ROW, BAND_FLOOR_ROW)
        inputs = self.chain(units, [("NI", "GND")] * len(units), INPUT_FIRST_TRACK, PD_ROW)
        gates = [device.gate_track for device in inputs]

        # PD: reset, diode, input gates, then up to the jumper row that reaches the injection plate
        self.met2(PD_ROW, reset.drain_track, max(gates), vias=[reset.drain_track, centre_m] + gates)
        self.met1(max(gates), PD_ROW, PD_JUMPER_ROW)
        self.met2(PD_JUMPER_ROW, max(gates), PD_STACK[0], vias=[max(gates)])

        # MW2 beside the input pair, gate reached from the WRITE_INPUT line below
        switches = self.input_switches(inputs)
        for device in switches:
            self.met1(device.gate_track, self.rows["WRITE_INPUT"], PD_ROW)
            self.via1(device.gate_track, self.rows["WRITE_INPUT"])

        # NI, GND and OW rows under the pair
        devices = inputs + switches
        ni, ground, ow = (columns(devices, net) for net in ("NI", "GND", "OW"))
        if max(ground) >= min(ow):
            raise self.error("transistors.MIN.units", f"{describe(units)} reach track {max(ground)}, past MW2's "
                                                      f"OW column on track {min(ow)}")
        for track in ni:
            self.reach(devices, track, PD_ROW - 2)
        for track in ground + ow:
            self.reach(devices, track, PD_ROW - 1)
        self.met2(PD_ROW - 2, min(ni), max(ni), vias=ni)
        self.met2(PD_ROW - 1, ring_right, max(ground), vias=[ring_right] + ground)
        self.met2(PD_ROW - 1, min(ow), OW_TRACK, vias=ow + [OW_TRACK])

        for index, (m, n) in enumerate(SUBSTRATE_TAPS):
            self.place("substrate_tap", f"tap{index}", track_x(m), track_y(n))
        gnd = COLUMN_LINES["GND"]
        far = max(m for m, n in SUBSTRATE_TAPS if n == TAP_GND_ROW)
        self.met2(TAP_GND_ROW, gnd, far, vias=[gnd, far])

        # Shields of the front-end band and of the drops next to READ
        first, last = FRONT_END_SHIELD_TRACKS
        for row in FRONT_END_SHIELD_ROWS:
            self.met2(row, first, last, vias=[gnd, centre_m - ring_tracks, ring_right])
        vdd = COLUMN_LINES["VDD"]
        for row in FRONT_END_SHIELD_ROWS:
            self.met2(row, *AMPLIFIER_SHIELD_TRACKS, vias=[vdd])
        for row in ISLAND_SHIELD_ROWS:
            self.met2(row, *ISLAND_SHIELD_TRACKS)
            self.via2(ISLAND_SHIELD_TRACKS[0], row)

    def input_switches(self, inputs):
        """MW2 at its own track, or further right where the input pair needs the room.

        It shares the pair's last column when that column is on NI and the widths agree.
        """
        units = self.group("MW2")
        self.check_floor(units, PD_ROW, BAND_FLOOR_ROW)
        last = inputs[-1]
        shares = (last.right_net == "NI" and last.drain_track >= INPUT_SWITCH_TRACK
                  and self.group("MIN")[0].w_um == units[0].w_um)
        first = last.drain_track if shares else max(INPUT_SWITCH_TRACK, last.drain_track + DIFFUSION_GAP)
        slots = plan_chain(units, [("NI", "OW")] * len(units), first)
        end = slots[-1].right_track
        if end > INPUT_SWITCH_LAST_TRACK:
            culprit = "MIN" if first > INPUT_SWITCH_TRACK else "MW2"
            raise self.error(f"transistors.{culprit}.units",
                             f"{describe(self.group('MIN'))} and MW2 with {describe(units)} need tracks "
                             f"{INPUT_FIRST_TRACK} to {end}, and the front end ends at track {INPUT_SWITCH_LAST_TRACK}")
        return self.place_chain(slots, PD_ROW)

    # INJECTION CAPACITOR
    def draw_injection(self):
        """CINJ on the PD island at the left of the channel, its INJ island beside it in the same hole.

        One TopMetal1 strap covers the Vmim of the plate and the TopVia1 of the INJ island. It sits between
        the straps of capacitor rows 3 and 4, which keep the TopMetal1 space to it.
        """
        capacitor = next(c for c in self.design.capacitors if c.group == "CINJ")
        width, length = tech.nm(capacitor.w_um), tech.nm(capacitor.l_um)
        strap_height = tech.TOPMETAL1_WIDTH
        low = self.straps[INJECTION_GAP_ROW] + tech.TOPMETAL1_WIDTH + tech.TOPMETAL1_SPACE
        high = self.straps[INJECTION_GAP_ROW + 1] - tech.TOPMETAL1_SPACE - strap_height
        if low > high:
            raise self.error("capacitors.CM.l_um", "the injection capacitor does not fit between capacitor rows "
                                                   f"{INJECTION_GAP_ROW} and {INJECTION_GAP_ROW + 1}")
        strap = tech.snap((low + high) / 2, 10)
        middle = strap + strap_height // 2

        # PD island with the MIM on it, then the INJ island, across the channel
        hole_left = 2 * tech.MET5_MIM_ENCLOSURE + tech.CAP_SLOT[0]
        island_left = hole_left + tech.METN_WIDE_SPACE
        mim_x = island_left + tech.MET5_MIM_ENCLOSURE
        mim_y = middle - tech.snap(length / 2, 5)
        island_right = mim_x + width + tech.MET5_MIM_ENCLOSURE
        island_bottom, island_top = mim_y - tech.MET5_MIM_ENCLOSURE, mim_y + length + tech.MET5_MIM_ENCLOSURE
        inj_x = island_right + tech.ISLAND_GAP + tech.ISLAND // 2
        hole_right = inj_x + tech.ISLAND // 2 + tech.ISLAND_GAP
        right_plate = CELL_SIZE - tech.MET5_MIM_ENCLOSURE - tech.CAP_SLOT[0]
        if hole_right + tech.MET5_MIM_ENCLOSURE > right_plate:
            raise self.error("capacitors.CINJ.w_um", f"{capacitor.w_um} um does not fit the channel")
        strap_right = inj_x + tech.TOPVIA1 // 2 + tech.TOPMETAL1_TOPVIA1_ENCLOSURE
        vmim_left = mim_x + width // 2 - tech.VMIM // 2
        top = (vmim_left - tech.TOPMETAL1_TOPVIA1_ENCLOSURE - mim_x, strap - mim_y,
               strap_right - mim_x, strap + strap_height - mim_y)
        self.place("cmim", capacitor.name, mim_x, mim_y, params={"w": width, "l": length, "top": top})
        self.place("island", "island_inj", inj_x, middle)
        self.plate_holes.append((hole_left, island_bottom - tech.METN_WIDE_SPACE,
                                 hole_right, island_top + tech.METN_WIDE_SPACE))

        # PD rises from the jumper row and lands on the PD island through Via4
        pd_x, pd_y = track_x(PD_STACK[0]), track_y(PD_STACK[1])
        margin = tech.VIA // 2 + tech.METN_VIA_ENCLOSURE[1] + 50
        via_y = min(max(pd_y, island_bottom + margin), island_top - margin)
        if not island_left + margin <= pd_x <= island_right - margin:
            raise self.error("capacitors.CINJ.w_um", "the PD stack does not land on the injection capacitor's plate")
        self.stack("pd_stack", pd_x, pd_y)
        self.rect("via4", *square(pd_x, via_y, tech.VIA))
        half = STACK_PAD // 2
        self.rect("metal4", pd_x - half, min(pd_y, via_y) - half, pd_x + half, max(pd_y, via_y) + half)

        # INJ runs on Metal4 under the right column to the INJ line
        route_x, line_y = track_x(INJ_STACK_TRACK), track_y(self.rows["INJ"])
        half = INJ_ROUTE_WIDTH // 2
        self.rect("metal4", inj_x, middle - half, route_x + half, middle + half)
        self.rect("metal4", route_x - half, min(middle, line_y) - half, route_x + half, max(middle, line_y) + half)
        self.stack("inj_stack", route_x, line_y)

    # AMPLIFIER AND READOUT
    def plan_band(self):
        """MW1 from the OW trunk side, then MIR and MRD as one diffusion on the shared SF column."""
        groups = {name: self.group(name) for name in ("MW1", "MIR", "MRD")}
        self.check_floor(groups["MW1"], LOAD_SWITCH_GATE_ROW, BAND_FLOOR_ROW)
        self.check_floor(groups["MIR"] + groups["MRD"], READOUT_GATE_ROW, BAND_FLOOR_ROW)
        switches = plan_chain(groups["MW1"], [("OW", "NL")] * len(groups["MW1"]), LOAD_SWITCH_TRACK)

        # The follower starts on VDD when its count is odd, so that it always ends on SF.
        followers = len(groups["MIR"])
        nets = [("SF", "VDD") if followers % 2 == 0 else ("VDD", "SF")] + [("SF", "VDD")] * (followers - 1)
        nets += [("SF", "COL")] * len(groups["MRD"])
        readout = plan_chain(groups["MIR"] + groups["MRD"], nets, switches[-1].right_track + DIFFUSION_GAP)

        end = readout[-1].right_track
        if end > BAND_LAST_TRACK:
            spans = {}
            for slot in switches + readout:
                spans[slot.unit.group] = spans.get(slot.unit.group, 0) + slot.right_track - slot.left_track
            widest = max(spans, key=spans.get)
            taken = ", ".join(f"{name} takes {spans[name]} tracks with {describe(groups[name])}" for name in groups)
            raise self.error(f"transistors.{widest}.units",
                             f"the amplifier band holds tracks {LOAD_SWITCH_TRACK} to {BAND_LAST_TRACK}, and the "
                             f"devices need tracks up to {end} ({taken})")
        return switches, readout

    def draw_amplifier(self):
        vdd = COLUMN_LINES["VDD"]
        col = COLUMN_LINES["COL"]
        switch_slots, readout_slots = self.plan_band()

        # MW1: sources on OW, drains on NL, gates from the WRITE_LOAD line above
        switches = self.place_chain(switch_slots, LOAD_SWITCH_GATE_ROW)
        for device in switches:
            self.met1(device.gate_track, LOAD_SWITCH_GATE_ROW, self.rows["WRITE_LOAD"])
            self.via1(device.gate_track, self.rows["WRITE_LOAD"])
        nl = columns(switches, "NL")

        # MIR: drains on VDD, sources on SF, gates on OW. MRD: drains on SF, sources on COL, gates from READ
        readout = self.place_chain(readout_slots, READOUT_GATE_ROW)
        follower_gates = [device.gate_track for device in readout if device.group == "MIR"]
        for device in readout:
            if device.group == "MRD":
                self.met1(device.gate_track, self.rows["READ"], READOUT_GATE_ROW)
                self.via1(device.gate_track, self.rows["READ"])

        # OW from the trunk to MW1 and the follower gates, then SF, COL and VDD below it
        ow_row = READOUT_GATE_ROW
        self.met2(ow_row, OW_TRACK, max(follower_gates), vias=[OW_TRACK] + columns(switches, "OW") + follower_gates)
        sf = columns(readout, "SF")
        self.met2(ow_row - 1, min(sf), max(sf), vias=sf)
        for net, devices, row in (("NL", switches, ow_row - 2), ("COL", readout, ow_row - 2),
                                  ("VDD", readout, ow_row - 3)):
            for track in columns(devices, net):
                self.reach(devices, track, row)
        if len(nl) > 1:
            self.met2(ow_row - 2, min(nl), max(nl), vias=nl)
        select = columns(readout, "COL")
        self.met2(ow_row - 2, min(select), col, vias=select + [col])
        supply = columns(readout, "VDD")
        self.met2(ow_row - 3, vdd, max(supply), vias=[vdd] + supply)
        self.nl_track = nl[0]

    # LOAD
    def plan_load(self):
        """Gate rows and the load units on each, left to right."""
        rows = {row: [] for row in LOAD_ROWS}
        for name, line in TRIM_LINES.items():
            row = ROW_LINES[line]
            rows[row] += self.group(name)
            end = self.load_end(rows[row])
            if end > LOAD_LAST_TRACK:
                raise self.error(f"transistors.{name}.units",
                                 f"{describe(self.group(name))} on the {line} row need tracks {LOAD_FIRST_TRACK} to "
                                 f"{end}, and the row ends at track {LOAD_LAST_TRACK}")
        base = list(self.group("MBI"))
        for row in LOAD_ROWS:
            while base and self.load_end(rows[row] + base[:1]) <= LOAD_LAST_TRACK:
                rows[row].append(base.pop(0))
        if base:
            total = len(self.group("MBI"))
            raise self.error("transistors.MBI.units",
                             f"{total - len(base)} of {describe(self.group('MBI'))} fit beside the trim units on "
                             f"load rows {', '.join(str(row) for row in LOAD_ROWS)}")

        chains = sorted(((row, units) for row, units in rows.items() if units), reverse=True)
        for (upper_row, upper), (lower_row, lower) in zip(chains, chains[1:]):
            need = self.chain_pitch(upper, lower)
            if (upper_row - lower_row) * tech.TRACK_PITCH < need:
                widest = max(upper, key=lambda unit: unit.w_um)
                raise self.error(f"transistors.{widest.group}.w_um",
                                 f"the load chain on row {upper_row} needs {need} nm down to the gate row of the "
                                 f"chain below, and row {lower_row} is {(upper_row - lower_row) * tech.TRACK_PITCH} nm away")
        lowest_row, lowest = chains[-1]
        self.check_floor(lowest, lowest_row, LOAD_FLOOR_ROW)
        return [(row, rows[row]) for row in LOAD_ROWS if rows[row]]

    def load_end(self, units):
        return plan_chain(units, [("NL", "VDD")] * len(units), LOAD_FIRST_TRACK)[-1].right_track

    def chain_pitch(self, upper, lower):
        """Distance in nm that a chain needs from its gate row down to the gate row of the chain below."""
        below = {}
        for unit in upper:
            for layer, (low, _) in unit_extents(unit).items():
                below[layer] = min(below.get(layer, 0), low)
        # The VDD columns reach down to their via row two rows under the gate.
        landing = tech.VIA // 2 + tech.MET1_VIA1_ENCLOSURE[1]
        below["metal1"] = min(below["metal1"], -2 * tech.TRACK_PITCH - landing)
        above = {}
        for unit in lower:
            for layer, (_, high) in unit_extents(unit).items():
                above[layer] = max(above.get(layer, 0), high)
        return max(space - below[upper_layer] + above[lower_layer]
                   for (upper_layer, lower_layer), space in CHAIN_SPACINGS.items())

    def draw_load(self):
        vdd = COLUMN_LINES["VDD"]
        lowest = None
        for gate_row, units in self.plan_load():
            devices = self.chain(units, [("NL", "VDD")] * len(units), LOAD_FIRST_TRACK, gate_row)
            nl, supply = columns(devices, "NL"), columns(devices, "VDD")
            pin_row = gate_row - 1
            if len(nl) > 1:
                self.met2(pin_row, min(nl), max(nl), vias=nl)
            for track in supply:
                self.reach(devices, track, gate_row - 2)
            # The VDD row under the NL row covers it end to end, and a chain without a line on its gate row
            # gets a VDD row there, so that NL sees no sample line.
            self.met2(gate_row - 2, min(nl), vdd, vias=[vdd] + supply)
            if gate_row not in ROW_LINES.values():
                self.met2(gate_row, min(nl), vdd, vias=[vdd])

            # Trim gates take the line on their own row, base gates tie to the VDD strip beside them.
            for device in devices:
                if device.group == "MBI":
                    tie = device.source_track if device.left_net == "VDD" else device.drain_track
                    self.met1(tie, pin_row, gate_row)
                    self.met1_across(gate_row, device.gate_track, tie)
                else:
                    self.via1(device.gate_track, gate_row)
            lowest = pin_row if lowest is None else min(lowest, pin_row)

        # Substrate tap under the chains, fed from the GND row
        tap_track, tap_row = LOAD_TAP
        self.place("substrate_tap", "tap_load", track_x(tap_track), track_y(tap_row))
        self.met1(tap_track, GROUND_ROW, tap_row)
        gnd = COLUMN_LINES["GND"]
        self.met2(GROUND_ROW, gnd, GROUND_ROW_LAST_TRACK, vias=[gnd, tap_track])

        # NL trunk from the lowest chain up to MW1
        if LOAD_FIRST_TRACK != self.nl_track:
            raise ArupixError("the NL trunk must meet MW1's first NL column")
        self.met1(LOAD_FIRST_TRACK, lowest, LOAD_SWITCH_GATE_ROW - 1)

    def check_lines(self):
        """No gate contact and no column of another net lands on a line that crosses the whole cell."""
        for device in self.units.values():
            for name, track in COLUMN_LINES.items():
                nets = {device.source_track: device.left_net, device.drain_track: device.right_net}
                if device.gate_track == track or nets.get(track, name) != name:
                    raise self.error(f"transistors.{device.group}.units",
                                     f"{device.name} has a contact on track {track}, the {name} line")

    # GROUND SHEETS
    def draw_ground(self):
        """The Metal3 sheet and the Metal5 plate, both on GND, with their holes, and the stacks that tie them."""
        x_ow = track_x(OW_TRACK)
        self.sheet_holes.append((x_ow - OW_SLOT_HALF_WIDTH, 0, x_ow + OW_SLOT_HALF_WIDTH, CELL_SIZE))
        for box in sheet((0, 0, CELL_SIZE, CELL_SIZE), self.sheet_holes):
            self.rect("metal3", *box)
        for box in sheet((0, 0, CELL_SIZE, CELL_SIZE), self.plate_holes):
            self.rect("metal5", *box)
        for m, n in SHEET_VIAS:
            self.via2(m, n)
        for index, x in enumerate(GROUND_STACKS_X):
            for row, y in enumerate(GROUND_STACKS_Y):
                self.place("ground_stack", f"ground{index}_{row}", x, y)

    # IMPLANTS
    def draw_implants(self):
        """Thick gate oxide over the whole cell except a hole round the diode and its ring."""
        centre_x, centre_y = track_x(DIODE_CENTRE[0]), track_y(DIODE_CENTRE[1])
        hole = ring_offset(self.diode_params) + RING_ACTIV // 2 + tech.TGO_ACTIV_SPACE
        x0, x1 = centre_x - hole, centre_x + hole
        y0, y1 = centre_y - hole, centre_y + hole
        for box in sheet((0, 0, CELL_SIZE, CELL_SIZE), [(x0, y0, x1, y1)]):
            self.rect("thickgateox", *box)
