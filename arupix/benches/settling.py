from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..constants import ELEMENTARY_CHARGE_C
from ..errors import ArupixError
from .burst import Schedule, injection_coupling_f, run_schedule

PATTERN_HOLD_NS = 200.0
# The settled reference comes from a DC sweep of the forced diode node over the levels that the
# transient met, widened by a margin, in steps fine enough for linear interpolation.
REFERENCE_MARGIN_V = 0.02
REFERENCE_STEP_V = 0.0005
CASES = ("read_inverse", "over_inverse", "from_zero")


class SettlingError(ArupixError):
    pass


@dataclass(frozen=True)
class CaseResult:
    case: str
    errors_pct: list
    step_v: float

    @property
    def worst(self):
        cell = int(np.argmax(self.errors_pct))
        return cell, self.errors_pct[cell]


def worst_case(results):
    """The case whose worst cell has the greatest error, the first one on a tie."""
    if not results:
        raise SettlingError("no settling case was measured")
    return max(results, key=lambda result: result.worst[1])


def measured_pattern(cells):
    """Alternating zero and full-scale cells, cell 0 at zero."""
    return [index % 2 == 1 for index in range(cells)]


def settling_errors(measured, reference, full_scale):
    """Each cell's distance from its settled value as a share of the full-scale step, in %."""
    measured = np.asarray(measured, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if measured.shape != reference.shape or measured.size != len(full_scale):
        raise SettlingError(f"{measured.size} measured cells against {reference.size} references")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(reference))):
        raise SettlingError("a cell voltage is not a finite number")
    high = reference[np.asarray(full_scale, dtype=bool)]
    low = reference[~np.asarray(full_scale, dtype=bool)]
    if not high.size or not low.size:
        raise SettlingError("the pattern needs cells at zero and at full scale")
    step = abs(float(high.mean() - low.mean()))
    if step <= 0:
        raise SettlingError("the full-scale step is zero")
    return [float(value) for value in np.abs(measured - reference) / step * 100.0], step


def settling_schedule(cells, burst_timing, case, step_v, measured_slots=None):
    """The case's pattern bursts and the measured burst, with the measured burst's sample-open times.

    measured_slots gives some cells of the measured burst a slot of their own length, in ns.
    """
    pattern = measured_pattern(cells)
    inverse = [not value for value in pattern]
    if case not in CASES:
        raise SettlingError(f"unknown settling case {case}")
    level = {False: step_v, True: 0.0}
    first = pattern if case == "from_zero" else inverse
    schedule = Schedule(cells=cells, burst=burst_timing, injection=[(0.0, level[first[0]])])

    def burst(full_scale, slots):
        if schedule.injection[-1][1] != level[full_scale[0]]:
            schedule.inject(level[full_scale[0]], schedule.time_ns)
        schedule.reset()
        opens = []
        for cell in range(cells):
            opens.append(schedule.write(cell, slots.get(cell)))
            if cell + 1 < cells and full_scale[cell + 1] != full_scale[cell]:
                schedule.inject(level[full_scale[cell + 1]])
        return opens

    if case != "from_zero":
        burst(inverse, {})
        schedule.hold(PATTERN_HOLD_NS)
        if case == "read_inverse":
            for cell in range(cells):
                schedule.read(cell)
    measured = burst(pattern, measured_slots or {})
    schedule.hold(PATTERN_HOLD_NS)
    return schedule, measured, pattern


def storage_nets(cells):
    return tuple(f"s{index}" for index in range(cells))


def settled_output(design, netlist, header, folder, code, diode_levels):
    """OW against the forced diode node with the write amplifier on and cell 0 on, from a DC sweep."""
    low = min(diode_levels) - REFERENCE_MARGIN_V
    high = max(diode_levels) + REFERENCE_MARGIN_V
    probed = ("pd", "ow")
    schedule = Schedule(cells=design.cells, burst={})
    for name in ("write_load", "write_input", "sample0"):
        schedule.edges[name] = [(0.0, 1)]
    circuit_sources = schedule.sources().replace("ipd pd 0 pwl(0 0)", f"vpd pd 0 dc {low:.6g}")
    control = "\n".join([f"dc vpd {low:.6g} {high:.6g} {REFERENCE_STEP_V:g}", "write reference.raw v(pd) v(ow)"])
    vectors, _ = run_schedule(design, netlist, header, folder, f"{design.cell} settled output, code {code}", None,
                              code, probed, None, sources=circuit_sources, control=control,
                              outputs=("reference.raw",))
    diode, output = vectors.get("v(pd)"), vectors.get("v(ow)")
    if diode is None or output is None:
        raise SettlingError(f"{folder}: the reference sweep wrote no v(pd) or v(ow)")
    return np.asarray(diode), np.asarray(output)


def measure_case(design, spec, netlist, header, folder, code, case, step_v):
    cells = design.cells
    schedule, opens, pattern = settling_schedule(cells, spec.burst, case, step_v)
    storage = storage_nets(cells)
    # Storage nodes start at 0 V, as after power-up, where the case asks for it.
    initial = " ".join(f"v({net})=0" for net in storage) if case == "from_zero" else None
    vectors, _ = run_schedule(design, netlist, header, Path(folder) / "transient",
                              f"{design.cell} settling, {case}, code {code}", schedule, code,
                              ("pd", "ow") + storage, ("pd",) + storage, initial)
    time = np.asarray(vectors.get("time"))

    def at(net, time_ns):
        trace = vectors.get(f"v({net})")
        if trace is None:
            raise SettlingError(f"{folder}: the run wrote no v({net})")
        if not time[0] <= time_ns * 1e-9 <= time[-1]:
            raise SettlingError(f"{net} at {time_ns} ns lies outside the simulated time")
        return float(np.interp(time_ns * 1e-9, time, np.asarray(trace)))

    written = [at(net, moment) for net, moment in zip(storage, opens)]
    diode = [at("pd", moment) for moment in opens]
    sweep_diode, sweep_output = settled_output(design, netlist, header, Path(folder) / "reference", code, diode)
    settled = [float(np.interp(level, sweep_diode, sweep_output)) for level in diode]
    errors, step = settling_errors(written, settled, pattern)
    return CaseResult(case=case, errors_pct=errors, step_v=step)


def measure(design, spec, netlist, header, folder, code, electrons):
    """Every case, with full scale on INJ scaled by the coupling that the corner's netlist gives."""
    coupling = injection_coupling_f(design, netlist, header, Path(folder) / "injection")
    step_v = electrons * ELEMENTARY_CHARGE_C / coupling
    return [measure_case(design, spec, netlist, header, Path(folder) / case, code, case, step_v)
            for case in CASES], coupling
