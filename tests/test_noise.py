import math
from dataclasses import replace

import numpy as np
import pytest

from arupix import ROOT
from arupix.benches.noise import (FLICKER_HZ, LEAST_FAR_PAIRS, PROBE_HZ, Density, Group, NoiseError, Windows,
                                  choose_density, far_statistics, flicker_exponent, flicker_sequence, group_exponent,
                                  levels_on_grid, noise_control, noise_sources, pair_differences, pair_statistics,
                                  phases, read_schedule, referred_e, source_sigma, write_schedule)
from arupix.constants import BOLTZMANN_J_PER_K
from arupix.design import load_design
from arupix.runner import simulate
from arupix.spec import load_spec

DESIGN = ROOT / "designs" / "faps_sky130.sized.yaml"
SPEC = ROOT / "specs" / "faps_sky130.yaml"
TEMP_K = 358.15
THERMAL = 4 * BOLTZMANN_J_PER_K * TEMP_K


def unit(vds, vdsat, gds, kit, kit_low=None, vgs=2.3, vth=1.0, flicker_low=0.0, flicker_high=0.0):
    return {"vds": vds, "vdsat": vdsat, "gds": gds, "kit": kit, "kit_low": kit if kit_low is None else kit_low,
            "vgs": vgs, "vth": vth, "flicker_low": flicker_low, "flicker_high": flicker_high}


# SOURCES
def test_sigma_gives_the_density_at_low_frequency():
    # A value held or interpolated over steps of T with deviation s has a one-sided density of 2 s^2 T.
    sigma = source_sigma(4e-24, 0.2)
    assert 2 * sigma**2 * 0.2e-9 == pytest.approx(4e-24)
    assert source_sigma(0.0, 0.2) == 0.0
    for density, step in ((-1e-24, 0.2), (math.nan, 0.2), (1e-24, 0.0)):
        with pytest.raises(NoiseError):
            source_sigma(density, step)


def test_a_flicker_sequence_has_its_density():
    # Periodograms of 100 sequences with a Hann window, averaged over a band of seven bins
    generator = np.random.default_rng(11)
    count, step_ns, exponent = 4096, 0.2, 0.89
    window = np.hanning(count)
    total = np.zeros(count // 2 + 1)
    for _ in range(100):
        spectrum = np.fft.rfft(flicker_sequence(count, step_ns, exponent, generator) * window)
        total += 2 * step_ns * 1e-9 * np.abs(spectrum) ** 2 / np.sum(window ** 2)
    frequency = np.fft.rfftfreq(count, step_ns * 1e-9)
    for target in (1e7, 1e8, 5e8):
        index = int(np.argmin(abs(frequency - target)))
        band = slice(index - 3, index + 4)
        expected = np.mean((frequency[band] / FLICKER_HZ) ** -exponent)
        assert np.mean(total[band] / 100) == pytest.approx(expected, rel=0.1)


def test_a_flicker_sequence_reaches_below_the_inverse_of_a_burst():
    generator = np.random.default_rng(12)
    first = flicker_sequence(100, 0.2, 1.0, np.random.default_rng(12))
    assert first.shape == (100,)
    assert np.array_equal(first, flicker_sequence(100, 0.2, 1.0, generator))
    for count, step_ns, exponent in ((100, 0.2, 0.0), (100, 0.2, 2.0), (100, 0.2, math.nan), (100, 0.0, 1.0),
                                     (0, 0.2, 1.0)):
        with pytest.raises(NoiseError):
            flicker_sequence(count, step_ns, exponent, generator)


def test_the_flicker_exponent_comes_from_both_frequencies():
    decades = math.log10(PROBE_HZ / FLICKER_HZ)
    assert flicker_exponent("MIN", "write", 1.5e-22, 1.5e-22 * 10 ** (-0.89 * decades)) == pytest.approx(0.89)
    assert math.isnan(flicker_exponent("MS0", "write", 0.0, 0.0))
    for low, high in ((1e-22, 0.0), (0.0, 1e-24), (1e-24, 1e-22), (1e-22, 1e-22 * 10 ** (-2.1 * decades))):
        with pytest.raises(NoiseError):
            flicker_exponent("MIN", "write", low, high)


def test_every_unit_carries_its_flicker():
    saturated = unit(1.0, 0.2, 1e-7, 1e-24, flicker_low=1e-22, flicker_high=1e-24)
    switch = unit(0.01, 0.2, 1e-4, 1e-24, flicker_low=3e-25, flicker_high=3e-27)
    both = choose_density("MIN", "write", [saturated, switch], TEMP_K, 3.3)
    assert both.flicker == pytest.approx(1.003e-22)
    assert both.flicker_exponent == pytest.approx(1.0)
    for key, value in (("flicker_low", math.nan), ("flicker_high", -1e-30), ("flicker_low", None)):
        garbled = dict(saturated, **{key: value})
        with pytest.raises(NoiseError, match="flicker density"):
            choose_density("MIN", "write", [garbled], TEMP_K)
    missing = dict(saturated)
    del missing["flicker_high"]
    with pytest.raises(NoiseError, match="flicker density"):
        choose_density("MIN", "write", [missing], TEMP_K)


def test_a_group_keeps_the_exponent_of_its_strongest_phase():
    windows = Windows()
    windows.add("MIR", 0.0, 10.0, "read_first")
    windows.add("MIR", 10.0, 20.0, "read_cell")
    for strong, weak in (("read_first", "read_cell"), ("read_cell", "read_first")):
        values = densities()
        values[strong]["MIR"] = Density("MIR", strong, 1e-24, "kit .noise", 1e-24, 1e-24, 1.0, False, 0.0, 3e-22, 0.9)
        values[weak]["MIR"] = Density("MIR", weak, 1e-24, "kit .noise", 1e-24, 1e-24, 1.0, False, 0.0, 1e-22, 1.1)
        assert group_exponent(windows, "MIR", values) == 0.9
    assert math.isnan(group_exponent(windows, "MIR", densities()))


def test_flicker_leaves_the_thermal_values_of_a_seed(tmp_path):
    groups = [Group("MIN", "ni", "0", ("xdut.x1",)), Group("MIR", "vdd", "sf", ("xdut.x2",))]
    windows = Windows()
    windows.add("MIN", 0.0, 30.0, "write")
    windows.add("MIR", 0.0, 40.0, "read_cell")
    quiet = densities(2e-24)
    loud = densities(2e-24)
    loud["write"]["MIN"] = Density("MIN", "write", 2e-24, "kit .noise", 2e-24, 2e-24, 1.0, False, 0.0, 1e-22, 0.9)
    noise_sources(groups, quiet, windows, 1.0, 40.0, 5, tmp_path / "quiet.txt")
    noise_sources(groups, loud, windows, 1.0, 40.0, 5, tmp_path / "loud.txt")
    quiet_values, loud_values = np.loadtxt(tmp_path / "quiet.txt"), np.loadtxt(tmp_path / "loud.txt")
    assert np.array_equal(quiet_values[:, 2], loud_values[:, 2])
    assert not np.allclose(quiet_values[:30, 1], loud_values[:30, 1])
    assert np.all(loud_values[32:, 1] == 0.0) and np.all(quiet_values[32:, 1] == 0.0)


def test_a_switch_in_triode_takes_4kt_gds():
    inside = choose_density("MS0", "write", [unit(0.049, 0.05, 3e-4, 1e-24)], TEMP_K, 3.25)
    assert inside.sized_by == "4kT gds" and inside.value == pytest.approx(THERMAL * 3e-4)
    # The gate falls 3.25 V in 1 ns, so an overdrive of 1.3 V is gone after 0.4 ns.
    assert inside.turn_off_ns == pytest.approx(0.4)
    past = choose_density("MS0", "write", [unit(0.051, 0.05, 3e-4, 1e-24)], TEMP_K)
    assert past.sized_by == "kit .noise" and past.value == pytest.approx(1e-24)


def test_a_reversed_switch_is_judged_by_the_magnitude_of_vds():
    density = choose_density("MIN", "write", [unit(-0.3, 0.2, 1e-6, 2e-24)], TEMP_K)
    assert density.sized_by == "kit .noise"


def test_units_add_and_mixed_groups_say_so():
    both = choose_density("load", "write", [unit(1.0, 0.2, 1e-7, 1e-24), unit(1.0, 0.2, 1e-7, 2e-24)], TEMP_K)
    assert both.value == pytest.approx(3e-24) and both.sized_by == "kit .noise"
    mixed = choose_density("MIN", "write", [unit(1.0, 0.2, 1e-7, 1e-24), unit(0.01, 0.2, 1e-4, 1e-24)], TEMP_K)
    assert mixed.sized_by == "mixed" and mixed.value == pytest.approx(1e-24 + THERMAL * 1e-4)


def test_a_saturated_device_with_a_negative_or_missing_kit_density_fails():
    for kit in (-1e-24, 0.0, math.nan):
        with pytest.raises(NoiseError, match="saturation"):
            choose_density("MIN", "write", [unit(1.0, 0.2, 1e-7, kit)], TEMP_K)
    # A switch may read negative from the kit, because its source is sized from 4kT gds.
    assert choose_density("MRD", "read_cell", [unit(0.01, 0.5, 1e-4, math.nan)], TEMP_K, 3.3).sized_by == "4kT gds"


def test_a_switch_without_a_supply_or_an_overdrive_fails():
    with pytest.raises(NoiseError, match="supply"):
        choose_density("MS0", "write", [unit(0.01, 0.05, 3e-4, 1e-24)], TEMP_K)
    with pytest.raises(NoiseError, match="overdrive"):
        choose_density("MS0", "write", [unit(0.01, 0.05, 3e-4, 1e-24, vgs=0.9, vth=1.0)], TEMP_K, 3.3)


def test_a_garbled_operating_point_fails():
    with pytest.raises(NoiseError, match="finite"):
        choose_density("MIN", "write", [unit(math.nan, 0.2, 1e-7, 1e-24)], TEMP_K)
    with pytest.raises(NoiseError, match="no unit"):
        choose_density("MIN", "write", [], TEMP_K)


def densities(value=1e-24, triode=False, turn_off_ns=0.0, flicker=0.0, exponent=math.nan):
    result = {}
    for phase in phases(10):
        result[phase.name] = {name: Density(name, phase.name, value, "kit .noise", value, value, 1.0, triode,
                                            turn_off_ns, flicker, exponent) for name in phase.groups}
    return result


def test_levels_follow_the_windows():
    windows = Windows()
    windows.add("MIN", 10.0, 20.0, "write")
    windows.add("MIN", 30.0, 40.0, "preset")
    grid, sigma = levels_on_grid(windows, "MIN", densities(), 1.0, 50.0)
    expected = source_sigma(1e-24, 1.0)
    # Each window runs on through the edge of its line.
    assert sigma[10] == pytest.approx(expected) and sigma[20] == pytest.approx(expected)
    assert sigma[9] == 0.0 and sigma[21] == 0.0 and sigma[25] == 0.0
    assert sigma[30] == pytest.approx(expected) and sigma[40] == pytest.approx(expected) and sigma[41] == 0.0
    assert grid[-1] == pytest.approx(50.0)


def test_a_switch_fades_over_its_turn_off_time():
    windows = Windows()
    windows.add("MS0", 0.0, 10.0, "write")
    _, sigma = levels_on_grid(windows, "MS0", densities(triode=True, turn_off_ns=0.4), 0.1, 20.0)
    level = source_sigma(1e-24, 0.1)
    assert sigma[99] == pytest.approx(level) and sigma[100] == pytest.approx(level)
    # Half the conductance is left 0.2 ns into the edge, and the deviation goes as its square root.
    assert sigma[102] == pytest.approx(level * math.sqrt(0.5))
    assert sigma[104] == 0.0 and sigma[110] == 0.0


def test_every_memory_switch_takes_cell_zeros_density():
    windows = Windows()
    windows.add("MS7", 0.0, 5.0, "write")
    _, sigma = levels_on_grid(windows, "MS7", densities(2e-24), 1.0, 10.0)
    assert sigma[0] == pytest.approx(source_sigma(2e-24, 1.0))


def test_a_missing_density_or_an_unknown_group_fails(tmp_path):
    windows = Windows()
    windows.add("MIR", 0.0, 5.0, "write")
    with pytest.raises(NoiseError, match="no density of MIR"):
        levels_on_grid(windows, "MIR", densities(), 1.0, 10.0)
    windows = Windows()
    windows.add("nokit", 0.0, 5.0, "write")
    with pytest.raises(NoiseError, match="unknown group"):
        noise_sources([Group("MIN", "ni", "0", ("xdut.x19",))], densities(), windows, 1.0, 10.0, 1,
                      tmp_path / "noise.txt")


def test_sources_repeat_with_the_seed(tmp_path):
    groups = [Group("MIN", "ni", "0", ("xdut.x19",)), Group("load", "vdd", "nl", ("xdut.x4",))]
    windows = Windows()
    windows.add("MIN", 0.0, 8.0, "write")
    windows.add("load", 4.0, 9.0, "write")
    noise_sources(groups, densities(), windows, 1.0, 10.0, 5, tmp_path / "first.txt")
    noise_sources(groups, densities(), windows, 1.0, 10.0, 5, tmp_path / "second.txt")
    noise_sources(groups, densities(), windows, 1.0, 10.0, 6, tmp_path / "third.txt")
    first, second, third = (np.loadtxt(tmp_path / name) for name in ("first.txt", "second.txt", "third.txt"))
    assert np.array_equal(first, second) and not np.array_equal(first, third)
    assert first.shape == (11, 3)
    assert np.all(first[10:, 1] == 0.0) and np.all(first[:4, 2] == 0.0) and np.all(first[4:10, 2] != 0.0)


def test_schedules_hold_the_windows_of_every_phase():
    design, spec = load_design(DESIGN), load_spec(SPEC)
    write, windows = write_schedule(design, spec)
    names = {name for _, name, _ in windows.changes}
    assert names == {"MRST", "MIN", "MW2", "MW1", "load"} | {f"MS{cell}" for cell in range(10)}
    assert write.time_ns == pytest.approx(spec.burst["reset_ns"] + 10 * spec.burst["slot_ns"] + 100.0)
    read, windows, held = read_schedule(design, spec)
    phases_seen = {phase for _, _, phase in windows.changes if phase}
    assert phases_seen == {"preset", "read_first", "read_cell"}
    assert len(held) == 10
    assert all(first < second for first, second in held)


# STATISTICS
def bursts_of(differences, base=1.0):
    """Readings whose pairs (2j, 2j+1) differ by the given values."""
    rows = []
    for row in differences:
        readings = []
        for difference in row:
            readings += [base, base + difference]
        rows.append(readings)
    return rows


def test_rms_about_the_pair_means_with_its_degrees_of_freedom():
    rng = np.random.default_rng(3)
    offsets = np.array([1e-3, -2e-4, 0.0, 5e-4, 3e-4])
    noise = rng.standard_normal((41, 5)) * 300e-6
    statistics = pair_statistics(bursts_of(offsets + noise), 10)
    assert statistics.pairs == 205 and statistics.freedom == 200
    deviations = noise - noise.mean(axis=0)
    assert statistics.rms_v == pytest.approx(math.sqrt(np.sum(deviations**2) / 200))
    assert statistics.offsets_v == pytest.approx(list(offsets + noise.mean(axis=0)))
    assert statistics.standard_error_v == pytest.approx(statistics.rms_v / 20)


def test_the_order_of_the_bursts_does_not_matter():
    rng = np.random.default_rng(4)
    values = rng.standard_normal((41, 5)) * 1e-4
    forward = pair_statistics(bursts_of(values), 10)
    backward = pair_statistics(bursts_of(values[::-1]), 10)
    assert forward.rms_v == pytest.approx(backward.rms_v)
    assert forward.position_rms_v == pytest.approx(backward.position_rms_v)


def test_one_burst_short_of_200_degrees_of_freedom_fails():
    values = np.random.default_rng(5).standard_normal((40, 5)) * 1e-4
    with pytest.raises(NoiseError, match="195 degrees of freedom"):
        pair_statistics(bursts_of(values), 10)
    assert pair_statistics(bursts_of(np.vstack([values, values[:1] * 2])), 10).freedom == 200


def test_missing_or_garbled_readings_fail():
    values = bursts_of(np.zeros((41, 5)))
    values[3] = values[3][:-1]
    with pytest.raises(NoiseError, match="burst 3: 9 readings"):
        pair_differences(values, 10)
    values = bursts_of(np.zeros((41, 5)))
    values[7][4] = math.nan
    with pytest.raises(NoiseError, match="burst 7"):
        pair_differences(values, 10)
    with pytest.raises(NoiseError, match="no burst"):
        pair_differences([], 10)


def test_the_far_pair_takes_the_last_cell_against_cell_zero():
    rng = np.random.default_rng(8)
    noise = rng.standard_normal(61) * 400e-6
    readings = [[0.5] * 9 + [0.5 + 2e-3 + value] for value in noise]
    statistics = far_statistics(readings, 10)
    assert statistics.pairs == 61 and statistics.freedom == 60 == LEAST_FAR_PAIRS
    assert statistics.offsets_v[0] == pytest.approx(2e-3 + noise.mean())
    assert statistics.rms_v == pytest.approx(math.sqrt(np.sum((noise - noise.mean()) ** 2) / 60))
    assert statistics.standard_error_v == pytest.approx(statistics.rms_v / math.sqrt(120))
    backward = far_statistics(readings[::-1], 10)
    assert backward.rms_v == pytest.approx(statistics.rms_v)
    # A difference in any other cell leaves the far pair alone.
    moved = [row[:4] + [row[4] + 1e-3 * index] + row[5:] for index, row in enumerate(readings)]
    assert far_statistics(moved, 10).rms_v == pytest.approx(statistics.rms_v)


def test_a_far_pair_short_of_its_count_or_garbled_fails():
    readings = [[0.5] * 10 for _ in range(60)]
    with pytest.raises(NoiseError, match="59 degrees of freedom"):
        far_statistics(readings, 10)
    readings.append([0.5] * 10)
    readings[2] = readings[2][:9]
    with pytest.raises(NoiseError, match="burst 2: 9 readings"):
        far_statistics(readings, 10)
    readings[2] = [0.5] * 9 + ["high"]
    with pytest.raises(NoiseError, match="burst 2"):
        far_statistics(readings, 10)
    with pytest.raises(NoiseError, match="no pair"):
        far_statistics([[0.5]] * 61, 1)


def test_referral_through_the_zero_signal_slope():
    assert referred_e(300e-6, 15.0) == pytest.approx(20.0)
    for rms, slope in ((300e-6, 0.0), (300e-6, math.nan), (math.nan, 15.0), (-1e-6, 15.0)):
        with pytest.raises(NoiseError):
            referred_e(rms, slope)


# SECOND SIMULATION
def test_a_file_source_gives_its_density(tmp_path):
    # A current of density S into R parallel C gives S R / 4C on the node. With RC a hundred steps long the
    # interpolation loses under 0.5% of it, and 200 us hold 2,000 time constants.
    density, resistance, capacitance, step_ns = 4e-24, 1e4, 10e-12, 1.0
    stop_ns = 200e3
    group = Group("MIN", "out", "0", ())
    windows = Windows()
    windows.add("MIN", 0.0, stop_ns, "write")
    lines = noise_sources([group], {"write": {"MIN": Density("MIN", "write", density, "kit .noise", density, density,
                                                             1.0, False)}},
                          windows, step_ns, stop_ns, 7, tmp_path / "noise_sources.txt")
    circuit = "\n".join(lines + [f"r1 out 0 {resistance:g}", f"c1 out 0 {capacitance:g}"])
    run = simulate(tmp_path, "sky130A", "file source calibration", "* no models\n", circuit,
                   noise_control(step_ns, stop_ns, ["v(out)"], "transient.raw"), ("transient.raw",))
    vectors = run.vectors("transient.raw")
    time = np.real(np.asarray(vectors["time"]))
    out = np.real(np.asarray(vectors["v(out)"]))
    uniform = np.interp(np.arange(time[0], time[-1], step_ns * 1e-9), time, out)
    measured = float(np.mean(uniform[len(uniform) // 20:] ** 2))
    assert measured == pytest.approx(density * resistance / (4 * capacitance), rel=0.1)


def schematic_bench_at_tt(folder):
    """The noise bench on the schematic at tt, with its silent reference burst and each phase's densities."""
    from arupix.netlist import write_cells
    from arupix.benches.noise import phase_densities, prepare, run_burst
    from arupix.runner import kit_header, load_corners

    design, spec = load_design(DESIGN), load_spec(SPEC)
    corner = load_corners(ROOT / "signoff" / "faps_sky130.limits.toml")["tt"]
    header = kit_header(design.kit, corner)
    netlist = write_cells(design, folder / "schematic")
    bench = prepare(design, spec, netlist, header, folder / "bench", design.bias["trim_code"])
    reference = run_burst(bench, folder / "reference", "reference", None, None, 1)
    densities = phase_densities(bench, reference, folder / "densities", corner.temp_c, corner.vdd_v)
    return bench, reference, densities


def test_write_noise_against_noise_integration(tmp_path):
    # The transient's write noise of MIN and the load on the storage nodes must match .noise of the same phase.
    # Twelve bursts of ten cells leave 110 degrees of freedom, so the variance carries about 13% of standard
    # error, and the bound of 35% still catches a term counted twice.
    from arupix.benches.noise import integrated_write_noise, write_phase_variance

    bench, reference, densities = schematic_bench_at_tt(tmp_path)
    thermal = {phase: {name: replace(density, flicker=0.0) for name, density in groups.items()}
               for phase, groups in densities.items()}
    groups = ("MIN", "load")
    variance, freedom = write_phase_variance(bench, thermal, tmp_path / "transient", 12, 21, groups)
    integrated = integrated_write_noise(bench, reference.levels["write"], tmp_path / "integrated", groups)
    assert freedom == 110
    assert variance == pytest.approx(integrated, rel=0.35)


@pytest.mark.xfail(strict=True, reason="on the schematic at tt the transient's MIN flicker on cells one slot apart "
                   "read 1.41 times .noise weighted for the spacing, and on cells 900 ns apart 0.66 times over 24 "
                   "bursts; the transient's pair variance does not grow with the spacing as .noise's does")
def test_write_flicker_against_noise_integration(tmp_path):
    # MIN's flicker alone, on the differences of cells written one slot apart, against .noise of the write phase
    # weighted by 2 sin^2(pi f dt). 24 bursts of five pairs leave 115 degrees of freedom about the pair means, so
    # the variance carries about 13% of standard error, and the bound of 35% still catches a factor of 2.
    from arupix.benches.noise import integrated_write_noise, written_levels

    bench, reference, densities = schematic_bench_at_tt(tmp_path)
    flicker = {phase: {name: replace(density, value=0.0) for name, density in groups.items()}
               for phase, groups in densities.items()}
    assert flicker["write"]["MIN"].flicker > 0
    levels = written_levels(bench, flicker, tmp_path / "transient", 24, 31, ("MIN",))
    differences = levels[:, 1::2] - levels[:, 0::2]
    deviations = differences - differences.mean(axis=0)
    variance = float(np.sum(deviations ** 2)) / (deviations.size - deviations.shape[1]) / 2
    integrated = integrated_write_noise(bench, reference.levels["write"], tmp_path / "integrated", ("MIN",),
                                        points_per_decade=100, parts=("flicker",),
                                        spacing_ns=bench.spec.burst["slot_ns"])
    assert variance == pytest.approx(integrated, rel=0.35)


def test_the_prediction_ratio_and_a_garbled_prediction():
    from arupix.benches.noise import prediction_ratio
    assert prediction_ratio(27.0, 25.0) == pytest.approx(1.08)
    for enc, predicted in ((27.0, 0.0), (27.0, math.nan), (math.inf, 25.0)):
        with pytest.raises(NoiseError):
            prediction_ratio(enc, predicted)


def test_a_source_set_silences_the_other_phases():
    from arupix.benches.noise import SOURCE_SETS, silenced
    quiet = silenced(densities(2e-24), SOURCE_SETS["preset"])
    assert quiet["preset"]["MIN"].value == 2e-24
    assert quiet["write"]["MIN"].value == 0.0 and quiet["read_cell"]["MIR"].value == 0.0
    assert set(SOURCE_SETS["write"]) | set(SOURCE_SETS["preset"]) | set(SOURCE_SETS["read"]) == set(SOURCE_SETS["all"])
