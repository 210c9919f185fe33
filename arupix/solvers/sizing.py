import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import yaml

from .. import equations, project_path
from ..benches.gain import linear_range
from ..benches.predict import (Element, Extracted, bench_column, node_capacitance, predict, whole_noise,
                               write_amplifier, replica_level as predicted_replica_level)
from ..constants import ELEMENTARY_CHARGE_C
from ..design import parse_design
from ..devices import VSB_V, Geometry, Junction, Plate, TableError, cache_folder, device_tables
from ..equations import EquationError
from ..errors import ArupixError, FieldError
from ..layout import drawable, kit_layout
from ..loads import read_loads
from ..runner import binding_bound, kit_header, load_corners, simulate
from ..spec import load_spec
from .trim import choose, trim_error_pct

# CANDIDATE GRID
# Widths and lengths in um, currents in uA. Every geometry of one corner is characterised in one run.
INPUT_WIDTHS_UM = (0.8, 1.0, 1.2)
LOAD_LENGTHS_UM = (1.9, 2.5, 3.0)
MEMORY_WIDTHS_UM = (1.0, 1.5, 2.0)
SINK_CURRENTS_UA = (1.0, 1.5, 2.0)
LOAD_SWITCH_WIDTHS_UM = (1.0, 1.2, 1.6, 2.0)
REFERENCE_CURRENTS_UA = tuple(round(8.0 * 1.2 ** index, 1) for index in range(13))

# FIXED DEVICES
SWITCH_LENGTH_UM = 0.5
LOAD_WIDTH_UM = 0.42
RESET_SIZE_UM = (0.42, 0.5)
INPUT_SWITCH_SIZE_UM = (1.0, 0.5)
FOLLOWER_SIZE_UM = (2.0, 0.5)
SELECT_SIZE_UM = (2.0, 0.5)
MIRROR_SIZE_UM = (2.0, 2.0)
MIRROR_UNITS = 2
UNITS = {"MRST": 1, "MIN": 2, "MW2": 1, "MW1": 2, "MBI": 4, "MBT0": 1, "MBT1": 2, "MS": 1, "MIR": 2, "MRD": 2}
LOAD_SWITCH_RATIO = 4.0

class SizingError(ArupixError):
    pass


# The first contact column of each chain and the chains of the load, as the floorplan draws them.
# Units alternate orientation along a chain, so each shares its right column with the next unit's left.
FIRST_COLUMN = {"MIN": "drain", "MW1": "drain", "MIR": "source", "MRD": "drain", "MBI": "source",
                "MBT0": "source", "MBT1": "source"}
LOAD_CHAIN_UNITS = 3


def chains(design):
    """Lists of transistor units drawn side by side, each list one chain."""
    groups = {}
    for device in design.transistors:
        groups.setdefault(device.group, []).append(device)
    found = []
    for name, devices in groups.items():
        if name in ("MBI", "MBT0", "MBT1"):
            continue
        if name in FIRST_COLUMN:
            found.append(devices)
        else:
            found += [[device] for device in devices]
    base = groups.get("MBI", [])
    order = groups.get("MBT1", []) + base[:1] + groups.get("MBT0", []) + base[1:]
    found += [order[index:index + LOAD_CHAIN_UNITS] for index in range(0, len(order), LOAD_CHAIN_UNITS)]
    return found


def junction_parameters(design):
    """{device name: {ad, pd, as, ps}} of every unit, from its chain."""
    other = {"drain": "source", "source": "drain"}
    keys = {"drain": ("ad", "pd"), "source": ("as", "ps")}
    parameters = {}
    for chain in chains(design):
        for index, device in enumerate(chain):
            end, shared = kit_layout(design.kit).diffusion(device.w_um, device.l_um)
            first = FIRST_COLUMN.get(device.group, "drain")
            left = first if index % 2 == 0 else other[first]
            values = {}
            for terminal, column in ((left, index), (other[left], index + 1)):
                area, perimeter = end if column in (0, len(chain)) else shared
                values |= dict(zip(keys[terminal], (area, perimeter)))
            parameters[device.name] = values
    return parameters


# DEVICE TABLES
def load_switch_width(load_l_um):
    """Least MW1 unit width of the grid whose two units have four times the whole load's W/L at code 3."""
    load_units = UNITS["MBI"] + UNITS["MBT0"] + UNITS["MBT1"]
    needed = LOAD_SWITCH_RATIO * load_units * LOAD_WIDTH_UM / load_l_um * SWITCH_LENGTH_UM / UNITS["MW1"]
    return least_at_least(LOAD_SWITCH_WIDTHS_UM, needed, "MW1 width")


def injection_plate(kit):
    """The smallest legal MIM plate, W by L in um, on the 5 nm grid."""
    side = kit.min_mim_side_um
    return side, round(max(side, math.ceil(kit.min_mim_area_um2 / side / 0.005 - 1e-9) * 0.005), 4)


def least_at_least(values, bound, what):
    fitting = [value for value in values if value >= bound - 1e-9]
    if not fitting:
        raise SizingError(f"no {what} of {', '.join(f'{value:g}' for value in values)} reaches {bound:.4g}")
    return min(fitting)


def grid_geometries():
    geometries = {Geometry(*RESET_SIZE_UM), Geometry(*INPUT_SWITCH_SIZE_UM), Geometry(*FOLLOWER_SIZE_UM),
                  Geometry(*SELECT_SIZE_UM)}
    geometries |= {Geometry(width, SWITCH_LENGTH_UM) for width in INPUT_WIDTHS_UM + MEMORY_WIDTHS_UM}
    for length in LOAD_LENGTHS_UM:
        geometries |= {Geometry(LOAD_WIDTH_UM, length), Geometry(load_switch_width(length), SWITCH_LENGTH_UM)}
    return sorted(geometries)


def sink_geometry(spec):
    return Geometry(spec.column["sink_w_um"], spec.column["sink_l_um"])


def grid_junctions(kit):
    junctions = set()
    for geometry in grid_geometries():
        for area, perimeter in kit_layout(kit).diffusion(geometry.w_um, geometry.l_um):
            junctions.add(Junction(geometry.w_um, geometry.l_um, area, perimeter))
    return sorted(junctions)


def grid_tables(spec, corner, header, cache):
    diodes = [Plate(spec.diode["area_um2"], spec.diode["perimeter_um"])]
    plates = [Plate(*kit_layout(spec.kit).CAP_SLOT_UM), Plate(*injection_plate(spec.kit))]
    geometries = grid_geometries() + [bench_column(spec).sampler, sink_geometry(spec)]
    return device_tables(spec.kit.name, corner.name, corner.temp_c, header, geometries, grid_junctions(spec.kit), diodes,
                         plates, cache=cache)


# EXTRACTED STAND-IN
def stand_in(design, couplings, source="stand-in"):
    """An Extracted view of the rendered schematic with the drawn diffusion and the wiring of the loads view."""
    kit = design.kit
    junctions = junction_parameters(design)
    elements = []
    for device in design.transistors:
        parameters = {"w": device.w_um, "l": device.l_um} | junctions[device.name]
        nets = tuple(net.lower() for net in (device.drain, device.gate, device.source, "GND"))
        elements.append(Element(f"x{device.name.lower()}", kit.nmos, nets, parameters))
    for capacitor in design.capacitors:
        elements.append(Element(f"x{capacitor.name.lower()}", kit.mim,
                                (capacitor.top.lower(), capacitor.bottom.lower()),
                                {"w": capacitor.w_um, "l": capacitor.l_um}))
    for diode in design.diodes:
        elements.append(Element(f"x{diode.name.lower()}", kit.diode, (diode.anode.lower(), diode.cathode.lower()),
                                {"area": diode.area_um2, "perim": diode.perimeter_um}))
    ports = [port.lower() for port in design.ports]
    return Extracted(str(source), ports, elements, dict(couplings))


# CANDIDATES
@dataclass(frozen=True, order=True)
class Candidate:
    input_w_um: float
    load_l_um: float
    memory_w_um: float
    sink_ua: float

    @property
    def load_switch_w_um(self):
        return load_switch_width(self.load_l_um)


def _transistor(group, w_um, l_um, drain, gate, source, per_cell=False):
    entry = {"units": UNITS[group], "w_um": w_um, "l_um": l_um, "drain": drain, "gate": gate, "source": source}
    if per_cell:
        entry["per_cell"] = True
    return entry


def design_data(spec, candidate, reference_ua, trim_code):
    """The sized design as the mapping that design.parse_design reads."""
    length = SWITCH_LENGTH_UM
    transistors = {
        "MRST": _transistor("MRST", *RESET_SIZE_UM, "VRST", "RST", "PD"),
        "MIN": _transistor("MIN", candidate.input_w_um, length, "NI", "PD", "GND"),
        "MW2": _transistor("MW2", *INPUT_SWITCH_SIZE_UM, "OW", "WRITE_INPUT", "NI"),
        "MW1": _transistor("MW1", candidate.load_switch_w_um, length, "NL", "WRITE_LOAD", "OW"),
        "MBI": _transistor("MBI", LOAD_WIDTH_UM, candidate.load_l_um, "VDD", "VDD", "NL"),
        "MBT0": _transistor("MBT0", LOAD_WIDTH_UM, candidate.load_l_um, "VDD", "TRIM0", "NL"),
        "MBT1": _transistor("MBT1", LOAD_WIDTH_UM, candidate.load_l_um, "VDD", "TRIM1", "NL"),
        "MS": _transistor("MS", candidate.memory_w_um, length, "OW", "SAMPLE", "S", per_cell=True),
        "MIR": _transistor("MIR", *FOLLOWER_SIZE_UM, "VDD", "OW", "SF"),
        "MRD": _transistor("MRD", *SELECT_SIZE_UM, "SF", "READ", "COL"),
    }
    slot = kit_layout(spec.kit).CAP_SLOT_UM
    injection = injection_plate(spec.kit)
    return {
        "kit": spec.kit.name, "cell": "faps_pixel", "cells": spec.cells, "transistors": transistors,
        "capacitors": {"CM": {"w_um": slot[0], "l_um": slot[1], "top": "S", "bottom": "GND", "per_cell": True},
                       "CINJ": {"w_um": injection[0], "l_um": injection[1], "top": "INJ",
                                "bottom": "PD"}},
        "diode": {"D1": {"area_um2": spec.diode["area_um2"], "perimeter_um": spec.diode["perimeter_um"],
                         "anode": "GND", "cathode": "PD"}},
        "vrst_bias": {
            "MR": {"units": UNITS["MIN"], "w_um": candidate.input_w_um, "l_um": length, "drain": "VRST",
                   "gate": "VRST", "source": "GND", "kind": "nmos"},
            "MPR": {"units": MIRROR_UNITS, "w_um": MIRROR_SIZE_UM[0], "l_um": MIRROR_SIZE_UM[1], "drain": "IREF",
                    "gate": "IREF", "source": "VDD", "kind": "pmos"},
            "MPO": {"units": MIRROR_UNITS, "w_um": MIRROR_SIZE_UM[0], "l_um": MIRROR_SIZE_UM[1], "drain": "VRST",
                    "gate": "IREF", "source": "VDD", "kind": "pmos"}},
        "bias": {"reference_current_ua": reference_ua, "column_sink_ua": candidate.sink_ua,
                 "column_sink_w_um": spec.column["sink_w_um"], "column_sink_l_um": spec.column["sink_l_um"],
                 "trim_code": trim_code},
    }


def candidate_design(spec, candidate, reference_ua, trim_code, vrst_v):
    """A candidate with the VRST level that its replica gives at one corner."""
    design = parse_design(design_data(spec, candidate, reference_ua, trim_code), "candidate")
    return replace(design, bias=design.bias | {"vrst_v": vrst_v})


def replica_level(spec, tables, candidate, reference_ua, vdd):
    """VRST at which the candidate's replica carries the reference current, as predict finds it."""
    design = parse_design(design_data(spec, candidate, reference_ua, SCREEN_CODE), "candidate")
    return predicted_replica_level(tables, design, vdd)


# WRITE AMPLIFIER TRANSFER
HALVINGS = 48
CURRENT_POINTS = 400


def _solve(excess, low, high):
    """Elementwise root of an increasing function of an array on [low, high], by a fixed count of halvings."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    for _ in range(HALVINGS):
        middle = 0.5 * (low + high)
        above = excess(middle) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


@dataclass(frozen=True)
class Transfer:
    """DC levels of the write amplifier with both write lines high, in order of rising current."""
    current_a: np.ndarray
    pd: np.ndarray
    ow: np.ndarray
    nl: np.ndarray
    ni: np.ndarray

    def at(self, pd_v):
        """(ow, A) at a diode level, A from the slope of the transfer."""
        step = 0.002
        levels = np.interp([pd_v - step, pd_v, pd_v + step], self.pd, self.ow, left=np.nan, right=np.nan)
        if not np.all(np.isfinite(levels)):
            raise SizingError(f"the diode level {pd_v:.3f} V is off the write amplifier's transfer")
        return float(levels[1]), float((levels[0] - levels[2]) / (2 * step))


def load_units(code):
    return UNITS["MBI"] + (UNITS["MBT0"] if code & 1 else 0) + (UNITS["MBT1"] if code & 2 else 0)


def write_transfer(tables, design, vdd, code):
    groups = design.raw["transistors"]
    load, load_switch, input_switch, input_device = (tables.transistor(groups[group]["w_um"], groups[group]["l_um"])
                                                     for group in ("MBI", "MW1", "MW2", "MIN"))
    load_count, input_count = load_units(code), groups["MIN"]["units"]
    switch_count = groups["MW1"]["units"]
    top = min(vdd, float(VSB_V[-1]))
    highest = 0.98 * load_count * float(load.currents(vdd, vdd, 0.0))
    current = np.geomspace(1e-9, highest, CURRENT_POINTS)
    zeros, tops = np.zeros_like(current), np.full_like(current, top)

    nl = _solve(lambda x: current - load_count * load.currents(vdd - x, vdd - x, x), zeros, tops)
    ow = _solve(lambda v: current - switch_count * load_switch.currents(vdd - v, nl - v, v), zeros, nl)
    ni = _solve(lambda y: current - input_switch.currents(vdd - y, ow - y, y), zeros, ow)
    pd = _solve(lambda v: input_count * input_device.currents(v, ni, 0.0) - current, zeros, np.full_like(current, vdd))
    return Transfer(current, pd, ow, nl, ni)


# RESET RELEASE TRANSIENT
RELEASE_STEP_NS = 0.05
RELEASE_MAX_STEP_NS = 1.0
RELEASE_PROBED = ("pd", "ow")


def stand_in_subcircuit(design, extracted, name):
    """SPICE text of a stand-in, with its wiring as capacitors."""
    lines = [f".subckt {name} {' '.join(extracted.ports)}"]
    for element in extracted.elements:
        parameters = design.kit.instance_parameters(element.model, element.parameters)
        lines.append(f"{element.name} {' '.join(element.nets)} {element.model} {parameters}")
    for index, ((first, second), value) in enumerate(sorted(extracted.couplings.items())):
        lines.append(f"cw{index} {first} {second} {value:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def release_deck(spec, instances, vdd):
    """(circuit, control, sample time in s) of the reset release and the first write slot of every instance.

    instances is a list of (design, extracted); each runs at its own VRST and trim code.
    """
    burst = spec.burst
    reset, edge = burst["reset_ns"], 1.0
    sample_open = reset + burst["sample_fall_ns"]
    stop = reset + burst["write_load_fall_ns"] + 2 * edge

    def line(name, rises, falls):
        return (f"v{name} {name} 0 pwl(0 0 {rises:g}n 0 {rises + edge:g}n {vdd:g} {falls:g}n {vdd:g} "
                f"{falls + edge:g}n 0)")

    circuit = [f"vvdd vdd 0 {vdd:g}", "vinj inj 0 0", "vread read 0 0",
               f"vrst rst 0 pwl(0 {vdd:g} {reset:g}n {vdd:g} {reset + edge:g}n 0)",
               line("write_load", reset, reset + burst["write_load_fall_ns"]),
               line("write_input", reset, reset + burst["write_input_fall_ns"]),
               line("sample0", reset + burst["sample_rise_ns"], sample_open)]
    circuit += [f"vsample{index} sample{index} 0 0" for index in range(1, spec.cells)]
    for index, (design, extracted) in enumerate(instances):
        text = stand_in_subcircuit(design, extracted, f"pixel{index}")
        code = design.bias["trim_code"]
        ports = [port if port not in ("vrst", "trim0", "trim1", "col") else f"{port}_{index}" for port in extracted.ports]
        circuit += [text, f"x{index} {' '.join(ports)} pixel{index}",
                    f"vvrst_{index} vrst_{index} 0 {design.bias['vrst_v']:g}",
                    f"vtrim0_{index} trim0_{index} 0 {vdd if code & 1 else 0:g}",
                    f"vtrim1_{index} trim1_{index} 0 {vdd if code & 2 else 0:g}",
                    f"rcol_{index} col_{index} 0 1e9"]
    saved = " ".join(f"v(x{index}.{net})" for index in range(len(instances)) for net in RELEASE_PROBED)
    control = [f"save {saved}", f"tran {RELEASE_STEP_NS:g}n {stop:g}n 0 {RELEASE_MAX_STEP_NS:g}n", "write release.raw all"]
    return "\n".join(circuit), "\n".join(control), (sample_open - 0.5 * edge) * 1e-9


def release_levels(spec, corner, header, instances, folder):
    """[(pd, ow)] of each instance just before SAMPLE0 opens in the first write slot."""
    circuit, control, sample_s = release_deck(spec, instances, corner.vdd_v)
    run = simulate(folder, spec.kit.name, f"reset release and first write slot at {corner.name}", header, circuit,
                   control, ["release.raw"])
    vectors = {name.lower(): np.real(values) for name, values in run.vectors("release.raw").items()}
    time = vectors.get("time")
    if time is None:
        raise SizingError(f"{run.deck}: no time axis in release.raw; see {run.log}")
    levels = []
    for index in range(len(instances)):
        values = []
        for net in RELEASE_PROBED:
            trace = vectors.get(f"v(x{index}.{net})")
            if trace is None:
                raise SizingError(f"{run.deck}: v(x{index}.{net}) missing from release.raw; see {run.log}")
            values.append(float(np.interp(sample_s, np.abs(time), trace)))
        levels.append(tuple(values))
    return levels


# READ FOLLOWER TRANSFER
READ_POINTS = 200


@dataclass(frozen=True)
class ReadTransfer:
    """DC levels of the follower, row switch and column sink, in order of rising column level."""
    sink_gate: float
    col: np.ndarray
    sf: np.ndarray
    ow: np.ndarray
    current_a: np.ndarray
    sink_saturation_v: float

    def at(self, ow_v):
        if not self.ow[0] <= ow_v <= self.ow[-1]:
            raise SizingError(f"ow at {ow_v:.3f} V is off the follower's transfer")
        col = float(np.interp(ow_v, self.ow, self.col))
        return {"sink_gate": self.sink_gate, "col": col, "sf": float(np.interp(ow_v, self.ow, self.sf)),
                "current_a": float(np.interp(ow_v, self.ow, self.current_a))}

    @property
    def floor_v(self):
        """Least ow that keeps the column sink at its saturation voltage."""
        if not self.col[0] <= self.sink_saturation_v <= self.col[-1]:
            raise SizingError(f"the sink saturation voltage {self.sink_saturation_v:.3f} V is off the column range")
        return float(np.interp(self.sink_saturation_v, self.col, self.ow))


def read_transfer(tables, design, vdd):
    groups, bias = design.raw["transistors"], design.bias
    follower = tables.transistor(groups["MIR"]["w_um"], groups["MIR"]["l_um"])
    select = tables.transistor(groups["MRD"]["w_um"], groups["MRD"]["l_um"])
    sink = tables.transistor(bias["column_sink_w_um"], bias["column_sink_l_um"])
    reference = float(bias["column_sink_ua"]) * 1e-6
    gate = float(_solve(lambda v: sink.currents(v, v, 0.0) - reference, np.zeros(1), np.full(1, vdd))[0])

    top = min(vdd, float(VSB_V[-1]))
    col = np.linspace(0.005, top - 1.0, READ_POINTS)
    current = sink.currents(gate, col, 0.0)
    sf = _solve(lambda v: groups["MRD"]["units"] * select.currents(vdd - col, v - col, col) - current,
                col, np.full_like(col, top))
    ow = _solve(lambda v: groups["MIR"]["units"] * follower.currents(v - sf, vdd - sf, sf) - current,
                sf - 1.0, np.full_like(col, vdd))
    # Saturation voltage as 2 I / gm, which holds from moderate to strong inversion
    saturation = 2 * reference / sink.bias(gate, gate, 0.0)["gm"]
    return ReadTransfer(gate, col, sf, ow, current, saturation)


# FIGURES AT A DIODE LEVEL
LINEARITY = 0.02
SPAN_STEP_V = 0.005
CHARGE_STEP_V = 0.1
SWEEP_E = 30000


def write_point(transfer, pd_v):
    """Operating point of the write amplifier at a diode level, as predict.solve_write gives it."""
    if not transfer.pd[0] <= pd_v <= transfer.pd[-1]:
        raise SizingError(f"the diode level {pd_v:.3f} V is off the write amplifier's transfer")
    point = {name: float(np.interp(pd_v, transfer.pd, getattr(transfer, name))) for name in ("ow", "nl", "ni")}
    point["current_a"] = float(np.exp(np.interp(pd_v, transfer.pd, np.log(transfer.current_a))))
    point["pd"] = pd_v
    return point


def small_signal(tables, design, extracted, column, corner, transfer, reads, pd_v):
    """predict's figures with the diode at pd_v, from the solver's own operating points."""
    write = write_point(transfer, pd_v)
    level = replace(design, bias=design.bias | {"vrst_v": pd_v})
    figures, _ = predict(tables, level, extracted, column, corner.vdd_v, corner.temp_c, write,
                         reads.at(write["ow"]))
    return figures


def input_capacitance(tables, design, extracted, vdd, transfer, pd_v):
    """Cin in F at a diode level, with the Miller terms of that level, as predict takes it."""
    write = write_point(transfer, pd_v)
    level = replace(design, bias=design.bias | {"vrst_v": pd_v})
    _, _, amplifier = write_amplifier(tables, level, vdd, write)
    code = design.bias["trim_code"]
    voltages = {"vdd": vdd, "write_load": vdd, "write_input": vdd, "sample0": vdd, "trim0": vdd * (code & 1),
                "trim1": vdd * (code >> 1), "vrst": pd_v, "pd": pd_v, "ow": write["ow"], "nl": write["nl"],
                "ni": write["ni"], "s0": write["ow"], "gnd": 0.0}
    gains = {"pd": 1.0, "ow": -equations.amplifier_gain(**amplifier), "nl": equations.x_input_gain(**amplifier),
             "ni": equations.y_input_gain(**amplifier)}
    return node_capacitance(tables, level, extracted, "pd", voltages, gains)


def signal_sweep(tables, design, extracted, vdd, transfer, pd_v):
    """(charge in C, OW in V) from the reset level at pd_v as the signal pulls the diode down, to just past
    SWEEP_E.

    Cin is taken every CHARGE_STEP_V and interpolated, and the sweep stops early where it leaves the tables.
    """
    coarse, capacitances, charge = [], [], 0.0
    for level in np.arange(pd_v, transfer.pd[0], -CHARGE_STEP_V):
        try:
            capacitances.append(input_capacitance(tables, design, extracted, vdd, transfer, float(level)))
        except (SizingError, TableError):
            break
        coarse.append(level)
        if len(coarse) > 1:
            charge += 0.5 * (capacitances[-1] + capacitances[-2]) * CHARGE_STEP_V
        if charge > SWEEP_E * ELEMENTARY_CHARGE_C:
            break
    if len(coarse) < 2:
        raise SizingError(f"no signal range below the diode level {pd_v:.3f} V")
    levels = np.arange(pd_v, coarse[-1] - SPAN_STEP_V / 2, -SPAN_STEP_V)
    capacitance = np.interp(levels, coarse[::-1], capacitances[::-1])
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (capacitance[1:] + capacitance[:-1]) * -np.diff(levels))])
    return charge, np.interp(levels, transfer.pd, transfer.ow)


def linear_extent(charge, output):
    """Index of the last point of the linear range, as the gain bench measures it."""
    extent = linear_range(charge, output).linear_range
    return int(np.flatnonzero(np.asarray(charge) <= extent)[-1])


def linear_span(charge, ow):
    """OW swing over the linear extent of the write amplifier."""
    return float(ow[linear_extent(charge, ow)] - ow[0])


def linear_span_e(charge, ow):
    """Charge in electrons at the end of the linear extent of the write amplifier."""
    return float(charge[linear_extent(charge, ow)] / ELEMENTARY_CHARGE_C)


def column_response(charge, ow, charge_sharing, reads, preset_v):
    """(gain in uV/e, linear range in e) of the CDS reading against charge, fitted as the gain bench fits it.

    A reading is the follower's output at charge_sharing of the cell level plus the rest of the preset level,
    less the preset's share of the first sample, which only shifts it.
    """
    electrons = charge / ELEMENTARY_CHARGE_C
    inside = electrons <= SWEEP_E
    electrons, ow = electrons[inside], ow[inside]
    reading = np.interp(charge_sharing * ow + (1 - charge_sharing) * preset_v, reads.ow, reads.col)
    if not (np.all(np.isfinite(reading)) and np.all(np.isfinite(electrons)) and np.isfinite(charge_sharing)):
        raise SizingError("a charge or a column reading that is not a finite number")
    extent = linear_extent(electrons, reading)
    if extent < 1:
        raise SizingError("a column reading with no linear range")
    slope = np.polyfit(electrons[:extent + 1], reading[:extent + 1], 1)[0]
    return float(slope * 1e6), float(electrons[extent])


# CONDITIONS
GAIN_EDGE = 1.06
SPAN_USE = 0.85
NOISE_MARGIN = 1.15
SETTLING_S = 15e-9
WINDOW_ERROR = 0.04
RATIO_CAP = 10.0
# The read level must clear the floor by this much, because the extracted pixel with a schematic replica
# read 60 mV lower at ss_cold than the solver predicted.
FOLLOWER_MARGIN_V = 0.1


@dataclass(frozen=True)
class SizingLimits:
    """The specification's bounds that the conditions use."""
    full_scale_e: float
    window_pct: float
    noise_e: float

    @property
    def window(self):
        """Width of the trim window as a share of the target."""
        return 2 * self.window_pct / 100


def sizing_limits(limits_path):
    return SizingLimits(full_scale_e=binding_bound(limits_path, "gain.linear_range_e", "min"),
                        window_pct=binding_bound(limits_path, "gain.trim_error_pct", "max"),
                        noise_e=binding_bound(limits_path, "noise.enc_cds_e", "max"))


@dataclass(frozen=True)
class Condition:
    name: str
    figure: float
    limit: float
    holds: bool
    ratio: float
    unit: str = ""


def _ratio(value):
    return min(float(value), RATIO_CAP) if math.isfinite(value) else RATIO_CAP


def headroom_condition(span_v, target_uv_per_e, charge_sharing, follower_gain, limits):
    """Share of the linear OW span that full scale at the window's upper gain edge uses."""
    swing = limits.full_scale_e * target_uv_per_e * GAIN_EDGE * 1e-6 / (charge_sharing * follower_gain)
    used = swing / span_v if span_v > 0 else math.inf
    return Condition("headroom", used, SPAN_USE, used <= SPAN_USE, _ratio(SPAN_USE / used) if used > 0 else RATIO_CAP)


def follower_condition(level_v, floor_v):
    """The charge-shared read level of a reset cell against the follower floor and its margin."""
    least_level = floor_v + FOLLOWER_MARGIN_V
    return Condition("follower_floor", level_v, least_level, level_v >= least_level, _ratio(level_v / least_level),
                     "V")


def range_condition(linear_range_e, limits):
    """Column linear range at the trim code, the worst corner's."""
    full_scale = limits.full_scale_e
    return Condition("linear_range", linear_range_e, full_scale, linear_range_e >= full_scale,
                     _ratio(linear_range_e / full_scale), "e")


def noise_condition(span_e, enc_e, limits):
    """Linear span of the write amplifier over the whole ENC of a CDS pair, both in electrons."""
    least = NOISE_MARGIN * limits.full_scale_e / limits.noise_e
    ratio = span_e / enc_e
    return Condition("span_over_noise", ratio, least, ratio >= least, _ratio(ratio / least))


def settling_condition(time_constant_s):
    return Condition("settling", time_constant_s * 1e9, SETTLING_S * 1e9, time_constant_s <= SETTLING_S,
                     _ratio(SETTLING_S / time_constant_s), "ns")


def plate_condition(w_um, l_um, slot_um, least_side_um):
    fits = w_um <= slot_um[0] + 1e-9 and l_um <= slot_um[1] + 1e-9 and min(w_um, l_um) >= least_side_um
    return Condition("plate_fits", w_um * l_um, slot_um[0] * slot_um[1], fits, 1.0 if fits else 0.0, "um2")


def trim_conditions(gains, target_uv_per_e, limits):
    """Trim span against the untrimmed corner spread, and the widest step against the window.

    gains maps each corner to its four column gains in code order.
    """
    span = min(codes[0] / codes[3] for codes in gains.values())
    spread = max(max(codes[code] for codes in gains.values()) / min(codes[code] for codes in gains.values())
                 for code in range(4))
    step = max((codes[code] - codes[code + 1]) / target_uv_per_e for codes in gains.values() for code in range(3))
    # Gain ratios compare on a log scale, so that the ratio of ratios reads like the others.
    return [Condition("trim_span", span, spread, span > spread, _ratio(math.log(span) / math.log(spread))
                      if spread > 1 else RATIO_CAP),
            Condition("trim_step", step, limits.window, step <= limits.window, _ratio(limits.window / step)
                      if step > 0 else 0.0)]


def trim_code(codes, target_uv_per_e, limits, ranges=None):
    """The trim solver's pick from the gains in code order, with every code reaching full scale where no
    ranges are given."""
    ranges = [math.inf] * len(codes) if ranges is None else ranges
    return choose({code: (gain, extent) for code, (gain, extent) in enumerate(zip(codes, ranges))},
                  target_uv_per_e, limits.full_scale_e).code


def window_condition(gains, target_uv_per_e, limits, ranges=None):
    """Worst distance from the target of the trim code's gain over the corners; ranges maps each corner to the
    linear range of its codes."""
    worst = max(abs(codes[trim_code(codes, target_uv_per_e, limits, ranges and ranges[name])] / target_uv_per_e - 1)
                for name, codes in gains.items())
    return Condition("trim_window", worst * 100, WINDOW_ERROR * 100, worst <= WINDOW_ERROR,
                     _ratio(WINDOW_ERROR / worst) if worst > 0 else RATIO_CAP, "%")


def load_switch_condition(design_groups):
    load = design_groups["MBI"]
    load_ratio = (load["units"] + design_groups["MBT0"]["units"] + design_groups["MBT1"]["units"]) * (
        load["w_um"] / load["l_um"])
    switch = design_groups["MW1"]
    ratio = switch["units"] * switch["w_um"] / switch["l_um"] / load_ratio
    return Condition("load_switch_ratio", ratio, LOAD_SWITCH_RATIO, ratio >= LOAD_SWITCH_RATIO,
                     _ratio(ratio / LOAD_SWITCH_RATIO))


def fault_condition(units, gain_fault_code0, target_uv_per_e, limits):
    """With one MIN unit removed, even code 0 must stay below the window at the fault corners."""
    edge = target_uv_per_e * (1 - limits.window / 2)
    holds = units >= 2 and gain_fault_code0 < edge
    return Condition("min_fault", gain_fault_code0, edge, holds, _ratio(edge / gain_fault_code0) if holds else
                     min(_ratio(edge / gain_fault_code0), 0.99))


def worst_ratio(conditions):
    return min(condition.ratio for condition in conditions)


# CORNER RUNS
HEADROOM_CORNER = "ss_cold"
NOISE_CORNER = "ff_hot"
# The planted MIN fault must fail the trim window at these corners.
FAULT_CORNERS = ("tt", "ss_cold")
# These locked corners are also solved at the lowest supply of the locked corners, with their own tables.
LOW_SUPPLY_OF = ("tt", "ff_hot")
LOW_SUPPLY_SUFFIX = "_low_supply"
SCREEN_LEVELS_V = (0.8, 1.1, 1.4)
SCREEN_CODE = 1
CODES = (0, 1, 2, 3)


@dataclass(frozen=True)
class Job:
    spec_path: str
    limits_path: str
    loads_path: str
    corner: str
    cache: str
    folder: str


def solver_corners(limits_path, spec):
    """{name: (corner, corner whose models and tables it takes)} of every corner solved.

    The spec's sizing crossings are crossings of the study that failed a row, each solved as a corner of its own.
    Device tables do not depend on the supply, so a corner takes the tables of the same process, temperature and
    passive corner at the supply of the first corner that needs them.
    """
    from ..crossings import crossings_of
    locked = load_corners(limits_path)
    for name in ("tt", HEADROOM_CORNER, NOISE_CORNER):
        if name not in locked:
            raise FieldError(limits_path, "corner", f"no corner named {name}")
    lowest = min(corner.vdd_v for corner in locked.values())
    corners = {name: (locked[name], locked[name]) for name in ("tt", HEADROOM_CORNER, NOISE_CORNER)}
    for name in LOW_SUPPLY_OF:
        if locked[name].vdd_v > lowest:
            corners[name + LOW_SUPPLY_SUFFIX] = (replace(locked[name], name=name + LOW_SUPPLY_SUFFIX, vdd_v=lowest),
                                                 locked[name])
    study = {crossing.name: crossing.corner() for crossing in crossings_of(spec.kit, locked)}
    for index, name in enumerate(spec.sizing_crossings):
        if name not in study:
            raise FieldError(spec.path, f"sizing_crossings[{index}]", f"{name} is no crossing of the study")
        if name in corners:
            raise FieldError(spec.path, f"sizing_crossings[{index}]", f"{name} is named twice")
        crossing = study[name]
        tables = next((of for _, of in corners.values() if table_key(of) == table_key(crossing)), crossing)
        corners[name] = (crossing, tables)
    return corners


def table_key(corner):
    return corner.process, corner.temp_c, corner.res, corner.cap, corner.hbt


def low_supply_corners(corners):
    """Names of the solved corners at the lowest supply, where the follower floor binds."""
    lowest = min(corner.vdd_v for corner, _ in corners.values())
    return [name for name, (corner, _) in corners.items() if corner.vdd_v == lowest]


def _setting(job):
    spec = load_spec(job.spec_path)
    corner, tables_of = solver_corners(job.limits_path, spec)[job.corner]
    header = kit_header(spec.kit, tables_of)
    couplings = read_loads(job.loads_path)["couplings"]
    tables = grid_tables(spec, tables_of, header, job.cache)
    return spec, corner, header, couplings, tables, sizing_limits(job.limits_path)


# predict's figures that the whole ENC is formed from
NOISE_FIGURES = ("total_write_noise_v2", "total_write_far_noise_v2", "total_preset_noise_v2", "reset_noise_v2",
                 "held_noise_v2", "charge_sharing", "follower_gain", "a", "c_input_f")


def corner_enc_e(entry, share_design):
    """The whole ENC at a corner of the far CDS pair, cell cells - 1 against cell 0, whose flicker noise makes it
    the worst reading in use, with the readings subtracting the preset by the design's charge sharing, which is the
    typical corner's at its trim code."""
    return whole_noise(entry, share_design)["enc_far_total_e"]


def read_level(ow_v, preset_v, charge_sharing):
    """OW once the cell at ow_v shares its charge with the preset level on Cstray."""
    return charge_sharing * ow_v + (1 - charge_sharing) * preset_v


def _geometries():
    return [(input_w, load_l) for input_w in INPUT_WIDTHS_UM for load_l in LOAD_LENGTHS_UM]


def screen_corner(job):
    """Figures of every geometry and reference current at one corner, with the MS and sink of the grid's first
    choice.

    The diode level comes from the release transient at SCREEN_LEVELS_V, fitted over VRST, and the charge
    sharing, follower gain and noise of every code from predict at code SCREEN_CODE.
    """
    spec, corner, header, couplings, tables, limits = _setting(job)
    vdd = corner.vdd_v
    column = bench_column(spec)
    instances = []
    for input_w, load_l in _geometries():
        for level in SCREEN_LEVELS_V:
            design = candidate_design(spec, Candidate(input_w, load_l, MEMORY_WIDTHS_UM[0], SINK_CURRENTS_UA[-1]),
                                      REFERENCE_CURRENTS_UA[0], SCREEN_CODE, level)
            instances.append((design, stand_in(design, couplings)))
    released = release_levels(spec, corner, header, instances, Path(job.folder) / "screen")

    results = {}
    for index, (input_w, load_l) in enumerate(_geometries()):
        candidate = Candidate(input_w, load_l, MEMORY_WIDTHS_UM[0], SINK_CURRENTS_UA[-1])
        offsets = [released[index * len(SCREEN_LEVELS_V) + number][0] - level
                   for number, level in enumerate(SCREEN_LEVELS_V)]
        fit = np.polyfit(SCREEN_LEVELS_V, offsets, 2)
        first = REFERENCE_CURRENTS_UA[0]
        transfers = [write_transfer(tables, candidate_design(spec, candidate, first, code, 1.0), vdd, code)
                     for code in CODES]
        reads = read_transfer(tables, candidate_design(spec, candidate, first, SCREEN_CODE, 1.0), vdd)
        fault_transfer = write_transfer(tables, faulted(candidate_design(spec, candidate, first, 0, 1.0)), vdd, 0)
        for reference in REFERENCE_CURRENTS_UA:
            vrst = replica_level(spec, tables, candidate, reference, vdd)
            design = candidate_design(spec, candidate, reference, SCREEN_CODE, vrst)
            pd = float(vrst + np.polyval(fit, vrst))
            try:
                points = [transfer.at(pd) for transfer in transfers]
                figures = small_signal(tables, design, stand_in(design, couplings), column, corner,
                                       transfers[SCREEN_CODE], reads, pd)
            except (SizingError, TableError, EquationError):
                # A reset level off the transfer or the characterised grid, or one where a noise density is not
                # finite, is no candidate. The exact pass lets these errors through.
                continue
            sweeps, responses = [], []
            try:
                for code in CODES:
                    coded = candidate_design(spec, candidate, reference, code, vrst)
                    sweeps.append(signal_sweep(tables, coded, stand_in(coded, couplings), vdd, transfers[code], pd))
                    responses.append(column_response(*sweeps[-1], figures["charge_sharing"], reads,
                                                     transfers[code].ow[0]))
                broken = faulted(candidate_design(spec, candidate, reference, 0, vrst))
                fault_gain = column_response(*signal_sweep(tables, broken, stand_in(broken, couplings), vdd,
                                                           fault_transfer, pd),
                                             figures["charge_sharing"], reads, fault_transfer.ow[0])[0]
            except SizingError:
                continue
            gains, ranges = [gain for gain, _ in responses], [extent for _, extent in responses]
            code = trim_code(gains, spec.column_gain_target_uv_per_e, limits, ranges)
            entry = {"vrst": vrst, "pd": pd, "ow": [ow for ow, _ in points], "a": [a for _, a in points],
                     "preset": [transfer.ow[0] for transfer in transfers], "gains": gains,
                     "ranges": ranges, "linear_range": ranges[code], "fault_gain": fault_gain,
                     "noise": {name: figures[name] for name in NOISE_FIGURES},
                     "charge_sharing": figures["charge_sharing"], "follower_gain": figures["follower_gain"]}
            if corner.name == HEADROOM_CORNER:
                entry["span"] = linear_span(*sweeps[code])
                entry["span_e"] = linear_span_e(*sweeps[code])
            results[(input_w, load_l, reference)] = entry
    floors = {}
    if corner.name in low_supply_corners(solver_corners(job.limits_path, spec)):
        for sink in SINK_CURRENTS_UA:
            design = candidate_design(spec, Candidate(INPUT_WIDTHS_UM[0], LOAD_LENGTHS_UM[0], MEMORY_WIDTHS_UM[0],
                                                      sink), REFERENCE_CURRENTS_UA[0], 0, 1.0)
            floors[sink] = read_transfer(tables, design, vdd).floor_v
    return corner.name, results, floors


def follower_worst(entries, floors, target, limits):
    """The follower condition at the low-supply corner where the charge-shared read level of a reset cell lies
    least above the floor."""
    found = []
    for name in floors:
        entry = entries[name]
        code = trim_code(entry["gains"], target, limits, entry["ranges"])
        level = read_level(entry["ow"][code], entry["preset"][code], entry["charge_sharing"])
        found.append(follower_condition(level, min(floors[name].values())))
    return least(found, lambda condition: condition.ratio)


def screen_conditions(entries, floors, target, limits, trimmed):
    """Conditions of one geometry and reference current from the screen's figures at every corner, with the trim
    conditions over the corners named in trimmed."""
    gains = {name: entries[name]["gains"] for name in trimmed}
    ranges = {name: entries[name]["ranges"] for name in trimmed}
    headroom = entries[HEADROOM_CORNER]
    span = headroom["span"]
    enc = corner_enc_e(entries[NOISE_CORNER]["noise"], entries["tt"]["charge_sharing"])
    conditions = [headroom_condition(span, target, headroom["charge_sharing"], headroom["follower_gain"], limits),
                  follower_worst(entries, floors, target, limits),
                  noise_condition(headroom["span_e"], enc, limits),
                  range_condition(min(entry["linear_range"] for entry in entries.values()), limits)]
    conditions += trim_conditions(gains, target, limits)
    conditions += [window_condition(gains, target, limits, ranges),
                   fault_condition(UNITS["MIN"], max(entries[name]["fault_gain"] for name in FAULT_CORNERS), target,
                                   limits)]
    return conditions


def choose_screened(screens, floors, target, limits, trimmed):
    """(input width, load length, reference current) whose worst condition has the best ratio, the first in grid
    order on a tie."""
    keys = sorted(set.intersection(*(set(results) for results in screens.values())))
    if not keys:
        raise SizingError("no geometry and reference current has figures at every corner")
    scored = []
    for key in keys:
        conditions = screen_conditions({name: results[key] for name, results in screens.items()}, floors, target,
                                       limits, trimmed)
        scored.append((worst_ratio(conditions), key, conditions))
    return greatest(scored, lambda item: item[0])


def greatest(items, value):
    """The item of the greatest value, the first one on a tie."""
    best = None
    for item in items:
        if best is None or value(item) > value(best):
            best = item
    return best


def least(items, value):
    """The item of the least value, the first one on a tie."""
    best = None
    for item in items:
        if best is None or value(item) < value(best):
            best = item
    return best


@dataclass(frozen=True)
class FinalJob:
    job: Job
    input_w_um: float
    load_l_um: float
    reference_ua: float


def final_corner(final):
    """Exact figures of the chosen geometry and reference current at one corner, for every MS width, sink current
    and code."""
    spec, corner, header, couplings, tables, limits = _setting(final.job)
    vdd = corner.vdd_v
    column = bench_column(spec)
    reference = final.reference_ua
    vrst = replica_level(spec, tables, Candidate(final.input_w_um, final.load_l_um, MEMORY_WIDTHS_UM[0],
                                                 SINK_CURRENTS_UA[-1]), reference, vdd)
    variants = [(memory_w, code) for memory_w in MEMORY_WIDTHS_UM for code in CODES]
    instances = []
    for memory_w, code in variants:
        candidate = Candidate(final.input_w_um, final.load_l_um, memory_w, SINK_CURRENTS_UA[-1])
        design = candidate_design(spec, candidate, reference, code, vrst)
        instances.append((design, stand_in(design, couplings)))
    for memory_w in MEMORY_WIDTHS_UM:
        design = faulted(candidate_design(spec, Candidate(final.input_w_um, final.load_l_um, memory_w,
                                                          SINK_CURRENTS_UA[-1]), reference, 0, vrst))
        instances.append((design, stand_in(design, couplings)))
    released = release_levels(spec, corner, header, instances, Path(final.job.folder) / "final")

    geometry_design = candidate_design(spec, Candidate(final.input_w_um, final.load_l_um, MEMORY_WIDTHS_UM[0],
                                                       SINK_CURRENTS_UA[-1]), reference, 0, vrst)
    transfers = [write_transfer(tables, geometry_design, vdd, code) for code in CODES]
    reads_by_sink = {sink: read_transfer(tables, candidate_design(
        spec, Candidate(final.input_w_um, final.load_l_um, MEMORY_WIDTHS_UM[0], sink), reference, 0, vrst), vdd)
        for sink in SINK_CURRENTS_UA}
    figures = {}
    for (memory_w, code), (pd, ow) in zip(variants, released):
        for sink in SINK_CURRENTS_UA:
            candidate = Candidate(final.input_w_um, final.load_l_um, memory_w, sink)
            design = candidate_design(spec, candidate, reference, code, vrst)
            extracted = stand_in(design, couplings)
            reads = reads_by_sink[sink]
            try:
                values = small_signal(tables, design, extracted, column, corner, transfers[code], reads, pd)
            except EquationError:
                # The kit's .noise of a wide switch that is fully on can be NaN, and such a width is then no
                # candidate at any corner.
                figures[(memory_w, sink, code)] = None
                continue
            sweep = signal_sweep(tables, design, extracted, vdd, transfers[code], pd)
            gain, linear_range = column_response(*sweep, values["charge_sharing"], reads, transfers[code].ow[0])
            entry = {"vrst_v": vrst, "pd_v": pd, "ow_transient_v": ow, "floor_v": reads.floor_v,
                     "preset_v": float(transfers[code].ow[0]), "column_gain_uv_per_e": gain,
                     "small_signal_gain_uv_per_e": values["column_gain_uv_per_e"], "linear_range_e": linear_range,
                     "span_v": linear_span(*sweep), "span_e": linear_span_e(*sweep)}
            entry |= {name: values[name] for name in NOISE_FIGURES + ("ow_v", "c_stray_f", "c_cell_f",
                                                                       "write_current_a")}
            entry["read_level_v"] = read_level(entry["ow_v"], entry["preset_v"], entry["charge_sharing"])
            if corner.name == HEADROOM_CORNER:
                entry |= settling(tables, design, extracted, column, corner, transfers[code], reads, pd, values,
                                  spec, limits)
            figures[(memory_w, sink, code)] = entry

    faults = {}
    for memory_w, (pd, _) in zip(MEMORY_WIDTHS_UM, released[len(variants):]):
        design = faulted(candidate_design(spec, Candidate(final.input_w_um, final.load_l_um, memory_w,
                                                          SINK_CURRENTS_UA[-1]), reference, 0, vrst))
        transfer = write_transfer(tables, design, vdd, 0)
        extracted = stand_in(design, couplings)
        reads = read_transfer(tables, design, vdd)
        values = small_signal(tables, design, extracted, column, corner, transfer, reads, pd)
        faults[memory_w] = column_response(*signal_sweep(tables, design, extracted, vdd, transfer, pd),
                                           values["charge_sharing"], reads, transfer.ow[0])[0]
    return corner.name, figures, faults


def faulted(design):
    """The design with one MIN unit removed, as the planted fault draws it."""
    data = dict(design.raw)
    data["transistors"] = dict(data["transistors"])
    data["transistors"]["MIN"] = data["transistors"]["MIN"] | {"units": data["transistors"]["MIN"]["units"] - 1}
    broken = parse_design(data, "faulted candidate")
    return replace(broken, bias=design.bias)


def settling(tables, design, extracted, column, corner, transfer, reads, pd, values, spec, limits):
    """Write time constant plus Ron CM with OW at the top of the range, full scale at the window's upper edge."""
    swing = limits.full_scale_e * spec.column_gain_target_uv_per_e * GAIN_EDGE * 1e-6 / (
        values["charge_sharing"] * values["follower_gain"])
    top_ow = values["ow_v"] + swing
    if not transfer.ow[-1] <= top_ow <= transfer.ow[0]:
        return {"settling_s": math.inf, "top_ow_v": top_ow}
    top_pd = float(np.interp(top_ow, transfer.ow[::-1], transfer.pd[::-1]))
    top = small_signal(tables, design, extracted, column, corner, transfer, reads, top_pd)
    time_constant = ((top["c_stray_f"] + top["c_cell_f"]) / top["g_out_s"] + top["c_cell_f"] / top["g_switch_s"])
    return {"settling_s": time_constant, "top_ow_v": top_ow, "top_g_out_s": top["g_out_s"],
            "top_g_switch_s": top["g_switch_s"]}


# FINAL CHOICE
def final_conditions(spec, design, figures, faults, memory_w, sink, limits, lows, trimmed):
    """Every condition of one MS width and sink current from the exact corner figures; lows names the corners at
    the lowest supply, and trimmed those over which the trim conditions are held."""
    target = spec.column_gain_target_uv_per_e
    gains = {name: [entries[(memory_w, sink, code)]["column_gain_uv_per_e"] for code in CODES]
             for name, entries in figures.items()}
    ranges = {name: [entries[(memory_w, sink, code)]["linear_range_e"] for code in CODES]
              for name, entries in figures.items()}
    codes = {name: trim_code(values, target, limits, ranges[name]) for name, values in gains.items()}
    held_gains = {name: gains[name] for name in trimmed}
    held_ranges = {name: ranges[name] for name in trimmed}
    headroom = figures[HEADROOM_CORNER][(memory_w, sink, codes[HEADROOM_CORNER])]
    share_design = figures["tt"][(memory_w, sink, codes["tt"])]["charge_sharing"]
    enc = corner_enc_e(figures[NOISE_CORNER][(memory_w, sink, codes[NOISE_CORNER])], share_design)
    followers = [follower_condition(figures[name][(memory_w, sink, codes[name])]["read_level_v"],
                                    figures[name][(memory_w, sink, codes[name])]["floor_v"])
                 for name in lows]
    cm = design.raw["capacitors"]["CM"]
    conditions = [headroom_condition(headroom["span_v"], target, headroom["charge_sharing"],
                                     headroom["follower_gain"], limits),
                  least(followers, lambda condition: condition.ratio),
                  noise_condition(headroom["span_e"], enc, limits),
                  range_condition(min(figures[name][(memory_w, sink, codes[name])]["linear_range_e"]
                                      for name in figures), limits),
                  settling_condition(headroom["settling_s"]),
                  plate_condition(cm["w_um"], cm["l_um"], kit_layout(design.kit).CAP_SLOT_UM,
                                  design.kit.min_mim_side_um)]
    conditions += trim_conditions(held_gains, target, limits)
    conditions += [window_condition(held_gains, target, limits, held_ranges),
                   load_switch_condition(design.raw["transistors"]),
                   fault_condition(design.raw["transistors"]["MIN"]["units"],
                                   max(faults[name][memory_w] for name in FAULT_CORNERS), target, limits)]
    return conditions, gains, codes


def choose_final(spec, input_w, load_l, reference, figures, faults, limits, lows, trimmed):
    """(MS width, sink current): the least width that settles, then the greatest current whose follower floor
    stays under the read level at the low-supply corners. Without one that holds, the best ratio is taken."""
    def conditions(memory_w, sink):
        design = candidate_design(spec, Candidate(input_w, load_l, memory_w, sink), reference, 0, 1.0)
        found, _, _ = final_conditions(spec, design, figures, faults, memory_w, sink, limits, lows, trimmed)
        return {condition.name: condition for condition in found}

    widths = [memory_w for memory_w in MEMORY_WIDTHS_UM
              if all(entries[(memory_w, sink, code)] is not None for entries in figures.values()
                     for sink in SINK_CURRENTS_UA for code in CODES)
              and drawable(candidate_design(spec, Candidate(input_w, load_l, memory_w, SINK_CURRENTS_UA[0]),
                                            reference, 0, 1.0))]
    if not widths:
        raise SizingError("no memory switch width has finite noise figures at every corner and code and fits the "
                          "kit's floorplan")
    table = {(memory_w, sink): conditions(memory_w, sink) for memory_w in widths for sink in SINK_CURRENTS_UA}
    settled = [memory_w for memory_w in widths
               if any(table[(memory_w, sink)]["settling"].holds for sink in SINK_CURRENTS_UA)]
    if settled:
        memory_w = least(settled, lambda value: value)
    else:
        memory_w = greatest(widths, lambda value: table[(value, SINK_CURRENTS_UA[0])]["settling"].ratio)
    above = [sink for sink in SINK_CURRENTS_UA if table[(memory_w, sink)]["follower_floor"].holds]
    sink = greatest(above, lambda value: value) if above else least(SINK_CURRENTS_UA, lambda value: value)
    return memory_w, sink


# SIZED DESIGN FILE
SIGNIFICANT = 4
TRANSISTOR_NOTE = ("# Each transistor row is a device group. A group of several units is drawn and netlisted as that many\n"
                   "# equal instances. W and L are per unit, in um.")


def _round(value):
    if isinstance(value, bool) or isinstance(value, (int, str)):
        return value
    if isinstance(value, float):
        return float(f"{value:.{SIGNIFICANT}g}") if math.isfinite(value) else str(value)
    if isinstance(value, dict):
        return {key: _round(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_round(item) for item in value]
    return _round(float(value))


def _flow(value):
    text = yaml.safe_dump(_round(value), default_flow_style=True, sort_keys=False, width=100000)
    return text.removesuffix("\n").removesuffix("\n...").strip()


def render_design(command, data, predicted, conditions):
    lines = [f"# Generated by {command}; do not edit", f"kit: {data['kit']}", f"cell: {data['cell']}",
             f"cells: {data['cells']}", "", TRANSISTOR_NOTE, "transistors:"]
    lines += [f"  {group}: {_flow(entry)}" for group, entry in data["transistors"].items()]
    lines += ["", "# MIM plates in um. The top plate is the first terminal.", "capacitors:"]
    lines += [f"  {group}: {_flow(entry)}" for group, entry in data["capacitors"].items()]
    lines += ["", "diode:"] + [f"  {name}: {_flow(entry)}" for name, entry in data["diode"].items()]
    lines += ["", "# The VRST replica bias outside the array. MR repeats MIN's units, and the PMOS mirror feeds it",
              "# the reference current that the bench draws from IREF.", "vrst_bias:"]
    lines += [f"  {group}: {_flow(entry)}" for group, entry in data["vrst_bias"].items()]
    lines += ["", "bias:"] + [f"  {key}: {_flow(value)}" for key, value in data["bias"].items()]
    lines += ["", "# Figures at the diode level of the release transient. A, Cin, the charge sharing and the follower",
              "# gain are small-signal figures. The column gain is the slope of the CDS reading against charge over",
              "# its linear range, as the gain bench fits it. The ENC is that of a CDS pair, referred through the",
              "# small-signal column gain. The top-level figures are those of tt at its trim code, and the gains",
              "# per corner are listed in code order.",
              "predicted:"]
    lines += [f"  {key}: {_flow(value)}" for key, value in predicted.items() if key != "corners"]
    lines += ["  corners:"] + [f"    {name}: {_flow(entry)}" for name, entry in predicted["corners"].items()]
    lines += ["", "# Sizing conditions: the figure, its limit and whether it holds.", "conditions:"]
    lines += [f"  {condition.name}: {_flow({'figure': condition.figure, 'limit': condition.limit, 'holds': condition.holds})}"
              for condition in conditions]
    return "\n".join(lines) + "\n"


def predicted_figures(figures, faults, gains, codes, memory_w, sink, target):
    corners = {}
    share_design = figures["tt"][(memory_w, sink, codes["tt"])]["charge_sharing"]
    for name, entries in figures.items():
        chosen = entries[(memory_w, sink, codes[name])]
        span = gains[name][0] / gains[name][3]
        entry = {"trim_code": codes[name], "trim_error_pct": trim_error_pct(gains[name][codes[name]], target),
                 "vrst_v": chosen["vrst_v"], "diode_level_v": chosen["pd_v"],
                 "ow_v": chosen["ow_v"], "read_level_v": chosen["read_level_v"], "follower_floor_v": chosen["floor_v"],
                 "a": [entries[(memory_w, sink, code)]["a"] for code in CODES],
                 "column_gain_uv_per_e": gains[name], "trim_span": span, "cin_ff": chosen["c_input_f"] * 1e15,
                 "charge_sharing": chosen["charge_sharing"], "source_follower_gain": chosen["follower_gain"],
                 "enc_e": corner_enc_e(chosen, share_design)}
        entry |= {"small_signal_gain_uv_per_e": chosen["small_signal_gain_uv_per_e"],
                  "linear_range_e": chosen["linear_range_e"], "linear_span_v": chosen["span_v"],
                  "linear_span_e": chosen["span_e"],
                  "min_fault_gain_uv_per_e": faults[name][memory_w]}
        if "settling_s" in chosen:
            entry["settling_ns"] = chosen["settling_s"] * 1e9
        corners[name] = entry
    typical = corners["tt"]
    code = typical["trim_code"]
    return {"note": "tt at its trim code, from the device tables and the loads view", "a": typical["a"][code],
            "cin_ff": typical["cin_ff"], "charge_sharing": typical["charge_sharing"],
            "source_follower_gain": typical["source_follower_gain"],
            "column_gain_uv_per_e": typical["column_gain_uv_per_e"][code], "corners": corners}


# SOLVER
def _pool_map(function, jobs, processes):
    if processes <= 1:
        return [function(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=min(processes, len(jobs))) as pool:
        return list(pool.map(function, jobs))


@dataclass(frozen=True)
class Solution:
    text: str
    conditions: list
    chosen: tuple


def solve(spec_path, limits_path, loads_path, cache=None, folder="build/sizing", processes=3,
          command=None):
    spec = load_spec(spec_path)
    corners = solver_corners(limits_path, spec)
    names, lows = list(corners), low_supply_corners(corners)
    # The trim window at the sizing crossings is out of the reach of the trim's span, so holding it there would
    # only trade the locked corners' conditions against it. Their trim figures are stated instead.
    trimmed = [name for name in names if name not in spec.sizing_crossings]
    limits = sizing_limits(limits_path)
    jobs = [Job(str(spec_path), str(limits_path), str(loads_path), name, str(cache_folder(cache)),
                str(Path(folder) / name))
            for name in names]
    target = spec.column_gain_target_uv_per_e

    # Screen
    screens, floors = {}, {}
    for name, results, corner_floors in _pool_map(screen_corner, jobs, processes):
        screens[name] = results
        if corner_floors:
            floors[name] = corner_floors
    _, (input_w, load_l, reference), _ = choose_screened(screens, floors, target, limits, trimmed)

    # Exact figures of the choice
    figures, faults = {}, {}
    for name, corner_figures, corner_faults in _pool_map(
            final_corner, [FinalJob(job, input_w, load_l, reference) for job in jobs], processes):
        figures[name], faults[name] = corner_figures, corner_faults
    memory_w, sink = choose_final(spec, input_w, load_l, reference, figures, faults, limits, lows, trimmed)

    design = candidate_design(spec, Candidate(input_w, load_l, memory_w, sink), reference, 0, 1.0)
    conditions, gains, codes = final_conditions(spec, design, figures, faults, memory_w, sink, limits, lows,
                                                trimmed)
    data = design_data(spec, Candidate(input_w, load_l, memory_w, sink), reference, codes["tt"])
    predicted = predicted_figures(figures, faults, gains, codes, memory_w, sink, target)
    command = command or f"arupix size {project_path(spec_path)}"
    text = render_design(command, data, predicted, conditions)
    parse_design(yaml.safe_load(text), "sized design")
    return Solution(text, conditions, (input_w, load_l, reference, memory_w, sink))
