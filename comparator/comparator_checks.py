"""Comparator-specific judgements that are not rows of the specification."""
from __future__ import annotations

import math

# Two offset methods on the same circuit agree within 20 uV plus 5 %: enough to catch a
# factor of 2 or a swapped sign on any sample above 0.1 mV.
AGREE_ABS_MV = 0.02
AGREE_REL = 0.05


def methods_agree(first_mv: list[float], second_mv: list[float]) -> bool:
    """Sample-by-sample agreement of two offset methods (same seeds, same order)."""
    if len(first_mv) != len(second_mv) or not first_mv:
        return False
    for a, b in zip(first_mv, second_mv):
        if not (math.isfinite(a) and math.isfinite(b)):
            return False
        if abs(a - b) > AGREE_ABS_MV + AGREE_REL * max(abs(a), abs(b)):
            return False
    return True


def decision_in_time(times_s: dict[str, float | None], bit_time_s: float) -> bool:
    """Both edges decided within one bit cycle; a missing decision (None) fails."""
    if set(times_s) != {"rise", "fall"}:
        return False
    return all(t is not None and math.isfinite(t) and 0 <= t <= bit_time_s for t in times_s.values())
