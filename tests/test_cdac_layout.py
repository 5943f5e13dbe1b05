"""The capacitor DAC's layout, built by code from its device table: signed off when good (both
DRC decks 0, strict LVS in port order, the layout check, extraction with the top plates'
parasitics), failing on each planted case.

The good layout is built and signed off once per session (tests/conftest.py, cdac_signoff);
layout-check faults are planted on copies by tests/cases/cdac/damage.py or built
with grid slots swapped (cdac_layout_check.build_layout(swap=...)); the LVS fault
dac_bottom_plates_shorted is a patch applied with `git apply` to a copy of the cdac folder.
Nothing here skips: a missing tool fails.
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
# each bit by its bottom plate's net (the bridge's too) and its unit count, from the device table
TABLE_BITS = {d.nets[1]: d.m for d in CELL.devices if d.nets[1] != "vssa"}
BITS = set(TABLE_BITS)
FAULT_PATCH = CASE / "dac_bottom_plates_shorted.patch"
GATE_TERMS = ("neighbours", "centroids", "units", "sizes", "plates_apart", "shield_ties")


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


def failing(gate: dict) -> set[str]:
    """The layout check's terms that fail (plus "shields" when a shield's verdict is not ok)."""
    bad = {k for k in GATE_TERMS if not gate[k]["passed"]}
    return bad | ({"shields"} if set(gate["shields"].values()) != {"ok"} else set())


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
    assert failing(gate) == set() and gate["passed"]
    assert nb["passed"] and nb["missing"] == {} and nb["active"] == sum(TABLE_BITS.values())
    assert units["passed"] and units["found"] == units["wanted"]
    assert gate["plates_apart"] == {"passed": True, "crossings": [], "unnamed": [],
                                    "layers": ["li", "met1", "met2", "met3", "met4", "met5"]}
    assert gate["shields"] and set(gate["shields"].values()) == {"ok"}
    assert gate["shields_good"] == gate["shields_planned"] == len(gate["shields"])
    assert {s["net"] for s in json.loads(Path(cdac_signoff["drc"]["gds"]).with_suffix(".json")
                                           .read_text())["shields"]} == {"top", "topl"}


def test_centroid_bound_per_bit(cdac_signoff: dict) -> None:
    """Each bit has its own bound: pairs at the centre within the read's resolution, a single
    unit within half the plan's pitch diagonal (where a centre slot sits); the good layout is
    drawn at the plan's pitch, which the metadata records too."""
    cen = cdac_signoff["layout_check"]["centroids"]
    meta = json.loads(Path(cdac_signoff["drc"]["gds"]).with_suffix(".json").read_text())
    px, py = cen["plan_pitch_um"]
    assert cen["drawn_pitch_um"] == [px, py] == meta["pitch_um"]
    assert cen["single_bound_um"] == pytest.approx(math.hypot(px, py) / 2 + clc.CENTROID_EXTRA_UM, abs=1e-4)
    assert cen["pair_bound_um"] == clc.PAIR_RESOLUTION_UM == 0.0005
    assert set(cen["bits"]) == BITS
    for net, b in cen["bits"].items():
        assert b["passed"] and b["units"] == b["table_units"] == TABLE_BITS[net], (net, b)
        if b["units"] == 1:  # a single sits exactly half a diagonal out
            assert b["kind"] == "single" and b["bound_um"] == cen["single_bound_um"]
            assert b["distance_um"] == pytest.approx(math.hypot(px, py) / 2, abs=1e-3), (net, b)
        else:
            assert b["kind"] == "pairs" and b["bound_um"] == cen["pair_bound_um"] and b["distance_um"] == 0, (net, b)


def test_unit_sizes_and_shield_ties_are_recorded(cdac_signoff: dict) -> None:
    """Every unit's W and L compared exactly with the device table; every planned shield's ties
    measured against the layout's own TIE_EVERY."""
    gate = cdac_signoff["layout_check"]
    sizes, ties = gate["sizes"], gate["shield_ties"]
    n = sum(d.m for d in CELL.devices)
    assert sizes["passed"] and (sizes["units"], sizes["planned"]) == (n, n) and sizes["offending"] == []
    for d in CELL.devices:
        assert sizes["devices"][d.name]["found"] == [[d.w, d.l]] and sizes["devices"][d.name]["count"] == d.m
    assert ties["passed"] and ties["limit_um"] == clc.layout_module().TIE_EVERY == 4.0
    assert ties["shields"] == gate["shields_planned"] and ties["ties"] > ties["shields"]
    assert 0 < ties["max_gap_um"] <= ties["limit_um"] and 0 < ties["max_end_um"] <= ties["limit_um"] / 2
    assert all(t["ties"] >= t["stretches"] >= 1 for t in ties["per_shield"].values())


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


SWAPS = [  # (slots swapped, the bits whose centroid leaves its bound)
    ("0,7:3,7", {"b1", "b7"}),           # CB1 with a CB7 unit across the array
    ("0,3:0,4", {"b5", "b7"}),           # issue 13: adjacent units of two bits (b5 off by 3.725 um)
    ("0,7:0,6", {"b1", "b7"}),
    ("3,4:3,3", {"b5", "b7"}),
    ("0,3:0,4;3,4:3,5", {"b5", "b7"}),   # b5's pair moved one slot right (both units)
]


@pytest.mark.parametrize("swap, bad_bits", SWAPS)
def test_swapped_units_move_a_bits_centroid(swap: str, bad_bits: set[str], cdac_work: Path,
                                            cdac_signoff: dict) -> None:
    """Units of two bits swapped (built with the swap): the pairs are no longer point-symmetric and
    their centroids leave the centre; the layout is otherwise whole. The control beside it: the
    unswapped layout, judged the same way in the session's sign-off, passes."""
    assert cdac_signoff["layout_check"]["passed"]
    gds, meta = clc.build_layout(cdac_work / f"swapped_{swap.replace(';', '+')}", swap=swap)
    gate = clc.layout_check(gds, meta)
    bits = gate["centroids"]["bits"]
    assert not gate["passed"] and failing(gate) == {"centroids"}, gate["centroids"]
    assert {b for b, v in bits.items() if not v["passed"]} == bad_bits, bits
    assert all(bits[b]["kind"] == "pairs" and bits[b]["distance_um"] > 0.5 for b in bad_bits), bits


def test_swap_that_stretches_the_rows_keeps_the_plans_bound(cdac_work: Path, cdac_signoff: dict) -> None:
    """CB2 swapped with CB6 below it ("2,2:3,2") adds tracks to a channel and stretches the drawn
    rows; the singles' bound stays the plan's (the good layout's), so the stretched singles fail
    beside the broken pairs."""
    good = cdac_signoff["layout_check"]["centroids"]
    gds, meta = clc.build_layout(cdac_work / "swapped_stretch", swap="2,2:3,2")
    gate = clc.layout_check(gds, meta)
    cen = gate["centroids"]
    assert meta["pitch_um"][1] > good["plan_pitch_um"][1] and cen["drawn_pitch_um"] == meta["pitch_um"]
    assert cen["plan_pitch_um"] == good["plan_pitch_um"] and cen["single_bound_um"] == good["single_bound_um"]
    assert not gate["passed"] and failing(gate) == {"centroids"}
    singles = {b for b, n in TABLE_BITS.items() if n == 1}
    assert {b for b, v in cen["bits"].items() if not v["passed"]} == {"b2", "b6"} | singles, cen["bits"]


def test_shield_removed_fails(cdac_gds: Path, cdac_work: Path) -> None:
    gate = damaged(cdac_gds, cdac_work, "no_shield")
    assert not gate["passed"]
    assert gate["shields"]["c3 topl line 1 above"].startswith("missing"), gate["shields"]
    assert gate["neighbours"]["passed"] and gate["centroids"]["passed"] and gate["units"]["passed"]


def test_only_the_bridge_share_goes_unshielded_in_the_plan(cdac_gds: Path) -> None:
    """The plan leaves out exactly the sides of c1's topl and top tracks that face each other (the
    bridge's metal share); dropping any other planned shield from the plan is refused, and so is a
    plan that leaves out the share's sides in a channel not named for it."""
    import json
    meta = json.loads(cdac_gds.with_suffix(".json").read_text())
    from cdac import cdac_layout_check
    plan = cdac_layout_check.shield_plan(meta)
    names = {s["name"] for s in plan}
    c1 = {t["net"]: t["line"] for t in meta["tracks"] if t.get("channel") == 1}
    assert abs(c1["top"] - c1["topl"]) == 2
    lo, hi = sorted(c1, key=c1.get)
    assert f"c1 {lo} line {c1[lo]} above" not in names and f"c1 {hi} line {c1[hi]} below" not in names
    assert f"c1 {lo} line {c1[lo]} below" in names and f"c1 {hi} line {c1[hi]} above" in names
    for drop in ("c3 topl line 1 above", f"c1 {lo} line {c1[lo]} below"):
        cut = dict(meta, shields=[s for s in meta["shields"] if s["name"] != drop])
        with pytest.raises(ValueError, match="leaves out"):
            cdac_layout_check.shield_plan(cut)
    moved = dict(meta, tracks=[dict(t, channel=3 if t.get("channel") == 1 else t.get("channel"),
                                    line=t.get("line", 0) + (100 if t.get("channel") == 1 else 0))
                               for t in meta["tracks"]])
    with pytest.raises(ValueError, match="leaves out"):
        cdac_layout_check.shield_plan(moved)
    with pytest.raises(ValueError, match="track list"):
        cdac_layout_check.shield_plan(dict(meta, tracks=None))


def test_shield_untied_fails(cdac_gds: Path, cdac_work: Path) -> None:
    gate = damaged(cdac_gds, cdac_work, "untied_shield")
    assert not gate["passed"]
    assert {(o["shield"], o["fault"]) for o in gate["shield_offending"]} == {("c1 top line 3 above", "untied")}
    assert "not tied to vssa" in gate["shields"]["c1 top line 3 above"]


@pytest.mark.parametrize("kind", ["bottom_under_top",            # met3
                                  "b7_met5_over_top",            # issue 13
                                  "b7_met1_under_top"])
def test_bottom_plate_shape_over_or_under_a_top_plate_track_fails(kind: str, cdac_gds: Path,
                                                                 cdac_work: Path) -> None:
    """A b7 bar over or under the end of c5's top track, on met3, met5 or met1: plates_apart
    fails, naming b7 against the top-plate routing, and nothing else does."""
    gate = damaged(cdac_gds, cdac_work, kind)
    assert not gate["passed"] and failing(gate) == {"plates_apart"}, failing(gate)
    assert [(c["net"], c["with"]) for c in gate["plates_apart"]["crossings"]] == [("b7", "top-plate routing")]


def test_unlabelled_plates_fail_plates_apart(cdac_gds: Path, cdac_work: Path) -> None:
    """The check's input garbled: with the met3 labels gone the bottom plates have no names, so
    no crossing could be named; plates_apart fails on the unnamed units instead of passing."""
    gate = damaged(cdac_gds, cdac_work, "met3_labels_removed")
    assert not gate["passed"] and not gate["plates_apart"]["passed"]
    assert len(gate["plates_apart"]["unnamed"]) >= sum(m for b, m in TABLE_BITS.items() if b.startswith("b"))


def test_unit_half_a_percent_wide_fails_its_size(cdac_gds: Path, cdac_work: Path) -> None:
    """One CB7 unit's capm 4.02 um wide (netgen's 1 % passes it): the size check names it alone."""
    gate = damaged(cdac_gds, cdac_work, "unit_wide")
    assert not gate["passed"] and failing(gate) == {"sizes"}, failing(gate)
    off = gate["sizes"]["offending"]
    assert [(o["device"], o["fault"]) for o in off] == [("CB7", "size")] and "W 4.02 L 4.0" in off[0]["why"], off


def test_one_shield_tie_removed_fails(cdac_gds: Path, cdac_work: Path) -> None:
    """The middle tie of c1's line 0 removed: its ties are then further apart than TIE_EVERY; that
    shield alone fails, on its ties."""
    gate = damaged(cdac_gds, cdac_work, "one_tie_removed")
    assert not gate["passed"] and failing(gate) == {"shield_ties", "shields"}, failing(gate)
    assert [(o["shield"], o["fault"]) for o in gate["shield_offending"]] == [("c1 topl line 1 below", "ties")]
    t = gate["shield_ties"]["per_shield"]["c1 topl line 1 below"]
    assert t["max_gap_um"] > 2 * clc.layout_module().TIE_EVERY - 1, t


def test_garbled_tie_rule_or_plan_pitch_raises(cdac_gds: Path, cdac_work: Path,
                                              monkeypatch: pytest.MonkeyPatch) -> None:
    """The new checks' inputs garbled or gone: a tie rule that is no positive number, a layout
    whose unit cells are renamed (no plan pitch can be read), a reading without the plan pitch."""
    from yokeshift import shield
    meta = json.loads(cdac_gds.with_suffix(".json").read_text())
    plan = clc.shield_plan(meta)
    for bad in (0, -4.0, float("nan"), float("inf"), "four", True):
        with pytest.raises(ValueError, match="tie spacing"):
            shield.check_shields(cdac_gds, TOP, plan, excuse_branches=True, runs_only=False, tie_every=bad)
    bad = cdac_work / "bad_unit_cells_renamed" / f"{TOP}.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    guardring.run_klayout_python(CASE / "damage.py", [str(cdac_gds), str(bad), "unit_cells_renamed"])
    with pytest.raises(RuntimeError, match="plan's pitch"):
        clc.layout_check(bad, meta)
    real = guardring.run_klayout_python
    for garble in (lambda d: d.pop("plan_pitch_um"), lambda d: d.__setitem__("plan_pitch_um", [0, 12.5]),
                   lambda d: d.pop("unnamed")):
        def fake(target, args, timeout=600, garble=garble):
            out = real(target, args, timeout)
            if "--units" not in args:
                return out
            d = json.loads(out.strip().splitlines()[-1])
            garble(d)
            return json.dumps(d)
        monkeypatch.setattr(guardring, "run_klayout_python", fake)
        with pytest.raises(RuntimeError, match="garbled|plan pitch"):
            clc.layout_check(cdac_gds, meta)
    monkeypatch.undo()
    with pytest.raises(ValueError, match="empty"):
        clc.unit_sizes(cdac_gds, [], CELL)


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
