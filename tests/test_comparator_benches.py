"""The comparator's benches: the flow around them fails on bad input; the two offset methods
agree sample by sample on the real circuit; each bench returns the known answer of a
behavioural DUT (tests/cases/comparator/known_duts.spice) and fails on a dead one."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from comparator import comparator_benches as cb
from comparator.comparator_checks import agreement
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


def test_crossing_finds_rising_and_falling_and_none():
    t = np.linspace(0, 10, 101)
    v = np.clip((t - 4) * 0.3, 0, 0.6)
    assert cb._crossing(t, v, 0.3, 0.0, rising=True) == pytest.approx(5.0, abs=1e-9)
    assert cb._crossing(t, 0.6 - v, 0.3, 0.0, rising=False) == pytest.approx(5.0, abs=1e-9)
    assert cb._crossing(t, v, 0.3, 0.0, rising=False) is None      # starts on the far side
    assert cb._crossing(t, 0.0 * t, 0.3, 0.0, rising=True) is None   # never crosses


def test_two_offset_methods_agree_sample_by_sample_on_the_circuit(dut):
    """Method 1 (bisection) and method 2 (level sweep) on the same 5 samples at typical, on the
    device-table netlist: same circuit, same offset within the tolerance of the two resolutions.

    Fixed seeds make method 1 repeatable; a factor of 2 or a swapped sign would not agree.
    """
    w = paths.run_dir("test", "comparator_methods")
    a = cb.offset_mc(dut, spec.typical(), w, samples=5)
    b = cb.offset_sweep(dut, spec.typical(), w, samples=5)
    again = cb.offset_mc(dut, spec.typical(), w / "again", samples=5)
    assert a.offsets_mv == again.offsets_mv          # fixed seeds: repeatable
    assert not a.at_bound and not b.flagged
    agree = agreement(a.offsets_mv, b.offsets_mv, b.resolution_mv, failed=a.at_bound + b.flagged)
    assert agree.passed, (a.offsets_mv, b.offsets_mv, agree)
    # the samples reach far enough past the tolerance for a factor of 2 or a sign to show
    assert max(map(abs, a.offsets_mv)) > 2 * agree.tolerance_mv
    assert not agreement(a.offsets_mv, [2 * x for x in b.offsets_mv], b.resolution_mv).passed
    assert not agreement(a.offsets_mv, [-x for x in b.offsets_mv], b.resolution_mv).passed


# --- known-answer DUTs ----------------------------------------------------------------------

@pytest.mark.parametrize("vos_mv", [0.40, -0.70])
def test_both_offset_methods_return_a_known_offset(vos_mv):
    """An ideal comparator with a known offset: each method within its own resolution, the two
    agree, and a factor of 2 or a swapped sign of the answer would fail. 6 samples: two seeds."""
    dut = known_dut("known_offset", vos=vos_mv * 1e-3)
    w = known_work(f"offset_{vos_mv:g}")
    a = cb.offset_mc(dut, spec.typical(), w, samples=6)
    b = cb.offset_sweep(dut, spec.typical(), w, samples=6)
    assert len(a.offsets_mv) == len(b.offsets_mv) == 6
    assert not a.at_bound and not b.flagged
    for x in a.offsets_mv:
        assert abs(x - vos_mv) <= cb.BISECTION_RESOLUTION_MV / 2 + PRINT_SLACK_MV, a.offsets_mv
    for x in b.offsets_mv:
        assert abs(x - vos_mv) <= b.resolution_mv, b.offsets_mv
    assert agreement(a.offsets_mv, b.offsets_mv, b.resolution_mv).passed
    for wrong in (2 * vos_mv, -vos_mv):
        assert not agreement(a.offsets_mv, [wrong] * 6, b.resolution_mv).passed
        assert not agreement([wrong] * 6, b.offsets_mv, b.resolution_mv).passed


def test_a_dead_comparator_fails_both_methods():
    """Output stuck low: method 1 runs every sample to its bound, method 2 flags every sample
    (NaN), and the judge finds no sample agreeing."""
    dut = known_dut("known_dead")
    w = known_work("dead")
    a = cb.offset_mc(dut, spec.typical(), w, samples=6)
    b = cb.offset_sweep(dut, spec.typical(), w, samples=6)
    assert a.at_bound == list(range(6))
    assert b.flagged == list(range(6)) and all(math.isnan(x) for x in b.offsets_mv)
    agree = agreement(a.offsets_mv, b.offsets_mv, b.resolution_mv, failed=a.at_bound + b.flagged)
    assert agree.per_sample == [False] * 6 and not agree.passed
    # without the failure lists, the NaNs alone still never agree
    assert not agreement(a.offsets_mv, b.offsets_mv, b.resolution_mv).passed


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


@pytest.mark.parametrize("t_rise,t_fall", [(1.0e-6, 2.0e-6), (2.0e-6, 1.0e-6)])
def test_decision_time_of_a_known_delay(t_rise, t_fall):
    """An ideal decision into a slew-limited output that reaches vdda/2 t_rise after a rising
    decision and t_fall after a falling one: each edge within 2 % (the 10 ns input edge adds up
    to 1 %), in the right sense: rise and fall swapped would fail."""
    dut = known_dut("known_delay", t_rise=t_rise, t_fall=t_fall)
    res = cb.decision_time(dut, spec.typical(), known_work(f"delay_{t_rise:g}_{t_fall:g}"))
    assert res["rise"] == pytest.approx(t_rise, rel=0.02)
    assert res["fall"] == pytest.approx(t_fall, rel=0.02)
    assert res["rise"] != pytest.approx(t_fall, rel=0.02)
    assert res["fall"] != pytest.approx(t_rise, rel=0.02)


def test_a_dead_comparator_has_no_decision_time():
    res = cb.decision_time(known_dut("known_dead"), spec.typical(), known_work("dead_tdec"))
    assert res == {"rise": None, "fall": None}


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


def test_conversion_input_holds_each_clock():
    t, tr = 1 / spec.clock_hz(), 10e-9
    pts = cb.conversion_input_pwl(0.037, t, tr)
    clocks = int(spec.load()["architecture"]["clocks_per_conversion"])
    held = [v for (tp, v) in pts[::2]]       # the level each clock holds (after its edge)
    assert len(held) == clocks
    assert held[:3] == [0.0, 0.0, 0.037] and held[3:] == cb.sar_residues(0.037)
    assert all(b[0] > a[0] for a, b in zip(pts, pts[1:]))   # time only moves forward


# --- the sweep's own parser: garbled or incomplete output fails -------------------------------

T_READ = 11 / spec.clock_hz() - 10e-9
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
        out = [l for l in out if not l.startswith("SWEEP 1 3 ")]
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
