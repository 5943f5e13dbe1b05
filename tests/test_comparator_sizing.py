"""The comparator sizing module: its budget functions on known numbers, bounds just past their
limits on either side, sizes refused before simulation, garbled inputs refused loudly, the
committed comparator_params.yaml agreeing with SIZES (no simulation), and the full re-run
(`python -m comparator.comparator_sizing --check`, every condition, nominal decks).
"""
from __future__ import annotations

import copy
import math

import numpy as np
import pytest
import yaml

from comparator import comparator_sizing as S
from yokeshift import netlist, spec
from yokeshift.paths import ROOT

LIM = float(spec.row("comparator_offset")["max_abs_mv"]) * 1e-3      # V
T_CLK = 1 / spec.clock_hz()
VDDA = spec.supply_v("vdda")
PARAMS = ROOT / "comparator" / "comparator_params.yaml"


# --- figures from the specification -------------------------------------------------------------
def test_limits_and_times_come_from_the_spec():
    assert S.offset_limit_v() == pytest.approx(LIM)
    assert S.bit_time_s() == pytest.approx(T_CLK)
    assert S.reset_time_s() == pytest.approx(2 * T_CLK)          # clock 0 and clock 1
    frac = float(spec.cell_budget("comparator_decision")["max_fraction_of_bit_cycle"])
    assert S.decision_budget_s() == pytest.approx(frac * T_CLK)


def test_conditions_are_the_six_pairs_typical_and_the_power_condition():
    names = [c.name for c in S.conditions()]
    assert set(names) == ({c.name for c in spec.all_conditions()} | {spec.typical().name}
                          | {spec.power_condition().name})
    assert len(names) == len(set(names)) == 8


# --- the power budget, branch by branch -----------------------------------------------------------
def test_power_share_comes_from_the_spec():
    assert S.power_share_w() == pytest.approx(float(spec.cell_budget("power_share")["max_uw"]["comparator"]) * 1e-6)


def test_branch_power_adds_the_branches_and_takes_the_larger_conversion():
    br = {"a": 100e-9, "b": 300e-9}
    ceil = {"a": 120e-9, "b": 400e-9}
    for conv in ([500e-9, 700e-9], [700e-9, 500e-9]):      # both orders: the larger counts
        p = S.branch_power(br, ceil, conv, 400e-9, 0.6)
        assert p["conversion_w"] == pytest.approx(0.6 * 700e-9)
    assert p["branches_w"] == pytest.approx(0.6 * 400e-9)
    assert p["ceiling_w"] == pytest.approx(0.6 * 520e-9)
    assert p["reset_w"] == pytest.approx(0.6 * 400e-9)
    assert p["unaccounted_fraction"] == pytest.approx(0.0)
    # a branch left out of the table shows as current the table does not account for
    assert S.branch_power({"a": 100e-9}, {"a": 120e-9}, [1e-7], 400e-9, 0.6)["unaccounted_fraction"] == \
        pytest.approx(0.75)


@pytest.mark.parametrize("bad", [math.nan, -1e-9, math.inf])
def test_branch_power_refuses_garbled_currents(bad):
    with pytest.raises(S.SizingError):
        S.branch_power({"a": bad}, {"a": 1e-7}, [1e-7], 1e-7, 0.6)
    with pytest.raises(S.SizingError):
        S.branch_power({"a": 1e-7}, {"a": 1e-7}, [bad], 1e-7, 0.6)
    with pytest.raises(S.SizingError):
        S.branch_power({"a": 1e-7}, {"a": 1e-7}, [], 1e-7, 0.6)
    with pytest.raises(S.SizingError):
        S.branch_power({"a": 1e-7}, {"b": 1e-7}, [1e-7], 1e-7, 0.6)


@pytest.mark.parametrize("factor, ok", [(1.0 - 1e-9, True), (1.0, True), (1.0 + 1e-9, False)])
def test_a_power_just_past_the_share_fails(factor, ok):
    share = S.power_share_w()
    b = S.Bound("power conversion", share * factor, None, share, "W", "share")
    assert b.ok is ok


def test_every_branch_is_held_by_a_current_source_from_the_reference():
    """The branch table names each branch by the current source that limits it: a copy of
    MB1 (gate ibias) or of MBP (gate pbias); the ceilings add up within the share."""
    cell = netlist.load_cell("comparator")
    gates = {d.name: d.nets[1] for d in cell.devices if not d.is_cap}
    for b, names in S.BRANCHES.items():
        for n in names:
            assert n == "MB1" or n in S.MIRRORS_OF_MB1 or n in S.MIRRORS_OF_MBP, (b, n)
            assert gates[n] in ("ibias", "pbias"), (b, n, gates[n])
    units = sum(S.SIZES[n]["m"] for names in S.BRANCHES.values() for n in names)
    assert units * S.IBIAS_A * spec.supply_v("vdda") <= S.power_share_w()


def test_mim_capacitance_follows_the_model_formula():
    assert S.mim_cap_f(10, 10) == pytest.approx(2.0e-15 * 10.15 * 10.15)
    assert S.mim_cap_f(3, 3, 2) == pytest.approx(2 * 2.0e-15 * 3.15 ** 2)


def test_mismatch_coefficients_come_from_the_kit():
    assert S.mismatch_coefficient_v_um("pfet_01v8_lvt") > S.mismatch_coefficient_v_um("nfet_01v8")
    with pytest.raises(S.SizingError, match="no mismatch coefficient"):
        S.mismatch_coefficient_v_um("no_such_fet")


def test_pair_offset_sigma_follows_pelgrom():
    assert S.pair_offset_sigma_v(10e-3, 4, 4, 1) == pytest.approx(math.sqrt(2) * 10e-3 / 4)
    assert S.pair_offset_sigma_v(10e-3, 8, 8, 1) == pytest.approx(S.pair_offset_sigma_v(10e-3, 4, 4, 1) / 2)


# --- pure budget functions on known numbers -----------------------------------------------------
def test_ktc_on_both_storage_capacitors():
    kt = S.K_B * 300.15
    assert S.ktc_sigma_v(27, 100e-15, 100e-15) == pytest.approx(math.sqrt(2 * kt / 100e-15))
    assert S.ktc_sigma_v(27, 100e-15, 300e-15) == pytest.approx(math.sqrt(kt / 100e-15 + kt / 300e-15))
    # about 288 uV for two 100 fF nodes at 27 C
    assert S.ktc_sigma_v(27, 100e-15, 100e-15) == pytest.approx(288e-6, rel=0.01)
    with pytest.raises(S.SizingError):
        S.ktc_sigma_v(27, 0.0, 100e-15)


def test_input_referral_and_its_refusals():
    assert S.to_input(1e-3, 10.0, 0.5) == pytest.approx(2e-4)
    for a1, kc in ((0.0, 0.5), (-3.0, 0.5), (10.0, 0.0), (10.0, 1.2), (10.0, float("nan"))):
        with pytest.raises(S.SizingError):
            S.to_input(1e-3, a1, kc)


def test_injection_offset():
    # equal steps on both sides and out1 unmoved: no offset
    assert S.injection_offset_v(-2e-3, -2e-3, 0.0, 10.0, 0.9) == pytest.approx(0.0)
    # store_a 90 uV lower than store_b: out1 must rise 100 uV (kc 0.9): 10 uV at the input (A1 10)
    assert S.injection_offset_v(-90e-6, 0.0, 0.0, 10.0, 0.9) == pytest.approx(10e-6)
    # out1 itself 50 uV off after the release adds 5 uV
    assert S.injection_offset_v(-90e-6, 0.0, 50e-6, 10.0, 0.9) == pytest.approx(15e-6)


def test_injection_mismatch_sigma():
    # one device a side, Cgg 2 fF, sigma 5 mV, 100 fF: half the charge, 50 uV a side
    s = S.injection_mismatch_sigma_v({"store_a": [(2e-15, 5e-3)], "store_b": [(2e-15, 5e-3)]},
                                     {"store_a": 100e-15, "store_b": 100e-15})
    assert s == pytest.approx(math.sqrt(2) * 50e-6)
    with pytest.raises(S.SizingError):
        S.injection_mismatch_sigma_v({"store_a": [(2e-15, 5e-3)]}, {"store_a": 0.0})


def test_clock_coupling():
    c = {"store_a": 100e-15, "store_b": 100e-15}
    same = {("store_a", "rst"): 1e-15, ("store_b", "rst"): 1e-15}
    assert S.clock_coupling_v(same, c, 0.6) == pytest.approx(0.0)
    # 1 fF from rst onto store_a only: rst falls 0.6 V, store_a falls 6 mV
    assert S.clock_coupling_v({("store_a", "rst"): 1e-15}, c, 0.6) == pytest.approx(-6e-3)
    # rst_b rises: the opposite sign; eq does not count (it toggles back every clock)
    assert S.clock_coupling_v({("store_a", "rst_b"): 1e-15, ("store_a", "eq"): 5e-15}, c, 0.6) == pytest.approx(6e-3)


def test_settling_offset():
    assert S.settling_offset_v(0.101, 0.100, 0.200, 0.200) == pytest.approx(1e-3)
    assert S.settling_offset_v(0.101, 0.100, 0.201, 0.200) == pytest.approx(0.0)


# --- shares and bounds ---------------------------------------------------------------------------
def test_shares_sum_within_the_limit():
    total = S.check_shares(S.SHARES)
    assert total == pytest.approx(sum(S.SHARES.values())) and total <= 1.0
    assert set(S.SHARES) == {"injection", "injection_mismatch", "clock_coupling", "ktc", "settling",
                             "stage2", "stage3", "memory"}


def test_shares_just_past_one_fail_and_at_one_pass():
    s = dict(S.SHARES)
    rest = 1.0 - sum(s.values())
    s["memory"] += rest                       # exactly 1
    assert S.check_shares(s) == pytest.approx(1.0)
    s["memory"] += 1e-9                       # just past
    with pytest.raises(S.SizingError, match="> 1"):
        S.check_shares(s)


@pytest.mark.parametrize("bad", [{"ktc": -0.01}, {"ktc": float("nan")}, {"ktc": "0.1"}, {"ktc": None}])
def test_garbled_shares_fail(bad):
    with pytest.raises(S.SizingError):
        S.check_shares({**S.SHARES, **bad})


def test_missing_or_extra_share_fails():
    s = dict(S.SHARES)
    s.pop("memory")
    with pytest.raises(S.SizingError, match="mechanisms"):
        S.check_shares(s)
    with pytest.raises(S.SizingError, match="mechanisms"):
        S.check_shares({**S.SHARES, "noise": 0.0})


def test_a_bound_just_past_its_high_limit_fails():
    hi = S.SHARES["ktc"] * LIM
    assert S.Bound("ktc", hi, None, hi, "V", "at the limit").ok
    assert not S.Bound("ktc", hi * (1 + 1e-9), None, hi, "V", "just past").ok
    assert S.Bound("ktc", hi * (1 - 1e-9), None, hi, "V", "just within").ok


def test_a_bound_just_past_its_low_limit_fails():
    lo = S.SAT_VT * S.thermal_v(0.0)
    assert S.Bound("margin", lo, lo, None, "V", "at the limit").ok
    assert not S.Bound("margin", lo * (1 - 1e-9), lo, None, "V", "just past").ok
    assert S.Bound("margin", lo * (1 + 1e-9), lo, None, "V", "just within").ok


@pytest.mark.parametrize("value", [float("nan"), None, "1e-3"])
def test_a_garbled_bound_value_fails(value):
    with pytest.raises(S.SizingError):
        S.Bound("x", value, None, 1.0, "V", "garbled")


# --- decision time -------------------------------------------------------------------------------
def _wave(t_cross: float | None, sign: int, prev_level: float | None = None, end_level: float | None = None):
    """out on the other side until t_cross, then on the right side (None: never crosses)."""
    t = np.linspace(3 * T_CLK, 4.6 * T_CLK, 3201)
    lo, hi = (0.0, VDDA) if sign > 0 else (VDDA, 0.0)
    v = np.where(t < (t_cross if t_cross is not None else np.inf), lo, hi)
    if prev_level is not None:
        v = np.where(t < 3.6 * T_CLK, prev_level, v)
    if end_level is not None:
        v = np.where(t > 4.3 * T_CLK, end_level, v)
    return t, v


@pytest.mark.parametrize("sign", [1, -1])
def test_decision_time_from_the_release(sign):
    t, v = _wave(4 * T_CLK + 1e-6, sign)
    d = S.decision_time(t, v, sign, T_CLK, 10e-9, VDDA)
    assert d == pytest.approx(1e-6, abs=2 * (t[1] - t[0]))
    d_in = S.decision_time(t, v, sign, T_CLK, 10e-9, VDDA, from_input_step=True)
    assert d_in == pytest.approx(1e-6 + 0.5 * T_CLK, abs=2 * (t[1] - t[0]))


def test_decision_already_made_at_the_release_is_zero_from_it():
    t, v = _wave(3.8 * T_CLK, 1)
    assert S.decision_time(t, v, 1, T_CLK, 10e-9, VDDA) == 0.0


def test_no_decision_cases():
    t, v = _wave(None, 1)                                   # never crosses
    assert S.decision_time(t, v, 1, T_CLK, 10e-9, VDDA) is None
    t, v = _wave(4 * T_CLK + 1e-6, 1, prev_level=0.5 * VDDA)   # previous decision not clean
    assert S.decision_time(t, v, 1, T_CLK, 10e-9, VDDA) is None
    t, v = _wave(4 * T_CLK + 1e-6, 1, end_level=0.8 * VDDA)    # not clean at the read
    assert S.decision_time(t, v, 1, T_CLK, 10e-9, VDDA) is None


def test_garbled_decision_waveform_fails():
    t, v = _wave(4 * T_CLK + 1e-6, 1)
    with pytest.raises(S.SizingError):
        S.decision_time(t, v[:-1], 1, T_CLK, 10e-9, VDDA)
    with pytest.raises(S.SizingError):
        S.decision_time(t, np.where(t > 4 * T_CLK, np.nan, v), 1, T_CLK, 10e-9, VDDA)
    with pytest.raises(S.SizingError, match="cover"):
        S.decision_time(t[t < 4.2 * T_CLK], v[t < 4.2 * T_CLK], 1, T_CLK, 10e-9, VDDA)


# --- clock timing of the decks ------------------------------------------------------------------
def test_eq_is_never_high_during_reset_and_high_in_each_second_half():
    pts = S.eq_points(10, 0.0, VDDA)
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    assert np.all(np.diff(t) >= 0)
    assert np.interp(1.9 * T_CLK, t, v) == 0.0 and np.interp(2.4 * T_CLK, t, v) == 0.0
    for k in range(2, 11):
        assert np.interp((k + 0.75) * T_CLK, t, v) == VDDA
        assert np.interp((k + 0.25) * T_CLK, t, v) == 0.0
    assert np.interp(12 * T_CLK, t, v) == 0.0


def test_conversion_inputs_swing_and_return_to_vcm():
    pts = S.conversion_inputs(1)
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    vref = spec.supply_v("vref")
    assert np.interp(2 * T_CLK, t, v) == 0.0
    assert np.interp(3 * T_CLK, t, v) == pytest.approx(vref / 2)
    assert np.interp(4 * T_CLK, t, v) == pytest.approx(-vref / 4)
    assert np.interp(11 * T_CLK, t, v) == 0.0
    assert S.conversion_inputs(-1)[3][1] == pytest.approx(-vref / 2)


# --- extracted clock coupling --------------------------------------------------------------------
PEX = """* extracted
.subckt comparator vdda vssa inp inn ibias rst rst_b eq eq_b out
X0 store_a rst out2a vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1 store_b rst out2b vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5
C0 store_a rst 0.5f
C1 rst_b store_a 0.25f
C2 X1/store_b rst 0.1f
C3 store_a vssa 1.5f
C4 store_b eq 2f
.ends
"""


def test_extracted_clock_caps(tmp_path):
    f = tmp_path / "pex.spice"
    f.write_text(PEX)
    caps, total = S.extracted_clock_caps(f)
    assert caps[("store_a", "rst")] == pytest.approx(0.5e-15)
    assert caps[("store_a", "rst_b")] == pytest.approx(0.25e-15)
    assert caps[("store_b", "rst")] == pytest.approx(0.1e-15)
    assert caps[("store_b", "eq")] == pytest.approx(2e-15)
    assert total["store_a"] == pytest.approx(2.25e-15) and total["store_b"] == pytest.approx(2.1e-15)


def test_garbled_extracted_netlists_fail(tmp_path):
    with pytest.raises(S.SizingError, match="not found"):
        S.extracted_clock_caps(tmp_path / "missing.spice")
    cases = {"value": PEX.replace("0.5f", "zz"),
             "short": PEX.replace("C0 store_a rst 0.5f", "C0 store_a"),
             "no caps": "\n".join(ln for ln in PEX.splitlines() if not ln.startswith("C")),
             "no store net": PEX.replace("store_b", "net7")}
    for name, text in cases.items():
        f = tmp_path / f"{name.replace(' ', '_')}.spice"
        f.write_text(text)
        with pytest.raises(S.SizingError):
            S.extracted_clock_caps(f)


# --- sizes refused before simulation ------------------------------------------------------------
def test_sizes_agree_with_the_topology_and_the_kit():
    S.check_sizes()


@pytest.mark.parametrize("change, match", [
    (("M1", "l", 1.0), "model bin"),            # past the native L bin 0.5..0.908
    (("MF1", "l", 0.45), "model bin"),
    (("C1", "w", 1.0), "C1"),                   # outside the MIM generator's 2..30 um
    (("C2", "w", 8.0), "matched pair"),         # C1 and C2 must match
    (("M6", "w", 99.0), "matched pair"),
    (("M12", "l", 2.0), "matched pair"),
    (("M11", "w", 0.84), "matched pair"),       # the cross pair is the diodes' size
    (("M17", "l", 2.0), "matched pair"),        # stage 4 replicates M16
    (("M18", "l", 2.0), "MBP"),                 # gate pbias: unit copies of MBP
    (("M18", "m", 1), "half of MT3"),           # stage 4's source: stage 3's half current
    (("MCM", "w", 4.0), "MB1"),
    (("MS2P", "model", "pfet_01v8_lvt"), "matched pair"),
    (("M3", "model", "pfet_01v8"), "matched pair"),
    (("MFB", "l", 2.0), "MB1"),                 # gate ibias: unit copies of MB1
    (("M5", "l", 0.2), "bins"),                 # pfet_01v8_lvt from L 0.35
    (("M1", "model", "nfet_01v8"), "comparator_input"),
    (("M20", "model", "nfet_05v0_nvt"), "not among"),
    (("M9", "w", "wide"), "numbers"),           # garbled
    (("M9", "m", 0), "integer"),
    (("M9", "m", 1.5), "integer"),
])
def test_a_bad_size_is_refused(change, match):
    bad = copy.deepcopy(S.SIZES)
    name, key, val = change
    bad[name][key] = val
    with pytest.raises(S.SizingError, match=match):
        S.check_sizes(sizes=bad)


def test_a_size_table_naming_other_devices_is_refused(tmp_path):
    bad = copy.deepcopy(S.SIZES)
    bad["M21"] = dict(bad["M20"])
    with pytest.raises(S.SizingError, match="different devices"):
        S.check_sizes(sizes=bad)
    entry = copy.deepcopy(S.SIZES)
    entry["M20"]["nf"] = 2
    with pytest.raises(S.SizingError, match="exactly"):
        S.check_sizes(sizes=entry)
    garbled = tmp_path / "topo.yaml"
    garbled.write_text("- not a mapping\n")
    with pytest.raises(S.SizingError, match="garbled"):
        S.check_sizes(garbled)


# --- the committed params file (no simulation) --------------------------------------------------
def test_committed_params_are_the_module_sizes():
    doc = yaml.safe_load(PARAMS.read_text())
    assert doc["devices"] == S.SIZES, "comparator_params.yaml is stale: run python -m comparator.comparator_sizing"
    assert doc["ibias_a"] == S.IBIAS_A and doc["vcm_v"] == S.VCM_V
    sz = doc.get("sizing")
    assert sz, "comparator_params.yaml has no sizing section: run python -m comparator.comparator_sizing"
    assert sz["budget_shares"] == S.SHARES and sz["k_sigma"] == S.K_SIGMA
    assert sz["offset_limit_v"] == pytest.approx(LIM)
    assert sz["kickback_top_plate_f_assumed"] == S.KICK_TOP_PLATE_F
    assert set(sz["conditions"]) == {c.name for c in S.conditions()}
    assert sz["violations"] == [], f"bounds violated in the committed sizing: {sz['violations']}"
    for cname, c in sz["conditions"].items():
        assert all(b["ok"] for b in c["bounds"].values()), cname
        assert c["offset_sum_v"] <= LIM


def test_dump_reads_back_as_numbers():
    doc = S.params_doc({"x": 1})
    back = yaml.safe_load(S.dump(doc))
    assert back["ibias_a"] == S.IBIAS_A and isinstance(back["ibias_a"], float)
    assert back["devices"] == S.SIZES and back["sizing"] == {"x": 1}


# --- the full re-run ------------------------------------------------------------------------------
def test_check_recomputes_the_committed_params_at_the_ci_conditions(tmp_path):
    """The short form CI runs (yokeshift ADC specification, section ci): the module's decks at
    the ci_conditions give the committed figures of those conditions, with no bound missed.
    `make sizing` (python -m comparator.comparator_sizing --check) recomputes all seven."""
    conds = spec.ci_conditions()
    doc, violations = S.run(tmp_path, conds=conds)
    written = yaml.safe_load(S.dump(doc))["sizing"]["conditions"]   # as the module writes it
    committed = yaml.safe_load(PARAMS.read_text())["sizing"]["conditions"]
    for c in conds:
        assert written[c.name] == committed[c.name], (
            f"{c.name}: comparator_params.yaml is stale: run python -m comparator.comparator_sizing")
    assert violations == [], violations
