"""Comparator-specific judgements that are not rows of the specification."""
from __future__ import annotations

import math
from collections.abc import Collection, Sequence
from dataclasses import dataclass

from .comparator_benches import BISECTION_RESOLUTION_MV, SWEEP_RESOLUTION_MV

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
