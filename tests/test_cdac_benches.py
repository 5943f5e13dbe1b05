"""cdac weights benches (cdac/cdac_benches.py): both methods return the analytic weights of
known DUTs (tests/cases/cdac/known_duts.spice), fail on a dead one, tell a factor of 2, two
swapped bits and 0.05 LSB at code 127 apart, read a nonlinear capacitance on top at the trip
point as the full-step bench cannot, and agree on the device-table netlist with the
comparator's extracted netlist on the top plate at the ci_conditions and the capacitor corners,
plus a short Monte Carlo."""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pytest

from cdac import cdac_benches as cb
from cdac import cdac_sar as sar
from yokeshift import netlist, ngspice, paths, spec
from yokeshift.spec import Condition, Corner

CASES = paths.ROOT / "tests" / "cases" / "cdac"
KNOWN_DUTS = CASES / "known_duts.spice"
LINEAR_COMPARATOR = CASES / "bench_comparator_linear.spice"
U, C_IN = 15e-15, 30e-15          # the known DUTs' unit and the linear comparator's input
# cdac_exact with C_in on top: w_k = 2^(k-4) u / (16 u + C_in)
EXACT = [2.0 ** (k - 4) * U / (16 * U + C_IN) for k in range(8)]
EXACT_TERM = U / 16 / (16 * U + C_IN)
NORMALIZED = [2.0 ** k / 255 for k in range(8)]


def known_dut(name: str, folder: Path) -> Path:
    """A DUT file holding known_duts.spice's subcircuit `name` renamed `cdac` (flat, as the
    second method reads it)."""
    m = re.search(rf"^\.subckt {name} (.*?)^\.ends", KNOWN_DUTS.read_text(), re.M | re.S)
    assert m, f"{name} not in {KNOWN_DUTS}"
    folder.mkdir(parents=True, exist_ok=True)
    p = folder / f"{name}.spice"
    p.write_text(f"* {name} from tests/cases/cdac/known_duts.spice\n.subckt cdac {m.group(1)}.ends\n")
    return p


@pytest.fixture(scope="module")
def work() -> Path:
    return paths.run_dir("test", "cdac_benches")


@pytest.fixture(scope="module")
def exact_sim(work) -> cb.Weights:
    """Method 1 on cdac_exact with the linear comparator, at the typical condition."""
    dut = known_dut("cdac_exact", work / "duts")
    return cb.nominal_weights(dut, LINEAR_COMPARATOR, [spec.typical()], work / "exact")[spec.typical().name]


@pytest.fixture(scope="module")
def device_table(work) -> Path:
    """The cdac's device table as SPICE (the schematic side until cdac.sch exists)."""
    p = work / "device_table" / "cdac.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(netlist.spice_subckt(netlist.load_cell("cdac")))
    return p


# --- known answers ----------------------------------------------------------------------------

def test_exact_dut_gives_the_analytic_weights_by_simulation(exact_sim):
    # the resting resistors' admittance at F_AC is 1e-6 of the plates' and in quadrature
    assert np.allclose(exact_sim.bits, EXACT, rtol=2e-6, atol=0)
    assert math.isclose(exact_sim.term, EXACT_TERM, rel_tol=2e-6)
    assert np.allclose(exact_sim.normalized(), NORMALIZED, rtol=2e-6, atol=0)


def test_exact_dut_gives_the_analytic_weights_from_capacitances(work):
    for name in ("cdac_exact", "cdac_exact_cp"):
        w = cb.capacitance_weights(known_dut(name, work / "duts"), Corner.tt)
        assert np.allclose(w.normalized(), NORMALIZED, rtol=1e-12, atol=0), name
        assert math.isclose(w.term / sum(w.bits), 1 / 255, rel_tol=1e-12), name
    # no comparator here: the exact array alone weighs 2^(k-4) u / 16 u
    w = cb.capacitance_weights(known_dut("cdac_exact", work / "duts"), Corner.hh)
    assert np.allclose(w.bits, [2.0 ** (k - 8) for k in range(8)], rtol=1e-12)


def test_exact_dut_with_a_parasitic_by_simulation(work):
    dut = known_dut("cdac_exact_cp", work / "duts")
    w = cb.nominal_weights(dut, LINEAR_COMPARATOR, [spec.typical()], work / "exact_cp")[spec.typical().name]
    assert np.allclose(w.normalized(), NORMALIZED, rtol=2e-6, atol=0)


def test_exact_weights_have_no_dnl_or_inl(exact_sim, work):
    for w in (exact_sim, cb.capacitance_weights(known_dut("cdac_exact", work / "duts"), Corner.tt)):
        lin = sar.dnl_inl(w)
        assert np.max(np.abs(lin.dnl)) < 1e-4 and np.max(np.abs(lin.inl)) < 1e-4
        assert all(v.passed for v in sar.judge({"tt_27C": lin}).values())


def test_the_two_methods_agree_on_the_exact_dut(exact_sim, work):
    a = cb.compare(exact_sim, cb.capacitance_weights(known_dut("cdac_exact", work / "duts"), Corner.tt))
    assert a.passed and a.worst < 1e-6, a.detail


def test_a_dead_dut_fails_both_methods(work):
    dut = known_dut("cdac_dead", work / "duts")
    with pytest.raises(cb.DeadDut, match="dead DUT"):
        cb.nominal_weights(dut, LINEAR_COMPARATOR, [spec.typical()], work / "dead")
    with pytest.raises(cb.DeadDut, match="dead DUT"):
        cb.capacitance_weights(dut, Corner.tt)
    zero = cb.Weights((0.0,) * 8, 0.0, "dead")
    a = cb.compare(zero, zero)
    assert not a.passed and "dead" in a.detail
    with pytest.raises(cb.DeadDut):
        sar.dnl_inl(zero)


def test_compare_catches_a_factor_of_two_and_two_swapped_bits_on_known_duts(exact_sim, work):
    for bad in ("cdac_bit0_doubled", "cdac_bits_swapped"):
        a = cb.compare(exact_sim, cb.capacitance_weights(known_dut(bad, work / "duts"), Corner.tt))
        assert not a.passed, f"{bad} agreed: {a.detail}"
    # and on the weights themselves: any one bit doubled, any two neighbouring bits swapped
    for k in range(8):
        doubled = list(exact_sim.bits)
        doubled[k] *= 2
        assert not cb.compare(exact_sim, cb.Weights(tuple(doubled), exact_sim.term, "doubled")).passed, k
    for k in range(7):
        swapped = list(exact_sim.bits)
        swapped[k], swapped[k + 1] = swapped[k + 1], swapped[k]
        assert not cb.compare(exact_sim, cb.Weights(tuple(swapped), exact_sim.term, "swapped")).passed, k


def _with_msb_moved(w: cb.Weights, dnl127_lsb: float) -> cb.Weights:
    """w with bit 7 changed so that the DNL at code 127 moves by about dnl127_lsb (d n7 = x / 508)."""
    s = sum(w.bits)
    n7 = w.bits[7] / s + dnl127_lsb / 508
    rest = s - w.bits[7]
    b7 = n7 * rest / (1 - n7)          # normalized n7 with the other bits as they are
    return cb.Weights(w.bits[:7] + (b7,), w.term, w.condition + " (msb moved)")


def test_agreement_catches_005_lsb_at_code_127_and_its_tolerance_on_each_side(exact_sim):
    moved = _with_msb_moved(exact_sim, 0.05)
    shift = sar.dnl_inl(moved).dnl_at(127) - sar.dnl_inl(exact_sim).dnl_at(127)
    assert 0.045 < shift < 0.055, shift
    a = cb.compare(exact_sim, moved)
    assert not a.passed and a.worst_at == "b7" and a.worst > 4 * cb.AGREEMENT_TOLERANCE, a.detail
    assert not cb.compare(exact_sim, _with_msb_moved(exact_sim, -0.05)).passed
    # just inside and just outside the tolerance, on bit 0 (each direction)
    s = sum(exact_sim.bits)
    for factor, ok in ((0.99, True), (1.01, False)):
        for sign in (1, -1):
            bits = list(exact_sim.bits)
            # moving bit 0 by x moves its normalized weight by x (1 - n0) / s, to first order
            bits[0] += sign * factor * cb.AGREEMENT_TOLERANCE * s / (1 - bits[0] / s) / (1 + sign * 1e-3)
            got = cb.compare(exact_sim, cb.Weights(tuple(bits), exact_sim.term, "b0 moved"))
            assert got.passed is ok, (factor, sign, got.detail)


def test_a_nonlinear_capacitance_on_top_is_read_at_the_trip_point_and_misread_by_a_full_step(work):
    """The known DUT of issue 13: ideal capacitors with a junction's capacitance on top. At the trip
    point it is a one-port: the weights are binary; a full step reads its capacitance over the
    swing: the MSB light, code 127 off by far more than the agreement tolerance allows."""
    dut = known_dut("cdac_nonlinear_top", work / "duts")
    trip = cb.nominal_weights(dut, LINEAR_COMPARATOR, [spec.typical()], work / "nonlinear_ac")["tt_27C"]
    step = cb.full_step_weights(dut, LINEAR_COMPARATOR, [spec.typical()], work / "nonlinear_step")["tt_27C"]
    exact = cb.Weights(tuple(NORMALIZED), 1 / 255, "exact")
    assert cb.compare(trip, exact).passed and cb.compare(trip, exact).worst < 1e-8
    assert abs(sar.dnl_inl(trip).dnl_at(127)) < 1e-4
    bad = cb.compare(step, exact)
    assert not bad.passed and bad.worst_at == "b7" and step.normalized()[7] < NORMALIZED[7]
    assert abs(sar.dnl_inl(step).dnl_at(127)) > 0.5


def test_parse_ac_checks_the_trip_point_the_phase_and_the_count(tmp_path):
    n = len(cb.PLATES)
    ws = [2.0 ** (7 - k) / 300 for k in range(8)] + [1 / 300]     # plates b7..b0, bterm

    def run(dc=0.0, im=1e-4, count=n, b0_phase=0.0):
        hi = [math.floor(w * 1e4) / 1e4 for w in ws][:count]
        res = {"dc": {0: dc}, "hi": dict(enumerate(hi)), "lo": {j: ws[j] - hi[j] for j in range(count)},
               "im": {j: (im + (b0_phase if cb.PLATES[j] == "b0" else 0.0)) * ws[j] for j in range(count)}}
        return ngspice.Run(tmp_path / "d", "", res)
    w = cb.parse_ac(run(), 1, "tt_27C", False)[0]
    assert np.allclose(w.bits, [2.0 ** k / 300 for k in range(8)], rtol=1e-12) and math.isclose(w.term, 1 / 300)
    limit = cb.START_LIMIT_LSB * spec.lsb_v()
    cb.parse_ac(run(dc=0.99 * limit), 1, "tt_27C", False)
    for dc in (1.01 * limit, -1.01 * limit):
        with pytest.raises(ngspice.SimError, match="trip point"):
            cb.parse_ac(run(dc=dc), 1, "tt_27C", False)
    cb.parse_ac(run(im=0.99 * cb.IMAG_LIMIT), 1, "tt_27C", False)
    for im in (1.01 * cb.IMAG_LIMIT, -1.01 * cb.IMAG_LIMIT):
        with pytest.raises(ngspice.SimError, match="imaginary"):
            cb.parse_ac(run(im=im), 1, "tt_27C", False)
    # one plate turned against the others: a resistive path inside the DAC, just past the limit each way
    cb.parse_ac(run(im=0.05, b0_phase=0.99 * cb.PHASE_SPREAD_LIMIT), 1, "tt_27C", False)
    for d in (1.01 * cb.PHASE_SPREAD_LIMIT, -1.01 * cb.PHASE_SPREAD_LIMIT):
        with pytest.raises(ngspice.SimError, match="phases differ"):
            cb.parse_ac(run(im=0.05, b0_phase=d), 1, "tt_27C", False)
    with pytest.raises(ngspice.SimError, match="expected"):
        cb.parse_ac(run(count=n - 1), 1, "tt_27C", False)
    with pytest.raises(ngspice.SimError, match="no RESULT"):
        cb.parse_ac(ngspice.Run(tmp_path / "d", "", {"dc": {0: 0.0}}), 1, "tt_27C", False)


# --- the second method's reading of a netlist -------------------------------------------------

def test_mim_parameters_per_corner():
    nominal = (2e-15, 0.15)
    for c in (Corner.tt, Corner.ss, Corner.ff):
        assert np.allclose(cb.mim_parameters(c), nominal, rtol=1e-9)
    assert np.allclose(cb.mim_parameters(Corner.hh), (2.23e-15, 0.245), rtol=1e-9)
    assert np.allclose(cb.mim_parameters(Corner.ll), (1.78e-15, 0.055), rtol=1e-9)


def _flat(folder: Path, body: str, ports: str = " ".join(cb.PORTS)) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    p = folder / "dut.spice"
    p.write_text(f".subckt cdac {ports}\n{body}\n.ends\n")
    return p


def test_mim_instances_parasitics_and_resistors_are_read(tmp_path):
    # MIM: 2 fF/um2 x (4 + 0.15)^2 = 34.445 fF a unit at tt; parasitic C with a unit suffix; a
    # resistor joining two pieces of topl; Magic's `$ **FLOATING` comment and a continuation line
    lines = ["XC7 top b7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=8 m=8"]
    lines += [f"XC{k} top b{k} sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m={2 ** (k - 4)}" for k in (6, 5, 4)]
    lines += [f"XC{k} topl_a b{k} sky130_fd_pr__cap_mim_m3_1\n+ w=4 l=4 m={2 ** k}" for k in (3, 2, 1, 0)]
    lines += ["XCT topl_b bterm sky130_fd_pr__cap_mim_m3_1 w=4 l=4", "R1 topl_a topl_b 12.5",
              "R2 topl_b topl 3", "CBR topl top 36.74133f", "C1 topl vssa 0 $ **FLOATING", "C2 top 0 0.01p"]
    w = cb.capacitance_weights(_flat(tmp_path, "\n".join(lines)), Corner.tt)
    # the bridge is exact (16 units / 15): normalized weights are binary
    assert np.allclose(w.normalized(), NORMALIZED, rtol=1e-6)
    caps = cb.capacitors(_flat(tmp_path, "\n".join(lines)), Corner.tt)
    assert math.isclose(caps[0][2], 8 * 2e-15 * 4.15 ** 2, rel_tol=1e-12)


@pytest.mark.parametrize("body, why", [
    ("XM1 top b7 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15", "not a two-pin cap_mim_m3_1"),
    ("XC1 top b7 sky130_fd_pr__cap_mim_m3_1 W={wu} L=4", "cannot read"),
    ("XC1 top b7 sky130_fd_pr__cap_mim_m3_1 L=4", "cannot read"),
    ("C1 top b7", "cannot read"),
    ("C1 top b7 3q", "cannot read"),
    ("L1 top b7 1n", "neither"),
    ("XC1 top b7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1.5", "not a count"),
])
def test_a_line_the_second_method_cannot_read_fails(tmp_path, body, why):
    with pytest.raises(ValueError, match=why):
        cb.capacitance_weights(_flat(tmp_path, "C0 top b0 1f\n" + body), Corner.tt)


def test_wrong_ports_missing_file_and_cut_short_fail(tmp_path):
    with pytest.raises(ValueError, match="ports"):
        cb.capacitance_weights(_flat(tmp_path, "C0 top b0 1f", ports="top topl b6 b7 b5 b4 b3 b2 b1 b0 bterm vssa"),
                               Corner.tt)
    with pytest.raises(FileNotFoundError):
        cb.capacitance_weights(tmp_path / "none.spice", Corner.tt)
    cut = tmp_path / "cut.spice"
    cut.write_text(".subckt cdac " + " ".join(cb.PORTS) + "\nC0 top b0 1f\n")
    with pytest.raises(ValueError, match="cut short"):
        cb.capacitance_weights(cut, Corner.tt)


# --- the bench's own checks ---------------------------------------------------------------------

def _readings(weights: list[float], start: float = 0.0) -> list[float]:
    r, v = [start], start
    for w in weights:
        r += [v + w * spec.supply_v("vref"), v]
    return r


def test_parse_weights_reads_each_plate_and_checks_the_return():
    ws = [2.0 ** (7 - k) / 300 for k in range(8)] + [1 / 300]     # plates b7..b0, bterm
    out = cb.parse_weights(_readings(ws), 1, "tt_27C", False, "test")[0]
    assert np.allclose(out.bits, [2.0 ** k / 300 for k in range(8)]) and math.isclose(out.term, 1 / 300)
    bad = _readings(ws)
    bad[4] += 0.2 * spec.lsb_v()                      # the top plate 0.2 LSB off after b6 fell
    with pytest.raises(ngspice.SimError, match="after b6 fell"):
        cb.parse_weights(bad, 1, "tt_27C", False, "test")
    with pytest.raises(ngspice.SimError, match="starts at"):
        cb.parse_weights(_readings(ws, start=0.02 * spec.lsb_v()), 1, "tt_27C", False, "test")
    with pytest.raises(ngspice.SimError, match="readings"):
        cb.parse_weights(_readings(ws)[:-1], 1, "tt_27C", False, "test")
    with pytest.raises(cb.DeadDut):
        cb.parse_weights(_readings([0.0] * 9), 1, "tt_27C", False, "test")


def test_readings_taken_off_their_instants_fail(tmp_path):
    n = len(cb.read_times())
    good = {"time": dict(enumerate(cb.read_times())), "hi": {j: 0.0 for j in range(n)},
            "lo": {j: 0.0 for j in range(n)}}
    assert cb.readings(ngspice.Run(tmp_path / "d", "", good), 1) == [0.0] * n
    late = dict(good, time={j: t + cb.T_STEP for j, t in enumerate(cb.read_times())})
    with pytest.raises(ngspice.SimError, match="not at"):
        cb.readings(ngspice.Run(tmp_path / "d", "", late), 1)
    short = dict(good, lo={j: 0.0 for j in range(n - 1)})
    with pytest.raises(ngspice.SimError, match="expected"):
        cb.readings(ngspice.Run(tmp_path / "d", "", short), 1)


def test_every_reading_instant_is_on_the_linearized_grid():
    for t in cb.read_times():
        assert abs(t / cb.T_STEP - round(t / cb.T_STEP)) < 1e-9
        assert t > cb.T_OPEN


def test_a_dut_with_its_ports_out_of_order_or_missing_fails(tmp_path):
    swapped = _flat(tmp_path / "a", "C0 top b0 1f", ports="top topl b6 b7 b5 b4 b3 b2 b1 b0 bterm vssa")
    with pytest.raises(ngspice.SimError, match="in that order"):
        cb.nominal_weights(swapped, LINEAR_COMPARATOR, [spec.typical()], tmp_path / "run")
    with pytest.raises(FileNotFoundError):
        cb.nominal_weights(tmp_path / "none.spice", LINEAR_COMPARATOR, [spec.typical()], tmp_path / "run")
    with pytest.raises(ValueError, match="samples"):
        cb.mc_weights(_flat(tmp_path / "b", "C0 top b0 1f"), LINEAR_COMPARATOR, spec.typical(), tmp_path / "run",
                      spec.mc_samples() + 1)


def test_the_seeds_give_the_specification_count_in_decks_of_five():
    split = cb.seed_split(spec.mc_samples())
    assert sum(k for _, k in split) == spec.mc_samples() and len({s for s, _ in split}) == len(split)
    assert all(k == 5 for _, k in split)
    assert cb.seed_split(7) == split[:1] + [(split[1][0], 2)]
    for bad in (0, spec.mc_samples() + 1):
        with pytest.raises(ValueError, match="samples"):
            cb.seed_split(bad)


def test_a_capacitor_corner_has_no_mismatch_section():
    with pytest.raises(spec.SpecError):
        ngspice.lib_line(Condition(Corner.hh, 27.0), True)


# --- the device table with the comparator's extracted netlist -----------------------------------

@pytest.fixture(scope="module")
def comparator_pex(comparator_signoff) -> Path:
    return Path(comparator_signoff["extraction"]["netlist"])


def test_the_methods_agree_on_the_device_table_at_ci_and_capacitor_corners(device_table, comparator_pex, work):
    conds = spec.ci_conditions() + spec.capacitor_corners().conditions
    done = []
    nominal = cb.nominal_weights(device_table, comparator_pex, conds, work / "device_table",
                                 on_done=lambda r: done.append(r.deck))
    assert len(done) == len(conds) and set(nominal) == {c.name for c in conds}
    for c in conds:
        w = nominal[c.name]
        a = cb.compare(w, cb.capacitance_weights(device_table, c.corner))
        assert a.passed, a.detail
        lin = sar.dnl_inl(w)
        assert np.all(np.isfinite(lin.dnl)) and np.all(np.isfinite(lin.inl))
    # the capacitor corners move the MIMs against fixed parasitics: the weights differ from tt's
    assert nominal["hh_27C"].bits != nominal["tt_27C"].bits != nominal["ll_27C"].bits


def test_the_comparator_does_not_enter_the_normalized_weights(device_table, comparator_pex, work):
    """Its input is a one-port on top: the extracted comparator and a linear 30 fF give the same
    normalized weights (to the agreement tolerance's 1/100), though the gains differ."""
    real = cb.nominal_weights(device_table, comparator_pex, [spec.typical()], work / "one_port_real")["tt_27C"]
    linear = cb.nominal_weights(device_table, LINEAR_COMPARATOR, [spec.typical()], work / "one_port_lin")["tt_27C"]
    assert cb.compare(real, linear).worst < cb.AGREEMENT_TOLERANCE / 100
    assert not math.isclose(sum(real.bits), sum(linear.bits), rel_tol=1e-3)


def test_short_monte_carlo_is_fixed_by_its_seed(device_table, comparator_pex, work):
    decks = []
    five = cb.mc_weights(device_table, comparator_pex, spec.typical(), work / "mc5", 5,
                         on_done=lambda r: decks.append(r.samples))
    assert decks == [5]
    assert [w.sample for w in five] == list(range(5)) and all(w.condition == "tt_27C" for w in five)
    # each instance draws its own mismatch (0.47 %/sqrt(area) a MIM: 0.11 % for a 4 x 4 um unit,
    # about 0.1 LSB on the MSB): the spread of each normalized weight, in ideal LSB (1/255)
    spread_lsb = np.array([w.normalized() for w in five]).std(axis=0) * 255
    assert np.all(spread_lsb > 1e-4) and np.all(spread_lsb < 0.3), spread_lsb
    # the same seed draws the same first samples in a smaller deck (to 1e-6 V/V, 3e-4 LSB: the
    # transient's time steps differ with the deck's size); other samples differ by far more
    two = cb.mc_weights(device_table, comparator_pex, spec.typical(), work / "mc2", 2)
    for a, b in zip(two, five[:2]):
        assert np.allclose(a.bits, b.bits, rtol=0, atol=1e-6)
    assert not np.allclose(five[0].bits, five[1].bits, rtol=0, atol=1e-5)
