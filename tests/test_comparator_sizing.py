"""The comparator sizing module: its bounds refuse sizes outside them (synthetic numbers, no
simulation), its size table agrees with the topology and the kit, and the committed
comparator_params.yaml is what `python -m comparator.comparator_sizing --check` recomputes.
"""
from __future__ import annotations

import copy
import math
import time

import numpy as np
import pytest
import yaml

from comparator import comparator_sizing as S
from yokeshift import spec
from yokeshift.paths import ROOT

LIM = float(spec.row("comparator_offset")["max_abs_mv"]) * 1e-3                   # V
T_CLK = spec.bit_cycle_s()          # one clock: a bit cycle, and the reset (sample) phase
OVERDRIVE_V = float(spec.cell_budget("comparator_decision")["overdrive_mv"]) * 1e-3   # half an LSB


def test_offset_limit_and_times_come_from_the_spec():
    assert S.offset_limit_v() == pytest.approx(float(spec.row("comparator_offset")["max_abs_mv"]) * 1e-3)
    assert S.bit_time_s() == pytest.approx(1 / spec.clock_hz())
    assert S.reset_time_s() == pytest.approx(1 / spec.clock_hz())


def test_mim_capacitance_follows_the_model_formula():
    assert S.mim_cap_f(10, 10) == pytest.approx(2.0e-15 * 10.15 * 10.15)
    assert S.mim_cap_f(3, 3, 2) == pytest.approx(2 * 2.0e-15 * 3.15 ** 2)


def test_ktc_bound_refuses_a_capacitor_below_it():
    a1 = 10.0
    cmin = S.c_min_ktc(27, a1, 0.1 * LIM)
    # at the bound, K_SIGMA sqrt(kT/C)/A1 equals the allowed share exactly
    assert S.K_SIGMA * math.sqrt(S.K_B * 300.15 / cmin) / a1 == pytest.approx(0.1 * LIM)
    small = S.Bound("C vs kT/C", 0.5 * cmin, cmin, None, "F", "synthetic")
    large = S.Bound("C vs kT/C", 2.0 * cmin, cmin, None, "F", "synthetic")
    assert not small.ok and large.ok


def test_settling_bound_refuses_a_capacitor_above_it():
    args = dict(t_reset=T_CLK, start_error_v=0.06, a1=10.0, r_on=1e6, r_out1=5e6, c_out1=50e-15,
                allowed_in_v=0.1 * LIM)
    cmax = S.c_max_settling(**args)
    assert cmax > 0
    # at the bound the residual after t_reset, input-referred, is exactly the allowed share
    tau = (args["r_on"] + args["r_out1"]) * cmax + args["r_out1"] * args["c_out1"]
    assert args["start_error_v"] * math.exp(-args["t_reset"] / tau) / args["a1"] == pytest.approx(0.1 * LIM)
    assert not S.Bound("C vs settling", 1.5 * cmax, None, cmax, "F", "synthetic").ok
    assert S.Bound("C vs settling", 0.5 * cmax, None, cmax, "F", "synthetic").ok


def test_settling_bound_grows_with_switch_and_output_resistance_shrinking():
    base = dict(t_reset=T_CLK, start_error_v=0.06, a1=10.0, r_on=1e6, r_out1=5e6, c_out1=50e-15,
                allowed_in_v=0.1 * LIM)
    c0 = S.c_max_settling(**base)
    assert S.c_max_settling(**{**base, "r_on": 1e7}) < c0
    assert S.c_max_settling(**{**base, "start_error_v": 0.2}) < c0
    assert S.c_max_settling(**{**base, "start_error_v": 1e-4}) == math.inf   # nothing to settle


def test_injection_bound():
    q = 1e-16
    cmin = S.c_min_injection(q, 10.0, 0.15 * LIM)
    assert q / (10.0 * cmin) == pytest.approx(0.15 * LIM)
    assert S.c_min_injection(-q, 10.0, 0.15 * LIM) == pytest.approx(cmin)


def test_tail_current_bounds_scale_with_load_and_gain():
    kw = dict(a1=10.0, c_out1=50e-15, n=1.2, vt=0.0259, t_bit=T_CLK, swing_v=0.3, od_v=OVERDRIVE_V)
    i0 = S.tail_current_min(**kw)
    assert S.tail_current_min(**{**kw, "c_out1": 100e-15}) == pytest.approx(2 * i0)
    assert S.tail_current_min(**{**kw, "t_bit": 2 * kw["t_bit"]}) == pytest.approx(i0 / 2)
    assert S.tail_current_min_settle(10.0, 50e-15, 70e-15, 1e6, 1.2, 0.0259, tau_max=1e-9) == math.inf
    # a tail current below the decision bound is refused
    assert not S.Bound("tail", 0.5 * i0, i0, None, "A", "synthetic").ok


def test_noise_integration_of_a_flat_density():
    f = np.linspace(0, 1e6, 1001)
    assert S.noise_rms(f, np.full_like(f, 1e-7)) == pytest.approx(1e-7 * 1e3)


@pytest.fixture
def topo_out1(tmp_path):
    """A topology naming the module's devices, the reset switch from vstore to out1 (the
    output-offset storage the module's equations are for)."""
    devs = {k: {"d": "x", "g": "x", "s": "x", "b": "vssa"} for k in S.SIZES if k != "C1"}
    devs["C1"] = {"c0": "vstore", "c1": "vssa"}
    devs["MRN"] = {"d": "vstore", "g": "rst", "s": "out1", "b": "vssa"}
    devs["MRP"] = {"d": "vstore", "g": "rst_b", "s": "out1", "b": "vdda"}
    f = tmp_path / "topo.yaml"
    f.write_text(yaml.safe_dump({"ports": [], "devices": devs}))
    return f


def test_size_table_is_accepted_and_a_bad_one_is_refused(monkeypatch, topo_out1):
    S.check_sizes(topo_out1)     # the decisions pass the pre-simulation checks
    good = copy.deepcopy(S.SIZES)
    for change, match in ((("M1", "l", 1.0), "model bin"),      # past the native L bin 0.5..0.908
                          (("C1", "w", 1.0), "C1"),             # outside the MIM generator's 2..30 um
                          (("MRD", "w", S.SIZES["MRN"]["w"]), "MRD"),   # dummy must be half of MRN
                          (("M8", "w", 99.0), "matched pair"),
                          (("M3", "model", "pfet_01v8"), "matched pair")):
        bad = copy.deepcopy(good)
        name, key, val = change
        bad[name][key] = val
        monkeypatch.setattr(S, "SIZES", bad)
        with pytest.raises(S.SizingError, match=match):
            S.check_sizes(topo_out1)


def test_a_topology_storing_from_elsewhere_is_refused(topo_out1):
    d = yaml.safe_load(topo_out1.read_text())
    d["devices"]["MRN"]["s"] = "out2"
    topo_out1.write_text(yaml.safe_dump(d))
    with pytest.raises(S.SizingError, match="out1"):
        S.check_sizes(topo_out1)


def test_committed_yaml_devices_are_the_module_decisions():
    doc = yaml.safe_load((ROOT / "comparator" / "comparator_params.yaml").read_text())
    assert doc["devices"] == S.SIZES
    assert doc["ibias_a"] == S.IBIAS_A and doc["vcm_v"] == S.VCM_V
    assert "sizing" in doc, "comparator_params.yaml has no sizing section: run python -m comparator.comparator_sizing"


def test_check_recomputes_the_committed_yaml():
    """The full --check: three conditions, nominal decks plus a 40-sample start-error Monte
    Carlo each; about 90 s with YOKESHIFT_JOBS=4 on a shared, loaded 8-core machine."""
    t0 = time.time()
    rc = S.main(["--check"])
    assert rc == 0, "comparator_params.yaml is stale or a size violates its bound (see the printed bounds)"
    assert time.time() - t0 < 180


def test_budget_shares_add_up_to_the_limit():
    # kT/C is a part of the sampled stage-1 noise, so it is not added again
    for stored in (False, True):
        b = S.budget(stored)
        assert b["settle"] + b["inj"] + b["noise"] + b["stage2"] + b["other"] == pytest.approx(1.0)
        assert b["ktc"] <= b["noise"]
    assert S.SHARE_KTC <= S.SHARE_NOISE


def test_pair_offset_sigma_follows_pelgrom():
    assert S.pair_offset_sigma_v(10e-3, 4, 4, 1) == pytest.approx(math.sqrt(2) * 10e-3 / 4)
    # four times the area halves it
    assert S.pair_offset_sigma_v(10e-3, 8, 8, 1) == pytest.approx(S.pair_offset_sigma_v(10e-3, 4, 4, 1) / 2)


def test_mismatch_coefficients_come_from_the_kit():
    assert S.mismatch_coefficient_v_um("pfet_01v8_lvt") > S.mismatch_coefficient_v_um("nfet_01v8")
    with pytest.raises(S.SizingError, match="no mismatch coefficient"):
        S.mismatch_coefficient_v_um("no_such_fet")


def test_dump_reads_back_as_numbers():
    doc = S.params_doc({"x": 1})
    back = yaml.safe_load(S.dump(doc))
    assert back["ibias_a"] == S.IBIAS_A and isinstance(back["ibias_a"], float)
    assert back["devices"] == S.SIZES and back["sizing"] == {"x": 1}
