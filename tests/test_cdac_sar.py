"""The behavioural SAR loop (cdac/cdac_sar.py): code edges, DNL and INL of known weights, the
judge against the rows dnl and inl, worst-case aggregation and weights files (the plots:
test_cdac_plots.py)."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from cdac import cdac_sar as sar
from cdac.cdac_benches import DeadDut, Weights, WeightsFileError, load_weights, save_weights
from yokeshift import spec

LIMIT = {r: float(spec.row(r)["max_abs_lsb"]) for r in ("dnl", "inl")}


def binary(scale: float = 1 / 300, msb_extra_units: float = 0.0) -> Weights:
    """Binary weights of 1/300 V/V a unit (a termination unit of 1), the MSB `msb_extra_units` off."""
    bits = [2.0 ** k * scale for k in range(8)]
    bits[7] += msb_extra_units * scale
    return Weights(tuple(bits), scale, "test")


def flat(dnl: dict[int, float] | None = None, inl: dict[int, float] | None = None, label: str = "") -> sar.Linearity:
    """A Linearity of zeros with the given codes set (a checker case, no SAR run)."""
    d, i = np.zeros(254), np.zeros(255)
    for c, v in (dnl or {}).items():
        d[c - 1] = v
    for c, v in (inl or {}).items():
        i[c - 1] = v
    return sar.Linearity(d, i, np.arange(1, 255), np.arange(1, 256), label)


# --- edges, DNL and INL --------------------------------------------------------------------------

def test_binary_weights_have_edges_at_every_lsb_and_no_dnl_or_inl():
    t = sar.edges(binary(), offset_v=0.0)
    assert t.shape == (255,)
    assert np.allclose(t, np.arange(1, 256) * spec.lsb_v(), rtol=0, atol=1e-11)
    lin = sar.dnl_inl(binary())
    assert np.max(np.abs(lin.dnl)) < 1e-8 and np.max(np.abs(lin.inl)) < 1e-8
    assert list(lin.dnl_codes) == list(range(1, 255)) and list(lin.inl_codes) == list(range(1, 256))


def test_the_search_resolution_is_far_below_a_hundredth_of_an_lsb():
    assert 3 * spec.supply_v("vref") / 2 ** sar.ITERATIONS < 1e-6 * spec.lsb_v()
    coarse = sar.edges(binary(), offset_v=0.0, iterations=20)
    fine = sar.edges(binary(), offset_v=0.0)
    assert np.max(np.abs(coarse - fine)) <= 3 * spec.supply_v("vref") / 2 ** 20


def test_an_offset_moves_every_edge_alike_and_leaves_dnl_and_inl():
    w = binary(msb_extra_units=0.3)           # not ideal, so DNL and INL are not zero
    gain = sum(w.bits) + w.term
    shift = sar.edges(w, offset_v=sar.OFFSET_V) - sar.edges(w, offset_v=0.0)
    assert np.allclose(shift, -sar.OFFSET_V / gain, rtol=0, atol=1e-11)
    a, b = sar.dnl_inl(w, offset_v=0.0), sar.dnl_inl(w, offset_v=sar.OFFSET_V)
    assert np.max(np.abs(a.dnl)) > 0.2
    assert np.allclose(a.dnl, b.dnl, atol=1e-8) and np.allclose(a.inl, b.inl, atol=1e-8)


@pytest.mark.parametrize("target, passes", [(1.001, False), (0.999, True)])
def test_dnl_just_past_and_just_inside_one_lsb_at_the_mid_code_carry(target, passes):
    # an MSB `d` units heavy widens code 127 alone: DNL_127 = 253 d / (254 + d)
    d = 254 * target / (253 - target)
    lin = sar.dnl_inl(binary(msb_extra_units=d))
    assert math.isclose(lin.dnl_at(127), target, abs_tol=1e-6)
    assert sar.failing_codes(lin, "dnl") == ([] if passes else [127])
    assert sar.judge({"tt_27C": lin})["dnl"].passed is passes


def test_a_missing_code_has_dnl_of_minus_one_and_fails():
    # the MSB 1.5 units light: an input that keeps it is below what code 127 needs, so no input
    # gives 127 (its two edges are found at the same input: width 0)
    lin = sar.dnl_inl(binary(msb_extra_units=-1.5))
    assert lin.dnl_at(127) == -1.0 and sar.failing_codes(lin, "dnl") == [127]
    assert not sar.judge({"tt_27C": lin})["dnl"].passed


@pytest.mark.parametrize("row", ["dnl", "inl"])
@pytest.mark.parametrize("value, passes", [(1.0001, False), (0.9999, True), (-1.0001, False), (-0.9999, True),
                                           (1.0, False), (-1.0, False)])
def test_checker_cases_just_past_and_just_inside_the_limit(row, value, passes):
    lin = flat(**{row: {100: value * LIMIT[row]}})
    v = sar.judge({"ss_0C": lin})
    assert v[row].passed is passes
    other = "inl" if row == "dnl" else "dnl"
    assert v[other].passed
    if not passes:
        assert sar.failing_codes(lin, row) == [100]
        assert v[row].worst_condition == "ss_0C" and v[row].worst_index + 1 == 100
        assert any("code(s) 100" in r for r in v[row].reasons)


def test_one_condition_failing_while_the_others_pass():
    results = {"tt_27C": flat({5: 0.5}), "ss_0C": flat({5: 0.5}, {200: -1.2}), "ff_70C": flat(inl={7: 0.9})}
    v = sar.judge(results)
    assert v["dnl"].passed
    assert not v["inl"].passed
    assert [r for r in v["inl"].reasons if "ss_0C" not in r] == []
    assert v["inl"].worst_condition == "ss_0C" and v["inl"].worst == -1.2


def test_one_code_failing_while_the_others_pass():
    lin = flat({k: 0.99 for k in range(1, 255) if k != 64} | {64: 1.01})
    assert sar.failing_codes(lin, "dnl") == [64]
    assert not sar.judge({"tt_27C": lin})["dnl"].passed


def test_a_missing_required_condition_or_a_nan_fails():
    v = sar.judge({"tt_27C": flat()}, required_conditions=["tt_27C", "hh_27C"])
    assert not v["dnl"].passed and "missing condition hh_27C" in v["dnl"].reasons
    bad = flat()
    bad.dnl[3] = math.nan
    assert not sar.judge({"tt_27C": bad})["dnl"].passed


@pytest.mark.parametrize("row, code", [("dnl", 127), ("dnl", 1), ("dnl", 254), ("inl", 127), ("inl", 255)])
def test_a_nan_is_reported_at_its_code_and_its_sample(row, code):
    # a NaN at code 127 was reported as "sample 126" (its place in the list)
    bad = flat()
    getattr(bad, row)[code - 1] = math.nan
    name = "tt_27C sample 3"
    v = sar.judge({name: bad, "tt_27C": flat()})[row]
    assert not v.passed
    assert f"{name} code {code}: not a finite number (nan)" in v.reasons
    assert not any(f"sample {code - 1}" in r for r in v.reasons if r.startswith(name + " "))
    assert any(f"{name}: |{row.upper()}| < " in r and f"code(s) {code}" in r for r in v.reasons)


def test_the_worst_is_named_by_its_code():
    v = sar.judge({"ss_0C sample 17": flat({100: 1.5}), "ss_0C": flat({3: 0.2})})["dnl"]
    assert v.where("LSB") == "worst 1.5 LSB at ss_0C sample 17 code 100"


def test_codes_that_cannot_be_named_are_refused():
    gap = flat()
    gap.dnl_codes = np.concatenate([np.arange(1, 127), np.arange(128, 256)])
    with pytest.raises(ValueError, match="not consecutive"):
        sar.judge({"tt_27C": gap})
    moved = flat()
    moved.inl_codes = np.arange(0, 255)
    with pytest.raises(ValueError, match="different codes"):
        sar.judge({"tt_27C": flat(), "ss_0C": moved})
    short = flat()
    short.dnl = short.dnl[:-1]
    with pytest.raises(ValueError, match="253 values for 254 codes"):
        sar.judge({"tt_27C": short})


def test_worst_keeps_the_largest_magnitude_with_its_sign_in_both_orders():
    a = flat({10: 0.5, 20: -0.2, 30: 0.1}, {10: -0.4, 40: 0.3})
    b = flat({10: -0.7, 20: 0.1, 30: 0.3}, {10: 0.2, 40: -0.6})
    for order in ([a, b], [b, a]):
        w = sar.worst(order)
        assert (w.dnl_at(10), w.dnl_at(20), w.dnl_at(30)) == (-0.7, -0.2, 0.3)
        assert (w.inl_at(10), w.inl_at(40)) == (-0.4, -0.6)
        assert w.dnl_at(50) == 0.0
    with pytest.raises(ValueError):
        sar.worst([])


def test_dead_weights_fail():
    with pytest.raises(DeadDut):
        sar.edges(Weights((1 / 300,) * 7 + (0.0,), 1 / 300, "dead msb"))


# --- weights files -------------------------------------------------------------------------------

def test_weights_file_round_trip(tmp_path):
    ws = {"tt_27C": binary(), "tt_27C sample 3": Weights(binary().bits, 1 / 300, "tt_27C", 3)}
    back = load_weights(save_weights(tmp_path / "w.yaml", ws))
    assert back == ws


@pytest.mark.parametrize("text, why", [
    ("weights: {a: [1, 2}", "garbled"),
    ("- 1\n- 2\n", "no `weights` mapping"),
    ("weights: {}\n", "no `weights` mapping"),
    ("weights:\n  a: {bits: [1, 2, 3, 4, 5, 6, 7], term: 1, condition: tt_27C, sample: null}\n", "8 finite"),
    ("weights:\n  a: {bits: [1, 2, 3, 4, 5, 6, 7, .nan], term: 1, condition: tt_27C, sample: null}\n", "8 finite"),
    ("weights:\n  a: {bits: [1, 2, 3, 4, 5, 6, 7, x], term: 1, condition: tt_27C, sample: null}\n", "8 finite"),
    ("weights:\n  a: {bits: [1, 2, 3, 4, 5, 6, 7, 8], term: .inf, condition: tt_27C, sample: null}\n", "term"),
    ("weights:\n  a: {bits: [1, 2, 3, 4, 5, 6, 7, 8], term: 1, condition: tt_27C}\n", "is not"),
    ("weights:\n  a: {bits: [1, 2, 3, 4, 5, 6, 7, 8], term: 1, condition: 5, sample: null}\n", "condition"),
    ("weights:\n  a: {bits: [1, 2, 3, 4, 5, 6, 7, 8], term: 1, condition: tt_27C, sample: 1.5}\n", "sample"),
])
def test_a_garbled_weights_file_fails(tmp_path, text, why):
    p = tmp_path / "w.yaml"
    p.write_text(text)
    with pytest.raises(WeightsFileError, match=why):
        load_weights(p)


def test_a_missing_weights_file_fails(tmp_path):
    with pytest.raises(WeightsFileError, match="not found"):
        load_weights(tmp_path / "none.yaml")
