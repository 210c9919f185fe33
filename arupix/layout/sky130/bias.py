import math
from pathlib import Path

from ..bias import Rails, folds, mirror_order
from ..builder import Placed, columns, unit_params
from ..export import fallback_section, write_cell
from . import technology as tech
from .grids import PLACEMENT_RESOLUTION, TRACK_OFFSET_X, track_x, track_y
from .pixel import PixelBuilder, plan_chain
from .templates import nmos_tracks, pmos_pin_rows, pmos_tap_row

# FLOORPLAN
# Four met2 rails cross the cell, bottom to top: GND on the substrate taps, VRST on the replica's gate row,
# VDD on the well-tap row and IREF on the mirror's gate row. The devices start two tracks in from the left
# edge and stop two tracks short of the right edge, so that the n-well stays inside the cell. A folded
# mirror's two met1 straps take the next two tracks.
GND_ROW = 1
EDGE_TRACKS = 2
# Top edge of the NMOS diffusion, relative to its gate row
NDIFF_TOP = -(tech.POLY_LICON_TO_DIFF + tech.LICON // 2)


def rows_for(distance):
    return math.ceil(distance / tech.TRACK_PITCH)


class BiasBuilder(Rails, PixelBuilder):
    """Places and routes vrst_bias with the pixel's templates, grids and routing primitives."""

    metal2 = "met2"
    metal2_width = tech.MET2_WIDTH
    track_offset_x = TRACK_OFFSET_X

    # PLAN
    def build(self):
        self.plan_rows()
        replica = self.draw_replica()
        mirror = self.draw_mirror()
        last_column = max(device.drain_track for device in replica + mirror)
        self.strap_tracks = {"VDD": last_column + EDGE_TRACKS, "VRST": last_column + EDGE_TRACKS + 1}
        self.last_track = last_column + EDGE_TRACKS + (len(self.strap_tracks) if self.folded else 0)
        self.draw_rails()
        self.draw_marker()
        return self.layout

    def plan_rows(self):
        """Track rows of the rails, from the diffusion, tap and well spacings."""
        replica = self.design.group("MR")
        mirror = self.design.group("MPR") + self.design.group("MPO")
        width = max(tech.nm(unit.w_um) for unit in replica)
        tap_reach = tech.MV_NDIFF_PTAP_SPACE + tech.TAP_HALF
        self.replica_row = GND_ROW + rows_for(width - NDIFF_TOP + tap_reach)

        # The well's lowest edge is the n-tap's, and it keeps the HV spacing from the replica's diffusion.
        well_reach = tech.TAP_HALF + tech.NWELL_NTAP_ENCLOSURE + tech.NWELL_NDIFF_SPACE
        self.vdd_row = self.replica_row + rows_for(well_reach + NDIFF_TOP)
        self.tap_row = min(pmos_tap_row(unit_params(unit)) for unit in mirror)
        self.mirror_row = self.vdd_row - self.tap_row
        self.rows = {"GND": GND_ROW, "VRST": self.replica_row, "VDD": self.vdd_row, "IREF": self.mirror_row}

        # The upper row of a folded mirror has its own VDD and VRST rails above it.
        self.folded = folds(self.design)
        self.upper_rows = {}
        if self.folded:
            upper_vdd = self.mirror_row - self.tap_row
            self.upper_rows = {"IREF": self.mirror_row, "VDD": upper_vdd, "VRST": upper_vdd + 1}

    # NMOS REPLICA
    def draw_replica(self):
        units = self.design.group("MR")
        devices = self.chain(units, [(unit.drain, unit.source) for unit in units], EDGE_TRACKS, self.replica_row)
        self.connect(devices, units, self.rows)

        # Substrate taps under the GND columns
        ground = columns(devices, "GND")
        if not ground:
            raise self.error("vrst_bias.MR.source", "the replica needs a GND column for its substrate taps")
        for index, track in enumerate(ground):
            self.place("substrate_tap", f"tap_gnd{index}", track_x(track), track_y(GND_ROW))
        return devices

    # PMOS MIRROR
    def draw_mirror(self):
        reference, output = self.design.group("MPR"), self.design.group("MPO")
        if self.folded:
            half = (len(reference) + 1) // 2
            rows = [(mirror_order(reference[:half], output[:half]), self.rows, False),
                    (mirror_order(output[half:], reference[half:]), self.upper_rows, True)]
        else:
            rows = [(mirror_order(reference, output), self.rows, False)]
        devices = []
        for units, rails, flipped in rows:
            slots = plan_chain(units, [(unit.drain, unit.source) for unit in units], EDGE_TRACKS)
            placed = [self.pmos(slot, flipped) for slot in slots]
            self.connect(placed, units, rails)

            # Well taps on the VDD rail
            for device in placed:
                self.via1(device.gate_track, rails["VDD"])
            devices += placed
        return devices

    def pmos(self, slot, flipped):
        """A mirror unit on the IREF gate row, its diffusion below the row or, flipped, above it."""
        params = unit_params(slot.unit) | {"tap_row": self.tap_row}
        drain_offset, gate_offset = nmos_tracks(params)
        row = self.mirror_row
        instance = self.templates["pmos"].generate(name=slot.unit.name, params=params,
                                                   transform="MX" if flipped else "R0")
        self.layout.place(inst=instance, grid=self.placement,
                          mn=[track_x(slot.left_track) // PLACEMENT_RESOLUTION, track_y(row) // PLACEMENT_RESOLUTION])
        side = -1 if flipped else 1
        placed = Placed(slot.unit.name, slot.unit.group, instance, slot.left_track, slot.left_track + gate_offset,
                        slot.left_track + drain_offset, row, slot.left_net, slot.right_net,
                        [row + side * pin_row for pin_row in pmos_pin_rows(params)])
        self.units[slot.unit.name] = placed
        return placed

    def connect(self, devices, units, rails):
        """Each contact column and gate on met1 to the rail of its net, with a via1 on the rail."""
        for net in sorted({device.left_net for device in devices} | {device.right_net for device in devices}):
            for track in columns(devices, net):
                self.reach(devices, track, rails[net])
                self.via1(track, rails[net])
        for device, unit in zip(devices, units):
            self.met1(device.gate_track, device.gate_row, rails[unit.gate])
            self.via1(device.gate_track, rails[unit.gate])

    # MARKER
    def draw_marker(self):
        """Thick-oxide marker over the whole cell, taps included, so that every diffusion is a 5 V one."""
        width, height = self.cell_box()
        self.rect("hvi", 0, 0, width, height)


def write_report(path, bias, builder, gds):
    width, height = builder.cell_box()
    lines = [
        f"# {bias.cell} layout",
        "",
        f"The layout of {bias.cell} on {bias.kit.name} was drawn from {Path(bias.path).as_posix()} and written "
        f"to {gds.name} with top cell {bias.cell}. The cell is {width / 1000:g} um wide and {height / 1000:g} um high.",
        "",
        "The replica MR sits at the bottom on the substrate, with a substrate tap under each GND column. The "
        "mirror pair MPR and MPO sits above it in one n-well, in ABBA order, with an n-tap strip under each "
        "unit. The well keeps the HV spacing from the replica's diffusion. Four met2 rails cross the whole "
        "cell and carry the port pins.",
        "",
        "When MPR and MPO have two or more equal units each, the mirror folds into two rows that face each "
        "other across the IREF gate row, with the second half of each group in the upper row. The upper row "
        "has VDD and VRST rails of its own, which met1 straps at the right edge join to the lower ones. "
        f"This layout is {'folded' if builder.folded else 'in one row'}.",
        "",
        "| rail | met2 row | y (um) | pin |",
        "|---|---|---|---|",
    ]
    lines += [f"| {name} | {row} | {track_y(row) / 1000:g} | yes |" for name, row in builder.rows.items()]
    lines += [f"| {name} of the upper row | {builder.upper_rows[name]} | {track_y(builder.upper_rows[name]) / 1000:g} | no |"
              for name in ("VDD", "VRST") if builder.folded]
    lines += [
        "",
        "Devices, taps and grid vias are laygo2 template instances, and the routing is laygo2 wires on the "
        "routing grid. The rails, which run to the cell edges, and the thick-oxide marker are laygo2 "
        "rectangles off the routing grid. klayout.db only wrote the GDS.",
        "",
    ]
    lines += fallback_section(builder.report.fallback)
    Path(path).write_text("\n".join(lines))


def build_bias_layout(bias, build_dir):
    return write_cell(bias, BiasBuilder, build_dir, tech.LAYERS, write_report)
