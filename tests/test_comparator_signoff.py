"""The comparator's CI sign-off (mode "ci"): layout gates, then the benches at the
specification's ci_conditions on the schematic and on the extracted netlist.

CI's figures are written to runs/ci/comparator/comparator_figures.yaml, where the unmet list
reads them: they must reproduce the committed sign-off figures for the same seeds, and they are
judged against the limits. A miss fails CI only for a row (or budget) once met (met_rows.yaml);
before that it must stand on the unmet list. A crash of any step fails every test here.
"""
from __future__ import annotations

import math

import pytest
import yaml

from comparator import comparator_benches as cb
from comparator import comparator_signoff as cs
from run_names import assert_named_by_design_commit
from yokeshift import cellflow, paths, spec, unmet

COMMITTED = paths.ROOT / "comparator" / "comparator_figures.yaml"
CI_FIGURES = paths.RUNS / "ci" / "comparator" / "comparator_figures.yaml"
# one step of the first method's search (8 mV / 2**11), in mV: CI reproduces sign-off within it
SEARCH_STEP_MV = 2 * cb.SEARCH_BOUND_V / 2 ** cb.SEARCH_ITERATIONS * 1e3


@pytest.fixture(scope="module")
def doc() -> dict:
    return cs.run("ci")


@pytest.fixture(scope="module")
def committed() -> dict:
    return unmet.load_figures(COMMITTED, "comparator")


def _conds(doc: dict, section: str, name: str, view: str) -> dict:
    return doc[section][name]["views"][view]["conditions"]


def test_ci_conditions_are_the_specifications(doc):
    want = [c.name for c in spec.ci_conditions()]
    for view in cs.VIEWS:
        assert list(_conds(doc, "rows", "comparator_offset", view)) == want
        assert list(_conds(doc, "budgets", "comparator_decision", view)) == want


def test_ci_figures_file_is_written_and_valid(doc):
    assert yaml.safe_load(CI_FIGURES.read_text())["figures"]["run"] == doc["figures"]["run"]
    unmet.load_figures(CI_FIGURES, "comparator")  # the unmet list can read it


def test_run_names_carry_the_design_commit(doc):
    rid = doc["figures"]["run"]
    assert_named_by_design_commit(rid, "ci", "comparator", cs.DESIGN_FILES)
    for view in cs.VIEWS:
        for c, e in _conds(doc, "rows", "comparator_offset", view).items():
            assert e["run"] == f"{rid} {view} {c}"


def test_layout_gates_pass(doc):
    for gate in ("drc", "lvs", "layout_check"):
        assert doc["gates"][gate]["passed"], f"{gate} failed: {doc['figures']['layout'].get(gate)}"


def test_every_sample_measured(doc):
    for view in cs.VIEWS:
        for c, e in _conds(doc, "rows", "comparator_offset", view).items():
            assert len(e["offset_mv"]) == spec.mc_samples(), (view, c)
            assert all(math.isfinite(x) for x in e["offset_mv"]), (view, c)


@pytest.mark.parametrize("view", cs.VIEWS)
def test_ci_reproduces_the_committed_signoff_offsets(doc, committed, view):
    """Same design, same seeds: every sample within one search step of the sign-off figure."""
    ci = _conds(doc, "rows", "comparator_offset", view)
    so = _conds(committed, "rows", "comparator_offset", view)
    for c, e in ci.items():
        assert c in so, f"the committed sign-off has no {view} {c}"
        diff = [abs(a - b) for a, b in zip(e["offset_mv"], so[c]["offset_mv"])]
        assert len(diff) == spec.mc_samples()
        assert max(diff) <= SEARCH_STEP_MV, (
            f"{view} {c}: CI run {e['run']} differs from sign-off run {so[c]['run']} by up to {max(diff):.4f} mV "
            f"(sample {diff.index(max(diff))}); re-run `make signoff` on this design")


@pytest.mark.parametrize("view", cs.VIEWS)
def test_ci_reproduces_the_committed_decision_times_and_current(doc, committed, view):
    """Deterministic benches (nominal models): the same figures to their written resolution."""
    ci = _conds(doc, "budgets", "comparator_decision", view)
    so = _conds(committed, "budgets", "comparator_decision", view)
    for c, e in ci.items():
        for k in ("decision_time_rise_s", "decision_time_fall_s"):
            a, b = e[k], so[c][k]
            assert (math.isnan(a) and math.isnan(b)) or abs(a - b) <= 2e-9, (view, c, k, a, b)
        ia, ib = doc["figures"][view][c]["idd_a"], committed["figures"][view][c]["idd_a"]
        assert abs(ia - ib) <= 1e-3 * ib, (view, c, ia, ib)


def test_power_counts_each_source_once(doc):
    vdda = spec.supply_v("vdda")
    for view in cs.VIEWS:
        for c, f in doc["figures"][view].items():
            assert f["power_w"] == pytest.approx(vdda * f["idd_a"], rel=1e-6), (view, c)
            assert f["idd_a"] == max(f["idd_by_input_a"].values())
            assert f["idd_by_input_a"][f["idd_largest_input"]] == f["idd_a"]


def test_second_method_ran_on_the_short_monte_carlo(doc):
    f = doc["figures"]["schematic"][spec.typical().name]
    for key in ("offset_second_after_plus_2lsb_mv", "offset_second_after_minus_2lsb_mv"):
        assert len(f[key]) == cs.CI_SECOND_METHOD_SAMPLES
    assert set(doc["cross_checks"]) == {"offset_second_method", "offset_search_bound"}


def _held_or_listed(doc: dict, section: str, name: str, measures: list[unmet.Measure]) -> None:
    """Each measure judged by the unmet list's own rule at the ci_conditions on both views; once
    met (met_rows.yaml) a miss fails CI, before that it must stand on the unmet list as CI's."""
    by_view = {view: _conds(doc, section, name, view) for view in cs.VIEWS}
    problems = cellflow.held_or_listed(name, measures, by_view, [c.name for c in spec.ci_conditions()])
    assert not problems, problems


def test_ci_offset_row_judged_held_once_met_or_listed(doc):
    _held_or_listed(doc, "rows", "comparator_offset", unmet.row_measures("comparator_offset"))


def test_ci_decision_budget_judged_held_once_met_or_listed(doc):
    _held_or_listed(doc, "budgets", "comparator_decision", unmet.budget_measures("comparator_decision"))


def test_ci_cross_checks_failing_are_listed(doc):
    listed = unmet.collect(paths.ROOT)
    for name, c in doc["cross_checks"].items():
        if not c["passed"]:
            assert any(name in i.name and "ci" in i.kind for i in listed.unmet), [i.line() for i in listed.unmet]


def test_rerunning_the_figures_document_gives_the_same_text(doc):
    """The figures file is written rounded: writing it again from the same figures is byte-equal."""
    a = yaml.safe_dump(doc, sort_keys=False, width=120, default_flow_style=None)
    b = yaml.safe_dump(yaml.safe_load(a), sort_keys=False, width=120, default_flow_style=None)
    assert a == b == CI_FIGURES.read_text()
