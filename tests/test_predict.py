import copy
import math

import numpy as np
import pytest
import yaml

from arupix import ROOT, equations
from arupix.design import parse_design
from arupix.devices import Geometry, device_tables
from arupix.predict import (PredictError, error_pct, integrate_density, minus_3db_frequency, read_extracted,
                            worst_error, write_amplifier)
from arupix.runner import kit_header, load_corners, simulate

LIMITS = ROOT / "signoff" / "faps_sky130.limits.toml"
CASES = ROOT / "tests" / "cases"
# The R3 widths below are set against this case's load, so the test does not follow the committed design.
R3_DESIGN = CASES / "design_before_solver.sized.yaml"
CACHE = ROOT / "build" / "devices"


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
    return parse_design(data, source=f"MW1 {units} x {w_um}")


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
