"""The capacitor DAC's layout, built by code from its device table: signed off when good (both
DRC decks 0, strict LVS in port order, the layout check, extraction with the top plates'
parasitics), failing on each planted case.

The good layout is built and signed off once per session (tests/conftest.py, cdac_signoff);
layout-check faults are planted on copies by tests/cases/cdac/damage.py or built with two grid
slots swapped; the LVS fault dac_bottom_plates_shorted is a patch applied with `git apply` to a
copy of the cdac folder. Nothing here skips: a missing tool fails.
"""
from __future__ import annotations

import json
import math
import shutil
from pathlib import Path

import pytest

from cdac import cdac_layout_check as clc
from tests.comparator_faults import git_apply
from tests.cases.comparator import netlist_faults as nf
from yokeshift import guardring, lvs, magic, netlist
from yokeshift.paths import ROOT

TOP = "cdac"
CASE = ROOT / "tests" / "cases" / "cdac"
CELL = netlist.load_cell(TOP)
PORTS = list(CELL.ports)
BITS = {"b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bterm", "top"}  # "top": the bridge's bottom plate
FAULT_PATCH = CASE / "dac_bottom_plates_shorted.patch"


def judged(gds: Path) -> dict:
    """The layout check on a layout, with the metadata beside it."""
    return clc.layout_check(gds, json.loads(gds.with_suffix(".json").read_text()))


def damaged(good: Path, work: Path, kind: str) -> dict:
    """The layout check of a copy of the good layout with one planted fault (damage.py)."""
    bad = work / f"bad_{kind}" / f"{TOP}.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(good.with_suffix(".json"), bad.with_suffix(".json"))
    guardring.run_klayout_python(CASE / "damage.py", [str(good), str(bad), kind])
    return judged(bad)


# --- the good layout ---------------------------------------------------------------------------

def test_all_four_gates_pass(cdac_signoff: dict) -> None:
    assert set(cdac_signoff) == {"drc", "lvs", "extraction", "layout_check"}
    d = cdac_signoff["drc"]
    assert (d["magic"], d["klayout"]) == (0, 0), d["rules"]
    assert cdac_signoff["lvs"]["passed"], cdac_signoff["lvs"]["problems"]
    assert cdac_signoff["lvs"]["ports"] == PORTS
    assert cdac_signoff["extraction"]["passed"], cdac_signoff["extraction"]["problems"]
    assert cdac_signoff["extraction"]["ports"] == PORTS
    assert cdac_signoff["layout_check"]["passed"], cdac_signoff["layout_check"]
    assert all(g["passed"] for g in cdac_signoff.values())


def test_top_plate_parasitics_are_reported(cdac_signoff: dict) -> None:
    """topl's total parasitic capacitance is the sizing's C_P; top's is handed on too."""
    pc = cdac_signoff["extraction"]["plate_capacitance"]
    assert pc["passed"] and not pc["problems"]
    for net in ("top", "topl"):
        v = pc["nets"][net]
        assert 0 < v["total_fF"] < 500, v
        assert v["total_fF"] == pytest.approx(sum(v["to_fF"].values()), abs=1e-3)
        assert v["to_fF"]["vssa"] > 0  # the shields and the substrate tie put the rest on vssa


def test_layout_check_verdicts(cdac_signoff: dict) -> None:
    gate = cdac_signoff["layout_check"]
    nb, cen, units = gate["neighbours"], gate["centroids"], gate["units"]
    assert nb["passed"] and nb["missing"] == {} and nb["active"] == 32
    px, py = nb["pitch_um"]
    assert cen["limit_um"] == pytest.approx(math.hypot(px, py) / 2 + 0.01, abs=1e-4)
    assert set(cen["bits"]) == BITS and all(b["passed"] for b in cen["bits"].values())
    pairs = {b: v for b, v in cen["bits"].items() if v["units"] > 1}  # point-symmetric pairs
    assert pairs and all(v["distance_um"] == pytest.approx(0, abs=1e-3) for v in pairs.values()), pairs
    assert units["passed"] and units["found"] == units["wanted"]
    assert gate["plates_apart"] == {"passed": True, "crossings": []}
    assert gate["shields"] and set(gate["shields"].values()) == {"ok"}
    assert gate["shields_good"] == gate["shields_planned"] == len(gate["shields"])
    assert {s["net"] for s in json.loads(Path(cdac_signoff["drc"]["gds"]).with_suffix(".json")
                                           .read_text())["shields"]} == {"top", "topl"}


def test_shield_check_options_matter_here(cdac_gds: Path) -> None:
    """Why the cdac's check opens the shields for the run's own straps and lets the top plates'
    met4 lie outside the runs: without either option the good layout fails exactly there; a plan
    entry with an unknown layer is refused."""
    from yokeshift import shield
    plan = clc.shield_plan(json.loads(cdac_gds.with_suffix(".json").read_text()))
    strict = shield.check_shields(cdac_gds, TOP, plan, excuse_branches=False, runs_only=False)
    assert not strict.ok and {o["fault"] for o in strict.offending} == {"missing"}
    assert strict.shields["c3 topl line 1 below"].startswith("missing")  # the straps from row 2 open it
    runs_only = shield.check_shields(cdac_gds, TOP, plan, excuse_branches=True, runs_only=True)
    assert {o["fault"] for o in runs_only.offending} == {"unplanned"}
    with pytest.raises(ValueError):
        shield.check_shields(cdac_gds, TOP, [{**plan[0], "layer": "met9"}] + plan[1:])


def test_plan_is_common_centroid_without_klayout() -> None:
    """The grid itself: every unit once, singles in the centre, pairs point-symmetric; a grid
    that breaks either rule is refused before anything is drawn."""
    lay = clc.layout_module()
    lay.check_plan(CELL)
    broken = [list(r) for r in lay.GRID]
    broken[0][0], broken[0][1] = broken[0][1], broken[0][0]
    with pytest.raises(ValueError, match="point-symmetric"):
        lay.check_plan(CELL, broken)
    moved = [list(r) for r in lay.GRID]
    moved[1][3], moved[0][3] = moved[0][3], moved[1][3]
    with pytest.raises(ValueError, match="centre"):
        lay.check_plan(CELL, moved)


def test_layout_picture(cdac_gds: Path, cdac_work: Path) -> None:
    from yokeshift import layoutflow
    png = layoutflow.layout_png(cdac_gds, cdac_work / "picture" / "cdac.png")
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and 10_000 < len(data) < 300_000, len(data)


# --- planted layout-check cases: each fails, naming its verdict ---------------------------------

def test_unit_removed_leaves_a_neighbour_missing(cdac_gds: Path, cdac_work: Path) -> None:
    gate = damaged(cdac_gds, cdac_work, "no_unit")
    assert not gate["passed"] and not gate["neighbours"]["passed"]
    assert list(gate["neighbours"]["missing"].values()) == [["below"]], gate["neighbours"]["missing"]


def test_swapped_units_move_a_bits_centroid(cdac_work: Path) -> None:
    """CB1's unit at (0, 7) swapped with a CB7 unit at (3, 7): b1's pair is no longer
    point-symmetric and its centroid leaves the centre; the layout is otherwise whole."""
    gds, meta = clc.build_layout(cdac_work / "swapped", swap="0,7:3,7")
    gate = clc.layout_check(gds, meta)
    bad = {b for b, v in gate["centroids"]["bits"].items() if not v["passed"]}
    assert not gate["passed"] and bad == {"b1"}, gate["centroids"]
    assert gate["centroids"]["bits"]["b1"]["distance_um"] > gate["centroids"]["limit_um"]
    assert gate["neighbours"]["passed"] and gate["units"]["passed"]
    assert set(gate["shields"].values()) == {"ok"}


def test_shield_removed_fails(cdac_gds: Path, cdac_work: Path) -> None:
    gate = damaged(cdac_gds, cdac_work, "no_shield")
    assert not gate["passed"]
    assert gate["shields"]["c3 topl line 1 above"].startswith("missing"), gate["shields"]
    assert gate["neighbours"]["passed"] and gate["centroids"]["passed"] and gate["units"]["passed"]


def test_shield_untied_fails(cdac_gds: Path, cdac_work: Path) -> None:
    gate = damaged(cdac_gds, cdac_work, "untied_shield")
    assert not gate["passed"]
    assert {(o["shield"], o["fault"]) for o in gate["shield_offending"]} == {("c1 top line 3 above", "untied")}
    assert "not tied to vssa" in gate["shields"]["c1 top line 3 above"]


def test_bottom_plate_shape_under_a_top_plate_track_fails(cdac_gds: Path, cdac_work: Path) -> None:
    gate = damaged(cdac_gds, cdac_work, "bottom_under_top")
    assert not gate["passed"] and not gate["plates_apart"]["passed"]
    assert [(c["net"], c["with"]) for c in gate["plates_apart"]["crossings"]] == [("b7", "top-plate routing")]
    assert gate["neighbours"]["passed"] and gate["centroids"]["passed"] and set(gate["shields"].values()) == {"ok"}


def test_missing_or_garbled_layout_raises(cdac_gds: Path, cdac_work: Path) -> None:
    meta = json.loads(cdac_gds.with_suffix(".json").read_text())
    gone = cdac_work / "missing" / f"{TOP}.gds"
    with pytest.raises(FileNotFoundError):
        clc.layout_check(gone, meta)
    garbled = cdac_work / "garbled" / f"{TOP}.gds"
    garbled.parent.mkdir(parents=True, exist_ok=True)
    garbled.write_bytes(b"not a GDS file at all\n" * 10)
    with pytest.raises(RuntimeError):
        clc.layout_check(garbled, meta)
    empty = cdac_work / "empty" / f"{TOP}.gds"
    empty.parent.mkdir(parents=True, exist_ok=True)
    empty.write_bytes(b"")
    with pytest.raises(ValueError, match="empty"):
        clc.layout_check(empty, meta)
    with pytest.raises(ValueError, match="shield plan"):
        clc.layout_check(cdac_gds, {k: v for k, v in meta.items() if k != "shields"})


def test_missing_top_plate_net_fails_the_extraction_check(cdac_signoff: dict, cdac_work: Path) -> None:
    """A PEX netlist with topl renamed away: the plate-capacitance check names the missing net."""
    pex = Path(cdac_signoff["extraction"]["netlist"])
    text = pex.read_text().replace(" topl ", " topx ").replace(" topl\n", " topx\n")
    bad = cdac_work / "pex_no_topl" / f"{TOP}_pex.spice"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(text)
    r = clc.plate_capacitance(bad)
    assert not r["passed"] and any("topl" in p for p in r["problems"]), r


# --- LVS faults ----------------------------------------------------------------------------------

def test_fault_patch_says_it_is_a_deliberate_bug() -> None:
    assert FAULT_PATCH.read_text().startswith("# DELIBERATE TEST BUG")


def test_dac_bottom_plates_shorted_fails_lvs(cdac_signoff: dict, cdac_work: Path) -> None:
    """Planted fault dac_bottom_plates_shorted (specification, section planted_faults: must fail
    lvs): the patch, applied to a copy of the cdac folder, straps the b1 and b0 risers; that
    copy's layout fails LVS against the schematic. The control beside it: the unpatched layout,
    judged the same way in the session's sign-off, matches."""
    control = cdac_signoff["lvs"]
    assert control["passed"], control["problems"]
    tree = cdac_work / "fault_tree"
    if tree.exists():
        shutil.rmtree(tree)
    shutil.copytree(ROOT / "cdac", tree / "cdac", ignore=shutil.ignore_patterns("__pycache__"))
    before = (tree / "cdac" / "cdac_layout.py").read_text()
    git_apply(FAULT_PATCH, tree)
    assert (tree / "cdac" / "cdac_layout.py").read_text() != before
    gds, _ = clc.build_layout(cdac_work / "fault_layout", script=tree / "cdac" / "cdac_layout.py")
    lay = magic.extract_lvs(gds, TOP, cdac_work / "fault_layout" / "extract", port_order=PORTS)
    r = lvs.lvs(lay, Path(control["schematic_netlist"]), TOP, cdac_work / "fault_layout" / "lvs")
    assert not r.match, "bottom plates of b1 and b0 shorted, yet LVS matched"
    log = (cdac_work / "fault_layout" / "extract" / "extract_lvs.log").read_text()
    assert 'Ports "b0" and "b1" are electrically shorted' in log  # shorted for the reason planted


def test_unit_size_past_tolerance_fails_lvs_alone(cdac_signoff: dict, cdac_work: Path) -> None:
    """Every 4 x 4 unit just past the kit set-up's W tolerance in a copy of the extracted
    netlist: LVS fails on properties (ports untouched); inside the tolerance it matches."""
    lay, sch = Path(cdac_signoff["lvs"]["layout_netlist"]), Path(cdac_signoff["lvs"]["schematic_netlist"])
    unit = CELL.device("CB7")
    name = clc.layout_module().cell_name(unit.model, unit.w, unit.l)
    tol = nf.kit_tolerance(f"sky130_fd_pr__{unit.model}", "w")
    d = cdac_work / "lvs_w"
    bad = nf.set_cell_param(lay, d / "bad.spice", name, "w", nf.size_off_by(unit.w, tol, "wide", True))
    r = lvs.lvs(bad, sch, TOP, d / "bad")
    assert not r.match and any("Property errors" in p for p in r.problems), r.problems
    ok = nf.set_cell_param(lay, d / "ok.spice", name, "w", nf.size_off_by(unit.w, tol, "wide", False))
    assert lvs.lvs(ok, sch, TOP, d / "ok").match


def test_swapped_ports_fail_lvs(cdac_signoff: dict, cdac_work: Path) -> None:
    lay, sch = Path(cdac_signoff["lvs"]["layout_netlist"]), Path(cdac_signoff["lvs"]["schematic_netlist"])
    bad = nf.swap_ports(lay, cdac_work / "lvs_ports" / "bad.spice", TOP, "b1", "b0")
    assert lvs.compare_ports(bad, sch, TOP)
    assert not lvs.lvs(bad, sch, TOP, cdac_work / "lvs_ports").match
