"""Judging figures: edges of the limit on both sides, aggregation, and every way to fail."""
from __future__ import annotations

import math

import pytest

from yokeshift import checks, spec

LIMIT = float(spec.row("comparator_offset")["max_abs_mv"])   # mV, the comparator offset row
PAST, INSIDE = LIMIT * (1 + 1e-4), LIMIT * (1 - 1e-4)
SIX = [c.name for c in spec.all_conditions()]


def all_six(value: float = 0.1, n: int = 3) -> dict[str, list[float]]:
    return {c: [value] * n for c in SIX}


@pytest.mark.parametrize("x,passed", [(INSIDE, True), (-INSIDE, True), (PAST, False),
                                      (-PAST, False), (LIMIT, False), (-LIMIT, False), (0.0, True)])
def test_abs_max_edges(x, passed):
    v = checks.judge_abs_max({"tt_0C": [0.1, x, -0.1]}, LIMIT, ["tt_0C"])
    assert v.passed is passed
    assert v.worst == x if abs(x) > 0.1 else v.worst in (0.1, -0.1)
    assert bool(v.reasons) is (not passed)


@pytest.mark.parametrize("bad", [PAST, -PAST])
@pytest.mark.parametrize("where", ["tt_0C", "ss_70C", "ff_70C"])
def test_one_condition_failing_fails_the_row(bad, where):
    figs = all_six(0.5)
    figs[where] = [0.5, bad, 0.2]
    v = checks.judge_abs_max(figs, LIMIT, SIX)
    assert not v.passed
    assert (v.worst, v.worst_condition, v.worst_index) == (bad, where, 1)
    assert any(r.startswith(where) for r in v.reasons)
    assert all(v.per_condition[c] == 0.5 for c in SIX if c != where)


@pytest.mark.parametrize("x,passed", [(INSIDE, True), (-INSIDE, True), (PAST, False), (-PAST, False),
                                      (LIMIT, True), (-LIMIT, True), (0.0, True), (math.nan, False)])
def test_abs_max_inclusive_edges(x, passed):
    """strict=False: |x| <= limit ("within a quarter LSB"): at the limit passes, either sign."""
    v = checks.judge_abs_max({"tt_0C": [0.1, x, -0.1]}, LIMIT, ["tt_0C"], strict=False, unit="mV")
    assert v.passed is passed and bool(v.reasons) is (not passed)
    if not passed and not math.isnan(x):
        assert v.worst == x and f"tt_0C: 1 of 3 samples fail |x| <= {LIMIT:g} mV" in v.reasons[0]


@pytest.mark.parametrize("strict", [True, False])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("sign", [1, -1])   # greatest |x| negative (max of signed misses it), then positive (min does)
def test_abs_max_worst_is_greatest_magnitude_either_strictness(strict, order, sign):
    vals = [[0.5 * sign, -0.9 * sign], [0.7 * sign, 0.2 * sign]]
    by = {"tt_0C": vals[order[0]], "ff_70C": vals[order[1]]}
    v = checks.judge_abs_max(by, 0.8, list(by), strict=strict)
    where = "tt_0C" if order[0] == 0 else "ff_70C"
    assert not v.passed and (v.worst, v.worst_condition, v.worst_index) == (-0.9 * sign, where, 1)
    assert len(v.reasons) == 1 and v.reasons[0].startswith(f"{where}: 1 of 2")


@pytest.mark.parametrize("samples,worst,index", [
    ([0.2, -0.9], -0.9, 1), ([-0.9, 0.2], -0.9, 0),   # min-of-signed would also give -0.9 ...
    ([0.9, -0.2], 0.9, 0), ([-0.2, 0.9], 0.9, 1),     # ... but not here; max-of-signed fails above
])
def test_worst_is_greatest_magnitude_in_either_order(samples, worst, index):
    v = checks.judge_abs_max({"ss_0C": samples}, LIMIT, ["ss_0C"])
    assert v.passed and (v.worst, v.worst_index) == (worst, index)
    assert v.per_condition == {"ss_0C": worst}


@pytest.mark.parametrize("order", [("tt_0C", "ff_70C"), ("ff_70C", "tt_0C")])
def test_worst_across_conditions_in_either_order(order):
    data = {"tt_0C": [0.3, -0.4], "ff_70C": [-1.0, 0.05]}
    v = checks.judge_abs_max({c: data[c] for c in order}, LIMIT, list(order))
    assert (v.worst, v.worst_condition, v.worst_index) == (-1.0, "ff_70C", 0)
    assert v.per_condition == {"tt_0C": -0.4, "ff_70C": -1.0}
    v = checks.judge_abs_max({c: data[c] for c in order}, 0.99, list(order))
    assert not v.passed and v.worst_condition == "ff_70C"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_judge_max_and_min_pick_the_failing_side(order):
    vals = [[2e-6, 5e-6], [3e-6, 1e-6]]
    by = {"tt_0C": vals[order[0]], "ss_0C": vals[order[1]]}
    hi = checks.judge_max(by, 4e-6, ["tt_0C", "ss_0C"])
    assert not hi.passed and (hi.worst, hi.worst_condition) == (5e-6, "tt_0C" if order[0] == 0 else "ss_0C")
    lo = checks.judge_min(by, 0.5e-6, ["tt_0C", "ss_0C"])
    assert lo.passed and lo.worst == 1e-6
    assert not checks.judge_min(by, 1.5e-6).passed
    assert checks.judge_max(by, 5e-6).passed  # <= at the limit passes


def test_strict_max_and_min():
    assert checks.judge_max({"tt_37C": 0.999}, 1.0, ["tt_37C"], strict=True).passed
    assert not checks.judge_max({"tt_37C": 1.0}, 1.0, ["tt_37C"], strict=True).passed
    assert checks.judge_max({"tt_37C": 1.0}, 1.0, ["tt_37C"]).passed
    assert not checks.judge_min({"tt_27C": 7.0}, 7.0, strict=True).passed
    assert checks.judge_min({"tt_27C": 7.0}, 7.0).passed
    assert not checks.judge_min({"tt_27C": [7.5, 6.99]}, 7.0).passed


def test_missing_condition_fails():
    figs = all_six()
    del figs["ss_0C"]
    v = checks.judge_abs_max(figs, LIMIT, SIX)
    assert not v.passed and v.missing == ["ss_0C"] and "missing condition ss_0C" in v.reasons


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "0.1", True, [0.1]])
def test_non_number_fails(bad):
    v = checks.judge_abs_max({"tt_0C": [0.1, bad, 0.2]}, LIMIT, ["tt_0C"])
    assert not v.passed and any("sample 1" in r for r in v.reasons)
    # the clean samples are still judged and reported
    assert v.worst == 0.2


def test_nan_alone_fails_in_max_and_min():
    assert not checks.judge_max({"tt_37C": [math.nan]}, 1.0, ["tt_37C"]).passed
    assert not checks.judge_min({"tt_27C": [math.nan]}, 7.0, ["tt_27C"]).passed


def test_empty_and_garbled_lists_fail():
    assert not checks.judge_abs_max({"tt_0C": []}, LIMIT, ["tt_0C"]).passed
    assert not checks.judge_abs_max({"tt_0C": "0.1"}, LIMIT, ["tt_0C"]).passed
    assert not checks.judge_abs_max({"tt_0C": None}, LIMIT, ["tt_0C"]).passed
    assert not checks.judge_abs_max({}, LIMIT, []).passed  # nothing at all is not a pass


@pytest.mark.parametrize("n", [39, 41, 0])
def test_wrong_sample_count_fails(n):
    figs = all_six(0.1, 40)
    figs["ff_0C"] = [0.1] * n
    v = checks.judge_abs_max(figs, LIMIT, SIX, required_count=40)
    assert not v.passed


def test_right_sample_count_passes_and_where_reads_well():
    figs = all_six(0.1, 40)
    figs["ss_0C"][17] = -1.0
    v = checks.judge_abs_max(figs, LIMIT, SIX, required_count=40, unit="mV")
    assert v.passed and v.judged == 6
    assert v.where("mV") == "worst -1 mV at ss_0C sample 17"


def test_extra_condition_that_fails_still_fails():
    figs = all_six(0.1)
    figs["tt_27C"] = [PAST]
    assert not checks.judge_abs_max(figs, LIMIT, SIX).passed


@pytest.mark.parametrize("judge", [checks.judge_max, checks.judge_min, checks.judge_abs_max])
def test_nan_with_a_meaning_fails_and_says_it(judge):
    v = judge({"tt_0C": [1e-6, math.nan], "ss_0C": math.nan}, 2e-6, ["tt_0C", "ss_0C"], nan_means="no decision")
    assert not v.passed
    assert "tt_0C sample 1: no decision (NaN)" in v.reasons and "ss_0C: no decision (NaN)" in v.reasons
    # without a meaning a NaN is still a failure, as any non-number
    v = judge({"tt_0C": math.nan}, 2e-6, ["tt_0C"])
    assert not v.passed and "not a finite number" in v.reasons[0]


def test_bare_number_is_one_sample_with_no_index():
    v = checks.judge_max({"tt_0C": 1e-6, "ss_0C": 3e-6}, 2e-6, ["tt_0C", "ss_0C"], unit="s")
    assert not v.passed and (v.worst, v.worst_condition, v.worst_index) == (3e-6, "ss_0C", None)
    assert v.where("s") == "worst 3e-06 s at ss_0C"
    assert "ss_0C: 1 of 1 samples fail x <= 2e-06 s, worst 3e-06 s" in v.reasons
