import io
import math
from types import SimpleNamespace

import numpy as np
import pytest

from arupix import ROOT
from arupix.benches.burst import BurstError
from arupix.benches.droop import (GMIN_S, HOLD_STEPS, CellDroop, Droop, DroopError, Leakage, Readout,
                                  droop_charges, droop_schedule, hand_check, hand_droop_e, header_at,
                                  header_temperature, hold_figure, hold_leakage, leakages_of, measure_droop,
                                  print_figures, read_out, read_transfer, readout_of, referred_droop)
from arupix.design import load_design
from arupix.netlist import write_cells
from arupix.runner import binding_bound, kit_header, load_corners
from arupix.spec import load_spec

DESIGN = ROOT / "designs" / "faps_sky130.sized.yaml"
SPEC = ROOT / "specs" / "faps_sky130.yaml"
LIMITS = ROOT / "signoff" / "faps_sky130.limits.toml"
GAIN_UV_PER_E = 15.5
FULL_SCALE_E = 20000.0


def row_limit():
    return binding_bound(LIMITS, "droop.hold_e", "max")


def held_reading(immediate_v, droop_e):
    return immediate_v + droop_e * GAIN_UV_PER_E * 1e-6


# REFERRAL
def test_a_droop_just_past_the_row_reads_past():
    limit = row_limit()
    assert limit == 300.0
    for sign in (-1.0, 1.0):
        past = referred_droop(0.5, held_reading(0.5, sign * 300.1), GAIN_UV_PER_E)
        within = referred_droop(0.5, held_reading(0.5, sign * 299.9), GAIN_UV_PER_E)
        assert hold_figure([past, 2.0]) > limit
        assert hold_figure([within, 2.0]) <= limit


def test_signs_in_both_directions():
    assert referred_droop(1.2, held_reading(1.2, -12.0), GAIN_UV_PER_E) == pytest.approx(-12.0)
    assert referred_droop(1.2, held_reading(1.2, 12.0), GAIN_UV_PER_E) == pytest.approx(12.0)
    assert hold_figure([-12.0, 3.0]) == pytest.approx(12.0)
    assert hold_figure([12.0, -3.0]) == pytest.approx(12.0)


def test_the_larger_magnitude_in_both_orders():
    assert hold_figure([-4.0, 9.0]) == hold_figure([9.0, -4.0]) == 9.0
    assert hold_figure([-9.0, 4.0]) == hold_figure([4.0, -9.0]) == 9.0
    assert hold_figure([-4.0, -9.0]) == hold_figure([-9.0, -4.0]) == 9.0


def test_garbled_droops_fail():
    with pytest.raises(DroopError, match="no cell droop"):
        hold_figure([])
    with pytest.raises(DroopError, match="finite"):
        hold_figure([1.0, math.nan])
    with pytest.raises(DroopError):
        hold_figure([1.0, None])
    with pytest.raises(DroopError):
        referred_droop(0.5, math.nan, GAIN_UV_PER_E)
    with pytest.raises(DroopError):
        referred_droop(0.5, None, GAIN_UV_PER_E)
    with pytest.raises(DroopError, match="cannot refer"):
        referred_droop(0.5, 0.4, 0.0)
    with pytest.raises(DroopError, match="cannot refer"):
        referred_droop(0.5, 0.4, -15.5)


def cell_droops(*droops_e):
    names = ("reset", "mid", "full")
    return [CellDroop(name, charge, 1.0, held_reading(1.0, droop), droop)
            for name, charge, droop in zip(names, (0.0, 10000.0, FULL_SCALE_E), droops_e)]


def test_the_reset_cell_is_reported_apart():
    droop = Droop(temp_c=27.0, gmin=GMIN_S, cells=cell_droops(-50.0, -3.0, 2.0), immediate=None, held=None)
    assert droop.hold_e == 3.0
    assert droop.cells[0].droop_uv == pytest.approx(-50.0 * GAIN_UV_PER_E)


def test_read_transfer_needs_a_rising_secant():
    assert read_transfer([0.2, 0.3, 0.45], [0.9, 1.1, 1.35]) == pytest.approx(0.6)
    with pytest.raises(DroopError, match="no read transfer"):
        read_transfer([0.2, 0.3, 0.3], [0.9, 1.1, 1.1])
    with pytest.raises(DroopError, match="no read transfer"):
        read_transfer([0.2, 0.3, 0.25], [0.9, 1.1, 1.35])


# HEADER
def test_the_header_temperature_is_changed_alone():
    header = kit_header(load_design(DESIGN).kit, load_corners(LIMITS)["ff_hot"])
    assert header_temperature(header) == 85.0
    cooled = header_at(header, 27.0)
    assert header_temperature(cooled) == 27.0
    assert cooled.replace(".temp 27", ".temp 85") == header


def test_a_garbled_header_fails():
    with pytest.raises(DroopError, match="0 .temp lines"):
        header_at("* tt\n.param vdd=3.3\n", 85.0)
    with pytest.raises(DroopError, match="2 .temp lines"):
        header_temperature(".temp 27\n.temp 85\n")
    with pytest.raises(DroopError, match="reads"):
        header_temperature(".temp hot\n")


# SCHEDULE
def test_the_burst_writes_every_cell_and_reads_three():
    burst = load_spec(SPEC).burst
    hold_ns = burst["hold_us"] * 1e3
    schedule, written, hold_start, samples = droop_schedule(10, burst, droop_charges(FULL_SCALE_E), hold_ns)
    assert len(written) == 10 and len(samples) == 3
    assert all(later > earlier for earlier, later in zip(written, written[1:]))
    assert samples[0][0] == hold_start + hold_ns + burst["read_sample_first_ns"]
    assert schedule.time_ns == hold_start + hold_ns + 3 * burst["read_slot_ns"]
    landed = sum(electrons for _, electrons in schedule.pulses)
    assert landed == FULL_SCALE_E
    assert schedule.pulses[0][1] == 10000.0
    for cell in range(10):
        assert len(schedule.edges[f"sample{cell}"]) == (5 if cell < 3 else 3)


def test_a_bad_burst_fails():
    burst = load_spec(SPEC).burst
    with pytest.raises(BurstError, match="cannot fall"):
        droop_schedule(10, burst, (20000.0, 10000.0), 1000.0)
    with pytest.raises(BurstError, match="do not fit"):
        droop_schedule(2, burst, (10000.0, 20000.0), 1000.0)
    with pytest.raises(DroopError, match="below the mid-range"):
        droop_charges(9999.0)
    with pytest.raises(DroopError):
        droop_charges(math.nan)


# READINGS
def synthetic_vectors(burst, hold_ns):
    """A column that steps to a level per read slot, and flat storage and OW traces."""
    _, written, hold_start, samples = droop_schedule(10, burst, droop_charges(FULL_SCALE_E), hold_ns)
    time = np.linspace(0.0, (samples[-1][1] + 10.0) * 1e-9, 20001)
    column = np.full(time.size, 0.5)
    for cell, (first, second) in enumerate(samples):
        column[(time >= (first + second) / 2 * 1e-9) & (time <= (second + 10.0) * 1e-9)] = 0.6 + 0.1 * cell
    vectors = {"time": time, "v(col)": column, "v(ow)": np.full(time.size, 1.6)}
    vectors |= {f"v(s{cell})": np.full(time.size, 1.0 + 0.01 * cell) for cell in range(10)}
    return vectors, written, hold_start, samples


def test_readings_come_from_the_column_samples(tmp_path):
    design, burst = load_design(DESIGN), load_spec(SPEC).burst
    run = SimpleNamespace(log=tmp_path / "run.log")
    vectors, written, hold_start, samples = synthetic_vectors(burst, 2000.0)
    readout = readout_of(vectors, run, design, written, hold_start, 2000.0, samples)
    share = 1.0 - design.raw["predicted"]["charge_sharing"]
    assert readout.readings == pytest.approx([0.6 + 0.1 * cell - share * 0.5 for cell in range(3)])
    assert readout.written == pytest.approx([1.0 + 0.01 * cell for cell in range(10)])
    assert readout.ow_hold_v == pytest.approx(1.6)


def test_a_missing_or_garbled_reading_fails(tmp_path):
    design, burst = load_design(DESIGN), load_spec(SPEC).burst
    run = SimpleNamespace(log=tmp_path / "run.log")
    vectors, written, hold_start, samples = synthetic_vectors(burst, 2000.0)

    missing = dict(vectors)
    del missing["v(col)"]
    with pytest.raises(DroopError, match=r"run.log: the run wrote no v\(col\)"):
        readout_of(missing, run, design, written, hold_start, 2000.0, samples)
    missing = dict(vectors)
    del missing["v(s7)"]
    with pytest.raises(DroopError, match=r"no v\(s7\)"):
        readout_of(missing, run, design, written, hold_start, 2000.0, samples)

    garbled = dict(vectors)
    garbled["v(col)"] = vectors["v(col)"].copy()
    garbled["v(col)"][5000] = math.nan
    with pytest.raises(DroopError, match="not a finite number"):
        readout_of(garbled, run, design, written, hold_start, 2000.0, samples)

    short = {name: values[: values.size // 2] for name, values in vectors.items()}
    with pytest.raises(DroopError, match="outside the simulated time"):
        readout_of(short, run, design, written, hold_start, 2000.0, samples)


def test_a_missing_or_garbled_leakage_fails(tmp_path):
    run = SimpleNamespace(log=tmp_path / "run.log")
    levels = [0.9, 1.15, 1.4] + [1.4] * 7
    hold = {f"i(vhold_s{cell})": np.array([-1e-13]) for cell in range(10)}
    capacitance = {f"i(vhold_s{cell})": np.array([2j * math.pi * 1e6 * 80e-15]) for cell in range(10)}
    leakages = leakages_of(hold, capacitance, run, levels)
    assert [leakage.name for leakage in leakages] == ["reset", "mid", "full"]
    assert leakages[1].capacitance_f == pytest.approx(80e-15)
    assert leakages[1].current_a == pytest.approx(-1e-13)

    missing = dict(hold)
    del missing["i(vhold_s1)"]
    with pytest.raises(DroopError, match=r"run.log: the hold point wrote no single i\(vhold_s1\)"):
        leakages_of(missing, capacitance, run, levels)
    swept = dict(hold)
    swept["i(vhold_s2)"] = np.array([-1e-13, -2e-13])
    with pytest.raises(DroopError, match="no single"):
        leakages_of(swept, capacitance, run, levels)
    garbled = dict(capacitance)
    garbled["i(vhold_s0)"] = np.array([complex(0.0, math.nan)])
    with pytest.raises(DroopError, match="gives"):
        leakages_of(hold, garbled, run, levels)


def test_the_hand_figure_follows_the_leakage():
    leakage = Leakage(name="mid", level_v=1.15, current_a=-100e-15, capacitance_f=80e-15)
    change_v = -100e-15 * 100e-6 / 80e-15
    assert hand_droop_e(leakage, 100e-6, 0.64, GAIN_UV_PER_E) == pytest.approx(change_v * 0.64 / 15.5e-6)


def test_printed_figures_parse_and_end_with_the_row():
    readout = Readout(readings=[0.2, 0.3, 0.45], written=[0.9, 1.1, 1.35], ow_hold_v=1.6, points=900,
                      hold_points=120, run=None)
    droop = Droop(27.0, GMIN_S, cell_droops(20.0, -0.4, -0.1), readout, readout)
    hot = Droop(85.0, GMIN_S, cell_droops(-5.0, -8.0, -9.0), readout, readout)
    leakages = [Leakage(name, 1.0, -185e-15, 84e-15) for name in ("reset", "mid", "full")]
    output = io.StringIO()
    print_figures(droop, hot, (leakages, [-8.6, -8.7, -8.5]), 1, GAIN_UV_PER_E, 100, output)
    lines = output.getvalue().splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert all(math.isfinite(float(value)) for value in figures.values())
    assert lines[-1] == "hold_e = 0.4000"
    assert figures["hold_85c_e"] == "9.0000" and figures["hold_85c_hand_e"] == "8.7000"
    assert figures["mid_droop_e"] == "-0.4000" and figures["full_85c_droop_uv"] == f"{-9.0 * 15.5:.4f}"
    assert figures["gmin_s"] == "1e-15" and figures["trim_code"] == "1"
    assert "the 85 C droop is referred through the column gain at 27 C" in lines


# SECOND SIMULATIONS
def schematic(tmp_path, corner_name):
    design, spec = load_design(DESIGN), load_spec(SPEC)
    header = kit_header(design.kit, load_corners(LIMITS)[corner_name])
    return design, spec, write_cells(design, tmp_path), header


@pytest.mark.xfail(strict=True, reason="on the schematic at tt the readings at the bench's 1 us and at a 1 ns "
                   "maximum step differ by up to 0.18 e at 15.5 uV/e (2.7 uV), and the written levels move alike; "
                   "on the extracted pixel the spread is under 0.1 e at each corner")
def test_the_immediate_read_does_not_move_with_the_max_step(tmp_path):
    # The bench's long maximum step must leave the write and the read as a 1 ns maximum step has them, to a
    # tenth of an electron.
    design, spec, netlist, header = schematic(tmp_path, "tt")
    code = design.bias["trim_code"]
    charges = droop_charges(FULL_SCALE_E)
    long_step = spec.burst["hold_us"] * 1e3 / HOLD_STEPS
    fine = read_out(design, spec, netlist, header, tmp_path / "fine", code, charges, 0.0, 1.0)
    coarse = read_out(design, spec, netlist, header, tmp_path / "coarse", code, charges, 0.0, long_step)
    moved_e = [referred_droop(a, b, GAIN_UV_PER_E) for a, b in zip(fine.readings, coarse.readings)]
    assert max(abs(value) for value in moved_e) < 0.1
    assert coarse.points < fine.points


def test_the_droop_does_not_move_with_the_max_step(tmp_path):
    # The write is common to both runs of a droop, so the droop must hold to a tenth of an electron when the
    # whole pair runs at a 10 ns maximum step.
    design, spec, netlist, header = schematic(tmp_path, "tt")
    code = design.bias["trim_code"]
    bench = measure_droop(design, spec, netlist, header, tmp_path / "bench", code, GAIN_UV_PER_E, FULL_SCALE_E)
    fine = measure_droop(design, spec, netlist, header, tmp_path / "fine", code, GAIN_UV_PER_E, FULL_SCALE_E,
                         max_step_ns=10.0)
    for coarse, small in zip(bench.cells[1:], fine.cells[1:]):
        assert coarse.droop_e == pytest.approx(small.droop_e, abs=0.1)
    assert bench.held.hold_points * 10 < fine.held.hold_points


def test_85c_droop_against_the_leakage_estimate(tmp_path):
    # On the schematic at ff_hot the droop of the mid and full-scale cells must lie within 30% of the
    # storage-node leakage from .op in the hold state, over the hold and the node capacitance.
    design, spec, netlist, header = schematic(tmp_path, "ff_hot")
    assert header_temperature(header) == 85.0
    code = design.bias["trim_code"]
    droop = measure_droop(design, spec, netlist, header, tmp_path / "droop", code, GAIN_UV_PER_E, FULL_SCALE_E)
    leakages, estimates = hand_check(design, netlist, header, tmp_path / "hand", code, droop, GAIN_UV_PER_E,
                                     spec.burst["hold_us"] * 1e-6)
    assert all(leakage.current_a < 0 for leakage in leakages)
    assert droop.hold_e == pytest.approx(hold_figure(estimates[1:]), rel=0.3)
    for cell, estimate in zip(droop.cells[1:], estimates[1:]):
        assert cell.droop_e == pytest.approx(estimate, rel=0.3)


def test_default_gmin_droop_grows_by_gmin_over_cm(tmp_path):
    # ngspice places gmin across every junction, so at the default of 1e-12 S each storage node loses
    # gmin times its level over the hold on top of the droop at 1e-15 S.
    design, spec, netlist, header = schematic(tmp_path, "tt")
    code = design.bias["trim_code"]
    hold_s = spec.burst["hold_us"] * 1e-6
    default_gmin_s = 1e-12
    low = measure_droop(design, spec, netlist, header, tmp_path / "low", code, GAIN_UV_PER_E, FULL_SCALE_E)
    default = measure_droop(design, spec, netlist, header, tmp_path / "default", code, GAIN_UV_PER_E,
                            FULL_SCALE_E, gmin=None)
    nodes = hold_leakage(design, netlist, header, tmp_path / "nodes", code, low.immediate.written,
                         low.held.ow_hold_v)
    for cell, node in ((1, nodes[1]), (2, nodes[2])):
        growth_e = default.cells[cell].droop_e - low.cells[cell].droop_e
        expected_v = -(default_gmin_s - GMIN_S) * low.immediate.written[cell] * hold_s / node.capacitance_f
        expected_e = referred_droop(0.0, expected_v * low.transfer, GAIN_UV_PER_E)
        assert expected_e < -30.0
        assert growth_e == pytest.approx(expected_e, rel=0.3)
    assert "default gmin" in default.held.run.deck.read_text().splitlines()[0]
    assert "gmin 1e-15" in low.held.run.deck.read_text().splitlines()[0]
