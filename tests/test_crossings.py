import dataclasses
from pathlib import Path

import numpy as np
import pytest

from arupix import ROOT
from arupix.benches.gain import GainError, Sweep, linear_range, lowest_level, sweep_charges, sweep_step
from arupix.crossings import (Crossing, CrossingError, Study, cost_line, crossings_of, locked_name, misses,
                              project_setting, read_figures, render_table, row_limits, write_header)
from arupix.design import load_design
from arupix.errors import FieldError
from arupix.kits import kit_by_name
from arupix.runner import SimulationError, load_corners, nominal_header
from arupix.solvers.trim import trim_digest

LIMITS = ROOT / "signoff" / "faps_sky130.limits.toml"
DESIGN = ROOT / "designs" / "faps_sky130.sized.yaml"
SAMPLE_HEADER = """* tt sample 2
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include models.spice
.option seed=2 
.temp 27
"""
NOMINAL_HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include models.spice
.option seed=1 
.temp 27
"""


# FIGURES OF A BENCH LOG
def test_figures_are_read_from_name_value_lines():
    figures = read_figures("trim_code = 1\npoint 0 e 0.1 mV\ntotal_uv_per_e = 15.2\n", "log")
    assert figures == {"trim_code": 1.0, "total_uv_per_e": 15.2}


def test_a_figure_printed_twice_or_not_a_number_fails():
    with pytest.raises(CrossingError, match="printed twice"):
        read_figures("error_pct = 0.1\nerror_pct = 0.2\n", "log")
    with pytest.raises(CrossingError, match="not a number"):
        read_figures("error_pct = high\n", "log")


# ROWS THAT A CROSSING MISSES
LIMITS_BY_ROW = {"trim_window": ("gain", "trim_error_pct", None, 6), "linear_range": ("gain", "linear_range_e", 20000,
                                                                                      None)}


def test_a_figure_just_past_each_limit_is_a_miss():
    inside = {"gain": {"trim_error_pct": 6.0, "linear_range_e": 20000.0, "follower_margin_mv": 0.0}}
    assert misses(inside, LIMITS_BY_ROW) == []
    past = {"gain": {"trim_error_pct": 6.001, "linear_range_e": 19999.0, "follower_margin_mv": -0.01}}
    assert misses(past, LIMITS_BY_ROW) == ["trim_window", "linear_range", "follower_margin"]


def test_a_missing_figure_or_failed_bench_is_a_miss():
    assert misses({"gain": {"trim_error_pct": 1.0, "follower_margin_mv": 5.0}}, LIMITS_BY_ROW) == \
        ["linear_range (no figure)"]
    assert misses({"gain": "exit status 1"}, LIMITS_BY_ROW) == ["trim_window (no figure)",
                                                               "linear_range (no figure)",
                                                               "follower_margin (no figure)"]


def test_the_table_names_each_failed_bench():
    crossing = Crossing("slow", "ss", 3.135, -20, "low", "low", "slow")
    results = {"slow": {"gain": {"trim_code": 0, "total_uv_per_e": 15.0, "linear_range_e": 21000,
                                 "trim_error_pct": 3.2, "follower_margin_mv": 40.0},
                        "transient": "slow transient: exit status 1; see log", "settling": {"error_pct": 0.01}}}
    table = render_table([crossing], results, LIMITS_BY_ROW)
    assert "| slow | ss | 3.135 | -20 | low | 0 | 15.00 | 21000 | 3.20 | failed | 40.00 | 0.0100 | missing | none |" \
        in table
    assert "- slow transient: slow transient: exit status 1; see log" in table


def test_the_limits_come_from_the_locked_rows():
    found = row_limits(LIMITS)
    assert found["trim_window"] == ("gain", "trim_error_pct", None, 6)
    assert found["linear_range"] == ("gain", "linear_range_e", 20000, None)
    assert found["proof_steps"] == ("transient", "step_errors", None, 0)
    assert "linear_range_30k" not in found


def test_the_study_is_the_full_factorial_of_each_kit(tmp_path):
    for name in ("sky130", "sg13g2"):
        limits = ROOT / "signoff" / f"faps_{name}.limits.toml"
        locked = load_corners(limits)
        kit = kit_by_name({"sky130": "sky130A", "sg13g2": "ihp-sg13g2"}[name])
        crossings = crossings_of(kit, locked)
        assert len(crossings) == 40 and len({crossing.name for crossing in crossings}) == 40
        assert {crossing.process for crossing in crossings} == {"tt", "ss", "ff", "sf", "fs"}
        assert {crossing.vdd_v for crossing in crossings} == {3.135, 3.465}
        assert {crossing.temp_c for crossing in crossings} == {-20, 85}
        repeated = {locked_name(crossing, locked) for crossing in crossings} - {None}
        assert repeated == {"ss_cold", "ff_hot"}


def test_locked_corners_without_two_ends_have_no_study():
    locked = load_corners(LIMITS)
    with pytest.raises(CrossingError, match="no two ends"):
        crossings_of(kit_by_name("sky130A"), {"tt": locked["tt"]})


def test_each_crossing_has_a_header_of_its_own(tmp_path):
    design = load_design(DESIGN)
    crossings = crossings_of(design.kit, load_corners(LIMITS))
    study = Study(spec=None, design=None, limits=LIMITS, netlist=None, kit=design.kit.name)
    slow = next(crossing for crossing in crossings if crossing.name == "fs_cold_low_supply_low_cap")
    text = write_header(study, slow, tmp_path).read_text()
    assert "parameters_fet_fs.spice" in text and "res_low__cap_low.spice" in text
    assert ".temp -20\n" in text and ".param vdd=3.135\n" in text
    assert ".option" not in text


def test_the_project_options_reach_each_header(tmp_path):
    limits, options = project_setting(ROOT / "signoff" / "faps_sg13g2.toml")
    assert limits == ROOT / "signoff" / "faps_sg13g2.limits.toml" and options == "rshunt=1e14"
    crossings = crossings_of(kit_by_name("ihp-sg13g2"), load_corners(limits))
    study = Study(spec=None, design=None, limits=limits, netlist=None, kit="ihp-sg13g2", options=options)
    hot = next(crossing for crossing in crossings if crossing.name == "sf_hot_high_supply_high_cap")
    text = write_header(study, hot, tmp_path).read_text()
    assert "mos_sf" in text and "cap_wcs" in text and text.endswith(".option rshunt=1e14\n")


def test_a_configuration_without_its_limits_or_with_garbled_options_fails(tmp_path):
    bare = tmp_path / "bare.toml"
    bare.write_text("[spice]\noptions = \"rshunt=1e14\"\n")
    with pytest.raises(FieldError, match="field 'include'"):
        project_setting(bare)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("include = \"signoff/faps_sky130.limits.toml\"\n[spice]\noptions = 3\n")
    with pytest.raises(FieldError, match="field 'spice.options'"):
        project_setting(garbled)


def test_the_cost_line_counts_the_benches_that_finished_and_names_the_others():
    results = {"a": {"gain": {"core_seconds": 90.0}, "transient": {"core_seconds": 30.0}},
               "b": {"gain": "b gain: exit status 2; see log", "transient": {"error_pct": 0.1}}}
    assert cost_line(results) == ("The study took 2.0 core-minutes. The runs that failed are not counted: "
                                  "b gain, b transient.\n")
    assert cost_line({"a": {"gain": {"core_seconds": 60.0}}}) == "The study took 1.0 core-minutes.\n"


# MISMATCH SAMPLES AT THE NOMINAL CODE
def test_a_sample_header_turns_mismatch_off():
    kit = kit_by_name("sky130A")
    assert ".param MC_MM_SWITCH=0\n" in nominal_header(kit, SAMPLE_HEADER)
    assert ".param MC_MM_SWITCH=1" not in nominal_header(kit, SAMPLE_HEADER)


def test_a_sample_header_without_one_switch_line_fails():
    kit = kit_by_name("sky130A")
    with pytest.raises(SimulationError, match="0 lines"):
        nominal_header(kit, NOMINAL_HEADER)
    with pytest.raises(SimulationError, match="2 lines"):
        nominal_header(kit, SAMPLE_HEADER + ".param MC_MM_SWITCH=1\n")
    with pytest.raises(SimulationError, match="nokit"):
        nominal_header(dataclasses.replace(kit, name="nokit", mismatch_switches=None), SAMPLE_HEADER)


def test_a_sample_finds_its_nominal_trim_sweep(tmp_path):
    design = load_design(DESIGN)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt faps_pixel a b\n.ends\n")
    from arupix.spec import load_spec
    spec = load_spec(ROOT / "specs" / "faps_sky130.yaml")
    nominal = trim_digest(design, spec, netlist, NOMINAL_HEADER, 20000)
    assert trim_digest(design, spec, netlist, nominal_header(design.kit, SAMPLE_HEADER), 20000) == nominal
    assert trim_digest(design, spec, netlist, SAMPLE_HEADER, 20000) != nominal


# LOWEST COLUMN LEVEL
def _sweep(levels):
    charges = np.array([charge for burst in sweep_charges(10) for charge in burst])
    outputs = 15e-6 * charges
    return Sweep(code=0, charges=charges, outputs=outputs, fit=linear_range(charges, outputs), step_e=sweep_step(10),
                 levels=np.asarray(levels, dtype=float))


def test_the_lowest_level_in_either_order():
    rising = np.linspace(1.0, 1.5, 20)
    assert lowest_level(_sweep(rising)) == pytest.approx(1.0)
    assert lowest_level(_sweep(rising[::-1])) == pytest.approx(1.0)


def test_missing_or_garbled_levels_fail():
    with pytest.raises(GainError, match="19 column levels"):
        lowest_level(_sweep(np.linspace(1.0, 1.5, 19)))
    levels = np.linspace(1.0, 1.5, 20)
    levels[3] = np.nan
    with pytest.raises(GainError, match="not a finite number"):
        lowest_level(_sweep(levels))
