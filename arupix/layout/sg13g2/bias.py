import math
from pathlib import Path

from ..bias import Rails, folds, mirror_order
from ..builder import Placed, columns, describe, unit_params
from ..export import fallback_section, write_cell
from . import technology as tech
from .grids import PLACEMENT_RESOLUTION, TRACK_OFFSET_X, track_x, track_y
from .pixel import CELL_SIZE, PixelBuilder, plan_chain
from .templates import NTAP_ACTIV, TAP_ACTIV, diffusion_top, nmos_pin_rows, pmos_tap_row

# FLOORPLAN
# Four Metal2 rails cross the cell, bottom to top: GND on the substrate taps, VRST one row above the
# replica's gate row, VDD on the well-tap row and IREF on the mirror's gate row. The devices start two
# tracks in from the left edge and stop two tracks short of the right edge, so that the NWell stays
# inside the cell. A folded mirror's two Metal1 straps take the next two tracks.
GND_ROW = 1
EDGE_TRACKS = 2
# VRST stays two rows below VDD, because Via1 pads of one track on neighbouring rows are 0.17 um apart,
# under the Metal1 space.
VRST_TO_VDD_ROWS = 2
# We keep the cell within one pixel pitch each way.
CELL_LIMIT = CELL_SIZE
# The one circuit that the floorplan draws
NETS = {"MR": {"drain": "VRST", "gate": "VRST", "source": "GND"},
        "MPR": {"drain": "IREF", "gate": "IREF", "source": "VDD"},
        "MPO": {"drain": "VRST", "gate": "IREF", "source": "VDD"}}


def rows_for(distance):
    return math.ceil(distance / tech.TRACK_PITCH)


def tap_tracks(slot):
    """Tracks of a unit's n-tap contacts, every other track between its columns, in line with its gate."""
    return [track for track in range(slot.left_track + 1, slot.right_track)
            if (track - slot.gate_track) % 2 == 0]


class BiasBuilder(Rails, PixelBuilder):
    """Places and routes vrst_bias with the pixel's templates, grids and routing primitives."""

    metal2 = "metal2"
    metal2_width = tech.MET2_WIDTH
    track_offset_x = TRACK_OFFSET_X

    # PLAN
    def build(self):
        self.check_nets()
        self.plan_rows()
        self.plan_chains()
        self.check_fit()
        self.draw_replica()
        self.draw_mirror()
        self.draw_rails()
        self.draw_oxide()
        return self.layout

    def check_nets(self):
        for name, nets in NETS.items():
            for unit in self.design.group(name)[:1]:
                for terminal, net in nets.items():
                    if getattr(unit, terminal) != net:
                        raise self.error(f"vrst_bias.{name}.{terminal}",
                                         f"the floorplan draws {name} with its {terminal} on {net}")

    def plan_rows(self):
        """Track rows of the rails, from the gate, tap and well spacings."""
        replica = self.design.group("MR")
        mirror = self.design.group("MPR") + self.design.group("MPO")
        width = max(tech.nm(unit.w_um) for unit in replica)
        tap_reach = tech.PSD_NGATE_SPACE + tech.PSD_TAP_ENCLOSURE + TAP_ACTIV // 2
        self.replica_row = GND_ROW + rows_for(width - diffusion_top() + tap_reach)
        vrst_row = self.replica_row + 1

        # The well's lowest edge is the n-tap's, and it keeps the NW.d1 space from the replica's diffusion.
        well_reach = NTAP_ACTIV // 2 + tech.NWELL_NTAP_ENCLOSURE + tech.NWELL_NDIFF_SPACE
        vdd_row = max(self.replica_row + rows_for(well_reach + diffusion_top()), vrst_row + VRST_TO_VDD_ROWS)
        self.tap_row = min(pmos_tap_row(unit_params(unit)) for unit in mirror)
        self.mirror_row = vdd_row - self.tap_row
        self.rows = {"GND": GND_ROW, "VRST": vrst_row, "VDD": vdd_row, "IREF": self.mirror_row}

        # The upper row of a folded mirror has its own VDD and VRST rails above it.
        self.folded = folds(self.design)
        self.upper_rows = {}
        if self.folded:
            upper_vdd = self.mirror_row - self.tap_row
            self.upper_rows = {"IREF": self.mirror_row, "VDD": upper_vdd, "VRST": upper_vdd + 1}

    def plan_chains(self):
        """The replica's chain and the mirror's one or two chains, as slots from the left edge."""
        units = self.design.group("MR")
        self.replica_slots = plan_chain(units, [(unit.drain, unit.source) for unit in units], EDGE_TRACKS)
        reference, output = self.design.group("MPR"), self.design.group("MPO")
        if self.folded:
            half = (len(reference) + 1) // 2
            orders = [(mirror_order(reference[:half], output[:half]), self.rows, False),
                      (mirror_order(output[half:], reference[half:]), self.upper_rows, True)]
        else:
            orders = [(mirror_order(reference, output), self.rows, False)]
        self.mirror_chains = [(plan_chain(units, [(unit.drain, unit.source) for unit in units], EDGE_TRACKS),
                               rails, flipped) for units, rails, flipped in orders]

        last_column = max(slot.right_track for slot in self.replica_slots + self.mirror_slots())
        self.strap_tracks = {"VDD": last_column + EDGE_TRACKS, "VRST": last_column + EDGE_TRACKS + 1}
        self.last_track = last_column + EDGE_TRACKS + (len(self.strap_tracks) if self.folded else 0)

    def mirror_slots(self):
        return [slot for slots, _, _ in self.mirror_chains for slot in slots]

    def check_fit(self):
        """Refuses a design whose cell would be larger than the limit, naming the group that takes most room."""
        width, height = self.cell_box()
        if width > CELL_LIMIT:
            chains = [self.replica_slots] + [slots for slots, _, _ in self.mirror_chains]
            widest = max(chains, key=lambda slots: slots[-1].right_track)
            spans = {}
            for slot in widest:
                spans[slot.unit.group] = spans.get(slot.unit.group, 0) + slot.right_track - slot.left_track
            group = max(spans, key=spans.get)
            units = self.design.group(group)
            raise self.error(f"vrst_bias.{group}.{'units' if len(units) > 1 else 'l_um'}",
                             f"the cell would be {width / 1000:g} um wide, over the {CELL_LIMIT / 1000:g} um limit, "
                             f"and {group} ({describe(units)}) takes {spans[group]} tracks of one row")
        if height > CELL_LIMIT:
            replica = track_y(self.rows["VDD"])
            group = ("MR" if replica > height - replica
                     else max(("MPR", "MPO"), key=lambda name: self.design.group(name)[0].w_um))
            raise self.error(f"vrst_bias.{group}.w_um",
                             f"the cell would be {height / 1000:g} um high, over the {CELL_LIMIT / 1000:g} um limit, "
                             f"with {group} ({describe(self.design.group(group))})")

    # NMOS REPLICA
    def draw_replica(self):
        devices = self.place_chain(self.replica_slots, self.replica_row)
        self.connect(devices, self.design.group("MR"), self.rows)

        # Substrate taps under the GND columns
        for index, track in enumerate(columns(devices, "GND")):
            self.place("substrate_tap", f"tap_gnd{index}", track_x(track), track_y(GND_ROW))

    # PMOS MIRROR
    def draw_mirror(self):
        for slots, rails, flipped in self.mirror_chains:
            devices = [self.pmos(slot, flipped) for slot in slots]
            self.connect(devices, [slot.unit for slot in slots], rails)
            self.tie_reference(devices)

            # Well taps on the VDD rail
            tap_row = rails["VDD"]
            for slot in slots:
                for track in tap_tracks(slot):
                    self.place("ntap", f"tap_{slot.unit.name}_{track}", track_x(track), track_y(tap_row),
                               params={"l": 2 * tech.TRACK_PITCH})
                    self.via1(track, tap_row)
        self.draw_well()

    def pmos(self, slot, flipped):
        """A mirror unit on the IREF gate row, its diffusion below the row or, flipped, above it."""
        params = unit_params(slot.unit)
        row = self.mirror_row
        instance = self.templates["pmos"].generate(name=slot.unit.name, params=params,
                                                   transform="MX" if flipped else "R0")
        self.layout.place(inst=instance, grid=self.placement,
                          mn=[track_x(slot.left_track) // PLACEMENT_RESOLUTION, track_y(row) // PLACEMENT_RESOLUTION])
        side = -1 if flipped else 1
        placed = Placed(slot.unit.name, slot.unit.group, instance, slot.left_track, slot.gate_track,
                        slot.right_track, row, slot.left_net, slot.right_net,
                        [row + side * pin_row for pin_row in nmos_pin_rows(params)])
        self.units[slot.unit.name] = placed
        return placed

    def connect(self, devices, units, rails):
        """Each contact column and gate on Metal1 to the rail of its net, with a Via1 on the rail.

        The IREF columns are left to tie_reference.
        """
        nets = {device.left_net for device in devices} | {device.right_net for device in devices}
        for net in sorted(nets - {"IREF"}):
            for track in columns(devices, net):
                self.reach(devices, track, rails[net])
                self.via1(track, rails[net])
        for device, unit in zip(devices, units):
            self.met1(device.gate_track, device.gate_row, rails[unit.gate])
            self.via1(device.gate_track, rails[unit.gate])

    def tie_reference(self, devices):
        """Each IREF column to the gate of its unit, on Metal2 along the pin row next to the gate row.

        The columns stop short of the gate row, because the other row of a folded mirror has a column of
        another net on the same track.
        """
        for track in columns(devices, "IREF"):
            device = next(device for device in devices if track in (device.source_track, device.drain_track))
            row = min(device.pin_rows, key=lambda pin_row: abs(pin_row - self.mirror_row))
            self.met1(device.gate_track, self.mirror_row, row)
            self.met2(row, track, device.gate_track, vias=[track, device.gate_track])

    def draw_well(self):
        """One NWell rectangle over the wells of every mirror unit and n-tap."""
        x0 = track_x(min(slot.left_track for slot in self.mirror_slots()))
        x1 = track_x(max(slot.right_track for slot in self.mirror_slots()))
        side = tech.CONT // 2 + tech.ACTIV_CONT_ENCLOSURE + tech.NWELL_PDIFF_ENCLOSURE
        tap_rows = [self.rows["VDD"]] + ([self.upper_rows["VDD"]] if self.folded else [])
        reach = NTAP_ACTIV // 2 + tech.NWELL_NTAP_ENCLOSURE
        bottom = track_y(min(tap_rows)) - reach
        if self.folded:
            top = track_y(max(tap_rows)) + reach
        else:
            top = track_y(self.mirror_row) + diffusion_top() + tech.NWELL_PDIFF_ENCLOSURE
        self.rect("nwell", x0 - side, bottom, x1 + side, top)

    # OXIDE
    def draw_oxide(self):
        """Thick gate oxide over the whole cell, taps included, so that every diffusion is a 3.3 V one."""
        width, height = self.cell_box()
        self.rect("thickgateox", 0, 0, width, height)


def write_report(path, bias, builder, gds):
    width, height = builder.cell_box()
    lines = [
        f"# {bias.cell} layout",
        "",
        f"The layout of {bias.cell} on {bias.kit.name} was drawn from {Path(bias.path).as_posix()} and written "
        f"to {gds.name} with top cell {bias.cell}. The cell is {width / 1000:g} um wide and {height / 1000:g} um high.",
        "",
        "The replica MR sits at the bottom on the substrate, with a substrate tap under each GND column. The "
        "mirror pair MPR and MPO sits above it in one NWell, in ABBA order, with n-taps under each unit. The "
        "well keeps the NW.d1 space from the replica's diffusion. Four Metal2 rails cross the whole cell and "
        "carry the port pins.",
        "",
        "When MPR and MPO have two or more equal units each, the mirror folds into two rows that face each "
        "other across the IREF gate row, with the second half of each group in the upper row. The upper row "
        "has VDD and VRST rails of its own, which Metal1 straps at the right edge join to the lower ones. "
        f"This layout is {'folded' if builder.folded else 'in one row'}.",
        "",
        "| rail | Metal2 row | y (um) | pin |",
        "|---|---|---|---|",
    ]
    lines += [f"| {name} | {row} | {track_y(row) / 1000:g} | yes |" for name, row in builder.rows.items()]
    lines += [f"| {name} of the upper row | {builder.upper_rows[name]} | {track_y(builder.upper_rows[name]) / 1000:g} | no |"
              for name in ("VDD", "VRST") if builder.folded]
    lines += [
        "",
        "Devices, taps and grid vias are laygo2 template instances, and the routing is laygo2 wires on the "
        "routing grid. The rails, which run to the cell edges, the NWell and the thick gate oxide are laygo2 "
        "rectangles off the routing grid. klayout.db only wrote the GDS.",
        "",
    ]
    lines += fallback_section(builder.report.fallback)
    Path(path).write_text("\n".join(lines))


def build_bias_layout(bias, build_dir):
    return write_cell(bias, BiasBuilder, build_dir, tech.LAYERS, write_report)
