"""Comparator-specific judgements that are not rows of the specification: the two offset
methods' agreement, and the decision bench's judge (judge_decision)."""
from __future__ import annotations

import math
from collections.abc import Collection, Sequence
from dataclasses import dataclass

import numpy as np

from .comparator_benches import (BISECTION_RESOLUTION_MV, SWEEP_RESOLUTION_MV, T_EDGE, _last_crossing, _value_at,
                                 read_instant)

# Margin for the simulator's numerical noise near the trip: none needed. Measured on the
# previous arrangement (pre/pre_b clocks) at tt 27 C: reltol 1e-5 and a 10 ns step (against
# 1e-3 and 50 ns) moved method 2's trips by at most 0.63 uV (5 samples). On the present
# arrangement (100 ns step): 100 ns and 50 ns give the same method 1 offsets to the digit on
# 5 samples at ss 0 C and ff 70 C, both signs (comparator_benches.T_STEP); the reltol test is
# not yet repeated on it.
NUMERICAL_MARGIN_MV = 0.0


def agreement_tolerance_mv(bisection_bracket_mv: float, sweep_spacing_mv: float,
                           margin_mv: float = NUMERICAL_MARGIN_MV) -> float:
    """Largest |method 1 - method 2| on one sample when both found the same single trip.

    Method 1 (bisection) ends with the trip inside its last bracket (16 mV / 2**12) and reports
    the bracket's centre: within half a bracket of the trip. Method 2 (level sweep) ends with
    the trip between two adjacent levels one spacing apart and interpolates between them, so
    its answer lies in that pair too: within one spacing of the trip. The two differ by at most
    half a bracket plus one spacing, plus the stated margin for numerical noise.
    """
    return bisection_bracket_mv / 2 + sweep_spacing_mv + margin_mv


AGREE_TOL_MV = agreement_tolerance_mv(BISECTION_RESOLUTION_MV, SWEEP_RESOLUTION_MV)


@dataclass(frozen=True)
class Agreement:
    per_sample: list[bool]     # sample i: both methods measured it and they agree
    tolerance_mv: float
    worst_mv: float            # largest |first - second|; NaN when a sample has no number
    worst_index: int | None

    @property
    def passed(self) -> bool:
        return bool(self.per_sample) and all(self.per_sample)

    @property
    def disagreeing(self) -> list[int]:
        return [i for i, ok in enumerate(self.per_sample) if not ok]


def agreement(first_mv: Sequence[float], second_mv: Sequence[float],
              second_resolution_mv: float = SWEEP_RESOLUTION_MV, failed: Collection[int] = ()) -> Agreement:
    """Per sample (same seeds, same order): do the two offset methods agree?

    The tolerance is agreement_tolerance_mv(method 1's bracket, second_resolution_mv).
    `failed` lists samples either method could not measure (method 1's at_bound, method 2's
    flagged): they never agree, nor does a NaN. Counts that differ pair nothing: every sample
    disagrees. No samples is no agreement (passed is False).
    """
    tol = agreement_tolerance_mv(BISECTION_RESOLUTION_MV, second_resolution_mv)
    if len(first_mv) != len(second_mv):
        return Agreement([False] * max(len(first_mv), len(second_mv)), tol, math.nan, None)
    diffs = [abs(a - b) if i not in failed and math.isfinite(a) and math.isfinite(b) else math.nan
             for i, (a, b) in enumerate(zip(first_mv, second_mv))]
    per_sample = [math.isfinite(d) and d <= tol for d in diffs]
    worst_index = next((i for i, d in enumerate(diffs) if not math.isfinite(d)), None)
    if worst_index is None and diffs:
        worst_index = max(range(len(diffs)), key=diffs.__getitem__)
    worst = math.nan if worst_index is None else diffs[worst_index]
    return Agreement(per_sample, tol, worst, worst_index)


def methods_agree(first_mv: Sequence[float], second_mv: Sequence[float], failed: Collection[int] = ()) -> bool:
    """Every sample agrees (agreement, at method 2's resolution); an empty list never agrees."""
    return agreement(first_mv, second_mv, failed=failed).passed



@dataclass(frozen=True)
class SignedAgreement:
    """The two methods compared after each previous-decision sign: +2 LSB and -2 LSB."""
    plus: Agreement
    minus: Agreement

    @property
    def passed(self) -> bool:
        return self.plus.passed and self.minus.passed

    @property
    def disagreeing(self) -> list[int]:
        """Samples that disagree after either sign."""
        return sorted(set(self.plus.disagreeing) | set(self.minus.disagreeing))


def agreement_both_signs(first, second) -> SignedAgreement:
    """Method 1 against method 2 (comparator_benches.BothSigns of each), sign by sign: the
    worse-of-two values are not compared, since the two methods may pick different signs for
    a sample whose two offsets are nearly equal in size. A sample failed by either method
    after a sign never agrees for that sign."""
    out = []
    for sign in ("plus", "minus"):
        a, b = getattr(first, sign), getattr(second, sign)
        if a.prev_lsb != b.prev_lsb:
            raise ValueError(f"{sign}: previous decisions differ ({a.prev_lsb} and {b.prev_lsb} LSB)")
        failed = set(getattr(a, "at_bound", [])) | set(getattr(a, "flagged", [])) \
            | set(getattr(b, "at_bound", [])) | set(getattr(b, "flagged", []))
        resolution = getattr(b, "resolution_mv", SWEEP_RESOLUTION_MV)
        out.append(agreement(a.offsets_mv, b.offsets_mv, resolution, failed=sorted(failed)))
    return SignedAgreement(*out)


# --- decision time ------------------------------------------------------------------------------

# The decision judged: the one of clock 4 (comparator_tdec.spice.j2), after clock 3's decision on
# the other sign; the equalizer releases it at 4T.
DECISION_CLOCK = 4
CLEAN_LOW, CLEAN_HIGH = 0.1, 0.9     # a clean level: below 10 % or above 90 % of vdda


@dataclass(frozen=True)
class Decision:
    """One edge of one reading of the decision bench, as judge_decision finds it.

    time_s: from the release of the equalizer (4T) to the last crossing of vdda/2 toward the
    answer; 0.0 for a held answer (held True); None: no decision (a failure).
    held: the output was already on the answer's side at the release, stayed there to the read
    instant, and the control run gave the other answer: counted, with no time of its own.
    why: "decided", "held: ..." or why there is no decision (every reason found, "; " apart).
    from_input_s: information only: the last right-way crossing of vdda/2 after the input began
    to move (t_input), from that instant; None when there is no answer or no such crossing.
    """
    time_s: float | None
    held: bool
    why: str
    from_input_s: float | None = None


def _clean(v: float, high: bool, vdda: float) -> bool:
    return v > CLEAN_HIGH * vdda if high else v < CLEAN_LOW * vdda


def judge_decision(t: np.ndarray, v: np.ndarray, sign: int, vdda: float, t_clk: float, t_edge: float = T_EDGE,
                   control: tuple[np.ndarray, np.ndarray] | None = None,
                   t_input: float | None = None) -> Decision:
    """Judge the clock-4 decision on `out` (t, v) for an overdrive of `sign` (+1 rising answer,
    -1 falling), after clock 3's decision on -sign * vref/4 (comparator_tdec.spice.j2).

    - The previous decision must be clean the other way at its read instant 3.5T - 2tr.
    - The answer must be clean the right way at the read instant 4.5T - 2tr, else "no decision
      by the read instant".
    - Decided: the time from the release (4T) to the last crossing of vdda/2 toward the answer
      within [4T, 4.5T - 2tr] (an output at the answer at the release that leaves it and comes
      back is timed at its return: its answer was made then).
    - Held: no such crossing, the output on the answer's side from the release to the read
      instant: it counts only when the control run `control` (the same bench with the input
      kept at -sign * vref/4 through the decision) is clean the other way at the read instant;
      then time_s is 0.0 and held is True. Without a control run, or when the control gives
      the same answer (the output does not depend on the input), there is no decision.
    Every failed condition is named in `why`. t_input: when the bench's input begins to move
    toward the overdrive (for from_input_s, information only).
    """
    rising = sign > 0
    mid = vdda / 2
    t_rel = DECISION_CLOCK * t_clk
    t_prev = read_instant(DECISION_CLOCK - 1, t_clk, t_edge)
    t_read = read_instant(DECISION_CLOCK, t_clk, t_edge)
    reasons = []
    v_prev, v_end = _value_at(t, v, t_prev), _value_at(t, v, t_read)
    if not _clean(v_prev, not rising, vdda):
        reasons.append(f"previous decision not clean the other way at {t_prev:.6g} s: out = {v_prev:.4g} V")
    held = False
    time_s = None
    if not _clean(v_end, rising, vdda):
        reasons.append(f"no decision by the read instant {t_read:.6g} s: out = {v_end:.4g} V")
    else:
        tc = _last_crossing(t, v, mid, t_rel, t_read, rising)
        if tc is not None:
            time_s = tc - t_rel
        else:
            # no crossing toward the answer after the release: the output was on the answer's
            # side at the release (the level of eq equals the answer); (a) it must stay there
            m = (t > t_rel) & (t < t_read)
            seg = np.concatenate([[_value_at(t, v, t_rel)], v[m], [v_end]])
            if not bool(np.all(seg > mid if rising else seg < mid)):
                reasons.append("no crossing of vdda/2 toward the answer after the release")
            elif control is None:
                reasons.append("held answer (on the answer's side from the release) without its control run")
            else:
                # (b) the same bench with the input kept at the previous sign gives the other answer
                v_c = _value_at(control[0], control[1], t_read)
                if _clean(v_c, not rising, vdda):
                    held, time_s = True, 0.0
                else:
                    reasons.append(f"held answer fails its control run: with the input kept at the previous sign "
                                   f"out = {v_c:.4g} V at the read instant, not the other answer")
    if reasons:
        return Decision(None, False, "; ".join(reasons))
    from_input = None
    if t_input is not None:
        tc_in = _last_crossing(t, v, mid, t_input, t_read, rising)
        from_input = None if tc_in is None else tc_in - t_input
    if held:
        v_c = _value_at(control[0], control[1], t_read)
        return Decision(0.0, True, f"held from the release; control run out = {v_c:.4g} V, the other answer",
                        from_input)
    return Decision(time_s, False, "decided", from_input)
