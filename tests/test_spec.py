"""The specification loads, refuses what it does not hold, and agrees with the project."""
from __future__ import annotations

import copy
import re
from pathlib import Path

import pytest

from yokeshift import paths, spec, unmet

CASES = Path(__file__).parent / "cases" / "spec"
S = spec.load()


def test_missing_spec_file_raises():
    with pytest.raises(spec.SpecError, match="not found"):
        spec.load(CASES / "no_such_spec.yaml")


def test_garbled_spec_file_raises():
    with pytest.raises(spec.SpecError, match="garbled"):
        spec.load(CASES / "garbled.yaml")


def test_other_document_is_not_the_spec():
    with pytest.raises(spec.SpecError, match="not the yokeshift"):
        spec.load(CASES / "not_the_spec.yaml")


@pytest.mark.parametrize("name", ["xx", "TT", "sf", ""])
def test_unknown_corner_raises(name):
    with pytest.raises(spec.SpecError, match="unknown corner"):
        spec.Corner.parse(name)


def test_corners_are_the_process_and_capacitor_corners():
    c = S["conditions"]
    assert [k.value for k in spec.Corner] == c["process_corners"] + c["capacitor_corners"]["sections"]
    assert spec.Corner.parse("hh") is spec.Corner.hh
    with pytest.raises(spec.SpecError, match="no mismatch model section"):
        spec.Corner.hh.mc_section   # the specification names none for a capacitor corner


@pytest.mark.parametrize("text", ["xx_27C", "tt27C", "tt_27", "tt_hotC"])
def test_bad_condition_name_raises(text):
    with pytest.raises(spec.SpecError):
        spec.Condition.parse(text)


def test_condition_not_in_spec_or_not_canonical_raises():
    for text in ("tt_50C", "tt_27.0C", "ss_00C"):
        with pytest.raises(spec.SpecError):
            spec.parse_known_condition(text)
    assert spec.parse_known_condition("ss_0C") == spec.Condition(spec.Corner.ss, 0.0)
    assert spec.parse_known_condition("ll_27C") == spec.Condition(spec.Corner.ll, 27.0)
    with pytest.raises(spec.SpecError):
        spec.parse_known_condition("hh_0C")   # the capacitor corners are at 27 C only


def test_project_refuses_wrong_kit():
    assert spec.load()["process"]["wrong_kit_name_for_tests"] == "nokit"
    with pytest.raises(spec.SpecError, match="nokit"):
        spec.check_kit("nokit")
    assert spec.check_kit("sky130A") == "sky130A"
    assert paths.PDK == spec.kit()  # the flow's kit folder is the spec's kit


def test_conditions_match_spec():
    names = [c.name for c in spec.all_conditions()]
    assert names == ["tt_0C", "tt_70C", "ss_0C", "ss_70C", "ff_0C", "ff_70C"]
    assert [c.name for c in spec.ci_conditions()] == ["tt_27C", "ss_0C", "ff_70C"]
    assert spec.typical().name == "tt_27C" and spec.power_condition().name == "tt_37C"
    assert [c.name for c in spec.row_conditions("power")] == ["tt_37C"]
    for r in ("comparator_offset", "conversion", "level_shifter"):
        assert [c.name for c in spec.row_conditions(r)] == names
    for r in ("dnl", "inl"):   # and at the capacitor corners (conditions.capacitor_corners)
        assert [c.name for c in spec.row_conditions(r)] == names + ["hh_27C", "ll_27C"]
    assert [c.name for c in spec.budget_conditions("comparator_decision")] == names
    for b in ("dac_settling", "sampling", "hold"):
        assert [c.name for c in spec.budget_conditions(b)] == names
    assert [c.name for c in spec.budget_conditions("power_share")] == ["tt_37C"]
    assert spec.mc_samples() == S["conditions"]["monte_carlo"]["samples"]


def test_cell_budgets_and_capacitor_corners_read_as_written():
    assert spec.cell_budgets() == S["cell_budgets"]
    assert spec.cell_budget("comparator_decision") is S["cell_budgets"]["comparator_decision"]
    with pytest.raises(spec.SpecError, match="no cell budget"):
        spec.cell_budget("comparator_speed")
    raw = S["conditions"]["capacitor_corners"]
    cc = spec.capacitor_corners()
    assert (list(cc.sections), cc.temperature_c, list(cc.rows)) == (raw["sections"], raw["temperature_c"], raw["rows"])
    assert spec.bit_cycle_s() == pytest.approx(1 / S["architecture"]["clock_hz"])


def test_limits_the_project_uses_match_spec():
    """Every limit and count unmet.py judges with, against the spec's written values
    (strict where the row writes '<', inclusive where it writes '>=', '<=' or 'within')."""
    rows, budget = S["binding_rows"], S["cell_budgets"]["comparator_decision"]
    budgets = S["cell_budgets"]
    period = 1 / S["architecture"]["sample_rate_sps"]
    got = {(r, m.key): (m.judge, m.limit, m.strict, m.count)
           for r in spec.binding_rows() + spec.stretch_rows() for m in unmet.row_measures(r)}
    got |= {(b, m.key): (m.judge, m.limit, m.strict, m.count)
            for b in unmet.budget_items() for m in unmet.budget_measures(b)}
    inputs = len(unmet.SAMPLED_INPUTS)   # the inputs the sampling and hold limits name (test_spec_values)
    half_bit = pytest.approx(budget["max_fraction_of_bit_cycle"] / S["architecture"]["clock_hz"])
    assert got == {
        ("dnl", "dnl_lsb"): ("abs_max", rows["dnl"]["max_abs_lsb"], True, None),
        ("inl", "inl_lsb"): ("abs_max", rows["inl"]["max_abs_lsb"], True, None),
        ("comparator_offset", "offset_mv"): ("abs_max", rows["comparator_offset"]["max_abs_mv"], True,
                                             rows["comparator_offset"]["samples"]),
        ("power", "power_uw"): ("max", rows["power"]["max_uw"], True, None),
        ("conversion", "conversion_time_s"): ("max", pytest.approx(1 / rows["conversion"]["sample_rate_sps"]),
                                              False, None),
        ("level_shifter", "high_fraction"): ("min", rows["level_shifter"]["min_high_fraction"], False, None),
        ("level_shifter", "low_fraction"): ("max", rows["level_shifter"]["max_low_fraction"], False, None),
        ("level_shifter", "settle_s"): ("max", rows["level_shifter"]["max_settle_s"], False, None),
        ("enob", "enob_bits"): ("min", S["stretch_rows"]["enob"]["min_bits"], False, None),
        ("low_voltage", "dnl_lsb"): ("abs_max", rows["dnl"]["max_abs_lsb"], True, None),
        ("low_voltage", "conversion_time_s"): ("max", pytest.approx(period), False, None),
        ("comparator_decision", "decision_time_rise_s"): ("max", half_bit, False, None),
        ("comparator_decision", "decision_time_fall_s"): ("max", half_bit, False, None),
        # "stays within its share", one item a cell
        **{(f"power_share.{c}", "power_uw"): ("max", share, False, None)
           for c, share in budgets["power_share"]["max_uw"].items()},
        # "within 1 % of half an LSB", "within a quarter LSB", "less than a quarter LSB"
        ("dac_settling", "residue_fraction_of_half_lsb"): (
            "abs_max", budgets["dac_settling"]["max_residue_fraction_of_half_lsb"], False, None),
        ("sampling", "error_lsb"): ("abs_max", budgets["sampling"]["max_error_lsb"], False, inputs),
        ("hold", "drift_lsb"): ("abs_max", budgets["hold"]["max_drift_lsb"], True, inputs),
    }
    # 11 clocks of 220 kHz is the 50 us conversion period
    a = spec.load()["architecture"]
    assert a["clocks_per_conversion"] / a["clock_hz"] == pytest.approx(1 / a["sample_rate_sps"])


def test_power_share_is_judged_per_cell_and_refuses_what_the_spec_lacks(monkeypatch):
    assert unmet.budget_items() == ["comparator_decision"] + [
        f"power_share.{c}" for c in S["cell_budgets"]["power_share"]["max_uw"]] + ["dac_settling", "sampling", "hold"]
    for name in ("power_share", "power_share.cdac", "power_share.nocell", "comparator_decision.comparator"):
        with pytest.raises(spec.SpecError, match=re.escape(name)):
            unmet.budget_measures(name)
    doctored = copy.deepcopy(S)
    doctored["cell_budgets"]["power_share"]["max_uw"]["nocell"] = 0.1
    monkeypatch.setattr(spec, "load", lambda path=None: doctored)
    with pytest.raises(spec.SpecError, match="nocell"):
        spec.power_shares()


def test_spec_names():
    assert spec.cells() == ["comparator", "cdac", "dac_switches", "sar_logic", "level_shifter", "adc_top"]
    assert spec.views() == ["symbol", "lef", "verilog_a", "datasheet"]
    assert len(spec.planted_faults()) == 10
    assert spec.signoff_gates() == ["drc", "lvs", "extraction", "layout_check"]
    a = S["architecture"]
    assert spec.lsb_v() == pytest.approx(S["conditions"]["supplies_v"]["vref"] / 2 ** a["resolution_bits"])
