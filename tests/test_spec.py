"""The specification loads, refuses what it does not hold, and agrees with the project."""
from __future__ import annotations

from pathlib import Path

import pytest

from yokeshift import paths, spec, unmet

CASES = Path(__file__).parent / "cases" / "spec"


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
    with pytest.raises(spec.SpecError, match="unknown process corner"):
        spec.Corner.parse(name)


@pytest.mark.parametrize("text", ["xx_27C", "tt27C", "tt_27", "tt_hotC"])
def test_bad_condition_name_raises(text):
    with pytest.raises(spec.SpecError):
        spec.Condition.parse(text)


def test_condition_not_in_spec_or_not_canonical_raises():
    for text in ("tt_50C", "tt_27.0C", "ss_00C"):
        with pytest.raises(spec.SpecError):
            spec.parse_known_condition(text)
    assert spec.parse_known_condition("ss_0C") == spec.Condition(spec.Corner.ss, 0.0)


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
    for r in ("dnl", "inl", "comparator_offset", "conversion", "level_shifter"):
        assert [c.name for c in spec.row_conditions(r)] == names
    assert spec.mc_samples() == 40


def test_limits_the_project_uses_match_spec():
    """Every limit and count unmet.py judges with, against the spec's written values."""
    got = {(r, m.key): (m.judge, m.limit, m.strict, m.count)
           for r in spec.binding_rows() + spec.stretch_rows() for m in unmet.row_measures(r)}
    assert got == {
        ("dnl", "dnl_lsb"): ("abs_max", 1.0, True, None),
        ("inl", "inl_lsb"): ("abs_max", 1.0, True, None),
        ("comparator_offset", "offset_mv"): ("abs_max", 1.17, True, 40),
        ("power", "power_uw"): ("max", 1.0, True, None),
        ("conversion", "conversion_time_s"): ("max", pytest.approx(50e-6), False, None),
        ("level_shifter", "high_fraction"): ("min", 0.9, False, None),
        ("level_shifter", "low_fraction"): ("max", 0.1, False, None),
        ("level_shifter", "settle_s"): ("max", 2.27e-6, False, None),
        ("enob", "enob_bits"): ("min", 7.0, False, None),
        ("low_voltage", "dnl_lsb"): ("abs_max", 1.0, True, None),
        ("low_voltage", "conversion_time_s"): ("max", pytest.approx(50e-6), False, None),
    }
    # 11 clocks of 220 kHz is the 50 us conversion period
    a = spec.load()["architecture"]
    assert a["clocks_per_conversion"] / a["clock_hz"] == pytest.approx(1 / a["sample_rate_sps"])


def test_spec_names():
    assert spec.cells() == ["comparator", "cdac", "dac_switches", "sar_logic", "level_shifter", "adc_top"]
    assert spec.views() == ["symbol", "lef", "verilog_a", "datasheet"]
    assert len(spec.planted_faults()) == 10
    assert spec.signoff_gates() == ["drc", "lvs", "extraction", "layout_check"]
    assert spec.lsb_v() == pytest.approx(0.6 / 256)
