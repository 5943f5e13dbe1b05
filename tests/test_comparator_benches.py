"""The comparator's benches: the flow around them fails on bad input; the two offset methods
agree sample by sample on the real circuit; each bench returns the known answer of a
behavioural DUT (tests/cases/comparator/known_duts.spice) and fails on a dead one."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from comparator import comparator_benches as cb
from comparator import comparator_signoff as cs
from comparator.comparator_checks import agreement, agreement_both_signs
from yokeshift import ngspice, netlist, paths, spec
from yokeshift.tools import ToolMissing

KNOWN_DUTS = paths.ROOT / "tests" / "cases" / "comparator" / "known_duts.spice"
# the ngspice decks print 6 digits: a method 1 figure of a few mV carries up to 5e-7 mV of rounding
PRINT_SLACK_MV = 1e-6


@pytest.fixture(scope="module")
def dut() -> Path:
    d = paths.run_dir("test", "comparator_benches")
    f = d / "comparator.spice"
    f.write_text(netlist.spice_subckt(netlist.load_cell("comparator")))
    return f


def known_dut(name: str, **params: float) -> Path:
    """A DUT file whose `comparator` is the behavioural subcircuit `name` of known_duts.spice."""
    tag = "_".join([name] + [f"{k}{v:g}" for k, v in params.items()])
    f = paths.run_dir("test", "comparator_known") / f"{tag}.spice"
    args = " ".join(f"{k}={v:g}" for k, v in params.items())
    f.write_text(f"* bench DUT: {name} {args} (tests/cases/comparator/known_duts.spice)\n"
                 f".include {KNOWN_DUTS}\n.subckt comparator {cb.PORTS}\n"
                 f"X1 {cb.PORTS} {name} {args}\n.ends\n")
    return f


def known_work(name: str) -> Path:
    return paths.run_dir("test", "comparator_known", name)


def test_missing_ngspice_fails(dut, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolMissing):
        cb.supply_current(dut, spec.typical(), tmp_path)


def test_missing_deck_and_template_fail(tmp_path):
    with pytest.raises(ngspice.SimError):
        ngspice.run(tmp_path / "nothing.spice")
    with pytest.raises(ngspice.SimError):
        ngspice.render(tmp_path / "nothing.j2", tmp_path / "x.spice")


def test_undefined_template_value_fails(tmp_path):
    t = tmp_path / "t.j2"
    t.write_text("* {{ undefined_value }}\n")
    with pytest.raises(Exception):
        ngspice.render(t, tmp_path / "x.spice")


@pytest.mark.parametrize("line", ["RESULT offset 0", "RESULT offset x 1e-3", "RESULT offset 0 nan",
                                  "RESULT offset 0 abc"])
def test_garbled_result_lines_fail(line):
    with pytest.raises(ngspice.SimError):
        ngspice.parse_results(line)


def test_missing_result_fails(tmp_path):
    deck = tmp_path / "d.spice"
    deck.write_text("* no result\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ngspice.SimError):
        ngspice.run(deck, expect=("offset",))


def test_wrong_corner_name_fails():
    with pytest.raises(spec.SpecError):
        spec.Condition.parse("xx_27C")


def test_seed_list_gives_the_spec_sample_count():
    per, seeds = cb.seeds()
    assert per * len(seeds) == spec.mc_samples() == 40
    assert len(set(seeds)) == len(seeds)


@pytest.mark.parametrize("jobs,runs", [(1, 1), (2, 2), (8, 2)])
def test_runs_share_out_whole_seeds_in_order(monkeypatch, jobs, runs):
    """The 40 samples go to up to YOKESHIFT_JOBS runs of at least MIN_SAMPLES_A_RUN samples,
    whole seeds in their order (a sample is the same whatever run holds it:
    test_two_offset_methods_agree_sample_by_sample_on_the_circuit);
    a short Monte Carlo is one run; noise files make one run a seed."""
    monkeypatch.setenv("YOKESHIFT_JOBS", str(jobs))
    split = cb.seed_split()
    got = cb._runs_of(split, one_seed_each=False)
    assert len(got) == runs and [x for part in got for x in part] == split
    assert min(sum(k for _, k in part) for part in got) >= cb.MIN_SAMPLES_A_RUN
    assert cb._runs_of(cb.seed_split(10), one_seed_each=False) == [cb.seed_split(10)]
    assert cb._runs_of(split, one_seed_each=True) == [[x] for x in split]


def test_last_crossing_finds_rising_and_falling_and_none():
    t = np.linspace(0, 10, 101)
    v = np.clip((t - 4) * 0.3, 0, 0.6)
    assert cb._last_crossing(t, v, 0.3, 0.0, 10.0, rising=True) == pytest.approx(5.0, abs=1e-9)
    assert cb._last_crossing(t, 0.6 - v, 0.3, 0.0, 10.0, rising=False) == pytest.approx(5.0, abs=1e-9)
    assert cb._last_crossing(t, v, 0.3, 0.0, 10.0, rising=False) is None      # only the other way
    assert cb._last_crossing(t, 0.0 * t, 0.3, 0.0, 10.0, rising=True) is None   # never crosses
    assert cb._last_crossing(t, v, 0.3, 6.0, 10.0, rising=True) is None       # crossed before the window


def test_two_offset_methods_agree_sample_by_sample_on_the_circuit(dut, monkeypatch):
    """Method 1 (bisection) and method 2 (level sweep) on the same 5 samples at typical, after
    +2 LSB and after -2 LSB, on the device-table netlist: same circuit, same offset within the
    tolerance of the two resolutions, sign by sign.

    Fixed seeds make method 1 repeatable, whatever run holds a seed (here one run holds two
    seeds, searched after +2 LSB only); a factor of 2 or a swapped sign would not agree.
    """
    w = paths.run_dir("test", "comparator_methods")
    a = cb.offset_both_signs(dut, spec.typical(), w, samples=5)
    b = cb.offset_both_signs(dut, spec.typical(), w, samples=5, method="sweep")
    monkeypatch.setenv("YOKESHIFT_JOBS", "1")
    again = cb.offset_mc(dut, spec.typical(), w / "again", samples=10, prev_lsb=2)
    assert again.offsets_mv[:5] == a.plus.offsets_mv       # fixed seeds: repeatable
    assert a.plus.prev_lsb == 2 and a.minus.prev_lsb == -2
    assert not a.failed and not b.failed
    agree = agreement_both_signs(a, b)
    assert agree.passed, (a, b, agree)
    # the samples reach far enough past the tolerance for a factor of 2 or a sign to show
    assert max(map(abs, a.plus.offsets_mv)) > 2 * agree.plus.tolerance_mv
    assert not agreement(a.plus.offsets_mv, [2 * x for x in b.plus.offsets_mv], b.plus.resolution_mv).passed
    assert not agreement(a.plus.offsets_mv, [-x for x in b.plus.offsets_mv], b.plus.resolution_mv).passed
    # the row's value is the worse of the two signs, sample by sample
    for w_mv, p, m in zip(a.worst_mv, a.plus.offsets_mv, a.minus.offsets_mv):
        assert abs(w_mv) == max(abs(p), abs(m)) and w_mv in (p, m)


# --- known-answer DUTs ----------------------------------------------------------------------

@pytest.mark.parametrize("vos_mv", [0.40, -0.70])
def test_both_offset_methods_return_a_known_offset(vos_mv):
    """An ideal comparator with a known offset, after both previous-decision signs: each method
    within its own resolution, the two agree, and a factor of 2 or a swapped sign of the answer
    would fail. 6 samples: two seeds."""
    dut = known_dut("known_offset", vos=vos_mv * 1e-3)
    w = known_work(f"offset_{vos_mv:g}")
    a = cb.offset_both_signs(dut, spec.typical(), w, samples=6)
    b = cb.offset_both_signs(dut, spec.typical(), w, samples=6, method="sweep")
    assert not a.failed and not b.failed
    for run in (a.plus, a.minus):
        assert len(run.offsets_mv) == 6
        for x in run.offsets_mv:
            assert abs(x - vos_mv) <= cb.BISECTION_RESOLUTION_MV / 2 + PRINT_SLACK_MV, run.offsets_mv
    for run in (b.plus, b.minus):
        assert len(run.offsets_mv) == 6
        for x in run.offsets_mv:
            assert abs(x - vos_mv) <= run.resolution_mv, run.offsets_mv
    assert agreement_both_signs(a, b).passed
    for wrong in (2 * vos_mv, -vos_mv):
        assert not agreement(a.plus.offsets_mv, [wrong] * 6, b.plus.resolution_mv).passed
        assert not agreement([wrong] * 6, b.minus.offsets_mv, b.minus.resolution_mv).passed


def test_the_previous_decision_reaches_the_offset():
    """A comparator whose trip moves by gain x the previous decision's input: after +2 LSB the
    offset is vos + gain * 2 LSB, after -2 LSB vos - gain * 2 LSB, by both methods; the worse of
    the two is the +2 LSB one, sample by sample. A bench that applied no previous input, the
    wrong sign, or the searched input during the previous decision would miss these."""
    vos, gain = 0.2e-3, 0.1
    shift = gain * 2 * spec.lsb_v()
    dut = known_dut("known_memory", vos=vos, gain=gain)
    w = known_work("memory")
    a = cb.offset_both_signs(dut, spec.typical(), w, samples=2)
    b = cb.offset_both_signs(dut, spec.typical(), w, samples=2, method="sweep")
    for both, tol in ((a, cb.BISECTION_RESOLUTION_MV / 2 + PRINT_SLACK_MV), (b, cb.SWEEP_RESOLUTION_MV)):
        assert not both.failed
        for x in both.plus.offsets_mv:
            assert x == pytest.approx((vos + shift) * 1e3, abs=tol), both.plus.offsets_mv
        for x in both.minus.offsets_mv:
            assert x == pytest.approx((vos - shift) * 1e3, abs=tol), both.minus.offsets_mv
        assert both.worst_mv == both.plus.offsets_mv and both.worst_sign == [2.0, 2.0]
    assert agreement_both_signs(a, b).passed
    # compared across signs, the methods do not agree: the sign matters
    assert not agreement(a.plus.offsets_mv, b.minus.offsets_mv).passed


def test_prev_lsb_other_than_two_is_refused(tmp_path):
    with pytest.raises(ValueError):
        cb.offset_mc(tmp_path / "x.spice", spec.typical(), tmp_path, samples=1, prev_lsb=1.0)
    with pytest.raises(ValueError):
        cb.offset_both_signs(tmp_path / "x.spice", spec.typical(), tmp_path, samples=1, method="guess")


def test_a_dead_comparator_fails_both_methods():
    """Output stuck low: method 1 runs every sample to its bound, method 2 flags every sample
    (NaN), after both signs; the judge finds no sample agreeing; the worse values are NaN."""
    dut = known_dut("known_dead")
    w = known_work("dead")
    a = cb.offset_both_signs(dut, spec.typical(), w, samples=6)
    b = cb.offset_both_signs(dut, spec.typical(), w, samples=6, method="sweep")
    assert a.plus.at_bound == a.minus.at_bound == a.failed == list(range(6))
    assert b.plus.flagged == b.minus.flagged == b.failed == list(range(6))
    assert all(math.isnan(x) for x in b.plus.offsets_mv + b.worst_mv)
    agree = agreement_both_signs(a, b)
    assert agree.plus.per_sample == agree.minus.per_sample == [False] * 6 and not agree.passed
    # without the failure lists, the NaNs alone still never agree
    assert not agreement(a.plus.offsets_mv, b.plus.offsets_mv, b.plus.resolution_mv).passed


@pytest.mark.parametrize("name,params", [("known_band", {}), ("known_offset", {"vos": 0.4e-3, "sense": -1})])
def test_the_sweep_flags_several_crossings_and_a_wrong_way_crossing(name, params):
    """An output high only inside a 3 mV band crosses twice; an inverted comparator crosses the
    wrong way: method 2 flags every sample, so no number of its can pass. (Bisection finds one
    edge of the band and returns a number: the judge still finds no agreement.)"""
    dut = known_dut(name, **params)
    w = known_work(f"flag_{name}_{len(params)}")
    b = cb.offset_sweep(dut, spec.typical(), w, samples=2)
    assert b.flagged == [0, 1] and all(math.isnan(x) for x in b.offsets_mv)
    a = cb.offset_mc(dut, spec.typical(), w, samples=2)
    assert not agreement(a.offsets_mv, b.offsets_mv, b.resolution_mv, failed=a.at_bound + b.flagged).passed


def test_supply_current_of_a_known_load():
    """A 1 Mohm resistor across the supply: every input's conversion draws vdda/R plus the
    reference current once (its source hangs on vdda, inside i(vdd)), within 1 %; counting the
    reference current twice, or not at all, would fail."""
    r_ohm = 1e6
    f = cb._frame(Path("x.spice"), spec.typical(), False)
    expected = f["vdda"] / r_ohm + f["ibias"]
    res = cb.supply_current(known_dut("known_load", r=r_ohm), spec.typical(), known_work("load"))
    assert set(res["by_input_a"]) == set(cb.current_inputs())
    for name, i in res["by_input_a"].items():
        assert i == pytest.approx(expected, rel=0.01), name
    assert res["idd_a"] == max(res["by_input_a"].values()) == res["by_input_a"][res["largest_input"]]
    assert res["idd_a"] != pytest.approx(expected + f["ibias"], rel=0.01)
    assert res["idd_a"] != pytest.approx(expected - f["ibias"], rel=0.01)


# --- decision time on known DUTs ------------------------------------------------------------------
# Each known DUT's decision bench: two decks (one an edge), each running the judged reading, the
# strict reading and the control run. The known DUTs are behavioural and use no device models:
# their decks leave the kit's library out (no_models), which is 9 s of a 9.1 s deck; every other
# line of the deck is the bench's own.

# the known DUT's answer is good to the eq edge's half (5 ns; in the strict reading the input's
# zero crossing, 9.9 ns into its 10 ns step) plus the simulator's placement of the ramp's start
# on its 100 ns maximum step: up to 31 ns measured (strict, falling); 40 ns allowed, far below
# the 500 ns between the two edges' delays
DELAY_TOL_S = 40e-9
HALF_S = 0.5 / spec.clock_hz()             # the budget: half a bit cycle from the release


@pytest.fixture
def no_models(monkeypatch):
    monkeypatch.setattr(ngspice, "lib_line", lambda cond, mismatch: "* behavioural DUT: no device models")


def decide(name: str, **params: float) -> dict:
    tag = "_".join([name] + [f"{k}{v:g}" for k, v in params.items()])
    return cb.decision_time(known_dut(name, **params), spec.typical(), known_work(f"tdec_{tag}"))


def t_zero() -> float:
    """When the judged reading's settling input crosses zero, from the DAC's switching (3.5T)."""
    big, od = spec.supply_v("vref") / 4, spec.lsb_v() / 2
    return cb.dac_settle_tau(big, od, 2 * HALF_S) * math.log((big + od) / od)


@pytest.mark.parametrize("t_rise,t_fall", [(0.5e-6, 1.0e-6), (1.0e-6, 0.5e-6)])
def test_decision_time_of_a_known_delay(no_models, t_rise, t_fall):
    """A clocked ideal decision into a slew-limited output that holds while eq is high and
    reaches vdda/2 t_rise after the release of the equalizer (4T) on a rising decision and t_fall
    on a falling one: decided (not held) in both readings, each edge within DELAY_TOL_S, in the
    right sense (rise and fall swapped would fail); in the judged reading from the DAC's
    switching it is T/2 more. Its control runs give the previous answer."""
    res = decide("known_delay", t_rise=t_rise, t_fall=t_fall)
    for reading in ("judged", "strict"):
        r, f = res[reading]["rise"], res[reading]["fall"]
        assert r.time_s == pytest.approx(t_rise, abs=DELAY_TOL_S) and r.why == "decided" and not r.held, reading
        assert f.time_s == pytest.approx(t_fall, abs=DELAY_TOL_S) and f.why == "decided" and not f.held, reading
        assert r.time_s != pytest.approx(t_fall, abs=DELAY_TOL_S)
        assert f.time_s != pytest.approx(t_rise, abs=DELAY_TOL_S)
    assert (res["rise"], res["fall"]) == (res["judged"]["rise"].time_s, res["judged"]["fall"].time_s)
    assert res["judged"]["rise"].from_input_s == pytest.approx(t_rise + HALF_S, abs=DELAY_TOL_S)
    assert res["judged"]["fall"].from_input_s == pytest.approx(t_fall + HALF_S, abs=DELAY_TOL_S)
    vdda = spec.supply_v("vdda")
    assert res["control_v"]["rise"] < 0.1 * vdda and res["control_v"]["fall"] > 0.9 * vdda


def test_the_decision_deck_ends_just_after_the_read_instant(no_models):
    """Nothing after the read instant 4.5T - 2tr is read: each transient stops DECISION_TAIL_S later."""
    decide("known_delay", t_rise=0.5e-6, t_fall=1e-6)
    t_end = cb.read_instant(4, 2 * HALF_S) + cb.DECISION_TAIL_S
    for f in known_work("tdec_known_delay_t_rise5e-07_t_fall1e-06").glob("tdec_*/out_*.txt"):
        assert np.loadtxt(f)[-1, 0] == pytest.approx(t_end, rel=1e-9), f


def test_a_dead_comparator_has_no_decision_time(no_models):
    """Output stuck low: the rising answer never comes (no decision by the read instant); the
    falling answer is low at the release and stays, but the previous decision was not high and
    the control run is low too: no decision. The same in both readings."""
    res = decide("known_dead")
    assert res["rise"] is None and res["fall"] is None
    for reading in ("judged", "strict"):
        r, f = res[reading]["rise"], res[reading]["fall"]
        assert r.time_s is None and r.why.startswith("no decision by the read instant")
        assert f.time_s is None and "previous decision not clean" in f.why and "fails its control run" in f.why
        assert not r.held and not f.held and r.from_input_s is None and f.from_input_s is None


def test_a_comparator_that_decides_while_eq_is_high_is_held_not_timed(no_models):
    """known_early moves only while eq is high and holds while eq is low.

    Judged reading (the input settles during eq): its answer is right at the release and stays
    to the read instant, and the control run (input kept at the previous sign) gives the other
    answer: held on both edges, written 0.0 with held True, not a decision time of its own; it
    crossed t_zero + t_rise (t_fall) after the DAC switched, t_zero being when the settling input
    crosses zero. Strict reading (the input moves only at the release): it holds the previous
    answer through the decision half: no decision by the read instant, on both edges."""
    t_rise, t_fall = 0.4e-6, 0.3e-6
    res = decide("known_early", t_rise=t_rise, t_fall=t_fall)
    for edge, t_edge in (("rise", t_rise), ("fall", t_fall)):
        j, s = res["judged"][edge], res["strict"][edge]
        assert res[edge] == 0.0 and j.time_s == 0.0 and j.held and j.why.startswith("held"), edge
        assert j.from_input_s == pytest.approx(t_zero() + t_edge, abs=3 * DELAY_TOL_S), edge
        assert s.time_s is None and not s.held and s.why.startswith("no decision by the read instant"), edge


def test_a_comparator_that_ignores_eq_is_told_apart_from_one_that_decides(no_models):
    """known_continuous follows its input at all times (out reaches vdda/2 t_rise after the
    input crosses zero), whatever eq does; known_delay, with the same delays, moves only while
    eq is low.

    Judged reading: the continuous one is held on both edges (the settling input crosses zero
    1.17 us before the release and out is at the rail by then; its control run gives the other
    answer), the clocked one decided t_rise / t_fall after the release: the held flag tells them
    apart, the budget's figure (0.0 against t) does not say why. Strict reading (the input steps
    at the release): both are decided, t_rise / t_fall after the release: the continuous one
    follows the step."""
    t_rise, t_fall = 0.5e-6, 0.3e-6
    cont = decide("known_continuous", t_rise=t_rise, t_fall=t_fall)
    clocked = decide("known_delay", t_rise=t_rise, t_fall=t_fall)
    for edge, t_edge in (("rise", t_rise), ("fall", t_fall)):
        assert cont["judged"][edge].held and cont[edge] == 0.0, edge
        # information only: the crossing before the release, placed as known_early's (the ramp
        # starts from the DUT's slight overshoot of the rail, up to 11 mV)
        assert cont["judged"][edge].from_input_s == pytest.approx(t_zero() + t_edge, abs=3 * DELAY_TOL_S), edge
        assert not clocked["judged"][edge].held and clocked["judged"][edge].why == "decided", edge
        assert clocked[edge] == pytest.approx(t_edge, abs=DELAY_TOL_S), edge
        for res in (cont, clocked):
            s = res["strict"][edge]
            assert s.time_s == pytest.approx(t_edge, abs=DELAY_TOL_S) and not s.held, edge


def test_a_stuck_output_is_no_decision(no_models):
    """known_stuck_high: high whatever the input, its level during eq is the rising answer and
    never moves. Falling edge: no decision by the read instant. Rising edge: the answer would be
    held, but its control run is high too (and the previous decision was not low): no decision.
    The same in both readings: never held, never a time."""
    res = decide("known_stuck_high")
    assert res["rise"] is None and res["fall"] is None
    for reading in ("judged", "strict"):
        r, f = res[reading]["rise"], res[reading]["fall"]
        assert r.time_s is None and not r.held
        assert "fails its control run" in r.why and "previous decision not clean" in r.why
        assert f.time_s is None and not f.held and f.why.startswith("no decision by the read instant")
    assert res["control_v"]["rise"] > 0.9 * spec.supply_v("vdda")


def test_a_precharged_answer_is_held_and_counts(no_models):
    """known_precharge: out precharged high while eq is high; after the release it falls t_fall
    later for a negative input and stays high for a positive one. Rising edge: held in both
    readings (its control run falls: the answer depends on the input), counted as 0.0; falling
    edge: decided, t_fall."""
    t_fall = 0.5e-6
    res = decide("known_precharge", t_fall=t_fall)
    assert res["control_v"]["rise"] < 0.1 * spec.supply_v("vdda")
    for reading in ("judged", "strict"):
        r, f = res[reading]["rise"], res[reading]["fall"]
        assert r.held and r.time_s == 0.0, reading
        assert f.time_s == pytest.approx(t_fall, abs=DELAY_TOL_S) and not f.held, reading


# known_late: fast output edges (10 ns) crossing vdda/2 t_rise / t_fall after the release. The
# read instant 4.5T - 2tr comes 2 tr before T/2, and the output must be clean there (it is, 8 ns
# after its crossing): just under the limit is a crossing 40 ns before the read instant
# (figure t + 5 ns, the eq edge's half, below T/2); just past it a crossing 30 ns after T/2;
# between the read instant and T/2 the answer comes too late for the logic: no decision.
T_JUST_UNDER = cb.read_instant(4, 2 * HALF_S) - 8 * HALF_S - 40e-9     # from the release, 4T
T_JUST_OVER = HALF_S + 30e-9
T_BEFORE_HALF_AFTER_READ = HALF_S - 10e-9


@pytest.mark.parametrize("failing,t_late", [
    pytest.param("rise", T_JUST_OVER, id="rise-just-past-half"),
    pytest.param("fall", T_JUST_OVER, id="fall-just-past-half"),
    pytest.param("rise", T_BEFORE_HALF_AFTER_READ, id="rise-after-the-read-instant")])
def test_decision_just_inside_and_just_past_the_budget(no_models, failing, t_late):
    """One edge just under the limit: decided, its figure <= T/2, the budget holds on that edge;
    the other late (past T/2, or before T/2 but after the read instant): no decision by the read
    instant (NaN), the budget fails on that edge alone, judged as sign-off judges it
    (comparator_signoff.decision_verdicts, the unmet list's measures). Both readings agree."""
    passing = {"rise": "fall", "fall": "rise"}[failing]
    times = {failing: t_late, passing: T_JUST_UNDER}
    res = decide("known_late", t_rise=times["rise"], t_fall=times["fall"])
    for reading in ("judged", "strict"):
        ok, late = res[reading][passing], res[reading][failing]
        assert ok.time_s == pytest.approx(T_JUST_UNDER, abs=DELAY_TOL_S) and ok.time_s <= HALF_S, reading
        assert late.time_s is None and late.why.startswith("no decision by the read instant"), reading
    verdicts = cs.decision_verdicts({"schematic": {"tt_27C": {"decision_time_s": res}}})
    assert verdicts[f"schematic {passing}"].passed
    assert not verdicts[f"schematic {failing}"].passed


def test_a_decision_wave_that_cannot_be_read_fails(no_models, monkeypatch):
    """A transient whose wave is missing, or holds another reading's input (a failed transient
    leaving the one before): SimError, never a figure."""
    real = ngspice.run_many

    def swap(decks, **kw):
        runs = real(decks, **kw)
        d = decks[0].parent
        (d / "out_strict.txt").write_text((d / "out_control.txt").read_text())
        return runs
    monkeypatch.setattr(ngspice, "run_many", swap)
    with pytest.raises(ngspice.SimError, match="not the strict reading"):
        decide("known_delay", t_rise=0.5e-6, t_fall=1e-6)

    def lose(decks, **kw):
        runs = real(decks, **kw)
        (decks[1].parent / "out_judged.txt").unlink()
        return runs
    monkeypatch.setattr(ngspice, "run_many", lose)
    with pytest.raises(ngspice.SimError, match="missing"):
        decide("known_delay", t_rise=0.5e-6, t_fall=1e-6)


# --- kickback -----------------------------------------------------------------------------------

def test_kickback_of_a_known_capacitor():
    """A capacitor ck from inp to eq on an ideal comparator: the clocked run's top plate sits
    vdda * ck / (c_top + ck) below the held run's in every decision half, peak and at the read
    (within 1 %); ten times the capacitor gives ten times the answer."""
    c_top, ck, lsb = 0.3e-12, 1e-15, spec.lsb_v()
    vdda = spec.supply_v("vdda")
    expected = vdda * ck / (c_top + ck) / lsb
    res = cb.kickback(known_dut("known_kick", ck=ck), spec.typical(), known_work("kick"), c_top_f=c_top,
                      inputs=("near_top", "near_zero"))
    assert res["peak_lsb"] == pytest.approx(expected, rel=0.01)
    assert res["residual_lsb"] == pytest.approx(expected, rel=0.01)
    for per_bit in res["by_input"].values():
        assert sorted(per_bit) == list(range(1, 9))
        for b in per_bit.values():
            assert b["at_read_lsb"] == pytest.approx(-expected, rel=0.01)
    big = cb.kickback(known_dut("known_kick", ck=10 * ck), spec.typical(), known_work("kick10"), c_top_f=c_top,
                      inputs=("near_zero",))
    assert big["peak_lsb"] == pytest.approx(vdda * 10 * ck / (c_top + 10 * ck) / lsb, rel=0.01)


def test_kickback_of_an_ideal_comparator_is_nothing():
    res = cb.kickback(known_dut("known_offset", vos=0.0), spec.typical(), known_work("kick0"), c_top_f=0.3e-12,
                      inputs=("near_top",))
    assert res["peak_lsb"] < 1e-3 and res["residual_lsb"] < 1e-3


def test_kickback_refuses_a_bad_input_or_capacitance(tmp_path):
    with pytest.raises(ValueError):
        cb.kickback(tmp_path / "x.spice", spec.typical(), tmp_path, c_top_f=0.3e-12, inputs=("nothing",))
    with pytest.raises(ValueError):
        cb.kickback(tmp_path / "x.spice", spec.typical(), tmp_path, c_top_f=0.0)


# --- noise --------------------------------------------------------------------------------------

def test_noise_record_has_the_asked_spectrum():
    """White 100 nV/sqrt(Hz) sampled at 50 ns: rms = 100n * sqrt(fs/2) within 5 %; the same seed
    gives the same record, another seed another."""
    freq = np.logspace(3, 8, 101)
    dens = np.full_like(freq, 100e-9)
    dt, n = 50e-9, 20000
    x = cb.noise_record(freq, dens, dt, n, seed=7)
    assert len(x) == n
    assert np.sqrt(np.mean(x ** 2)) == pytest.approx(100e-9 * math.sqrt(0.5 / dt), rel=0.05)
    assert np.array_equal(x, cb.noise_record(freq, dens, dt, n, seed=7))
    assert not np.array_equal(x, cb.noise_record(freq, dens, dt, n, seed=8))
    # a density 3x higher above 1 MHz: the power splits as the integral says
    dens2 = np.where(freq > 1e6, 300e-9, 100e-9)
    y = cb.noise_record(freq, dens2, dt, n, seed=7)
    expected = math.sqrt((100e-9) ** 2 * 1e6 + (300e-9) ** 2 * (0.5 / dt - 1e6))
    assert np.sqrt(np.mean(y ** 2)) == pytest.approx(expected, rel=0.05)


def test_a_silent_noise_file_changes_no_offset(tmp_path):
    """The noisy bench with an all-zero record gives the noiseless offsets exactly: the added
    sources draw no mismatch and the selection of columns is right; a 1 mV constant in sample
    1's column moves sample 1's offset by -1 mV and no other (the column reaches its sample)."""
    dut = known_dut("known_offset", vos=0.3e-3)
    w = known_work("noise_file")
    seed, k = cb.seed_split(3)[0]
    dt = cb.T_STEP
    n = int(11 / spec.clock_hz() / dt) + 2
    zero = cb.write_noise_file(w / "zero.txt", dt, [np.zeros(n)] * k)
    one = cb.write_noise_file(w / "one.txt", dt, [np.zeros(n), np.full(n, 1e-3), np.zeros(n)])
    clean = cb.offset_mc(dut, spec.typical(), w / "clean", samples=3)
    silent = cb.offset_mc(dut, spec.typical(), w / "silent", samples=3, noise_files={seed: zero})
    shifted = cb.offset_mc(dut, spec.typical(), w / "shifted", samples=3, noise_files={seed: one})
    assert silent.offsets_mv == clean.offsets_mv
    assert shifted.offsets_mv[0] == clean.offsets_mv[0] and shifted.offsets_mv[2] == clean.offsets_mv[2]
    assert shifted.offsets_mv[1] == pytest.approx(clean.offsets_mv[1] - 1.0, abs=cb.BISECTION_RESOLUTION_MV)


# --- the current bench's inputs ---------------------------------------------------------------

def test_current_inputs_are_the_stated_table():
    vref, lsb = spec.supply_v("vref"), spec.lsb_v()
    assert cb.current_inputs() == pytest.approx({
        "mid_scale": 0.0, "near_zero": lsb / 2, "near_bottom": -vref / 2 + lsb / 2,
        "near_top": vref / 2 - lsb / 2, "review_plus_37mV": 0.037, "review_minus_123mV": -0.123})


def test_sar_residues_follow_an_ideal_conversion():
    vref, lsb = spec.supply_v("vref"), spec.lsb_v()
    bits = int(spec.load()["architecture"]["resolution_bits"])
    r = cb.sar_residues(0.037)
    assert len(r) == bits
    assert r[:3] == pytest.approx([0.037, 0.037 - vref / 4, 0.037 - vref / 4 + vref / 8])
    for vin in cb.current_inputs().values():
        res = cb.sar_residues(vin)
        assert res[0] == vin
        assert abs(res[-1]) <= lsb       # the last decision is within an LSB of its threshold
    # near the top end every decision is a one: the residue falls and stays positive
    assert all(x > 0 for x in cb.sar_residues(vref / 2 - lsb / 2))


def test_conversion_input_steps_as_eq_rises():
    """0 over reset and the hold clock's first half; residue r_b from (b + 3/2) T, the start of
    the eq half before bit b's decision clock b + 2, held after."""
    t, tr = 1 / spec.clock_hz(), 10e-9
    pts = cb.conversion_input_pwl(0.037, t, tr)
    res = cb.sar_residues(0.037)
    assert pts[0] == (0.0, 0.0)
    steps = pts[1:]
    assert len(steps) == 2 * len(res)
    for b, r in enumerate(res, 1):
        before, after = steps[2 * (b - 1)], steps[2 * (b - 1) + 1]
        assert before[0] == pytest.approx((b + 1.5) * t) and after[0] == pytest.approx((b + 1.5) * t + tr)
        assert after[1] == r and before[1] == (0.0 if b == 1 else res[b - 2])
    assert all(b[0] > a[0] for a, b in zip(pts, pts[1:]))   # time only moves forward
    # the LSB's decision is clock 10, read at 10.5 T - 2 tr
    assert cb.lsb_clock() == 10 and cb.read_instant(10, t) == pytest.approx(10.5 * t - 2 * tr)


# --- the sweep's own parser: garbled or incomplete output fails -------------------------------

T_READ = 10.5 / spec.clock_hz() - 20e-9
HALF = spec.supply_v("vdda") / 2


def _sweep_lines(trips_v: list[float], width_v: float = 2e-6) -> list[str]:
    """SWEEP lines as the deck prints them, for outputs rising smoothly through vdda/2 at each trip."""
    lines = []
    for k, trip in enumerate(trips_v):
        lo, hi = -cb.SEARCH_BOUND_V, cb.SEARCH_BOUND_V
        for stage in range(cb.SWEEP_STAGES):
            n = cb.SWEEP_FIRST_LEVELS if stage == 0 else cb.SWEEP_ZOOM_LEVELS + 2
            xs = [lo + (hi - lo) * j / (n - 1) for j in range(n)]
            vs = [HALF * (1 + math.tanh((x - trip) / width_v)) for x in xs]
            lines += [f"SWEEP {k} {stage} {j} {x:.6g} {v:.6g} {T_READ:.6g}" for j, (x, v) in enumerate(zip(xs, vs))]
            i = next(i for i in range(1, n) if vs[i] > HALF)
            lo, hi = xs[i - 1], xs[i]
    return lines


def _parse(lines: list[str], samples: int = 2) -> list[float | None]:
    return cb.parse_sweep("\n".join(["ngspice banner", *lines, "done"]), samples, HALF, T_READ, "test")


def test_sweep_parser_interpolates_the_trip():
    trips = _parse(_sweep_lines([0.4e-3, -0.7e-3]))
    assert trips[0] == pytest.approx(0.4e-3, abs=cb.SWEEP_RESOLUTION_MV * 1e-3)
    assert trips[1] == pytest.approx(-0.7e-3, abs=cb.SWEEP_RESOLUTION_MV * 1e-3)


def test_sweep_parser_flags_a_stage_without_one_rising_crossing():
    lines = _sweep_lines([0.4e-3, 0.1e-3])
    stuck = [f"SWEEP 1 0 {j} {x:.6g} 0.0001 {T_READ:.6g}"
             for j, x in enumerate(np.linspace(-cb.SEARCH_BOUND_V, cb.SEARCH_BOUND_V, cb.SWEEP_FIRST_LEVELS))]
    trips = _parse([l for l in lines if not l.startswith("SWEEP 1 ")] + stuck)
    assert trips[0] == pytest.approx(0.4e-3, abs=1e-5) and trips[1] is None


def _garbled(lines: list[str], kind: str) -> list[str]:
    out = list(lines)
    if kind == "line_missing":
        del out[3]
    elif kind == "field_missing":
        out[3] = " ".join(out[3].split()[:-1])
    elif kind == "not_a_number":
        out[3] = out[3].replace(out[3].split()[5], "abc")
    elif kind == "nan":
        out[3] = out[3].replace(out[3].split()[5], "nan")
    elif kind == "repeated":
        out.insert(4, out[3])
    elif kind == "wrong_time":
        out[3] = out[3].replace(out[3].split()[6], f"{T_READ / 2:.6g}")
    elif kind == "sample_missing":
        out = [l for l in out if not l.startswith("SWEEP 1 ")]
    elif kind == "stopped_early":
        out = [l for l in out if not l.startswith(f"SWEEP 1 {cb.SWEEP_STAGES - 1} ")]
    elif kind == "went_on_past_a_flag":
        # sample 1's first stage stuck low, yet its zooms follow
        out = [(" ".join(l.split()[:5] + ["0.0001", l.split()[6]]) if l.startswith("SWEEP 1 0 ") else l)
               for l in out]
    elif kind == "zoom_off_the_bracket":
        i = next(i for i, l in enumerate(out) if l.startswith("SWEEP 0 1 0 "))
        p = out[i].split()
        p[4] = f"{float(p[4]) - 1e-4:.6g}"
        out[i] = " ".join(p)
    return out


@pytest.mark.parametrize("kind", ["line_missing", "field_missing", "not_a_number", "nan", "repeated", "wrong_time",
                                  "sample_missing", "stopped_early", "went_on_past_a_flag", "zoom_off_the_bracket"])
def test_garbled_sweep_output_fails(kind):
    lines = _sweep_lines([0.4e-3, 0.1e-3])
    assert all(t is not None for t in _parse(lines))
    with pytest.raises(ngspice.SimError):
        _parse(_garbled(lines, kind))


def test_sweep_with_no_output_or_a_missing_dut_fails(tmp_path):
    with pytest.raises(ngspice.SimError):
        _parse(["ngspice printed nothing of the sweep"])
    with pytest.raises(ngspice.SimError):
        cb.offset_sweep(tmp_path / "no_such_dut.spice", spec.typical(), tmp_path, samples=1)
