import math
from dataclasses import replace

import numpy as np
import pytest

from arupix import ROOT
from arupix.benches.burst import run_schedule
from arupix.benches.burst import injection_coupling_f
from arupix.benches.settling import (CASES, CaseResult, SettlingError, measure_case, measured_pattern,
                                     settling_errors, settling_schedule, worst_case)
from arupix.benches.stimulus import injection_capacitance_ff
from arupix.constants import ELEMENTARY_CHARGE_C
from arupix.design import load_design
from arupix.netlist import write_cells
from arupix.runner import kit_header, load_corners
from arupix.spec import load_spec

DESIGN = ROOT / "designs" / "faps_sky130.sized.yaml"
SPEC = ROOT / "specs" / "faps_sky130.yaml"
LIMITS = ROOT / "signoff" / "faps_sky130.limits.toml"


def test_pattern_alternates_from_zero():
    assert measured_pattern(4) == [False, True, False, True]


def test_errors_are_shares_of_the_full_scale_step():
    errors, step = settling_errors([1.2, 1.64, 1.201], [1.2, 1.65, 1.2], [False, True, False])
    assert step == pytest.approx(0.45)
    assert errors == pytest.approx([0.0, 0.01 / 0.45 * 100, 0.001 / 0.45 * 100])
    low, _ = settling_errors([1.19, 1.65], [1.2, 1.65], [False, True])
    high, _ = settling_errors([1.21, 1.65], [1.2, 1.65], [False, True])
    assert low == pytest.approx(high)


def test_worst_cell_and_worst_case_in_both_orders():
    assert CaseResult("a", [0.1, 0.7, 0.3], 0.4).worst == (1, 0.7)
    assert CaseResult("a", [0.3, 0.7, 0.1], 0.4).worst == (1, 0.7)
    low, high = CaseResult("low", [0.1, 0.2], 0.4), CaseResult("high", [0.5, 0.1], 0.4)
    assert worst_case([low, high]).case == "high"
    assert worst_case([high, low]).case == "high"
    with pytest.raises(SettlingError):
        worst_case([])


def test_garbled_cells_fail():
    with pytest.raises(SettlingError, match="finite"):
        settling_errors([1.2, math.nan], [1.2, 1.65], [False, True])
    with pytest.raises(SettlingError):
        settling_errors([1.2], [1.2, 1.65], [False, True])
    with pytest.raises(SettlingError, match="zero and at full scale"):
        settling_errors([1.2, 1.2], [1.2, 1.2], [False, False])
    with pytest.raises(SettlingError, match="step is zero"):
        settling_errors([1.2, 1.2], [1.2, 1.2], [False, True])


def test_cases_start_from_the_opposite_level():
    burst = load_spec(SPEC).burst
    for case in CASES:
        schedule, opens, pattern = settling_schedule(10, burst, case, 1.0)
        assert len(opens) == 10 and pattern == measured_pattern(10)
        assert all(later > earlier for earlier, later in zip(opens, opens[1:]))
    over, _, _ = settling_schedule(10, burst, "over_inverse", 1.0)
    read, _, _ = settling_schedule(10, burst, "read_inverse", 1.0)
    assert len(over.edges["read"]) == 1 and len(read.edges["read"]) == 21
    # The first written cell of the inverse pattern sees full scale, so INJ starts low.
    assert over.injection[0][1] == 0.0
    zero, _, _ = settling_schedule(10, burst, "from_zero", 1.0)
    assert zero.injection[0][1] == 1.0
    with pytest.raises(SettlingError, match="unknown"):
        settling_schedule(10, burst, "nokit", 1.0)


# SECOND SIMULATION
def test_settling_error_against_a_long_slot(tmp_path):
    # With SAMPLE open after 20 ns the full-scale cells of the schematic at ss_cold are still settling. The
    # error against the DC sweep must match the error against the same cell written in a slot ten times
    # as long.
    design = load_design(DESIGN)
    spec = load_spec(SPEC)
    spec = replace(spec, burst=spec.burst | {"sample_fall_ns": spec.burst["sample_rise_ns"] + 20.0})
    header = kit_header(design.kit, load_corners(LIMITS)["ss_cold"])
    netlist = write_cells(design, tmp_path)
    step_v = 20000.0 * ELEMENTARY_CHARGE_C / (injection_capacitance_ff(design) * 1e-15)
    result = measure_case(design, spec, netlist, header, tmp_path / "case", 0, "over_inverse", step_v)
    cell, error = result.worst
    assert pattern_is_full_scale(cell)

    schedule, opens, _ = settling_schedule(design.cells, spec.burst, "over_inverse", step_v)
    long_schedule, long_opens, _ = settling_schedule(design.cells, spec.burst, "over_inverse", step_v,
                                                     {cell: 10 * spec.burst["slot_ns"]})
    storage = f"s{cell}"
    short, _ = run_schedule(design, netlist, header, tmp_path / "short", "short slot", schedule, 0,
                            ("pd", storage), (storage,))
    long, _ = run_schedule(design, netlist, header, tmp_path / "long", "long slot", long_schedule, 0,
                           ("pd", storage), (storage,))
    written = np.interp(opens[cell] * 1e-9, short["time"], short[f"v({storage})"])
    settled = np.interp(long_opens[cell] * 1e-9, long["time"], long[f"v({storage})"])
    assert error > 1.0
    assert abs(written - settled) / result.step_v * 100 == pytest.approx(error, rel=0.2)


def pattern_is_full_scale(cell):
    return measured_pattern(cell + 1)[cell]


def test_injection_coupling_against_the_plate_model(tmp_path):
    # On the schematic INJ reaches the diode through CINJ alone, so the probe must give the kit model's
    # plate capacitance, at the high corner more than at the low one.
    design = load_design(DESIGN)
    netlist = write_cells(design, tmp_path)
    corners = load_corners(LIMITS)
    typical = injection_coupling_f(design, netlist, kit_header(design.kit, corners["tt"]), tmp_path / "tt")
    high = injection_coupling_f(design, netlist, kit_header(design.kit, corners["ss_cold"]), tmp_path / "ss_cold")
    low = injection_coupling_f(design, netlist, kit_header(design.kit, corners["ff_hot"]), tmp_path / "ff_hot")
    assert typical * 1e15 == pytest.approx(injection_capacitance_ff(design), rel=0.02)
    assert low < typical < high
