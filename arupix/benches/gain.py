import math
from dataclasses import dataclass, field

import numpy as np

from ..errors import ArupixError
from .burst import BurstError, Schedule, run_schedule

SWEEP_TOP_E = 30000.0
BURSTS = 2
# The gain sweep's hold is short, because droop has its own bench.
SWEEP_HOLD_NS = 1000.0
LINEAR_TOLERANCE = 0.02
LEAST_FIT_POINTS = 3
# Noise at zero signal is referred to the input by the slope over this many sweep steps.
ZERO_SIGNAL_STEPS = 2
CODES = (0, 1, 2, 3)


class GainError(ArupixError):
    pass


@dataclass(frozen=True)
class Fit:
    slope: float
    intercept: float
    linear_range: float


@dataclass(frozen=True)
class Sweep:
    code: int
    charges: np.ndarray
    outputs: np.ndarray
    fit: Fit
    step_e: float
    # Column level at the second sample of each point, in V
    levels: np.ndarray = field(default_factory=lambda: np.zeros(0))
    # Dark burst output of each cell against cell 0, in V, and the mean diode level while it integrated
    dark: np.ndarray = field(default_factory=lambda: np.zeros(0))
    dark_pd_v: float = math.nan

    @property
    def gain_uv_per_e(self):
        return self.fit.slope * 1e6

    @property
    def zero_signal_uv_per_e(self):
        return zero_signal_slope(self.charges, self.outputs, self.step_e) * 1e6

    @property
    def dark_e_per_slot(self):
        return dark_per_slot(self.dark, self.zero_signal_uv_per_e * 1e-6)


def _checked(charges, outputs):
    charges = np.asarray(charges, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if charges.ndim != 1 or charges.shape != outputs.shape:
        raise GainError(f"{charges.size} charges against {outputs.size} outputs")
    if charges.size < LEAST_FIT_POINTS:
        raise GainError(f"{charges.size} points, at least {LEAST_FIT_POINTS} are needed for a fit")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(outputs))):
        raise GainError("a charge or an output is not a finite number")
    order = np.argsort(charges, kind="stable")
    return charges[order], outputs[order]


def line_fit(charges, outputs):
    slope, intercept = np.polyfit(charges, outputs, 1)
    return float(slope), float(intercept)


def linear_range(charges, outputs, tolerance=LINEAR_TOLERANCE):
    """The largest charge whose every point, in a fit over the points up to that charge only, lies within the
    tolerance of full scale from the line. Full scale is the fitted line's span over those points."""
    charges, outputs = _checked(charges, outputs)
    count = np.arange(1, charges.size + 1)

    # Least-squares lines over every leading run of points at once, from running sums
    sum_x, sum_y = np.cumsum(charges), np.cumsum(outputs)
    sum_xx, sum_xy = np.cumsum(charges * charges), np.cumsum(charges * outputs)
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = (count * sum_xy - sum_x * sum_y) / (count * sum_xx - sum_x**2)
        intercept = (sum_y - slope * sum_x) / count
        residual = np.abs(outputs[None, :] - (slope[:, None] * charges[None, :] + intercept[:, None]))
    residual[np.triu_indices(charges.size, 1)] = 0.0
    full_scale = np.abs(slope) * (charges - charges[0])

    # A run must end on the last of the points at its charge, and span two charges.
    whole = np.append(charges[1:] > charges[:-1], True)
    fits = (whole & (count >= LEAST_FIT_POINTS) & (full_scale > 0)
            & (residual.max(axis=1) <= tolerance * full_scale))
    found = np.flatnonzero(fits)
    if not found.size:
        slope_all, intercept_all = line_fit(charges, outputs)
        return Fit(slope_all, intercept_all, 0.0)
    last = found[-1]
    return Fit(float(slope[last]), float(intercept[last]), float(charges[last]))


def zero_signal_slope(charges, outputs, step_e, steps=ZERO_SIGNAL_STEPS):
    """Least-squares slope of the points whose charge is at most the given count of sweep steps.

    Each of those steps must hold a point. The slope over the whole linear range reads high where the output
    expands with signal, so it cannot refer noise at zero signal to the input.
    """
    charges, outputs = _checked(charges, outputs)
    if not (np.isfinite(step_e) and step_e > 0):
        raise GainError(f"a sweep step of {step_e} e")
    tolerance = 1e-6 * step_e
    window = charges <= steps * step_e + tolerance
    for step in range(1, steps + 1):
        if not np.any(np.abs(charges[window] - step * step_e) <= tolerance):
            raise GainError(f"no point at {step * step_e:.0f} e, step {step} of the zero-signal slope")
    if np.count_nonzero(window) < LEAST_FIT_POINTS:
        raise GainError(f"{np.count_nonzero(window)} points up to {steps * step_e:.0f} e, at least "
                        f"{LEAST_FIT_POINTS} are needed for the zero-signal slope")
    return line_fit(charges[window], outputs[window])[0]


# DARK BURST
def dark_outputs(readings, cells):
    """Each cell's dark reading less that of cell 0. A missing burst, a cell too few or too many, or a reading that
    is not a finite number fails."""
    if readings is None:
        raise GainError("the dark burst is missing")
    readings = np.asarray(readings, dtype=float)
    if readings.ndim != 1 or readings.size != cells:
        raise GainError(f"the dark burst has {readings.size} readings against {cells} cells")
    garbled = np.flatnonzero(~np.isfinite(readings))
    if garbled.size:
        raise GainError(f"the dark burst's cell {garbled[0]} reads {readings[garbled[0]]}")
    return readings - readings[0]


def dark_subtracted(outputs, dark_readings):
    """A burst's outputs less the dark burst's, cell by cell."""
    outputs = np.asarray(outputs, dtype=float)
    return outputs - dark_outputs(dark_readings, outputs.size)


def dark_per_slot(dark, slope_v_per_e):
    """Dark signal in electrons per write slot, the least-squares slope of the dark outputs over the cell index
    referred to the input by the slope at zero signal."""
    if dark is None or not np.asarray(dark).size:
        raise GainError("the dark burst is missing")
    if np.asarray(dark).size < LEAST_FIT_POINTS:
        raise GainError(f"the dark burst has {np.asarray(dark).size} readings, at least {LEAST_FIT_POINTS} are needed")
    dark = dark_outputs(dark, np.asarray(dark).size)
    if not (math.isfinite(slope_v_per_e) and slope_v_per_e > 0):
        raise GainError(f"a dark signal cannot be referred by a slope of {slope_v_per_e} V/e")
    return line_fit(np.arange(dark.size, dtype=float), dark)[0] / slope_v_per_e


def window_mean(time, values, start, stop):
    """Time average of a trace between two times in s."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise GainError(f"a window from {start} to {stop} s lies outside the simulated time")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2 / (stop - start))


# SWEEP
def sweep_step(cells, bursts=BURSTS, top=SWEEP_TOP_E):
    return top / (bursts * (cells - 1))


def sweep_charges(cells, bursts=BURSTS, top=SWEEP_TOP_E):
    """Charge of each cell in each burst. Cell 0 holds the reset level, and the bursts interleave their steps."""
    step = sweep_step(cells, bursts, top)
    return [[0.0] + [step * (burst + 1 + bursts * (cell - 1)) for cell in range(1, cells)]
            for burst in range(bursts)]


def sweep_schedule(cells, burst_timing, charges, hold_ns=SWEEP_HOLD_NS):
    """Bursts of pulsed writes, each followed by its readout; returns the schedule, each burst's sample times and
    the start of each burst's first write slot."""
    schedule = Schedule(cells=cells, burst=burst_timing)
    samples, writes = [], []
    for burst_charges in charges:
        if len(burst_charges) != cells or burst_charges[0] != 0.0:
            raise BurstError(f"a burst needs {cells} charges starting at 0 e, not {burst_charges}")
        schedule.reset()
        writes.append(schedule.time_ns)
        for cell in range(cells):
            schedule.write(cell)
            if cell + 1 < cells:
                increment = burst_charges[cell + 1] - burst_charges[cell]
                if increment < 0:
                    raise BurstError(f"cell {cell + 1}: the charge of a burst cannot fall")
                schedule.charge(increment)
        schedule.hold(hold_ns)
        samples.append([schedule.read(cell) for cell in range(cells)])
    return schedule, samples, writes


def column_readings(time, column, samples, preset_share):
    """Each cell's reading, the second column sample less the preset's share of the first."""
    readings = []
    for first, second in samples:
        if not time[0] <= first * 1e-9 < second * 1e-9 <= time[-1]:
            raise GainError(f"a column sample at {first} or {second} ns lies outside the simulated time")
        first_v = float(np.interp(first * 1e-9, time, column))
        second_v = float(np.interp(second * 1e-9, time, column))
        readings.append(second_v - preset_share * first_v)
    return readings


def preset_share(design):
    predicted = design.raw.get("predicted")
    if not isinstance(predicted, dict) or "charge_sharing" not in predicted:
        raise GainError(f"{design.path}: field 'predicted.charge_sharing': missing")
    return 1.0 - float(predicted["charge_sharing"])


def measure_sweep(design, spec, netlist, header, folder, code):
    """The column output against charge at one trim code, on the extracted pixel, with a dark burst of the same
    timing subtracted cell by cell."""
    cells = design.cells
    charges = sweep_charges(cells)
    schedule, samples, writes = sweep_schedule(cells, spec.burst, charges + [[0.0] * cells])
    vectors, _ = run_schedule(design, netlist, header, folder, f"{design.cell} gain sweep at code {code}", schedule,
                              code, ("pd",), ("col", "pd"))
    time, column, diode = vectors.get("time"), vectors.get("v(col)"), vectors.get("v(pd)")
    if time is None or column is None or diode is None:
        raise GainError(f"{folder}: the run wrote no time, v(col) or v(pd)")
    time, column, diode = np.asarray(time).real, np.asarray(column).real, np.asarray(diode).real
    share = preset_share(design)

    # Dark burst, integrating from its reset release to the end of its last slot
    dark_readings = column_readings(time, column, samples[-1], share)
    dark = dark_outputs(dark_readings, cells)
    dark_pd = window_mean(time, diode, writes[-1] * 1e-9, (writes[-1] + cells * spec.burst["slot_ns"]) * 1e-9)

    points, outputs, levels = [], [], []
    for burst_charges, burst_samples in zip(charges, samples):
        readings = column_readings(time, column, burst_samples, share)
        points += burst_charges
        outputs += list(dark_subtracted([reading - readings[0] for reading in readings], dark_readings))
        levels += [float(np.interp(second * 1e-9, time, column)) for _, second in burst_samples]
    fit = linear_range(points, outputs)
    return Sweep(code=code, charges=np.asarray(points), outputs=np.asarray(outputs), fit=fit,
                 step_e=sweep_step(cells), levels=np.asarray(levels), dark=dark, dark_pd_v=dark_pd)




def lowest_level(sweep):
    """The lowest column level at a second sample, which the reset level of OW sets."""
    levels = np.asarray(sweep.levels, dtype=float)
    if levels.size != np.asarray(sweep.charges).size or not levels.size:
        raise GainError(f"{levels.size} column levels against {np.asarray(sweep.charges).size} points")
    if not np.all(np.isfinite(levels)):
        raise GainError("a column level is not a finite number")
    return float(levels.min())
