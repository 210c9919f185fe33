import copy
import math

import numpy as np
import pytest
import yaml

from arupix import ROOT, equations
from arupix.benches.noise import SAMPLER_L_UM, SAMPLER_W_UM
from arupix.benches.predict import (COMPARED, TRIODE_ROLES, PredictError, Unit, at_reset_level, bench_column,
                                    bench_density, error_pct, integrate_density, integrate_pair_density,
                                    minus_3db_frequency, pair_spacings, read_extracted, run_bench, whole_noise,
                                    worst_error, write_amplifier)
from arupix.design import load_design, parse_design
from arupix.devices import Geometry, cache_folder, device_tables
from arupix.equations import BOLTZMANN_J_PER_K, EquationError
from arupix.runner import kit_header, load_corners, simulate
from arupix.spec import load_spec

LIMITS = ROOT / "signoff" / "faps_sky130.limits.toml"
SPEC = ROOT / "specs" / "faps_sky130.yaml"
DESIGN = ROOT / "designs" / "faps_sky130.sized.yaml"
CASES = ROOT / "tests" / "cases"
# The R3 widths below are set against this case's load, so the test does not follow the committed design.
R3_DESIGN = CASES / "design_before_solver.sized.yaml"
CACHE = cache_folder()


# COMPARISON
def test_error_is_a_magnitude_in_percent():
    assert error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert error_pct(90.0, 100.0) == pytest.approx(10.0)


def test_error_of_a_nan_or_a_zero_fails():
    with pytest.raises(PredictError):
        error_pct(math.nan, 1.0)
    with pytest.raises(PredictError):
        error_pct(1.0, 0.0)


def test_worst_error_in_both_orders():
    assert worst_error({"a": 3.0, "f0_hz": 7.0}) == ("f0_hz", 7.0)
    assert worst_error({"f0_hz": 7.0, "a": 3.0}) == ("f0_hz", 7.0)
    assert worst_error({"a": 7.0, "f0_hz": 3.0}) == ("a", 7.0)
    with pytest.raises(PredictError):
        worst_error({})


# MEASURES ON SIMULATED VECTORS
def test_minus_3db_frequency_of_a_single_pole():
    frequency = np.logspace(5, 10, 201)
    transfer = 2.0 / (1 + 1j * frequency / 75e6)
    assert minus_3db_frequency(frequency, transfer) == pytest.approx(75e6, rel=0.005)


def test_minus_3db_frequency_needs_a_fall():
    frequency = np.logspace(5, 7, 21)
    with pytest.raises(PredictError, match="stays above"):
        minus_3db_frequency(frequency, 2.0 / (1 + 1j * frequency / 75e6))
    with pytest.raises(PredictError):
        minus_3db_frequency(frequency, np.full(21, np.nan))


def test_integrated_density_of_a_single_pole():
    # 1e-8 V/sqrt(Hz) through a 1 MHz pole integrates to 1e-16 x pi / 2 x 1e6
    frequency = np.logspace(0, 12, 1201)
    density = 1e-8 / np.sqrt(1 + (frequency / 1e6) ** 2)
    assert integrate_density(frequency, density) == pytest.approx(1e-16 * math.pi / 2 * 1e6, rel=0.01)


def test_integrated_density_fails_on_nan_or_unsorted_points():
    with pytest.raises(PredictError):
        integrate_density([1.0, 2.0], [1e-8, math.nan])
    with pytest.raises(PredictError):
        integrate_density([2.0, 1.0], [1e-8, 1e-8])


# The .noise points of the bench, 20 a decade from 1 kHz to 100 GHz
NOISE_FREQUENCY_HZ = np.logspace(3, 11, 161)


@pytest.mark.parametrize("spacing_s", [100e-9, 900e-9])
def test_pair_density_of_a_pure_one_over_f_between_the_noise_points(spacing_s):
    # 1e-8 V/sqrt(Hz) at 1 Hz falling as f^-1/2 is a power law, which the interpolation between .noise points
    # keeps, so the integral is 1e-16 (ln(f2 / f1) - Ci(w f2) + Ci(w f1)).
    from scipy import special
    omega = 2 * math.pi * spacing_s
    expected = 1e-16 * (math.log(1e8) - special.sici(omega * 1e11)[1] + special.sici(omega * 1e3)[1])
    integral = integrate_pair_density(NOISE_FREQUENCY_HZ, 1e-8 / np.sqrt(NOISE_FREQUENCY_HZ), spacing_s)
    assert integral == pytest.approx(expected, rel=1e-5, abs=0)


def test_pair_density_of_a_white_single_pole_is_the_unweighted_integral():
    # The weight averages 1 above 1 / dt = 10 MHz, three decades under the 10 GHz pole, so the band up to
    # 100 GHz gives 1e-16 x 10 GHz x atan(10).
    density = 1e-8 / np.sqrt(1 + (NOISE_FREQUENCY_HZ / 1e10) ** 2)
    assert integrate_pair_density(NOISE_FREQUENCY_HZ, density, 100e-9) == pytest.approx(
        1e-16 * 1e10 * math.atan(10.0), rel=1e-3, abs=0)


def test_pair_density_of_a_garbled_plot_fails():
    density = np.full(len(NOISE_FREQUENCY_HZ), 1e-8)
    with pytest.raises(PredictError, match="not finite"):
        integrate_pair_density(NOISE_FREQUENCY_HZ, np.where(NOISE_FREQUENCY_HZ > 1e6, math.nan, density), 100e-9)
    with pytest.raises(PredictError, match="zero at 1 points"):
        integrate_pair_density(NOISE_FREQUENCY_HZ, np.where(NOISE_FREQUENCY_HZ == 1e3, 0.0, density), 100e-9)
    with pytest.raises(PredictError, match="rising"):
        integrate_pair_density(NOISE_FREQUENCY_HZ[::-1], density, 100e-9)
    with pytest.raises(PredictError, match="spacing_s"):
        integrate_pair_density(NOISE_FREQUENCY_HZ, density, -100e-9)
    with pytest.raises(PredictError, match="too few"):
        integrate_pair_density(NOISE_FREQUENCY_HZ[:1], density[:1], 100e-9)


def test_a_units_count_scales_its_densities_but_not_the_flicker_exponent():
    class Table:
        def bias(self, vgs, vds, vsb):
            return {"gm": 1e-5, "noise": 1e-24, "flicker": 1e-22, "flicker_exponent": 0.89}

    values = Unit(Table(), 2).small_signal(1.0, 1.0, 0.0)
    assert values == {"gm": 2e-5, "noise": 2e-24, "flicker": 2e-22, "flicker_exponent": 0.89}


# WHOLE ENC
def test_switches_take_4kt_gds_and_the_others_the_kits_density():
    assert set(TRIODE_ROLES) == {"input_switch", "load_switch", "memory_switch", "row_select", "sampler"}
    values = {"gds": 1e-4, "noise": 1e-24}
    # 4 x 1.3806e-23 x 358.15 K x 100 uS
    assert bench_density("sampler", values, 358.15) == pytest.approx(1.9779e-24, rel=1e-4)
    assert bench_density("memory_switch", values, 358.15) == pytest.approx(1.9779e-24, rel=1e-4)
    assert bench_density("follower", values, 358.15) == 1e-24
    assert bench_density("sink_reference", values, 358.15) == 1e-24


def test_a_saturated_device_without_a_kit_density_fails():
    # The tables give NaN where the kit reads a negative density.
    density = bench_density("sink", {"gds": 1e-6, "noise": math.nan}, 300.0)
    with pytest.raises(EquationError, match="s_column_a2_per_hz"):
        equations.held_variance_v2(g_column_s=20e-6, c_column_f=200e-15, g_sampler_s=40e-6, c_hold_f=1e-12,
                                   s_column_a2_per_hz=density, s_sampler_a2_per_hz=4 * BOLTZMANN_J_PER_K * 300 * 4e-5)


# Terms of a corner as predict gives them, the hand case of tests/test_equations.py, with 1e-8 V2 more of MIN's
# flicker noise in the far pair
FIGURES = {"total_write_noise_v2": 8.0e-8, "total_write_far_noise_v2": 9.0e-8, "total_preset_noise_v2": 8.571e-7,
           "reset_noise_v2": 8.4391e-7, "held_noise_v2": 4.9448e-9, "charge_sharing": 0.78, "follower_gain": 0.8,
           "a": 1.6, "c_input_f": 15e-15}


def test_whole_noise_reads_both_samples_and_the_design_share():
    terms = whole_noise(FIGURES, 0.80)
    assert terms["readout_noise_v2"] == pytest.approx(5.1426e-9, rel=1e-4, abs=0)
    assert terms["preset_residual_noise_v2"] == pytest.approx(5.6351e-10, rel=1e-4, abs=0)
    assert terms["enc_total_e"] == pytest.approx(25.340, rel=1e-3)
    # On CM 9.0e-8 + 5.635e-10 + 5.1426e-9 / (0.8 x 0.78)^2 = 1.03771e-7, and sqrt(2 x 1.03771e-7) over
    # 17.090 uV/e gives 26.657 e.
    assert terms["enc_far_total_e"] == pytest.approx(26.657, rel=1e-3)


def test_whole_noise_keeps_each_pair_to_its_own_write_term():
    swapped = whole_noise(FIGURES | {"total_write_noise_v2": 9.0e-8, "total_write_far_noise_v2": 8.0e-8}, 0.80)
    assert swapped["enc_total_e"] == pytest.approx(26.657, rel=1e-3)
    assert swapped["enc_far_total_e"] == pytest.approx(25.340, rel=1e-3)


def test_whole_noise_without_a_term_fails():
    for name in ("total_preset_noise_v2", "total_write_far_noise_v2"):
        with pytest.raises(KeyError):
            whole_noise({key: value for key, value in FIGURES.items() if key != name}, 0.80)
    with pytest.raises(EquationError, match="charge_sharing_design"):
        whole_noise(FIGURES, math.nan)
    with pytest.raises(EquationError, match="v2_write_v2"):
        whole_noise(FIGURES | {"total_write_far_noise_v2": math.nan}, 0.80)


def test_bench_column_from_the_spec():
    column = bench_column(load_spec(SPEC))
    assert column.hold_f == pytest.approx(1e-12)
    assert column.load_f == pytest.approx(200e-15)
    assert (column.sampler.w_um, column.sampler.l_um) == (SAMPLER_W_UM, SAMPLER_L_UM)
    assert column.slot_s == pytest.approx(100e-9)


def test_pairs_are_one_slot_and_cells_less_one_slots_apart():
    spec, design = load_spec(SPEC), load_design(DESIGN)
    assert design.cells == 10
    assert pair_spacings(design, bench_column(spec)) == pytest.approx({"adjacent": 100e-9, "far": 900e-9})


def test_both_min_terms_are_compared():
    assert {"input_noise_v2", "input_far_noise_v2", "load_noise_v2", "memory_noise_v2"} <= set(COMPARED)


def test_spec_of_another_kit_fails(tmp_path):
    data = yaml.safe_load(SPEC.read_text())
    data["kit"] = "ihp-sg13g2"
    spec_path = tmp_path / "other.yaml"
    spec_path.write_text(yaml.safe_dump(data))
    with pytest.raises(PredictError, match="other.yaml: field 'kit'"):
        run_bench(load_design(DESIGN), load_spec(spec_path), tmp_path / "none.spice", tmp_path / "none_header.spice",
                  tmp_path / "run", "tt", 3.3, 27.0, CACHE)


# EXTRACTED NETLIST
def test_garbled_netlist_lines_fail(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt faps_pixel VDD GND\nC1 VDD GND one\n.ends\n")
    with pytest.raises(PredictError, match="unparsed capacitor"):
        read_extracted(netlist, "faps_pixel")
    netlist.write_text(".subckt faps_pixel VDD GND\nR1 VDD GND 1k\n.ends\n")
    with pytest.raises(PredictError, match="unexpected element R1"):
        read_extracted(netlist, "faps_pixel")
    netlist.write_text(".subckt other VDD GND\n.ends\n")
    with pytest.raises(PredictError, match="no .subckt faps_pixel"):
        read_extracted(netlist, "faps_pixel")


def test_netlist_reads_devices_and_couplings():
    extracted = read_extracted(CASES / "couplings_pixel.spice", "couplings_case")
    assert [(element.name, element.nets) for element in extracted.elements] == [("x0", ("ow", "sample0", "s0", "gnd"))]
    assert extracted.elements[0].parameters["w"] == 1.5
    # C5 and C6 both join pd and RST
    assert extracted.coupling("pd")["rst"] == pytest.approx(0.5e-15)
    assert extracted.coupling("s0")["ow"] == pytest.approx(0.2e-15)


# R3: MW1 IN SERIES WITH THE LOAD
def _design_with_load_switch(units, w_um):
    data = yaml.safe_load(R3_DESIGN.read_text())
    data = copy.deepcopy(data)
    data["transistors"]["MW1"]["units"] = units
    data["transistors"]["MW1"]["w_um"] = w_um
    # The probe of the review held the diode at 1.0 V.
    return at_reset_level(parse_design(data, source=f"MW1 {units} x {w_um}"), 1.0)


AMPLIFIER_GROUPS = ("MIN", "MW2", "MW1", "MBI", "MBT0", "MBT1")


def _amplifier_circuit(design):
    code = design.bias["trim_code"]
    levels = {"VDD": "{vdd}", "WRITE_LOAD": "{vdd}", "WRITE_INPUT": "{vdd}",
              "TRIM0": "{vdd}" if code & 1 else "0", "TRIM1": "{vdd}" if code & 2 else "0"}
    lines = [f"v{name.lower()} {name.lower()} 0 {level}" for name, level in levels.items()]
    lines.append(f"vin pd 0 {design.bias['vrst_v']} ac 1")
    for index, device in enumerate(d for d in design.transistors if d.group in AMPLIFIER_GROUPS):
        nets = " ".join("0" if net == "GND" else net.lower() for net in (device.drain, device.gate, device.source))
        lines.append(f"x{index} {nets} 0 {design.kit.nmos} w={device.w_um:g} l={device.l_um:g}")
    return "\n".join(lines)


@pytest.mark.parametrize("units, w_um", [(1, 0.78), (2, 1.6)], ids=["mw1_once_the_load", "mw1_four_times_the_load"])
def test_predicted_gain_against_ac_at_ss_cold(tmp_path, units, w_um):
    design = _design_with_load_switch(units, w_um)
    groups = design.raw["transistors"]
    load_ratio = (groups["MBI"]["units"] + 3) * groups["MBI"]["w_um"] / groups["MBI"]["l_um"]
    switch_ratio = units * w_um / groups["MW1"]["l_um"]
    assert switch_ratio / load_ratio == pytest.approx(1.0 if units == 1 else 4.1, rel=0.04)

    corner = load_corners(LIMITS)["ss_cold"]
    header = kit_header(design.kit, corner)
    geometries = {Geometry(groups[group]["w_um"], groups[group]["l_um"]) for group in AMPLIFIER_GROUPS}
    tables = device_tables(design.kit.name, corner.name, corner.temp_c, header, geometries, cache=CACHE)
    _, devices, amplifier = write_amplifier(tables, design, corner.vdd_v)
    predicted = equations.amplifier_gain(**amplifier)

    run = simulate(tmp_path, design.kit.name, "write amplifier gain", header, _amplifier_circuit(design),
                   "save all\nop\nac lin 1 1e5 1e5\nwrite ac.raw v(ow) v(pd)", ["ac.raw"])
    vectors = run.vectors("ac.raw")
    simulated = abs(complex(vectors["v(ow)"][0]) / complex(vectors["v(pd)"][0]))
    assert predicted == pytest.approx(simulated, rel=0.03)

    # The load alone, without MW1's series conductance, is what the review found wrong.
    load = devices["load"]
    load_only = devices["input"]["gm"] / (load["gm"] + load["gmb"] + load["gds"])
    if units == 1:
        assert abs(load_only / simulated - 1) > 0.10


def test_the_parts_of_the_enc_add_in_quadrature():
    from arupix.benches.predict import enc_parts
    from arupix import equations
    figures = {"total_write_noise_v2": 1e-7, "total_preset_noise_v2": 2e-7, "readout_noise_v2": 8e-9,
               "reset_noise_v2": 1e-6, "charge_sharing": 0.79, "follower_gain": 0.8, "a": 2.0, "c_input_f": 15e-15}
    parts = enc_parts(figures, 0.80)
    whole = equations.enc_total_e(v2_write_v2=1e-7, v2_reset_v2=1e-6, reset_weight=equations.RESET_CDS_WEIGHT,
                                  v2_preset_v2=2e-7, charge_sharing_design=0.80, v2_readout_v2=8e-9,
                                  charge_sharing=0.79, follower_gain=0.8, a=2.0, c_input_f=15e-15)
    assert sum(value**2 for value in parts.values()) == pytest.approx(whole**2)
    assert parts["write"] > parts["readout"] > parts["preset"] > 0


# VRST REPLICA
def test_replica_level_against_the_schematic_bias_cell(tmp_path):
    # The level at which the replica carries the reference current, from the tables with the mirror taken as
    # exact, must agree with an .op of the rendered vrst_bias cell and its PMOS mirror at tt.
    from arupix.netlist import write_cells
    from arupix.benches.predict import replica_level
    from arupix.solvers.sizing import grid_tables
    design, spec = load_design(DESIGN), load_spec(SPEC)
    corner = load_corners(LIMITS)["tt"]
    header = kit_header(design.kit, corner)
    tables = grid_tables(spec, corner, header, CACHE)
    predicted = replica_level(tables, design, corner.vdd_v)

    netlist = write_cells(design, tmp_path / "cells")
    current = design.bias["reference_current_ua"] * 1e-6
    circuit = "\n".join([f".include {netlist.resolve()}", "vvdd vdd 0 {vdd}",
                         "xreference vdd 0 iref vrst vrst_bias", f"ireference iref 0 {current:g}"])
    run = simulate(tmp_path / "op", design.kit.name, "replica level at tt", header, circuit,
                   "op\nwrite op.raw v(vrst)", ["op.raw"])
    simulated = float(np.real(run.vectors("op.raw")["v(vrst)"][0]))
    assert predicted == pytest.approx(simulated, abs=0.01)
    assert predicted == pytest.approx(design.raw["predicted"]["corners"]["tt"]["vrst_v"], abs=0.002)


# MIN'S FLICKER NOISE AGAINST .NOISE
def test_flicker_bearing_input_terms_against_noise_on_the_schematic_at_tt(tmp_path):
    # Both MIN terms, thermal and flicker through the pair weight, must agree with the bench's own .noise run
    # within 5%, and flicker must be more than half of each, so that leaving it out would fail.
    design, spec = load_design(DESIGN), load_spec(SPEC)
    corner = load_corners(LIMITS)["tt"]
    header = tmp_path / "header.spice"
    header.write_text(kit_header(design.kit, corner))
    from arupix.netlist import write_cells
    netlist = write_cells(design, tmp_path / "cells")
    predicted, simulated, errors, _, worst = run_bench(design, spec, netlist, header, tmp_path / "run", "tt",
                                                       corner.vdd_v, corner.temp_c, CACHE)
    for term, flicker in (("input_noise_v2", "input_flicker_noise_v2"),
                          ("input_far_noise_v2", "input_far_flicker_noise_v2")):
        assert predicted[term] == pytest.approx(simulated[term], rel=0.05, abs=0), term
        assert predicted[flicker] > 0.5 * predicted[term]
    assert simulated["input_far_noise_v2"] > 1.1 * simulated["input_noise_v2"]
    assert worst >= errors["input_far_noise_v2"]
    # The kit's density at MIN's write bias: 1.5e-22 A2/Hz at 1 MHz for both units, falling as f^-0.89
    assert predicted["input_flicker_a2_per_hz"] == pytest.approx(1.5e-22, rel=0.05, abs=0)
    assert predicted["input_flicker_exponent"] == pytest.approx(0.89, abs=1e-3)
