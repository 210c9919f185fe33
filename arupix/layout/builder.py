from dataclasses import dataclass, field

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from ..errors import FieldError
from .drawing import nm
from .grids import placement_grid


@dataclass(frozen=True)
class Slot:
    """Where a unit of a chain goes: its left, gate and right tracks and the nets of its two columns."""
    unit: object
    left_track: int
    gate_track: int
    right_track: int
    left_net: str
    right_net: str


@dataclass
class Placed:
    """A placed transistor unit, its columns and the nets they carry."""
    name: str
    group: str
    instance: object
    source_track: int
    gate_track: int
    drain_track: int
    gate_row: int
    left_net: str
    right_net: str
    pin_rows: list


@dataclass
class Report:
    fallback: list = field(default_factory=list)


def unit_params(unit):
    return {"w": nm(unit.w_um), "l": nm(unit.l_um)}


def plan_chain(units, nets, first_track, nmos_tracks, gap):
    """Units side by side from first_track, each given the two nets of its columns.

    A unit shares its left column with the unit before when that column carries one of its nets and
    both have the same width, so that their contacts coincide. Otherwise it starts a new diffusion gap
    tracks to the right.
    """
    slots = []
    for unit, (left, right) in zip(units, nets):
        track = first_track
        if slots:
            previous = slots[-1]
            if previous.right_net in (left, right) and previous.unit.w_um == unit.w_um:
                track = previous.right_track
                left, right = previous.right_net, right if left == previous.right_net else left
            else:
                track = previous.right_track + gap
        drain, gate = nmos_tracks(unit_params(unit))
        slots.append(Slot(unit, track, track + gate, track + drain, left, right))
    return slots


def columns(devices, net):
    """Tracks of the contact columns on one net, left to right, each once."""
    tracks = {track for device in devices
              for track, name in ((device.source_track, device.left_net), (device.drain_track, device.right_net))
              if name == net}
    return sorted(tracks)


def describe(units):
    unit = units[0]
    return f"{len(units)} unit{'s' if len(units) > 1 else ''} of {unit.w_um:g} x {unit.l_um:g} um"


class Builder:
    """Places and routes one cell with a kit's templates, grids and NMOS unit.

    A kit's builder sets metal1, metal1_width and placement_resolution, and as static methods template_library,
    routing_grids, track_x, track_y, nmos_tracks, nmos_pin_rows, plan_chain and unit_bottom.
    """

    def __init__(self, design):
        self.design = design
        self.templates = self.template_library()
        self.placement = placement_grid(self.placement_resolution)
        self.grids = self.routing_grids(self.templates)
        self.layout = Design(name=design.cell, libname="arupix")
        self.report = Report()
        self.units = {}

    def error(self, name, message):
        return FieldError(self.design.path, name, message)

    # PRIMITIVES
    def place(self, template, name, x, y, params=None):
        instance = self.templates[template].generate(name=name, params=params)
        self.layout.place(inst=instance, grid=self.placement,
                          mn=[x // self.placement_resolution, y // self.placement_resolution])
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

    def met2(self, n, m0, m1, vias=()):
        """Metal2 along row n from track m0 to m1, with a via1 at each track in vias."""
        if m0 != m1:
            self.layout.route(grid=self.grids["m1m2"], mn=np.array([[m0, n], [m1, n]]))
        for m in sorted(set(vias)):
            self.via1(m, n)

    def met1(self, m, n0, n1):
        if n0 != n1:
            self.layout.route(grid=self.grids["m1m2"], mn=np.array([[m, n0], [m, n1]]))

    def met1_across(self, n, m0, m1):
        """A short horizontal metal1 bridge on row n, for a gate tied to the strip beside it."""
        half = self.metal1_width // 2
        x0, x1 = sorted((self.track_x(m0), self.track_x(m1)))
        y = self.track_y(n)
        self.rect(self.metal1, x0 - half, y - half, x1 + half, y + half)

    # NMOS UNITS
    def nmos(self, unit, source_track, gate_row, nets=("S", "D")):
        params = unit_params(unit)
        drain_offset, gate_offset = self.nmos_tracks(params)
        instance = self.templates["nmos"].generate(name=unit.name, params=params)
        self.layout.place(inst=instance, grid=self.placement,
                          mn=[self.track_x(source_track) // self.placement_resolution,
                              self.track_y(gate_row) // self.placement_resolution])
        placed = Placed(unit.name, unit.group, instance, source_track, source_track + gate_offset,
                        source_track + drain_offset, gate_row, nets[0], nets[1],
                        [gate_row + row for row in self.nmos_pin_rows(params)])
        self.units[unit.name] = placed
        return placed

    def place_chain(self, slots, gate_row):
        return [self.nmos(slot.unit, slot.left_track, gate_row, (slot.left_net, slot.right_net)) for slot in slots]

    def chain(self, units, nets, first_track, gate_row):
        return self.place_chain(self.plan_chain(units, nets, first_track), gate_row)

    def reach(self, devices, track, row):
        """Extends a contact column on metal1 to a row outside its own via rows."""
        pin_rows = [n for device in devices if track in (device.source_track, device.drain_track)
                    for n in device.pin_rows]
        if row < min(pin_rows):
            self.met1(track, row, min(pin_rows))
        elif row > max(pin_rows):
            self.met1(track, max(pin_rows), row)

    def group(self, name):
        return [unit for unit in self.design.transistors if unit.group == name]

    def check_floor(self, units, gate_row, floor_row):
        for unit in units:
            if self.track_y(gate_row) + self.unit_bottom(unit) < self.track_y(floor_row):
                raise self.error(f"transistors.{unit.group}.w_um",
                                 f"a unit {unit.w_um:g} um wide on gate row {gate_row} reaches below row "
                                 f"{floor_row}, the floor of its band")
