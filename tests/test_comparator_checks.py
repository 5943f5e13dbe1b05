"""The comparator's own judgements: just past each limit, on each side, one item at a time."""
from __future__ import annotations

import math

import pytest

from comparator import comparator_benches as cb
from comparator.comparator_checks import (AGREE_TOL_MV, NUMERICAL_MARGIN_MV, agreement, agreement_both_signs,
                                          agreement_tolerance_mv, methods_agree)


def test_agreement_tolerance_comes_from_the_two_resolutions():
    """Half of method 1's last bracket (16 mV / 2**12) plus method 2's last level spacing."""
    bracket = 2 * cb.SEARCH_BOUND_V / 2 ** cb.SEARCH_ITERATIONS * 1e3
    assert cb.BISECTION_RESOLUTION_MV == pytest.approx(bracket)
    assert AGREE_TOL_MV == pytest.approx(bracket / 2 + cb.SWEEP_RESOLUTION_MV + NUMERICAL_MARGIN_MV)
    assert agreement([0.1], [0.1]).tolerance_mv == pytest.approx(AGREE_TOL_MV)
    # the second method's own resolution sets its share: one more spacing, a wider tolerance
    coarse = agreement([0.1], [0.1], second_resolution_mv=2 * cb.SWEEP_RESOLUTION_MV)
    assert coarse.tolerance_mv == pytest.approx(AGREE_TOL_MV + cb.SWEEP_RESOLUTION_MV)
    assert agreement_tolerance_mv(0.004, 0.01, 0.0) == pytest.approx(0.012)
    # a sweep twice as coarse widens the tolerance by one more spacing
    assert agreement_tolerance_mv(0.004, 0.02, 0.0) == pytest.approx(0.022)


def test_methods_agree_just_inside_and_just_past_the_tolerance():
    a, tol = 0.5, AGREE_TOL_MV
    assert methods_agree([a, 0.1], [a - tol * 0.99, 0.1])
    assert methods_agree([a, 0.1], [a + tol * 0.99, 0.1])
    assert not methods_agree([a, 0.1], [a - tol * 1.01, 0.1])       # second below
    assert not methods_agree([a, 0.1], [a + tol * 1.01, 0.1])       # second above
    assert not methods_agree([0.1, a, -0.2], [0.1, a + tol * 1.01, -0.2])   # one sample of several
    one = agreement([0.1, a, -0.2], [0.1, a + tol * 1.01, -0.2])
    assert one.per_sample == [True, False, True] and one.disagreeing == [1] and one.worst_index == 1
    assert one.worst_mv == pytest.approx(tol * 1.01)
    assert not methods_agree([0.6, -0.4], [0.3, -0.2])              # a factor of 2
    assert not methods_agree([0.6, -0.4], [-0.6, 0.4])              # a swapped sign
    assert not methods_agree([0.6], [0.6, 0.1])                     # counts differ
    assert agreement([0.6], [0.6, 0.1]).per_sample == [False, False]
    assert not methods_agree([], [])
    assert agreement([], []).per_sample == [] and not agreement([], []).passed
    assert not methods_agree([math.nan], [math.nan])


def test_a_flagged_or_unmeasured_sample_never_agrees():
    """Method 1 at its bound and method 2 flagged on the same sample (a dead comparator)."""
    bound = cb.SEARCH_BOUND_V * 1e3 - cb.BISECTION_RESOLUTION_MV / 2
    dead = agreement([bound, 0.1], [math.nan, 0.1], failed=[0])
    assert dead.per_sample == [False, True] and dead.worst_index == 0 and math.isnan(dead.worst_mv)
    assert not methods_agree([bound, 0.1], [math.nan, 0.1], failed=[0])
    # even equal numbers do not agree on a sample either method failed
    assert not methods_agree([0.2, 0.1], [0.2, 0.1], failed=[1])


def _both(plus, minus, sweep=False, failed_plus=(), failed_minus=()):
    if sweep:
        return cb.BothSigns("tt_27C", cb.SweepRun("tt_27C", plus, list(failed_plus), cb.SWEEP_RESOLUTION_MV, 2.0),
                            cb.SweepRun("tt_27C", minus, list(failed_minus), cb.SWEEP_RESOLUTION_MV, -2.0))
    return cb.BothSigns("tt_27C", cb.OffsetRun("tt_27C", plus, list(failed_plus), 2.0),
                        cb.OffsetRun("tt_27C", minus, list(failed_minus), -2.0))


def test_both_signs_keep_the_worse_offset_and_agree_sign_by_sign():
    """The row's value is, per sample, the offset of larger size of the two signs (signed);
    the methods are compared sign by sign, so two samples whose worse values come from
    different signs in the two methods still agree, and one sign off by past the tolerance
    fails the whole."""
    tol = AGREE_TOL_MV
    first = _both([0.50, -0.10], [-0.20, 0.30])
    assert first.worst_mv == [0.50, 0.30] and first.worst_sign == [2.0, -2.0] and first.failed == []
    # sample 0: nearly equal sizes of opposite signs: method 1's worse value is the +2 LSB one,
    # method 2's the -2 LSB one; sign by sign they agree
    near_1 = _both([0.400, -0.10], [-0.399, 0.30])
    near_2 = _both([0.400 - tol * 0.5, -0.10], [-0.399 - tol * 0.5, 0.30], sweep=True)
    assert near_1.worst_sign[0] == 2.0 and near_2.worst_sign[0] == -2.0
    assert agreement_both_signs(near_1, near_2).passed
    assert agreement_both_signs(first, _both([0.50, -0.10], [-0.20, 0.30], sweep=True)).passed
    off = agreement_both_signs(first, _both([0.50, -0.10], [-0.20, 0.30 + tol * 1.01], sweep=True))
    assert not off.passed and off.plus.passed and off.disagreeing == [1]
    # a sample failed after one sign: NaN worse value, listed, never agrees
    dead = _both([0.50, 3.998], [-0.20, 0.30], failed_plus=[1])
    assert dead.failed == [1] and math.isfinite(dead.worst_mv[0])
    assert not agreement_both_signs(dead, _both([0.50, 3.998], [-0.20, 0.30], sweep=True)).passed
    nan = _both([0.50, math.nan], [-0.20, 0.30], sweep=True, failed_plus=[1])
    assert math.isnan(nan.worst_mv[1]) and nan.failed == [1]
    with pytest.raises(ValueError):
        agreement_both_signs(first, cb.BothSigns("tt_27C", first.minus, first.plus))
