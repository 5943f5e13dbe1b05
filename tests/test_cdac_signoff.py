"""The cdac's CI sign-off (mode "ci"): the layout gates of the session's good layout, then the
weights at the ci_conditions and the capacitor corners on the schematic and on the extracted
netlist, a short fixed-seed Monte Carlo, the second method, and DNL/INL in the behavioural loop.

CI's figures go to runs/ci/cdac/cdac_figures.yaml, where the unmet list reads them. Rows dnl and
inl stay on the unmet list while their transistor-level part is missing (status.yaml), so a miss
here cannot be hidden: each must show on the list as CI's, and a row once met fails CI.
"""
from __future__ import annotations

import pytest
import yaml

from cdac import cdac_signoff as ds
from run_names import assert_named_by_design_commit
from yokeshift import cellflow, paths, spec, unmet

COMMITTED = paths.ROOT / "cdac" / "cdac_figures.yaml"
CI_FIGURES = paths.RUNS / "ci" / "cdac" / "cdac_figures.yaml"
S = spec.load()


@pytest.fixture(scope="module")
def doc(cdac_signoff, comparator_signoff) -> dict:
    return ds.run("ci", gates=cdac_signoff, comparator_pex=comparator_signoff["extraction"]["netlist"])


def _conds(doc: dict, row: str, view: str) -> dict:
    return doc["rows"][row]["views"][view]["conditions"]


# --- the values the flow uses against the specification (no simulation) -----------------------

def test_conditions_are_the_specifications():
    """CI: the ci_conditions and the capacitor corners; sign-off: the six pairs, typical and the
    capacitor corners (section conditions: ci_conditions, process_corners x temperatures_c,
    capacitor_corners)."""
    ci = [(d["corner"], float(d["temperature_c"])) for d in S["conditions"]["ci_conditions"]]
    cc = S["conditions"]["capacitor_corners"]
    caps = [(s, float(cc["temperature_c"])) for s in cc["sections"]]
    assert [(c.corner.value, c.temp_c) for c in ds.conditions("ci")] == ci + caps
    six = {(k, float(t)) for k in S["conditions"]["process_corners"] for t in S["conditions"]["temperatures_c"]}
    got = {(c.corner.value, c.temp_c) for c in ds.conditions("signoff")}
    assert six | set(caps) <= got <= six | set(ci) | set(caps)
    for r in ds.ROWS:
        assert set(spec.row_conditions(r)) <= set(ds.conditions("signoff"))
    with pytest.raises(ValueError):
        ds.conditions("nokit")


def test_monte_carlo_plan_is_the_specifications():
    conds, n = ds.mc_plan("signoff")
    assert n == S["conditions"]["monte_carlo"]["samples"] == 40
    assert [c.name for c in conds] == [c.name for c in spec.all_conditions()]
    conds, n = ds.mc_plan("ci")
    assert len(conds) == 1 and conds[0] in spec.ci_conditions() and conds[0] in spec.all_conditions()
    assert 0 < n < 40


def test_rows_judged_are_dnl_and_inl_with_the_specifications_limits():
    assert ds.ROWS == tuple(S["conditions"]["capacitor_corners"]["rows"])
    for r in ds.ROWS:
        (m,) = unmet.row_measures(r)
        assert (m.key, m.judge, m.limit, m.strict) == (f"{r}_lsb", "abs_max", S["binding_rows"][r]["max_abs_lsb"], True)


# --- the CI run ---------------------------------------------------------------------------------

def test_ci_figures_file_is_written_and_valid(doc):
    assert yaml.safe_load(CI_FIGURES.read_text())["figures"]["run"] == doc["figures"]["run"]
    unmet.load_figures(CI_FIGURES, "cdac")


def test_ci_rows_at_every_ci_condition_and_capacitor_corner_on_both_views(doc):
    want = [c.name for c in ds.conditions("ci")]
    n_codes = 2 ** S["architecture"]["resolution_bits"]
    for r in ds.ROWS:
        for view in ds.VIEWS:
            conds = _conds(doc, r, view)
            assert list(conds) == want
            for c, e in conds.items():
                assert len(e[f"{r}_lsb"]) in (n_codes - 2, n_codes - 1), (r, view, c)


def test_run_names_carry_the_design_commit(doc):
    assert_named_by_design_commit(doc["figures"]["run"], "ci", "cdac", ds.DESIGN_FILES)


def test_layout_gates_pass(doc):
    for g in spec.signoff_gates():
        assert doc["gates"][g]["passed"], (g, doc["figures"]["layout"].get(g))


def test_second_method_agrees(doc):
    c = doc["cross_checks"]["weights_second_method"]
    assert c["passed"], c["detail"]


def test_carry_recentred_on_the_extracted_view(doc):
    """Issue 13: |DNL| at code 127 within cdac_sizing.CARRY_LIMIT_LSB at typical, extracted, nominal;
    hh and ll reported."""
    c = doc["cross_checks"]["carry_recentred"]
    assert c["passed"], c["detail"]
    for name in [spec.typical().name] + [x.name for x in spec.capacitor_corners().conditions]:
        assert name in c["detail"], c["detail"]


def test_the_sizings_carry_is_the_signed_off_benchs():
    """The sizing's network (cdac_params.yaml, its extracted parasitics) and the committed sign-off's
    trip-point bench on the extracted netlist give one DNL at code 127 at typical (to 1e-3 LSB: the
    parasitics are kept to 6 digits), when both are of this design."""
    com = unmet.load_figures(COMMITTED, "cdac")
    params = yaml.safe_load((paths.ROOT / "cdac" / "cdac_params.yaml").read_text())
    carry = params["sizing"]["bridge"]["carry_dnl_lsb"]
    got = com["figures"]["extracted"][spec.typical().name]["mid_code_dnl_lsb"][0]
    assert got == pytest.approx(carry, abs=1e-3), (got, carry, com["figures"]["run"])


class _Lin:
    def __init__(self, v: float):
        self.v = v

    def dnl_at(self, code: int) -> float:
        assert code == 127
        return self.v


@pytest.mark.parametrize("value, ok", [(0.099, True), (-0.099, True), (0.101, False), (-0.101, False),
                                       (float("nan"), False)])
def test_carry_check_just_inside_and_past_its_limit_on_each_side(value, ok):
    from cdac.cdac_sizing import CARRY_LIMIT_LSB
    assert CARRY_LIMIT_LSB == 0.1
    nominal = {spec.typical().name: _Lin(value)} | {c.name: _Lin(0.3) for c in spec.capacitor_corners().conditions}
    got = ds.carry_check({"extracted": {"linearity_nominal": nominal}}, "run")
    assert got["passed"] is ok, got["detail"]


def test_carry_check_fails_without_the_extracted_view_or_a_condition():
    assert not ds.carry_check({"schematic": {}}, "run")["passed"]
    only_tt = {"extracted": {"linearity_nominal": {spec.typical().name: _Lin(0.0)}}}
    got = ds.carry_check(only_tt, "run")
    assert not got["passed"] and "no nominal extracted linearity" in got["detail"]


def test_short_monte_carlo_ran_where_planned(doc):
    (c,), n = ds.mc_plan("ci")
    for view in ds.VIEWS:
        assert doc["figures"][view][c.name]["mc"]["samples"] == n == ds.CI_MC_SAMPLES


@pytest.mark.parametrize("row", ds.ROWS)
def test_ci_row_judged_held_once_met_or_listed(doc, row):
    """Judged by the unmet list's own rule; a miss fails CI for a row once met, and before that
    must stand on the unmet list as CI's."""
    by_view = {view: _conds(doc, row, view) for view in ds.VIEWS}
    problems = cellflow.held_or_listed(row, unmet.row_measures(row), by_view, [c.name for c in ds.conditions("ci")])
    assert not problems, problems


def test_dnl_and_inl_stay_listed_for_the_transistor_level_part(doc):
    listed = {i.name: i for i in unmet.collect(paths.ROOT).unmet if i.kind == "row"}
    for r in ds.ROWS:
        assert r in listed and "transistor-level" in listed[r].reason


def test_ci_reproduces_the_committed_signoff_figures(doc):
    """Same design, same seeds: CI's nominal weights equal the committed sign-off's at the
    conditions both ran (when the committed file is of this design)."""
    if not COMMITTED.is_file():
        pytest.fail(f"{COMMITTED} missing: run make signoff")
    com = unmet.load_figures(COMMITTED, "cdac")
    if com["figures"]["run"].split("@")[1] != doc["figures"]["run"].split("@")[1]:
        pytest.fail(f"committed figures are of {com['figures']['run']}, CI ran {doc['figures']['run']}: "
                    "run make signoff and commit its figures")
    for view in ds.VIEWS:
        for c in ds.conditions("ci"):
            a, b = doc["figures"][view][c.name]["weights"], com["figures"][view][c.name]["weights"]
            # a re-extracted comparator lists the same capacitors in another order, and ngspice's
            # solution then moves the weights by up to 3e-5 of themselves (measured: CI against
            # signoff@c8169c2, identical netlists but for the order); 1e-4 is 0.013 LSB on the MSB
            assert a == pytest.approx(b, rel=1e-4, abs=1e-7), (view, c.name)
        # the short Monte Carlo: the sign-off's first samples, sample by sample
        (c,), n = ds.mc_plan("ci")
        ci, so = doc["figures"][view][c.name]["mc"], com["figures"][view][c.name]["mc"]
        for k in ("worst_dnl_lsb", "worst_inl_lsb"):
            assert ci[k] == pytest.approx(so[k][:n], abs=2e-4), (view, c.name, k)


def test_rerunning_the_figures_document_gives_the_same_text(doc):
    a = yaml.safe_dump(doc, sort_keys=False, width=120, default_flow_style=None)
    b = yaml.safe_dump(yaml.safe_load(a), sort_keys=False, width=120, default_flow_style=None)
    assert a == b == CI_FIGURES.read_text()


# --- the sign-off's own aggregations, on unequal inputs in both orders (no simulation) ---------

@pytest.mark.parametrize("values, want", [([0.2, -0.7, 0.5], -0.7), ([0.5, -0.7, 0.2], -0.7),
                                          ([-0.2, 0.7, -0.5], 0.7), ([-0.5, 0.7, -0.2], 0.7)])
def test_worst_value_reported_is_the_largest_magnitude_with_its_sign(values, want):
    assert ds._worst_abs(values) == want
    assert ds._worst_abs(list(reversed(values))) == want


def test_worst_value_of_nothing_or_nan_is_nan_never_a_pass():
    import math
    assert math.isnan(ds._worst_abs([]))
    assert math.isnan(ds._worst_abs([0.1, float("nan")]))


def _weights(bits, cond="tt_27C"):
    from cdac import cdac_benches as cb
    return cb.Weights(tuple(bits), 1.0 / 256, cond)


def test_second_method_check_names_the_condition_that_disagrees_in_either_order():
    good = [2 ** k / 256 for k in range(8)]
    bad = list(good)
    bad[0], bad[1] = bad[1], bad[0]          # two bits swapped
    for first, second in ((good, bad), (bad, good)):
        meas = {"extracted": {"nominal": {"tt_27C": _weights(good), "ss_0C": _weights(first, "ss_0C")},
                              "second": {"tt_27C": _weights(good), "ss_0C": _weights(second, "ss_0C")}}}
        c = ds.second_method_check(meas, "ci@test")
        assert not c["passed"] and "ss_0C" in c["detail"] and "tt_27C" not in c["detail"]
    meas = {"extracted": {"nominal": {"tt_27C": _weights(good)}, "second": {"tt_27C": _weights(good)}}}
    assert ds.second_method_check(meas, "ci@test")["passed"]
    assert not ds.second_method_check({}, "ci@test")["passed"]   # ran nowhere: fails
