"""The unmet list: complete, strict about names, and holding rows once met."""
from __future__ import annotations

import copy
import os
import subprocess
import sys
from pathlib import Path
from typing import Any

import pytest

from yokeshift import paths, spec, unmet

CASES = Path(__file__).parent / "cases" / "unmet"
SIX = [c.name for c in spec.all_conditions()]


# --- a project where everything is built and met, in memory ------------------

def _conds(conds: list[str], **measures: Any) -> dict[str, Any]:
    return {c: {"run": f"runs/case/{c}", **copy.deepcopy(measures)} for c in conds}


def _row(conds: list[str], **measures: Any) -> dict[str, Any]:
    return {"views": {v: {"conditions": _conds(conds, **measures)} for v in unmet.NETLIST_VIEWS}}


GATES = {g: {"passed": True, "run": f"runs/case/{g}"} for g in spec.signoff_gates()}


def all_met() -> tuple[dict[str, Any], dict[str, dict[str, Any]]]:
    """A status and figures for a finished release 1 (every value inside its limit)."""
    status = {
        "cells": {c: {"built": True, "figures": f"{c}/{c}_figures.yaml"} for c in spec.cells()},
        "rows": {"comparator_offset": "comparator", "dnl": "adc_top", "inl": "adc_top", "power": "adc_top",
                 "conversion": "adc_top", "level_shifter": "level_shifter", "enob": "adc_top",
                 "low_voltage": "adc_top"},
        "faults": {f: {"built": True, "test": "proof.py::test_fault_proved"} for f in spec.planted_faults()},
        "views": {v: {"built": True, "file": "proof.py"} for v in spec.views()},
        "later_releases": {r: {"done": True} for r in spec.later_releases()},
    }
    figures: dict[str, dict[str, Any]] = {c: {"block": c, "rows": {}, "gates": GATES} for c in spec.cells()}
    figures["comparator"]["rows"]["comparator_offset"] = _row(SIX, offset_mv=[0.5, -0.9] * 20)
    top = figures["adc_top"]["rows"]
    top["dnl"] = _row(SIX, dnl_lsb=[0.2, -0.3, 0.1])
    top["inl"] = _row(SIX, inl_lsb=[0.4, -0.2])
    top["power"] = _row(["tt_37C"], power_uw=0.8)
    top["conversion"] = _row(SIX, conversion_time_s=[49e-6])
    figures["level_shifter"]["rows"]["level_shifter"] = _row(
        SIX, high_fraction=[0.97, 0.95], low_fraction=[0.02], settle_s=[1.1e-6])
    for c, doc in figures.items():
        unmet.check_figures(doc, c)   # the in-memory documents are valid figures files
    return unmet.check_status(status), figures


def report(status: dict[str, Any], figures: dict[str, dict[str, Any]]) -> unmet.Report:
    return unmet.build_report(status, figures, CASES / "all_met")


def test_everything_built_and_met_gives_an_empty_list():
    r = report(*all_met())
    assert r.unmet == [], [i.line() for i in r.unmet]
    assert "nothing unmet" in unmet.format_report(r, [])
    assert {i.name for i in r.stretch if not i.met} == {"enob", "low_voltage"}  # not measured


@pytest.mark.parametrize("view", unmet.NETLIST_VIEWS)
@pytest.mark.parametrize("bad", [1.1701, -1.1701])
def test_offset_row_fails_on_either_view_and_side(view, bad):
    status, figures = all_met()
    figures["comparator"]["rows"]["comparator_offset"]["views"][view]["conditions"]["ff_70C"]["offset_mv"][7] = bad
    r = report(status, figures)
    assert [i.name for i in r.unmet] == ["comparator_offset"]
    assert f"{view}: worst {bad:g} mV at ff_70C sample 7" in r.unmet[0].figure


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
    assert "39 samples, 40 required" in report(status, figures).unmet[0].reason


def test_row_of_a_cell_not_marked_built_is_unmet():
    status, figures = all_met()
    status["cells"]["comparator"]["built"] = False
    names = {(i.kind, i.name) for i in report(status, figures).unmet}
    assert names == {("row", "comparator_offset"), ("cell", "comparator")}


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
    want = ({("row", n) for n in spec.binding_rows()} | {("cell", n) for n in spec.cells()}
            | {("fault", n) for n in spec.planted_faults()} | {("view", n) for n in spec.views()}
            | {("later", n) for n in spec.later_releases()})
    assert got == want and len(r.unmet) == len(want)
    assert {i.name for i in r.stretch} == set(spec.stretch_rows())


def test_committed_status_lists_everything_it_has_not_built():
    status = unmet.load_status(paths.ROOT / unmet.STATUS_FILE)
    listed = {(i.kind, i.name) for i in unmet.collect(paths.ROOT).unmet}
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
    assert "worst -1.4 mV at ss_0C sample 17" in row.figure
    assert "rows once met and now missed: comparator_offset" in unmet.format_report(r, ["comparator_offset"])


def test_rows_once_met_are_still_met():
    """Section ci, rows_once_met: a row in the committed met_rows.yaml that is missed now fails CI."""
    r = unmet.collect(paths.ROOT)
    assert unmet.missed_rows(r, unmet.load_met_rows(paths.ROOT / unmet.MET_ROWS_FILE)) == []


def test_record_met_adds_and_never_removes(tmp_path):
    status, figures = all_met()
    met = tmp_path / "met_rows.yaml"
    met.write_text("{}\n")
    assert sorted(unmet.record_met(report(status, figures), met)) == sorted(spec.binding_rows())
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
