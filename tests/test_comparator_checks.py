"""The comparator's own judgements: just past each limit, on each side, one item at a time: the
two offset methods' agreement and the decision judge."""
from __future__ import annotations

import math

import numpy as np
import pytest

from comparator import comparator_benches as cb
from comparator import comparator_checks as judge_checks
from comparator.comparator_checks import (AGREE_TOL_MV, NUMERICAL_MARGIN_MV, Decision, agreement, agreement_both_signs,
                                          agreement_tolerance_mv, judge_decision, methods_agree)
from yokeshift import ngspice, spec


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


# --- the decision judge (comparator_checks.judge_decision) on drawn waveforms ---------------------

T = 1 / spec.clock_hz()
VDDA = spec.supply_v("vdda")
T_REL = 4 * T                              # the equalizer's release
T_PREV = cb.read_instant(3, T)             # the previous decision's read instant, 3.5T - 2tr
T_READ = cb.read_instant(4, T)             # the decision's read instant, 4.5T - 2tr
TW = np.linspace(0, T_READ + cb.DECISION_TAIL_S, 9001)


def ramp(t0: float, up: bool, width: float = 0.2e-6) -> np.ndarray:
    """out crossing vdda/2 at t0, rail to rail over `width`."""
    x = np.clip((TW - t0) / width + 0.5, 0, 1) * VDDA
    return x if up else VDDA - x


def flat(level: float) -> tuple[np.ndarray, np.ndarray]:
    return TW, np.full_like(TW, level)


def judge(v: np.ndarray, sign: int, control=None, **kw) -> Decision:
    return judge_decision(TW, v, sign, VDDA, T, control=control, **kw)


@pytest.mark.parametrize("sign", [1, -1])
def test_judge_decision_times_the_last_crossing_after_the_release(sign):
    """Clean the other way before, clean the right way at the read, a crossing after the
    release: its time from the release; an output that dips back across after the release is
    timed at its last crossing (not held); a crossing the wrong way, a late output, or a
    previous decision the same way: no decision."""
    up = sign > 0
    d = judge(ramp(T_REL + 1e-6, up), sign)
    assert d.time_s == pytest.approx(1e-6, rel=1e-3) and not d.held and d.why == "decided"
    dip = ramp(3.7 * T, up) - ramp(T_REL + 0.3e-6, up) + ramp(T_REL + 1e-6, up)   # right, wrong, right
    assert judge(dip, sign).time_s == pytest.approx(1e-6, rel=1e-3)                 # the last crossing
    assert judge(ramp(T_REL + 1e-6, not up), sign).time_s is None                   # the wrong way
    late = judge(ramp(4.6 * T, up), sign)
    assert late.time_s is None and late.why.startswith("no decision by the read instant")
    same = judge(ramp(3.2 * T, up), sign, control=flat(0 if up else VDDA))         # previous the same way
    assert same.time_s is None and "previous decision not clean" in same.why


@pytest.mark.parametrize("sign", [1, -1])
def test_a_held_answer_counts_only_with_its_control_run(sign):
    """An output already at the answer at the release that stays there to the read: held (time
    0.0, held True) when the control run is clean the other way at the read instant; no decision
    when the control gives the same answer or when there is no control run."""
    up = sign > 0
    v = ramp(3.8 * T, up)                       # answered during eq, before the release
    other, same = flat(0.0 if up else VDDA), flat(VDDA if up else 0.0)
    d = judge(v, sign, control=other, t_input=3.5 * T)
    assert d.time_s == 0.0 and d.held and d.why.startswith("held")
    assert d.from_input_s == pytest.approx(0.3 * T, rel=1e-3)     # information: when it crossed
    stuck = judge(v, sign, control=same)
    assert stuck.time_s is None and not stuck.held and "fails its control run" in stuck.why
    alone = judge(v, sign)
    assert alone.time_s is None and "without its control run" in alone.why
    # a crossing between two time points on either side of the release is placed by
    # interpolation: before the release, held; after it, a decision of its own
    for t_cross, held in ((T_REL - 50e-9, True), (T_REL + 50e-9, False)):
        tc = np.array([0.0, T_REL - 100e-9, T_REL + 100e-9, T_READ + 1e-8])
        vc = np.array([0.0, 0.0, VDDA, VDDA]) if up else np.array([VDDA, VDDA, 0.0, 0.0])
        tc[1:3] += t_cross - T_REL
        got = judge_decision(tc, vc, sign, VDDA, T, control=other)
        assert got.held == held and (got.time_s == 0.0 if held else got.time_s == pytest.approx(50e-9, rel=1e-6))


@pytest.mark.parametrize("sign", [1, -1])
def test_clean_levels_just_past_their_limits(sign):
    """10 % / 90 % of vdda, just inside and just outside, for the read instant, the previous
    decision and the control run."""
    up = sign > 0
    lo, hi = judge_checks.CLEAN_LOW * VDDA, judge_checks.CLEAN_HIGH * VDDA
    eps = 1e-3 * VDDA
    right_in, right_out = (hi + eps, hi - eps) if up else (lo - eps, lo + eps)
    other_in, other_out = (lo - eps, lo + eps) if up else (hi + eps, hi - eps)

    def wave(prev: float, end: float) -> np.ndarray:
        # prev until 3.9T, then end (crossing mid at 4T + 1 us, a decision)
        return np.where(TW < T_REL + 1e-6, prev, end) * 1.0
    assert judge(wave(other_in, right_in), sign).time_s is not None
    assert judge(wave(other_in, right_out), sign).time_s is None          # not clean at the read
    assert judge(wave(other_out, right_in), sign).time_s is None          # previous not clean
    held = np.where(TW < 3.8 * T, other_in, right_in) * 1.0
    assert judge(held, sign, control=flat(other_in)).held
    assert judge(held, sign, control=flat(other_out)).time_s is None      # control not clean


def test_a_judge_that_cannot_read_fails():
    """A waveform or control run that ends before the read instant raises: never a pass."""
    short = TW < T_READ - 1e-7
    with pytest.raises(ngspice.SimError):
        judge_decision(TW[short], ramp(T_REL + 1e-6, True)[short], 1, VDDA, T)
    with pytest.raises(ngspice.SimError):
        judge(ramp(3.8 * T, True), 1, control=(TW[short], np.zeros(short.sum())))


def test_every_reason_is_named():
    """A stuck-high output on a rising test: its previous decision is not low, and its held
    answer fails its control run; both are said."""
    d = judge(np.full_like(TW, VDDA), 1, control=flat(VDDA))
    assert d.time_s is None and "previous decision not clean" in d.why and "fails its control run" in d.why
