import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import equations
from ..constants import BOLTZMANN_J_PER_K
from ..errors import ArupixError
from ..kits import noise_sum, saved_vectors, term_sum
from ..runner import ZERO_CELSIUS_K, find_vector, simulate
from .burst import Schedule, pixel_circuit
from .gain import preset_share
from .predict import match_roles, probe_netlist, read_extracted
from .settling import storage_nets
from .stimulus import EDGE_NS, READ_SAMPLE_RISE_NS

# Every burst writes all cells with no charge and reads them out. Pairs of neighbouring cells are independent,
# because each cell samples its own write noise and the reset noise of the diode is common to the burst. A
# reading in use takes cell k against cell 0, so the bench also pairs the last cell with cell 0, once a burst.
# The bench's length is set by that pair. Its 60 degrees of freedom give its rms a standard error of 9.1%, which
# is what the time of a CI run leaves room for, and the neighbouring pairs then have 300, over the 200 that they
# need.
BURSTS = 61
LEAST_PAIRS = 200
LEAST_FAR_PAIRS = BURSTS - 1
SEED = 1

# Source steps. A write slot samples noise up to the memory switch's pole near 2 GHz, so the write run steps
# finely. The readout runs at the column's few megahertz and steps coarsely. The sources interpolate linearly
# between steps, so they are flat up to about a third of the inverse step.
FINE_STEP_NS = 0.2
COARSE_STEP_NS = 2.0

# The write run ends this long after the last slot, and the read run starts with this long a hold.
WRITE_TAIL_NS = 100.0
READ_LEAD_NS = 10.0

# Column sampling
SAMPLER_W_UM = 0.42
SAMPLER_L_UM = 0.5
HOLD_NETS = ("hold_first", "hold_second")
TRACK_NETS = ("track_first", "track_second")
# Held values are read this long after each sampler opens.
HELD_READ_NS = 20.0

# The thermal density comes from .noise at the probe frequency. The flicker density is read at both frequencies,
# which give its power law, and a source carries it as a sequence whose density is the flicker's at FLICKER_HZ.
PROBE_HZ = 1e8
FLICKER_HZ = 1e6
# A flicker sequence is drawn this long at least, so that its lowest frequency lies well under the inverse of a
# burst's widest pair of cells.
FLICKER_LOWEST_HZ = 1e5
# The flicker sequences draw from a generator of their own, so that the thermal values of a seed stay as they were.
FLICKER_STREAM = 1
# Floating nodes of a phase's operating point are held at their transient level through this resistance.
PIN_OHM = 1e9

WRITE_GROUPS = ("MIN", "MW2", "MW1", "load")
READ_GROUPS = ("MIR", "MRD", "sink", "sink_reference")


class NoiseError(ArupixError):
    pass


# SOURCES
@dataclass(frozen=True)
class Group:
    """Devices in parallel between two nets, whose channel noise is one source."""
    name: str
    drain: str
    source: str
    devices: tuple


def noise_groups(design, extracted):
    """Source groups of the extracted pixel and the bench's column devices, with ngspice instance paths."""
    matched = match_roles(design, extracted)
    paths = {group: tuple(f"xdut.{element.name}" for element, _ in entries) for group, entries in matched.items()}
    groups = [Group("MRST", "vrst", "pd", paths["MRST"]), Group("MIN", "ni", "0", paths["MIN"]),
              Group("MW2", "ow", "ni", paths["MW2"]), Group("MW1", "nl", "ow", paths["MW1"]),
              Group("load", "vdd", "nl", paths["MBI"] + paths["MBT0"] + paths["MBT1"])]
    for cell in range(design.cells):
        switches = tuple(f"xdut.{element.name}" for element, device in matched["MS"]
                         if device.gate.upper() == f"SAMPLE{cell}")
        if len(switches) != 1:
            raise NoiseError(f"{extracted.path}: {len(switches)} memory switches on SAMPLE{cell}")
        groups.append(Group(f"MS{cell}", "ow", f"s{cell}", switches))
    groups += [Group("MIR", "vdd", "sf", paths["MIR"]), Group("MRD", "sf", "col", paths["MRD"]),
               Group("sink", "col", "0", ("xsink",)), Group("sink_reference", "sink_gate", "0", ("xsink_reference",)),
               Group("sampler_first", "col", "hold_first", ("xsampler_first",)),
               Group("sampler_second", "col", "hold_second", ("xsampler_second",))]
    return groups


def source_sigma(density_a2_per_hz, step_ns):
    """Standard deviation of a held Gaussian step whose one-sided density at low frequency is the given one."""
    if not (math.isfinite(density_a2_per_hz) and density_a2_per_hz >= 0) or not step_ns > 0:
        raise NoiseError(f"no source for a density of {density_a2_per_hz} A2/Hz at a step of {step_ns} ns")
    return math.sqrt(density_a2_per_hz / (2 * step_ns * 1e-9))


# DENSITIES
@dataclass(frozen=True)
class Density:
    group: str
    phase: str
    value: float
    sized_by: str
    kit: float
    thermal: float
    flicker_ratio: float
    triode: bool
    turn_off_ns: float = 0.0
    flicker: float = 0.0
    flicker_exponent: float = math.nan


def choose_density(group, phase, units, temp_k, vdd=None):
    """The group's density from its units' operating points and their .noise densities.

    units holds, for each unit, vds, vdsat, gds, vgs and vth from .op, the kit's thermal density at the probe
    frequency, its whole density at the flicker frequency, and its flicker density at both. A unit in triode is a
    switch, whose thermal density is 4kT gds, because the kit's .noise reads a fully-on thick-oxide switch
    negative or low. A unit in saturation takes the kit's thermal density, which must be positive. Every unit
    carries the kit's flicker density. A switch's gate falls from the supply to ground over one edge, and its
    overdrive is gone after the turn-off time, the share of the edge that the overdrive takes of the supply.
    """
    if not units:
        raise NoiseError(f"{group} in {phase}: no unit")
    total, kit_total, thermal_total, low_total, triode = 0.0, 0.0, 0.0, 0.0, []
    flicker_low, flicker_high = 0.0, 0.0
    for unit in units:
        values = [unit[key] for key in ("vds", "vdsat", "gds", "kit", "kit_low")]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values[:3]):
            raise NoiseError(f"{group} in {phase}: an operating point value is not a finite number: {unit}")
        thermal = 4 * BOLTZMANN_J_PER_K * temp_k * unit["gds"]
        in_triode = abs(unit["vds"]) < unit["vdsat"]
        if in_triode:
            total += thermal
        else:
            if not (math.isfinite(unit["kit"]) and unit["kit"] > 0):
                raise NoiseError(f"{group} in {phase}: the kit's .noise reads {unit['kit']} A2/Hz for a device in "
                                 "saturation")
            total += unit["kit"]
        kit_total += unit["kit"] if math.isfinite(unit["kit"]) else math.nan
        low_total += unit["kit_low"] if math.isfinite(unit["kit_low"]) else math.nan
        thermal_total += thermal
        triode.append(in_triode)
        for key in ("flicker_low", "flicker_high"):
            value = unit.get(key)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise NoiseError(f"{group} in {phase}: the kit's flicker density reads {value} A2/Hz")
        flicker_low += unit["flicker_low"]
        flicker_high += unit["flicker_high"]
    if all(triode) != any(triode):
        sized_by = "mixed"
    else:
        sized_by = "4kT gds" if triode[0] else "kit .noise"
    ratio = low_total / kit_total if kit_total > 0 and math.isfinite(low_total) else math.nan
    turn_off = 0.0
    if all(triode):
        if vdd is None or not vdd > 0:
            raise NoiseError(f"{group} in {phase}: a switch needs the supply for its turn-off time")
        overdrive = [unit.get("vgs", math.nan) - unit.get("vth", math.nan) for unit in units]
        if not all(math.isfinite(value) and value > 0 for value in overdrive):
            raise NoiseError(f"{group} in {phase}: a switch in triode needs a positive overdrive, not {overdrive}")
        turn_off = min(EDGE_NS, EDGE_NS * max(overdrive) / vdd)
    return Density(group=group, phase=phase, value=total, sized_by=sized_by, kit=kit_total, thermal=thermal_total,
                   flicker_ratio=ratio, triode=all(triode), turn_off_ns=turn_off, flicker=flicker_low,
                   flicker_exponent=flicker_exponent(group, phase, flicker_low, flicker_high))


def flicker_exponent(group, phase, low, high):
    """The exponent of the flicker's power law from its densities at the flicker and the probe frequency, NaN for a
    group without flicker."""
    if low == 0 and high == 0:
        return math.nan
    if not (low > 0 and high > 0):
        raise NoiseError(f"{group} in {phase}: a flicker density of {low} A2/Hz at {FLICKER_HZ:g} Hz and {high} A2/Hz "
                         f"at {PROBE_HZ:g} Hz is no power law")
    exponent = math.log(low / high) / math.log(PROBE_HZ / FLICKER_HZ)
    if not 0 < exponent < 2:
        raise NoiseError(f"{group} in {phase}: the flicker falls as f^-{exponent:.3g}, outside the sources' range of "
                         "0 to 2")
    return exponent


# PHASES
@dataclass(frozen=True)
class Phase:
    name: str
    high: tuple
    pinned: tuple
    groups: tuple


def phases(cells):
    """Line levels of each phase, the floating nodes that its operating point pins, and its noisy groups.

    Cell 0 stands for every cell, because the cells are equal instances at equal levels when no charge is written.
    """
    return [Phase("reset", ("rst",), ("ow", "s0", "nl", "sf"), ("MRST",)),
            Phase("write", ("write_load", "write_input", "sample0"), ("pd",), WRITE_GROUPS + ("MS0",)),
            Phase("preset", ("rst", "write_load", "write_input"), ("s0", "sf"), ("MRST",) + WRITE_GROUPS),
            Phase("read_first", ("rst", "read", "track_first"), ("ow", "s0", "nl"),
                  READ_GROUPS + ("sampler_first",)),
            Phase("read_cell", ("rst", "read", "sample0", "track_second"), ("ow", "nl"),
                  READ_GROUPS + ("MS0", "sampler_second"))]


def bench_circuit(design, spec, probe_cell, code):
    """The probed pixel with its bias, column sink and column load, and the column's two sample-and-hold
    branches."""
    probed = ("pd", "ow", "nl", "ni", "sf") + storage_nets(design.cells)
    capacitance = float(spec.column["hold_capacitance_ff"]) * 1e-15
    sampler = f"{design.kit.nmos} {design.kit.transistor_parameters(SAMPLER_W_UM, SAMPLER_L_UM)}"
    lines = [pixel_circuit(design, probe_cell, probed, code)]
    for hold, track in zip(HOLD_NETS, TRACK_NETS):
        name = hold.removeprefix("hold_")
        lines += [f"xsampler_{name} col {track} {hold} 0 {sampler}", f"chold_{name} {hold} 0 {capacitance:g}"]
    return "\n".join(lines), probed


OPERATING_POINT = ("vds", "vdsat", "gds", "vgs", "vth")


def device_parameter(kit, path, name):
    """(factor, vector) terms whose sum is one operating-point quantity of a unit."""
    return kit.device_terms(path, name)


def unit_noise_names(kit, path):
    """The channel noise vectors of a unit, thermal and flicker, which a noise deck writes by name."""
    return kit.noise_terms(path, "thermal") + kit.noise_terms(path, "flicker")


def phase_deck(design, groups, phase, levels, line_names):
    """Sources, pins and probes of one phase's operating point, and the control that writes .op and one .noise
    per group."""
    by_name = {group.name: group for group in groups}
    lines = []
    for name in line_names:
        lines.append(f"v{name} {name} 0 {'{vdd}' if name in phase.high else 0}")
    lines += ["vinj inj 0 0", "ipd pd 0 0"]
    for net in phase.pinned:
        lines += [f"rpin_{net} {net} pin_{net} {PIN_OHM:g}", f"vpin_{net} pin_{net} 0 {levels[net]:.6g}"]
    control = ["op"]
    parameters = []
    for name in phase.groups:
        group = by_name[name]
        lines.append(f"iprobe_{name} {group.drain} {group.source} dc 0 ac 0")
        for path in group.devices:
            parameters += [term for key in OPERATING_POINT for term in device_parameter(design.kit, path, key)]
    control += [f"write op_{phase.name}.raw " + " ".join(saved_vectors(parameters))]
    # The impedance between the group's nets comes from .ac, because a kit density that reads negative leaves
    # the total output noise without a square root.
    for index, name in enumerate(phase.groups):
        group = by_name[name]
        output = f"v({group.drain})" if group.source == "0" else f"v({group.drain},{group.source})"
        nodes = " ".join(f"v({net})" for net in (group.drain, group.source) if net != "0")
        noise_names = " ".join(name for path in group.devices for name in unit_noise_names(design.kit, path))
        control += [f"alter iprobe_{name} acmag = 1", f"ac lin 3 {FLICKER_HZ:g} {PROBE_HZ:g}",
                    f"write ac_{phase.name}_{name}.raw {nodes}",
                    f"alter iprobe_{name} acmag = 0",
                    f"noise {output} iprobe_{name} lin 3 {FLICKER_HZ:g} {PROBE_HZ:g} 1",
                    f"setplot noise{2 * index + 1}", f"write noise_{phase.name}_{name}.raw {noise_names}"]
    return "\n".join(lines), "\n".join(control)


def phase_outputs(phase):
    return (f"op_{phase.name}.raw",) + tuple(f"{kind}_{phase.name}_{name}.raw" for name in phase.groups
                                             for kind in ("ac", "noise"))


def _find(vectors, name, where):
    return np.real(_complex(vectors, name, where))


def _complex(vectors, name, where):
    values = find_vector(vectors, name)
    if values is None:
        raise NoiseError(f"{where}: {name} missing")
    values = np.asarray(values, dtype=complex)
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{where}: {name} is not a finite number")
    return values


def unit_noise(kit, vectors, path, where):
    """(whole density at the flicker frequency, thermal density at the probe frequency, flicker density at the
    flicker frequency, flicker density at the probe frequency) of one unit's drain current, output-referred."""
    lowered = {key.lower(): values for key, values in vectors.items()}

    def read(name):
        if name.lower() not in lowered:
            raise NoiseError(f"{where}: no {name} of {path}")
        return np.asarray(lowered[name.lower()], dtype=complex)

    thermal = noise_sum(kit.noise_terms(path, "thermal"), read)
    flicker = noise_sum(kit.noise_terms(path, "flicker"), read)
    return thermal[0] + flicker[0], thermal[-1], flicker[0], flicker[-1]


def measure_densities(design, groups, phase, run, temp_k, vdd):
    """Each noisy group's density in one phase, from the run of its phase deck."""
    operating = run.vectors(f"op_{phase.name}.raw")
    by_name = {group.name: group for group in groups}
    densities = {}
    for name in phase.groups:
        group = by_name[name]
        where = f"{run.folder / f'noise_{phase.name}_{name}.raw'}"
        spectra = run.vectors(f"noise_{phase.name}_{name}.raw")
        impedance = run.vectors(f"ac_{phase.name}_{name}.raw")
        ac_path = run.folder / f"ac_{phase.name}_{name}.raw"
        drop = _complex(impedance, f"v({group.drain})", ac_path)
        if group.source != "0":
            drop = drop - _complex(impedance, f"v({group.source})", ac_path)
        impedance2 = np.abs(drop) ** 2
        for vectors in (spectra, impedance):
            frequency = np.real(_complex(vectors, "frequency", where))
            if frequency.size != 3 or not np.allclose(frequency[[0, -1]], (FLICKER_HZ, PROBE_HZ), rtol=1e-6):
                raise NoiseError(f"{where}: the analyses ran at {frequency} Hz")
        if not np.all(impedance2 > 0):
            raise NoiseError(f"{where}: the probe current does not reach the group's nets")
        units = []
        for path in group.devices:
            low, high, flicker_low, flicker_high = (float(np.real(value)) for value in
                                                    unit_noise(design.kit, spectra, path, where))
            values = {key: float(term_sum(device_parameter(design.kit, path, key),
                                          lambda vector: _find(operating, vector, run.log))[0])
                      for key in OPERATING_POINT}
            units.append(values | {"kit": high / impedance2[-1], "kit_low": low / impedance2[0],
                                   "flicker_low": flicker_low / impedance2[0],
                                   "flicker_high": flicker_high / impedance2[-1]})
        densities[name] = choose_density(name, phase.name, units, temp_k, vdd)
    return densities


# SCHEDULES
@dataclass
class Windows:
    """Times at which each group's density changes, as (time in ns, group, phase or None)."""
    changes: list = field(default_factory=list)

    def add(self, group, start, stop, phase):
        """A window from the start of the line's rising edge to the start of its falling edge."""
        self.changes += [(start, group, phase), (stop, group, None)]


def write_schedule(design, spec):
    """The reset and the write slots of one burst with no charge, and each group's noisy windows."""
    burst = spec.burst
    schedule = Schedule(cells=design.cells, burst=burst)
    for net in TRACK_NETS:
        schedule.edges[net] = [(0.0, 0)]
    windows = Windows()
    windows.add("MRST", 0.0, burst["reset_ns"], "reset")
    schedule.reset()
    for cell in range(design.cells):
        start = schedule.time_ns
        schedule.write(cell)
        for group in WRITE_GROUPS:
            fall = burst["write_input_fall_ns"] if group == "MW2" else burst["write_load_fall_ns"]
            windows.add(group, start, start + fall, "write")
        windows.add(f"MS{cell}", start + burst["sample_rise_ns"], start + burst["sample_fall_ns"], "write")
    schedule.hold(WRITE_TAIL_NS)
    return schedule, windows


def read_schedule(design, spec):
    """The readout of every cell after a short hold, with the sample-and-hold lines, each group's noisy windows
    and the times at which each cell's two held samples are read."""
    burst = spec.burst
    schedule = Schedule(cells=design.cells, burst=burst)
    for net in TRACK_NETS:
        schedule.edges[net] = [(0.0, 0)]
    windows = Windows()
    schedule.hold(READ_LEAD_NS)
    held = []
    for cell in range(design.cells):
        start = schedule.time_ns
        first, second = schedule.read(cell)
        preset_end = start + burst["read_preset_ns"]
        cell_start = start + READ_SAMPLE_RISE_NS
        end = start + burst["read_slot_ns"]
        schedule.pulse("track_first", preset_end, first)
        schedule.pulse("track_second", cell_start, second)
        lead = burst["write_load_fall_ns"] - burst["write_input_fall_ns"]
        for group in ("MRST",) + WRITE_GROUPS:
            windows.add(group, start, preset_end - (lead if group == "MW2" else 0.0), "preset")
        for group in READ_GROUPS:
            windows.add(group, preset_end, cell_start, "read_first")
            windows.add(group, cell_start, end - EDGE_NS, "read_cell")
        windows.add("sampler_first", preset_end, first, "read_first")
        windows.add("sampler_second", cell_start, second, "read_cell")
        windows.add(f"MS{cell}", cell_start, end - EDGE_NS, "read_cell")
        held.append((first + HELD_READ_NS, second + HELD_READ_NS))
    return schedule, windows, held


def phase_density(densities, group, phase):
    """A group's Density in a phase, where cell 0's switch stands for every memory switch."""
    key = "MS0" if group.startswith("MS") else group
    if phase not in densities or key not in densities[phase]:
        raise NoiseError(f"no density of {group} in the {phase} phase")
    return densities[phase][key]


def levels_on_grid(windows, group, densities, step_ns, stop_ns, part="thermal"):
    """The group's deviation at every grid point from 0 to the stop, zero outside its windows. The flicker part
    gives the square root of the flicker density at FLICKER_HZ, the scale of a unit flicker sequence.

    A switch's source fades with the square root of its conductance, which falls linearly with the overdrive,
    over the turn-off time at the end of its window. Cut off while the switch still conducts, its noise would
    leave the cell within a fraction of a nanosecond, and held at full density through the edge it would charge
    the open cell as a random walk. Any other source runs on through the edge of the line that ends its window,
    whose falling edge opens its path.
    """
    grid = np.arange(int(math.floor(stop_ns / step_ns + 1e-9)) + 1) * step_ns
    sigma = np.zeros(grid.size)
    changes = sorted(((time_ns, phase) for time_ns, name, phase in windows.changes if name == group),
                     key=lambda change: (change[0], change[1] is not None))
    for index, (time_ns, phase) in enumerate(changes):
        if phase is None:
            continue
        stop = next((later for later, other in changes[index + 1:] if other is None), stop_ns)
        density = phase_density(densities, group, phase)
        level = source_sigma(density.value, step_ns) if part == "thermal" else flicker_scale(density)
        sigma[(grid >= time_ns - 1e-9) & (grid < stop - 1e-9)] = level
        if density.triode:
            fading = (grid >= stop - 1e-9) & (grid < stop + density.turn_off_ns)
            sigma[fading] = level * np.sqrt(np.clip(1.0 - (grid[fading] - stop) / density.turn_off_ns, 0.0, 1.0))
        else:
            sigma[(grid >= stop - 1e-9) & (grid < stop + EDGE_NS - 1e-9)] = level
    return grid, sigma


def flicker_scale(density):
    if not (math.isfinite(density.flicker) and density.flicker >= 0):
        raise NoiseError(f"no flicker source for a density of {density.flicker} A2/Hz of {density.group}")
    return math.sqrt(density.flicker)


def flicker_sequence(count, step_ns, exponent, generator):
    """Values at steps of step_ns whose one-sided density is (f / FLICKER_HZ)^-exponent A2/Hz.

    White values are shaped in frequency over a length of at least 1 / FLICKER_LOWEST_HZ, and the first count are
    kept. The shaped sequence has no flicker below its inverse length.
    """
    if not (math.isfinite(exponent) and 0 < exponent < 2) or not step_ns > 0 or count < 1:
        raise NoiseError(f"no flicker sequence of {count} values at {step_ns} ns falling as f^-{exponent}")
    step_s = step_ns * 1e-9
    length = 1 << math.ceil(math.log2(max(count, 1.0 / (FLICKER_LOWEST_HZ * step_s))))
    frequency = np.fft.rfftfreq(length, step_s)
    shape = np.zeros(frequency.size)
    shape[1:] = np.sqrt((frequency[1:] / FLICKER_HZ) ** -exponent / (2 * step_s))
    return np.fft.irfft(np.fft.rfft(generator.standard_normal(length)) * shape, length)[:count]


def group_exponent(windows, group, densities):
    """The flicker exponent of the group in the phase of its windows where its flicker is strongest, NaN for a
    group without flicker there. One exponent a group keeps its flicker correlated from one phase to the next."""
    strongest = None
    for _, name, phase in windows.changes:
        if name != group or phase is None:
            continue
        density = phase_density(densities, group, phase)
        if density.flicker > 0 and (strongest is None or density.flicker > strongest.flicker):
            strongest = density
    return math.nan if strongest is None else strongest.flicker_exponent


def noise_sources(groups, densities, windows, step_ns, stop_ns, seed, path):
    """A file source of every group's noise current, and the file it reads.

    Each group draws a Gaussian value at every step from a generator of fixed seed, scaled by its thermal density
    in the phase of that instant and zero outside its windows, and the source interpolates linearly between them,
    as trnoise does. ngspice's trnoise draws from a seed that it does not fix, and its trrandom holds each value and
    sets a breakpoint at every step, after which the simulator takes four or five steps. A group with flicker adds
    one flicker sequence of its own, scaled in the same windows by the root of the phase's flicker density.
    """
    known = {group.name for group in groups}
    unknown = sorted({name for _, name, _ in windows.changes} - known)
    if unknown:
        raise NoiseError(f"a window names the unknown group {', '.join(unknown)}")
    generator = np.random.default_rng(seed)
    flicker_generator = np.random.default_rng([seed, FLICKER_STREAM])
    columns, grid = [], None
    for group in groups:
        grid, sigma = levels_on_grid(windows, group.name, densities, step_ns, stop_ns)
        column = sigma * generator.standard_normal(grid.size)
        _, scale = levels_on_grid(windows, group.name, densities, step_ns, stop_ns, part="flicker")
        if np.any(scale > 0):
            exponent = group_exponent(windows, group.name, densities)
            column = column + scale * flicker_sequence(grid.size, step_ns, exponent, flicker_generator)
        columns.append(column)
    np.savetxt(path, np.column_stack([grid * 1e-9] + columns), fmt="%.6e")
    ports = " ".join(f"%id({group.drain} {group.source})" for group in groups)
    zeros, ones = " ".join(["0"] * len(groups)), " ".join(["1"] * len(groups))
    return [f"anoise [{ports}] noise_file",
            f".model noise_file filesource (file=\"{Path(path).name}\" amploffset=[{zeros}] amplscale=[{ones}] "
            "timeoffset=0 timescale=1 timerelative=false amplstep=false)"]


def noise_control(step_ns, stop_ns, saved, output):
    """The transient steps at most one source step, so that every drawn value is seen."""
    traces = " ".join(saved)
    return "\n".join([f"save {traces}", f"tran {step_ns:g}n {stop_ns:.10g}n 0 {step_ns:g}n",
                      f"write {output} {traces}"])


# RUNS
STATE_NETS = ("pd", "ow", "nl", "ni", "sf", "col") + HOLD_NETS


def state_nets(cells):
    return STATE_NETS + storage_nets(cells)


@dataclass(frozen=True)
class Bench:
    design: object
    spec: object
    netlist: str
    header: str
    folder: Path
    code: int
    probe_cell: str
    circuit: str
    groups: list

    @property
    def include(self):
        """The line that reads the probed copy of the extracted pixel, which every run of the bench shares."""
        return f".include {(self.folder / 'probe_cells.spice').resolve()}"


def prepare(design, spec, netlist, header, folder, code):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    probed = ("pd", "ow", "nl", "ni", "sf") + storage_nets(design.cells)
    probe_cell = probe_netlist(netlist, design.cell, folder / "probe_cells.spice", probed)
    circuit, _ = bench_circuit(design, spec, probe_cell, code)
    groups = noise_groups(design, read_extracted(netlist, design.cell))
    return Bench(design=design, spec=spec, netlist=netlist, header=header, folder=folder, code=code,
                 probe_cell=probe_cell, circuit=circuit, groups=groups)


def transient(bench, folder, title, schedule, sources, control, initial):
    """One run of a schedule on the bench circuit; returns its vectors."""
    body = "\n".join([bench.include, bench.circuit, schedule.sources(), sources]
                     + ([f".ic {initial}"] if initial else []))
    run = simulate(folder, bench.design.kit.name, title, bench.header, body, control, ("transient.raw",))
    return run.vectors("transient.raw"), run


def final_state(vectors, nets, where):
    state = {}
    for net in nets:
        values = vectors.get(f"v({net})")
        if values is None or not len(values) or not math.isfinite(float(np.real(values[-1]))):
            raise NoiseError(f"{where}: no final level of {net}")
        state[net] = float(np.real(values[-1]))
    return state


def initial_conditions(state):
    return " ".join(f"v({net})={value:.9g}" for net, value in state.items())


def at(vectors, net, time_ns, where):
    time, values = vectors.get("time"), vectors.get(f"v({net})")
    if time is None or values is None:
        raise NoiseError(f"{where}: the run wrote no time or v({net})")
    time, values = np.real(np.asarray(time)), np.real(np.asarray(values))
    if not time[0] <= time_ns * 1e-9 <= time[-1]:
        raise NoiseError(f"{where}: {net} at {time_ns} ns lies outside the simulated time")
    value = float(np.interp(time_ns * 1e-9, time, values))
    if not math.isfinite(value):
        raise NoiseError(f"{where}: {net} at {time_ns} ns is not a finite number")
    return value


@dataclass(frozen=True)
class Burst:
    readings: list
    held: list
    state: dict
    levels: dict
    points: int


def run_burst(bench, folder, label, densities, state, seed):
    """The write run and the read run of one burst, the read run starting from the write run's final levels.
    With no densities every source stays silent."""
    design, cells = bench.design, bench.design.cells
    nets = state_nets(cells)
    saved = [f"v({net})" for net in nets]
    write, write_windows = write_schedule(design, bench.spec)
    read, read_windows, held_times = read_schedule(design, bench.spec)

    levels = {}
    write_folder, read_folder = Path(folder) / f"{label}_write", Path(folder) / f"{label}_read"
    write_folder.mkdir(parents=True, exist_ok=True)
    read_folder.mkdir(parents=True, exist_ok=True)
    lines = noise_sources(bench.groups, densities or {}, write_windows if densities else Windows(), FINE_STEP_NS,
                          write.time_ns, seed, write_folder / "noise_sources.txt")
    control = noise_control(FINE_STEP_NS, write.time_ns, saved, "transient.raw")
    vectors, run = transient(bench, write_folder, f"{design.cell} noise, {label} write, seed {seed}", write,
                             "\n".join(lines), control, initial_conditions(state) if state else None)
    burst = bench.spec.burst
    levels["reset"] = {net: at(vectors, net, burst["reset_ns"] - 10.0, run.log) for net in ("ow", "s0", "nl", "sf")}
    levels["write"] = {"pd": at(vectors, "pd", burst["reset_ns"] + burst["sample_fall_ns"] - 5.0, run.log)}
    points = len(vectors["time"])
    after_write = final_state(vectors, nets, run.log)

    lines = noise_sources(bench.groups, densities or {}, read_windows if densities else Windows(), COARSE_STEP_NS,
                          read.time_ns, seed + 1, read_folder / "noise_sources.txt")
    control = noise_control(COARSE_STEP_NS, read.time_ns, saved, "transient.raw")
    vectors, run = transient(bench, read_folder, f"{design.cell} noise, {label} read, seed {seed + 1}", read,
                             "\n".join(lines), control, initial_conditions(after_write))
    start = READ_LEAD_NS
    levels["preset"] = {"s0": after_write["s0"], "sf": at(vectors, "sf", start + burst["read_preset_ns"] - 10.0,
                                                           run.log)}
    levels["read_first"] = {net: at(vectors, net, start + burst["read_sample_first_ns"] - 10.0, run.log)
                            for net in ("ow", "s0", "nl")}
    levels["read_cell"] = {net: at(vectors, net, start + burst["read_sample_second_ns"] - 10.0, run.log)
                           for net in ("ow", "nl")}
    held = [(at(vectors, "hold_first", first, run.log), at(vectors, "hold_second", second, run.log))
            for first, second in held_times]
    share = preset_share(design)
    readings = [second - share * first for first, second in held]
    points += len(vectors["time"])
    return Burst(readings=readings, held=held, state=final_state(vectors, nets, run.log), levels=levels,
                 points=points)


# STATISTICS
@dataclass(frozen=True)
class Statistics:
    pairs: int
    freedom: int
    rms_v: float
    standard_error_v: float
    offsets_v: list
    position_rms_v: list


def checked_readings(readings, cells):
    rows = []
    for index, burst in enumerate(readings):
        try:
            values = np.asarray(burst, dtype=float)
        except (TypeError, ValueError) as error:
            raise NoiseError(f"burst {index}: the readings are not numbers") from error
        if values.shape != (cells,):
            raise NoiseError(f"burst {index}: {values.size} readings where {cells} are needed")
        if not np.all(np.isfinite(values)):
            raise NoiseError(f"burst {index}: a reading is not a finite number")
        rows.append(values)
    if not rows:
        raise NoiseError("no burst was read")
    return np.array(rows)


def pair_differences(readings, cells):
    """Each burst's differences of cells 2j+1 and 2j, by pair position."""
    values = checked_readings(readings, cells)
    return values[:, 1:2 * (cells // 2):2] - values[:, 0:2 * (cells // 2):2]


def far_statistics(readings, cells, least_pairs=LEAST_FAR_PAIRS):
    """The rms of the difference of the last cell and cell 0 about its mean over the bursts, with its standard
    error."""
    if cells < 2:
        raise NoiseError(f"{cells} cells make no pair")
    values = checked_readings(readings, cells)
    differences = values[:, cells - 1] - values[:, 0]
    freedom = differences.size - 1
    if freedom < least_pairs:
        raise NoiseError(f"{differences.size} far pairs leave {freedom} degrees of freedom, where at least "
                         f"{least_pairs} are needed")
    offset = float(differences.mean())
    rms = math.sqrt(float(np.sum((differences - offset) ** 2)) / freedom)
    return Statistics(pairs=int(differences.size), freedom=freedom, rms_v=rms,
                      standard_error_v=rms / math.sqrt(2 * freedom), offsets_v=[offset], position_rms_v=[rms])


def pair_statistics(readings, cells, least_pairs=LEAST_PAIRS):
    """The rms of the pair differences about the mean of each pair position, with its standard error.

    The mean of a position holds the deterministic part of that pair, such as the first read after a hold, so
    each position costs one degree of freedom.
    """
    differences = pair_differences(readings, cells)
    bursts, positions = differences.shape
    freedom = differences.size - positions
    if freedom < least_pairs:
        raise NoiseError(f"{differences.size} pairs in {positions} positions leave {freedom} degrees of freedom, "
                         f"where at least {least_pairs} are needed")
    offsets = differences.mean(axis=0)
    deviations = differences - offsets
    rms = math.sqrt(float(np.sum(deviations ** 2)) / freedom)
    position_rms = [math.sqrt(float(np.sum(deviations[:, index] ** 2)) / (bursts - 1)) for index in range(positions)]
    return Statistics(pairs=int(differences.size), freedom=freedom, rms_v=rms,
                      standard_error_v=rms / math.sqrt(2 * freedom), offsets_v=[float(value) for value in offsets],
                      position_rms_v=position_rms)


def referred_e(rms_v, slope_uv_per_e):
    if not (math.isfinite(rms_v) and rms_v >= 0):
        raise NoiseError(f"an rms of {rms_v} V cannot be referred")
    if not (math.isfinite(slope_uv_per_e) and slope_uv_per_e > 0):
        raise NoiseError(f"a zero-signal slope of {slope_uv_per_e} uV/e cannot refer the noise")
    return rms_v / (slope_uv_per_e * 1e-6)


# BENCH
LINE_NETS = ("rst", "write_load", "write_input", "read")


def phase_densities(bench, reference, folder, temp_c, vdd):
    """{phase: {group: Density}} from one operating point and .noise run a phase, with its floating nodes held at
    the noise-free burst's levels."""
    design = bench.design
    line_names = list(LINE_NETS) + [f"sample{index}" for index in range(design.cells)] + list(TRACK_NETS)
    densities = {}
    for phase in phases(design.cells):
        levels = dict(reference.levels.get(phase.name, {}))
        missing = [net for net in phase.pinned if net not in levels]
        if missing:
            raise NoiseError(f"the noise-free burst gives no level of {', '.join(missing)} in the {phase.name} phase")
        lines, control = phase_deck(design, bench.groups, phase, levels, line_names)
        body = "\n".join([bench.include, bench.circuit, lines])
        run = simulate(Path(folder) / phase.name, design.kit.name, f"{design.cell} noise densities, {phase.name}",
                       bench.header, body, control, phase_outputs(phase))
        densities[phase.name] = measure_densities(design, bench.groups, phase, run, temp_c + ZERO_CELSIUS_K, vdd)
    return densities


@dataclass(frozen=True)
class Result:
    statistics: Statistics
    far: Statistics
    densities: dict
    reference: Burst
    bursts: int
    points: int


# Phases of each source set, for runs that measure one part of the noise alone
SOURCE_SETS = {"all": ("reset", "write", "preset", "read_first", "read_cell"), "write": ("reset", "write"),
               "preset": ("preset",), "read": ("read_first", "read_cell")}


def silenced(densities, kept):
    """The densities with every phase outside the kept ones set to zero."""
    return {phase: (groups if phase in kept else {name: replace(density, value=0.0, flicker=0.0)
                                                  for name, density in groups.items()})
            for phase, groups in densities.items()}


def run_bench(design, spec, netlist, header, folder, code, temp_c, vdd, bursts=BURSTS, seed=SEED,
              least_pairs=LEAST_PAIRS, least_far_pairs=LEAST_FAR_PAIRS, sources="all"):
    if sources not in SOURCE_SETS:
        raise NoiseError(f"unknown source set {sources}")
    folder = Path(folder)
    bench = prepare(design, spec, netlist, header, folder, code)
    reference = run_burst(bench, folder / "reference", "reference", None, None, seed)
    densities = silenced(phase_densities(bench, reference, folder / "densities", temp_c, vdd), SOURCE_SETS[sources])
    state, readings, points = reference.state, [], 0
    for index in range(bursts):
        burst = run_burst(bench, folder / "bursts", f"burst{index}", densities, state, seed + 2 * (index + 1))
        state = burst.state
        readings.append(burst.readings)
        points += burst.points
    statistics = pair_statistics(readings, design.cells, least_pairs)
    far = far_statistics(readings, design.cells, least_far_pairs)
    return Result(statistics=statistics, far=far, densities=densities, reference=reference, bursts=bursts,
                  points=points)


def prediction_ratio(enc_e, predicted_e):
    if not (math.isfinite(enc_e) and math.isfinite(predicted_e) and predicted_e > 0):
        raise NoiseError(f"an ENC of {enc_e} e cannot be set against a prediction of {predicted_e} e")
    return enc_e / predicted_e


def print_figures(result, code, slope_uv_per_e, predicted_e, predicted_far_e, output):
    print(f"noise sources: Gaussian values of fixed seed every {FINE_STEP_NS:g} ns in the write runs and every "
          f"{COARSE_STEP_NS:g} ns in the read runs, interpolated linearly by a file source, seeds {SEED} upward, "
          f"and a flicker sequence of each group with flicker, shaped in frequency down to {FLICKER_LOWEST_HZ:g} Hz",
          file=output)
    for phase, groups in result.densities.items():
        for name, density in groups.items():
            print(f"source {name} in {phase}: {density.value:.4g} A2/Hz from {density.sized_by} (kit .noise "
                  f"{density.kit:.4g}, 4kT gds {density.thermal:.4g}, whole density at {FLICKER_HZ:g} Hz "
                  f"{density.flicker_ratio:.3g} times), flicker {density.flicker:.4g} A2/Hz at {FLICKER_HZ:g} Hz "
                  f"falling as f^-{density.flicker_exponent:.3g}", file=output)
    statistics = result.statistics
    for index, (offset, rms) in enumerate(zip(statistics.offsets_v, statistics.position_rms_v)):
        print(f"pair{index}_offset_uv = {offset * 1e6:.3f}", file=output)
        print(f"pair{index}_rms_uv = {rms * 1e6:.3f}", file=output)
    enc = referred_e(statistics.rms_v, slope_uv_per_e)
    print(f"bursts = {result.bursts}", file=output)
    print(f"pairs = {statistics.pairs}", file=output)
    print(f"degrees_of_freedom = {statistics.freedom}", file=output)
    print(f"rms_uv = {statistics.rms_v * 1e6:.3f}", file=output)
    print(f"standard_error_uv = {statistics.standard_error_v * 1e6:.3f}", file=output)
    print(f"standard_error_e = {referred_e(statistics.standard_error_v, slope_uv_per_e):.4f}", file=output)
    print(f"standard_error_pct = {statistics.standard_error_v / statistics.rms_v * 100:.3f}", file=output)
    print(f"zero_signal_uv_per_e = {slope_uv_per_e:.4f}", file=output)
    print(f"points = {result.points}", file=output)
    print(f"trim_code = {code}", file=output)
    far = result.far
    far_enc = referred_e(far.rms_v, slope_uv_per_e)
    print(f"far_cell = {len(result.reference.readings) - 1}", file=output)
    print(f"far_offset_uv = {far.offsets_v[0] * 1e6:.3f}", file=output)
    print(f"far_pairs = {far.pairs}", file=output)
    print(f"far_degrees_of_freedom = {far.freedom}", file=output)
    print(f"far_rms_uv = {far.rms_v * 1e6:.3f}", file=output)
    print(f"far_standard_error_e = {referred_e(far.standard_error_v, slope_uv_per_e):.4f}", file=output)
    print(f"enc_predicted_e = {predicted_e:.4f}", file=output)
    print(f"enc_over_predicted = {prediction_ratio(enc, predicted_e):.4f}", file=output)
    print(f"enc_far_predicted_e = {predicted_far_e:.4f}", file=output)
    print(f"enc_far_over_predicted = {prediction_ratio(far_enc, predicted_far_e):.4f}", file=output)
    print(f"enc_cds_far_e = {far_enc:.4f}", file=output)
    print(f"enc_cds_e = {enc:.4f}", file=output)


# WRITE PHASE AGAINST .NOISE
def write_phase_variance(bench, densities, folder, bursts, seed, groups):
    """Variance of the written storage levels when only the named groups are noisy, about each cell's mean over
    the bursts, and its degrees of freedom."""
    levels = written_levels(bench, densities, folder, bursts, seed, groups)
    freedom = levels.size - levels.shape[1]
    if freedom < 1:
        raise NoiseError(f"{bursts} bursts leave no degree of freedom")
    return float(np.sum((levels - levels.mean(axis=0)) ** 2) / freedom), freedom


def written_levels(bench, densities, folder, bursts, seed, groups):
    """The storage levels that each burst writes when only the named groups are noisy, a row a burst."""
    design = bench.design
    nets = state_nets(design.cells)
    saved = [f"v({net})" for net in nets]
    schedule, windows = write_schedule(design, bench.spec)
    windows = Windows([change for change in windows.changes if change[1] in groups])

    # A silent burst first, so that every measured burst starts from the level that a write leaves
    warm_up = Path(folder) / "warm_up"
    warm_up.mkdir(parents=True, exist_ok=True)
    lines = noise_sources(bench.groups, {}, Windows(), FINE_STEP_NS, schedule.time_ns, seed, warm_up / "noise_sources.txt")
    vectors, run = transient(bench, warm_up, f"{design.cell} silent write", schedule, "\n".join(lines),
                             noise_control(FINE_STEP_NS, schedule.time_ns, saved, "transient.raw"), None)
    state = final_state(vectors, nets, run.log)
    levels = []
    for index in range(bursts):
        run_folder = Path(folder) / f"burst{index}"
        run_folder.mkdir(parents=True, exist_ok=True)
        lines = noise_sources(bench.groups, densities, windows, FINE_STEP_NS, schedule.time_ns, seed + index,
                              run_folder / "noise_sources.txt")
        vectors, run = transient(bench, run_folder, f"{design.cell} write noise of {', '.join(groups)}, seed "
                                 f"{seed + index}", schedule, "\n".join(lines),
                                 noise_control(FINE_STEP_NS, schedule.time_ns, saved, "transient.raw"),
                                 initial_conditions(state))
        state = final_state(vectors, nets, run.log)
        levels.append([state[net] for net in storage_nets(design.cells)])
    return np.array(levels)


def integrated_write_noise(bench, levels, folder, groups, start_hz=1e3, stop_hz=1e11, points_per_decade=20,
                           parts=("thermal",), spacing_ns=None):
    """The channel noise of the named groups on cell 0's storage node in the write phase, integrated from .noise
    of the same netlist, in V2. With a spacing, the density is weighted by 2 sin^2(pi f dt), which gives half the
    variance of the difference of two cells written dt apart."""
    design = bench.design
    phase = next(phase for phase in phases(design.cells) if phase.name == "write")
    line_names = list(LINE_NETS) + [f"sample{index}" for index in range(design.cells)] + list(TRACK_NETS)
    lines, _ = phase_deck(design, bench.groups, Phase(phase.name, phase.high, phase.pinned, ()), levels, line_names)
    body = "\n".join([bench.include, bench.circuit, lines,
                      "iprobe_input 0 pd dc 0 ac 0"])
    by_name = {group.name: group for group in bench.groups}
    paths = [path for name in groups for path in by_name[name].devices]
    names = [name for path in paths for part in parts for name in design.kit.noise_terms(path, part)]
    control = "\n".join([f"noise v(s0) iprobe_input dec {points_per_decade} {start_hz:g} {stop_hz:g} 1",
                         "setplot noise1", f"write noise_write.raw {' '.join(names)}"])
    run = simulate(Path(folder), design.kit.name, f"{design.cell} write noise on cell 0 from .noise", bench.header,
                   body, control, ("noise_write.raw",))
    vectors = run.vectors("noise_write.raw")
    frequency = np.real(_complex(vectors, "frequency", run.log))
    total = 0.0
    for path in paths:
        density = noise_sum([name for part in parts for name in design.kit.noise_terms(path, part)],
                            lambda name: _complex(vectors, name, run.log))
        if spacing_ns is None:
            total += float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency)))
        else:
            total += equations.pair_integral_v2(frequency, density, spacing_ns * 1e-9)
    return total
