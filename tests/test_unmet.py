"""The unmet list: complete, strict about names, and holding rows once met."""
from __future__ import annotations

import copy
import math
import os
import subprocess
import sys
from pathlib import Path
from typing import Any

import pytest
import yaml

from yokeshift import paths, spec, unmet

CASES = Path(__file__).parent / "cases" / "unmet"
SIX = [c.name for c in spec.all_conditions()]
CI = [c.name for c in spec.ci_conditions()]
CAP = [c.name for c in spec.capacitor_corners().conditions]
N = spec.mc_samples()
OFFSET_MV = float(spec.row("comparator_offset")["max_abs_mv"])
DECISION = "comparator_decision"
# half a bit cycle, as the specification writes it (section cell_budgets)
DECISION_S = float(spec.cell_budget(DECISION)["max_fraction_of_bit_cycle"]) / spec.clock_hz()
EDGES = ("rise", "fall")
SHARE = "power_share"
SHARES = spec.power_shares()                                  # uW by cell, as the specification writes them
POWER_AT = [c.name for c in spec.budget_conditions(SHARE)]   # the budget's `at`: tt_37C
# the dac_switches budgets: (figures key, limit read from the specification, at the limit passes)
DAC = {"dac_settling": ("residue_fraction_of_half_lsb",
                        float(spec.cell_budget("dac_settling")["max_residue_fraction_of_half_lsb"]), True),
       "sampling": ("error_lsb", float(spec.cell_budget("sampling")["max_error_lsb"]), True),
       "hold": ("drift_lsb", float(spec.cell_budget("hold")["max_drift_lsb"]), False)}
INPUTS = len(unmet.SAMPLED_INPUTS)                             # one value an input: 0, vref/2, vref


# --- a project where everything is built and met, in memory ------------------

def _conds(conds: list[str], run: str = "runs/case", **measures: Any) -> dict[str, Any]:
    return {c: {"run": f"{run}/{c}", **copy.deepcopy(measures)} for c in conds}


def _row(conds: list[str], run: str = "runs/case", **measures: Any) -> dict[str, Any]:
    return {"views": {v: {"conditions": _conds(conds, run, **measures)} for v in unmet.NETLIST_VIEWS}}


def _offsets() -> list[float]:
    return ([0.5 * OFFSET_MV, -0.8 * OFFSET_MV] * N)[:N]


def _decision(conds: list[str], run: str = "runs/case") -> dict[str, Any]:
    return _row(conds, run, decision_time_rise_s=0.5 * DECISION_S, decision_time_fall_s=0.7 * DECISION_S)


def _share(cell: str, run: str = "runs/case") -> dict[str, Any]:
    return _row(POWER_AT, run, power_uw=0.8 * SHARES[cell])


def _dac_budgets(conds: list[str], run: str = "runs/case") -> dict[str, Any]:
    """dac_switches' budgets, every value inside its limit, of both signs."""
    key, lim, _ = DAC["dac_settling"]
    out = {"dac_settling": _row(conds, run, **{key: -0.4 * lim})}
    for b in ("sampling", "hold"):
        key, lim, _ = DAC[b]
        out[b] = _row(conds, run, **{key: ([0.3 * lim, -0.5 * lim, 0.1 * lim] * INPUTS)[:INPUTS]})
    return out


GATES = {g: {"passed": True, "run": f"runs/case/{g}"} for g in spec.signoff_gates()}
CROSS = {"offset_second_method": {"passed": True, "run": "runs/case/second",
                                  "detail": "every sample within the agreement tolerance"}}


def all_met() -> tuple[dict[str, Any], dict[str, dict[str, Any]]]:
    """A status and figures for a finished release 1 (every value inside its limit)."""
    status = {
        "cells": {c: {"built": True, "figures": f"{c}/{c}_figures.yaml"} for c in spec.cells()},
        "rows": {"comparator_offset": "comparator", "dnl": "adc_top", "inl": "adc_top", "power": "adc_top",
                 "conversion": "adc_top", "level_shifter": "level_shifter", "enob": "adc_top",
                 "low_voltage": "adc_top"},
        "budgets": {DECISION: "comparator", SHARE: {c: c for c in SHARES},
                    **{b: "dac_switches" for b in DAC}},
        "faults": {f: {"built": True, "test": "proof.py::test_fault_proved"} for f in spec.planted_faults()},
        "views": {v: {"built": True, "file": "proof.py"} for v in spec.views()},
        "later_releases": {r: {"done": True} for r in spec.later_releases()},
    }
    figures: dict[str, dict[str, Any]] = {c: {"block": c, "rows": {}, "gates": GATES} for c in spec.cells()}
    figures["comparator"]["rows"]["comparator_offset"] = _row(SIX, offset_mv=_offsets())
    figures["comparator"]["budgets"] = {DECISION: _decision(SIX)}
    for c in SHARES:
        figures[c].setdefault("budgets", {})[SHARE] = _share(c)
    figures["dac_switches"]["budgets"].update(_dac_budgets(SIX))
    figures["comparator"]["cross_checks"] = copy.deepcopy(CROSS)
    top = figures["adc_top"]["rows"]
    top["dnl"] = _row(SIX + CAP, dnl_lsb=[0.2, -0.3, 0.1])
    top["inl"] = _row(SIX + CAP, inl_lsb=[0.4, -0.2])
    top["power"] = _row(["tt_37C"], power_uw=0.8)
    top["conversion"] = _row(SIX, conversion_time_s=[49e-6])
    figures["level_shifter"]["rows"]["level_shifter"] = _row(
        SIX, high_fraction=[0.97, 0.95], low_fraction=[0.02], settle_s=[1.1e-6])
    for c, doc in figures.items():
        unmet.check_figures(doc, c)   # the in-memory documents are valid figures files
    return unmet.check_status(status), figures


def ci_doc() -> dict[str, Any]:
    """CI's figures of the comparator, all met, at the ci_conditions on both views."""
    doc = {"block": "comparator", "rows": {"comparator_offset": _row(CI, "ci-run", offset_mv=_offsets())},
           "budgets": {DECISION: _decision(CI, "ci-run"), SHARE: _share("comparator", "ci-run")},
           "cross_checks": {"offset_second_method": {"passed": True, "run": "ci-run", "detail": "agree"}}}
    return unmet.check_figures(doc, "comparator")


def report(status: dict[str, Any], figures: dict[str, dict[str, Any]],
           ci: dict[str, dict[str, Any]] | None = None) -> unmet.Report:
    return unmet.build_report(status, figures, CASES / "all_met", ci)


def decision_conds(figures: dict[str, Any], view: str) -> dict[str, Any]:
    return figures["comparator"]["budgets"][DECISION]["views"][view]["conditions"]


def test_everything_built_and_met_gives_an_empty_list():
    r = report(*all_met())
    assert r.unmet == [], [i.line() for i in r.unmet]
    assert "nothing unmet" in unmet.format_report(r, [])
    assert {i.name for i in r.stretch if not i.met} == {"enob", "low_voltage"}  # not measured


@pytest.mark.parametrize("view", unmet.NETLIST_VIEWS)
@pytest.mark.parametrize("bad", [OFFSET_MV * (1 + 1e-4), -OFFSET_MV * (1 + 1e-4)])
def test_offset_row_fails_on_either_view_and_side(view, bad):
    status, figures = all_met()
    figures["comparator"]["rows"]["comparator_offset"]["views"][view]["conditions"]["ff_70C"]["offset_mv"][7] = bad
    r = report(status, figures)
    assert [i.name for i in r.unmet] == ["comparator_offset"]
    assert f"{view}: worst {bad:.6g} mV at ff_70C sample 7 (run runs/case/ff_70C)" in r.unmet[0].figure


def test_offset_row_needs_both_views_all_six_conditions_and_forty_samples():
    status, figures = all_met()
    views = figures["comparator"]["rows"]["comparator_offset"]["views"]
    del views["extracted"]
    assert "extracted: not measured" in report(status, figures).unmet[0].reason
    status, figures = all_met()
    conds = figures["comparator"]["rows"]["comparator_offset"]["views"]["schematic"]["conditions"]
    for c in ("ss_0C", "ss_70C", "ff_0C"):
        del conds[c]
    assert "measured at 3 of 6 conditions" in report(status, figures).unmet[0].reason
    status, figures = all_met()
    figures["comparator"]["rows"]["comparator_offset"]["views"]["schematic"]["conditions"]["tt_0C"]["offset_mv"].pop()
    assert f"{N - 1} samples, {N} required" in report(status, figures).unmet[0].reason


def test_dnl_and_inl_hold_at_the_capacitor_corners_too():
    for row in spec.capacitor_corners().rows:
        for cap in CAP:
            status, figures = all_met()
            del figures["adc_top"]["rows"][row]["views"]["extracted"]["conditions"][cap]
            (item,) = report(status, figures).unmet
            assert item.name == row and f"measured at {len(SIX + CAP) - 1} of {len(SIX + CAP)}" in item.reason


def test_row_of_a_cell_not_marked_built_is_unmet():
    status, figures = all_met()
    status["cells"]["comparator"]["built"] = False
    names = {(i.kind, i.name) for i in report(status, figures).unmet}
    assert names == {("row", "comparator_offset"), ("budget", DECISION), ("budget", f"{SHARE}.comparator"),
                     ("cell", "comparator")}


def test_built_cell_with_a_failed_gate_is_listed():
    status, figures = all_met()
    figures["cdac"]["gates"] = {**GATES, "lvs": {"passed": False, "run": "runs/case/lvs"}}
    (item,) = report(status, figures).unmet
    assert (item.kind, item.name) == ("cell", "cdac") and "lvs (failed)" in item.reason


def test_power_is_strict_at_its_single_condition():
    status, figures = all_met()
    figures["adc_top"]["rows"]["power"] = _row(["tt_37C"], power_uw=1.0)
    assert [i.name for i in report(status, figures).unmet] == ["power"]


def test_list_holds_every_cell_fault_view_row_and_later_release_not_built():
    r = unmet.build_report(unmet.check_status({}), {}, paths.ROOT)
    got = {(i.kind, i.name) for i in r.unmet}
    want = ({("row", n) for n in spec.binding_rows()} | {("budget", n) for n in unmet.budget_items()}
            | {("cell", n) for n in spec.cells()}
            | {("fault", n) for n in spec.planted_faults()} | {("view", n) for n in spec.views()}
            | {("later", n) for n in spec.later_releases()})
    assert got == want and len(r.unmet) == len(want)
    assert {i.name for i in r.stretch} == set(spec.stretch_rows())


def test_committed_status_lists_everything_it_has_not_built():
    status = unmet.load_status(paths.ROOT / unmet.STATUS_FILE)
    assert set(status.get("budgets") or {}) == set(spec.cell_budgets())   # every budget has its cell
    listed = {(i.kind, i.name) for i in unmet.collect(paths.ROOT, ci_figures=False).unmet}
    for kind, section, names in (("cell", "cells", spec.cells()), ("fault", "faults", spec.planted_faults()),
                                 ("view", "views", spec.views())):
        for n in names:
            if not (status.get(section) or {}).get(n, {}).get("built"):
                assert (kind, n) in listed


@pytest.mark.parametrize("case,message", [
    ("unknown_cell", "unknown cell 'nocell'"),
    ("unknown_fault", "unknown fault 'comparator_melted'"),
    ("unknown_view", "unknown view 'gds_preview'"),
    ("unknown_row", "unknown row 'snr'"),
    ("garbled_status", "status file garbled"),
    ("missing_figures", "figures file of comparator not found"),
    ("garbled_figures", "figures file of comparator garbled"),
    ("bad_condition", "tt_50C"),
    ("wrong_kit", "nokit"),
    ("fault_test_missing", "test_spacing_cut"),
    ("unknown_budget", "unknown budget 'comparator_speed'"),
    ("cross_check_no_detail", "cross check offset_second_method: detail"),
    ("cross_check_passed_not_bool", "cross check offset_search_bound: passed"),
    ("share_no_holder", "budget power_share: share level_shifter is held by no cell"),
    ("share_unknown_cell", "budget power_share: share sar_logic is held by unknown cell 'sar_register'"),
])
def test_errors_in_project_files(case, message):
    with pytest.raises(unmet.UnmetError, match=message):
        unmet.collect(CASES / case)
    assert unmet.main(["--root", str(CASES / case)]) == 2


def test_unknown_row_in_met_rows_is_an_error():
    with pytest.raises(unmet.UnmetError, match="snr"):
        unmet.load_met_rows(CASES / "met_rows_unknown.yaml")


def test_row_once_met_and_now_missed_is_reported():
    root = CASES / "missed_row"
    r = unmet.collect(root)
    assert unmet.missed_rows(r, unmet.load_met_rows(root / "met_rows.yaml")) == ["comparator_offset"]
    row = next(i for i in r.unmet if i.name == "comparator_offset")
    assert "measured at 3 of 6 conditions" in row.reason
    assert "worst -1.4 mV at ss_0C sample 17 (run runs/case/mc_ss_0C)" in row.figure
    assert "rows once met and now missed: comparator_offset" in unmet.format_report(r, ["comparator_offset"])


def test_rows_once_met_are_still_met():
    """Section ci, rows_once_met: a row or budget in the committed met_rows.yaml that is missed
    now, in the committed figures or in CI's (runs/ci), fails CI."""
    r = unmet.collect(paths.ROOT)
    assert unmet.missed_rows(r, unmet.load_met_rows(paths.ROOT / unmet.MET_ROWS_FILE)) == []


def test_record_met_adds_and_never_removes(tmp_path):
    status, figures = all_met()
    met = tmp_path / "met_rows.yaml"
    met.write_text("{}\n")
    assert sorted(unmet.record_met(report(status, figures), met)) == sorted(
        spec.binding_rows() + unmet.budget_items())
    assert unmet.load_met_rows(met)["power"]["runs"] == ["runs/case/tt_37C"]
    figures["adc_top"]["rows"]["power"] = _row(["tt_37C"], power_uw=2.0)
    r = report(status, figures)
    assert unmet.record_met(r, met) == [] and "power" in unmet.load_met_rows(met)
    assert unmet.missed_rows(r, unmet.load_met_rows(met)) == ["power"]


def _run(*args: str) -> subprocess.CompletedProcess[str]:
    env = {**os.environ, "PYTHONPATH": str(paths.ROOT)}
    return subprocess.run([sys.executable, "-m", "yokeshift.unmet", *args], cwd=paths.ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_module_prints_the_list_and_exits_0():
    p = _run()
    assert p.returncode == 0, p.stderr
    assert p.stdout.startswith("yokeshift unmet list")
    assert "stretch (gates nothing):" in p.stdout and "rows once met and now missed:" in p.stdout
    faults = unmet.load_status(paths.ROOT / unmet.STATUS_FILE).get("faults") or {}
    for f in spec.planted_faults():   # a fault not built is printed
        assert (faults.get(f) or {}).get("built") or f" {f} " in p.stdout


def test_module_exits_nonzero_on_an_error():
    p = _run("--root", str(CASES / "unknown_cell"))
    assert p.returncode == 2 and "unknown cell 'nocell'" in p.stderr


# --- the comparator's decision budget (section cell_budgets) ----------------

@pytest.mark.parametrize("view", unmet.NETLIST_VIEWS)
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("factor,passes", [(1 + 1e-4, False), (1.0, True), (1 - 1e-4, True)])
def test_decision_budget_edges_of_the_limit(view, edge, factor, passes):
    """Just past half a bit cycle fails, at it and just inside pass: each edge, each view,
    at one condition while the other five pass."""
    status, figures = all_met()
    decision_conds(figures, view)["ss_70C"][f"decision_time_{edge}_s"] = DECISION_S * factor
    r = report(status, figures)
    if passes:
        assert r.unmet == [], [i.line() for i in r.unmet]
        return
    (item,) = r.unmet
    assert (item.kind, item.name) == ("budget", DECISION)
    assert item.reason.startswith(f"{view} decision_time_{edge}_s: ss_70C: 1 of 1 samples fail")
    assert not any(c in item.reason for c in SIX if c != "ss_70C")
    assert (f"{view} decision_time_{edge}_s: worst {DECISION_S * factor:.6g} s at ss_70C "
            f"(run runs/case/ss_70C)") in item.figure


@pytest.mark.parametrize("order", [("tt_0C", "ff_70C"), ("ff_70C", "tt_0C")])
@pytest.mark.parametrize("scale", [0.5, 2.0])   # both inside, and both past the limit
def test_decision_budget_reports_the_greatest_time_in_either_order(order, scale):
    status, figures = all_met()
    times = {"tt_0C": 0.6 * scale * DECISION_S, "ff_70C": 0.9 * scale * DECISION_S}
    conds = decision_conds(figures, "schematic")
    rest = {c: {**e, "decision_time_rise_s": 0.1 * DECISION_S} for c, e in conds.items() if c not in times}
    conds.clear()
    for c in order:   # the two unequal figures first, in the order given
        conds[c] = {"run": f"runs/case/{c}", "decision_time_rise_s": times[c],
                    "decision_time_fall_s": 0.5 * DECISION_S}
    conds.update(rest)
    item = next(i for i in report(status, figures).items if i.name == DECISION)
    assert f"schematic decision_time_rise_s: worst {times['ff_70C']:.6g} s at ff_70C (run runs/case/ff_70C)" \
        in item.figure
    assert item.met is (scale < 1)
    if not item.met:
        assert "tt_0C: 1 of 1" in item.reason and "ff_70C: 1 of 1" in item.reason


@pytest.mark.parametrize("failing", EDGES)
def test_decision_budget_names_the_edge_that_fails(failing):
    """The same two values, swapped between the edges: the item names the edge past the limit."""
    other = "fall" if failing == "rise" else "rise"
    status, figures = all_met()
    for c, e in decision_conds(figures, "extracted").items():
        e[f"decision_time_{failing}_s"] = 1.01 * DECISION_S
        e[f"decision_time_{other}_s"] = 0.5 * DECISION_S
    (item,) = report(status, figures).unmet
    assert f"decision_time_{failing}_s" in item.reason and f"decision_time_{other}_s" not in item.reason


@pytest.mark.parametrize("edge", EDGES)
def test_no_decision_fails_and_says_so(edge):
    status, figures = all_met()
    decision_conds(figures, "schematic")["ff_0C"][f"decision_time_{edge}_s"] = math.nan
    (item,) = report(status, figures).unmet
    assert item.name == DECISION
    assert f"decision_time_{edge}_s: ff_0C: {unmet.NO_DECISION} (NaN) (run runs/case/ff_0C)" in item.reason


def test_decision_budget_needs_every_condition_both_views_and_both_edges():
    status, figures = all_met()
    del decision_conds(figures, "extracted")["ss_0C"]
    (item,) = report(status, figures).unmet
    assert item.name == DECISION and f"measured at {len(SIX) - 1} of {len(SIX)} conditions" in item.reason
    status, figures = all_met()
    del decision_conds(figures, "schematic")["tt_70C"]["decision_time_fall_s"]
    (item,) = report(status, figures).unmet
    assert "schematic decision_time_fall_s: measured at 5 of 6" in item.reason
    status, figures = all_met()
    del figures["comparator"]["budgets"][DECISION]["views"]["schematic"]
    assert "schematic: not measured" in report(status, figures).unmet[0].reason
    status, figures = all_met()
    del figures["comparator"]["budgets"]
    assert "not measured" in report(status, figures).unmet[0].reason
    status, figures = all_met()
    del status["budgets"]
    assert "no cell holds it" in report(status, figures).unmet[0].reason


def test_budget_in_a_figures_file_is_checked_for_shape():
    status, figures = all_met()
    doc = copy.deepcopy(figures["comparator"])
    doc["budgets"]["comparator_speed"] = doc["budgets"][DECISION]
    with pytest.raises(unmet.UnmetError, match="comparator_speed"):
        unmet.check_figures(doc, "comparator")
    doc = copy.deepcopy(figures["comparator"])
    decision_conds({"comparator": doc}, "schematic")["tt_0C"]["decision_time_s"] = 1e-6
    with pytest.raises(unmet.UnmetError, match="decision_time_s"):
        unmet.check_figures(doc, "comparator")
    doc = copy.deepcopy(figures["comparator"])
    del decision_conds({"comparator": doc}, "schematic")["tt_0C"]["run"]
    with pytest.raises(unmet.UnmetError, match="no run named"):
        unmet.check_figures(doc, "comparator")


def test_met_rows_may_hold_a_budget_and_a_missed_one_is_listed():
    status, figures = all_met()
    met = {DECISION: {"runs": ["runs/case/tt_0C"]}, "power": {"runs": ["runs/case/tt_37C"]}}
    assert unmet.missed_rows(report(status, figures), met) == []
    decision_conds(figures, "schematic")["tt_0C"]["decision_time_rise_s"] = 2 * DECISION_S
    assert unmet.missed_rows(report(status, figures), met) == [DECISION]


# --- every figure beside the run that made it -----------------------------

def test_every_worst_figure_names_its_run():
    status, figures = all_met()
    figures["comparator"]["rows"]["comparator_offset"]["views"]["extracted"]["conditions"]["ss_0C"]["run"] = "mc@abc ss"
    figures["comparator"]["rows"]["comparator_offset"]["views"]["extracted"]["conditions"]["ss_0C"]["offset_mv"][3] = \
        -2 * OFFSET_MV
    r = report(status, figures)
    line = next(i.line() for i in r.unmet if i.name == "comparator_offset")
    assert f"extracted: worst {-2 * OFFSET_MV:.6g} mV at ss_0C sample 3 (run mc@abc ss)" in line
    for i in r.items + r.stretch:
        for fig in filter(None, i.figure.split("; ")):
            assert "(run " in fig or fig.startswith("run "), (i.name, fig)
    assert "(run runs/case/" in unmet.format_report(r, [])


# --- cross-checks and listed misses ------------------------------------------

def test_cross_check_not_passed_is_listed_with_detail_and_run():
    status, figures = all_met()
    figures["cdac"]["cross_checks"] = {"weights_second_method": {
        "passed": False, "run": "signoff@3f2a1bc", "detail": "bit 5 weight differs by 0.4 %"}}
    (item,) = report(status, figures).unmet
    assert (item.kind, item.name) == ("check", "cdac.weights_second_method")
    assert "bit 5 weight differs by 0.4 %" in item.line() and "run signoff@3f2a1bc" in item.line()


@pytest.mark.parametrize("entry,message", [
    ({"passed": "no", "run": "r", "detail": "d"}, "passed"),
    ({"passed": 1, "run": "r", "detail": "d"}, "passed"),
    ({"run": "r", "detail": "d"}, "passed"),
    ({"passed": False, "detail": "d"}, "run"),
    ({"passed": False, "run": "", "detail": "d"}, "run"),
    ({"passed": False, "run": "r"}, "detail"),
    ({"passed": True, "run": "r", "detail": "  "}, "detail"),
    ({"passed": True, "run": "r", "detail": "d", "waived": True}, "waived"),
    (None, "passed"),
    ("passed", "expected a mapping"),
])
def test_malformed_cross_check_is_an_error(entry, message):
    _, figures = all_met()
    figures["comparator"]["cross_checks"]["offset_second_method"] = entry
    with pytest.raises(unmet.UnmetError, match=message):
        unmet.check_figures(figures["comparator"], "comparator")


def test_listed_misses_are_items_and_the_fault_stays_built():
    status, figures = all_met()
    text = "schematic view: the shrunk capacitor still meets the row (0.37 mV at tt_27C, run x)"
    status["faults"]["offset_capacitor_shrunk"]["misses"] = [text, "extracted view: also met"]
    unmet.check_status(status)
    r = report(status, figures)
    assert [(i.kind, i.name, i.reason) for i in r.unmet] == [
        ("miss", "offset_capacitor_shrunk", text), ("miss", "offset_capacitor_shrunk", "extracted view: also met")]
    assert next(i for i in r.items if i.kind == "fault" and i.name == "offset_capacitor_shrunk").met
    assert unmet.missed_rows(r, {"comparator_offset": {"runs": ["r"]}}) == []   # a miss does not fail CI


@pytest.mark.parametrize("misses", ["one text", [], [""], [3], [None]])
def test_malformed_misses_are_an_error(misses):
    status, _ = all_met()
    status["faults"]["spacing_cut"]["misses"] = misses
    with pytest.raises(unmet.UnmetError, match="misses"):
        unmet.check_status(status)


# --- CI's own figures (runs/ci/<cell>/<cell>_figures.yaml) --------------------

def test_ci_figures_all_met_add_nothing_unmet():
    status, figures = all_met()
    r = report(status, figures, {"comparator": ci_doc()})
    assert r.unmet == [], [i.line() for i in r.unmet]
    assert {(i.kind, i.name) for i in r.items if i.kind.startswith("ci-")} == {
        ("ci-row", "comparator_offset"), ("ci-budget", DECISION), ("ci-budget", f"{SHARE}.comparator"),
        ("ci-check", "comparator.offset_second_method")}


@pytest.mark.parametrize("view", unmet.NETLIST_VIEWS)
def test_ci_miss_is_listed_as_cis_with_its_run(view):
    status, figures = all_met()
    ci = ci_doc()
    ci["budgets"][DECISION]["views"][view]["conditions"]["ff_70C"]["decision_time_fall_s"] = DECISION_S * (1 + 1e-4)
    ci["rows"]["comparator_offset"]["views"][view]["conditions"]["ss_0C"]["offset_mv"][0] = OFFSET_MV * (1 + 1e-4)
    ci["cross_checks"]["offset_second_method"] = {"passed": False, "run": "ci-run", "detail": "3 samples differ"}
    r = report(status, figures, {"comparator": ci})
    got = {(i.kind, i.name): i for i in r.unmet}
    assert set(got) == {("ci-row", "comparator_offset"), ("ci-budget", DECISION),
                        ("ci-check", "comparator.offset_second_method")}
    budget = got[("ci-budget", DECISION)]
    assert budget.reason.startswith("CI's figures of comparator: ") and "decision_time_fall_s: ff_70C" in budget.reason
    assert f"worst {DECISION_S * (1 + 1e-4):.6g} s at ff_70C (run ci-run/ff_70C)" in budget.figure
    assert "(run ci-run/ss_0C)" in got[("ci-row", "comparator_offset")].figure
    assert "3 samples differ" in got[("ci-check", "comparator.offset_second_method")].line()


def test_ci_figures_are_held_at_every_ci_condition():
    status, figures = all_met()
    ci = ci_doc()
    del ci["rows"]["comparator_offset"]["views"]["extracted"]["conditions"][CI[-1]]
    del ci["budgets"][DECISION]["views"]["schematic"]
    r = report(status, figures, {"comparator": ci})
    got = {i.name: i.reason for i in r.unmet}
    assert f"measured at {len(CI) - 1} of {len(CI)} conditions" in got["comparator_offset"]
    assert "schematic: not measured" in got[DECISION]
    ci = ci_doc()
    del ci["budgets"]
    assert "not measured (no figures for it)" in report(status, figures, {"comparator": ci}).unmet[0].reason


def test_ci_figures_of_a_cell_not_built_are_not_judged():
    status, figures = all_met()
    status["cells"]["comparator"]["built"] = False
    ci = ci_doc()
    ci["rows"]["comparator_offset"]["views"]["schematic"]["conditions"]["ss_0C"]["offset_mv"][0] = 2 * OFFSET_MV
    assert not [i for i in report(status, figures, {"comparator": ci}).items if i.kind.startswith("ci-")]


@pytest.mark.parametrize("name,damage", [
    ("comparator_offset", lambda ci: ci["rows"]["comparator_offset"]["views"]["extracted"]["conditions"]
     ["ss_0C"]["offset_mv"].__setitem__(5, -OFFSET_MV * (1 + 1e-4))),
    (DECISION, lambda ci: ci["budgets"][DECISION]["views"]["schematic"]["conditions"]
     ["tt_27C"].__setitem__("decision_time_rise_s", math.nan)),
])
def test_row_or_budget_once_met_and_missed_in_ci_is_missed(name, damage):
    status, figures = all_met()
    met = {"comparator_offset": {"runs": ["r"]}, DECISION: {"runs": ["r"]}}
    ci = ci_doc()
    damage(ci)
    r = report(status, figures, {"comparator": ci})
    assert name in r.met_rows()                       # met in the committed figures ...
    assert unmet.missed_rows(r, met) == [name]        # ... missed in CI's
    assert f"rows once met and now missed: {name}" in unmet.format_report(r, unmet.missed_rows(r, met))


def test_garbled_ci_figures_are_an_error_and_can_be_left_out():
    root = CASES / "ci_garbled"
    runs = root / "ci_runs"          # (a folder named runs/ is not committed)
    with pytest.raises(unmet.UnmetError, match="CI's figures file of comparator garbled"):
        unmet.collect(root, runs=runs)
    assert unmet.main(["--root", str(root), "--runs", str(runs)]) == 2
    assert unmet.collect(root, ci_figures=False, runs=runs).unmet
    assert unmet.main(["--root", str(root), "--runs", str(runs), "--no-ci-figures"]) == 0
    assert unmet.main(["--root", str(root)]) == 0       # <root>/runs by default: no CI figures there


def test_ci_figures_are_read_from_the_runs_folder(tmp_path):
    root = CASES / "ci_garbled"
    ci = unmet.ci_figures_path(tmp_path, "comparator")
    ci.parent.mkdir(parents=True)
    ci.write_text(yaml.safe_dump({**ci_doc(), "block": "cdac"}))
    with pytest.raises(unmet.UnmetError, match="block is 'cdac'"):
        unmet.collect(root, runs=tmp_path)
    ci.write_text(yaml.safe_dump(ci_doc()))
    r = unmet.collect(root, runs=tmp_path)
    assert {("ci-row", "comparator_offset"), ("ci-budget", DECISION)} <= {(i.kind, i.name) for i in r.items}
    assert not any(i.kind.startswith("ci-") for i in unmet.collect(root, runs=tmp_path, ci_figures=False).items)


def test_ci_figures_path_is_where_ci_writes():
    assert unmet.ci_figures_path(paths.RUNS, "comparator") == paths.RUNS / "ci" / "comparator" / "comparator_figures.yaml"


# --- a row whose method has a part still to come (dnl, inl: transistor-level conversions) ----------

PENDING = "transistor-level conversions at the major-carry codes (adc_top not built)"


def _pending_status(status: dict[str, Any], row: str = "dnl") -> dict[str, Any]:
    status = copy.deepcopy(status)
    status["rows"][row] = {"cell": "adc_top", "pending": PENDING}
    return unmet.check_status(status)


@pytest.mark.parametrize("row", ["dnl", "inl"])
def test_row_with_a_pending_part_stays_unmet_when_its_figures_pass(row):
    status, figures = all_met()
    r = report(_pending_status(status, row), figures)
    (item,) = r.unmet
    assert (item.kind, item.name) == ("row", row)
    assert "its figures pass" in item.reason and PENDING in item.reason
    assert item.figure   # the figures are printed beside it, each with its run
    assert row not in r.met_rows()   # never recorded as met


def test_row_with_a_pending_part_and_failing_figures_names_both():
    status, figures = all_met()
    figures["adc_top"]["rows"]["dnl"]["views"]["extracted"]["conditions"]["hh_27C"]["dnl_lsb"] = [0.2, 1.0]
    (item,) = report(_pending_status(status), figures).unmet
    assert "hh_27C" in item.reason and "1 LSB" not in PENDING and PENDING in item.reason


@pytest.mark.parametrize("entry,message", [
    ({"cell": "adc_top", "pending": ""}, "pending"),
    ({"cell": "adc_top"}, "pending"),
    ({"cell": "adc_top", "pending": "x", "why": "y"}, "unknown key"),
    ({"cell": "nocell", "pending": "x"}, "unknown cell 'nocell'"),
    ({"pending": "x"}, "cell"),
])
def test_malformed_pending_row_entry_is_an_error(entry, message):
    status, _ = all_met()
    status["rows"]["dnl"] = entry
    with pytest.raises(unmet.UnmetError, match=message):
        unmet.check_status(status)


def test_committed_dnl_and_inl_wait_for_the_transistor_level_part():
    """Section binding_rows dnl/inl, method: DAC weights in a behavioural loop plus transistor-level
    conversions at the major-carry codes; the latter comes with adc_top, so both rows stay listed."""
    status = unmet.load_status(paths.ROOT / unmet.STATUS_FILE)
    listed = {i.name: i for i in unmet.collect(paths.ROOT, ci_figures=False).unmet if i.kind == "row"}
    for row in ("dnl", "inl"):
        assert "transistor-level" in unmet.pending_part(status["rows"][row])
        assert row in listed and "transistor-level" in listed[row].reason


def test_ci_figures_of_dnl_and_inl_are_held_at_the_capacitor_corners_too():
    """CI's short form holds dnl and inl at the ci_conditions and at the capacitor corners."""
    status, figures = all_met()
    status["rows"]["dnl"] = "cdac"
    status = unmet.check_status(status)
    figures["cdac"]["rows"]["dnl"] = figures["adc_top"]["rows"].pop("dnl")
    ci = {"block": "cdac", "rows": {"dnl": _row(CI + CAP, "ci-run", dnl_lsb=[0.2, -0.3])}}
    assert [i for i in report(status, figures, {"cdac": unmet.check_figures(ci, "cdac")}).unmet] == []
    del ci["rows"]["dnl"]["views"]["schematic"]["conditions"][CAP[0]]
    (item,) = report(status, figures, {"cdac": unmet.check_figures(ci, "cdac")}).unmet
    assert (item.kind, item.name) == ("ci-row", "dnl") and f"measured at {len(CI + CAP) - 1} of" in item.reason


def test_dnl_and_inl_name_the_failing_code_counted_from_code_1():
    status, figures = all_met()
    dnl = [0.1] * 254
    dnl[126] = -1.2                       # code 127, the mid-code carry
    figures["adc_top"]["rows"]["dnl"]["views"]["extracted"]["conditions"]["ss_0C"]["dnl_lsb"] = dnl
    (item,) = report(status, figures).unmet
    assert "ss_0C code 127" in item.figure and "ss_0C: 1 of 254 samples fail" in item.reason


# --- the power shares (section cell_budgets, power_share): one item a cell -----------------------

def share_conds(figures: dict[str, Any], cell: str, view: str) -> dict[str, Any]:
    return figures[cell]["budgets"][SHARE]["views"][view]["conditions"]


@pytest.mark.parametrize("cell", list(SHARES))
@pytest.mark.parametrize("view", unmet.NETLIST_VIEWS)
@pytest.mark.parametrize("factor,passes", [(1 + 1e-4, False), (1.0, True), (1 - 1e-4, True)])
def test_power_share_edges_of_each_cells_share(cell, view, factor, passes):
    """"stays within its share": just past it fails, at it and just inside pass; one view failing
    while the other passes is enough, and only that cell's item is listed."""
    status, figures = all_met()
    share_conds(figures, cell, view)[POWER_AT[0]]["power_uw"] = SHARES[cell] * factor
    r = report(status, figures)
    if passes:
        assert r.unmet == [], [i.line() for i in r.unmet]
        assert f"{SHARE}.{cell}" in r.met_rows()
        return
    (item,) = r.unmet
    other = next(v for v in unmet.NETLIST_VIEWS if v != view)
    assert (item.kind, item.name) == ("budget", f"{SHARE}.{cell}")
    assert item.reason.startswith(f"{view}: {POWER_AT[0]}: 1 of 1 samples fail x <= {SHARES[cell]:g} uW")
    assert f"{other}:" not in item.reason
    assert f"{view}: worst {SHARES[cell] * factor:.6g} uW at {POWER_AT[0]} (run runs/case/{POWER_AT[0]})" in item.figure


def test_each_share_is_judged_against_its_own_cells_share():
    """The same power passes under the greatest share and fails under the least: the limit is the cell's."""
    big, small = max(SHARES, key=SHARES.get), min(SHARES, key=SHARES.get)
    assert SHARES[big] > SHARES[small]
    status, figures = all_met()
    p = (SHARES[big] + SHARES[small]) / 2
    for c in (big, small):
        for v in unmet.NETLIST_VIEWS:
            share_conds(figures, c, v)[POWER_AT[0]]["power_uw"] = p
    assert [i.name for i in report(status, figures).unmet] == [f"{SHARE}.{small}"]


def test_power_share_at_another_condition_does_not_count():
    """Only the budget's `at` (tt_37C) meets it: a figure at tt_27C never stands in for it (and, as every
    figure given, it is still judged: past the share it fails)."""
    assert POWER_AT == [spec.power_condition().name]
    status, figures = all_met()
    conds = share_conds(figures, "comparator", "extracted")
    conds["tt_27C"] = {**conds.pop(POWER_AT[0]), "run": "runs/case/tt_27C"}
    (item,) = report(status, figures).unmet
    assert item.name == f"{SHARE}.comparator" and "extracted: measured at 0 of 1 conditions" in item.reason
    status, figures = all_met()
    share_conds(figures, "comparator", "schematic")["tt_27C"] = {"run": "r27", "power_uw": 0.5 * SHARES["comparator"]}
    assert report(status, figures).unmet == []
    share_conds(figures, "comparator", "schematic")["tt_27C"]["power_uw"] = 2 * SHARES["comparator"]
    assert [i.name for i in report(status, figures).unmet] == [f"{SHARE}.comparator"]


@pytest.mark.parametrize("view", unmet.NETLIST_VIEWS)
def test_power_share_nan_or_missing_figure_fails(view):
    status, figures = all_met()
    share_conds(figures, "sar_logic", view)[POWER_AT[0]]["power_uw"] = math.nan
    (item,) = report(status, figures).unmet
    assert item.name == f"{SHARE}.sar_logic" and f"{view}: {POWER_AT[0]}: not a finite number (nan)" in item.reason
    status, figures = all_met()
    del share_conds(figures, "sar_logic", view)[POWER_AT[0]]["power_uw"]
    (item,) = report(status, figures).unmet
    assert item.name == f"{SHARE}.sar_logic" and f"{view}: measured at 0 of 1 conditions" in item.reason
    status, figures = all_met()
    del figures["sar_logic"]["budgets"][SHARE]["views"][view]
    (item,) = report(status, figures).unmet
    assert f"{view}: not measured" in item.reason


def test_cell_with_no_power_share_section_is_listed_not_a_crash(tmp_path):
    """A built cell whose figures file has no power_share (the committed comparator's, as yet) is one
    unmet item saying so."""
    status, figures = all_met()
    del figures["level_shifter"]["budgets"]
    (item,) = report(status, figures).unmet
    assert (item.kind, item.name) == ("budget", f"{SHARE}.level_shifter")
    assert item.reason == "not measured (no figures for it in level_shifter's figures file)"
    # the same read from files
    root = _project(tmp_path, {"block": "comparator", "gates": GATES})
    listed = {i.name: i for i in unmet.collect(root).unmet}
    assert listed[f"{SHARE}.comparator"].reason == "not measured (no figures for it in comparator's figures file)"
    assert unmet.main(["--root", str(root)]) == 0


def _project(root: Path, comparator: dict[str, Any]) -> Path:
    """A project folder with the comparator built (its figures file as given), everything else not built."""
    status = {"cells": {"comparator": {"built": True, "figures": "comparator/comparator_figures.yaml"}},
              "budgets": {DECISION: "comparator", SHARE: {c: c for c in SHARES}}}
    (root / "comparator").mkdir()
    (root / "status.yaml").write_text(yaml.safe_dump(status))
    (root / "comparator" / "comparator_figures.yaml").write_text(yaml.safe_dump(comparator))
    (root / "met_rows.yaml").write_text("{}\n")
    return root


@pytest.mark.parametrize("value", ["0.3 uW", None, True, {"mean": 0.3}, [0.3, "x"]])
def test_garbled_power_share_value_is_an_error(tmp_path, value):
    doc = {"block": "comparator", "gates": GATES, "budgets": {SHARE: _share("comparator")}}
    doc["budgets"][SHARE]["views"]["schematic"]["conditions"][POWER_AT[0]]["power_uw"] = value
    with pytest.raises(unmet.UnmetError, match="power_uw is not a number or a list of numbers"):
        unmet.check_figures(doc, "comparator")
    root = _project(tmp_path, doc)
    with pytest.raises(unmet.UnmetError, match=f"power_share: schematic: {POWER_AT[0]}: power_uw"):
        unmet.collect(root)
    assert unmet.main(["--root", str(root)]) == 2


@pytest.mark.parametrize("entry,message", [
    ("comparator", "judged per cell"),
    ({c: c for c in SHARES if c != "level_shifter"}, "share level_shifter is held by no cell"),
    ({**{c: c for c in SHARES}, "cdac": "cdac"}, "unknown share 'cdac'"),
    ({**{c: c for c in SHARES}, "nocell": "nocell"}, "unknown share 'nocell'"),
    ({**{c: c for c in SHARES}, "comparator": "nocell"}, "share comparator is held by unknown cell 'nocell'"),
    ({**{c: c for c in SHARES}, "comparator": "adc_top"}, "share comparator is held by adc_top"),
    ({**{c: c for c in SHARES}, "comparator": ""}, "comparator: expected a non-empty text"),
    ({**{c: c for c in SHARES}, "comparator": {"cell": "comparator", "pending": "x"}}, "expected a non-empty text"),
])
def test_malformed_power_share_holders_are_an_error(entry, message):
    status, _ = all_met()
    status["budgets"][SHARE] = entry
    with pytest.raises(unmet.UnmetError, match=message):
        unmet.check_status(status)


def test_power_share_with_no_holder_at_all_lists_every_share():
    status, figures = all_met()
    del status["budgets"][SHARE]
    got = {i.name: i.reason for i in report(status, figures).unmet}
    assert got == {f"{SHARE}.{c}": "not built (no cell holds it in status.yaml)" for c in SHARES}


def test_power_share_in_met_rows_is_held_a_share_at_a_time(tmp_path):
    status, figures = all_met()
    met = {f"{SHARE}.comparator": {"runs": ["r"]}, DECISION: {"runs": ["r"]}}
    assert unmet.missed_rows(report(status, figures), met) == []
    share_conds(figures, "comparator", "extracted")[POWER_AT[0]]["power_uw"] = math.nan
    assert unmet.missed_rows(report(status, figures), met) == [f"{SHARE}.comparator"]
    good = tmp_path / "good.yaml"
    good.write_text(yaml.safe_dump(met))
    assert set(unmet.load_met_rows(good)) == set(met)
    for name in (SHARE, f"{SHARE}.cdac", f"{SHARE}.nocell"):   # the budget whole, or no share of the spec's
        bad = tmp_path / "bad.yaml"
        bad.write_text(yaml.safe_dump({name: {"runs": ["r"]}}))
        with pytest.raises(unmet.UnmetError, match=f"unknown binding row or cell budget '{name}'"):
            unmet.load_met_rows(bad)


@pytest.mark.parametrize("view", unmet.NETLIST_VIEWS)
def test_ci_power_share_is_judged_at_its_own_condition(view):
    status, figures = all_met()
    ci = ci_doc()
    share_conds({"comparator": ci}, "comparator", view)[POWER_AT[0]]["power_uw"] = SHARES["comparator"] * (1 + 1e-4)
    r = report(status, figures, {"comparator": ci})
    (item,) = r.unmet
    assert (item.kind, item.name) == ("ci-budget", f"{SHARE}.comparator")
    assert item.reason.startswith("CI's figures of comparator: ") and f"{view}: {POWER_AT[0]}: 1 of 1" in item.reason
    assert unmet.missed_rows(r, {f"{SHARE}.comparator": {"runs": ["r"]}}) == [f"{SHARE}.comparator"]
    # CI's power at the ci_conditions does not stand in for the budget's condition
    ci = ci_doc()
    ci["budgets"][SHARE] = _row(CI, "ci-run", power_uw=0.5 * SHARES["comparator"])
    (item,) = report(status, figures, {"comparator": ci}).unmet
    assert item.name == f"{SHARE}.comparator" and "measured at 0 of 1 conditions" in item.reason


# --- the dac_switches budgets: dac_settling, sampling, hold (section cell_budgets) ----------------

def dac_conds(figures: dict[str, Any], budget: str, view: str) -> dict[str, Any]:
    return figures["dac_switches"]["budgets"][budget]["views"][view]["conditions"]


def _set(entry: dict[str, Any], budget: str, x: float, at: int = 1) -> None:
    """One value of a budget's entry: the bare residue, or input `at` (0-based) of sampling and hold."""
    key = DAC[budget][0]
    if budget == "dac_settling":
        entry[key] = x
    else:
        entry[key][at] = x


@pytest.mark.parametrize("budget", list(DAC))
@pytest.mark.parametrize("view", unmet.NETLIST_VIEWS)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor", [1 + 1e-4, 1.0, 1 - 1e-4])
def test_dac_budgets_edges_of_the_limit(budget, view, sign, factor):
    """Just past fails and just inside passes, either sign, each view, at one condition while the
    other five pass; at the limit passes where the spec writes "within", fails for "less than"."""
    key, lim, at_limit_passes = DAC[budget]
    passes = factor < 1 or (factor == 1 and at_limit_passes)
    status, figures = all_met()
    x = sign * lim * factor
    _set(dac_conds(figures, budget, view)["ss_70C"], budget, x)
    r = report(status, figures)
    if passes:
        assert r.unmet == [], [i.line() for i in r.unmet]
        return
    (item,) = r.unmet
    n = 1 if budget == "dac_settling" else INPUTS
    assert (item.kind, item.name) == ("budget", budget)
    assert item.reason.startswith(f"{view}: ss_70C: 1 of {n} samples fail |x| {'<=' if at_limit_passes else '<'} {lim:g}")
    assert not any(c in item.reason for c in SIX if c != "ss_70C")
    where = "ss_70C" if budget == "dac_settling" else "ss_70C input 2"
    assert f"{view}: worst {x:.6g} " in item.figure and f" at {where} (run runs/case/ss_70C)" in item.figure


@pytest.mark.parametrize("budget", list(DAC))
def test_dac_budgets_nan_missing_or_short_fail(budget):
    key, lim, _ = DAC[budget]
    status, figures = all_met()
    _set(dac_conds(figures, budget, "extracted")["tt_0C"], budget, math.nan)
    (item,) = report(status, figures).unmet
    assert item.name == budget and "extracted: tt_0C" in item.reason and "not a finite number (nan)" in item.reason
    status, figures = all_met()
    del dac_conds(figures, budget, "schematic")["ff_0C"][key]
    (item,) = report(status, figures).unmet
    assert item.name == budget and "schematic: measured at 5 of 6 conditions" in item.reason
    status, figures = all_met()
    del figures["dac_switches"]["budgets"][budget]
    (item,) = report(status, figures).unmet
    assert item.reason == "not measured (no figures for it in dac_switches's figures file)"
    if budget != "dac_settling":   # one value an input: an input left out fails
        status, figures = all_met()
        dac_conds(figures, budget, "schematic")["tt_70C"][key].pop()
        (item,) = report(status, figures).unmet
        assert item.name == budget and f"tt_70C: {INPUTS - 1} samples, {INPUTS} required" in item.reason


@pytest.mark.parametrize("budget", list(DAC))
@pytest.mark.parametrize("order", [("tt_0C", "ff_70C"), ("ff_70C", "tt_0C")])
@pytest.mark.parametrize("sign", [1, -1])        # the worse value negative, then positive
@pytest.mark.parametrize("scale", [0.5, 2.0])    # both inside, and both past the limit
def test_dac_budgets_report_the_greatest_magnitude_in_either_order(budget, order, sign, scale):
    """The worst is the greatest |x| wherever it stands: a judge taking the greatest or the least
    signed value picks the other one for one of the signs."""
    key, lim, _ = DAC[budget]
    status, figures = all_met()
    vals = {"tt_0C": -sign * 0.6 * scale * lim, "ff_70C": sign * 0.9 * scale * lim}
    conds = dac_conds(figures, budget, "schematic")
    small = 0.1 * lim if budget == "dac_settling" else [0.1 * lim] * INPUTS
    rest = {c: {**e, key: small} for c, e in conds.items() if c not in vals}
    conds.clear()
    for c in order:
        conds[c] = {"run": f"runs/case/{c}", key: 0.0 if budget == "dac_settling" else [0.0] * INPUTS}
        _set(conds[c], budget, vals[c], at=2 if c == "tt_0C" else 0)   # the worse one at another input too
    conds.update(rest)
    item = next(i for i in report(status, figures).items if i.name == budget)
    where = "ff_70C" if budget == "dac_settling" else "ff_70C input 1"
    assert f"schematic: worst {vals['ff_70C']:.6g} " in item.figure and f" at {where} (run runs/case/ff_70C)" in item.figure
    assert item.met is (scale < 1)
    if not item.met:
        assert "tt_0C: 1 of" in item.reason and "ff_70C: 1 of" in item.reason


@pytest.mark.parametrize("budget", list(DAC))
def test_ci_dac_budgets_are_held_at_the_ci_conditions(budget):
    status, figures = all_met()
    ci = unmet.check_figures({"block": "dac_switches", "budgets": {**_dac_budgets(CI, "ci-run"),
                                                                   SHARE: _share("dac_switches", "ci-run")}},
                             "dac_switches")
    assert report(status, figures, {"dac_switches": ci}).unmet == []
    key, lim, _ = DAC[budget]
    _set(ci["budgets"][budget]["views"]["extracted"]["conditions"][CI[-1]], budget, -2 * lim)
    del ci["budgets"][budget]["views"]["schematic"]["conditions"][CI[0]]
    (item,) = report(status, figures, {"dac_switches": ci}).unmet
    assert (item.kind, item.name) == ("ci-budget", budget)
    assert f"schematic: measured at {len(CI) - 1} of {len(CI)} conditions" in item.reason
    assert f"extracted: {CI[-1]}: 1 of" in item.reason


def test_dac_budgets_of_a_cell_not_built_stay_unmet():
    status, figures = all_met()
    status["cells"]["dac_switches"]["built"] = False
    got = {(i.kind, i.name): i.reason for i in report(status, figures).unmet}
    for b in DAC:
        assert got[("budget", b)] == "figures pass but cell dac_switches is not marked built"
    assert got[("budget", f"{SHARE}.dac_switches")] == "figures pass but cell dac_switches is not marked built"


@pytest.mark.parametrize("budget,value", [("dac_settling", "1 %"), ("sampling", [0.1, None, 0.1]),
                                          ("hold", "0.1 LSB")])
def test_garbled_dac_budget_value_is_an_error(budget, value):
    _, figures = all_met()
    dac_conds(figures, budget, "schematic")["ss_0C"][DAC[budget][0]] = value
    with pytest.raises(unmet.UnmetError, match=f"{DAC[budget][0]} is not a number"):
        unmet.check_figures(figures["dac_switches"], "dac_switches")


# --- the committed list, revision 3 ----------------------------------------------------------------

def test_committed_list_holds_the_revision_3_budgets():
    """Every share stands on the list by its cell; the comparator's (built, no power_share figures yet)
    as not measured, the unbuilt cells' as not built; dac_switches' three budgets as not built."""
    status = unmet.load_status(paths.ROOT / unmet.STATUS_FILE)
    assert unmet.budget_holders(status) == {**{f"{SHARE}.{c}": c for c in SHARES},
                                            DECISION: "comparator", **{b: "dac_switches" for b in DAC}}
    items = {i.name: i for i in unmet.collect(paths.ROOT, ci_figures=False).items if i.kind == "budget"}
    assert set(items) == set(unmet.budget_items())
    figures = unmet.load_figures(paths.ROOT / "comparator" / "comparator_figures.yaml", "comparator")
    if SHARE not in (figures.get("budgets") or {}):
        assert items[f"{SHARE}.comparator"].reason == "not measured (no figures for it in comparator's figures file)"
    for cell in SHARES:
        if not (status["cells"].get(cell) or {}).get("built"):
            assert items[f"{SHARE}.{cell}"].reason == f"not built (cell {cell} not built)"
    if not status["cells"]["dac_switches"]["built"]:
        for b in DAC:
            assert items[b].reason == "not built (cell dac_switches not built)"
    p = _run()
    assert p.returncode == 0, p.stderr
    for name in list(items):
        if not items[name].met:
            assert f" {name} " in p.stdout


def test_budget_with_a_pending_part_stays_unmet_when_its_figures_pass():
    """A budget entry may name a part still to come, as a row's may: it is never met before it comes."""
    status, figures = all_met()
    status["budgets"]["hold"] = {"cell": "dac_switches", "pending": "the SAR's path from adc_top"}
    r = report(unmet.check_status(status), figures)
    (item,) = r.unmet
    assert (item.kind, item.name) == ("budget", "hold") and "its figures pass" in item.reason
    assert "the SAR's path from adc_top" in item.reason and "hold" not in r.met_rows()
