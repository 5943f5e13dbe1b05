"""The cdac sizing (cdac/cdac_sizing.py): the kit's MIM figures read right, the network's weights
and DNL/INL on known answers, the bridge formula against an ngspice deck of ideal capacitors,
the mismatch sigmas against a numpy Monte Carlo, the extracted C_P parser and its refusals, the
size table's refusals, and the committed params file recomputed (no big simulation: fast)."""
from __future__ import annotations

import copy
import math
import re
from pathlib import Path

import numpy as np
import pytest
import yaml

from cdac import cdac_sizing as S
from yokeshift import ngspice, spec
from yokeshift.netlist import load_cell, spice_subckt
from yokeshift.spec import Corner

PARAMS = S.PARAMS_FILE
TT = S.mim(Corner.tt)


# --- the kit --------------------------------------------------------------------------------------
def test_mim_parameters_per_section():
    for c in ("tt", "ss", "ff"):
        m = S.mim(Corner(c))
        assert (m.ca, m.dw) == pytest.approx((2.0e-15, 0.15))
    assert (S.mim(Corner.hh).ca, S.mim(Corner.hh).dw) == pytest.approx((2.23e-15, 0.245))
    assert (S.mim(Corner.ll).ca, S.mim(Corner.ll).dw) == pytest.approx((1.78e-15, 0.055))
    assert TT.cap(4.0) == pytest.approx(34.445e-15)
    assert TT.cap(3.0, 5.0, 2) == pytest.approx(2 * 2e-15 * 3.15 * 5.15)
    assert TT.side_for(TT.cap(4.24)) == pytest.approx(4.24)


def test_mismatch_coefficients_from_both_model_files():
    c = S.mismatch_coefficients()
    assert c["combined"] == pytest.approx(0.0047) and c["libs_ref"] == pytest.approx(0.028)


def test_missing_kit_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(S.paths, "PDK_ROOT", tmp_path)
    with pytest.raises(S.SizingError, match="kit file not found"):
        S.mim(Corner.tt)
    with pytest.raises(S.SizingError):
        S.mismatch_coefficients()


# --- the network on known answers ---------------------------------------------------------------
def ideal_array(c_u=30e-15, c_p=5e-15, c_tl=0.0, c_top=20e-15, bridge_error=0.0) -> S.Array:
    bits = tuple(c_u * 2 ** (k % S.L_BITS) for k in range(8))
    cb = S.bridge_ideal_f(c_u, c_p, c_tl) * (1 + bridge_error)
    return S.Array(bits, c_u, cb, c_p, c_tl, c_top)


def test_ideal_bridge_gives_binary_weights_and_zero_dnl():
    for c_p, c_tl in ((0.0, 0.0), (12e-15, 0.0), (12e-15, 3e-15)):
        a = ideal_array(c_p=c_p, c_tl=c_tl)
        w, wt = a.weights()
        assert w / w[0] == pytest.approx(2.0 ** np.arange(8), rel=1e-12)
        assert wt == pytest.approx(w[0], rel=1e-12)
        dnl, inl = S.dnl_inl(w)
        assert np.abs(dnl).max() < 1e-9 and np.abs(inl).max() < 1e-9
    # no parasitic: the textbook 2^L / (2^L - 1) units
    assert S.bridge_ideal_f(30e-15, 0.0) == pytest.approx(16 / 15 * 30e-15)


def test_edges_and_dnl_inl_shapes():
    w = 2.0 ** np.arange(8)
    t = S.edges(w)
    assert len(t) == 255 and t[0] == 1 and t[127] == 128 and t[-1] == 255
    dnl, inl = S.dnl_inl(w)
    assert len(dnl) == 254 and len(inl) == 255
    w2 = w.copy()
    w2[7] *= 1.01                               # MSB 1 % heavy: the carry code 127 widens
    dnl, inl = S.dnl_inl(w2)
    assert int(np.argmax(np.abs(dnl))) + 1 == 127 and dnl[126] > 1.0
    with pytest.raises(S.SizingError):
        S.dnl_inl(np.zeros(8))


def test_wrap_codes_include_the_mid_code_carry():
    wc = S.wrap_codes()
    assert len(wc) == 15 and 127 in wc and wc[0] == 15 and wc[-1] == 239


def test_bridge_error_moves_every_wrap_by_the_formula():
    d = 0.01
    a = ideal_array(bridge_error=d)
    dnl, _ = S.dnl_inl(a.weights()[0])
    for c in S.wrap_codes():
        assert dnl[c - 1] == pytest.approx(S.wrap_dnl_linear(d), rel=0.03)
    assert S.wrap_dnl_linear(0.01) == pytest.approx(-0.1406, abs=1e-4)     # issue 7: -0.14 LSB per 1 %
    others = [k for k in range(1, 255) if k not in S.wrap_codes()]
    assert np.abs(dnl[np.array(others) - 1]).max() < 0.01


def test_uncorrected_parasitic_shows_at_the_wraps():
    """C_P left out of the bridge: a DNL step of about C_P / Cu at each wrap (issue 7); to first
    order the bridge is short by d = -C_P / (2^L Cu), so the step is (2^L - 1)^2 / 2^2L C_P / Cu."""
    c_u, c_p = 30e-15, 3e-15
    a = S.Array(ideal_array(c_u).bits, c_u, S.bridge_ideal_f(c_u, 0.0), c_p, 0.0, 20e-15)
    dnl, _ = S.dnl_inl(a.weights()[0])
    assert dnl[126] == pytest.approx(S.wrap_dnl_linear(-c_p / (16 * c_u)), rel=0.03)
    assert dnl[126] == pytest.approx(225 / 256 * c_p / c_u, rel=0.03)


def test_seen_from_top_and_ktc():
    a = ideal_array()
    c_t, c_l, cb = a.totals()
    assert a.seen_from_top() == pytest.approx(c_t - cb ** 2 / c_l)
    w, wt = a.weights()
    kt = S.K_B * 300.15
    assert S.ktc_input_lsb(a, 27.0) == pytest.approx(math.sqrt(kt / a.seen_from_top()) / (w.sum() + wt) / spec.lsb_v())
    # without C_P the sum of weights is the array's share of the top plate's capacitance
    b = S.Array(a.bits, a.term, a.bridge, 0.0, 0.0, a.c_top)
    w, wt = b.weights()
    assert w.sum() + wt == pytest.approx(1 - b.c_top / b.seen_from_top(), rel=1e-9)
    w, wt = S.Array(a.bits, a.term, a.bridge, 0.0, 0.0, 0.0).weights()
    assert w.sum() + wt == pytest.approx(1.0, rel=1e-12)


def test_linear_sigma_agrees_with_a_monte_carlo():
    """The linearized DNL/INL sigmas against 4000 fixed-seed numpy samples of the devices."""
    sizes = S.sizes_for(4.0, 4.24)
    par = S.parasitic_estimate()
    a = S.array_of(sizes, TT, par)
    sig = S.device_sigmas(sizes, TT, S.mismatch_coefficients()["libs_ref"])
    s_d, s_i = S.linearity_sigma(a, sig)
    rng = np.random.default_rng(7)
    base = S._device_caps(a)
    dnls, inls = [], []
    for _ in range(4000):
        b = a
        for name, c in base.items():
            b = S._with(b, name, c + sig[name] * rng.standard_normal())
        d, i = S.dnl_inl(b.weights()[0])
        dnls.append(d)
        inls.append(i)
    assert np.std(np.array(dnls)[:, 126]) == pytest.approx(s_d[126], rel=0.05)
    assert np.std(np.array(inls)[:, 127]) == pytest.approx(s_i[127], rel=0.05)
    # one unit's sigma: A / sqrt(wc lc), each unit its own draw
    assert sig["CB0"] == pytest.approx(TT.cap(4.0) * 0.028 / 4.15)
    assert sig["CB7"] == pytest.approx(math.sqrt(8) * sig["CB0"])


def test_sigma_margin():
    nom = np.array([0.0, 0.5, -0.2])
    sig = np.array([0.0, 0.1, 0.1])
    assert S.sigma_margin(nom, sig, 1.0) == pytest.approx(5.0)
    assert S.sigma_margin(np.array([0.0, 1.0]), np.array([0.1, 0.1]), 1.0) == 0.0
    assert S.sigma_margin(np.zeros(3), np.zeros(3), 1.0) == math.inf


def test_k_sigma_from_the_yield_target():
    k = S.k_sigma()
    assert k == pytest.approx(5.03, abs=0.01)
    p = 2 * (1 - S.NormalDist().cdf(k)) * spec.mc_samples() * (2 * 2 ** 8 - 3)
    assert p == pytest.approx(S.YIELD_MISS, rel=1e-6)
    assert S.k_sigma(samples=1) < k
    with pytest.raises(S.SizingError):
        S.k_sigma(samples=0)


# --- the bridge against a simulation of ideal capacitors -----------------------------------------
def ideal_deck(a: S.Array, folder: Path) -> Path:
    """One deck: an array of C elements (ideal, in this test only) with topl's parasitic C_P, the
    parasitic across the bridge and top's load, copied once per bottom plate; in copy k only b_k carries an AC source of 1 V,
    every other bottom plate is grounded. V(top) at 1 MHz is bit k's weight (1e15 ohm from each
    floating node to ground only gives the .op a DC path: 4e-10 of an error at 1 MHz)."""
    caps = S._device_caps(a)
    lines = ["* cdac sizing: bridge check with ideal capacitors",
             ".subckt arr top topl b7 b6 b5 b4 b3 b2 b1 b0 bterm"]
    for k, name in enumerate(S.DEVICE_NAMES[:-2]):
        lines.append(f"C{name} {'top' if k >= S.L_BITS else 'topl'} b{k} {caps[name]:.12e}")
    lines += [f"CT topl bterm {caps['CT']:.12e}", f"CBR topl top {caps['CBR']:.12e}",
              f"CP topl 0 {a.c_p:.12e}", f"CTL topl top {a.c_tl:.12e}", f"CTOP top 0 {a.c_top:.12e}"]
    for node, couplings in (("top", a.to_top), ("topl", a.to_topl)):     # each plate's coupling
        lines += [f"CX{node}{pin} {node} {pin} {c:.12e}" for pin, c in zip(S.PLATE_NAMES, couplings) if c > 0]
    lines += ["RT top 0 1e15", "RL topl 0 1e15", ".ends"]
    pins = ["b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bterm"]
    for k, pin in enumerate(pins):
        nets = [f"in{k}" if p == pin else "0" for p in pins]
        lines += [f"X{k} t{k} l{k} {' '.join(nets)} arr", f"V{k} in{k} 0 DC 0 AC 1"]
    lines += [".control", "set numdgt=15", "ac lin 1 1meg 1meg"]     # print keeps 15 digits, echo 6
    lines += [f"let w_{pin} = real(v(t{k}))\nprint w_{pin}" for k, pin in enumerate(pins)]
    lines += [".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "bridge.spice"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulated_weights(a: S.Array, folder: Path) -> np.ndarray:
    r = ngspice.run(ideal_deck(a, folder), timeout=120)
    found = dict(re.findall(r"^w_(\w+) = (\S+)$", r.stdout, flags=re.M))
    pins = [f"b{k}" for k in range(8)] + ["bterm"]
    assert set(found) == set(pins), f"ngspice printed {sorted(found)}"
    return np.array([float(found[p]) for p in pins[:8]]), float(found["bterm"])


def sized_array(bridge_f: float | None = None) -> S.Array:
    """The committed sizes at tt with the parasitics the committed sizing used, the comparator's
    assumed input on top; the bridge replaced if given."""
    doc = yaml.safe_load(PARAMS.read_text())
    par = doc["sizing"]["parasitics"]
    used = par["extracted"] if par["used"] == "extracted" else par["estimate"]
    a = S.array_of(doc["devices"], TT, used, S.COMPARATOR_INPUT_F)
    return a if bridge_f is None else S._with(a, "CBR", bridge_f)


def test_simulated_weights_are_the_sized_networks(tmp_path):
    """The committed sizes with the parasitics and plate couplings they were sized for, simulated
    as ideal capacitors (AC, another program than the closed form): the sizing's weights, and its
    carry within CARRY_LIMIT_LSB."""
    a = sized_array()
    w, wt = simulated_weights(a, tmp_path / "sized")
    mw, mwt = a.weights()
    assert w == pytest.approx(mw, rel=1e-6, abs=0) and wt == pytest.approx(mwt, rel=1e-6, abs=0)
    br = yaml.safe_load(PARAMS.read_text())["sizing"]["bridge"]
    dnl, inl = S.dnl_inl(w)
    assert dnl[S.carry_code() - 1] == pytest.approx(br["carry_dnl_lsb"], abs=2e-4)
    assert abs(dnl[S.carry_code() - 1]) <= S.CARRY_LIMIT_LSB
    assert max(np.abs(dnl).max(), np.abs(inl).max()) <= br["systematic_worst_lsb"] + 2e-4


@pytest.mark.parametrize("slip", ["one_unit", "one_percent"])
def test_simulated_bridge_error_shows_at_the_wraps_as_predicted(tmp_path, slip):
    a = sized_array()
    c_u = TT.cap(4.0)
    wrong = a.bridge + c_u if slip == "one_unit" else a.bridge * 1.01
    b = S._with(a, "CBR", wrong)
    w, _ = simulated_weights(b, tmp_path / slip)
    dnl, _ = S.dnl_inl(w)
    model, _ = S.dnl_inl(b.weights()[0])
    wraps = np.array(S.wrap_codes()) - 1
    assert dnl[wraps] == pytest.approx(model[wraps], abs=1e-5)       # the network, exactly
    # the formula from the effective bridge's error against the one that puts the carry at 0
    doc = yaml.safe_load(PARAMS.read_text())
    par = doc["sizing"]["parasitics"]
    ideal = S.bridge_for_carry(4.0, TT, par[par["used"]])
    d = (wrong + a.c_tl) / (ideal + a.c_tl) - 1
    sized, _ = S.dnl_inl(a.weights()[0])
    assert np.all(dnl[wraps] < sized[wraps] - 0.1)        # a larger bridge: every wrap narrower
    if slip == "one_percent":
        assert dnl[126] == pytest.approx(S.wrap_dnl_linear(d), rel=0.05)


# --- the extracted C_P ---------------------------------------------------------------------------
PEX = """* extracted
.subckt cdac top topl b7 b6 b5 b4 b3 b2 b1 b0 bterm vssa
X0 top b7 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X1 topl b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X2 topl top sky130_fd_pr__cap_mim_m3_1 l=4.24 w=4.24
C0 topl vssa 10.5f
C1 b3 topl 2.5f
C2 topl top 0.75f
C3 top vssa 8f
C4 top b7 1f
C5 b0 vssa 3f
C6 topl VSUBS 1.0f
.ends
"""


def test_extracted_parasitics(tmp_path):
    """C elements at topl or top to a bottom plate are that plate's coupling (to_topl_f, to_top_f);
    the rest at topl (VSUBS included) is C_P, at top top's own, across the two the bridge's."""
    f = tmp_path / "pex.spice"
    f.write_text(PEX)
    p = S.extracted_parasitics(f)
    assert p["c_p_f"] == pytest.approx(11.5e-15, rel=1e-9, abs=0)
    assert p["c_tl_f"] == pytest.approx(0.75e-15, rel=1e-9, abs=0)
    assert p["c_top_f"] == pytest.approx(8e-15, rel=1e-9, abs=0)
    assert p["to_topl_f"] == pytest.approx({**{x: 0.0 for x in S.PLATE_NAMES}, "b3": 2.5e-15}, rel=1e-9, abs=0)
    assert p["to_top_f"] == pytest.approx({**{x: 0.0 for x in S.PLATE_NAMES}, "b7": 1e-15}, rel=1e-9, abs=0)
    # the bridge takes the parallel parasitic off
    assert S.bridge_ideal_f(30e-15, 14e-15, 0.75e-15) == pytest.approx((16 * 30e-15 + 14e-15) / 15 - 0.75e-15,
                                                                       rel=1e-12, abs=0)


def _par(**kw) -> dict:
    base = {"c_p_f": 20e-15, "c_tl_f": 1e-15, "c_top_f": 30e-15,
            "to_top_f": {x: 0.0 for x in S.PLATE_NAMES}, "to_topl_f": {x: 0.0 for x in S.PLATE_NAMES}}
    for k, v in kw.items():
        if k in ("to_top_f", "to_topl_f"):
            base[k] = {**base[k], **v}
        else:
            base[k] = v
    return base


def test_plate_couplings_weigh_as_the_capacitance_matrix_gives(tmp_path):
    """The sizing's network with plate couplings against the second method's capacitance-matrix
    solve (cdac_benches.capacitance_weights, written separately) of the same capacitors as a
    netlist: a topl bit's coupling to top weighs about 16 times its coupling to topl."""
    from cdac import cdac_benches as cb
    par = _par(to_top_f={"b2": 0.3e-15, "b5": 2e-15}, to_topl_f={"b2": 4e-15, "b6": 0.2e-15})
    a = S.array_of(S.sizes_for(4.0, 4.3), TT, par)
    caps = S._device_caps(a)
    lines = [f"C{n} {'top' if k >= S.L_BITS else 'topl'} b{k} {caps[n]!r}" for k, n in enumerate(S.DEVICE_NAMES[:-2])]
    lines += [f"CT topl bterm {caps['CT']!r}", f"CBR topl top {caps['CBR']!r}", f"CP topl vssa {a.c_p!r}",
              f"CTL topl top {a.c_tl!r}", f"CTOP top vssa {a.c_top!r}"]
    lines += [f"CX{i} top {x} {c!r}" for i, (x, c) in enumerate(par["to_top_f"].items()) if c]
    lines += [f"CY{i} topl {x} {c!r}" for i, (x, c) in enumerate(par["to_topl_f"].items()) if c]
    f = tmp_path / "net.spice"
    f.write_text(f".subckt cdac {' '.join(cb.PORTS)}\n" + "\n".join(lines) + "\n.ends\n")
    w2 = cb.capacitance_weights(f, S.Corner.tt)
    w1, wt = a.weights()
    assert w1 == pytest.approx(w2.bits, rel=1e-12, abs=0) and wt == pytest.approx(w2.term, rel=1e-12, abs=0)
    # b2's 0.3 fF to top against its 4 fF to topl: the first weighs more
    alone = S.array_of(S.sizes_for(4.0, 4.3), TT, _par())
    d_top = S.array_of(S.sizes_for(4.0, 4.3), TT, _par(to_top_f={"b2": 0.3e-15})).weights()[0][2] - alone.weights()[0][2]
    d_topl = S.array_of(S.sizes_for(4.0, 4.3), TT, _par(to_topl_f={"b2": 0.3e-15})).weights()[0][2] - alone.weights()[0][2]
    assert 12 < d_top / d_topl < 20


def test_bridge_for_the_carry_is_the_closed_form_without_plate_couplings():
    par = _par()
    exact = S.bridge_ideal_f(TT.cap(4.0), par["c_p_f"], par["c_tl_f"])
    assert S.bridge_for_carry(4.0, TT, par) == pytest.approx(exact, rel=1e-9, abs=0)
    # uniform couplings to each plate's own node (a fringe per unit) keep it binary: C_P takes topl's
    fringe = {x: (2 ** int(x[1:]) if x != "bterm" else 1) * 2e-15 for x in S.PLATE_NAMES}
    top_side = {x: v for x, v in fringe.items() if x in ("b4", "b5", "b6", "b7")}
    topl_side = {x: v for x, v in fringe.items() if x not in top_side}
    par = _par(to_top_f={x: v / (2 ** 4) for x, v in top_side.items()}, to_topl_f=topl_side)
    par["to_top_f"] = {x: (2 ** (int(x[1:]) - 4) * 2e-15 if x in top_side else 0.0) for x in S.PLATE_NAMES}
    cb = S.bridge_for_carry(4.0, TT, par)
    a = S.array_of(S.sizes_for(4.0, 4.0), TT, par)
    a = S.dataclasses.replace(a, bridge=cb)
    dnl, inl = S.dnl_inl(a.weights()[0])
    assert abs(dnl).max() < 1e-9 and abs(inl).max() < 1e-9


def test_derive_bridge_keeps_the_carry_then_the_corners():
    """Rule 1: the carry at typical within CARRY_LIMIT_LSB; rule 2: the smallest systematic worst
    over the conditions among those. A coupling that no bridge can re-centre within the limit
    gives the smallest carry and says so."""
    br = S.derive_bridge(4.0, _par())
    assert br["carry_within_limit"] and abs(br["carry_dnl_lsb"]) <= S.CARRY_LIMIT_LSB
    scored = []
    for w, l in S.bridge_choices(br["w_exact_um"]):
        carry = S.carry_dnl(S.array_of(S.sizes_for(4.0, (w, l)), TT, _par()))
        if abs(carry) <= S.CARRY_LIMIT_LSB:
            scored.append(S.systematic_worst(4.0, (w, l), _par(), S.conditions())[0])
    assert br["systematic_worst_lsb"] == pytest.approx(min(scored), rel=1e-12, abs=0)
    assert (br["w_um"], br["l_um"]) in S.bridge_choices(br["w_exact_um"])
    assert br["l_um"] in (br["w_um"], S.on_grid(br["w_um"] + S.GRID_UM))


def test_plate_couplings_that_name_other_plates_are_refused():
    for bad in ({"b9": 1e-15}, {x: "x" for x in S.PLATE_NAMES}, [1e-15] * 9):
        with pytest.raises(S.SizingError):
            S.plate_couplings({"to_top_f": bad})
    with pytest.raises(S.SizingError):
        S.Array((1e-15,) * 8, 1e-15, 1e-15, 0, 0, 0, to_top=(-1e-15,) + (0.0,) * 8).weights()


@pytest.mark.parametrize("case", ["missing", "garbled value", "no topl", "no caps at topl", "cut short", "other cell"])
def test_garbled_extracted_netlist_fails(tmp_path, case):
    text = {"garbled value": PEX.replace("10.5f", "ten"),
            "no topl": PEX.replace("topl", "net9"),
            "no caps at topl": "\n".join(l for l in PEX.splitlines() if not (l.startswith("C") and "topl" in l)),
            "cut short": PEX.replace(".ends", ""),
            "other cell": PEX.replace(".subckt cdac", ".subckt other")}.get(case)
    f = tmp_path / "pex.spice"
    if text is not None:
        f.write_text(text)
    with pytest.raises(S.SizingError):
        S.extracted_parasitics(f)


# --- sizes refused ---------------------------------------------------------------------------------
def test_the_sized_table_passes():
    S.check_sizes(yaml.safe_load(PARAMS.read_text())["devices"])


@pytest.mark.parametrize("change, match", [
    (("CB3", "m", 7), "binary"),
    (("CB7", "w", 4.5), "not the unit"),
    (("CD", "l", 3.0), "not the unit"),
    (("CBR", "w", 4.245), "grid"),
    (("CBR", "w", 1.5), "generator"),
    (("CBR", "m", 2), "one device"),
    (("CT", "model", "cap_mim_m3_2"), "dac_capacitor"),
    (("CB0", "m", 1.0), "integer"),
    (("CB0", "w", "4"), "numbers"),
])
def test_a_bad_size_is_refused(change, match):
    sizes = copy.deepcopy(yaml.safe_load(PARAMS.read_text())["devices"])
    name, key, value = change
    sizes[name][key] = value
    with pytest.raises(S.SizingError, match=match):
        S.check_sizes(sizes)


def test_other_devices_are_refused(tmp_path):
    sizes = copy.deepcopy(yaml.safe_load(PARAMS.read_text())["devices"])
    sizes["CX"] = dict(sizes["CT"])
    with pytest.raises(S.SizingError, match="different devices"):
        S.check_sizes(sizes)
    with pytest.raises(S.SizingError, match="topology"):
        S.check_sizes(sizes, tmp_path / "missing.yaml")


def test_bridge_rounds_to_the_grid():
    assert S.on_grid(4.2349) == 4.23 and S.on_grid(4.235) == 4.24 and S.on_grid(4.0) == 4.0


def test_split_with_fewest_units_is_four_plus_four():
    table = {r["l_bits"]: r for r in S.split_table()}
    assert table[4]["units"] == 31 and table[3]["units"] == table[5]["units"] == 39
    assert S.best_split() == S.L_BITS == 4


def test_plate_parasitics_at_the_measured_sizes():
    assert S.plate_parasitics(4.0) == pytest.approx((0.38e-15, 1.36e-15))
    assert S.plate_parasitics(2.0) == pytest.approx((0.17e-15, 0.76e-15))
    assert S.plate_parasitics(7.0) == pytest.approx(((0.38 + 1.01) / 2 * 1e-15, (1.36 + 3.77) / 2 * 1e-15))


def test_a_bound_just_past_fails():
    assert S.Bound("x", 0.1, high=0.1).ok and not S.Bound("x", 0.1 * (1 + 1e-9), high=0.1).ok
    assert S.Bound("m", 5.0, low=5.0).ok and not S.Bound("m", 5.0 * (1 - 1e-9), low=5.0).ok
    assert not S.Bound("x", float("nan"), high=1.0).ok and not S.Bound("x", None, high=1.0).ok


def test_comparator_kickback_assumption_is_read(tmp_path):
    assert S.comparator_kickback_top_plate_f() > 0
    bad = tmp_path / "c.yaml"
    bad.write_text("sizing: {}\n")
    with pytest.raises(S.SizingError, match="kickback"):
        S.comparator_kickback_top_plate_f(bad)


# --- the committed params ---------------------------------------------------------------------------
def test_committed_params_are_the_recomputed_sizing():
    """CI recomputes the whole sizing (closed form, every condition) with the parasitics the
    committed file used, and compares text for text; no bound may be missed."""
    doc, violations = S.run(S.previous_extracted(PARAMS))
    assert S.dump(doc) == PARAMS.read_text(), "cdac_params.yaml is stale: run python -m cdac.cdac_sizing"
    assert violations == [], violations
    s = doc["sizing"]
    assert set(s["conditions"]) == {c.name for c in S.conditions()}
    assert {c.name for c in spec.row_conditions("dnl")} <= set(s["conditions"])
    assert {"hh_27C", "ll_27C"} <= set(s["top_plate_f"])
    for c in s["conditions"].values():
        assert c["mismatch"]["combined"]["dnl_margin_sigma"] >= s["budget"]["k_sigma"]
    assert s["unit"]["smallest_meeting_all_um"] <= S.UNIT_UM


def test_params_give_the_device_table():
    cell = load_cell("cdac")
    text = spice_subckt(cell)
    assert ".subckt cdac top topl b7 b6 b5 b4 b3 b2 b1 b0 bterm vssa" in text
    bridge = yaml.safe_load(PARAMS.read_text())["sizing"]["bridge"]
    assert (f"XCBR topl top sky130_fd_pr__cap_mim_m3_1 W={bridge['w_um']:g} L={bridge['l_um']:g} MF=1 m=1 mult=1"
            in text)


def test_cli_check_passes_on_the_committed_file_and_fails_on_a_stale_one(tmp_path):
    assert S.main(["--check"]) == 0
    stale = tmp_path / "params.yaml"
    stale.write_text(PARAMS.read_text().replace("w: 4.0, l: 4.0, m: 8", "w: 4.0, l: 4.0, m: 9", 1))
    assert S.main(["--check", "--out", str(stale)]) == 1


def test_cli_with_a_broken_extracted_netlist_fails(tmp_path):
    f = tmp_path / "pex.spice"
    f.write_text("* nothing\n")
    assert S.main(["--check", "--extracted", str(f)]) == 1


def test_extracted_parasitics_are_kept_by_a_re_run(tmp_path):
    """--extracted sizes the bridge from the netlist's parasitics and records them; a plain re-run
    (and --check) keeps them; --estimate goes back to the estimate."""
    pex = tmp_path / "pex.spice"
    # C_P 41 fF to vssa and VSUBS: a larger bridge; no plate couplings (C1, C4 out)
    pex.write_text("\n".join(l for l in PEX.replace("10.5f", "40f").splitlines() if l.split()[:1] not in (["C1"], ["C4"])))
    out = tmp_path / "params.yaml"
    assert S.main(["--extracted", str(pex), "--out", str(out)]) == 0
    doc = yaml.safe_load(out.read_text())
    par = doc["sizing"]["parasitics"]
    assert par["used"] == "extracted" and par["extracted"]["c_p_f"] == pytest.approx(41e-15, rel=1e-3, abs=0)
    ideal = S.bridge_ideal_f(TT.cap(4.0), 41e-15, 0.75e-15)
    assert doc["sizing"]["bridge"]["ideal_f"] == pytest.approx(ideal, rel=1e-3, abs=0)
    assert abs(doc["devices"]["CBR"]["w"] - TT.side_for(ideal)) <= (S.BRIDGE_SEARCH_STEPS + 1) * S.GRID_UM
    assert S.main(["--check", "--out", str(out)]) == 0
    assert S.main(["--estimate", "--out", str(out)]) == 0
    assert yaml.safe_load(out.read_text())["sizing"]["parasitics"]["used"] == "estimate"
    # a kept plate coupling that names another plate is garbled
    bad = tmp_path / "bad.yaml"
    assert S.main(["--extracted", str(pex), "--out", str(bad)]) == 0
    bad.write_text(bad.read_text().replace("      b7:", "      b9:", 1))
    assert S.main(["--check", "--out", str(bad)]) == 1
