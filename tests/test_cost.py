import numpy as np
import pytest

from arupix import ROOT
from arupix.benches import burst
from arupix.benches.gain import Sweep, linear_range, sweep_charges, sweep_step
from arupix.cli import main
from arupix.cost import CostError, cost_table, find_logs, read_log
from arupix.solvers import trim

DESIGN = ROOT / "designs" / "faps_sky130.sized.yaml"
SPEC = ROOT / "specs" / "faps_sky130.yaml"
LIMITS = ROOT / "signoff" / "faps_sky130.limits.toml"

# The head and tail of a gain bench's command.log from signoff, with the cost lines added
GAIN_LOG = """code0_uv_per_e = 16.0196
code0_linear_range_e = 30000
point 0 e 0.0000 mV
point 1667 e 22.9901 mV
codes_meeting_range = 4
total_uv_per_e = 16.0196
linear_range_e = 30000
trim_code = 0
trim_error_pct = 3.3520
"""


def write_log(folder, parts, core, trim_seconds=None):
    path = folder.joinpath(*parts, "command.log")
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [] if trim_seconds is None else [f"trim_sweep_core_seconds = {trim_seconds}"]
    lines += [GAIN_LOG.rstrip()] + ([] if core is None else [f"core_seconds = {core}"])
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "faps_sky130"
    write_log(folder, ("spec", "gain", "tt"), 150.0, trim_seconds=120.0)
    write_log(folder, ("spec", "gain", "ff_hot"), 30.0)
    write_log(folder, ("spec", "settling", "tt"), 60.0)
    write_log(folder, ("spec", "settling", "ff_hot"), 90.0, trim_seconds=84.0)
    write_log(folder, ("faults", "min_half_width", "run", "spec", "gain", "tt"), 126.0, trim_seconds=120.0)
    return folder


TABLE = """| bench | runs | core-minutes |
|---|---|---|
| gain | 2 | 1.00 |
| settling | 2 | 1.10 |
| trim sweep | 2 | 3.40 |
| fault min_half_width, gain | 1 | 2.10 |
| total | 5 | 7.60 |
"""


def test_table_of_a_run(run):
    assert cost_table(find_logs(run)) == TABLE


def test_unequal_logs_in_both_orders_give_the_same_table(tmp_path):
    first = read_log(write_log(tmp_path, ("spec", "gain", "tt"), 61.5, trim_seconds=40.0), "gain")
    second = read_log(write_log(tmp_path, ("spec", "gain", "ss_cold"), 7.25), "gain")
    assert cost_table([first, second]) == cost_table([second, first])
    assert "| gain | 2 | 0.48 |" in cost_table([first, second])
    assert "| trim sweep | 1 | 0.67 |" in cost_table([first, second])


def test_a_sweep_of_all_the_bench_time_holds_and_one_just_past_fails(tmp_path):
    whole = read_log(write_log(tmp_path, ("spec", "gain", "tt"), 90.0, trim_seconds=90.0), "gain")
    assert "| gain | 1 | 0.00 |" in cost_table([whole])
    path = write_log(tmp_path, ("spec", "gain", "ss_cold"), 90.0, trim_seconds=90.01)
    with pytest.raises(CostError, match=f"{path}: trim_sweep_core_seconds = 90.01 exceeds core_seconds = 90"):
        read_log(path, "gain")


def test_a_log_without_its_line_fails(run):
    path = write_log(run, ("spec", "settling", "ss_cold"), None)
    with pytest.raises(CostError, match=f"{path}: 0 lines of core_seconds, where one is needed"):
        find_logs(run)
    path.write_text(GAIN_LOG + "core_seconds = 12.0\ncore_seconds = 13.0\n")
    with pytest.raises(CostError, match=f"{path}: 2 lines of core_seconds"):
        find_logs(run)


@pytest.mark.parametrize("value", ["12.x", "nan", "-1.0", ""])
def test_a_garbled_value_fails(run, value):
    path = write_log(run, ("spec", "settling", "ss_cold"), value)
    with pytest.raises(CostError, match=f"{path}: core_seconds = .* is not a count of seconds"):
        find_logs(run)


def test_a_garbled_sweep_value_fails(run):
    path = write_log(run, ("spec", "settling", "ss_cold"), 30.0, trim_seconds="inf")
    with pytest.raises(CostError, match=f"{path}: trim_sweep_core_seconds = inf"):
        find_logs(run)


def test_an_empty_or_absent_folder_fails(tmp_path):
    with pytest.raises(CostError, match=f"{tmp_path}: no command.log"):
        find_logs(tmp_path)
    with pytest.raises(CostError, match="no such run folder"):
        find_logs(tmp_path / "absent")
    with pytest.raises(CostError):
        cost_table([])


def test_cost_command(run, capsys):
    assert main(["cost", str(run)]) == 0
    assert capsys.readouterr().out == TABLE
    assert main(["cost", str(run / "absent")]) == 2
    assert "no such run folder" in capsys.readouterr().err


# BENCH LINES
def synthetic_sweeps(design, spec, netlist, header, folder, codes):
    charges = np.array([charge for burst in sweep_charges(10) for charge in burst])
    sweeps = {}
    for code in codes:
        outputs = (16.0 - 0.8 * code) * 1e-6 * charges
        sweeps[code] = Sweep(code=code, charges=charges, outputs=outputs, fit=linear_range(charges, outputs),
                             step_e=sweep_step(10), levels=1.0 + outputs, dark=1e-4 * np.arange(10), dark_pd_v=0.9)
    return sweeps


def test_the_gain_bench_prints_its_core_seconds_last(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trim, "trim_sweeps", synthetic_sweeps)
    monkeypatch.setattr(trim, "STORE", tmp_path / "store")
    monkeypatch.setattr(burst, "sink_saturation_v", lambda design, header, folder: 0.9)
    monkeypatch.setattr(burst, "diode_leakage_a", lambda design, header, folder, bias_v: 1e-10)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt faps_pixel a b\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* nokit at tt\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    command = ["gain", str(DESIGN), "--spec", str(SPEC), "--limits", str(LIMITS)]
    outputs = []
    for bench in ("first", "second"):
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / bench))
        assert main(command) == 0
        outputs.append(capsys.readouterr().out.splitlines())
    first, second = outputs
    assert first[-1].startswith("core_seconds = ") and second[-1].startswith("core_seconds = ")
    assert float(first[-1].split(" = ")[1]) > 0
    assert [line for line in first if line.startswith("trim_sweep_core_seconds = ")] == \
        ["trim_sweep_core_seconds = 0.00"]
    assert not [line for line in second if line.startswith("trim_sweep")]
    assert first[1:-1] == second[:-1]
    assert "code1_zero_signal_uv_per_e = 15.2000" in first and "zero_signal_uv_per_e = 15.2000" in first
    assert "trim_code = 1" in first


def test_two_kits_each_get_a_table_and_the_sum_of_both(run, tmp_path, capsys):
    other = tmp_path / "faps_sg13g2"
    write_log(other, ("spec", "gain", "tt"), 240.0, trim_seconds=60.0)
    assert main(["cost", str(run), str(other)]) == 0
    out = capsys.readouterr().out
    assert out.startswith("## faps_sky130\n\n" + TABLE)
    assert "## faps_sg13g2" in out
    assert out.rstrip().endswith("| faps_sky130, faps_sg13g2 | 6 | 11.60 |")


def test_a_missing_kit_folder_fails_the_whole_table(run, tmp_path, capsys):
    assert main(["cost", str(run), str(tmp_path / "faps_sg13g2")]) == 2
    assert "no such run folder" in capsys.readouterr().err


def test_a_bench_that_fails_prints_its_core_seconds_and_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert main(["gain", str(DESIGN), "--spec", str(SPEC), "--limits", str(LIMITS)]) == 2
    captured = capsys.readouterr()
    assert captured.out.splitlines()[-1].startswith("core_seconds = ")
    assert "arupix: " in captured.err
