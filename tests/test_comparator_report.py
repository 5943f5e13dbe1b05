"""The comparator's sign-off judgements and report, on made-up figures: worst cases in either
order, one place failing among passing ones, each edge on its own, power counted once, the
figures file written rounded (the same text when written again)."""
from __future__ import annotations

import math

import pytest
import yaml

from comparator import comparator_benches as cb
from comparator import comparator_signoff as cs
from comparator.comparator_checks import Decision
from yokeshift import spec, unmet

LIM_MV = float(spec.row("comparator_offset")["max_abs_mv"])
BUDGET_S = cs.decision_budget_s()
TOL_MV = cs.comparator_checks.AGREE_TOL_MV


MISS = "no decision by the read instant 2.04345e-05 s: out = 0.3 V"


def decided(t: float | None) -> Decision:
    return Decision(t, False, "decided") if t is not None else Decision(None, False, MISS)


def decisions(rise, fall, strict=None) -> dict:
    """decision_time's answer with the judged reading's rise and fall (a number: decided; None:
    no decision; or a Decision), and the strict reading's (default: the same)."""
    judged = {e: t if isinstance(t, Decision) else decided(t) for e, t in (("rise", rise), ("fall", fall))}
    return cb.decision_result(judged, dict(strict or judged), {"rise": 0.0, "fall": 0.6})


def entry(offsets, rise=1e-6, fall=2e-6, second=None, at_bound=(), idd=(3e-7, 4e-7)) -> dict:
    """A condition's measured entry as sign-off keeps it; both previous-decision signs get the
    same offsets here (the row is judged on the worse of the two, here the same)."""
    runs = {p: cb.OffsetRun("tt_27C", list(offsets), list(at_bound), p) for p in cb.PREV_LSB}
    first = cb.BothSigns("tt_27C", runs[2.0], runs[-2.0])
    e = {"offset_mv": first.worst_mv, "offset_plus_mv": list(offsets), "offset_minus_mv": list(offsets),
         "at_bound": first.failed, "first": first,
         "decision_time_s": decisions(rise, fall),
         "current": {"idd_a": max(idd), "largest_input": "b" if idd[1] >= idd[0] else "a",
                     "by_input_a": {"a": idd[0], "b": idd[1]}, "ibias_a": 2e-8}}
    if second is not None:
        sw = {p: cb.SweepRun("tt_27C", list(second), [i for i, x in enumerate(second) if math.isnan(x)],
                             cb.SWEEP_RESOLUTION_MV, p) for p in cb.PREV_LSB}
        e["second"] = cb.BothSigns("tt_27C", sw[2.0], sw[-2.0])
    return e


def doc_of(meas: dict) -> dict:
    d = cs.figures_doc("ci", meas, {"drc": {"passed": True}}, "ci@test")
    d["figures"]["layout"] = {}
    return d


def test_decision_budget_is_the_unmet_lists():
    assert BUDGET_S == pytest.approx(0.5 / spec.clock_hz())
    assert {m.limit for m in unmet.budget_measures("comparator_decision")} == {BUDGET_S}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_decision_just_past_the_budget_fails_that_edge_alone(edge, view):
    other = {"rise": "fall", "fall": "rise"}[edge]
    meas = {v: {"tt_27C": entry([0.1] * 40), "ss_0C": entry([0.1] * 40)} for v in ("schematic", "extracted")}
    meas[view]["ss_0C"]["decision_time_s"][edge] = BUDGET_S * (1 + 1e-3)
    v = cs.decision_verdicts(meas)
    assert not v[f"{view} {edge}"].passed and v[f"{view} {edge}"].worst_condition == "ss_0C"
    assert v[f"{view} {other}"].passed
    meas[view]["ss_0C"]["decision_time_s"][edge] = BUDGET_S * (1 - 1e-3)
    assert cs.decision_verdicts(meas)[f"{view} {edge}"].passed


def test_no_decision_fails_and_is_written_nan():
    meas = {"schematic": {"tt_27C": entry([0.1] * 40, rise=None)}}
    assert not cs.decision_verdicts(meas)["schematic rise"].passed
    b = doc_of(meas)["budgets"]["comparator_decision"]["views"]["schematic"]["conditions"]["tt_27C"]
    assert math.isnan(b["decision_time_rise_s"]) and b["decision_time_fall_s"] == 2e-6


def test_held_and_strict_decisions_are_written_and_reported():
    """A held judged answer is 0.0 under budgets and held in the figures, "held" in the report;
    the strict reading stands beside it, its miss said plainly; a held answer failing its
    control run is no decision (NaN, FAIL)."""
    held = Decision(0.0, True, "held from the release; control run out = 0.0001 V, the other answer", 2.0e-6)
    failed = Decision(None, False, "held answer fails its control run: with the input kept at the previous sign "
                                   "out = 0.6 V at the read instant, not the other answer")
    meas = {"schematic": {"tt_27C": entry([0.1] * 40), "ss_0C": entry([0.1] * 40)}}
    meas["schematic"]["tt_27C"]["decision_time_s"] = decisions(held, 1e-6, strict={"rise": decided(None),
                                                                                   "fall": decided(1.5e-6)})
    meas["schematic"]["ss_0C"]["decision_time_s"] = decisions(failed, 1e-6)
    d = doc_of(meas)
    b = d["budgets"]["comparator_decision"]["views"]["schematic"]["conditions"]
    assert b["tt_27C"]["decision_time_rise_s"] == 0.0 and math.isnan(b["ss_0C"]["decision_time_rise_s"])
    f = d["figures"]["schematic"]["tt_27C"]["decision"]
    assert f["rise"]["judged"]["held"] is True and f["rise"]["judged"]["time_s"] == 0.0
    assert f["rise"]["strict"]["held"] is False and math.isnan(f["rise"]["strict"]["time_s"])
    assert f["fall"]["strict"]["time_s"] == 1.5e-6 and f["rise"]["control_out_v"] == 0.0
    v = cs.decision_verdicts(meas)
    assert not v["schematic rise"].passed and v["schematic fall"].passed
    text = cs.report(d, meas, cs.offset_verdicts(meas), v)
    assert "| schematic | tt_27C | held | no decision by the read instant | 1.00 us | 1.50 us | pass |" in text
    assert ("| schematic | ss_0C | no decision (held answer fails its control run) | "
            "no decision (held answer fails its control run) | 1.00 us | 1.00 us | FAIL |") in text
    # the budget's figure must be the judged reading's
    meas["schematic"]["tt_27C"]["decision_time_s"]["rise"] = 1e-6
    with pytest.raises(cs.SignoffError):
        doc_of(meas)


@pytest.mark.parametrize("order", [(1e-6, 2.2e-6), (2.2e-6, 1e-6)])
def test_worst_decision_is_the_longest_in_either_order(order):
    meas = {"schematic": {"tt_0C": entry([0.1] * 40, rise=order[0]), "ff_70C": entry([0.1] * 40, rise=order[1])}}
    v = cs.decision_verdicts(meas)["schematic rise"]
    assert v.worst == 2.2e-6 and v.worst_condition == ("ff_70C" if order[1] > order[0] else "tt_0C")


@pytest.mark.parametrize("bad_index", [0, 3])
@pytest.mark.parametrize("sign", [1, -1])
def test_second_method_one_sample_past_the_tolerance_fails(bad_index, sign):
    first = [0.1, -0.2, 0.3, 0.05]
    second = list(first)
    second[bad_index] += sign * TOL_MV * 1.05
    meas = {"schematic": {"tt_27C": entry(first * 10, second=second)}}
    c = cs.second_method_check(meas, "ci@test")
    assert not c["passed"] and f"sample {bad_index}" in c["detail"] and "1 of 4" in c["detail"]
    second[bad_index] = first[bad_index] + sign * TOL_MV * 0.95
    assert cs.second_method_check({"schematic": {"tt_27C": entry(first * 10, second=second)}}, "r")["passed"]


def test_second_method_flagged_or_at_bound_sample_never_agrees():
    first = [0.1, -0.2]
    assert not cs.second_method_check({"schematic": {"tt_27C": entry(first * 20, second=[0.1, math.nan])}},
                                      "r")["passed"]
    assert not cs.second_method_check({"schematic": {"tt_27C": entry(first * 20, second=[0.1, -0.2],
                                                                     at_bound=[1])}}, "r")["passed"]
    assert not cs.second_method_check({"schematic": {"tt_27C": entry(first * 20)}}, "r")["passed"]  # ran nowhere


def test_search_bound_check_names_the_place():
    meas = {"schematic": {"tt_27C": entry([0.1] * 40)}, "extracted": {"ss_0C": entry([0.1] * 40, at_bound=[7])}}
    c = cs.search_bound_check(meas, "r")
    assert not c["passed"] and "extracted ss_0C: samples [7]" in c["detail"]
    assert cs.search_bound_check({"schematic": {"tt_27C": entry([0.1] * 40)}}, "r")["passed"]


@pytest.mark.parametrize("idd", [(3e-7, 4.5e-7), (4.5e-7, 3e-7)])
def test_power_is_vdda_times_the_largest_supply_current_counted_once(idd):
    d = doc_of({"schematic": {"tt_27C": entry([0.1] * 40, idd=idd)}})
    f = d["figures"]["schematic"]["tt_27C"]
    assert f["idd_a"] == 4.5e-7
    assert f["power_w"] == pytest.approx(spec.supply_v("vdda") * 4.5e-7)   # Ib not added again


@pytest.mark.parametrize("order", [(0.2, -1.3, 0.5), (-1.3, 0.5, 0.2), (0.5, 0.2, -1.3)])
def test_report_names_the_greatest_magnitude_in_any_order(order):
    meas = {"schematic": {"tt_27C": entry(list(order) * 10 + [0.0] * 10)}}
    d = doc_of(meas)
    text = cs.report(d, meas, cs.offset_verdicts(meas), cs.decision_verdicts(meas))
    row = next(l for l in text.splitlines() if l.startswith("| schematic | tt_27C | 1.300"))
    assert "FAIL" in row
    assert "worst -1.3 mV at tt_27C" in text
    assert "Second method, judged per sample: FAIL" in text and "Search bound, judged per sample: pass" in text


def test_figures_are_rounded_and_written_the_same_again():
    meas = {"schematic": {"tt_27C": entry([0.123456789] * 40, rise=1.23456789e-6, second=[0.1234] * 10,
                                          idd=(3.123456789e-7, 1e-7))}}
    d = doc_of(meas)
    c = d["rows"]["comparator_offset"]["views"]["schematic"]["conditions"]["tt_27C"]
    assert c["offset_mv"][0] == 0.1235
    assert d["budgets"]["comparator_decision"]["views"]["schematic"]["conditions"]["tt_27C"][
        "decision_time_rise_s"] == 1.235e-6
    assert d["figures"]["schematic"]["tt_27C"]["idd_a"] == 3.12346e-7
    a = yaml.safe_dump(d, sort_keys=False, width=120, default_flow_style=None)
    assert yaml.safe_dump(yaml.safe_load(a), sort_keys=False, width=120, default_flow_style=None) == a
    assert yaml.safe_dump(doc_of(meas), sort_keys=False, width=120, default_flow_style=None) == a
    unmet.check_figures(yaml.safe_load(a), "comparator")   # the unmet list reads it


def test_signoff_conditions_hold_the_six_pairs_and_the_ci_conditions():
    s = cs.conditions("signoff", "schematic")
    assert set(spec.all_conditions()) <= set(s) and set(spec.ci_conditions()) <= set(s)
    assert cs.conditions("ci", "extracted") == cs.conditions("ci", "schematic") == spec.ci_conditions()
    with pytest.raises(ValueError):
        cs.conditions("nomode", "schematic")
    with pytest.raises(ValueError):
        cs.conditions("ci", "noview")
