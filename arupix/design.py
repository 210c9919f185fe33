from dataclasses import dataclass
from pathlib import Path

import yaml

from .bias import parse_bias
from .errors import FieldError
from .kits import kit_by_name

PORTS_BEFORE_CELLS = ["VDD", "GND", "VRST", "RST", "INJ", "WRITE_LOAD", "WRITE_INPUT"]
PORTS_AFTER_CELLS = ["READ", "TRIM0", "TRIM1", "COL"]

TRANSISTOR_ORDER = ["MRST", "MIN", "MW2", "MW1", "MBI", "MBT0", "MBT1", "MS", "MIR", "MRD"]


@dataclass(frozen=True)
class Transistor:
    name: str
    group: str
    w_um: float
    l_um: float
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Capacitor:
    name: str
    group: str
    w_um: float
    l_um: float
    top: str
    bottom: str


@dataclass(frozen=True)
class Diode:
    name: str
    area_um2: float
    perimeter_um: float
    anode: str
    cathode: str

    @property
    def sides_um(self):
        """The long and short side of a rectangle of the diode's area and perimeter."""
        half = self.perimeter_um / 2
        root = max(half * half - 4 * self.area_um2, 0.0) ** 0.5
        return (half + root) / 2, (half - root) / 2


@dataclass(frozen=True)
class SizedDesign:
    path: str
    kit: object
    cell: str
    cells: int
    transistors: list
    capacitors: list
    diodes: list
    bias: dict
    raw: dict
    reference_bias: object = None

    @property
    def ports(self):
        sample = [f"SAMPLE{index}" for index in range(self.cells)]
        return PORTS_BEFORE_CELLS + sample + PORTS_AFTER_CELLS

    def group(self, name):
        return [device for device in self.transistors + self.capacitors if device.group == name]


def _number(source, group, key, value, low, high=None):
    field = f"{group}.{key}"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FieldError(source, field, f"must be a number, got {value!r}")
    if value < low or (high is not None and value > high):
        bound = f"from {low} to {high}" if high is not None else f"at least {low}"
        raise FieldError(source, field, f"{value} must be {bound}")
    return float(value)


def _net(name, cell_index):
    if name in ("S", "SAMPLE") and cell_index is not None:
        return f"{name}{cell_index}"
    return name


def _require(source, group, data, keys):
    if not isinstance(data, dict):
        raise FieldError(source, group, "must be a mapping")
    for key in keys:
        if key not in data:
            raise FieldError(source, f"{group}.{key}", "missing")


def parse_design(data, source="design"):
    if not isinstance(data, dict):
        raise FieldError(source, "(top)", "the file must hold a mapping of fields")
    _require(source, "", data, ["kit", "cell", "cells", "transistors", "capacitors", "diode", "vrst_bias", "bias"])
    kit = kit_by_name(data["kit"], source)
    cells = data["cells"]
    if isinstance(cells, bool) or not isinstance(cells, int) or not 2 <= cells <= 10:
        raise FieldError(source, "cells", f"must be a whole number from 2 to 10, got {cells!r}")

    transistors = []
    groups = data["transistors"]
    if not isinstance(groups, dict):
        raise FieldError(source, "transistors", "must be a mapping")
    for group in groups:
        if group not in TRANSISTOR_ORDER:
            raise FieldError(source, f"transistors.{group}", "unknown device group")
    for group in TRANSISTOR_ORDER:
        if group not in groups:
            raise FieldError(source, f"transistors.{group}", "missing")
        entry = groups[group]
        label = f"transistors.{group}"
        _require(source, label, entry, ["units", "w_um", "l_um", "drain", "gate", "source"])
        units = entry["units"]
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise FieldError(source, f"{label}.units", f"must be a whole number of at least 1, got {units!r}")
        w_um = _number(source, label, "w_um", entry["w_um"], kit.min_nmos_w_um, 100.0)
        l_um = _number(source, label, "l_um", entry["l_um"], kit.min_nmos_l_um, 20.0)
        cell_indices = range(cells) if entry.get("per_cell") else [None]
        for cell_index in cell_indices:
            for unit in range(units):
                name = group if cell_index is None else f"{group}{cell_index}"
                if units > 1:
                    name = f"{name}_{unit}"
                transistors.append(Transistor(
                    name=name, group=group, w_um=w_um, l_um=l_um,
                    drain=_net(entry["drain"], cell_index), gate=_net(entry["gate"], cell_index),
                    source=_net(entry["source"], cell_index)))

    capacitors = []
    for group in ("CM", "CINJ"):
        label = f"capacitors.{group}"
        if not isinstance(data["capacitors"], dict) or group not in data["capacitors"]:
            raise FieldError(source, label, "missing")
        entry = data["capacitors"][group]
        _require(source, label, entry, ["w_um", "l_um", "top", "bottom"])
        w_um = _number(source, label, "w_um", entry["w_um"], kit.min_mim_side_um, 25.0)
        l_um = _number(source, label, "l_um", entry["l_um"], kit.min_mim_side_um, 25.0)
        cell_indices = range(cells) if entry.get("per_cell") else [None]
        for cell_index in cell_indices:
            name = group if cell_index is None else f"{group}{cell_index}"
            capacitors.append(Capacitor(name=name, group=group, w_um=w_um, l_um=l_um,
                                        top=_net(entry["top"], cell_index),
                                        bottom=_net(entry["bottom"], cell_index)))

    diode_data = data["diode"]
    _require(source, "diode", diode_data, ["D1"])
    entry = diode_data["D1"]
    _require(source, "diode.D1", entry, ["area_um2", "perimeter_um", "anode", "cathode"])
    diode = Diode(name="D1",
                  area_um2=_number(source, "diode.D1", "area_um2", entry["area_um2"], 0.1, 100.0),
                  perimeter_um=_number(source, "diode.D1", "perimeter_um", entry["perimeter_um"], 0.4, 100.0),
                  anode=entry["anode"], cathode=entry["cathode"])

    bias = data["bias"]
    _require(source, "bias", bias, ["reference_current_ua", "column_sink_ua", "column_sink_w_um", "column_sink_l_um",
                                    "trim_code"])
    _number(source, "bias", "reference_current_ua", bias["reference_current_ua"], 0.1, 1000.0)
    _number(source, "bias", "column_sink_ua", bias["column_sink_ua"], 0.1, 100.0)
    _number(source, "bias", "column_sink_w_um", bias["column_sink_w_um"], kit.min_nmos_w_um, 100.0)
    _number(source, "bias", "column_sink_l_um", bias["column_sink_l_um"], kit.min_nmos_l_um, 20.0)
    code = bias["trim_code"]
    if isinstance(code, bool) or code not in (0, 1, 2, 3):
        raise FieldError(source, "bias.trim_code", f"must be 0, 1, 2 or 3, got {code!r}")

    reference_bias = parse_bias(data, source, kit)

    return SizedDesign(path=str(source), kit=kit, cell=data["cell"], cells=cells,
                       transistors=transistors, capacitors=capacitors, diodes=[diode],
                       bias=dict(bias), raw=data, reference_bias=reference_bias)


def review_problems(design):
    """Structural fixes of the design review that a sized design must keep.

    Rendering does not apply these, because a planted fault in the sized file must reach the
    netlist and layout unchanged. The tests and the sizing solver hold the committed file to them.
    """
    groups = design.raw["transistors"]
    problems = []
    if groups["MIN"]["units"] < 2:
        problems.append("transistors.MIN.units: MIN must be drawn as at least two equal units")
    if groups["MBI"]["units"] < 4:
        problems.append("transistors.MBI.units: MBI needs at least four base units")
    if groups["MBT0"]["units"] != 1 or groups["MBT1"]["units"] != 2:
        problems.append("transistors.MBT0.units: the trim segments must be one and two base units")
    base = groups["MBI"]
    for trim in ("MBT0", "MBT1"):
        if (groups[trim]["w_um"], groups[trim]["l_um"]) != (base["w_um"], base["l_um"]):
            problems.append(f"transistors.{trim}.w_um: a trim unit must equal an MBI unit")
    load_ratio = (base["units"] + 3) * base["w_um"] / base["l_um"]
    switch = groups["MW1"]
    switch_ratio = switch["units"] * switch["w_um"] / switch["l_um"]
    if switch_ratio < 4 * load_ratio:
        problems.append(f"transistors.MW1.w_um: MW1 W/L of {switch_ratio:.2f} is less than four times "
                        f"the whole load's {load_ratio:.2f} at code 3")
    memory = groups["MS"]
    if not 1.0 <= memory["w_um"] <= 2.0:
        problems.append(f"transistors.MS.w_um: {memory['w_um']} must be from 1 to 2 um")
    return problems


def load_design(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FieldError(path, "(file)", f"cannot be read: {error.strerror}") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark else ""
        raise FieldError(path, "(file)", f"is not valid YAML{where}") from None
    return parse_design(data, path)
