import contextlib
import io

import pytest

from arupix import ROOT
from arupix.benches.proof import (Measures, ProofError, Stimulus, figures, follower_margin, mean_step,
                                  printed_measures, prove, step_errors, stimulus_parameters)
from arupix.benches.stimulus import render_transient_stimulus
from arupix.cli import main
from arupix.design import load_design
from arupix.netlist import write_cells
from arupix.runner import kit_header, load_corners
from arupix.spec import load_spec

DESIGN = ROOT / "designs" / "faps_sky130.sized.yaml"
SPEC = ROOT / "specs" / "faps_sky130.yaml"
LIMITS = ROOT / "signoff" / "faps_sky130.limits.toml"
DECK = ROOT / "benches" / "transient.sp"
LEAST_STEP_V = 0.00775
STEP_V = 0.010

# The samples that the deck's measures printed at tt, code 0, on signoff's extracted pixel
TYPICAL_FIRST_V = (0.6679531, 0.7098408, 0.7098421, 0.7098366, 0.7098333, 0.7098323, 0.7098314, 0.7098325,
                   0.7098308, 0.7098325)
TYPICAL_SECOND_V = (0.299304, 0.3060269, 0.3204663, 0.3207242, 0.3358225, 0.3351518, 0.3499124, 0.3489819,
                    0.3642008, 0.3646202)
TYPICAL_LEVELS = {"ow_preset_v": 1.522856, "ow_reset_v": 1.066081}
SINK_SATURATION_V = 0.1200322


def burst(steps, holds=(0.0,) * 5, reset_v=0.3):
    """Readings of ten cells, each pair holding its level and each next pair a step higher."""
    readings = [reset_v]
    for index, hold in enumerate(holds):
        readings.append(readings[-1] + hold)
        if index < len(steps):
            readings.append(readings[-1] + steps[index])
    return readings


def errors(readings):
    return step_errors(readings, mean_step(readings), LEAST_STEP_V)


def log_text(levels=TYPICAL_LEVELS):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 35001"]
    for cell, (first, second) in enumerate(zip(TYPICAL_FIRST_V, TYPICAL_SECOND_V)):
        lines += [f"column_first_{cell}_v    =  {first:e}", f"column_second_{cell}_v   =  {second:e}"]
    lines += [f"{name:<20}=  {value:e}" for name, value in levels.items()]
    return "\n".join(lines) + "\n"


# STEP PATTERN
def test_hold_pair_at_the_tolerance():
    assert errors(burst([STEP_V] * 4, holds=(0.0, 0.0, 0.00249, 0.0, 0.0))) == 0
    assert errors(burst([STEP_V] * 4, holds=(0.0, 0.0, -0.00249, 0.0, 0.0))) == 0
    assert errors(burst([STEP_V] * 4, holds=(0.0, 0.0, 0.0, 0.0, 0.00251))) == 1
    assert errors(burst([STEP_V] * 4, holds=(-0.00251, 0.0, 0.0, 0.0, 0.0))) == 1


def test_stepping_pair_at_the_tolerance():
    inside = burst([STEP_V - 0.00249, STEP_V + 0.00249, STEP_V, STEP_V])
    past = burst([STEP_V - 0.00251, STEP_V + 0.00251, STEP_V, STEP_V])
    assert mean_step(inside) == pytest.approx(STEP_V)
    assert errors(inside) == 0
    assert errors(past) == 2


def test_mean_step_at_the_floor():
    assert errors(burst([LEAST_STEP_V + 0.00001] * 4)) == 0
    assert errors(burst([LEAST_STEP_V - 0.00001] * 4)) == 4


def test_unequal_steps_in_both_orders():
    steps = [0.008, 0.010, 0.012, 0.014]
    rising, falling = burst(steps), burst(steps[::-1])
    assert mean_step(rising) == pytest.approx(0.011, abs=1e-15)
    assert mean_step(falling) == pytest.approx(0.011, abs=1e-15)
    assert errors(rising) == errors(falling) == 2


def test_follower_margin_takes_the_lower_sample_in_both_orders():
    assert follower_margin(0.6, 0.3, 0.12) == pytest.approx(0.18)
    assert follower_margin(0.3, 0.6, 0.12) == pytest.approx(0.18)


def test_figures_of_the_typical_run():
    stimulus = Stimulus(cells=10, preset_share=0.1956, least_step_v=LEAST_STEP_V, trim_code=0)
    measures = printed_measures(log_text(), "run.log", 10)
    proof = prove(measures, stimulus, SINK_SATURATION_V)
    assert proof.cds_v[0] * 1e6 == pytest.approx(-1470.33, abs=0.005)
    assert proof.cds_v[-1] * 1e6 == pytest.approx(57124.6, abs=0.05)
    assert proof.mean_step_v * 1e6 == pytest.approx(14879.5, abs=0.05)
    assert proof.tolerance_v * 1e6 == pytest.approx(3719.88, abs=0.005)
    assert proof.follower_margin_v == pytest.approx(0.1792718, abs=5e-8)
    assert proof.step_errors == 0

    lines = dict(figures(measures, proof))
    expected = [f"cds_{cell}_uv" for cell in range(1, 10)] + ["mean_step_uv", "step_tolerance_uv",
                                                               "follower_margin_v", "trim_code", "step_errors"]
    assert list(lines)[-len(expected):] == expected
    assert lines["cds_1_uv"] == "-1470.33" and lines["step_errors"] == "0" and lines["trim_code"] == "0"
    assert lines["column_second_9_v"] == "0.3646202"


# INPUTS
def test_stimulus_parameters_from_the_rendered_stimulus():
    design = load_design(DESIGN)
    text = render_transient_stimulus(design, load_spec(SPEC), 2)
    stimulus = stimulus_parameters(text, "stimulus.spice")
    share = design.raw["predicted"]["charge_sharing"]
    assert stimulus == Stimulus(cells=10, preset_share=pytest.approx(1.0 - share), least_step_v=LEAST_STEP_V,
                                trim_code=2)
    with pytest.raises(ProofError, match="stimulus.spice: no .csparam least_step"):
        stimulus_parameters(text.replace(".csparam least_step=", ".csparam least=", 1), "stimulus.spice")
    with pytest.raises(ProofError, match="'preset_share' is set twice"):
        stimulus_parameters(text + ".csparam preset_share=0.2\n", "stimulus.spice")
    with pytest.raises(ProofError, match="'cells': 9.5 is not a count"):
        stimulus_parameters(text.replace(".csparam cells=10", ".csparam cells=9.5"), "stimulus.spice")


def test_missing_reading_fails():
    text = log_text().replace("column_second_3_v", "sample_3")
    with pytest.raises(ProofError, match="run.log: the deck printed no column_second_3_v"):
        printed_measures(text, "run.log", 10)
    levels = {name: value for name, value in TYPICAL_LEVELS.items() if name != "ow_reset_v"}
    with pytest.raises(ProofError, match="printed no ow_reset_v"):
        printed_measures(log_text(levels=levels), "run.log", 10)


@pytest.mark.parametrize("line, message", [
    ("column_first_2_v = 6.6x-01", "column_first_2_v: '6.6x-01' is not a number"),
    ("column_first_2_v = nan", "column_first_2_v: 'nan' is not a finite number"),
    ("column_second_10_v = 3.0e-01", "column_second_10_v: cell 10 is out of range for 10 cells"),
    ("ow_reset_v = 1.0", "ow_reset_v is printed twice"),
])
def test_garbled_reading_fails(line, message):
    with pytest.raises(ProofError, match=f"run.log: {message}"):
        printed_measures(log_text() + line + "\n", "run.log", 10)


def test_log_without_figures_fails():
    for text in ("", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nsample_0 = 0.3\n"):
        with pytest.raises(ProofError, match="run.log: the deck printed no figure"):
            printed_measures(text, "run.log", 10)


def test_too_few_readings_fail():
    with pytest.raises(ProofError, match="no stepping pair"):
        mean_step([0.3, 0.3])
    with pytest.raises(ProofError):
        prove(Measures((0.6,) * 3, (0.3,) * 2, **TYPICAL_LEVELS), Stimulus(3, 0.2, LEAST_STEP_V, 0),
              SINK_SATURATION_V)


# DECK ON THE SCHEMATIC
@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("proof")
    design = load_design(DESIGN)
    header = folder / "header.spice"
    header.write_text(kit_header(design.kit, load_corners(LIMITS)["tt"]))
    (folder / "bench").mkdir()
    environment = {"SIGNOFF_NETLIST": str(write_cells(design, folder / "netlist")), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_DIR": str(folder / "bench"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3",
                   "SIGNOFF_TEMP": "27"}
    output = io.StringIO()
    with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(output):
        for name, value in environment.items():
            patch.setenv(name, value)
        status = main(["deck", str(DECK), str(DESIGN), "--spec", str(SPEC), "--limits", str(LIMITS), "--code", "0"])
    assert status == 0
    return dict(line.split(" = ") for line in output.getvalue().splitlines() if " = " in line)


def test_deck_on_the_schematic_prints_the_proof(schematic_run):
    printed = schematic_run
    names = [f"cds_{cell}_uv" for cell in range(1, 10)] + ["mean_step_uv", "step_tolerance_uv", "follower_margin_v"]
    assert all(name in printed for name in names)
    assert printed["trim_code"] == "0"
    assert printed["step_errors"] in {str(count) for count in range(10)}
    first, second = float(printed["column_first_0_v"]), float(printed["column_second_0_v"])
    saturation = float(printed["sink_saturation_v"])
    assert float(printed["follower_margin_v"]) == pytest.approx(min(first, second) - saturation, abs=1e-4)
    assert float(printed["mean_step_uv"]) > LEAST_STEP_V * 1e6


@pytest.mark.xfail(strict=True, reason="on the schematic at tt the preset sample of cell 0 sits about 60 mV under "
                   "that of the other cells, so cell 1 reads about 7 mV below cell 0, past the quarter-step tolerance")
def test_schematic_keeps_the_step_pattern(schematic_run):
    assert schematic_run["step_errors"] == "0"
