import math
import os
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import equations
from ..couplings import logical_lines, parse_value
from ..devices import EXPONENTS, VSB_V, Geometry, Junction, Plate, device_tables
from ..errors import ArupixError
from ..kits import KitError, package_parameters
from ..runner import ZERO_CELSIUS_K, simulate
from .stimulus import column_sink_lines, reference_lines

LOW_FREQUENCY_HZ = 1e5
WRITE_PROBE_HZ = 5e7
AC_POINTS_PER_DECADE = 40
AC_STOP_HZ = 1e10
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e11
NOISE_POINTS_PER_DECADE = 20
PD_BIAS_H = 1e6
PD_SHORT_H = 1e-9
OW_BIAS_OHM = 1e8
BISECTIONS = 80

# Inner nets that the probe copy of the extracted cell brings out as ports
PROBED = ("pd", "ow", "nl", "ni", "sf", "s0")

COMPARED = ("a", "f0_hz", "gq", "input_noise_v2", "input_far_noise_v2", "load_noise_v2", "memory_noise_v2",
            "column_gain_uv_per_e")

# Roles in triode at their operating point. The whole ENC takes their noise as 4kT gds, as the noise bench does,
# and the other roles take the kit's density.
TRIODE_ROLES = ("input_switch", "load_switch", "memory_switch", "row_select", "sampler")


class PredictError(ArupixError):
    pass


# EXTRACTED NETLIST
@dataclass(frozen=True)
class Element:
    name: str
    model: str
    nets: tuple
    parameters: dict


@dataclass
class Extracted:
    path: str
    ports: list
    elements: list
    couplings: dict = field(default_factory=dict)

    def coupling(self, net):
        """{other net: F} of the wiring capacitance at one net."""
        found = {}
        for (first, second), value in self.couplings.items():
            if net == first:
                found[second] = found.get(second, 0.0) + value
            elif net == second:
                found[first] = found.get(first, 0.0) + value
        return found


def read_extracted(path, cell):
    ports = None
    elements = []
    couplings = {}
    inside = False
    for number, fields in logical_lines(path):
        word = fields[0].lower()
        if word == ".subckt":
            if fields[1] == cell:
                inside, ports = True, [net.lower() for net in fields[2:]]
            continue
        if word == ".ends":
            inside = False
            continue
        if not inside or word.startswith("."):
            continue
        if word[0] == "c":
            if len(fields) != 4 or parse_value(fields[3]) is None:
                raise PredictError(f"{path}: line {number}: unparsed capacitor {' '.join(fields)}")
            pair = tuple(sorted(net.lower() for net in fields[1:3]))
            couplings[pair] = couplings.get(pair, 0.0) + parse_value(fields[3])
        elif word[0] == "x":
            nets, parameters = [], {}
            for item in fields[1:]:
                if "=" in item:
                    key, _, value = item.partition("=")
                    number_value = parse_value(value)
                    if number_value is None:
                        raise PredictError(f"{path}: line {number}: {fields[0]} parameter {item} is not a number")
                    parameters[key.lower()] = number_value
                elif parameters:
                    raise PredictError(f"{path}: line {number}: {fields[0]} has a net after its parameters")
                else:
                    nets.append(item.lower())
            model = nets.pop()
            try:
                parameters = package_parameters(model, parameters, f"{path}: line {number}: {fields[0]}")
            except KitError as error:
                raise PredictError(str(error)) from error
            elements.append(Element(fields[0].lower(), model, tuple(nets), parameters))
        else:
            raise PredictError(f"{path}: line {number}: unexpected element {fields[0]}")
    if ports is None:
        raise PredictError(f"{path}: no .subckt {cell}")
    if not elements:
        raise PredictError(f"{path}: no devices in {cell}")
    return Extracted(str(path), ports, elements, couplings)


def probe_netlist(path, cell, output, nets=PROBED):
    """A copy of the extracted cell with its probed inner nets added to the ports, and nothing else changed."""
    text = Path(path).read_text()
    extracted = read_extracted(path, cell)
    inner = {net for element in extracted.elements for net in element.nets}
    for net in nets:
        if net not in inner:
            raise PredictError(f"{path}: the extracted {cell} has no net {net}")
    pattern = re.compile(rf"(?im)^(\.subckt\s+{re.escape(cell)}\b[^\n]*(?:\n\+[^\n]*)*)")
    match = pattern.search(text)
    if match is None:
        raise PredictError(f"{path}: no .subckt {cell} line")
    header = match.group(1).replace(f" {cell}", f" {cell}_probe", 1) + " " + " ".join(nets)
    Path(output).write_text(text[:match.start()] + header + text[match.end():])
    return f"{cell}_probe"


def _design_net(name):
    return name.lower()


def match_roles(design, extracted):
    """{group: [(element, design transistor)]}, matched by terminals and size; any leftover fails."""
    transistors = [element for element in extracted.elements if element.model == design.kit.nmos]
    free = list(transistors)
    matched = {}
    for device in design.transistors:
        wanted = {_design_net(device.drain), _design_net(device.source)}
        for element in free:
            drain, gate, source = element.nets[:3]
            if ({drain, source} == wanted and gate == _design_net(device.gate)
                    and math.isclose(element.parameters.get("w", 0), device.w_um, rel_tol=1e-6)
                    and math.isclose(element.parameters.get("l", 0), device.l_um, rel_tol=1e-6)):
                matched.setdefault(device.group, []).append((element, device))
                free.remove(element)
                break
        else:
            raise PredictError(f"{extracted.path}: no extracted device matches {device.name} "
                               f"({device.drain} {device.gate} {device.source}, {device.w_um}/{device.l_um})")
    if free:
        raise PredictError(f"{extracted.path}: extracted devices {', '.join(element.name for element in free)} "
                           "match no device of the design")
    return matched


# OPERATING POINT FROM THE TABLES
def _bisect(function, low, high, what, clamp=False):
    """Root of an increasing function on [low, high] after a fixed count of halvings. With clamp, a function
    that keeps one sign gives the nearer end, which lets an outer search pass through."""
    f_low, f_high = function(low), function(high)
    if clamp and f_low > 0:
        return low
    if clamp and f_high < 0:
        return high
    if f_low > 0 or f_high < 0:
        raise PredictError(f"{what}: no solution between {low:.4g} and {high:.4g} ({f_low:.3g}, {f_high:.3g})")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


@dataclass(frozen=True)
class Unit:
    table: object
    count: int

    def current(self, vgs, vds, vsb):
        return self.count * self.table("id", vgs, vds, vsb)

    def small_signal(self, vgs, vds, vsb):
        values = self.table.bias(vgs, vds, vsb)
        return {name: value if name in EXPONENTS else self.count * value for name, value in values.items()}


def _load_units(design):
    groups = design.raw["transistors"]
    code = design.bias["trim_code"]
    units = groups["MBI"]["units"]
    if code & 1:
        units += groups["MBT0"]["units"]
    if code & 2:
        units += groups["MBT1"]["units"]
    return units


def _unit(tables, design, group, count=None):
    entry = design.raw["transistors"][group]
    return Unit(tables.transistor(entry["w_um"], entry["l_um"]), count or entry["units"])


def _sink_geometry(design):
    return Geometry(design.bias["column_sink_w_um"], design.bias["column_sink_l_um"])


def _sink_unit(tables, design):
    geometry = _sink_geometry(design)
    return Unit(tables.transistor(geometry.w_um, geometry.l_um), 1)


@dataclass(frozen=True)
class Column:
    """The noise bench's column, its load, each hold capacitor and the sampler switch, and the write slot that
    spaces the cells it subtracts."""
    load_f: float
    hold_f: float
    sampler: Geometry
    slot_s: float


def bench_column(spec):
    # burst and noise import this module, so their values are read when a column is built.
    from .burst import COLUMN_LOAD_F
    from .noise import SAMPLER_L_UM, SAMPLER_W_UM
    return Column(COLUMN_LOAD_F, float(spec.column["hold_capacitance_ff"]) * 1e-15,
                  Geometry(SAMPLER_W_UM, SAMPLER_L_UM), float(spec.burst["slot_ns"]) * 1e-9)


def pair_spacings(design, column):
    """{pair: s} between the writes of an adjacent CDS pair and of the far pair, cell cells - 1 against cell 0."""
    return {"adjacent": column.slot_s, "far": (design.cells - 1) * column.slot_s}


def replica_level(tables, design, vdd):
    """VRST at which the replica's units carry the reference current, with the PMOS mirror taken as exact."""
    entry = design.raw["vrst_bias"]["MR"]
    replica = Unit(tables.transistor(entry["w_um"], entry["l_um"]), entry["units"])
    current = float(design.bias["reference_current_ua"]) * 1e-6
    return _bisect(lambda v: replica.current(v, v, 0.0) - current, 0.0, min(vdd, VSB_V[-1]), "VRST of the replica")


def at_reset_level(design, vrst_v):
    """The design with the VRST level of one corner, which the equations read as the reset level."""
    return replace(design, bias=design.bias | {"vrst_v": vrst_v})


def solve_write(tables, design, vdd):
    """Node voltages of the write amplifier at the reset level, with both write lines at VDD."""
    vrst = float(design.bias["vrst_v"])
    load = _unit(tables, design, "MBI", _load_units(design))
    load_switch = _unit(tables, design, "MW1")
    input_switch = _unit(tables, design, "MW2")
    input_device = _unit(tables, design, "MIN")

    def load_node(current):
        return _bisect(lambda x: current - load.current(vdd - x, vdd - x, x), 0.0, min(vdd, VSB_V[-1]), "load node",
                       clamp=True)

    def input_node(current):
        return _bisect(lambda y: input_device.current(vrst, y, 0.0) - current, 0.0, min(vdd, VSB_V[-1]), "input node",
                       clamp=True)

    def output_from_top(current):
        x = load_node(current)
        return _bisect(lambda ow: current - load_switch.current(vdd - ow, x - ow, ow), 0.0, x, "ow from MW1", clamp=True)

    def output_from_bottom(current):
        y = input_node(current)
        return _bisect(lambda ow: input_switch.current(vdd - y, ow - y, y) - current, y, vdd, "ow from MW2", clamp=True)

    # The stack's current is where both halves put ow at the same level.
    highest = min(input_device.current(vrst, vdd, 0.0), load.current(vdd, vdd, 0.0))
    current = math.exp(_bisect(lambda log_current: output_from_bottom(math.exp(log_current))
                               - output_from_top(math.exp(log_current)),
                               math.log(highest * 1e-6), math.log(highest * 0.999), "write current"))
    x, y = load_node(current), input_node(current)
    ow = 0.5 * (output_from_top(current) + output_from_bottom(current))
    return {"current_a": current, "nl": x, "ni": y, "ow": ow, "pd": vrst}


def solve_read(tables, design, vdd, ow):
    """Follower, row switch and column sink with ow held at the written level."""
    follower = _unit(tables, design, "MIR")
    row_select = _unit(tables, design, "MRD")
    sink = _sink_unit(tables, design)
    reference = float(design.bias["column_sink_ua"]) * 1e-6
    gate = _bisect(lambda v: sink.current(v, v, 0.0) - reference, 0.0, vdd, "sink gate")

    def source_node(col):
        current = sink.current(gate, col, 0.0)
        return _bisect(lambda sf: row_select.current(vdd - col, sf - col, col) - current, col, min(vdd, VSB_V[-1]),
                       "follower source")

    def excess(col):
        sf = source_node(col)
        return sink.current(gate, col, 0.0) - follower.current(ow - sf, vdd - sf, sf)

    col = _bisect(excess, 1e-3, ow, "column level")
    return {"sink_gate": gate, "col": col, "sf": source_node(col), "current_a": sink.current(gate, col, 0.0)}


def _small_signal(unit, vd, vg, vs):
    """Table values of a unit with its terminals swapped where needed, so that VDS is not negative."""
    if vd < vs:
        vd, vs = vs, vd
    return unit.small_signal(vg - vs, vd - vs, vs)


# CAPACITANCES
def _terminal_capacitance(tables, element, net, voltages, gains):
    """Capacitance seen at one net of a transistor, with its other terminals moving by their gains."""
    drain, gate, source, _ = element.nets
    w, l = element.parameters["w"], element.parameters["l"]
    table = tables.transistor(w, l)
    vd, vg, vs = (voltages.get(node, 0.0) for node in (drain, gate, source))
    swapped = vd < vs
    if swapped:
        drain, source, vd, vs = source, drain, vs, vd
    values = table.bias(vg - vs, vd - vs, vs)
    gain = {node: gains.get(node, 0.0) for node in (drain, gate, source)}
    total = 0.0
    if net == gate:
        total += values["cgg"] + values["cgs"] * gain[source] + values["cgd"] * gain[drain]
        total += values["cgso"] * (1 - gain[source]) + values["cgdo"] * (1 - gain[drain])
    if net == drain:
        total += values["cdd"] + values["cds"] * gain[source] + values["cgdo"] * (1 - gain[gate])
        total += _junction(tables, element, net, voltages)
    if net == source:
        total += values["css"] + values["csd"] * gain[drain] + values["cgso"] * (1 - gain[gate])
        total += _junction(tables, element, net, voltages)
    return total


def _junction(tables, element, net, voltages):
    drain, _, source, _ = element.nets
    parameters = element.parameters
    area, perimeter = (parameters.get("ad", 0), parameters.get("pd", 0)) if net == drain else (
        parameters.get("as", 0), parameters.get("ps", 0))
    if area == 0 and perimeter == 0:
        return 0.0
    return tables.junction(parameters["w"], parameters["l"], area, perimeter, voltages.get(net, 0.0))


def _junctions_needed(extracted, nets):
    found = set()
    for element in extracted.elements:
        if len(element.nets) != 4:
            continue
        drain, _, source, _ = element.nets
        parameters = element.parameters
        for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if terminal in nets and (parameters.get(area, 0) or parameters.get(perimeter, 0)):
                found.add(Junction(parameters["w"], parameters["l"], parameters.get(area, 0), parameters.get(perimeter, 0)))
    return found


def node_capacitance(tables, design, extracted, net, voltages, gains):
    """Capacitance in F at a net, with every other net moving by its gain (0 where not given): wiring with its
    Miller factors, transistor terminals, plates and diodes."""
    total = 0.0
    for other, value in extracted.coupling(net).items():
        total += value * (1 - gains.get(other, 0.0))
    kit = design.kit
    for element in extracted.elements:
        if net not in element.nets:
            continue
        if element.model == kit.nmos:
            total += _terminal_capacitance(tables, element, net, voltages, gains)
        elif element.model == kit.mim:
            top, bottom = element.nets[:2]
            other = bottom if net == top else top
            total += tables.capacitor(element.parameters["w"], element.parameters["l"]) * (1 - gains.get(other, 0.0))
        elif element.model == kit.diode:
            anode, cathode = element.nets[:2]
            reverse = voltages.get(cathode, 0.0) - voltages.get(anode, 0.0)
            total += tables.diode(element.parameters["area"], element.parameters["perim"], reverse)
        else:
            raise PredictError(f"{extracted.path}: no capacitance model for {element.name} ({element.model})")
    return total


# PREDICTION
def _role_values(role, values):
    return {f"gm_{role}_s": values["gm"], f"gmb_{role}_s": values["gmb"], f"gds_{role}_s": values["gds"]}


def write_amplifier(tables, design, vdd, write=None):
    """Operating point and small-signal values of the write amplifier at the reset level; a caller that has
    solved the operating point already can pass it as write."""
    write = write or solve_write(tables, design, vdd)
    pd, nl, ni, ow = write["pd"], write["nl"], write["ni"], write["ow"]
    devices = {"load": _small_signal(_unit(tables, design, "MBI", _load_units(design)), vdd, vdd, nl),
               "load_switch": _small_signal(_unit(tables, design, "MW1"), nl, vdd, ow),
               "input_switch": _small_signal(_unit(tables, design, "MW2"), ow, vdd, ni),
               "input": _small_signal(_unit(tables, design, "MIN"), ni, pd, 0.0)}
    amplifier = {}
    for role, values in devices.items():
        amplifier |= _role_values(role, values)
    return write, devices, amplifier


def bench_density(role, values, temp_k):
    """A role's channel noise density in A2/Hz as the noise bench sizes it."""
    if role in TRIODE_ROLES:
        return 4 * equations.BOLTZMANN_J_PER_K * temp_k * values["gds"]
    return values["noise"]


def predict(tables, design, extracted, column, vdd, temp_c, write=None, read=None):
    write, devices, amplifier = write_amplifier(tables, design, vdd, write)
    pd, nl, ni, ow = write["pd"], write["nl"], write["ni"], write["ow"]
    matched = match_roles(design, extracted)
    input_device, input_switch = devices["input"], devices["input_switch"]
    load_switch, load = devices["load_switch"], devices["load"]
    a = equations.amplifier_gain(**amplifier)
    g_out = equations.output_conductance(**amplifier)
    gain_x, gain_y = equations.x_gain(**amplifier), equations.y_gain(**amplifier)

    # Memory switch of cell 0, on, at the written level
    switch = _small_signal(_unit(tables, design, "MS"), ow, vdd, ow)
    g_switch = switch["gds"]

    # While writing, the follower's source floats where MIR passes what the row switch leaks.
    follower_unit, row_unit = _unit(tables, design, "MIR"), _unit(tables, design, "MRD")
    sf_write = _bisect(lambda sf: row_unit.current(0.0, sf, 0.0) - follower_unit.current(ow - sf, vdd - sf, sf),
                       0.0, ow, "follower source while writing", clamp=True)

    # Capacitances while writing cell 0
    code = design.bias["trim_code"]
    write_voltages = {"vdd": vdd, "write_load": vdd, "write_input": vdd, "sample0": vdd, "trim0": vdd * (code & 1),
                      "trim1": vdd * (code >> 1), "vrst": pd, "pd": pd, "ow": ow, "nl": nl, "ni": ni, "s0": ow,
                      "sf": sf_write, "col": 0.0, "gnd": 0.0}
    # ow with the diode node held, and the load and input nodes that follow it through the switches
    ow_gains = {"ow": 1.0, "nl": gain_x, "ni": gain_y}
    c_ow = node_capacitance(tables, design, extracted, "ow", write_voltages, ow_gains)
    c_load_node = node_capacitance(tables, design, extracted, "nl", write_voltages,
                                   {"nl": 1.0, "ow": 1.0 / gain_x, "ni": gain_y / gain_x})
    c_input_node = node_capacitance(tables, design, extracted, "ni", write_voltages,
                                    {"ni": 1.0, "ow": 1.0 / gain_y, "nl": gain_x / gain_y})
    c_stray = c_ow + equations.internal_capacitance_f(**amplifier, c_load_node_f=c_load_node,
                                                      c_input_node_f=c_input_node)
    c_cell = node_capacitance(tables, design, extracted, "s0", write_voltages, {"s0": 1.0})
    pd_gains = {"pd": 1.0, "ow": -a, "nl": equations.x_input_gain(**amplifier),
                "ni": equations.y_input_gain(**amplifier)}
    c_input = node_capacitance(tables, design, extracted, "pd", write_voltages, pd_gains)

    # The floating diode node follows ow through its couplings, which feeds back through MIN while sampling. MIN's
    # own noise spreads over the nodes as a signal does, the other sources as a current into ow does.
    c_diode_node = node_capacitance(tables, design, extracted, "pd", write_voltages, {})
    signal_gains = {"ow": 1.0, "nl": -pd_gains["nl"] / a, "ni": -pd_gains["ni"] / a}
    g_sampling = {}
    for role, gains in (("input", signal_gains), ("output", ow_gains)):
        feedback = 1.0 - node_capacitance(tables, design, extracted, "pd", write_voltages, gains) / c_diode_node
        g_sampling[role] = g_out * (1.0 + a * feedback)

    # Sampled noise of each device group on CM, once with the kit's densities, which .noise reads, and once as
    # the noise bench sizes its sources
    temp_k = temp_c + ZERO_CELSIUS_K
    network = {"c_stray_f": c_stray, "g_switch_s": g_switch, "c_cell_f": c_cell}
    noise, total = {}, {}
    for role, values in (("input", input_device), ("input_switch", input_switch), ("load_switch", load_switch),
                         ("load", load)):
        transfer = equations.noise_transfers[role](**amplifier) ** 2
        conductance = g_sampling["input" if role == "input" else "output"]
        for terms, own in ((noise, values["noise"]), (total, bench_density(role, values, temp_k))):
            terms[role] = equations.amplifier_variance_v2(**network, g_out_s=conductance,
                                                          s_ow_a2_per_hz=own * transfer)
            terms[f"{role}_preset"] = equations.preset_variance_v2(g_out_s=conductance, c_stray_f=c_stray,
                                                                   s_ow_a2_per_hz=own * transfer)
    for terms, own in ((noise, switch["noise"]), (total, bench_density("memory_switch", switch, temp_k))):
        terms["memory_switch"] = equations.switch_variance_v2(**network, g_out_s=g_sampling["output"],
                                                              s_switch_a2_per_hz=own)

    # MIN's flicker noise at each pair's spacing. MIN is saturated, so both ways of sizing it take the kit's
    # density and share these terms.
    input_transfer = equations.noise_transfers["input"](**amplifier) ** 2
    flicker = {pair: equations.flicker_pair_variance_v2(
        **network, g_out_s=g_sampling["input"], s_flicker_a2_per_hz=input_device["flicker"] * input_transfer,
        flicker_exponent=input_device["flicker_exponent"], spacing_s=spacing)
        for pair, spacing in pair_spacings(design, column).items()}
    for terms in (noise, total):
        terms["input_far"] = terms["input"] + flicker["far"]
        terms["input"] += flicker["adjacent"]

    # Read: follower, and the charge shared between CM and ow
    read = read or solve_read(tables, design, vdd, ow)
    follower = _small_signal(_unit(tables, design, "MIR"), vdd, ow, read["sf"])
    row_select = _small_signal(_unit(tables, design, "MRD"), read["sf"], vdd, read["col"])
    sink = _small_signal(_sink_unit(tables, design), read["col"], read["sink_gate"], 0.0)
    follower_values = (_role_values("follower", follower) | _role_values("row_select", row_select)
                       | {"gds_sink_s": sink["gds"]})
    gsf = equations.follower_gain(**follower_values)
    gain_sf = equations.follower_source_gain(**follower_values)
    read_voltages = {"vdd": vdd, "rst": vdd, "read": vdd, "trim0": write_voltages["trim0"],
                     "trim1": write_voltages["trim1"], "vrst": pd, "pd": pd, "ow": ow, "s0": ow, "sf": read["sf"],
                     "col": read["col"], "gnd": 0.0, "nl": nl, "ni": 0.0}
    read_gains = {"ow": 1.0, "sf": gain_sf, "col": gsf}
    c_stray_read = node_capacitance(tables, design, extracted, "ow", read_voltages, read_gains)
    read_voltages["sample0"] = vdd
    merged = read_gains | {"s0": 1.0}
    c_total_read = (node_capacitance(tables, design, extracted, "ow", read_voltages, merged)
                    + node_capacitance(tables, design, extracted, "s0", read_voltages, merged))
    c_memory = c_total_read - c_stray_read
    share = equations.charge_sharing(c_cell_f=c_memory, c_stray_read_f=c_stray_read)

    # Readout: follower, row switch and sink noise at col, held on a hold capacitor through its sampler. With no
    # charge written ow sits at the preset level for both samples, so one operating point serves both.
    reference = _small_signal(_sink_unit(tables, design), read["sink_gate"], read["sink_gate"], 0.0)
    sampler = Unit(tables.transistor(column.sampler.w_um, column.sampler.l_um), 1).small_signal(
        vdd - read["col"], 0.0, read["col"])
    c_column = (column.load_f + node_capacitance(tables, design, extracted, "col", read_voltages, {"col": 1.0})
                + sink["cdd"] + sink["cgdo"] + sampler["cdd"] + sampler["cgdo"])
    c_hold = column.hold_f + sampler["css"] + sampler["cgso"]
    g_column = equations.column_conductance(**follower_values)
    reference_gain = equations.reference_transfer(gm_sink_s=sink["gm"], gm_sink_reference_s=reference["gm"],
                                                  gds_sink_reference_s=reference["gds"])
    column_densities = {"follower": bench_density("follower", follower, temp_k),
                        "row_select": bench_density("row_select", row_select, temp_k),
                        "sink": (bench_density("sink", sink, temp_k)
                                 + bench_density("sink_reference", reference, temp_k) * reference_gain ** 2)}
    s_column = sum(density * equations.column_transfers[role](**follower_values) ** 2
                   for role, density in column_densities.items())
    held = equations.held_variance_v2(g_column_s=g_column, c_column_f=c_column, g_sampler_s=sampler["gds"],
                                      c_hold_f=c_hold, s_column_a2_per_hz=s_column,
                                      s_sampler_a2_per_hz=bench_density("sampler", sampler, temp_k))

    # f0 is the open-loop transfer from the diode, so it takes the output conductance without the feedback.
    figures = {
        "a": a, "f0_hz": equations.f0_hz(**network, g_out_s=g_out),
        "gq": equations.charge_gain(a=a, c_cell_f=c_memory, c_input_f=c_input),
        "input_noise_v2": noise["input"], "input_far_noise_v2": noise["input_far"],
        "input_flicker_noise_v2": flicker["adjacent"], "input_far_flicker_noise_v2": flicker["far"],
        "input_flicker_a2_per_hz": input_device["flicker"], "input_flicker_exponent": input_device["flicker_exponent"],
        "load_noise_v2": noise["load"], "memory_noise_v2": noise["memory_switch"],
        "column_gain_uv_per_e": 1e6 * equations.column_gain_v_per_e(c_input_f=c_input, a=a, charge_sharing=share,
                                                                    follower_gain=gsf),
        "c_input_f": c_input, "c_stray_f": c_stray, "c_cell_f": c_cell, "c_stray_read_f": c_stray_read,
        "c_memory_f": c_memory, "charge_sharing": share, "follower_gain": gsf, "g_out_s": g_out,
        "g_sampling_s": g_sampling["output"], "g_switch_s": g_switch, "ow_v": ow, "write_current_a": write["current_a"],
    }
    v2_write = sum(noise[role] for role in ("input", "input_switch", "load_switch", "load", "memory_switch"))
    v2_preset = sum(noise[f"{role}_preset"] for role in ("input", "input_switch", "load_switch", "load"))
    figures["write_noise_v2"] = v2_write
    figures["preset_noise_v2"] = v2_preset
    figures["enc_write_e"] = equations.enc_e(v2_write_v2=v2_write, v2_preset_v2=v2_preset, preset_weight=0.0,
                                             charge_sharing=share, a=a, c_input_f=c_input)
    figures["kt_over_cm_v2"] = equations.kt_over_c_v2(temperature_k=temp_k, capacitance_f=c_cell)

    # Terms of the whole ENC, with MIN's flicker at the spacing of an adjacent pair and of the far pair
    others = sum(total[role] for role in ("input_switch", "load_switch", "load", "memory_switch"))
    figures["total_write_noise_v2"] = total["input"] + others
    figures["total_write_far_noise_v2"] = total["input_far"] + others
    figures["total_preset_noise_v2"] = sum(total[f"{role}_preset"] for role in ("input", "input_switch",
                                                                                 "load_switch", "load"))
    figures["reset_noise_v2"] = equations.reset_variance_v2(a=a, temperature_k=temp_k, c_diode_f=c_diode_node)
    figures["held_noise_v2"] = held
    figures |= {"c_diode_f": c_diode_node, "g_column_s": g_column, "c_column_f": c_column,
                "g_sampler_s": sampler["gds"], "c_hold_f": c_hold, "column_noise_a2_per_hz": s_column}
    return figures, matched


def whole_noise(figures, share_design):
    """The readout of one reading, the preset residual on CM and the whole ENC of an adjacent CDS pair,
    enc_total_e, and of the far pair, enc_far_total_e, from predict's figures and the charge sharing that the
    readings subtract with."""
    readout = equations.reading_variance_v2(v2_first_v2=figures["held_noise_v2"],
                                            v2_second_v2=figures["held_noise_v2"], charge_sharing_design=share_design)
    residual = equations.preset_residual_v2(v2_preset_v2=figures["total_preset_noise_v2"],
                                            charge_sharing_design=share_design,
                                            charge_sharing=figures["charge_sharing"])
    terms = {"readout_noise_v2": readout, "preset_residual_noise_v2": residual}
    for name, write in (("enc_total_e", "total_write_noise_v2"), ("enc_far_total_e", "total_write_far_noise_v2")):
        terms[name] = equations.enc_total_e(
            v2_write_v2=figures[write], v2_reset_v2=figures["reset_noise_v2"], reset_weight=equations.RESET_CDS_WEIGHT,
            v2_preset_v2=figures["total_preset_noise_v2"], charge_sharing_design=share_design, v2_readout_v2=readout,
            charge_sharing=figures["charge_sharing"], follower_gain=figures["follower_gain"], a=figures["a"],
            c_input_f=figures["c_input_f"])
    return terms


# SIMULATION OF THE EXTRACTED CELL
def simulation_circuit(design, probe_cell):
    code = design.bias["trim_code"]
    ports = [port.lower() for port in design.ports] + list(PROBED)
    circuit = [f"xdut {' '.join(ports)} {probe_cell}",
               "vvdd vdd 0 {vdd}", *reference_lines(design), "vrst rst 0 0", "vinj inj 0 0",
               "vwrite_load write_load 0 {vdd}", "vwrite_input write_input 0 {vdd}", "vread read 0 0",
               f"vtrim0 trim0 0 {'{vdd}' if code & 1 else 0}", f"vtrim1 trim1 0 {'{vdd}' if code & 2 else 0}",
               "vsample0 sample0 0 {vdd}"]
    circuit += [f"vsample{index} sample{index} 0 0" for index in range(1, design.cells)]
    # The diode node is held at VRST through an inductor, which the diode's leakage cannot pull under VRST as a
    # resistor would. OW is held through 100 MOhm to a level set in the control block.
    circuit += [f"lpd pd vrst {PD_BIAS_H:g}", "ipd 0 pd dc 0 ac 1",
                f"row ow ow_bias {OW_BIAS_OHM:g}", "vow_bias ow_bias 0 0", "iow 0 ow dc 0 ac 0",
                *column_sink_lines(design)]
    return "\n".join(circuit)


def noise_vectors(design, matched):
    """The channel noise vectors of every matched transistor of the probed cell and MIN's flicker vectors, which
    the control block writes by name because a raw file written with all can hold one name twice."""
    names = [name for elements in matched.values() for element, _ in elements
             for name in design.kit.noise_terms(f"xdut.{element.name}")]
    return names + [name for element, _ in matched["MIN"]
                    for name in design.kit.noise_terms(f"xdut.{element.name}", "flicker")]


def simulation_control(vdd, noise_names):
    return "\n".join([
        "save all",
        "op",
        "let ow_level = v(ow)",
        "write op_write.raw all",
        f"ac dec {AC_POINTS_PER_DECADE} {LOW_FREQUENCY_HZ:g} {AC_STOP_HZ:g}",
        "write ac_write.raw v(pd) v(ow) v(s0)",
        f"noise v(s0) ipd dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g} 1",
        "setplot noise1",
        f"write noise_write.raw {' '.join(noise_names)}",
        "alter vsample0 dc = 0",
        "alter ipd acmag = 0",
        "alter iow acmag = 1",
        f"alter lpd = {PD_SHORT_H:g}",
        f"ac lin 1 {WRITE_PROBE_HZ:g} {WRITE_PROBE_HZ:g}",
        "write ac_output.raw v(ow)",
        f"alter lpd = {PD_BIAS_H:g}",
        f"alter vsample0 dc = {vdd:g}",
        "setplot op1",
        "alter vow_bias dc = $&ow_level",
        "alter vwrite_load dc = 0",
        "alter vwrite_input dc = 0",
        f"alter vrst dc = {vdd:g}",
        f"alter vread dc = {vdd:g}",
        "op",
        "write op_read.raw all",
        f"ac lin 1 {LOW_FREQUENCY_HZ:g} {LOW_FREQUENCY_HZ:g}",
        "write ac_read.raw v(ow) v(col)",
        "alter vsample0 dc = 0",
        f"ac lin 1 {LOW_FREQUENCY_HZ:g} {LOW_FREQUENCY_HZ:g}",
        "write ac_open.raw v(ow)",
    ])


SIMULATION_OUTPUTS = ("op_write.raw", "ac_write.raw", "noise_write.raw", "ac_output.raw", "op_read.raw",
                      "ac_read.raw", "ac_open.raw")


def _vector(vectors, name, run):
    for key, values in vectors.items():
        if key.lower() == name.lower():
            values = np.asarray(values)
            if not np.all(np.isfinite(values)):
                raise PredictError(f"{run.deck}: {name} holds a value that is not finite; see {run.log}")
            return values
    raise PredictError(f"{run.deck}: {name} missing from its raw file; see {run.log}")


def minus_3db_frequency(frequency, transfer):
    """First frequency where |transfer| falls to 1/sqrt(2) of its value at the lowest frequency."""
    magnitude = np.abs(np.asarray(transfer))
    frequency = np.asarray(frequency, dtype=float)
    if len(magnitude) < 2 or not np.all(np.isfinite(magnitude)) or magnitude[0] <= 0:
        raise PredictError("the transfer has too few points or no finite gain to find its -3 dB frequency")
    level = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if len(below) == 0:
        raise PredictError(f"the transfer stays above -3 dB up to {frequency[-1]:g} Hz")
    index = below[0]
    low, high = magnitude[index - 1], magnitude[index]
    fraction = (math.log(low) - math.log(level)) / (math.log(low) - math.log(high))
    low_log, high_log = math.log(frequency[index - 1]), math.log(frequency[index])
    return float(math.exp(low_log + fraction * (high_log - low_log)))


def integrate_density(frequency, density):
    """Integral over f of a density given in V/sqrt(Hz), in V2."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.abs(np.asarray(density)) ** 2
    if len(frequency) < 2 or not np.all(np.isfinite(power)) or np.any(np.diff(frequency) <= 0):
        raise PredictError("the noise density has too few points or a value that is not finite")
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency)))


def integrate_pair_density(frequency, density, spacing_s):
    """Integral over f of a density given in V/sqrt(Hz), in V2, with the pair weight 2 sin^2(pi f dt) of cells
    written spacing_s apart. The density is taken as a power law between its points and integrated on the
    equations' pair grid, because the .noise points lie too far apart to follow the weight."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.abs(np.asarray(density)) ** 2
    if len(frequency) < 2 or power.shape != frequency.shape or not np.all(np.isfinite(power)):
        raise PredictError("the noise density has too few points or a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise PredictError("the noise frequencies are not positive and rising")
    if np.any(power <= 0):
        raise PredictError(f"the noise density is zero at {int(np.sum(power <= 0))} points")
    grid = equations.PAIR_FREQUENCY_HZ
    inner = grid[(grid > frequency[0]) & (grid < frequency[-1])]
    fine = np.concatenate([[frequency[0]], inner, [frequency[-1]]])
    fine_power = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(power)))
    try:
        return equations.pair_integral_v2(fine, fine_power, spacing_s)
    except equations.EquationError as error:
        raise PredictError(str(error)) from error


def element_pair_noise(kit, noise, element, group, where, spacing_s):
    """The channel noise of one element of the probed cell, its thermal and flicker vectors, integrated over the
    .noise plot with the pair weight of cells written spacing_s apart, in V2."""
    lowered = {name.lower(): values for name, values in noise.items()}
    if "frequency" not in lowered:
        raise PredictError(f"{where}: no frequency")
    frequency = np.real(np.asarray(lowered["frequency"]))
    total = 0.0
    for name in kit.noise_terms(f"xdut.{element.name}", "thermal") + kit.noise_terms(f"xdut.{element.name}",
                                                                                     "flicker"):
        if name.lower() not in lowered:
            raise PredictError(f"{where}: no {name} of {element.name} ({group})")
        try:
            total += integrate_pair_density(frequency, lowered[name.lower()], spacing_s)
        except PredictError as error:
            raise PredictError(f"{where}: {name} of {element.name} ({group}): {error}") from error
    return total


def element_noise(kit, noise, element, group, where):
    """The channel noise of one element of the probed cell integrated over the .noise plot, in V2, from the kit's
    noise vectors of the element, whose squares add."""
    lowered = {name.lower(): values for name, values in noise.items()}
    if "frequency" not in lowered:
        raise PredictError(f"{where}: no frequency")
    frequency = np.real(np.asarray(lowered["frequency"]))
    total = 0.0
    for name in kit.noise_terms(f"xdut.{element.name}"):
        if name.lower() not in lowered:
            raise PredictError(f"{where}: no {name} of {element.name} ({group})")
        try:
            total += integrate_density(frequency, lowered[name.lower()])
        except PredictError as error:
            raise PredictError(f"{where}: {name} of {element.name} ({group}): {error}") from error
    return total


def simulate_figures(run, design, matched, spacings):
    """predict's figures from the bench's run; spacings holds the write spacing of each pair as pair_spacings
    gives it."""
    ac = run.vectors("ac_write.raw")
    frequency = np.real(_vector(ac, "frequency", run))
    pd, ow = _vector(ac, "v(pd)", run), _vector(ac, "v(ow)", run)
    if not math.isclose(frequency[0], LOW_FREQUENCY_HZ, rel_tol=1e-6):
        raise PredictError(f"{run.deck}: the AC sweep starts at {frequency[0]} Hz")
    transfer = ow / pd
    omega = 2 * math.pi * frequency[0]
    a = float(abs(transfer[0]))
    c_input = float(np.imag(1.0 / pd[0]) / omega)
    f0 = minus_3db_frequency(frequency, transfer)

    noise = run.read("noise_write.raw")[0]
    where = f"{run.folder / 'noise_write.raw'}"

    def channel_noise(element, group):
        return element_noise(design.kit, noise, element, group, where)

    terms = {}
    load_groups = ["MBI"] + [group for bit, group in ((1, "MBT0"), (2, "MBT1")) if design.bias["trim_code"] & bit]
    terms["load_noise_v2"] = sum(channel_noise(element, group) for group in load_groups
                                 for element, _ in matched[group])
    for term, pair in (("input_noise_v2", "adjacent"), ("input_far_noise_v2", "far")):
        terms[term] = sum(element_pair_noise(design.kit, noise, element, "MIN", where, spacings[pair])
                          for element, _ in matched["MIN"])
    switches = [element for element, device in matched["MS"] if device.gate.upper() == "SAMPLE0"]
    if len(switches) != 1:
        raise PredictError(f"{run.deck}: {len(switches)} memory switches on SAMPLE0; see {run.log}")
    terms["memory_noise_v2"] = channel_noise(switches[0], "MS")

    output = complex(_vector(run.vectors("ac_output.raw"), "v(ow)", run)[0])
    g_out, c_stray = (1.0 / output).real, (1.0 / output).imag / (2 * math.pi * WRITE_PROBE_HZ)

    read = run.vectors("ac_read.raw")
    opened = run.vectors("ac_open.raw")
    ow_read = complex(_vector(read, "v(ow)", run)[0])
    col_read = complex(_vector(read, "v(col)", run)[0])
    c_total = (1.0 / ow_read).imag / omega
    c_stray_read = (1.0 / complex(_vector(opened, "v(ow)", run)[0])).imag / omega
    c_memory = c_total - c_stray_read
    share = c_memory / c_total
    gsf = abs(col_read / ow_read)
    operating = run.vectors("op_write.raw")
    figures = {"a": a, "f0_hz": f0, "gq": a * c_memory / c_input, **terms,
               "column_gain_uv_per_e": 1e6 * equations.ELEMENTARY_CHARGE_C / c_input * a * share * gsf,
               "c_input_f": c_input, "c_memory_f": c_memory, "c_stray_read_f": c_stray_read, "charge_sharing": share,
               "follower_gain": gsf, "g_out_s": g_out, "c_stray_f": c_stray,
               "ow_v": float(np.real(_vector(operating, "v(ow)", run))[0]),
               "vrst_v": float(np.real(_vector(operating, "v(vrst)", run))[0])}
    for name, value in figures.items():
        if not math.isfinite(value) or value <= 0:
            raise PredictError(f"{run.deck}: the simulated {name} is {value}; see {run.log}")
    return figures


def error_pct(predicted, simulated):
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated == 0:
        raise PredictError(f"cannot compare {predicted} with {simulated}")
    return abs(predicted / simulated - 1.0) * 100.0


def worst_error(errors):
    """(name, value) of the largest error."""
    if not errors:
        raise PredictError("no errors to compare")
    name = max(errors, key=lambda key: errors[key])
    return name, errors[name]


def compare(predicted, simulated):
    errors = {name: error_pct(predicted[name], simulated[name]) for name in COMPARED}
    return errors, worst_error(errors)


# BENCH
def enc_parts(figures, share_design):
    """The ENC of each term alone, in e, as the whole ENC counts it."""
    terms = {"write": "v2_write_v2", "preset": "v2_preset_v2", "readout": "v2_readout_v2"}
    values = {"v2_write_v2": figures["total_write_noise_v2"], "v2_preset_v2": figures["total_preset_noise_v2"],
              "v2_readout_v2": figures["readout_noise_v2"]}
    parts = {}
    for name, key in terms.items():
        alone = {other: (value if other == key else 0.0) for other, value in values.items()}
        parts[name] = equations.enc_total_e(**alone, v2_reset_v2=figures["reset_noise_v2"],
                                            reset_weight=equations.RESET_CDS_WEIGHT,
                                            charge_sharing_design=share_design, charge_sharing=figures["charge_sharing"],
                                            follower_gain=figures["follower_gain"], a=figures["a"],
                                            c_input_f=figures["c_input_f"])
    return parts


def tables_for(design, extracted, column, corner_name, temp_c, header, cache):
    groups = design.raw["transistors"]
    geometries = {Geometry(entry["w_um"], entry["l_um"]) for entry in groups.values()}
    replica = design.raw["vrst_bias"]["MR"]
    geometries |= {_sink_geometry(design), column.sampler, Geometry(replica["w_um"], replica["l_um"])}
    junctions = _junctions_needed(extracted, set(PROBED) | {"col"})
    capacitors = {Plate(element.parameters["w"], element.parameters["l"]) for element in extracted.elements
                  if element.model == design.kit.mim}
    diodes = {Plate(element.parameters["area"], element.parameters["perim"]) for element in extracted.elements
              if element.model == design.kit.diode}
    return device_tables(design.kit.name, corner_name, temp_c, header, geometries, junctions, diodes, capacitors,
                         cache=cache)


def check_kit(design, spec):
    if spec.kit.name != design.kit.name:
        raise PredictError(f"{spec.path}: field 'kit': {spec.kit.name} differs from the design's {design.kit.name}")


def prediction(design, spec, netlist, header, corner_name, vdd, temp_c, cache):
    """predict's figures of the extracted pixel at the design's trim code, with the whole ENC."""
    # gain imports this module through burst, so preset_share is read at run time.
    from .gain import preset_share
    check_kit(design, spec)
    column = bench_column(spec)
    extracted = read_extracted(netlist, design.cell)
    tables = tables_for(design, extracted, column, corner_name, temp_c, header, cache)
    vrst = replica_level(tables, design, vdd)
    predicted, matched = predict(tables, at_reset_level(design, vrst), extracted, column, vdd, temp_c)
    predicted["vrst_v"] = vrst
    return predicted | whole_noise(predicted, 1.0 - preset_share(design)), matched


def run_bench(design, spec, netlist, header_path, folder, corner_name, vdd, temp_c, cache):
    check_kit(design, spec)
    try:
        header = Path(header_path).read_text()
    except OSError as error:
        raise PredictError(f"{header_path}: cannot read the header: {error.strerror or error}") from error
    predicted, matched = prediction(design, spec, netlist, header, corner_name, vdd, temp_c, cache)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    probe_path = folder / "probe_cells.spice"
    probe_cell = probe_netlist(netlist, design.cell, probe_path)
    circuit = f".include {probe_path.resolve()}\n" + simulation_circuit(design, probe_cell)
    run = simulate(folder / "simulation", design.kit.name, f"{design.cell} prediction bench at {corner_name}", header,
                   circuit, simulation_control(vdd, noise_vectors(design, matched)), SIMULATION_OUTPUTS)
    simulated = simulate_figures(run, design, matched, pair_spacings(design, bench_column(spec)))
    errors, (worst_name, worst_value) = compare(predicted, simulated)
    return predicted, simulated, errors, worst_name, worst_value


def print_figures(predicted, simulated, errors, worst_name, worst_value, output):
    for name in COMPARED:
        stem = name.removesuffix("_v2").removesuffix("_hz").removesuffix("_uv_per_e")
        print(f"{stem}_error_pct = {errors[name]:.4f}", file=output)
    for name in sorted(set(predicted) & set(simulated)):
        print(f"{name}_predicted = {predicted[name]:.6g}", file=output)
        print(f"{name}_simulated = {simulated[name]:.6g}", file=output)
    for name in sorted(set(predicted) - set(simulated)):
        print(f"{name}_predicted = {predicted[name]:.6g}", file=output)
    print(f"worst figure {worst_name}", file=output)
    print(f"max_error_pct = {worst_value:.4f}", file=output)


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise PredictError(f"{name} is not set; run this bench from signoff")
    return value


def environment_file(name):
    """The text of the file that an environment variable names."""
    path = Path(environment_value(name))
    try:
        return path.read_text()
    except OSError as error:
        raise PredictError(f"{name}: cannot read {path}: {error.strerror or error}") from error
