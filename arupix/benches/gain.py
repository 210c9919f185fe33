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

    @property
    def gain_uv_per_e(self):
        return self.fit.slope * 1e6

    @property
    def zero_signal_uv_per_e(self):
        return zero_signal_slope(self.charges, self.outputs, self.step_e) * 1e6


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


# SWEEP
def sweep_step(cells, bursts=BURSTS, top=SWEEP_TOP_E):
    return top / (bursts * (cells - 1))


def sweep_charges(cells, bursts=BURSTS, top=SWEEP_TOP_E):
    """Charge of each cell in each burst. Cell 0 holds the reset level, and the bursts interleave their steps."""
    step = sweep_step(cells, bursts, top)
    return [[0.0] + [step * (burst + 1 + bursts * (cell - 1)) for cell in range(1, cells)]
            for burst in range(bursts)]


def sweep_schedule(cells, burst_timing, charges, hold_ns=SWEEP_HOLD_NS):
    """Bursts of pulsed writes, each followed by its readout; returns the schedule and each burst's sample times."""
    schedule = Schedule(cells=cells, burst=burst_timing)
    samples = []
    for burst_charges in charges:
        if len(burst_charges) != cells or burst_charges[0] != 0.0:
            raise BurstError(f"a burst needs {cells} charges starting at 0 e, not {burst_charges}")
        schedule.reset()
        for cell in range(cells):
            schedule.write(cell)
            if cell + 1 < cells:
                increment = burst_charges[cell + 1] - burst_charges[cell]
                if increment < 0:
                    raise BurstError(f"cell {cell + 1}: the charge of a burst cannot fall")
                schedule.charge(increment)
        schedule.hold(hold_ns)
        samples.append([schedule.read(cell) for cell in range(cells)])
    return schedule, samples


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
    """The column output against charge at one trim code, on the extracted pixel."""
    charges = sweep_charges(design.cells)
    schedule, samples = sweep_schedule(design.cells, spec.burst, charges)
    vectors, _ = run_schedule(design, netlist, header, folder, f"{design.cell} gain sweep at code {code}", schedule,
                              code, ("pd",), ("col",))
    time, column = vectors.get("time"), vectors.get("v(col)")
    if time is None or column is None:
        raise GainError(f"{folder}: the run wrote no time or v(col)")
    share = preset_share(design)
    points, outputs, levels = [], [], []
    for burst_charges, burst_samples in zip(charges, samples):
        readings = column_readings(np.asarray(time), np.asarray(column), burst_samples, share)
        points += burst_charges
        outputs += [reading - readings[0] for reading in readings]
        levels += [float(np.interp(second * 1e-9, time, column)) for _, second in burst_samples]
    fit = linear_range(points, outputs)
    return Sweep(code=code, charges=np.asarray(points), outputs=np.asarray(outputs), fit=fit,
                 step_e=sweep_step(design.cells), levels=np.asarray(levels))


def lowest_level(sweep):
    """The lowest column level at a second sample, which the reset level of OW sets."""
    levels = np.asarray(sweep.levels, dtype=float)
    if levels.size != np.asarray(sweep.charges).size or not levels.size:
        raise GainError(f"{levels.size} column levels against {np.asarray(sweep.charges).size} points")
    if not np.all(np.isfinite(levels)):
        raise GainError("a column level is not a finite number")
    return float(levels.min())
