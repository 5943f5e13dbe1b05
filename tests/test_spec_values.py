"""Every limit, condition, count and corner the comparator flow uses, against the
yokeshift ADC specification (read from ../shared/spec)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from comparator import comparator_benches as cb
from comparator import comparator_signoff as cs
from yokeshift import netlist, ngspice, paths, spec

S = spec.load()


def test_kit_and_models_are_the_specifications():
    assert paths.PDK == S["process"]["kit"] == "sky130A"
    assert str(ngspice.model_lib()).endswith(S["process"]["models"])
    with pytest.raises(spec.SpecError):
        spec.check_kit("nokit")


def test_model_sections_for_mismatch_are_the_specifications():
    for c in spec.Corner:
        assert ngspice.lib_line(spec.Condition(c, 27), True).endswith(" " + S["conditions"]["monte_carlo"]["model_sections"][c.value])
        assert ngspice.lib_line(spec.Condition(c, 27), False).endswith(" " + c.value)


def test_conditions_used_are_the_specifications():
    ci = [(d["corner"], float(d["temperature_c"])) for d in S["conditions"]["ci_conditions"]]
    assert [(c.corner.value, c.temp_c) for c in cs.conditions("ci", "schematic")] == ci
    assert [(c.corner.value, c.temp_c) for c in cs.conditions("ci", "extracted")] == [
        (S["conditions"]["typical"]["corner"], float(S["conditions"]["typical"]["temperature_c"]))]
    six = {(k, float(t)) for k in S["conditions"]["process_corners"] for t in S["conditions"]["temperatures_c"]}
    assert {(c.corner.value, c.temp_c) for c in cs.conditions("signoff", "schematic")} == six
    assert {(c.corner.value, c.temp_c) for c in cs.conditions("signoff", "extracted")} == six
    with pytest.raises(ValueError):
        cs.conditions("nomode", "schematic")


def test_bench_frame_uses_the_specifications_supplies_and_clock():
    f = cb._frame(Path("x.spice"), spec.typical(), False)
    assert f["vdda"] == S["conditions"]["supplies_v"]["vdda"] == 0.6
    assert f["t_clk"] == pytest.approx(1 / S["architecture"]["clock_hz"])
    assert S["architecture"]["clock_hz"] == S["architecture"]["sample_rate_sps"] * S["architecture"]["clocks_per_conversion"]


def test_bench_phases_span_one_conversion():
    """The offset and current benches run 11 clocks: precharge, reset (sample), hold, 8 bits."""
    n = S["architecture"]["clocks_per_conversion"]
    assert n == S["architecture"]["resolution_bits"] + 3 == 11
    for t in ("comparator_offset.spice.j2", "comparator_current.spice.j2"):
        assert f"{n} * t_clk" in (cs.HERE / t).read_text()


def test_offset_limit_count_and_overdrive():
    row = S["binding_rows"]["comparator_offset"]
    assert row["max_abs_mv"] == 1.17 and row["samples"] == S["conditions"]["monte_carlo"]["samples"] == 40
    per, seeds = cb.seeds()
    assert per * len(seeds) == row["samples"]
    # the decision-time overdrive is half an LSB: the same 1.17 mV the offset row names
    assert spec.lsb_v() / 2 * 1e3 == pytest.approx(row["max_abs_mv"], abs=0.002)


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
