import numpy as np

from ...errors import ArupixError
from .. import builder
from ..builder import Builder, columns, describe, unit_params
from . import technology as tech
from .grids import PLACEMENT_RESOLUTION, routing_grids, track_x, track_y
from .templates import (NODE_DROP_VIA3_OFFSET, draw_nmos, nmos_pin_rows, nmos_tracks, ring_offset,
                        template_library)

CELL_SIZE = 25000

# FLOORPLAN
# Met2 rows of the lines that cross the whole cell. The sample rows are the memory switch gate rows.
# Rows 40 to 48 carry no line at all, so that the diode node sees none. The rows next to a storage
# node drop carry only the static trim lines or nothing.
SAMPLE_ROWS = [3, 7, 13, 17, 24, 28, 35, 39, 49, 53]
ROW_LINES = {"TRIM0": 12, "TRIM1": 16, "RST": 20, "WRITE_INPUT": 29, "WRITE_LOAD": 30, "READ": 31, "INJ": 52}
# Met1 tracks of the lines that cross the whole cell.
COLUMN_LINES = {"VRST": 1, "GND": 10, "VDD": 34, "COL": 53}

# Memory capacitors: two columns of five on one GND plate, storage-node islands in the channel.
CAP_COLUMNS_X = (3800, 15880)
# Largest plate that one cell's place holds, W by L in nm
CAP_SLOT = (8880, 4160)
CAP_ROW_PITCH = 5000
CAP_FIRST_ROW_Y = 420
NODE_TRACK = 31
# The top plates stop short of the capm edges that face a shield, to keep the 0.4 um spacing that
# met4 wider than 3 um needs.
TOP_PLATE_INSET = 150
SHIELD_HALF_HEIGHT = 170
SHIELD_VIAS = 3
# Met4 beside a plate wider than 3 um keeps 0.4 um from it.
LARGE_MET4_SPACE = 400
CHANNEL_SHIELD_WIDTH = 300
TAB_HALF_HEIGHT = 165
PLATE_VIA_ROW = 0
PLATE_VIA_TRACKS = (12, 36)
# Magic grows a via2 to its contact size, so the plate vias sit 20 nm below row 0 to keep 0.1 um from capm.
PLATE_VIA_Y = 180

# Memory switches: source on the island track, drain on the OW trunk.
SWITCH_SOURCE_TRACK = NODE_TRACK
OW_TRACK = 33

# Front end, in the band without lines
PD_ROW = 44
DIODE_CENTRE = (14, PD_ROW)
RESET_SOURCE_TRACK = 6
RESET_GATE_ROW = 42
INPUT_FIRST_TRACK = 20
INPUT_SWITCH_TRACK = 26
# Injection capacitor: its met3 plate is the PD side and drops to met2 by a tab below the capm.
CINJ_X = 1300
CINJ_VIA_TRACK = 4
CINJ_CAPM_GAP = 200
INJ_ISLAND_TRACK = 3

# Amplifier and readout, right of the OW trunk in the same band. MIR and MRD share a gate row so that
# they can share the SF column.
LOAD_SWITCH_TRACK = 35
LOAD_SWITCH_GATE_ROW = 47
READOUT_GATE_ROW = 46
BAND_LAST_TRACK = 52
# No device of the two bands reaches below the shield row under them.
BAND_FLOOR_ROW = 40
INPUT_SWITCH_LAST_TRACK = 30

# Load chains below the OW band, filled in this order. The trim rows come first and hold their trim
# units at the left end. Every chain starts on the NL trunk.
LOAD_ROWS = [16, 12, 6, 23, 27]
TRIM_LINES = {"MBT1": "TRIM1", "MBT0": "TRIM0"}
LOAD_FIRST_TRACK = 35
LOAD_LAST_TRACK = 52
# The plate-via met2 runs on row 0 up to track 36.
LOAD_FLOOR_ROW = 1
# A tap under the chains, fed from the plate-via GND row. Without it the far end of a full lower chain is
# more than 15 um from any tap, which breaks the latch-up rule LU.2.
LOAD_TAP = (35, 1)

# Two diffusions that share no contact column sit this many tracks apart.
DIFFUSION_GAP = 2
# Spacings between a chain and the gate row of the chain below it, upper layer first
CHAIN_SPACINGS = {("poly", "poly"): 210, ("met1", "met1"): 140, ("li", "li"): 170, ("licon", "licon"): 170,
                  ("diff", "poly"): 75, ("diff", "licon"): 190}

# Grounded met2 rows between the front end and the sample lines that bound its band
FRONT_END_SHIELD_ROWS = (40, 48)
FRONT_END_SHIELD_TRACKS = (2, 30)
# The same rows on VDD right of the trunk, between those sample lines and the OW devices
AMPLIFIER_SHIELD_LAST_TRACK = 52
# Static met2 between a switching line and the storage-node island two rows above it
ISLAND_SHIELD_ROWS = (21, 32)
ISLAND_SHIELD_FIRST_TRACK = 29

SUBSTRATE_TAPS = [(10, 10), (10, 30), (52, 38)]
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
    return min(extents[layer][0] for layer in ("diff", "poly", "licon", "li", "met1"))


def plan_chain(units, nets, first_track):
    return builder.plan_chain(units, nets, first_track, nmos_tracks, DIFFUSION_GAP)


class PixelBuilder(Builder):
    metal1 = "met1"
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

    # ROUTING
    def via2(self, m, n):
        return self.layout.via(grid=self.grids["m3m2"], mn=np.array([m, n]))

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
        self.draw_implants()
        return self.layout

    def check_plan(self):
        cells = self.design.cells
        if cells > len(SAMPLE_ROWS):
            raise self.error("cells", f"the floorplan holds {len(SAMPLE_ROWS)} cells, not {cells}")
        for capacitor in self.design.capacitors:
            if capacitor.group == "CM" and (tech.nm(capacitor.w_um) > CAP_SLOT[0]
                                            or tech.nm(capacitor.l_um) > CAP_SLOT[1]):
                raise self.error("capacitors.CM", f"{capacitor.w_um} x {capacitor.l_um} um does not fit the "
                                                  f"{CAP_SLOT[0] / 1000:g} x {CAP_SLOT[1] / 1000:g} um cap slot")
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
            self.port(name, "met2", 0, y - half2, CELL_SIZE, y + half2)
        for name, track in COLUMN_LINES.items():
            x = track_x(track)
            self.port(name, "met1", x - half1, 0, x + half1, CELL_SIZE)
        self.rows = rows

    # MEMORY CAPACITORS
    def cap_origin(self, index):
        column, row = index % 2, index // 2
        return CAP_COLUMNS_X[column], CAP_FIRST_ROW_Y + row * CAP_ROW_PITCH

    def draw_capacitors(self):
        enclosure = tech.CAPM_MET3_ENCLOSURE
        memory = [capacitor for capacitor in self.design.capacitors if capacitor.group == "CM"]
        width = max(tech.nm(capacitor.w_um) for capacitor in memory)
        length = max(tech.nm(capacitor.l_um) for capacitor in memory)
        # The plates run to the top and bottom edges and merge with the neighbours' plates. Separate plates
        # would face the next cell's capm across the edge and break the bottom-plate spacing rules.
        for column_x in CAP_COLUMNS_X:
            self.rect("met3", column_x - enclosure, 0, column_x + width + enclosure, CELL_SIZE)
        for index, capacitor in enumerate(memory):
            x, y = self.cap_origin(index)
            plate_width, plate_length = tech.nm(capacitor.w_um), tech.nm(capacitor.l_um)
            self.place("mim", capacitor.name, x, y,
                       params={"w": plate_width, "l": plate_length, "top_inset": TOP_PLATE_INSET})
            self.storage_node(index, x, y, plate_width, plate_length)
        self.draw_shields(width, length, len(memory))
        for track in PLATE_VIA_TRACKS:
            self.plate_via(track_x(track), PLATE_VIA_Y)
        gnd = COLUMN_LINES["GND"]
        self.met2(PLATE_VIA_ROW, gnd, PLATE_VIA_TRACKS[-1], vias=[gnd])

    def plate_via(self, x, y):
        half = tech.VIA2 // 2
        self.rect("via2", x - half, y - half, x + half, y + half)
        met2_x, met2_y = tech.VIA2_MET2_ENCLOSURE
        self.rect("met2", x - half - met2_x, y - half - met2_y, x + half + met2_x, y + half + met2_y)
        pad = half + tech.VIA2_MET3_ENCLOSURE
        self.rect("met3", x - pad, y - pad, x + pad, y + pad)

    def draw_shields(self, width, length, cells):
        """Grounded met4 between the top plates of cells that sit one above the other.

        Each strip reaches into the channel to meet the strip that runs down that side of it.
        """
        rows = (cells + 1) // 2
        centres = [(CAP_FIRST_ROW_Y + row * CAP_ROW_PITCH + length + CAP_FIRST_ROW_Y + (row + 1) * CAP_ROW_PITCH) // 2
                   for row in range(rows - 1)]
        left, right = CAP_COLUMNS_X
        spans = [(left - tech.CAPM_MET3_ENCLOSURE, left + width + LARGE_MET4_SPACE + CHANNEL_SHIELD_WIDTH),
                 (right - LARGE_MET4_SPACE - CHANNEL_SHIELD_WIDTH, right + width + tech.CAPM_MET3_ENCLOSURE)]
        half = tech.VIA3 // 2
        step = (width - 2000) // (SHIELD_VIAS - 1)
        for column_x, (x0, x1) in zip(CAP_COLUMNS_X, spans):
            for centre in centres:
                self.rect("met4", x0, centre - SHIELD_HALF_HEIGHT, x1, centre + SHIELD_HALF_HEIGHT)
                for index in range(SHIELD_VIAS):
                    x = column_x + 1000 + index * step
                    self.rect("via3", x - half, centre - half, x + half, centre + half)

        # Channel strips, broken where a storage tab crosses. A piece that meets no row strip would
        # float, so it is left out.
        sides = [(left + width + LARGE_MET4_SPACE, 0), (right - LARGE_MET4_SPACE - CHANNEL_SHIELD_WIDTH, 1)]
        gap = TAB_HALF_HEIGHT + LARGE_MET4_SPACE
        for x0, parity in sides:
            cuts = sorted(self.tab_y(index) for index in range(cells) if index % 2 == parity)
            edges = [0] + [edge for tab in cuts for edge in (tab - gap, tab + gap)] + [CELL_SIZE]
            for bottom, top in zip(edges[0::2], edges[1::2]):
                if any(bottom < centre < top for centre in centres):
                    self.rect("met4", x0, bottom, x0 + CHANNEL_SHIELD_WIDTH, top)

    def tab_y(self, index):
        return track_y(SAMPLE_ROWS[index] - 2) + NODE_DROP_VIA3_OFFSET

    def storage_node(self, index, cap_x, cap_y, width, length):
        """Met4 from the top plate across to the island where the node drops to the switch source."""
        self.place("node_drop", f"node{index}", track_x(NODE_TRACK), track_y(SAMPLE_ROWS[index] - 2))
        tab_y = self.tab_y(index)
        half = TAB_HALF_HEIGHT
        if not cap_y + half + TOP_PLATE_INSET <= tab_y <= cap_y + length - half - TOP_PLATE_INSET:
            raise self.error("capacitors.CM.l_um", f"storage node {index} cannot reach its capacitor plate")
        node_x = track_x(NODE_TRACK)
        if index % 2 == 0:
            self.rect("met4", cap_x + width - 10, tab_y - half, node_x + half, tab_y + half)
        else:
            self.rect("met4", node_x - half, tab_y - half, cap_x + 10, tab_y + half)

    # MEMORY SWITCHES
    def draw_switches(self):
        switches = self.group("MS")
        for index, unit in enumerate(switches):
            gate_row = SAMPLE_ROWS[index]
            device = self.nmos(unit, SWITCH_SOURCE_TRACK, gate_row)
            if device.drain_track != OW_TRACK:
                raise self.error("transistors.MS.l_um", f"{unit.l_um:g} um does not span tracks "
                                                        f"{SWITCH_SOURCE_TRACK} to {OW_TRACK}")
            self.via1(device.gate_track, gate_row)
            # The island's via2 sits on this via1, so the storage node has no met2 run of its own.
            self.via1(SWITCH_SOURCE_TRACK, gate_row - 2)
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

        # PD: injection tab, reset, diode, input gates
        self.met2(PD_ROW, CINJ_VIA_TRACK, max(gates), vias=[reset.drain_track, centre_m] + gates)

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

        # Shields of the front-end band and of the islands next to RST and READ
        first, last = FRONT_END_SHIELD_TRACKS
        for row in FRONT_END_SHIELD_ROWS:
            self.met2(row, first, last, vias=[gnd, centre_m - ring_tracks, ring_right])
        vdd = COLUMN_LINES["VDD"]
        for row in FRONT_END_SHIELD_ROWS:
            self.met2(row, vdd, AMPLIFIER_SHIELD_LAST_TRACK, vias=[vdd])
        for row in ISLAND_SHIELD_ROWS:
            self.met2(row, ISLAND_SHIELD_FIRST_TRACK, vdd, vias=[vdd])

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
        capacitor = next(c for c in self.design.capacitors if c.group == "CINJ")
        width, length = tech.nm(capacitor.w_um), tech.nm(capacitor.l_um)
        via_y = track_y(PD_ROW)
        capm_y = via_y + tech.VIA2 // 2 + CINJ_CAPM_GAP
        self.place("mim", capacitor.name, CINJ_X, capm_y, params={"w": width, "l": length})

        # PD plate down to the PD row
        self.via2(CINJ_VIA_TRACK, PD_ROW)
        pad = tech.VIA2 // 2 + tech.VIA2_MET3_ENCLOSURE
        via_x = track_x(CINJ_VIA_TRACK)
        self.rect("met3", via_x - pad, via_y - pad, via_x + pad, capm_y)

        # top plate up to the INJ island, which must clear the plate rules
        inj_row = self.rows["INJ"]
        self.place("node_drop", "node_inj", track_x(INJ_ISLAND_TRACK), track_y(inj_row))
        island_bottom = track_y(inj_row) - 250
        if island_bottom - (capm_y + length) < tech.CAPM_FOREIGN_MET3_SPACE:
            raise self.error("capacitors.CINJ.l_um", "the INJ island is too close to the injection capacitor")
        strap_x = track_x(INJ_ISLAND_TRACK)
        self.rect("met4", strap_x - 165, capm_y + length // 2, strap_x + 165,
                  track_y(inj_row) + NODE_DROP_VIA3_OFFSET + 165)

    # AMPLIFIER AND READOUT
    def plan_band(self):
        """MW1 from the NL trunk, then MIR and MRD as one diffusion on the shared SF column."""
        groups = {name: self.group(name) for name in ("MW1", "MIR", "MRD")}
        self.check_floor(groups["MW1"], LOAD_SWITCH_GATE_ROW, BAND_FLOOR_ROW)
        self.check_floor(groups["MIR"] + groups["MRD"], READOUT_GATE_ROW, BAND_FLOOR_ROW)
        switches = plan_chain(groups["MW1"], [("NL", "OW")] * len(groups["MW1"]), LOAD_SWITCH_TRACK)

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

        # MW1: drains on NL, sources on OW, gates from the WRITE_LOAD line below
        switches = self.place_chain(switch_slots, LOAD_SWITCH_GATE_ROW)
        for device in switches:
            self.met1(device.gate_track, self.rows["WRITE_LOAD"], LOAD_SWITCH_GATE_ROW)
            self.via1(device.gate_track, self.rows["WRITE_LOAD"])

        # MIR: drains on VDD, sources on SF, gates on OW. MRD: drains on SF, sources on COL, gates from READ
        readout = self.place_chain(readout_slots, READOUT_GATE_ROW)
        follower_gates = [device.gate_track for device in readout if device.group == "MIR"]
        for device in readout:
            if device.group == "MRD":
                self.met1(device.gate_track, self.rows["READ"], READOUT_GATE_ROW)
                self.via1(device.gate_track, self.rows["READ"])

        # OW from the trunk to MW1 and the follower gates, then SF, NL, COL and VDD below it
        ow_row = READOUT_GATE_ROW
        self.met2(ow_row, OW_TRACK, max(follower_gates), vias=[OW_TRACK] + columns(switches, "OW") + follower_gates)
        sf = columns(readout, "SF")
        self.met2(ow_row - 1, min(sf), max(sf), vias=sf)
        for net, devices, row in (("NL", switches, ow_row - 2), ("COL", readout, ow_row - 2),
                                  ("VDD", readout, ow_row - 3)):
            for track in columns(devices, net):
                self.reach(devices, track, row)
        nl = columns(switches, "NL")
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
        below["met1"] = min(below["met1"], -2 * tech.TRACK_PITCH - tech.VIA1 // 2 - tech.VIA1_MET1_ENCLOSURE[1])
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
            self.met2(gate_row - 2, vdd, max(supply), vias=[vdd] + supply)

            # Trim gates take the line on their own row, base gates tie to the VDD strip beside them.
            for device in devices:
                if device.group == "MBI":
                    tie = device.source_track if device.left_net == "VDD" else device.drain_track
                    self.met1(tie, pin_row, gate_row)
                    self.met1_across(gate_row, device.gate_track, tie)
                else:
                    self.via1(device.gate_track, gate_row)
            lowest = pin_row if lowest is None else min(lowest, pin_row)

        # Substrate tap under the chains
        tap_track, tap_row = LOAD_TAP
        self.place("substrate_tap", "tap_load", track_x(tap_track), track_y(tap_row))
        self.met1(tap_track, PLATE_VIA_ROW, tap_row)
        self.via1(tap_track, PLATE_VIA_ROW)

        # NL trunk from the lowest chain up to MW1
        if LOAD_FIRST_TRACK != self.nl_track:
            raise ArupixError("the NL trunk must meet MW1's first drain column")
        self.met1(LOAD_FIRST_TRACK, lowest, LOAD_SWITCH_GATE_ROW - 1)

    # IMPLANTS
    def draw_implants(self):
        """Thick-oxide marker over the whole cell except a hole round the diode and its ring."""
        centre_x, centre_y = track_x(DIODE_CENTRE[0]), track_y(DIODE_CENTRE[1])
        hole = ring_offset(self.diode_params) + 205 + 300
        x0, x1 = centre_x - hole, centre_x + hole
        y0, y1 = centre_y - hole, centre_y + hole
        self.rect("hvi", 0, 0, x0, CELL_SIZE)
        self.rect("hvi", x1, 0, CELL_SIZE, CELL_SIZE)
        self.rect("hvi", x0, 0, x1, y0)
        self.rect("hvi", x0, y1, x1, CELL_SIZE)
