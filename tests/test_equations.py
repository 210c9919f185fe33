import math
import re

import numpy as np
import pytest
from scipy import special

from arupix import equations
from arupix.equations import BOLTZMANN_J_PER_K, EquationError
from arupix.kits import kit_by_name
from arupix.runner import Corner, kit_header, simulate

KELVIN_27C = 300.15
KELVIN_85C = 358.15

# Switches as plain 1 mS resistors, MIN with no output conductance
RESISTIVE_SWITCHES = {
    "gm_input_s": 100e-6, "gmb_input_s": 20e-6, "gds_input_s": 0.0,
    "gm_input_switch_s": 0.0, "gmb_input_switch_s": 0.0, "gds_input_switch_s": 1e-3,
    "gm_load_switch_s": 0.0, "gmb_load_switch_s": 0.0, "gds_load_switch_s": 1e-3,
    "gm_load_s": 40e-6, "gmb_load_s": 10e-6, "gds_load_s": 0.0,
}


def test_gain_has_mw1_in_series_with_the_load():
    # load 50 uS in series with 1 mS gives 47.62 uS, so A = 100 / 47.62
    assert equations.amplifier_gain(**RESISTIVE_SWITCHES) == pytest.approx(2.1, rel=1e-9)
    assert equations.output_conductance(**RESISTIVE_SWITCHES) == pytest.approx(47.619e-6, rel=1e-4)
    assert equations.x_gain(**RESISTIVE_SWITCHES) == pytest.approx(1e-3 / 1.05e-3, rel=1e-9)


def test_gain_falls_with_the_body_term():
    without_body = dict(RESISTIVE_SWITCHES, gmb_load_s=0.0)
    # 40 uS in series with 1 mS is 38.46 uS, so A = 2.6
    assert equations.amplifier_gain(**without_body) == pytest.approx(2.6, rel=1e-9)
    assert equations.amplifier_gain(**without_body) > equations.amplifier_gain(**RESISTIVE_SWITCHES)


def test_internal_nodes_add_their_capacitance_through_the_switches():
    # 10 fF at the load node follows ow by 1 / 1.05, and the input node follows it fully
    added = equations.internal_capacitance_f(**RESISTIVE_SWITCHES, c_load_node_f=10e-15, c_input_node_f=5e-15)
    assert added == pytest.approx(10e-15 / 1.05**2 + 5e-15, rel=1e-6)


def test_noise_transfers_split_the_load_current():
    transfers = {role: function(**RESISTIVE_SWITCHES) for role, function in equations.noise_transfers.items()}
    assert abs(transfers["input"]) == pytest.approx(1.0)
    assert transfers["load"] == pytest.approx(1e-3 / 1.05e-3)
    assert transfers["load_switch"] == pytest.approx(50e-6 / 1.05e-3)


def test_f0_of_a_single_pole():
    # 50 uS into 90 fF with an ideal switch: 50e-6 / (2 pi 90e-15) = 88.42 MHz
    f0 = equations.f0_hz(g_out_s=50e-6, c_stray_f=15e-15, g_switch_s=1e3, c_cell_f=75e-15)
    assert f0 == pytest.approx(88.42e6, rel=1e-3)


def test_f0_falls_with_the_switch_resistance():
    ideal = equations.f0_hz(g_out_s=50e-6, c_stray_f=15e-15, g_switch_s=1e3, c_cell_f=75e-15)
    resistive = equations.f0_hz(g_out_s=50e-6, c_stray_f=15e-15, g_switch_s=1e-4, c_cell_f=75e-15)
    assert resistive < ideal


def test_charge_gain_and_sample():
    # GQ = 1.6 x 75 / 10, and 1000 e on 10 fF gives 16.02 mV at the diode, 25.6 mV after A
    assert equations.charge_gain(a=1.6, c_cell_f=75e-15, c_input_f=10e-15) == pytest.approx(12.0)
    sample = equations.v_sample_v(a=1.6, q_input_c=1000 * 1.602176634e-19, c_input_f=10e-15)
    assert sample == pytest.approx(25.63e-3, rel=1e-3)


def test_column_gain():
    # 1.602e-19 / 15 fF x 1.8 x 0.84 x 0.82 = 13.23 uV/e
    gain = equations.column_gain_v_per_e(c_input_f=15e-15, a=1.8, charge_sharing=0.84, follower_gain=0.82)
    assert gain * 1e6 == pytest.approx(13.24, rel=1e-3)
    assert equations.charge_sharing(c_cell_f=75e-15, c_stray_read_f=15e-15) == pytest.approx(75 / 90)


def test_kt_over_c():
    assert equations.kt_over_c_v2(temperature_k=300.0, capacitance_f=75e-15) == pytest.approx(5.5226e-8, rel=1e-4)


def test_cds_doubles_the_variance():
    # one sample of 100 uV rms over 16.02 uV/e is 6.242 e, and a CDS pair 1.41421 times that
    enc = equations.enc_e(v2_write_v2=1e-8, v2_preset_v2=0.0, preset_weight=0.0, charge_sharing=0.8, a=1.5,
                          c_input_f=15e-15)
    assert enc == pytest.approx(6.242 * 1.41421, rel=1e-3)


def test_enc_of_write_noise():
    # sqrt(2e-8) V over 1.5 x 1.602e-19 / 15 fF = 16.02 uV/e gives 8.827 e
    enc = equations.enc_e(v2_write_v2=1e-8, v2_preset_v2=1e-6, preset_weight=0.0, charge_sharing=0.8, a=1.5,
                          c_input_f=15e-15)
    assert enc == pytest.approx(8.827, rel=1e-3)


def test_enc_keeps_the_preset_share_when_it_is_not_removed():
    # (1 - 0.8) / 0.8 = 0.25 of the 1 mV preset noise is added to each reading, referred to CM
    enc = equations.enc_e(v2_write_v2=0.0, v2_preset_v2=1e-6, preset_weight=1.0, charge_sharing=0.8, a=1.5,
                          c_input_f=15e-15)
    assert enc == pytest.approx(math.sqrt(2) * 0.25e-3 / 16.0218e-6, rel=1e-3)


# NOISE TERMS AT 85 C
def test_input_term_is_gamma_kt_a_over_c_at_85c():
    kt = BOLTZMANN_J_PER_K * KELVIN_85C
    gm_input, a = 100e-6, 1.6
    variance = equations.amplifier_variance_v2(g_out_s=gm_input / a, c_stray_f=15e-15, g_switch_s=1e3,
                                               c_cell_f=75e-15, s_ow_a2_per_hz=4 * kt * gm_input)
    # kT A / C = 1.3806e-23 x 358.15 x 1.6 / 90 fF
    assert variance == pytest.approx(8.791e-8, rel=1e-3)


def test_load_term_scales_by_its_transconductance_at_85c():
    kt = BOLTZMANN_J_PER_K * KELVIN_85C
    gm_input, load, a = 100e-6, 60e-6, 1.6
    variance = equations.amplifier_variance_v2(g_out_s=gm_input / a, c_stray_f=15e-15, g_switch_s=1e3,
                                               c_cell_f=75e-15, s_ow_a2_per_hz=4 * kt * load)
    assert variance == pytest.approx(8.791e-8 * 0.6, rel=1e-3)


def test_switch_term_alone_is_kt_over_the_series_pair_at_85c():
    kt = BOLTZMANN_J_PER_K * KELVIN_85C
    g_switch = 1e-4
    variance = equations.switch_variance_v2(g_out_s=1e-15, c_stray_f=15e-15, g_switch_s=g_switch, c_cell_f=75e-15,
                                            s_switch_a2_per_hz=4 * kt * g_switch)
    # kT Cs / (CM (Cs + CM)) = 4.9447e-21 x 15 / (75 x 90) / 1e-15
    assert variance == pytest.approx(1.0988e-8, rel=1e-3)


def test_preset_term_is_a_plus_one_kt_over_cstray_at_85c():
    kt = BOLTZMANN_J_PER_K * KELVIN_85C
    gm_input, a = 100e-6, 1.6
    g_out = gm_input / a
    variance = equations.preset_variance_v2(g_out_s=g_out, c_stray_f=15e-15, s_ow_a2_per_hz=4 * kt * (gm_input + g_out))
    # (A + 1) kT / Cstray = 2.6 x 4.9447e-21 / 15 fF, about 0.93 mV rms
    assert variance == pytest.approx(8.571e-7, rel=1e-3)


# COLUMN AT 85 C
# Follower 40 + 8 + 1 uS, the row switch as a 200 uS resistor and a sink of 0.1 uS
COLUMN = {"gm_follower_s": 40e-6, "gmb_follower_s": 8e-6, "gds_follower_s": 1e-6,
          "gm_row_select_s": 0.0, "gmb_row_select_s": 0.0, "gds_row_select_s": 200e-6, "gds_sink_s": 0.1e-6}
HOLD = {"g_column_s": 40e-6, "c_column_f": 200e-15, "g_sampler_s": 20e-6, "c_hold_f": 1e-12}


def test_column_conductance_is_the_follower_through_the_row_switch():
    # 49 uS in series with 200 uS is 39.357 uS, and the sink adds 0.1 uS
    assert equations.column_conductance(**COLUMN) == pytest.approx(39.457e-6, rel=1e-4)


def test_column_transfers_split_between_follower_and_row_switch():
    transfers = {role: function(**COLUMN) for role, function in equations.column_transfers.items()}
    assert abs(transfers["follower"]) == pytest.approx(200 / 249, rel=1e-9)
    assert abs(transfers["row_select"]) == pytest.approx(49 / 249, rel=1e-9)
    assert abs(transfers["sink"]) == pytest.approx(1.0)


def test_reference_noise_reaches_the_sink_through_its_mirror():
    transfer = equations.reference_transfer(gm_sink_s=20e-6, gm_sink_reference_s=20e-6, gds_sink_reference_s=0.2e-6)
    assert transfer == pytest.approx(20 / 20.2, rel=1e-9)


@pytest.mark.parametrize("hold", [HOLD, HOLD | {"g_column_s": 8e-6, "g_sampler_s": 100e-6}])
def test_held_sample_of_two_resistors_is_kt_over_the_hold_capacitor_at_85c(hold):
    # Resistors at one temperature put kT / C on every capacitor: 4.9448e-21 / 1 pF
    kt = BOLTZMANN_J_PER_K * KELVIN_85C
    variance = equations.held_variance_v2(**hold, s_column_a2_per_hz=4 * kt * hold["g_column_s"],
                                          s_sampler_a2_per_hz=4 * kt * hold["g_sampler_s"])
    assert variance == pytest.approx(4.9448e-9, rel=1e-4)


def test_sampler_alone_is_kt_over_the_series_pair_at_85c():
    kt = BOLTZMANN_J_PER_K * KELVIN_85C
    variance = equations.sampler_variance_v2(**HOLD | {"g_column_s": 1e-15}, s_sampler_a2_per_hz=4 * kt * 20e-6)
    # kT Ccol / (Chold (Ccol + Chold)) = 4.9448e-21 x 0.2 / 1.2 / 1 pF
    assert variance == pytest.approx(8.2413e-10, rel=1e-3)


def test_column_noise_through_an_ideal_sampler_at_85c():
    kt = BOLTZMANN_J_PER_K * KELVIN_85C
    variance = equations.column_variance_v2(**HOLD | {"g_sampler_s": 1e3},
                                            s_column_a2_per_hz=4 * kt * 2 / 3 * HOLD["g_column_s"])
    # 2/3 kT / (Ccol + Chold) = 2/3 x 4.9448e-21 / 1.2 pF
    assert variance == pytest.approx(2.7471e-9, rel=1e-3)


def test_reading_weights_the_first_sample_by_the_preset_share():
    # 4.9448e-9 x (1 + 0.2^2)
    assert equations.reading_variance_v2(v2_first_v2=4.9448e-9, v2_second_v2=4.9448e-9,
                                         charge_sharing_design=0.8) == pytest.approx(5.1426e-9, rel=1e-4)
    assert equations.reading_variance_v2(v2_first_v2=1e-8, v2_second_v2=0.0,
                                         charge_sharing_design=0.8) == pytest.approx(4e-10)
    assert equations.reading_variance_v2(v2_first_v2=0.0, v2_second_v2=1e-8,
                                         charge_sharing_design=0.8) == pytest.approx(1e-8)


# RESET, PRESET RESIDUAL AND WHOLE ENC AT 85 C
def test_reset_term_is_a_squared_kt_over_the_diode_at_85c():
    # 1.6^2 x 4.9448e-21 / 15 fF, about 0.92 mV rms on ow
    variance = equations.reset_variance_v2(a=1.6, temperature_k=KELVIN_85C, c_diode_f=15e-15)
    assert variance == pytest.approx(8.4391e-7, rel=1e-4)


def test_preset_residual_is_the_share_difference():
    # (0.80 - 0.78) / 0.78 of the 8.571e-7 preset variance, referred to CM
    residual = equations.preset_residual_v2(v2_preset_v2=8.571e-7, charge_sharing_design=0.80, charge_sharing=0.78)
    assert residual == pytest.approx(5.6351e-10, rel=1e-4)
    below = equations.preset_residual_v2(v2_preset_v2=8.571e-7, charge_sharing_design=0.76, charge_sharing=0.78)
    assert below == pytest.approx(residual, rel=1e-9)
    assert equations.preset_residual_v2(v2_preset_v2=8.571e-7, charge_sharing_design=0.78,
                                        charge_sharing=0.78) == 0.0


# Write noise on CM, the preset of the residual test, a reading of two 1 pF samples and the reset of the reset test
WHOLE = {"v2_write_v2": 8.0e-8, "v2_reset_v2": 8.4391e-7, "reset_weight": equations.RESET_CDS_WEIGHT,
         "v2_preset_v2": 8.571e-7, "charge_sharing_design": 0.80, "v2_readout_v2": 5.1426e-9,
         "charge_sharing": 0.78, "follower_gain": 0.8, "a": 1.6, "c_input_f": 15e-15}


def test_whole_enc_at_85c():
    # On CM: 8.0e-8 + 5.635e-10 + 5.1426e-9 / (0.8 x 0.78)^2 = 9.3771e-8. sqrt(2 x 9.3771e-8) = 433.06 uV over
    # 1.6 x 1.602e-19 / 15 fF = 17.090 uV/e gives 25.340 e.
    assert equations.enc_total_e(**WHOLE) == pytest.approx(25.340, rel=1e-3)


def test_whole_enc_with_kt_over_cm_on_top_of_the_shared_write_noise_reads_high():
    # Finding R4: adding kT/CM (75 fF at 85 C) to the shared write noise counts the switch twice.
    kt_over_cm = BOLTZMANN_J_PER_K * KELVIN_85C / 75e-15
    right = equations.enc_total_e(**WHOLE)
    double = equations.enc_total_e(**WHOLE | {"v2_write_v2": WHOLE["v2_write_v2"] + kt_over_cm})
    assert (double / right) ** 2 == pytest.approx(1.70, rel=0.01)
    assert double != pytest.approx(25.340, rel=0.05)


def test_reset_enters_the_whole_enc_with_its_weight():
    assert equations.RESET_CDS_WEIGHT == 0
    assert equations.enc_total_e(**WHOLE | {"v2_reset_v2": 1.0}) == equations.enc_total_e(**WHOLE)
    # Weight 1 counts it for each cell: 9.3771e-8 + 8.4391e-7 on CM gives 80.13 e
    independent = equations.enc_total_e(**WHOLE | {"reset_weight": 1})
    assert independent == pytest.approx(80.13, rel=1e-3)


# CDS PAIR WITH FLICKER NOISE
# pytest.approx adds an absolute tolerance of 1e-12 unless it is given, which would pass any pair of variances
# here, so every comparison sets abs=0.
# MIN's network at tt on the schematic: g at ow with the diode's feedback, Cstray, the memory switch and CM
WRITE_NETWORK = {"g_out_s": 80.6e-6, "c_stray_f": 20.5e-15, "g_switch_s": 273e-6, "c_cell_f": 78.5e-15}
SPACINGS_S = (100e-9, 900e-9)


def _ci_band(spacing_s, low_hz, high_hz):
    # The integral of 2 sin^2(pi f dt) / f from low to high, ln(high / low) - Ci(w high) + Ci(w low)
    omega = 2 * math.pi * spacing_s
    return math.log(high_hz / low_hz) - special.sici(omega * high_hz)[1] + special.sici(omega * low_hz)[1]


def _single_pole_band(spacing_s, pole_hz, low_hz, high_hz):
    # The integral of 2 sin^2(pi f dt) / (f (1 + (f / fp)^2)), split as 1 / f - f / (f^2 + fp^2). The cosine part
    # of the second term is Re of 1/2 [exp(-w fp) Ei(i w (f - i fp)) + exp(w fp) Ei(i w (f + i fp))].
    omega = 2 * math.pi * spacing_s

    def second(f):
        cosine = 0.5 * (np.exp(-omega * pole_hz) * special.expi(1j * omega * (f - 1j * pole_hz))
                        + np.exp(omega * pole_hz) * special.expi(1j * omega * (f + 1j * pole_hz))).real
        return 0.5 * math.log(f * f + pole_hz * pole_hz) - cosine

    return _ci_band(spacing_s, low_hz, high_hz) - (second(high_hz) - second(low_hz))


def test_the_pair_grid_spans_1_khz_to_100_ghz_at_2000_points_a_decade():
    grid = equations.PAIR_FREQUENCY_HZ
    assert equations.PAIR_POINTS_PER_DECADE == 2000
    assert (grid[0], grid[-1]) == pytest.approx((1e3, 1e11), rel=1e-12, abs=0)
    assert np.diff(np.log10(grid)) == pytest.approx(np.full(len(grid) - 1, 1 / 2000), rel=1e-9)


@pytest.mark.parametrize("spacing_s", SPACINGS_S)
def test_twice_the_pair_grid_moves_the_flicker_term_by_under_a_millionth(spacing_s):
    density = 1e-22 * (equations.PAIR_FREQUENCY_HZ / 1e6) ** -0.89
    finer = np.logspace(3, 11, 8 * 4000 + 1)
    base = equations.pair_integral_v2(
        equations.PAIR_FREQUENCY_HZ,
        density * equations.sampling_transfer_squared(equations.PAIR_FREQUENCY_HZ, **WRITE_NETWORK), spacing_s)
    fine = equations.pair_integral_v2(
        finer, 1e-22 * (finer / 1e6) ** -0.89 * equations.sampling_transfer_squared(finer, **WRITE_NETWORK), spacing_s)
    assert base == pytest.approx(fine, rel=1e-6, abs=0)


@pytest.mark.parametrize("spacing_s", SPACINGS_S)
def test_the_numerical_white_part_is_the_closed_form(spacing_s):
    white = 4 * BOLTZMANN_J_PER_K * KELVIN_27C * 60e-6
    numerical = equations.pair_integral_v2(
        equations.PAIR_FREQUENCY_HZ,
        white * equations.sampling_transfer_squared(equations.PAIR_FREQUENCY_HZ, **WRITE_NETWORK), spacing_s)
    assert numerical == pytest.approx(equations.amplifier_variance_v2(**WRITE_NETWORK, s_ow_a2_per_hz=white),
                                      rel=0.01, abs=0)


@pytest.mark.parametrize("spacing_s", SPACINGS_S)
def test_a_pure_one_over_f_density_over_the_band(spacing_s):
    grid = equations.PAIR_FREQUENCY_HZ
    integral = equations.pair_integral_v2(grid, 1e-16 / grid, spacing_s)
    assert integral == pytest.approx(1e-16 * _ci_band(spacing_s, grid[0], grid[-1]), rel=1e-6, abs=0)


@pytest.mark.parametrize("spacing_s", SPACINGS_S)
def test_flicker_through_a_single_pole(spacing_s):
    # An ideal switch leaves one pole, g / (2 pi (Cs + CM)) = 30.3 MHz, and exponent 1 gives K / f with
    # K = 1e-22 A2/Hz x 1 MHz over g squared.
    network = {"g_out_s": 20e-6, "c_stray_f": 30e-15, "g_switch_s": 1e6, "c_cell_f": 75e-15}
    pole = 20e-6 / (2 * math.pi * 105e-15)
    variance = equations.flicker_pair_variance_v2(**network, s_flicker_a2_per_hz=1e-22, flicker_exponent=1.0,
                                                  spacing_s=spacing_s)
    expected = 1e-22 * 1e6 / 20e-6**2 * _single_pole_band(spacing_s, pole, 1e3, 1e11)
    assert variance == pytest.approx(expected, rel=1e-6, abs=0)


def test_a_flat_flicker_density_is_a_white_one():
    flat = equations.flicker_pair_variance_v2(**WRITE_NETWORK, s_flicker_a2_per_hz=1e-24, flicker_exponent=0.0,
                                              spacing_s=100e-9)
    assert flat == pytest.approx(equations.amplifier_variance_v2(**WRITE_NETWORK, s_ow_a2_per_hz=1e-24), rel=0.01, abs=0)


def test_flicker_grows_with_the_spacing_up_to_the_far_pair():
    # The far pair, nine slots apart, is the worst reading in use.
    variances = [equations.flicker_pair_variance_v2(**WRITE_NETWORK, s_flicker_a2_per_hz=1.5e-22,
                                                    flicker_exponent=0.89, spacing_s=slots * 100e-9)
                 for slots in range(1, 10)]
    assert all(later > earlier for earlier, later in zip(variances, variances[1:]))
    assert variances[-1] / variances[0] == pytest.approx(1.3, rel=0.1, abs=0)


@pytest.mark.parametrize("name, value, message", [
    ("s_flicker_a2_per_hz", -1e-30, "s_flicker_a2_per_hz is -1e-30, which is negative"),
    ("s_flicker_a2_per_hz", math.nan, "s_flicker_a2_per_hz is nan, not a finite number"),
    ("flicker_exponent", -1e-9, "flicker_exponent is -1e-09, which is negative"),
    ("flicker_exponent", math.inf, "flicker_exponent is inf, not a finite number"),
    ("spacing_s", 0.0, "spacing_s is 0.0, where it must be positive"),
    ("spacing_s", -100e-9, "spacing_s is -1e-07, where it must be positive"),
    ("spacing_s", math.nan, "spacing_s is nan, not a finite number")])
def test_a_garbled_pair_input_fails_by_name(name, value, message):
    values = WRITE_NETWORK | {"s_flicker_a2_per_hz": 1.5e-22, "flicker_exponent": 0.89, "spacing_s": 100e-9}
    with pytest.raises(EquationError, match=re.escape(message)):
        equations.flicker_pair_variance_v2(**values | {name: value})


def test_a_missing_pair_input_fails_by_name():
    with pytest.raises(EquationError, match="missing input spacing_s"):
        equations.flicker_pair_variance_v2(**WRITE_NETWORK, s_flicker_a2_per_hz=1.5e-22, flicker_exponent=0.89)
    with pytest.raises(EquationError, match="missing input flicker_exponent"):
        equations.flicker_pair_variance_v2(**WRITE_NETWORK, s_flicker_a2_per_hz=1.5e-22, spacing_s=100e-9)
    with pytest.raises(EquationError, match="unknown input s_ow_a2_per_hz"):
        equations.flicker_pair_variance_v2(**WRITE_NETWORK, s_ow_a2_per_hz=3e-24, s_flicker_a2_per_hz=1.5e-22,
                                           flicker_exponent=0.89, spacing_s=100e-9)


def test_inputs_at_their_limits_pass():
    zero = equations.flicker_pair_variance_v2(**WRITE_NETWORK, s_flicker_a2_per_hz=0.0, flicker_exponent=0.0,
                                              spacing_s=1e-15)
    assert zero == 0.0


def test_a_garbled_density_array_fails():
    grid = np.array([1e3, 1e4, 1e5])
    with pytest.raises(EquationError, match="negative at 1 points"):
        equations.pair_integral_v2(grid, np.array([1.0, -1e-30, 1.0]), 100e-9)
    with pytest.raises(EquationError, match="not finite at 1 points"):
        equations.pair_integral_v2(grid, np.array([1.0, math.nan, 1.0]), 100e-9)
    with pytest.raises(EquationError, match="rising"):
        equations.pair_integral_v2(grid[::-1], np.ones(3), 100e-9)
    with pytest.raises(EquationError, match="two or more"):
        equations.pair_integral_v2(grid[:1], np.ones(1), 100e-9)
    with pytest.raises(EquationError, match="spacing_s"):
        equations.pair_integral_v2(grid, np.ones(3), math.nan)


# BAD INPUT
def test_nan_input_fails():
    with pytest.raises(EquationError, match="g_switch_s"):
        equations.switch_variance_v2(g_out_s=8e-6, c_stray_f=15e-15, g_switch_s=math.nan, c_cell_f=75e-15,
                                     s_switch_a2_per_hz=1e-24)


def test_missing_and_unknown_inputs_fail():
    with pytest.raises(EquationError, match="missing input c_input_f"):
        equations.charge_gain(a=1.6, c_cell_f=75e-15)
    with pytest.raises(EquationError, match="unknown input c_memory_f"):
        equations.charge_gain(a=1.6, c_cell_f=75e-15, c_input_f=1e-14, c_memory_f=1e-14)


def test_a_result_that_is_not_finite_fails():
    with pytest.raises(EquationError, match="result"):
        equations.preset_variance_v2(g_out_s=0.0, c_stray_f=15e-15, s_ow_a2_per_hz=1e-24)


def test_nan_in_a_readout_input_fails():
    with pytest.raises(EquationError, match="s_column_a2_per_hz"):
        equations.held_variance_v2(**HOLD, s_column_a2_per_hz=math.nan, s_sampler_a2_per_hz=1e-24)
    with pytest.raises(EquationError, match="charge_sharing_design"):
        equations.enc_total_e(**WHOLE | {"charge_sharing_design": math.inf})
    with pytest.raises(EquationError, match="missing input reset_weight"):
        equations.enc_total_e(**{key: value for key, value in WHOLE.items() if key != "reset_weight"})


# TWO-POLE NETWORK AGAINST NGSPICE
LINEAR_NETWORK = """* 8 uS noiseless amplifier output, 10 kOhm switch, Cstray and CM
vin in 0 0 ac 1
gamplifier 0 ow in 0 1u
{amplifier}
rswitch ow cm 10k {switch_noise}
cstray ow 0 15f
cmemory cm 0 75f
"""


def _noise_variance(tmp_path, amplifier, switch_noise):
    corner = Corner(name="tt", process="tt", vdd_v=3.3, temp_c=27.0)
    circuit = LINEAR_NETWORK.format(amplifier=amplifier, switch_noise=switch_noise)
    control = "noise v(cm) vin dec 50 1 1e13\nsetplot noise2\nwrite total.raw onoise_total"
    run = simulate(tmp_path, "sky130A", "two-pole sampling network", kit_header(kit_by_name("sky130A"), corner),
                   circuit, control, ["total.raw"])
    return float(run.vectors("total.raw")["v(onoise_total)"][0]) ** 2


def test_switch_noise_matches_ngspice_on_the_linear_network(tmp_path):
    simulated = _noise_variance(tmp_path, "gout ow 0 ow 0 8u", "")
    kt = BOLTZMANN_J_PER_K * KELVIN_27C
    predicted = equations.switch_variance_v2(g_out_s=8e-6, c_stray_f=15e-15, g_switch_s=1e-4, c_cell_f=75e-15,
                                             s_switch_a2_per_hz=4 * kt * 1e-4)
    assert predicted == pytest.approx(simulated, rel=0.05)
    # far under kT/CM, which the plain sum would add
    assert math.sqrt(predicted) == pytest.approx(110e-6, rel=0.05)


def test_amplifier_noise_matches_ngspice_on_the_linear_network(tmp_path):
    simulated = _noise_variance(tmp_path, "rout ow 0 125k", "noisy=0")
    kt = BOLTZMANN_J_PER_K * KELVIN_27C
    predicted = equations.amplifier_variance_v2(g_out_s=8e-6, c_stray_f=15e-15, g_switch_s=1e-4, c_cell_f=75e-15,
                                                s_ow_a2_per_hz=4 * kt * 8e-6)
    assert predicted == pytest.approx(simulated, rel=0.05)


# COLUMN SAMPLING NETWORK AGAINST NGSPICE
COLUMN_NETWORK = """* col with 40 uS and 200 fF, a 50 kOhm sampler and a 1 pF hold capacitor
vin in 0 0 ac 1
gdrive 0 col in 0 1u
rcolumn col 0 25k {column_noise}
ccolumn col 0 200f
rsampler col hold 50k {sampler_noise}
chold hold 0 1p
"""


def _held_variance(tmp_path, column_noise, sampler_noise):
    corner = Corner(name="tt", process="tt", vdd_v=3.3, temp_c=27.0)
    circuit = COLUMN_NETWORK.format(column_noise=column_noise, sampler_noise=sampler_noise)
    control = "noise v(hold) vin dec 50 1 1e12\nsetplot noise2\nwrite total.raw onoise_total"
    run = simulate(tmp_path, "sky130A", "column sampling network", kit_header(kit_by_name("sky130A"), corner),
                   circuit, control, ["total.raw"])
    return float(run.vectors("total.raw")["v(onoise_total)"][0]) ** 2


def test_column_noise_matches_ngspice_on_the_linear_network(tmp_path):
    simulated = _held_variance(tmp_path, "", "noisy=0")
    kt = BOLTZMANN_J_PER_K * KELVIN_27C
    predicted = equations.column_variance_v2(**HOLD, s_column_a2_per_hz=4 * kt * 40e-6)
    assert predicted == pytest.approx(simulated, rel=0.05)


def test_sampler_noise_matches_ngspice_on_the_linear_network(tmp_path):
    simulated = _held_variance(tmp_path, "noisy=0", "")
    kt = BOLTZMANN_J_PER_K * KELVIN_27C
    predicted = equations.sampler_variance_v2(**HOLD, s_sampler_a2_per_hz=4 * kt * 20e-6)
    assert predicted == pytest.approx(simulated, rel=0.05)


def test_held_sample_matches_ngspice_on_the_linear_network(tmp_path):
    simulated = _held_variance(tmp_path, "", "")
    kt = BOLTZMANN_J_PER_K * KELVIN_27C
    predicted = equations.held_variance_v2(**HOLD, s_column_a2_per_hz=4 * kt * 40e-6,
                                           s_sampler_a2_per_hz=4 * kt * 20e-6)
    assert predicted == pytest.approx(simulated, rel=0.05)
