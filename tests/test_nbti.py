# -----------------------------------------------------------------------------
# test_nbti.py
# Threshold shift against the prediction equation
# -----------------------------------------------------------------------------

import pytest

from hence_aged.nbti import ShiftError, threshold_shift
from hence_aged.profile import JULIAN_YEAR_S

TEN_YEARS_S = 10 * 365.25 * 86400.0


def test_ten_years_half_duty():
    expected = 3.9e-3 * (0.5 * TEN_YEARS_S) ** 0.16
    shift = threshold_shift(0.5, TEN_YEARS_S)
    assert abs(shift - expected) < 1e-5
    assert abs(shift * 1e3 - 79.94) < 0.01


def test_julian_year():
    assert JULIAN_YEAR_S == 3.15576e7


def test_lifetime_in_years_gives_far_smaller_shift():
    assert abs(threshold_shift(0.5, 10.0) * 1e3 - 5.05) < 0.01


def test_zero_duty_gives_no_shift():
    assert threshold_shift(0.0, TEN_YEARS_S) == 0.0


def test_full_duty_accepted():
    assert threshold_shift(1.0, TEN_YEARS_S) > threshold_shift(0.5, TEN_YEARS_S)


@pytest.mark.parametrize("alpha, lifetime, refusal", [
    (1.0001,       TEN_YEARS_S, r"duty cycle 1\.0001 lies outside \[0, 1\]"),
    (-0.0001,      TEN_YEARS_S, r"duty cycle -0\.0001 lies outside \[0, 1\]"),
    (0.5,          -1.0,        r"lifetime -1\.0 s is negative or not finite"),
    (0.5,          None,        r"needs both a duty cycle and a lifetime"),
    (None,         TEN_YEARS_S, r"needs both a duty cycle and a lifetime"),
    (float("nan"), TEN_YEARS_S, r"duty cycle nan lies outside \[0, 1\]"),
])
def test_refused(alpha, lifetime, refusal):
    with pytest.raises(ShiftError, match=refusal):
        threshold_shift(alpha, lifetime)
