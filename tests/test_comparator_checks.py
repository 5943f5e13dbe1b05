"""The comparator's own judgements: just past each limit, on each side, one item at a time."""
from __future__ import annotations

import math

import pytest

from comparator import comparator_signoff as cs
from comparator.comparator_checks import AGREE_ABS_MV, AGREE_REL, decision_in_time, methods_agree

T_BIT = 1 / 220e3


def test_decision_time_just_inside_and_just_past_the_bit_cycle():
    assert decision_in_time({"rise": T_BIT, "fall": 1e-6}, T_BIT)
    assert not decision_in_time({"rise": T_BIT * 1.0001, "fall": 1e-6}, T_BIT)
    assert not decision_in_time({"rise": 1e-6, "fall": T_BIT * 1.0001}, T_BIT)   # the other edge alone
    assert not decision_in_time({"rise": -1e-9, "fall": 1e-6}, T_BIT)            # before the cycle
    assert not decision_in_time({"rise": None, "fall": 1e-6}, T_BIT)             # no decision
    assert not decision_in_time({"rise": 1e-6, "fall": math.nan}, T_BIT)
    assert not decision_in_time({"rise": 1e-6}, T_BIT)                           # an edge missing


def test_methods_agree_just_inside_and_just_past_the_tolerance():
    a = 0.5
    tol = AGREE_ABS_MV + AGREE_REL * a
    assert methods_agree([a, 0.1], [a - tol * 0.99, 0.1])
    assert not methods_agree([a, 0.1], [a - tol * 1.2, 0.1])        # second below
    assert not methods_agree([a, 0.1], [a + tol * 1.2, 0.1])        # second above
    assert not methods_agree([0.1, a], [0.1, a + tol * 1.2])        # one sample of several
    assert not methods_agree([0.6, -0.4], [0.3, -0.2])              # a factor of 2
    assert not methods_agree([0.6, -0.4], [-0.6, 0.4])              # a swapped sign
    assert not methods_agree([0.6], [0.6, 0.1])                     # counts differ
    assert not methods_agree([], [])
    assert not methods_agree([math.nan], [math.nan])


@pytest.mark.parametrize("first,second", [([0.1, 0.9], [0.1, 0.5]), ([0.9, 0.1], [0.5, 0.1])])
def test_method_disagreement_is_the_greatest_in_either_order(first, second):
    meas = {"schematic": {"tt_27C": {"offset_mv": first, "offset_inn_mv": second}}}
    assert cs.method_disagreement_mv(meas)["schematic tt_27C"] == pytest.approx(0.4)


@pytest.mark.parametrize("order", [(0.2, -1.3, 0.5), (-1.3, 0.5, 0.2), (0.5, 0.2, -1.3)])
def test_report_names_the_greatest_magnitude_in_any_order(order):
    meas = {"schematic": {"tt_27C": {"offset_mv": list(order) * 10 + [0.0] * 10,
                                     "decision_time_s": {"rise": 1e-6, "fall": 2e-6},
                                     "current": {"idd_a": 1e-7, "ibias_a": 2e-8}}}}
    doc = cs.figures_doc("ci", meas, {"drc": {"passed": True}}, "test run")
    doc["figures"]["method_disagreement_mv"] = {}
    doc["figures"]["bit_time_s"] = T_BIT
    doc["figures"]["layout"] = {}
    text = cs.report(doc, meas, cs.offset_verdicts(meas))
    row = next(l for l in text.splitlines() if l.startswith("| schematic | tt_27C | 1.300"))
    assert "FAIL" in row
    assert "worst -1.3 mV at tt_27C" in text
