"""Judging measured figures against the specification's limits.

Every judge takes figures keyed by condition name ('ss_0C') and returns a Verdict.
Anything that is not a clean measurement fails with a reason, never passes:
a missing required condition, an empty sample list, a NaN, infinity or non-number,
or a sample count other than the one required.

    judge_abs_max  |x| < limit (strict, as "|offset| < 1.17 mV", "|DNL| < 1 LSB"),
                   or |x| <= limit with strict=False (as "within a quarter LSB")
    judge_max      x <= limit (or x < limit with strict=True, as "power < 1 uW")
    judge_min      x >= limit (or x > limit with strict=True)

The worst sample is the one farthest on the failing side: greatest |x| for
judge_abs_max, greatest x for judge_max, least x for judge_min. Ties keep the first
found (conditions in the order given, samples in order).

Where a NaN has a meaning (a decision time or a conversion that never ended), the judge
is given it as `nan_means` and the reason says so ("ss_0C: no decision within the cycle (NaN)").
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Any, Callable, Mapping, Sequence


@dataclass
class Verdict:
    """The outcome of one judge.

    worst is the signed sample value at the worst place (None if nothing was judged);
    worst_index is its place in the sample list (None where the figure was a bare number);
    per_condition holds each judged condition's worst signed value.
    """

    passed: bool
    limit: float
    test: str                                 # e.g. "|x| < 1.17"
    worst: float | None = None
    worst_condition: str | None = None
    worst_index: int | None = None
    per_condition: dict[str, float] = field(default_factory=dict)
    missing: list[str] = field(default_factory=list)
    reasons: list[str] = field(default_factory=list)
    judged: int = 0                           # conditions with at least one clean sample
    item: str = "sample"                      # what a list entry is ("code" for DNL and INL)
    first: int = 0                            # the number of a list's first entry (DNL: code 1)

    def where(self, unit: str = "") -> str:
        """'worst -1.4 mV at ss_0C sample 17' ('... at ss_0C' for a bare number), or ''
        when nothing was judged."""
        if self.worst is None:
            return ""
        u = f" {unit}" if unit else ""
        sample = "" if self.worst_index is None else f" {self.item} {self.worst_index + self.first}"
        return f"worst {self.worst:.6g}{u} at {self.worst_condition}{sample}"


def _is_number(x: Any) -> bool:
    # bool is an int in Python, but True is not a measurement
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _as_list(v: Any) -> list[Any] | None:
    """A sample list; a bare number counts as one sample; anything else is None."""
    if isinstance(v, (list, tuple)):
        return list(v)
    if isinstance(v, (int, float)) and not isinstance(v, bool):
        return [v]
    return None


def _judge(
    samples_by_condition: Mapping[str, Any],
    limit: float,
    required_conditions: Sequence[str] | None,
    required_count: int | None,
    badness: Callable[[float], float],
    ok: Callable[[float], bool],
    test: str,
    unit: str,
    nan_means: str | None,
    item: str = "sample",
    first: int = 0,
) -> Verdict:
    v = Verdict(passed=False, limit=limit, test=test, item=item, first=first)
    u = f" {unit}" if unit else ""
    required = list(required_conditions or [])
    v.missing = [c for c in required if c not in samples_by_condition]
    for c in v.missing:
        v.reasons.append(f"missing condition {c}")
    worst_bad = -math.inf
    # every condition given is judged, required or not: a failing extra figure is still a failure
    for cond, raw in samples_by_condition.items():
        samples = _as_list(raw)
        bare = not isinstance(raw, (list, tuple))
        if samples is None:
            v.reasons.append(f"{cond}: not a list of samples ({type(raw).__name__})")
            continue
        if not samples:
            v.reasons.append(f"{cond}: no samples")
            continue
        if required_count is not None and len(samples) != required_count:
            v.reasons.append(f"{cond}: {len(samples)} samples, {required_count} required")
        cond_bad, cond_worst, failing = -math.inf, None, 0
        for i, x in enumerate(samples):
            place = cond if bare else f"{cond} {item} {i + first}"
            if nan_means and isinstance(x, float) and math.isnan(x):
                v.reasons.append(f"{place}: {nan_means} (NaN)")
                continue
            if not _is_number(x):
                v.reasons.append(f"{place}: not a finite number ({x!r})")
                continue
            # each sample is tested on its own, so the verdict never rests on the worst alone
            failing += not ok(float(x))
            b = badness(float(x))
            if b > cond_bad:
                cond_bad, cond_worst = b, float(x)
            if b > worst_bad:
                worst_bad = b
                v.worst, v.worst_condition, v.worst_index = float(x), cond, None if bare else i
        if cond_worst is not None:
            v.per_condition[cond] = cond_worst
            v.judged += 1
            if failing or not ok(cond_worst):
                v.reasons.append(f"{cond}: {failing} of {len(samples)} samples fail {test}{u}, "
                                 f"worst {cond_worst:.6g}{u}")
    if not samples_by_condition:
        v.reasons.append("no figures at all")
    v.passed = not v.reasons
    return v


def judge_abs_max(
    samples_by_condition: Mapping[str, Any],
    limit: float,
    required_conditions: Sequence[str] | None = None,
    required_count: int | None = None,
    unit: str = "",
    nan_means: str | None = None,
    item: str = "sample",
    first: int = 0,
    strict: bool = True,
) -> Verdict:
    """Pass when every sample has |x| < limit (|x| <= limit with strict=False) at every condition
    (and all required are there). `item` and `first` name a list's entries in the verdict (DNL:
    "code", from code 1)."""
    ok = (lambda x: abs(x) < limit) if strict else (lambda x: abs(x) <= limit)
    return _judge(samples_by_condition, limit, required_conditions, required_count,
                  badness=abs, ok=ok, test=f"|x| {'<' if strict else '<='} {limit:g}", unit=unit,
                  nan_means=nan_means, item=item, first=first)


def judge_max(
    values_by_condition: Mapping[str, Any],
    limit: float,
    required_conditions: Sequence[str] | None = None,
    required_count: int | None = None,
    strict: bool = False,
    unit: str = "",
    nan_means: str | None = None,
) -> Verdict:
    """Pass when every value is <= limit (< with strict), e.g. decision time, power."""
    ok = (lambda x: x < limit) if strict else (lambda x: x <= limit)
    return _judge(values_by_condition, limit, required_conditions, required_count,
                  badness=lambda x: x, ok=ok, test=f"x {'<' if strict else '<='} {limit:g}", unit=unit,
                  nan_means=nan_means)


def judge_min(
    values_by_condition: Mapping[str, Any],
    limit: float,
    required_conditions: Sequence[str] | None = None,
    required_count: int | None = None,
    strict: bool = False,
    unit: str = "",
    nan_means: str | None = None,
) -> Verdict:
    """Pass when every value is >= limit (> with strict), e.g. ENOB, output high level."""
    ok = (lambda x: x > limit) if strict else (lambda x: x >= limit)
    return _judge(values_by_condition, limit, required_conditions, required_count,
                  badness=lambda x: -x, ok=ok, test=f"x {'>' if strict else '>='} {limit:g}", unit=unit,
                  nan_means=nan_means)
