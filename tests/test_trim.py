import fcntl
import json
import math
import threading

import numpy as np
import pytest

from arupix import ROOT
from arupix.benches.gain import GainError, Sweep, linear_range, sweep_charges, sweep_step
from arupix.design import load_design
from arupix.errors import ArupixError, FieldError
from arupix.solvers import trim
from arupix.solvers.trim import TrimStoreError, choose, corner_trim, least_linear_range, trim_digest, trim_error_pct
from arupix.spec import load_spec

LIMITS = ROOT / "signoff" / "faps_sky130.limits.toml"
DESIGN = ROOT / "designs" / "faps_sky130.sized.yaml"
SPEC = ROOT / "specs" / "faps_sky130.yaml"
TARGET = 15.5
RANGE = 20000.0


def test_trim_error_is_a_magnitude_in_percent():
    assert trim_error_pct(14.0, TARGET) == pytest.approx(9.6774, rel=1e-4)
    assert trim_error_pct(17.0, TARGET) == pytest.approx(9.6774, rel=1e-4)
    with pytest.raises(ArupixError):
        trim_error_pct(math.nan, TARGET)


def test_nearest_code_in_both_orders():
    forward = choose({0: (16.4, 25000.0), 1: (15.3, 25000.0), 2: (14.2, 25000.0)}, TARGET, RANGE)
    backward = choose({2: (14.2, 25000.0), 1: (15.3, 25000.0), 0: (16.4, 25000.0)}, TARGET, RANGE)
    assert forward == backward
    assert forward.code == 1 and forward.error_pct == pytest.approx(0.2 / TARGET * 100)
    assert choose({0: (15.3, 25000.0), 1: (16.4, 25000.0)}, TARGET, RANGE).code == 0


def test_a_tie_goes_to_the_lower_code():
    assert choose({3: (15.0, 25000.0), 2: (16.0, 25000.0)}, TARGET, RANGE).code == 2


def test_a_code_short_of_the_linear_range_is_passed_over():
    choice = choose({0: (15.5, RANGE - 1.0), 1: (14.0, RANGE)}, TARGET, RANGE)
    assert choice.code == 1 and choice.meets_range and choice.candidates == 1
    assert choice.error_pct == pytest.approx(9.6774, rel=1e-4)


def test_no_code_in_reach_still_chooses_and_reports():
    choice = choose({0: (11.5, 6667.0), 1: (10.5, 6667.0), 2: (9.8, 6667.0), 3: (9.2, 6667.0)}, TARGET, RANGE)
    assert choice.code == 0 and not choice.meets_range and choice.candidates == 0
    assert choice.error_pct == pytest.approx(4.0 / TARGET * 100)
    far = choose({0: (40.0, 30000.0), 1: (35.0, 30000.0)}, TARGET, RANGE)
    assert far.code == 1 and far.error_pct > 100


def test_nothing_measured_fails():
    with pytest.raises(ArupixError, match="no trim code"):
        choose({}, TARGET, RANGE)


def test_least_linear_range_from_the_limits():
    assert least_linear_range(LIMITS) == 20000.0


def test_limits_without_the_row_or_garbled_fail(tmp_path):
    missing = tmp_path / "missing.toml"
    missing.write_text('[[spec]]\nname = "gain_total"\nfigure = "gain.total_uv_per_e"\nmin = 12\n')
    with pytest.raises(FieldError, match="linear_range"):
        least_linear_range(missing)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\n")
    with pytest.raises(ArupixError, match="not TOML"):
        least_linear_range(garbled)
    with pytest.raises(ArupixError, match="cannot read"):
        least_linear_range(tmp_path / "absent.toml")


def test_a_target_mid_step_stays_in_the_window():
    # Codes that scale the gain by 1, 0.89, 0.82 and 0.76 step by at most 11%, so a target halfway
    # between two codes is at most 6% from either of them.
    scales = (1.0, 0.89, 0.82, 0.76)
    for upper, lower in zip(scales, scales[1:]):
        code_gain = 2 * TARGET / (upper + lower)
        results = {code: (code_gain * scale, 25000.0) for code, scale in enumerate(scales)}
        choice = choose(results, TARGET, RANGE)
        assert choice.error_pct <= 6.0
        assert choice.code == scales.index(upper)


# ONE SWEEP PER CORNER
HEADER = "* nokit at tt\n.temp 27\n"
# Slope up to two steps and slope above them of each code, in uV/e. Code 0 is the nearest to the target at
# zero signal, and code 1 over the linear range.
GAINS = {0: (15.6, 16.6), 1: (16.4, 15.3), 2: (14.6, 14.2), 3: (13.9, 13.5)}


def synthetic_sweep(code, zero_signal_uv_per_e, upper_uv_per_e):
    charges = np.array([charge for burst in sweep_charges(10) for charge in burst])
    knee = 2 * sweep_step(10)
    outputs = 1e-6 * (zero_signal_uv_per_e * np.minimum(charges, knee) + upper_uv_per_e * np.maximum(charges - knee, 0))
    return Sweep(code=code, charges=charges, outputs=outputs, fit=linear_range(charges, outputs),
                 step_e=sweep_step(10), dark=2e-6 * np.arange(10), dark_pd_v=0.9)


class FakeSweeps:
    def __init__(self, gains=GAINS, order=None):
        self.gains = gains
        self.order = order
        self.calls = []

    def __call__(self, design, spec, netlist, header, folder, codes):
        self.calls.append((str(folder), tuple(codes)))
        order = self.order or codes
        return {code: synthetic_sweep(code, *self.gains[code]) for code in order}


def no_simulation(*arguments):
    raise AssertionError("the sweep ran where the store held its result")


@pytest.fixture
def corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench gain\n.subckt faps_pixel a b\nr1 a b 1k\n.ends\n")
    return {"design": load_design(DESIGN), "spec": load_spec(SPEC), "netlist": netlist, "header": HEADER,
            "least_range_e": RANGE, "store": tmp_path / "store"}


def stored(corner, fake, monkeypatch):
    monkeypatch.setattr(trim, "trim_sweeps", fake)
    result = corner_trim(**corner)
    return result, result.folder / "result.json"


def test_a_fresh_result_is_read_without_a_simulation(corner, monkeypatch):
    fake = FakeSweeps()
    first, _ = stored(corner, fake, monkeypatch)
    assert first.ran and len(fake.calls) == 1
    assert fake.calls[0] == (str(first.folder), (0, 1, 2, 3))
    monkeypatch.setattr(trim, "trim_sweeps", no_simulation)
    again = corner_trim(**corner)
    assert not again.ran
    assert again.choice == first.choice and again.core_seconds == first.core_seconds
    for code, sweep in first.sweeps.items():
        assert again.sweeps[code].gain_uv_per_e == sweep.gain_uv_per_e
        assert again.sweeps[code].zero_signal_uv_per_e == sweep.zero_signal_uv_per_e
        assert np.array_equal(again.sweeps[code].outputs, sweep.outputs)


def test_the_chosen_code_and_its_zero_signal_slope_in_both_orders(corner, monkeypatch, tmp_path):
    forward, _ = stored(corner, FakeSweeps(order=(0, 1, 2, 3)), monkeypatch)
    backward, _ = stored(corner | {"store": tmp_path / "backward"}, FakeSweeps(order=(3, 2, 1, 0)), monkeypatch)
    assert forward.choice == backward.choice
    assert forward.choice.code == 1
    assert list(forward.sweeps) == list(backward.sweeps) == [0, 1, 2, 3]
    assert forward.chosen.zero_signal_uv_per_e == pytest.approx(16.4, rel=1e-9)
    assert backward.chosen.zero_signal_uv_per_e == forward.chosen.zero_signal_uv_per_e
    assert forward.sweeps[0].zero_signal_uv_per_e == pytest.approx(15.6, rel=1e-9)


def test_a_garbled_result_fails_and_is_kept(corner, monkeypatch):
    _, path = stored(corner, FakeSweeps(), monkeypatch)
    path.write_text('{"digest": ')
    monkeypatch.setattr(trim, "trim_sweeps", no_simulation)
    with pytest.raises(TrimStoreError, match=f"{path}: the stored sweep is not JSON"):
        corner_trim(**corner)
    assert path.read_text() == '{"digest": '


def test_a_stale_result_fails(corner, monkeypatch):
    _, path = stored(corner, FakeSweeps(), monkeypatch)
    record = json.loads(path.read_text())
    record["digest"] = "0" * 64
    path.write_text(json.dumps(record))
    monkeypatch.setattr(trim, "trim_sweeps", no_simulation)
    with pytest.raises(FieldError, match=f"{path}: field 'digest'"):
        corner_trim(**corner)


@pytest.mark.parametrize("field", ["zero_signal_uv_per_e", "charges", "slope", "dark", "dark_pd_v"])
def test_a_missing_field_fails(corner, monkeypatch, field):
    _, path = stored(corner, FakeSweeps(), monkeypatch)
    record = json.loads(path.read_text())
    del record["codes"]["2"][field]
    path.write_text(json.dumps(record))
    monkeypatch.setattr(trim, "trim_sweeps", no_simulation)
    with pytest.raises(FieldError, match=f"{path}: field 'codes.2.{field}': missing"):
        corner_trim(**corner)


def test_a_missing_code_or_a_value_that_is_not_finite_fails(corner, monkeypatch):
    _, path = stored(corner, FakeSweeps(), monkeypatch)
    original = json.loads(path.read_text())
    monkeypatch.setattr(trim, "trim_sweeps", no_simulation)
    record = json.loads(json.dumps(original))
    del record["codes"]["3"]
    path.write_text(json.dumps(record))
    with pytest.raises(FieldError, match="field 'codes'"):
        corner_trim(**corner)
    record = json.loads(json.dumps(original))
    record["codes"]["1"]["outputs"][4] = math.nan
    path.write_text(json.dumps(record))
    with pytest.raises(FieldError, match=r"field 'codes.1.outputs\[4\]': nan is not a finite number"):
        corner_trim(**corner)
    record = json.loads(json.dumps(original))
    record["choice"]["code"] = 2
    path.write_text(json.dumps(record))
    with pytest.raises(FieldError, match="field 'choice'"):
        corner_trim(**corner)


def test_a_stored_dark_burst_that_is_garbled_or_short_fails(corner, monkeypatch):
    _, path = stored(corner, FakeSweeps(), monkeypatch)
    original = json.loads(path.read_text())
    monkeypatch.setattr(trim, "trim_sweeps", no_simulation)
    record = json.loads(json.dumps(original))
    record["codes"]["0"]["dark"][3] = "x"
    path.write_text(json.dumps(record))
    with pytest.raises(FieldError, match=r"field 'codes.0.dark\[3\]'"):
        corner_trim(**corner)
    record = json.loads(json.dumps(original))
    record["codes"]["0"]["dark"] = record["codes"]["0"]["dark"][:2]
    path.write_text(json.dumps(record))
    with pytest.raises(FieldError, match="field 'codes.0': the dark burst has 2 readings, at least 3 are needed"):
        corner_trim(**corner)
    record = json.loads(json.dumps(original))
    record["codes"]["0"]["dark_e_per_slot"] *= 2
    path.write_text(json.dumps(record))
    with pytest.raises(FieldError, match="field 'codes.0.dark_e_per_slot'"):
        corner_trim(**corner)


def test_a_failed_sweep_leaves_a_record_that_later_benches_fail_on(corner, monkeypatch):
    def failing(*arguments):
        raise GainError("code0: the run wrote no time or v(col)")

    monkeypatch.setattr(trim, "trim_sweeps", failing)
    with pytest.raises(GainError, match="no time or v"):
        corner_trim(**corner)
    records = list(corner["store"].glob("*/failure.json"))
    assert len(records) == 1 and not list(corner["store"].glob("*/result.json"))
    assert json.loads(records[0].read_text())["message"] == "code0: the run wrote no time or v(col)"
    fake = FakeSweeps()
    monkeypatch.setattr(trim, "trim_sweeps", fake)
    with pytest.raises(TrimStoreError, match=f"{records[0]}: the trim sweep failed in an earlier bench: code0"):
        corner_trim(**corner)
    assert not fake.calls


def test_two_benches_that_start_together_run_the_sweep_once(corner, monkeypatch):
    held = []

    class HoldingSweeps(FakeSweeps):
        def __call__(self, design, spec, netlist, header, folder, codes):
            # The lock must be held while the sweep runs, against another open file of the same lock.
            with open(folder / "lock", "a") as other:
                try:
                    fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    held.append(False)
                except BlockingIOError:
                    held.append(True)
            return super().__call__(design, spec, netlist, header, folder, codes)

    fake = HoldingSweeps()
    monkeypatch.setattr(trim, "trim_sweeps", fake)
    start = threading.Barrier(2)
    results, errors = [], []

    def bench():
        start.wait()
        try:
            results.append(corner_trim(**corner))
        except Exception as error:
            errors.append(error)

    threads = [threading.Thread(target=bench) for _ in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert not errors
    assert len(fake.calls) == 1 and held == [True]
    assert sorted(result.ran for result in results) == [False, True]
    assert results[0].choice == results[1].choice


def test_the_digest_follows_the_circuit_and_not_its_comments(corner, tmp_path):
    design, spec, netlist = corner["design"], corner["spec"], corner["netlist"]
    digest = trim_digest(design, spec, netlist, HEADER, RANGE)
    other_bench = tmp_path / "other.spice"
    other_bench.write_text(netlist.read_text().replace("bench gain", "bench settling"))
    assert trim_digest(design, spec, other_bench, HEADER, RANGE) == digest
    other_circuit = tmp_path / "circuit.spice"
    other_circuit.write_text(netlist.read_text().replace("1k", "2k"))
    assert trim_digest(design, spec, other_circuit, HEADER, RANGE) != digest
    assert trim_digest(design, spec, netlist, HEADER.replace("27", "85"), RANGE) != digest
    # signoff names a row's condition in the header's first line, as in "* tt temp=27".
    assert trim_digest(design, spec, netlist, "* tt temp=27\n" + HEADER, RANGE) == digest
    assert trim_digest(design, spec, netlist, HEADER, RANGE + 1.0) != digest
    assert trim_digest(design, spec, netlist, HEADER, RANGE, codes=(0, 1)) != digest
    with pytest.raises(TrimStoreError, match="absent.spice"):
        trim_digest(design, spec, tmp_path / "absent.spice", HEADER, RANGE)


def test_the_digest_drops_the_seed_but_keeps_the_options_beside_it():
    plain = b".option seed=1 \n.temp 27\n"
    with_options = b".option seed=1 itl2=500\n.temp 27\n"
    assert trim.without_seed(plain) == b".temp 27\n"
    assert trim.without_seed(b".option seed=7 \n.temp 27\n") == trim.without_seed(plain)
    assert trim.without_seed(with_options) == b".option itl2=500\n.temp 27\n"
    assert trim.without_seed(with_options) != trim.without_seed(plain)
    assert trim.without_seed(b".option itl2=500 seed=3\n") == trim.without_seed(b".option seed=4 itl2=500\n")
