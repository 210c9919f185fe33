from dataclasses import dataclass, field

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from ..errors import ArupixError
from . import technology as tech
from .grids import PLACEMENT_RESOLUTION, placement_grid, routing_grids, track_x, track_y
from .templates import NODE_DROP_VIA3_OFFSET, nmos_tracks, ring_offset, template_library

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

# Amplifier and readout, right of the OW trunk in the same band
LOAD_SWITCH_TRACK = 35
LOAD_SWITCH_GATE_ROW = 47
FOLLOWER_TRACK = 41
FOLLOWER_GATE_ROW = 46
SELECT_TRACK = 47
SELECT_GATE_ROW = 47

# Load chains below the OW band: gate row and the groups placed on it, left to right.
LOAD_CHAINS = [
    (16, ["MBT1", "MBT1", "MBI"]),
    (12, ["MBT0", "MBI", "MBI"]),
    (6, ["MBI"]),
]
LOAD_FIRST_TRACK = 35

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


@dataclass
class Placed:
    """A transistor unit and the tracks of its source, gate and drain columns."""
    name: str
    instance: object
    source_track: int
    gate_track: int
    drain_track: int
    gate_row: int


@dataclass
class Report:
    fallback: list = field(default_factory=list)


class PixelBuilder:
    def __init__(self, design):
        self.design = design
        self.templates = template_library()
        self.placement = placement_grid()
        self.grids = routing_grids(self.templates)
        self.layout = Design(name=design.cell, libname="arupix")
        self.report = Report()
        self.units = {}

    # PRIMITIVES
    def place(self, template, name, x, y, params=None):
        instance = self.templates[template].generate(name=name, params=params)
        self.layout.place(inst=instance, grid=self.placement,
                          mn=[x // PLACEMENT_RESOLUTION, y // PLACEMENT_RESOLUTION])
        return instance

    def rect(self, layer, x0, y0, x1, y1):
        shape = Rect(xy=[[int(x0), int(y0)], [int(x1), int(y1)]], layer=[layer, "drawing"])
        self.layout.append(shape)
        return shape

    def port(self, name, layer, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1)
        self.layout.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "pin"], netname=name,
                               name=f"pin_{name}"))

    def via1(self, m, n):
        return self.layout.via(grid=self.grids["m1m2"], mn=np.array([m, n]))

    def via2(self, m, n):
        return self.layout.via(grid=self.grids["m3m2"], mn=np.array([m, n]))

    def met2(self, n, m0, m1, vias=()):
        """Met2 along row n from track m0 to m1, with a via1 at each track in vias."""
        if m0 != m1:
            self.layout.route(grid=self.grids["m1m2"], mn=np.array([[m0, n], [m1, n]]))
        for m in vias:
            self.via1(m, n)

    def met1(self, m, n0, n1):
        if n0 != n1:
            self.layout.route(grid=self.grids["m1m2"], mn=np.array([[m, n0], [m, n1]]))

    def met1_across(self, n, m0, m1):
        """A short horizontal met1 bridge on row n, for a gate tied to the strip beside it."""
        half = tech.MET1_WIDTH // 2
        x0, x1 = sorted((track_x(m0), track_x(m1)))
        self.rect("met1", x0 - half, track_y(n) - half, x1 + half, track_y(n) + half)

    def nmos(self, unit, source_track, gate_row):
        params = {"w": tech.nm(unit.w_um), "l": tech.nm(unit.l_um)}
        drain_offset, gate_offset = nmos_tracks(params)
        instance = self.templates["nmos"].generate(name=unit.name, params=params)
        self.layout.place(inst=instance, grid=self.placement,
                          mn=[track_x(source_track) // PLACEMENT_RESOLUTION,
                              track_y(gate_row) // PLACEMENT_RESOLUTION])
        placed = Placed(unit.name, instance, source_track, source_track + gate_offset,
                        source_track + drain_offset, gate_row)
        self.units[unit.name] = placed
        return placed

    def chain(self, units, first_track, gate_row):
        """Units side by side, each sharing its right contact column with the next one's left."""
        placed = []
        track = first_track
        for unit in units:
            device = self.nmos(unit, track, gate_row)
            placed.append(device)
            track = device.drain_track
        return placed

    def group(self, name):
        return [unit for unit in self.design.transistors if unit.group == name]

    def strips(self, devices):
        """Contact columns of a chain from left to right."""
        return [devices[0].source_track] + [device.drain_track for device in devices]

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
            raise ArupixError(f"{self.design.path}: the floorplan holds {len(SAMPLE_ROWS)} cells, not {cells}")
        for capacitor in self.design.capacitors:
            if capacitor.group == "CM" and (tech.nm(capacitor.w_um) > 8880 or tech.nm(capacitor.l_um) > 4160):
                raise ArupixError(f"{self.design.path}: field 'capacitors.CM': {capacitor.w_um} x "
                                  f"{capacitor.l_um} um does not fit the 8.88 x 4.16 um cap slot")
        placed = {}
        for _, groups in LOAD_CHAINS:
            for name in groups:
                placed[name] = placed.get(name, 0) + 1
        for name, count in placed.items():
            if len(self.group(name)) != count:
                raise ArupixError(f"{self.design.path}: field 'transistors.{name}.units': the floorplan "
                                  f"places {count} units, not {len(self.group(name))}")
        for name, count in (("MW1", 2), ("MIR", 2), ("MRD", 2), ("MIN", 2), ("MW2", 1), ("MRST", 1)):
            if len(self.group(name)) != count:
                raise ArupixError(f"{self.design.path}: field 'transistors.{name}.units': the floorplan "
                                  f"places {count} units, not {len(self.group(name))}")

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
            raise ArupixError(f"storage node {index} cannot reach its capacitor plate")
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
                raise ArupixError(f"{unit.name}: the switch must span tracks {SWITCH_SOURCE_TRACK} to {OW_TRACK}")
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
            raise ArupixError(f"{self.design.path}: field 'diode.D1': the guard ring no longer meets the GND line")
        self.place("diode_ring", "D1", track_x(centre_m), track_y(centre_n), params=params)
        self.diode_params = params
        ring_right = centre_m + ring_tracks

        # MRST below the PD row, its gate reached from the RST line below
        reset = self.nmos(self.group("MRST")[0], RESET_SOURCE_TRACK, RESET_GATE_ROW)
        pin_row = RESET_GATE_ROW - 1
        self.met1(reset.gate_track, self.rows["RST"], RESET_GATE_ROW)
        self.via1(reset.gate_track, self.rows["RST"])
        vrst = COLUMN_LINES["VRST"]
        self.met2(pin_row, vrst, reset.source_track, vias=[vrst, reset.source_track])
        self.met1(reset.drain_track, pin_row, PD_ROW)

        # MIN: drains on NI, sources on GND
        units = self.group("MIN")
        devices = self.chain(units, INPUT_FIRST_TRACK, PD_ROW)
        strips = self.strips(devices)
        ni = strips[0::2]
        ground_strips = strips[1::2]
        gates = [device.gate_track for device in devices]

        # PD: injection tab, reset, diode, input gates
        self.met2(PD_ROW, CINJ_VIA_TRACK, max(gates), vias=[reset.drain_track, centre_m] + gates)

        # MW2 beside the input pair, gate reached from the WRITE_INPUT line below
        switch = self.nmos(self.group("MW2")[0], INPUT_SWITCH_TRACK, PD_ROW)
        self.met1(switch.gate_track, self.rows["WRITE_INPUT"], PD_ROW)
        self.via1(switch.gate_track, self.rows["WRITE_INPUT"])
        self.met2(PD_ROW - 2, min(ni), switch.source_track, vias=ni + [switch.source_track])
        self.met2(PD_ROW - 1, ring_right, max(ground_strips), vias=[ring_right] + ground_strips)
        self.met2(PD_ROW - 1, switch.drain_track, OW_TRACK, vias=[switch.drain_track, OW_TRACK])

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
            raise ArupixError("the INJ island is too close to the injection capacitor")
        strap_x = track_x(INJ_ISLAND_TRACK)
        self.rect("met4", strap_x - 165, capm_y + length // 2, strap_x + 165,
                  track_y(inj_row) + NODE_DROP_VIA3_OFFSET + 165)

    # AMPLIFIER AND READOUT
    def draw_amplifier(self):
        vdd = COLUMN_LINES["VDD"]
        col = COLUMN_LINES["COL"]

        # MW1: drains on NL, source on OW, gates from the WRITE_LOAD line below
        switches = self.chain(self.group("MW1"), LOAD_SWITCH_TRACK, LOAD_SWITCH_GATE_ROW)
        nl_strips = self.strips(switches)[0::2]
        ow_strip = self.strips(switches)[1]
        for device in switches:
            self.met1(device.gate_track, self.rows["WRITE_LOAD"], LOAD_SWITCH_GATE_ROW)
            self.via1(device.gate_track, self.rows["WRITE_LOAD"])

        # MIR: drain on VDD, sources on SF, gates on OW
        follower = self.chain(self.group("MIR"), FOLLOWER_TRACK, FOLLOWER_GATE_ROW)
        follower_strips = self.strips(follower)
        follower_gates = [device.gate_track for device in follower]

        # MRD: drain on COL, sources on SF, gates from the READ line below
        select = self.chain(self.group("MRD"), SELECT_TRACK, SELECT_GATE_ROW)
        select_strips = self.strips(select)
        for device in select:
            self.met1(device.gate_track, self.rows["READ"], SELECT_GATE_ROW)
            self.via1(device.gate_track, self.rows["READ"])

        # OW from the trunk to MW1 and the follower gates
        self.met2(FOLLOWER_GATE_ROW, OW_TRACK, max(follower_gates), vias=[OW_TRACK, ow_strip] + follower_gates)
        sf = follower_strips[0::2] + select_strips[0::2]
        self.met2(FOLLOWER_GATE_ROW - 1, min(sf), max(sf), vias=sf)
        self.met2(FOLLOWER_GATE_ROW - 2, min(nl_strips), max(nl_strips), vias=nl_strips)
        self.met2(FOLLOWER_GATE_ROW - 2, select_strips[1], col, vias=[select_strips[1], col])
        self.met2(FOLLOWER_GATE_ROW - 3, vdd, follower_strips[1], vias=[vdd, follower_strips[1]])
        self.nl_track = nl_strips[0]

    # LOAD
    def draw_load(self):
        vdd = COLUMN_LINES["VDD"]
        remaining = {name: list(self.group(name)) for name in ("MBI", "MBT0", "MBT1")}
        lowest = None
        for gate_row, names in LOAD_CHAINS:
            units = [remaining[name].pop(0) for name in names]
            devices = self.chain(units, LOAD_FIRST_TRACK, gate_row)
            strips = self.strips(devices)
            nl, supply = strips[0::2], strips[1::2]
            pin_row = gate_row - 1
            if len(nl) > 1:
                self.met2(pin_row, min(nl), max(nl), vias=nl)
            for track in supply:
                self.met1(track, gate_row - 2, pin_row)
            self.met2(gate_row - 2, vdd, max(supply), vias=[vdd] + supply)

            # Trim gates take the line on their own row, base gates tie to the VDD strip beside them.
            for device, name in zip(devices, names):
                if name == "MBI":
                    tie = device.drain_track if device.drain_track in supply else device.source_track
                    self.met1(tie, pin_row, gate_row)
                    self.met1_across(gate_row, device.gate_track, tie)
                else:
                    if self.rows[name.replace("MBT", "TRIM")] != gate_row:
                        raise ArupixError(f"{name}: the trim unit must sit on its TRIM line")
                    self.via1(device.gate_track, gate_row)
            lowest = pin_row if lowest is None else min(lowest, pin_row)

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
