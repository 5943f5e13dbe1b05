"""Every limit, condition, count and corner the comparator flow uses, against the
yokeshift ADC specification (read from ../shared/spec)."""
from __future__ import annotations

import copy
import inspect
import re
from pathlib import Path

import pytest

from comparator import comparator_benches as cb
from comparator import comparator_signoff as cs
from yokeshift import magic, netlist, ngspice, paths, spec, unmet

S = spec.load()


def test_kit_and_models_are_the_specifications():
    assert paths.PDK == S["process"]["kit"] == "sky130A"
    assert str(ngspice.model_lib()).endswith(S["process"]["models"])
    with pytest.raises(spec.SpecError):
        spec.check_kit("nokit")


def test_model_sections_for_mismatch_are_the_specifications():
    for name in S["conditions"]["process_corners"]:
        c = spec.Corner.parse(name)
        assert ngspice.lib_line(spec.Condition(c, 27), True).endswith(" " + S["conditions"]["monte_carlo"]["model_sections"][c.value])
        assert ngspice.lib_line(spec.Condition(c, 27), False).endswith(" " + c.value)


def test_capacitor_corners_are_the_specifications_and_the_kit_has_them():
    """Revision 2: conditions.capacitor_corners (sections hh and ll at 27 C, rows dnl and inl)."""
    raw = S["conditions"]["capacitor_corners"]
    cc = spec.capacitor_corners()
    assert list(cc.sections) == raw["sections"] and list(cc.rows) == raw["rows"]
    assert cc.temperature_c == float(raw["temperature_c"])
    assert set(cc.rows) <= set(S["binding_rows"])
    models = ngspice.model_lib().read_text()
    for section, cond in zip(cc.sections, cc.conditions):
        assert re.search(rf"^\.lib\s+{section}\s*$", models, re.M), f"no .lib {section} in {ngspice.model_lib()}"
        assert (cond.corner.value, cond.temp_c) == (section, float(raw["temperature_c"]))
        assert ngspice.lib_line(cond, False).endswith(" " + section)
    for r in cc.rows:
        assert set(cc.conditions) <= set(spec.row_conditions(r))


def test_decision_budget_is_the_specifications():
    """Revision 2: cell_budgets.comparator_decision, judged on the unmet list."""
    raw = S["cell_budgets"]
    assert spec.cell_budgets() == raw
    b = spec.cell_budget("comparator_decision")
    assert b == raw["comparator_decision"]
    half_bit = b["max_fraction_of_bit_cycle"] / S["architecture"]["clock_hz"]
    for m in unmet.budget_measures("comparator_decision"):
        assert m.limit == pytest.approx(half_bit) and (m.judge, m.strict) == ("max", False)
    assert {m.key for m in unmet.budget_measures("comparator_decision")} == {
        "decision_time_rise_s", "decision_time_fall_s"}
    # the overdrive is half an LSB, written to two decimals
    assert round(spec.lsb_v() / 2 * 1e3, 2) == b["overdrive_mv"]
    assert [c.name for c in spec.budget_conditions("comparator_decision")] == [
        c.name for c in spec.all_conditions()] and b["at"] == spec.EVERY_PAIR


def test_revision_3_budgets_are_the_specifications():
    """Revision 3: cell_budgets power_share, dac_settling, sampling and hold, judged on the unmet list;
    comparator_decision names its input settling."""
    raw = S["cell_budgets"]
    shares = raw["power_share"]["max_uw"]
    assert spec.power_shares() == shares
    assert set(shares) == {"comparator", "dac_switches", "sar_logic", "level_shifter"} <= set(S["cells"])
    # the shares leave room within the power row, held at its condition
    assert sum(shares.values()) <= S["binding_rows"]["power"]["max_uw"]
    assert raw["power_share"]["at"] == S["binding_rows"]["power"]["at"] == S["conditions"]["power"]
    assert spec.budget_conditions("power_share") == [spec.power_condition()]
    for cell, share in shares.items():   # "stays within its share": at the share passes
        (m,) = unmet.budget_measures(f"power_share.{cell}")
        assert (m.key, m.judge, m.limit, m.strict, m.unit) == ("power_uw", "max", share, False, "uW")
    for b, key, limit, strict in (("dac_settling", "residue_fraction_of_half_lsb", "max_residue_fraction_of_half_lsb", False),
                                  ("sampling", "error_lsb", "max_error_lsb", False),
                                  ("hold", "drift_lsb", "max_drift_lsb", True)):
        (m,) = unmet.budget_measures(b)
        assert (m.key, m.judge, m.limit, m.strict) == (key, "abs_max", raw[b][limit], strict), b
        assert raw[b]["at"] == spec.EVERY_PAIR and spec.budget_conditions(b) == spec.all_conditions()
    # the words each comparison rests on: "within" at the limit passes, "less than" strict
    assert "stays within its share" in raw["power_share"]["limit"]
    assert "within 1 % of half an LSB" in raw["dac_settling"]["limit"]
    assert "within a quarter LSB" in raw["sampling"]["limit"]
    assert "by less than a quarter LSB" in " ".join(raw["hold"]["limit"].split())
    # the residue is read half a bit cycle after the MSB step
    assert spec.dac_settling_time_s() == pytest.approx(
        raw["dac_settling"]["within_fraction_of_bit_cycle"] / S["architecture"]["clock_hz"])
    # sampling and hold: one value an input, the inputs their limits name, in that order
    ins = unmet.SAMPLED_INPUTS
    for b in ("sampling", "hold"):
        assert f"for inputs at {', '.join(ins[:-1])} and {ins[-1]}" in " ".join(raw[b]["limit"].split())
        assert unmet.budget_measures(b)[0].count == len(ins)
    # the decision budget's input settles as the DAC does, once dac_switches gives its settling
    settling = raw["comparator_decision"]["input_settling"]
    assert isinstance(settling, str) and "dac_settling" in settling and "dac_settling" in raw


def test_revision_3_limits_are_read_from_the_specification(monkeypatch):
    """Each limit, share and condition follows the specification when it changes: none is typed in."""
    doctored = copy.deepcopy(S)
    b = doctored["cell_budgets"]
    b["power_share"]["max_uw"] = {c: 0.01 * (i + 1) for i, c in enumerate(b["power_share"]["max_uw"])}
    b["power_share"]["at"] = {"corner": "ss", "temperature_c": 0}
    b["dac_settling"].update(max_residue_fraction_of_half_lsb=0.0123, within_fraction_of_bit_cycle=0.25)
    b["sampling"]["max_error_lsb"] = 0.111
    b["hold"]["max_drift_lsb"] = 0.222
    monkeypatch.setattr(spec, "load", lambda path=None: doctored)
    for cell, share in b["power_share"]["max_uw"].items():
        assert [m.limit for m in unmet.budget_measures(f"power_share.{cell}")] == [share]
    assert [c.name for c in spec.budget_conditions("power_share")] == ["ss_0C"]
    assert [m.limit for m in unmet.budget_measures("dac_settling")] == [0.0123]
    assert [m.limit for m in unmet.budget_measures("sampling")] == [0.111]
    assert [m.limit for m in unmet.budget_measures("hold")] == [0.222]
    assert spec.dac_settling_time_s() == pytest.approx(0.25 / S["architecture"]["clock_hz"])


def test_one_thread_per_ngspice_run():
    want = S["conditions"]["threads_per_ngspice_run"]
    for module in (ngspice, magic):
        found = re.findall(r"^set num_threads=(\d+)$", module.SPICEINIT, re.M)
        assert found == [str(want)], (module.__name__, module.SPICEINIT)


def test_conditions_used_are_the_specifications():
    ci = [(d["corner"], float(d["temperature_c"])) for d in S["conditions"]["ci_conditions"]]
    assert [(c.corner.value, c.temp_c) for c in cs.conditions("ci", "schematic")] == ci
    assert [(c.corner.value, c.temp_c) for c in cs.conditions("ci", "extracted")] == ci
    six = {(k, float(t)) for k in S["conditions"]["process_corners"] for t in S["conditions"]["temperatures_c"]}
    for view in ("schematic", "extracted"):
        # sign-off: every pair the rows hold at; beyond them only the ci_conditions CI reproduces
        got = {(c.corner.value, c.temp_c) for c in cs.conditions("signoff", view)}
        assert six <= got <= six | set(ci), (view, got - six)
    with pytest.raises(ValueError):
        cs.conditions("nomode", "schematic")


def test_bench_frame_uses_the_specifications_supplies_and_clock():
    f = cb._frame(Path("x.spice"), spec.typical(), False)
    assert f["vdda"] == S["conditions"]["supplies_v"]["vdda"]
    assert f["t_clk"] == pytest.approx(1 / S["architecture"]["clock_hz"])
    assert S["architecture"]["clock_hz"] == S["architecture"]["sample_rate_sps"] * S["architecture"]["clocks_per_conversion"]


def test_bench_phases_span_one_conversion():
    """The offset and current benches run the 11 clocks of a conversion: output clock and sample
    clock (reset), hold, 8 bits; the offset bench reads the LSB decision in the last clock."""
    n = S["architecture"]["clocks_per_conversion"]
    assert n == S["architecture"]["resolution_bits"] + 3
    assert cb.lsb_clock() == n - 1
    f0 = cb._frame(Path("x.spice"), spec.typical(), False)
    assert cb.read_instant(cb.lsb_clock(), f0["t_clk"]) == pytest.approx((n - 0.5) * f0["t_clk"] - 2 * f0["t_edge"])
    # the current bench runs to t_conv over an input that steps once a clock for n clocks
    # (the current bench is driven through ngspice's shared library: each input's transient
    # stops at t_conv, and the average is taken from 0 to t_conv)
    src = inspect.getsource(cb.supply_current)
    assert 'clocks_per_conversion") * f["t_clk"]' in src
    assert 'from=0 to={t_conv!r}' in src and '"t_stop": t_conv' in src
    f = cb._frame(Path("x.spice"), spec.typical(), False)
    pwl = cb.conversion_input_pwl(0.01, f["t_clk"], f["t_edge"])
    # the last residue arrives with the DAC's step at the start of the last eq half
    assert pwl[-1][0] == pytest.approx((n - 1.5) * f["t_clk"] + f["t_edge"])


def test_offset_limit_count_and_overdrive():
    row = S["binding_rows"]["comparator_offset"]
    assert row["samples"] == S["conditions"]["monte_carlo"]["samples"] == spec.mc_samples()
    per, seeds = cb.seeds()
    assert per * len(seeds) == row["samples"]
    # the decision-time overdrive is half an LSB: the same figure the offset row names
    assert round(spec.lsb_v() / 2 * 1e3, 2) == row["max_abs_mv"]
    assert S["cell_budgets"]["comparator_decision"]["overdrive_mv"] == row["max_abs_mv"]


def test_devices_are_the_kits_and_the_input_pair_is_the_specifications():
    cell = netlist.load_cell("comparator")
    dev = S["process"]["devices"]
    assert f"sky130_fd_pr__{cell.device('M1').model}" == dev["comparator_input"]
    assert f"sky130_fd_pr__{cell.device('M2').model}" == dev["comparator_input"]
    assert f"sky130_fd_pr__{cell.device('C1').model}" == dev["dac_capacitor"]
    for d in cell.devices:
        assert re.fullmatch(r"(nfet|pfet)_\w+|cap_mim_m3_1", d.model), d.model
        if d.model == "nfet_03v3_nvt":
            assert 0.5 <= d.l <= 0.908, "the nvt model bin ends at L = 0.908 um"
        if d.is_cap:
            assert 2 <= d.w <= 30 and 2 <= d.l <= 30, "Magic's MIM generator draws 2..30 um"
