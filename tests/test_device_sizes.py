"""Finger and MIM unit sizes in the comparator's layout check (issue 13, item 5; yokeshift/
device_sizes.py): every finger's and every MIM unit's W and L equal the device table's size for
one finger, exactly, where netgen's 1 % on a summed width would let one finger of N drift by
nearly N %. The good layout passes (the session's sign-off, tests/conftest.py); copies of it with
one finger narrowed or one capacitor widened (tests/cases/comparator/plant_sizes.py) fail on
that device alone; a plan or rule that is missing or garbled is an error, never a pass. The
cdac's units are checked the same way (tests/test_cdac_layout.py)."""
from __future__ import annotations

import copy
import json
import shutil
import sys
from pathlib import Path

import pytest

from yokeshift import device_sizes, guardring, netlist
from yokeshift.paths import ROOT

sys.path.insert(0, str(ROOT / "comparator"))
import comparator_layout_check as clc  # noqa: E402

TOP = "comparator"
CASE = ROOT / "tests" / "cases" / "comparator"
CELL = netlist.load_cell(TOP)
FINGERS = sum(d.m for d in CELL.devices if not d.is_cap)
CAPS = sum(d.m for d in CELL.devices if d.is_cap)


@pytest.fixture(scope="module")
def meta(comparator_gds: Path) -> dict:
    return json.loads(comparator_gds.with_suffix(".json").read_text())


def planted(good: Path, work: Path, kind: str) -> tuple[Path, dict]:
    """A copy of the good GDS (and its metadata) with one planted size fault (plant_sizes.py)."""
    bad = work / "sizes" / f"bad_{kind}" / f"{TOP}.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(good.with_suffix(".json"), bad.with_suffix(".json"))
    guardring.run_klayout_python(CASE / "plant_sizes.py", [str(good), str(bad), kind])
    return bad, json.loads(bad.with_suffix(".json").read_text())


def test_good_layout_compares_every_finger_and_unit(comparator_signoff: dict) -> None:
    gate = comparator_signoff["layout_check"]
    sizes = gate["sizes"]
    assert gate["passed"] and sizes["passed"] and sizes["offending"] == [], sizes["offending"]
    assert (sizes["fingers"], sizes["units"], sizes["planned"]) == (FINGERS, CAPS, FINGERS + CAPS)
    for d in CELL.devices:  # each device's every finger drawn at the table's size, nothing else
        rec = sizes["devices"][d.name]
        assert rec["count"] == d.m and rec["found"] == [[d.w, d.l]], (d.name, rec)


@pytest.mark.parametrize("kind, device, drawn", [("finger_narrow", "MT1", "W 1.97 L 4.0"),
                                                 ("cap_wide", "C1", "W 7.035 L 7.0")])
def test_one_finger_or_unit_off_fails_on_it_alone(kind: str, device: str, drawn: str, comparator_gds: Path,
                                                  comparator_work: Path, comparator_signoff: dict) -> None:
    """One MT1 finger of 12 1.5 % narrow (0.125 % on the summed width netgen compares); C1 0.5 %
    wide. Each fails the size check on that device alone; the rings and shields still pass. The
    control: the unpatched layout, judged the same way in the session's sign-off, passes."""
    assert comparator_signoff["layout_check"]["sizes"]["passed"]
    bad, bad_meta = planted(comparator_gds, comparator_work, kind)
    gate = clc.layout_check(bad, bad_meta)
    assert not gate["passed"] and not gate["sizes"]["passed"]
    off = gate["sizes"]["offending"]
    assert [(o["device"], o["fault"]) for o in off] == [(device, "size")], off
    assert drawn in off[0]["why"], off
    assert (gate["sizes"]["fingers"], gate["sizes"]["units"]) == (FINGERS, CAPS)
    assert set(gate["rings"].values()) == {"ok"} and set(gate["shields"].values()) == {"ok"}


def test_plan_must_cover_every_gate_and_unit(comparator_gds: Path, meta: dict) -> None:
    """A finger left out of the plan is an unplanned gate; a point on no gate is a missing one;
    two planned fingers on one gate are a fault."""
    plan = clc.size_plan(meta, CELL)
    r = device_sizes.check_sizes(comparator_gds, TOP, plan[1:])
    assert not r.ok and [o["fault"] for o in r.offending] == ["unplanned"], r.offending
    moved = copy.deepcopy(plan)
    moved[0]["at"] = [-100.0, -100.0]  # outside the cell
    r = device_sizes.check_sizes(comparator_gds, TOP, moved)
    assert not r.ok and {o["fault"] for o in r.offending} == {"missing", "unplanned"}, r.offending
    r = device_sizes.check_sizes(comparator_gds, TOP, plan + plan[:1])
    assert not r.ok and [o["fault"] for o in r.offending] == ["shared"], r.offending
    wrong = copy.deepcopy(plan)
    for p in wrong:
        if p["name"] == "MT1":
            p["w"] = 1.995  # one grid step off on the schematic side fails too
    r = device_sizes.check_sizes(comparator_gds, TOP, wrong)
    assert not r.ok and len(r.offending) == CELL.device("MT1").m, r.offending


def test_garbled_or_missing_size_plan_raises(comparator_gds: Path, meta: dict, comparator_work: Path) -> None:
    with pytest.raises(ValueError, match="empty"):
        device_sizes.check_sizes(comparator_gds, TOP, [])
    plan = clc.size_plan(meta, CELL)
    for garble in ({"kind": "resistor"}, {"at": [1.0]}, {"w": 0}, {"l": float("nan")}, {"w": "wide"}, {"name": ""}):
        with pytest.raises(ValueError):
            device_sizes.check_sizes(comparator_gds, TOP, [{**plan[0], **garble}] + plan[1:])
    with pytest.raises(ValueError):
        device_sizes.check_sizes(comparator_gds, TOP, [{k: v for k, v in plan[0].items() if k != "w"}])
    with pytest.raises(ValueError, match="two sizes"):
        device_sizes.check_sizes(comparator_gds, TOP, plan + [{**plan[0], "w": plan[0]["w"] * 2}])
    for garble in (lambda m: m["rows"]["B1"].pop("gates"), lambda m: m["rows"]["B1"]["gates"].pop(),
                   lambda m: m["storage"]["caps"].pop("C1"), lambda m: m["rows"]["B1"]["devices"].__setitem__(0, "MX")):
        bad = copy.deepcopy(meta)
        garble(bad)
        with pytest.raises(ValueError, match="finger plan|places"):
            clc.size_plan(bad, CELL)
    with pytest.raises(FileNotFoundError):
        device_sizes.check_sizes(comparator_work / "sizes" / "missing" / f"{TOP}.gds", TOP, plan)
    with pytest.raises((ValueError, RuntimeError), match="no cell no_such_cell"):
        device_sizes.check_sizes(comparator_gds, "no_such_cell", plan)
    with pytest.raises(RuntimeError, match="timed out"):
        guardring.run_klayout_python("yokeshift.device_sizes", [str(comparator_gds), TOP, json.dumps(plan)],
                                     timeout=0.001)
