import math

import numpy as np
import pytest

from arupix import ROOT
from arupix.benches.burst import CHARGE_PULSE_NS, BurstError, Schedule
from arupix.benches.gain import (GainError, Sweep, dark_outputs, dark_per_slot, dark_subtracted, line_fit,
                                 linear_range, measure_sweep, sweep_charges, sweep_schedule, sweep_step, window_mean,
                                 zero_signal_slope)
from arupix.benches.predict import (SIMULATION_OUTPUTS, bench_column, match_roles, noise_vectors, pair_spacings,
                                    prediction, probe_netlist, read_extracted, simulate_figures, simulation_circuit,
                                    simulation_control)
from arupix.benches.stimulus import Line
from arupix.constants import ELEMENTARY_CHARGE_C
from arupix.design import load_design
from arupix.devices import cache_folder
from arupix.netlist import write_cells
from arupix.runner import kit_header, load_corners, simulate
from arupix.spec import load_spec

DESIGN = ROOT / "designs" / "faps_sky130.sized.yaml"
SPEC = ROOT / "specs" / "faps_sky130.yaml"
LIMITS = ROOT / "signoff" / "faps_sky130.limits.toml"
CACHE = cache_folder()
GAIN_V_PER_E = 15e-6


def sweep_points():
    charges = np.array([charge for burst in sweep_charges(10) for charge in burst])
    return charges


# SWEEP
def test_sweep_covers_the_range_in_equal_interleaved_steps():
    bursts = sweep_charges(10)
    assert len(bursts) == 2 and all(len(burst) == 10 and burst[0] == 0.0 for burst in bursts)
    levels = sorted(charge for burst in bursts for charge in burst[1:])
    assert levels == pytest.approx([30000.0 / 18 * step for step in range(1, 19)])
    assert bursts[0][1] < bursts[1][1] < bursts[0][2]


def test_photocurrent_lands_the_charge():
    schedule, _, _ = sweep_schedule(10, load_spec(SPEC).burst, [[0.0] + [1000.0 * cell for cell in range(1, 10)]])
    assert len(schedule.pulses) == 9
    fields = schedule.photocurrent().split()
    times = np.array([float(value.rstrip("n")) for value in fields[0::2]]) * 1e-9
    currents = np.array([float(value) for value in fields[1::2]])
    assert np.all(np.diff(times) >= 0)
    assert np.trapezoid(currents, times) == pytest.approx(9 * 1000.0 * ELEMENTARY_CHARGE_C, rel=1e-6)
    assert currents.max() == pytest.approx(1000.0 * ELEMENTARY_CHARGE_C / (CHARGE_PULSE_NS * 1e-9))


def test_a_burst_whose_charge_falls_fails():
    with pytest.raises(BurstError, match="cannot fall"):
        sweep_schedule(3, load_spec(SPEC).burst, [[0.0, 2000.0, 1000.0]])
    with pytest.raises(BurstError):
        sweep_schedule(3, load_spec(SPEC).burst, [[500.0, 1000.0, 2000.0]])


def test_overlapping_edges_fail():
    schedule = Schedule(cells=2, burst=load_spec(SPEC).burst)
    schedule.set("rst", 10.0, 1)
    with pytest.raises(BurstError, match="overlap"):
        schedule.set("rst", 10.5, 0)
    with pytest.raises(BurstError, match="before"):
        schedule.set("rst", 5.0, 0)


# LINEAR RANGE
def clipped(charges, clip):
    return GAIN_V_PER_E * np.minimum(charges, clip)


def test_a_clip_at_20000_reports_20000():
    charges = sweep_points()
    fit = linear_range(charges, clipped(charges, 20000.0))
    assert fit.linear_range == pytest.approx(20000.0)
    assert fit.slope == pytest.approx(GAIN_V_PER_E)


def test_a_clip_just_under_the_next_point_stops_one_point_lower():
    # With steps of 1667 e, a clip 3% of full scale under the 20,000 e point pulls that point off the line.
    charges = sweep_points()
    fit = linear_range(charges, clipped(charges, 19400.0))
    assert fit.linear_range == pytest.approx(30000.0 / 18 * 11)
    assert fit.linear_range < 20000.0


def test_the_tolerance_is_two_percent_of_full_scale():
    charges = sweep_points()[:10]
    outputs = GAIN_V_PER_E * charges
    outputs[np.argmax(charges)] *= 0.95
    slope, intercept = line_fit(charges, outputs)
    worst = np.abs(outputs - (slope * charges + intercept)).max() / (abs(slope) * charges.max())
    assert linear_range(charges, outputs, tolerance=worst * 1.001).linear_range == charges.max()
    assert linear_range(charges, outputs, tolerance=worst * 0.999).linear_range < charges.max()


def test_a_noisy_line_in_both_orders():
    charges = sweep_points()
    generator = np.random.default_rng(7)
    outputs = GAIN_V_PER_E * charges + generator.normal(0.0, 0.002 * GAIN_V_PER_E * 30000.0, charges.size)
    forward = linear_range(charges, outputs)
    backward = linear_range(charges[::-1], outputs[::-1])
    assert forward.linear_range == backward.linear_range == pytest.approx(30000.0)
    assert forward.slope == pytest.approx(backward.slope)
    assert forward.slope == pytest.approx(GAIN_V_PER_E, rel=0.01)


def test_a_line_with_no_linear_part_reports_zero():
    charges = np.arange(10.0) * 1000.0
    outputs = np.where(np.arange(10) % 2 == 0, 0.0, 1.0)
    assert linear_range(charges, outputs).linear_range == 0.0


def test_garbled_points_fail():
    charges = sweep_points()
    outputs = clipped(charges, 20000.0)
    outputs[4] = math.nan
    with pytest.raises(GainError, match="finite"):
        linear_range(charges, outputs)
    with pytest.raises(GainError):
        linear_range(charges[:5], outputs[:4])
    with pytest.raises(GainError, match="at least"):
        linear_range([0.0, 1.0], [0.0, 1.0])


# ZERO-SIGNAL SLOPE
STEP_E = 30000.0 / 18


def test_zero_signal_slope_of_a_line_with_a_clip_above_5000():
    charges = sweep_points()
    outputs = 0.003 + clipped(charges, 5500.0)
    assert zero_signal_slope(charges, outputs, STEP_E) == pytest.approx(GAIN_V_PER_E, rel=1e-9)
    assert zero_signal_slope(charges[::-1], outputs[::-1], STEP_E) == pytest.approx(GAIN_V_PER_E, rel=1e-9)
    assert line_fit(charges, outputs)[0] < 0.5 * GAIN_V_PER_E
    sweep = Sweep(code=0, charges=charges, outputs=outputs, fit=linear_range(charges, outputs), step_e=STEP_E)
    assert sweep_step(10) == STEP_E
    assert sweep.zero_signal_uv_per_e == pytest.approx(GAIN_V_PER_E * 1e6, rel=1e-9)


def test_zero_signal_slope_needs_its_first_two_steps():
    charges = sweep_points()
    outputs = GAIN_V_PER_E * charges
    for step in (1, 2):
        kept = ~np.isclose(charges, step * STEP_E)
        with pytest.raises(GainError, match=f"no point at {step * STEP_E:.0f} e"):
            zero_signal_slope(charges[kept], outputs[kept], STEP_E)
    # One zero-signal point and the two steps are the fewest that pass.
    low = np.isclose(charges, STEP_E) | np.isclose(charges, 2 * STEP_E)
    one_zero = low | (np.arange(charges.size) == 0)
    assert zero_signal_slope(charges[one_zero], outputs[one_zero], STEP_E) == pytest.approx(GAIN_V_PER_E)
    above = charges > 2.5 * STEP_E
    with pytest.raises(GainError, match="2 points up to 3333 e, at least 3"):
        zero_signal_slope(charges[low | above], outputs[low | above], STEP_E)
    with pytest.raises(GainError, match="sweep step"):
        zero_signal_slope(charges, outputs, math.nan)


# DARK BURST
def test_a_dark_ramp_is_subtracted_and_read_per_slot():
    electrons_per_slot = 180.0
    dark_readings = 0.4 + GAIN_V_PER_E * electrons_per_slot * np.arange(10)
    charges = np.array(sweep_charges(10)[0])
    outputs = GAIN_V_PER_E * charges + (dark_readings - dark_readings[0])
    assert dark_subtracted(outputs, dark_readings) == pytest.approx(GAIN_V_PER_E * charges)
    dark = dark_outputs(dark_readings, 10)
    assert dark[0] == 0.0
    assert dark_per_slot(dark, GAIN_V_PER_E) == pytest.approx(electrons_per_slot)
    assert dark_per_slot(-dark, GAIN_V_PER_E) == pytest.approx(-electrons_per_slot)


def test_a_dark_burst_that_is_missing_or_garbled_fails():
    readings = 0.4 + 1e-3 * np.arange(10)
    with pytest.raises(GainError, match="the dark burst is missing"):
        dark_subtracted(np.zeros(10), None)
    with pytest.raises(GainError, match="the dark burst is missing"):
        dark_per_slot(np.zeros(0), GAIN_V_PER_E)
    with pytest.raises(GainError, match="9 readings against 10 cells"):
        dark_subtracted(np.zeros(10), readings[:9])
    garbled = readings.copy()
    garbled[6] = math.nan
    with pytest.raises(GainError, match="cell 6 reads nan"):
        dark_subtracted(np.zeros(10), garbled)
    with pytest.raises(GainError, match="cell 6 reads nan"):
        dark_per_slot(garbled, GAIN_V_PER_E)
    with pytest.raises(GainError, match="slope of 0"):
        dark_per_slot(readings - readings[0], 0.0)


def test_a_sweep_without_its_dark_burst_has_no_dark_signal():
    charges = sweep_points()
    outputs = GAIN_V_PER_E * charges
    sweep = Sweep(code=0, charges=charges, outputs=outputs, fit=linear_range(charges, outputs), step_e=STEP_E)
    with pytest.raises(GainError, match="the dark burst is missing"):
        sweep.dark_e_per_slot


def test_a_window_mean_of_a_ramp_and_a_window_outside_the_run():
    time = np.linspace(0.0, 1e-6, 11)
    level = 1.0 - 1e5 * time
    assert window_mean(time, level, 0.25e-6, 0.75e-6) == pytest.approx(0.95)
    with pytest.raises(GainError, match="outside the simulated time"):
        window_mean(time, level, 0.5e-6, 1.5e-6)


def test_the_sweep_ends_with_a_dark_burst_and_holds_the_diode_in_reset():
    spec = load_spec(SPEC)
    burst = spec.burst
    charges = sweep_charges(10)
    schedule, samples, writes = sweep_schedule(10, burst, charges + [[0.0] * 10])
    assert len(samples) == len(writes) == 3
    assert schedule.pulses and all(start < writes[-1] for start, _ in schedule.pulses)
    rises = [time_ns for time_ns, level in schedule.edges["rst"] if level]
    falls = [time_ns for time_ns, level in schedule.edges["rst"] if not level]
    # RST falls once a burst, at the start of its first slot, and rises at the end of its last one.
    assert falls == writes
    assert rises[1:] == [start + 10 * burst["slot_ns"] + burst["reset_after_burst_ns"] for start in writes]


def test_a_hold_without_the_reset_delay_fails():
    burst = dict(load_spec(SPEC).burst)
    del burst["reset_after_burst_ns"]
    schedule = Schedule(cells=2, burst=burst)
    schedule.reset()
    schedule.write(0)
    with pytest.raises(BurstError, match="burst.reset_after_burst_ns: missing"):
        schedule.hold(100.0)


def test_a_reset_delay_longer_than_the_hold_fails():
    burst = dict(load_spec(SPEC).burst, reset_after_burst_ns=20.0)
    schedule = Schedule(cells=2, burst=burst)
    schedule.reset()
    schedule.write(0)
    with pytest.raises(BurstError, match="burst.reset_after_burst_ns"):
        schedule.hold(10.0)


# SECOND SIMULATION
def test_zero_signal_slope_against_the_small_signal_column_gain(tmp_path):
    # At ff_hot the output expands with signal, so the zero-signal slope of the schematic must agree with
    # the column gain that the predict bench's .op and .ac give on the same netlist.
    design, spec = load_design(DESIGN), load_spec(SPEC)
    corner = load_corners(LIMITS)["ff_hot"]
    header = kit_header(design.kit, corner)
    netlist = write_cells(design, tmp_path)
    sweep = measure_sweep(design, spec, netlist, header, tmp_path / "sweep", design.bias["trim_code"])

    extracted = read_extracted(netlist, design.cell)
    matched = match_roles(design, extracted)
    probe_path = tmp_path / "probe_cells.spice"
    probe_cell = probe_netlist(netlist, design.cell, probe_path)
    circuit = f".include {probe_path.resolve()}\n" + simulation_circuit(design, probe_cell)
    run = simulate(tmp_path / "small_signal", design.kit.name, "small-signal column gain at ff_hot", header, circuit,
                   simulation_control(corner.vdd_v, noise_vectors(design, matched)), SIMULATION_OUTPUTS)
    small_signal = simulate_figures(run, design, matched, pair_spacings(design, bench_column(spec)))[
        "column_gain_uv_per_e"]
    assert sweep.zero_signal_uv_per_e == pytest.approx(small_signal, rel=0.08)


def test_swept_gain_against_the_predicted_column_gain(tmp_path):
    # The sweep's slope over the first points of the schematic at tt must agree with the gain that the
    # equations predict from the device tables at the reset level.
    design, spec = load_design(DESIGN), load_spec(SPEC)
    corner = load_corners(LIMITS)["tt"]
    header = kit_header(design.kit, corner)
    netlist = write_cells(design, tmp_path)
    sweep = measure_sweep(design, spec, netlist, header, tmp_path / "sweep", design.bias["trim_code"])
    low = sweep.charges <= 5000.0
    swept = line_fit(sweep.charges[low], sweep.outputs[low])[0] * 1e6

    figures, _ = prediction(design, spec, netlist, header, "tt", corner.vdd_v, corner.temp_c, CACHE)
    predicted = figures["column_gain_uv_per_e"]
    assert swept == pytest.approx(predicted, rel=0.08)


def test_an_edge_at_the_start_sets_the_first_level():
    # ngspice warns on a PWL whose time points do not rise, so a reset at 0 ns replaces the first level.
    burst = load_spec(SPEC).burst
    schedule = Schedule(cells=2, burst=burst)
    schedule.reset()
    assert schedule.edges["rst"] == [(0.0, 1), (burst["reset_ns"], 0)]
    for name, edges in schedule.edges.items():
        points = Line(name, edges).points()
        assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:])), name


def test_sink_saturation_against_the_device_tables(tmp_path):
    # The gain bench's 2 I / gm of the column sink from an .op must agree with the solver's, which reads the
    # same quantity from the device tables.
    from arupix.benches.burst import sink_saturation_v
    from arupix.solvers.sizing import grid_tables, read_transfer
    design, spec = load_design(DESIGN), load_spec(SPEC)
    corner = load_corners(LIMITS)["ss_cold"]
    header = kit_header(design.kit, corner)
    simulated = sink_saturation_v(design, header, tmp_path)
    tables = grid_tables(spec, corner, header, CACHE)
    assert simulated == pytest.approx(read_transfer(tables, design, corner.vdd_v).sink_saturation_v, rel=0.05)
