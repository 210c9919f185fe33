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
SAMPLE_ROWS = [4, 9, 15, 20, 26, 31, 37, 42, 47, 52]
ROW_LINES = {"INJ": 1, "RST": 3, "TRIM0": 10, "TRIM1": 11, "WRITE_INPUT": 12, "WRITE_LOAD": 22, "READ": 23}
# Met1 tracks of the lines that cross the whole cell.
COLUMN_LINES = {"VRST": 1, "GND": 9, "VDD": 34, "COL": 53}

# Memory capacitors: two columns of five on one GND plate, storage-node islands in the channel.
CAP_COLUMNS_X = (3800, 15880)
CAP_ROW_PITCH = 5000
CAP_FIRST_ROW_Y = 420
NODE_TRACK = 31
# Rows between capacitor rows where the plates take a via2, clear of every capm.
PLATE_VIA_ROW = 32
PLATE_VIA_TRACKS = (10, 35)

# Injection capacitor in the strip between neighbouring cap columns.
CINJ_ORIGIN = (1300, 900)
STRIP_TRACK = 3
PD_ROW = 8

# Memory switches: source, gate, drain tracks; the drains form the OW trunk.
SWITCH_SOURCE_TRACK = 30
OW_TRACK = 32

DIODE_CENTRE = (13, PD_ROW)
SUBSTRATE_TAPS = [(9, 15), (9, 40)]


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

    def nmos(self, unit, source_track, gate_row, gate_offset=None):
        params = {"w": tech.nm(unit.w_um), "l": tech.nm(unit.l_um)}
        drain_offset, default_gate = nmos_tracks(params)
        instance = self.templates["nmos"].generate(name=unit.name, params=params)
        self.layout.place(inst=instance, grid=self.placement,
                          mn=[track_x(source_track) // PLACEMENT_RESOLUTION,
                              track_y(gate_row) // PLACEMENT_RESOLUTION])
        gate = source_track + (gate_offset if gate_offset is not None else default_gate)
        placed = Placed(unit.name, instance, source_track, gate, source_track + drain_offset, gate_row)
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

    # PLAN
    def build(self):
        self.check_plan()
        self.draw_lines()
        self.draw_capacitors()
        self.draw_injection()
        self.draw_switches()
        self.draw_front_end()
        self.draw_load()
        self.draw_readout()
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
        # The plates run to the top and bottom edges and merge with the neighbours' plates. Separate plates
        # would face the next cell's capm across the edge and break the bottom-plate spacing rules.
        for column_x in CAP_COLUMNS_X:
            self.rect("met3", column_x - enclosure, 0, column_x + width + enclosure, CELL_SIZE)
        for index, capacitor in enumerate(memory):
            x, y = self.cap_origin(index)
            width, length = tech.nm(capacitor.w_um), tech.nm(capacitor.l_um)
            self.place("mim", capacitor.name, x, y, params={"w": width, "l": length})
            self.storage_node(index, x, y, width, length)
        for track in PLATE_VIA_TRACKS:
            self.via2(track, PLATE_VIA_ROW)
        gnd = COLUMN_LINES["GND"]
        self.met2(PLATE_VIA_ROW, gnd, PLATE_VIA_TRACKS[-1], vias=[gnd])

    def storage_node(self, index, cap_x, cap_y, width, length):
        """Met4 from the top plate across to the island where the node drops to met2."""
        row = SAMPLE_ROWS[index] - 2
        self.place("node_drop", f"node{index}", track_x(NODE_TRACK), track_y(row))
        tab_y = track_y(row) + NODE_DROP_VIA3_OFFSET
        half = 165
        if not cap_y + half <= tab_y <= cap_y + length - half:
            raise ArupixError(f"storage node {index} cannot reach its capacitor plate")
        node_x = track_x(NODE_TRACK)
        if index % 2 == 0:
            self.rect("met4", cap_x + width - 10, tab_y - half, node_x + half, tab_y + half)
        else:
            self.rect("met4", node_x - half, tab_y - half, cap_x + 10, tab_y + half)

    # INJECTION CAPACITOR
    def draw_injection(self):
        capacitor = next(c for c in self.design.capacitors if c.group == "CINJ")
        width, length = tech.nm(capacitor.w_um), tech.nm(capacitor.l_um)
        x, y = CINJ_ORIGIN
        self.place("mim", capacitor.name, x, y, params={"w": width, "l": length})
        node_x = track_x(STRIP_TRACK)

        # bottom plate down to the INJ line
        inj_y = track_y(self.rows["INJ"])
        self.rect("met3", x - tech.CAPM_MET3_ENCLOSURE, inj_y - 165, node_x + 250, y)
        self.via2(STRIP_TRACK, self.rows["INJ"])

        # top plate up to the PD island, which must clear the plate rules
        self.place("node_drop", "node_pd", node_x, track_y(PD_ROW))
        island_bottom = track_y(PD_ROW) - 250
        if island_bottom - (y + length) < tech.CAPM_FOREIGN_MET3_SPACE:
            raise ArupixError("the PD island is too close to the injection capacitor")
        self.rect("met4", node_x - 165, y, node_x + 165, track_y(PD_ROW) + NODE_DROP_VIA3_OFFSET + 165)

    # MEMORY SWITCHES
    def draw_switches(self):
        switches = self.group("MS")
        for index, unit in enumerate(switches):
            gate_row = SAMPLE_ROWS[index]
            device = self.nmos(unit, SWITCH_SOURCE_TRACK, gate_row)
            if device.drain_track != OW_TRACK or device.gate_track != NODE_TRACK:
                raise ArupixError(f"{unit.name}: the switch must span tracks "
                                  f"{SWITCH_SOURCE_TRACK} to {OW_TRACK}")
            self.via1(device.gate_track, gate_row)
            source_row = gate_row - 2
            self.met2(source_row, SWITCH_SOURCE_TRACK, NODE_TRACK, vias=[SWITCH_SOURCE_TRACK])
        first, last = SAMPLE_ROWS[0] - 2, SAMPLE_ROWS[len(switches) - 1] - 1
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

        # PD: island, reset source, diode, input gates
        units = self.group("MIN")
        gates = [20 + 2 * index for index in range(len(units))]
        self.met2(PD_ROW, STRIP_TRACK, max(gates), vias=[4, centre_m] + gates)

        # MRST
        reset = self.group("MRST")[0]
        rst_row = self.rows["RST"]
        device = self.nmos(reset, 4, rst_row)
        self.via1(device.gate_track, rst_row)
        self.met1(device.source_track, rst_row - 1, PD_ROW)
        self.met2(rst_row - 1, COLUMN_LINES["VRST"], device.drain_track,
                  vias=[COLUMN_LINES["VRST"], device.drain_track])

        # MIN: drains on NI, sources on GND
        columns = {}
        for index, unit in enumerate(units):
            left = 19 + 2 * index
            device = self.nmos(unit, left, PD_ROW)
            drain, source = (device.source_track, device.drain_track) if index % 2 == 0 else \
                (device.drain_track, device.source_track)
            columns.setdefault("NI", set()).add(drain)
            columns.setdefault("GND", set()).add(source)
        switch_source = 23
        ni = sorted(columns["NI"] | {switch_source})
        self.met2(PD_ROW - 1, ni[0], ni[-1], vias=ni)
        gnd = sorted(columns["GND"])
        self.met2(PD_ROW - 2, COLUMN_LINES["GND"], gnd[-1], vias=[COLUMN_LINES["GND"]] + gnd)

        # MW2 above the input pair
        unit = self.group("MW2")[0]
        row = self.rows["WRITE_INPUT"]
        device = self.nmos(unit, switch_source, row)
        self.via1(device.gate_track, row)
        self.met1(switch_source, PD_ROW - 1, row - 2)
        ow_row = row + 2
        self.met1(device.drain_track, row - 1, ow_row)
        self.met2(ow_row, device.drain_track, OW_TRACK, vias=[device.drain_track, OW_TRACK])

        for index, (m, n) in enumerate(SUBSTRATE_TAPS):
            self.place("substrate_tap", f"tap{index}", track_x(m), track_y(n))

    # LOAD
    def draw_load(self):
        vdd = COLUMN_LINES["VDD"]
        first = 36

        # MBI: gates and drains on VDD, sources on NL
        base_row = 7
        base = self.chain(self.group("MBI"), first, base_row)
        columns = self.chain_columns(base, first)
        self.met2(base_row - 1, first, max(columns["NL"]), vias=columns["NL"])
        gates = [device.gate_track for device in base]
        self.met2(base_row, vdd, max(gates + columns["VDD"]), vias=[vdd] + gates + columns["VDD"])
        for track in columns["VDD"]:
            self.met1(track, base_row - 1, base_row)

        # MBT0 and MBT1: gates on TRIM0 and TRIM1
        trim_row = self.rows["TRIM0"]
        trim_units = self.group("MBT0") + self.group("MBT1")
        trims = self.chain(trim_units, first, trim_row)
        trim_columns = self.chain_columns(trims, first)
        nl_row = base_row + 1
        self.met2(nl_row, first, max(trim_columns["NL"]), vias=trim_columns["NL"])
        for track in trim_columns["NL"]:
            self.met1(track, trim_row - 1, nl_row)
        for track in trim_columns["VDD"]:
            self.met1(track, trim_row - 1, base_row)
            if track not in columns["VDD"]:
                self.via1(track, base_row)
        for device, unit in zip(trims, trim_units):
            if unit.group == "MBT0":
                self.via1(device.gate_track, trim_row)
            else:
                self.met1(device.gate_track, trim_row, self.rows["TRIM1"])
                self.via1(device.gate_track, self.rows["TRIM1"])

        # MW1: drains on NL, sources on OW
        row = self.rows["WRITE_LOAD"]
        switches = self.chain(self.group("MW1"), first, row)
        switch_columns = self.chain_columns(switches, first, left_net="NL", right_net="OW")
        for device in switches:
            self.via1(device.gate_track, row)
        ow_row, nl_row = 16, 17
        ow = switch_columns["OW"]
        self.met2(ow_row, OW_TRACK, max(ow), vias=[OW_TRACK] + ow)
        nl = switch_columns["NL"]
        if len(nl) > 1:
            self.met2(nl_row, min(nl), max(nl), vias=nl)

        # NL trunk on the first column, from the base units up to MW1
        self.met1(first, base_row - 1, row - 1)

    def chain_columns(self, devices, first, left_net="NL", right_net="VDD"):
        columns = {left_net: [], right_net: []}
        for index, device in enumerate(devices):
            for position, track in enumerate((device.source_track, device.drain_track)):
                net = (left_net, right_net)[(index + position) % 2]
                if track not in columns[net]:
                    columns[net].append(track)
        return columns

    # READOUT
    def draw_readout(self):
        row = self.rows["READ"]
        follower = self.nmos(self.group("MIR")[0], 44, row)
        select = self.nmos(self.group("MRD")[0], follower.drain_track, row)
        self.via1(select.gate_track, row)
        ow_row = row + 2
        self.met1(follower.gate_track, row, ow_row)
        self.met2(ow_row, OW_TRACK, follower.gate_track, vias=[OW_TRACK, follower.gate_track])
        pin_row = 21
        vdd = COLUMN_LINES["VDD"]
        self.met2(pin_row, vdd, follower.source_track, vias=[vdd, follower.source_track])
        col = COLUMN_LINES["COL"]
        self.met2(pin_row, select.drain_track, col, vias=[select.drain_track, col])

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
