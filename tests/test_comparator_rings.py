"""The comparator's guard rings, ring by ring against the layout's ring plan, and the storage
tracks' shields, shield by shield against its shield plan (the layout_check gate:
comparator_layout_check.layout_check, yokeshift/guardring.py check_rings, yokeshift/shield.py
check_shields).

The good layout (built and signed off once per session, tests/conftest.py) must have every
planned ring ok; each planted fault (tests/cases/comparator/damage.py, on a copy) must fail
that one ring, naming the fault, while every other ring passes. A check that cannot run raises.
"""
from __future__ import annotations

import copy
import json
import shutil
import sys
from pathlib import Path

import pytest

from yokeshift import guardring, netlist, shield
from yokeshift.paths import ROOT

sys.path.insert(0, str(ROOT / "comparator"))
import comparator_layout_check as clc  # noqa: E402

TOP = "comparator"
CASE = ROOT / "tests" / "cases" / "comparator"
CELL = netlist.load_cell(TOP)
ROWS = [name for name, _, _ in clc.layout_module().row_plan(CELL)]
RINGS = ROWS + ["outer"]  # one ring per row of the floor plan, and the outer ring around all
SHIELDS = [f"{net} {side}" for net in ("store_b", "store_a") for side in ("below", "above")]


@pytest.fixture(scope="module")
def meta(comparator_gds: Path) -> dict:
    return json.loads(comparator_gds.with_suffix(".json").read_text())


def damaged(good: Path, work: Path, kind: str) -> Path:
    """A copy of the good GDS (and its metadata) with one planted fault."""
    bad = work / "rings" / f"bad_{kind}" / f"{TOP}.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(good.with_suffix(".json"), bad.with_suffix(".json"))
    guardring.run_klayout_python(CASE / "damage.py", [str(good), str(bad), kind])
    assert bad.is_file()
    return bad


def failed_gate(good: Path, work: Path, kind: str) -> dict:
    """The layout_check gate on a copy with one planted fault: it must fail; returns its verdicts."""
    bad = damaged(good, work, kind)
    gate = clc.layout_check(bad, json.loads(bad.with_suffix(".json").read_text()))
    assert not gate["passed"]
    return gate


# --- the good layout ---------------------------------------------------------------------------

def test_good_layout_has_every_planned_ring(comparator_signoff: dict) -> None:
    gate = comparator_signoff["layout_check"]
    assert gate["passed"], gate
    assert gate["rings"] == {name: "ok" for name in RINGS}, gate["rings"]
    assert gate["rings_good"] == gate["rings_planned"] == len(RINGS)
    assert gate["count"] == f"{len(RINGS)} of {len(RINGS)} rings"
    assert gate["gates"] == sum(d.m for d in CELL.devices if not d.is_cap)
    assert gate["offending"] == []


def test_plan_covers_every_row_and_the_outer_ring(meta: dict) -> None:
    plan = clc.ring_plan(meta)
    assert [r["name"] for r in plan] == RINGS
    kinds = {name: kind for name, kind, _ in clc.layout_module().row_plan(CELL)}
    for r in plan[:-1]:  # nmos rows in p-tap rings to vssa, pmos rows in n-tap rings to vdda
        assert (r["tap"], r["supply"]) == (("p", "vssa") if kinds[r["name"]] == "n" else ("n", "vdda"))
        assert len(r["gates"]) == len(meta["rows"][r["name"]]["devices"])
    assert (plan[-1]["tap"], plan[-1]["supply"], plan[-1]["gates"]) == ("p", "vssa", None)


def test_input_pair_row_is_a_ring_of_its_own(meta: dict) -> None:
    """Row A, whose ring holds nothing but its gates, is the input pair with its dummies."""
    assert sorted(set(meta["rows"]["A"]["devices"])) == ["M1", "M2", "MD1"]
    assert meta["rows"]["A"]["gates"] == meta["input_pair_gates"]


# --- planted faults: one ring fails, named with its fault; the others pass ------------------------

PLANTED = {  # damage kind: (ring, fault, words its verdict must hold)
    "no_outer_ring": ("outer", "missing", "missing"),
    "no_ring_B1": ("B1", "missing", "missing"),
    "open_ring_B2": ("B2", "open", "left side"),
    "no_psdm_B1": ("B1", "implant", "no psdm"),
    "no_ring_D": ("D", "missing", "missing"),
    "no_pair_ring": ("A", "missing", "missing"),
    "no_tie_C": ("C", "untied", "vdda"),
}


@pytest.mark.parametrize("kind", sorted(PLANTED))
def test_planted_ring_fault_fails_that_ring_alone(kind: str, comparator_gds: Path,
                                                  comparator_work: Path) -> None:
    ring, fault, words = PLANTED[kind]
    gate = failed_gate(comparator_gds, comparator_work, kind)
    assert {o["ring"] for o in gate["offending"]} == {ring}, gate["offending"]
    assert {o["fault"] for o in gate["offending"]} == {fault}, gate["offending"]
    assert words in gate["rings"][ring], gate["rings"]
    assert {n: v for n, v in gate["rings"].items() if n != ring} == {n: "ok" for n in RINGS if n != ring}
    assert gate["count"] == f"{len(RINGS) - 1} of {len(RINGS)} rings"


def test_opened_ring_names_only_the_opened_side(comparator_gds: Path, comparator_work: Path) -> None:
    bad = damaged(comparator_gds, comparator_work, "open_ring_B2")
    verdict = clc.layout_check(bad, json.loads(bad.with_suffix(".json").read_text()))["rings"]["B2"]
    assert verdict == "open: tap broken on the left side", verdict


def test_plan_that_does_not_match_the_rows_fails(comparator_gds: Path, meta: dict) -> None:
    """A gate of B1 claimed by B2: B1's hole holds a stranger, B2 misses one of its gates."""
    plan = copy.deepcopy(clc.ring_plan(meta))
    b1, b2 = (next(r for r in plan if r["name"] == n) for n in ("B1", "B2"))
    b2["gates"].append(b1["gates"].pop(0))
    r = guardring.check_rings(comparator_gds, TOP, plan)
    assert not r.ok and r.good == len(RINGS) - 2
    assert {(o["ring"], o["fault"]) for o in r.offending} == {("B1", "strangers"), ("B2", "gates")}, r.offending


# --- the check cannot run: an error, never a pass ------------------------------------------------

def test_missing_or_empty_layout_raises(comparator_work: Path, meta: dict) -> None:
    gone = comparator_work / "rings" / "missing" / f"{TOP}.gds"
    with pytest.raises(FileNotFoundError):
        clc.layout_check(gone, meta)
    empty = comparator_work / "rings" / "empty" / f"{TOP}.gds"
    empty.parent.mkdir(parents=True, exist_ok=True)
    empty.write_bytes(b"")
    with pytest.raises(ValueError, match="empty"):
        clc.layout_check(empty, meta)


def test_missing_top_cell_raises(comparator_gds: Path, meta: dict) -> None:
    with pytest.raises((ValueError, RuntimeError), match="no cell no_such_cell"):
        guardring.check_rings(comparator_gds, "no_such_cell", clc.ring_plan(meta))


def test_garbled_or_empty_plan_raises(comparator_gds: Path, meta: dict) -> None:
    with pytest.raises(ValueError, match="empty"):
        guardring.check_rings(comparator_gds, TOP, [])
    bad_meta = copy.deepcopy(meta)
    del bad_meta["rows"]["B1"]["kind"]
    with pytest.raises(ValueError, match="ring plan"):
        clc.layout_check(comparator_gds, bad_meta)
    with pytest.raises(ValueError, match="ring plan"):
        clc.ring_plan({"rows": "garbled"})
    plan = clc.ring_plan(meta)
    for garble in ({"box": plan[0]["box"][:3]}, {"tap": "x"}, {"supply": ""}, {"width": 0},
                   {"gates": [[1.0]]}, {"colour": "red"}):
        with pytest.raises(ValueError):
            guardring.check_rings(comparator_gds, TOP, [{**plan[0], **garble}] + plan[1:])
    with pytest.raises(ValueError, match="no gates"):
        guardring.check_rings(comparator_gds, TOP, [{**plan[0], "gates": []}] + plan[1:])
    with pytest.raises(ValueError, match="outer"):
        guardring.check_rings(comparator_gds, TOP, plan[:-1])


def test_klayout_time_out_is_an_error(comparator_gds: Path, meta: dict) -> None:
    plan = json.dumps(clc.ring_plan(meta))
    with pytest.raises(RuntimeError, match="timed out"):
        guardring.run_klayout_python("yokeshift.guardring", [str(comparator_gds), TOP, "--rings", plan],
                                     timeout=0.001)


# --- the storage tracks' shields -------------------------------------------------------------------

def test_good_layout_has_every_planned_shield(comparator_signoff: dict, meta: dict) -> None:
    gate = comparator_signoff["layout_check"]
    assert gate["shields"] == {name: "ok" for name in SHIELDS}, gate["shields"]
    assert gate["shield_count"] == f"{len(SHIELDS)} of {len(SHIELDS)} shields"
    assert gate["shield_offending"] == []
    plan = clc.shield_plan(meta)
    assert {(s["net"], s["supply"]) for s in plan} == {("store_a", "vssa"), ("store_b", "vssa")}


PLANTED_SHIELDS = [  # (damage kind, shield, fault, words its verdict must hold)
    ("no_shield_store_a_above", "store_a above", "missing", "missing"),
    ("untied_shield_store_a_below", "store_a below", "untied", "not tied to vssa"),
]


@pytest.mark.parametrize("kind, name, fault, words", PLANTED_SHIELDS)
def test_planted_shield_fault_fails_that_shield_alone(kind: str, name: str, fault: str, words: str,
                                                      comparator_gds: Path, comparator_work: Path) -> None:
    gate = failed_gate(comparator_gds, comparator_work, kind)
    assert {(o["shield"], o["fault"]) for o in gate["shield_offending"]} == {(name, fault)}, gate["shield_offending"]
    assert words in gate["shields"][name], gate["shields"]
    assert {n: v for n, v in gate["shields"].items() if n != name} == {n: "ok" for n in SHIELDS if n != name}
    assert gate["shield_count"] == f"{len(SHIELDS) - 1} of {len(SHIELDS)} shields"
    assert set(gate["rings"].values()) == {"ok"}  # the rings are untouched


def test_shield_plan_on_the_wrong_net_fails(comparator_gds: Path, meta: dict) -> None:
    """A plan that says store_b's run is store_a's: those shields' run is not of its net, and
    store_a's met2 lies outside its planned runs."""
    plan = copy.deepcopy(clc.shield_plan(meta))
    run_b = next(s for s in plan if s["net"] == "store_b")["run"]
    for s in plan:
        if s["net"] == "store_a":
            s["run"] = run_b
    r = shield.check_shields(comparator_gds, TOP, plan)
    assert not r.ok and r.good == 2, r.shields
    assert all(r.shields[f"store_a {side}"].startswith("run is not store_a") for side in ("below", "above")), r.shields
    assert any(o["fault"] == "unplanned" for o in r.offending), r.offending


def test_garbled_or_missing_shield_plan_raises(comparator_gds: Path, meta: dict, comparator_work: Path) -> None:
    with pytest.raises(ValueError, match="empty"):
        shield.check_shields(comparator_gds, TOP, [])
    plan = clc.shield_plan(meta)
    for garble in ({"side": "sideways"}, {"run": plan[0]["run"][:3]}, {"supply": ""}, {"run": [1, 1, 0, 0]}):
        with pytest.raises(ValueError):
            shield.check_shields(comparator_gds, TOP, [{**plan[0], **garble}] + plan[1:])
    with pytest.raises(ValueError, match="twice"):
        shield.check_shields(comparator_gds, TOP, plan + plan[:1])
    bad_meta = copy.deepcopy(meta)
    del bad_meta["shields"]
    with pytest.raises(ValueError, match="shield plan"):
        clc.layout_check(comparator_gds, bad_meta)
    with pytest.raises(FileNotFoundError):
        shield.check_shields(comparator_work / "rings" / "missing" / f"{TOP}.gds", TOP, plan)
    with pytest.raises((ValueError, RuntimeError), match="no cell no_such_cell"):
        shield.check_shields(comparator_gds, "no_such_cell", plan)
