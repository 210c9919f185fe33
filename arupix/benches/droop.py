import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import ArupixError
from .burst import BurstError, Schedule, run_schedule
from .gain import column_readings, preset_share
from .settling import storage_nets
from .stimulus import EDGE_NS

GMIN_S = 1e-15
MID_RANGE_E = 10000.0
HOT_C = 85.0
# Step control. The truncation-error control resolves the write and read slots at these tolerances, and the
# hold takes steps of up to a hundredth of its length. At ngspice's default tolerances the readings move by
# more than a millivolt between a 1 ns and a 0.2 ns step. Trapezoidal integration at these tolerances stopped
# with a time step too small on a READ edge after the hold, and Gear's method did not.
RELATIVE_TOLERANCE = 1e-6
TRUNCATION_TOLERANCE = 1
METHOD = "gear"
HOLD_STEPS = 100
PRINT_STEP_NS = 1.0
CAPACITANCE_PROBE_HZ = 1e6
NAMES = ("reset", "mid", "full")


class DroopError(ArupixError):
    pass


# MEASURES
def referred_droop(immediate_v, held_v, gain_uv_per_e):
    """Change of a reading over the hold, referred to the input through the column gain, in e."""
    values = (immediate_v, held_v, gain_uv_per_e)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise DroopError(f"droop of the readings {immediate_v} and {held_v} V at a gain of {gain_uv_per_e} uV/e")
    if gain_uv_per_e <= 0:
        raise DroopError(f"a column gain of {gain_uv_per_e} uV/e cannot refer a droop")
    return (held_v - immediate_v) / (gain_uv_per_e * 1e-6)


def hold_figure(droops_e):
    """The largest magnitude of the cells' signed droops."""
    droops_e = list(droops_e)
    if not droops_e:
        raise DroopError("no cell droop was measured")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in droops_e):
        raise DroopError(f"a cell droop is not a finite number: {droops_e}")
    return max(abs(value) for value in droops_e)


def read_transfer(readings, written):
    """Column reading per volt on the storage node, from the secant between the mid and full-scale cells."""
    span = written[2] - written[1]
    transfer = (readings[2] - readings[1]) / span if span else math.nan
    if not math.isfinite(transfer) or transfer <= 0:
        raise DroopError(f"no read transfer from the readings {readings[1:]} V of the storage levels "
                         f"{written[1:]} V")
    return transfer


# HEADER
TEMP_LINE = re.compile(r"(?im)^[ \t]*\.temp\b(.*)$")


def header_temperature(header):
    lines = TEMP_LINE.findall(header)
    if len(lines) != 1:
        raise DroopError(f"the corner header has {len(lines)} .temp lines where one is needed")
    try:
        return float(lines[0].split()[0])
    except (IndexError, ValueError) as error:
        raise DroopError(f"the corner header's .temp line reads '.temp{lines[0]}'") from error


def header_at(header, temp_c):
    """The corner header with its .temp line set to another temperature."""
    header_temperature(header)
    return TEMP_LINE.sub(f".temp {temp_c:g}", header)


# SCHEDULE
def droop_schedule(cells, burst_timing, charges, hold_ns):
    """A whole burst with cell 0 at the reset level and one cell per charge from cell 1, held and then read from
    cell 0 to the last charged cell.

    Returns the schedule, the time at which each cell's SAMPLE line has fallen, the start of the hold and the
    column sample times of each cell read.
    """
    if len(charges) + 1 > cells:
        raise BurstError(f"{len(charges)} charged cells and the reset cell do not fit in {cells} cells")
    if charges[0] < 0 or any(later < earlier for earlier, later in zip(charges, charges[1:])):
        raise BurstError(f"the charges of a burst cannot fall: {charges}")
    schedule = Schedule(cells=cells, burst=burst_timing)
    schedule.reset()
    written = [schedule.write(0) + EDGE_NS]
    landed = 0.0
    for cell, charge in enumerate(charges, start=1):
        schedule.charge(charge - landed)
        written.append(schedule.write(cell) + EDGE_NS)
        landed = charge

    # The cells after the charged ones hold the last level, as a burst would leave them. An unwritten cell near
    # 0 V would open its switch to OW at 85 C and move OW during the hold and the readout.
    for cell in range(len(charges) + 1, cells):
        written.append(schedule.write(cell) + EDGE_NS)
    hold_start = schedule.time_ns
    schedule.hold(hold_ns)

    # The readout starts with cell 0, as in operation, because the first read after a hold sees the follower's
    # source node as the hold left it.
    samples = [schedule.read(cell) for cell in range(len(charges) + 1)]
    return schedule, written, hold_start, samples


# RUNS
@dataclass(frozen=True)
class Readout:
    readings: list
    written: list
    ow_hold_v: float
    points: int
    hold_points: int
    run: object


def deck_options(gmin):
    gmin_option = "" if gmin is None else f" gmin={gmin:g}"
    return (f".options{gmin_option} reltol={RELATIVE_TOLERANCE:g} trtol={TRUNCATION_TOLERANCE:g} "
            f"method={METHOD}")


def gmin_words(gmin):
    return "default gmin" if gmin is None else f"gmin {gmin:g}"


def read_out(design, spec, netlist, header, folder, code, charges, hold_ns, max_step_ns, gmin=GMIN_S):
    """One run of the write, the hold and the readout; returns each cell's reading and written level."""
    schedule, written_ns, hold_start, samples = droop_schedule(design.cells, spec.burst, charges, hold_ns)
    storage = storage_nets(design.cells)
    traces = " ".join(f"v({net})" for net in ("col", "ow") + storage)
    control = "\n".join([f"save {traces}",
                         f"tran {PRINT_STEP_NS:g}n {schedule.time_ns:.10g}n 0 {max_step_ns:.10g}n",
                         f"write transient.raw {traces}"])
    title = (f"{design.cell} hold droop, {hold_ns / 1e3:g} us hold, code {code}, {gmin_words(gmin)}, "
             f"max step {max_step_ns:g} ns")
    vectors, run = run_schedule(design, netlist, header, folder, title, schedule, code, ("pd", "ow") + storage, None,
                                sources=schedule.sources() + "\n" + deck_options(gmin), control=control)
    return readout_of(vectors, run, design, written_ns, hold_start, hold_ns, samples)


def readout_of(vectors, run, design, written_ns, hold_start, hold_ns, samples):
    """Readings, written levels and the mean OW level of the hold, from the vectors of one run."""
    names = ["time", "v(col)", "v(ow)"] + [f"v({net})" for net in storage_nets(len(written_ns))]
    missing = [name for name in names if vectors.get(name) is None]
    if missing:
        raise DroopError(f"{run.log}: the run wrote no {', '.join(missing)}")
    arrays = {name: np.asarray(vectors[name], dtype=float) for name in names}
    if not all(np.all(np.isfinite(array)) for array in arrays.values()):
        raise DroopError(f"{run.log}: a saved vector holds a value that is not a finite number")
    time = arrays["time"]
    try:
        readings = column_readings(time, arrays["v(col)"], samples, preset_share(design))
    except ArupixError as error:
        raise DroopError(f"{run.log}: {error}") from error
    written = [float(np.interp(moment * 1e-9, time, arrays[f"v(s{cell})"])) for cell, moment in enumerate(written_ns)]

    inside = (time >= hold_start * 1e-9) & (time <= (hold_start + hold_ns) * 1e-9)
    if hold_ns > 0 and np.count_nonzero(inside) >= 2:
        ow_hold = float(np.trapezoid(arrays["v(ow)"][inside], time[inside]) / (np.ptp(time[inside])))
    else:
        ow_hold = float(np.interp(hold_start * 1e-9, time, arrays["v(ow)"]))
    return Readout(readings=readings, written=written, ow_hold_v=ow_hold, points=int(time.size),
                   hold_points=int(np.count_nonzero(inside)), run=run)


# DROOP
@dataclass(frozen=True)
class CellDroop:
    name: str
    charge_e: float
    immediate_v: float
    held_v: float
    droop_e: float

    @property
    def droop_uv(self):
        return (self.held_v - self.immediate_v) * 1e6


@dataclass(frozen=True)
class Droop:
    temp_c: float
    gmin: object
    cells: list
    immediate: Readout
    held: Readout

    @property
    def hold_e(self):
        """The larger magnitude of the mid and full-scale cells; the reset cell is reported alone."""
        return hold_figure(cell.droop_e for cell in self.cells[1:])

    @property
    def transfer(self):
        return read_transfer(self.immediate.readings, self.immediate.written)


def droop_charges(full_scale_e):
    if not math.isfinite(full_scale_e) or full_scale_e < MID_RANGE_E:
        raise DroopError(f"a full scale of {full_scale_e} e lies below the mid-range cell's {MID_RANGE_E:g} e")
    return (MID_RANGE_E, full_scale_e)


def measure_droop(design, spec, netlist, header, folder, code, gain_uv_per_e, full_scale_e, gmin=GMIN_S,
                  max_step_ns=None):
    """The immediate read and the read after the spec's hold, of one write, at the header's temperature. Both runs
    take the same maximum step, a hundredth of the hold unless one is given."""
    folder = Path(folder)
    charges = droop_charges(full_scale_e)
    hold_ns = spec.burst["hold_us"] * 1e3
    if hold_ns <= 0:
        raise DroopError(f"{spec.path}: field 'burst.hold_us': a droop needs a hold, not {spec.burst['hold_us']}")
    max_step_ns = hold_ns / HOLD_STEPS if max_step_ns is None else max_step_ns
    immediate = read_out(design, spec, netlist, header, folder / "immediate", code, charges, 0.0, max_step_ns,
                         gmin)
    held = read_out(design, spec, netlist, header, folder / "held", code, charges, hold_ns, max_step_ns, gmin)
    cells = [CellDroop(name=name, charge_e=charge, immediate_v=before, held_v=after,
                       droop_e=referred_droop(before, after, gain_uv_per_e))
             for name, charge, before, after in zip(NAMES, (0.0,) + charges, immediate.readings, held.readings)]
    return Droop(temp_c=header_temperature(header), gmin=gmin, cells=cells, immediate=immediate, held=held)


# HAND CHECK
@dataclass(frozen=True)
class Leakage:
    name: str
    level_v: float
    current_a: float
    capacitance_f: float


def hold_leakage(design, netlist, header, folder, code, levels, ow_v, gmin=GMIN_S):
    """Current into each storage node held at its level by a source, with every line at its hold level and OW
    held at its floating level, and each node's capacitance from the same sources at 1 MHz."""
    storage = storage_nets(len(levels))
    schedule = Schedule(cells=design.cells, burst={})
    sources = [schedule.sources(), f"vhold_ow ow 0 dc {ow_v:.9g}"]
    sources += [f"vhold_{net} {net} 0 dc {level:.9g} ac 1" for net, level in zip(storage, levels)]
    sources.append(deck_options(gmin))
    currents = " ".join(f"i(vhold_{net})" for net in storage)
    control = "\n".join(["op", f"write hold.raw {currents}",
                         f"ac lin 1 {CAPACITANCE_PROBE_HZ:g} {CAPACITANCE_PROBE_HZ:g}",
                         f"write capacitance.raw {currents}"])
    title = f"{design.cell} storage leakage in the hold, code {code}, {gmin_words(gmin)}"
    _, run = run_schedule(design, netlist, header, folder, title, None, code, ("pd", "ow") + storage, None,
                          sources="\n".join(sources), control=control, outputs=("hold.raw", "capacitance.raw"))
    return leakages_of(run.vectors("hold.raw"), run.vectors("capacitance.raw"), run, levels)


def leakages_of(hold, capacitance, run, levels):
    found = []
    for cell, (name, level) in enumerate(zip(NAMES, levels)):
        key = f"i(vhold_s{cell})"
        if hold.get(key) is None or capacitance.get(key) is None or len(hold[key]) != 1 or len(capacitance[key]) != 1:
            raise DroopError(f"{run.log}: the hold point wrote no single {key}")
        current = float(np.real(hold[key][0]))
        node = abs(complex(capacitance[key][0]).imag) / (2 * math.pi * CAPACITANCE_PROBE_HZ)
        if not (math.isfinite(current) and math.isfinite(node)) or node <= 0:
            raise DroopError(f"{run.log}: {key} gives {current} A and {node} F")
        found.append(Leakage(name=name, level_v=level, current_a=current, capacitance_f=node))
    return found


def hand_droop_e(leakage, hold_s, transfer, gain_uv_per_e):
    """A held node's change from its leakage over the hold, referred through the read transfer and the gain."""
    change_v = leakage.current_a * hold_s / leakage.capacitance_f
    return referred_droop(0.0, change_v * transfer, gain_uv_per_e)


def hand_check(design, netlist, header, folder, code, droop, gain_uv_per_e, hold_s):
    """The leakage estimate of the mid and full-scale cells, at the written levels and the mean OW of the hold."""
    leakages = hold_leakage(design, netlist, header, folder, code, droop.immediate.written, droop.held.ow_hold_v,
                            droop.gmin)
    estimates = [hand_droop_e(leakage, hold_s, droop.transfer, gain_uv_per_e) for leakage in leakages]
    return leakages, estimates


# BENCH
def run_bench(design, spec, netlist, header, folder, code, gain_uv_per_e, full_scale_e):
    folder = Path(folder)
    droop = measure_droop(design, spec, netlist, header, folder / "droop", code, gain_uv_per_e, full_scale_e)
    hot_header = header_at(header, HOT_C)
    hot = measure_droop(design, spec, netlist, hot_header, folder / "droop_85c", code, gain_uv_per_e, full_scale_e)
    hand = hand_check(design, netlist, hot_header, folder / "hand_85c", code, hot, gain_uv_per_e,
                      spec.burst["hold_us"] * 1e-6)
    return droop, hot, hand


def print_figures(droop, hot, hand, code, gain_uv_per_e, hold_us, output):
    leakages, estimates = hand
    print(f"trim_code = {code}", file=output)
    print(f"column_gain_uv_per_e = {gain_uv_per_e:.4f}", file=output)
    print(f"hold_us = {hold_us:g}", file=output)
    print(f"gmin_s = {droop.gmin:g}", file=output)
    print(f"held_run_points = {droop.held.points}", file=output)
    print(f"hold_points = {droop.held.hold_points}", file=output)
    for cell in droop.cells:
        print(f"{cell.name}_charge_e = {cell.charge_e:.0f}", file=output)
    for prefix, result in (("", droop), ("85c_", hot)):
        for cell in result.cells:
            print(f"{cell.name}_{prefix}droop_e = {cell.droop_e:.4f}", file=output)
            print(f"{cell.name}_{prefix}droop_uv = {cell.droop_uv:.4f}", file=output)
    print(f"the 85 C droop is referred through the column gain at {droop.temp_c:g} C", file=output)
    print(f"read_transfer = {droop.transfer:.4f}", file=output)
    print(f"read_transfer_85c = {hot.transfer:.4f}", file=output)
    for leakage, estimate in zip(leakages, estimates):
        print(f"{leakage.name}_85c_leakage_fa = {-leakage.current_a * 1e15:.4f}", file=output)
        print(f"{leakage.name}_85c_node_ff = {leakage.capacitance_f * 1e15:.4f}", file=output)
        print(f"{leakage.name}_85c_hand_e = {estimate:.4f}", file=output)
    print(f"hold_85c_hand_e = {hold_figure(estimates[1:]):.4f}", file=output)
    print(f"hold_85c_e = {hot.hold_e:.4f}", file=output)
    print(f"hold_e = {droop.hold_e:.4f}", file=output)
