import math

import pytest

from arupix import ROOT
from arupix.errors import ArupixError, FieldError
from arupix.trim import choose, least_linear_range, trim_error_pct

LIMITS = ROOT / "signoff" / "faps_sky130.limits.toml"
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
