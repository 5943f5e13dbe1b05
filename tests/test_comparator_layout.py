"""The comparator layout, built by code from its device table: signed off when good, failing on
each planted fault.

The good layout is generated and signed off once per module (comparator_layout_check.
signoff_layout) under runs/; every fault is planted on a copy by tests/cases/comparator/
(damage.py for the GDS, netlist_faults.py for the extracted netlist). Nothing here skips: a
missing tool fails.
"""
from __future__ import annotations

import json
import shutil
import sys
from pathlib import Path

import pytest

from yokeshift import drc, guardring, lvs, magic, netlist
from yokeshift.paths import ROOT
from yokeshift.tools import ToolMissing

sys.path.insert(0, str(ROOT / "comparator"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "comparator"))
import comparator_layout_check as clc  # noqa: E402
import netlist_faults as nf  # noqa: E402

TOP = "comparator"
CASE = ROOT / "tests" / "cases" / "comparator"
CELL = netlist.load_cell(TOP)
PORTS = list(CELL.ports)


@pytest.fixture(scope="module")
def work(comparator_work: Path) -> Path:
    """This file's run folder (shared with the other comparator layout tests, tests/conftest.py)."""
    return comparator_work


@pytest.fixture(scope="module")
def signoff(comparator_signoff: dict) -> dict:
    """The good layout, built from the device table and signed off once per session."""
    return comparator_signoff


@pytest.fixture(scope="module")
def good_gds(comparator_gds: Path) -> Path:
    return comparator_gds


@pytest.fixture(scope="module")
def good_lvs(comparator_lvs: tuple[Path, Path]) -> tuple[Path, Path]:
    """(extracted layout netlist, schematic netlist) of the good layout."""
    return comparator_lvs


def damaged(good: Path, work: Path, kind: str) -> Path:
    """A copy of the good GDS (and its metadata) with one planted fault."""
    bad = work / f"bad_{kind}" / f"{TOP}.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(good.with_suffix(".json"), bad.with_suffix(".json"))
    guardring.run_klayout_python(CASE / "damage.py", [str(good), str(bad), kind])
    assert bad.is_file()
    return bad


def damaged_drc(good: Path, work: Path, kind: str) -> Path:
    """A copy of the good GDS with one fault that only one DRC deck sees (damage_drc.py)."""
    bad = work / f"bad_drc_{kind}" / f"{TOP}.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    guardring.run_klayout_python(CASE / "damage_drc.py", [str(good), str(bad), kind])
    assert bad.is_file()
    return bad


def cell_of(device: str) -> str:
    d = CELL.device(device)
    return clc.layout_module().cell_name(d.model, d.w, d.l)


# --- the good layout ---------------------------------------------------------------------------

def test_layout_is_drc_clean_in_both_decks(signoff: dict) -> None:
    d = signoff["drc"]
    assert (d["magic"], d["klayout"]) == (0, 0), d["rules"]
    assert d["passed"]
    # the clean KLayout report proves every rule group ran (an empty one raises)
    assert drc.parse_lyrdb(Path(d["reports"]["klayout"]), TOP).groups == drc.RULE_GROUPS


def test_layout_is_lvs_clean_in_schematic_port_order(signoff: dict) -> None:
    assert signoff["lvs"]["passed"], signoff["lvs"]["problems"]
    assert signoff["lvs"]["ports"] == PORTS


def test_guard_rings(signoff: dict, good_gds: Path) -> None:
    """The gate checks every planned ring (tests/test_comparator_rings.py); the older per-gate
    check with the input pair as a group passes too."""
    gr = signoff["layout_check"]
    fingers = sum(d.m for d in CELL.devices if not d.is_cap)
    assert gr["passed"] and gr["gates"] == fingers and not gr["offending"], gr
    assert set(gr["rings"].values()) == {"ok"} and gr["rings_good"] == gr["rings_planned"], gr
    meta = clc.input_pair_group(json.loads(good_gds.with_suffix(".json").read_text()))
    pair = meta["input_pair"]
    assert len(pair) == sum(CELL.device(n).m for n in ("M1", "M2", "MD1"))
    assert guardring.check_group_at(good_gds, TOP, "input_pair", pair).ok
    # the pair's ring is its own: a group with one gate more (a tail finger of row B1) fails
    tail = json.loads(good_gds.with_suffix(".json").read_text())["rows"]["B1"]["gates"][0]
    wider = guardring.check(good_gds, TOP, {"pair_and_tail": pair + [tail]})
    assert not wider.ok
    assert any("not in one ring" in o["why"] for o in wider.offending), wider.offending


def test_parasitic_netlist(signoff: dict) -> None:
    pex = signoff["extraction"]
    assert Path(pex["netlist"]).is_file() and pex["ports"] == PORTS
    want: dict[str, int] = {}
    for d in CELL.devices:
        want[f"sky130_fd_pr__{d.model}"] = want.get(f"sky130_fd_pr__{d.model}", 0) + d.m
    assert pex["devices"] == want
    assert pex["parasitic_caps"] > 0
    assert all(g["passed"] for g in signoff.values())


def test_clock_coupling_onto_storage_is_matched(signoff: dict) -> None:
    """The extraction gate's measured check: each clock's coupling to store_a and store_b, in the
    extracted netlist, differs by at most 0.1 fF (every clock and both nets are there)."""
    cc = signoff["extraction"]["clock_coupling"]
    assert cc["passed"] and not cc["problems"], cc
    assert set(cc["clocks"]) == {"rst", "rst_b", "eq", "eq_b"} and cc["bound_fF"] == 0.1
    for clock, v in cc["clocks"].items():
        assert v["difference"] == pytest.approx(abs(v["store_a"] - v["store_b"]), abs=1e-4)
        assert v["difference"] <= 0.1, (clock, v)


def test_storage_is_a_mirrored_pair(good_gds: Path) -> None:
    """store_b's track, strap and capacitor are store_a's mirrored about the storage axis."""
    st = json.loads(good_gds.with_suffix(".json").read_text())["storage"]
    x0 = st["axis_x"]
    a, b = st["tracks"]["store_a"], st["tracks"]["store_b"]
    assert a[1:4:2] == b[1:4:2] and a[2] - a[0] == pytest.approx(b[2] - b[0], abs=0.006)
    assert x0 - b[2] == pytest.approx(a[0] - x0, abs=0.006)
    assert x0 - st["cap_straps"]["store_b"][0] == pytest.approx(st["cap_straps"]["store_a"][0] - x0, abs=0.006)
    c1, c2 = st["caps"]["C1"], st["caps"]["C2"]
    assert (c1["top"], c2["top"], c2["bottom"], c2["mirrored"], c1["mirrored"]) == ("store_a", "store_b", "vssa", True, False)
    assert x0 - c2["centre"][0] == pytest.approx(c1["centre"][0] - x0, abs=0.006) and c1["centre"][1] == c2["centre"][1]


def test_bias_row_is_symmetric_and_stage3_sits_in_its_tail(good_gds: Path) -> None:
    """Row B1 holds every unit copy of MB1 (same cell, gate ibias) and is its own mirror image:
    finger i and finger n-1-i are the same device, or the matched pair M7/M8 or MB1/MBN, with
    gates equally far from the row's centre. Row D keeps stage 3's pair side by side between
    the halves of its tail MT3."""
    rows = json.loads(good_gds.with_suffix(".json").read_text())["rows"]
    b1 = rows["B1"]["devices"]
    unit = cell_of("MB1")
    copies = {d.name for d in CELL.devices if not d.is_cap and cell_of(d.name) == unit and d.nets[1] == "ibias"}
    assert {"MB1", "MBN", "MCM", "MT1", "MFB", "M7", "M8"} <= copies
    assert sorted(b1) == sorted(n for n in copies for _ in range(CELL.device(n).m))
    twin = {"M7": "M8", "M8": "M7", "MB1": "MBN", "MBN": "MB1"}
    assert all(twin.get(a, a) == b for a, b in zip(b1, reversed(b1))), b1
    xs = [g[0] for g in rows["B1"]["gates"]]
    assert all(a + b == pytest.approx(xs[0] + xs[-1], abs=0.011) for a, b in zip(xs, reversed(xs))), xs
    d = rows["D"]["devices"]
    m3 = CELL.device("MT3").m
    tail = ["MT3"] * (m3 // 2) + ["M13", "M14"] + ["MT3"] * (m3 - m3 // 2)
    assert any(d[i:i + len(tail)] == tail for i in range(len(d))), d


def test_layout_picture(good_gds: Path, work: Path) -> None:
    png = clc.layout_png(good_gds, work / "picture" / "comparator.png", width_px=1200)
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and 10_000 < len(data) < 300_000, len(data)
    with pytest.raises(FileNotFoundError):
        clc.layout_png(work / "missing" / "none.gds", work / "picture" / "none.png")


# --- planted faults ----------------------------------------------------------------------------

def test_spacing_cut_fails_both_decks(good_gds: Path, work: Path) -> None:
    bad = damaged(good_gds, work, "spacing")
    m = drc.magic_drc(bad, TOP, work / "drc_spacing" / "magic")
    k = drc.klayout_drc(bad, TOP, work / "drc_spacing" / "klayout")
    assert m.count > 0 and any("met1.2" in r for r in m.rules), m
    assert k.count > 0 and "m1.2" in k.rules, k
    assert not drc.verdict([m, k])


@pytest.mark.parametrize("kind, dirty, rule", [("capm_not_rectangular", "magic", "capm.7"),
                                              ("offgrid_met3", "klayout", "m3_OFFGRID")])
def test_one_deck_dirty_fails_drc_gate(kind: str, dirty: str, rule: str, good_gds: Path, work: Path) -> None:
    """A fault only one deck sees (measured): that deck counts it, the other reports 0 with its
    checks proved run, and the gate fails."""
    bad = damaged_drc(good_gds, work, kind)
    clean, results = drc.run_both(bad, TOP, work / f"drc_{kind}")
    counts = {r.tool: r for r in results}
    other = counts["klayout" if dirty == "magic" else "magic"]
    assert other.count == 0 and other.groups, other
    assert counts[dirty].count > 0 and any(rule in r for r in counts[dirty].rules), counts[dirty]
    assert not clean


@pytest.mark.parametrize("param", ["w", "l"])
@pytest.mark.parametrize("side", ["wide", "narrow"])
def test_device_size_past_tolerance_fails_lvs_alone(param: str, side: str, good_lvs: tuple[Path, Path],
                                                    work: Path) -> None:
    """Every nvt finger (M1, M2, MD1 share one generator cell) just past the kit set-up's
    tolerance: a property error, found by LVS alone (only a copy of the extracted netlist is
    edited; the ports, the layout and so DRC and the figures are untouched). The same edit
    inside the tolerance passes: the gate is no stricter than the kit."""
    lay, sch = good_lvs
    m1 = CELL.device("M1")
    tol = nf.kit_tolerance(f"sky130_fd_pr__{m1.model}", param)
    value = getattr(m1, param)
    d = work / f"lvs_{param}_{side}"
    bad = nf.set_cell_param(lay, d / "bad.spice", cell_of("M1"), param, nf.size_off_by(value, tol, side, True))
    r = lvs.lvs(bad, sch, TOP, d / "bad")
    assert not r.match and any("Property errors" in p for p in r.problems), r.problems
    assert not lvs.compare_ports(bad, sch, TOP)  # ports untouched: LVS alone catches it
    ok = nf.set_cell_param(lay, d / "ok.spice", cell_of("M1"), param, nf.size_off_by(value, tol, side, False))
    r_ok = lvs.lvs(ok, sch, TOP, d / "ok")
    assert r_ok.match, r_ok.problems


def test_one_finger_device_past_tolerance_fails_lvs(good_lvs: tuple[Path, Path], work: Path) -> None:
    """A one-finger device (MEN, the equalizer, alone in its generator cell) just past the
    tolerance on its own."""
    lay, sch = good_lvs
    men = CELL.device("MEN")
    assert men.m == 1 and sum(cell_of(d.name) == cell_of("MEN") for d in CELL.devices if not d.is_cap) == 1
    tol = nf.kit_tolerance(f"sky130_fd_pr__{men.model}", "w")
    bad = nf.set_cell_param(lay, work / "lvs_men" / "bad.spice", cell_of("MEN"), "w",
                            nf.size_off_by(men.w, tol, "wide", True))
    assert not lvs.lvs(bad, sch, TOP, work / "lvs_men").match


def test_black_box_in_both_netlists_fails_lvs(good_lvs: tuple[Path, Path], work: Path) -> None:
    """An undefined subcircuit instanced in both netlists (same name, same pins): netgen
    matches it as a black box; the gate refuses it (specification, section signoff)."""
    lay, sch = good_lvs
    d = work / "lvs_black_box"
    line = "Xbb inp inn out comparator_black_box"
    r = lvs.lvs(nf.add_instance(lay, d / "lay.spice", TOP, line),
                nf.add_instance(sch, d / "sch.spice", TOP, line), TOP, d)
    assert lvs.FINAL_MATCH in r.report.read_text()  # netgen alone passes it
    assert not r.match and any("black box in layout: comparator_black_box" in p for p in r.problems), r.problems


def test_key_device_mis_sized_fails_lvs(good_lvs: tuple[Path, Path], work: Path) -> None:
    """Planted fault key_device_mis_sized, second term: LVS. The schematic's sizes patched
    (tests/cases/comparator/key_device_mis_sized.patch, M4 3x wide) against the unchanged
    layout: a property error. The control beside it: the unpatched copy, netlisted and
    compared the same way, matches."""
    sys.path.insert(0, str(ROOT))
    from tests.comparator_faults import patched_params
    lay, _ = good_lvs
    verdicts = {}
    for name, patch in (("control", None), ("fault", "key_device_mis_sized")):
        params = patched_params(patch, work / f"lvs_key_{name}")
        sch = work / f"lvs_key_{name}" / "schematic.spice"
        sch.write_text(netlist.spice_subckt(netlist.load_cell(TOP, params_file=params)))
        verdicts[name] = lvs.lvs(lay, sch, TOP, work / f"lvs_key_{name}")
    assert verdicts["control"].match, verdicts["control"].problems
    r = verdicts["fault"]
    assert not r.match and any("Property errors" in p for p in r.problems), r.problems


def test_one_finger_off_by_one_percent_is_within_tolerance(good_lvs: tuple[Path, Path], work: Path) -> None:
    """netgen merges parallel fingers and sums W: one of M1's m fingers 1 % wide is 1/m % of
    M1. This pins the kit's behaviour; 10 % on one finger (10/m %, past 1 %) fails."""
    lay, sch = good_lvs
    assert 1 < CELL.device("M1").m < 10  # 1/m % within the 1 % tolerance, 10/m % past it
    w = CELL.device("M1").w
    one = nf.set_one_finger_param(lay, work / "lvs_one" / "one.spice", cell_of("M1"), "inp", "w",
                                  f"{round(w * 1.0102, 4):g}")
    assert lvs.lvs(one, sch, TOP, work / "lvs_one").match
    big = nf.set_one_finger_param(lay, work / "lvs_big" / "big.spice", cell_of("M1"), "inp", "w",
                                  f"{round(w * 1.1, 4):g}")
    assert not lvs.lvs(big, sch, TOP, work / "lvs_big").match


def test_swapped_ports_fail_port_compare_alone(good_lvs: tuple[Path, Path], work: Path) -> None:
    lay, sch = good_lvs
    bad = nf.swap_ports(lay, work / "lvs_ports" / "bad.spice", TOP, "inp", "inn")
    report, js = lvs.run_netgen(bad, sch, TOP, work / "lvs_ports")
    assert lvs.judge(report, js, TOP).match  # netgen matches pins by name ...
    assert lvs.compare_ports(bad, sch, TOP)  # ... so only the order compare catches it
    assert not lvs.lvs(bad, sch, TOP, work / "lvs_ports").match


@pytest.mark.parametrize("kind", ["short", "open"])
def test_net_short_or_open_in_layout_fails_lvs(kind: str, good_gds: Path, good_lvs: tuple[Path, Path],
                                               work: Path) -> None:
    bad = damaged(good_gds, work, kind)
    net = magic.extract_lvs(bad, TOP, work / f"extract_{kind}", PORTS)
    r = lvs.lvs(net, good_lvs[1], TOP, work / f"lvs_{kind}")
    assert not r.match, f"{kind} passed LVS"


def test_input_pair_ring_removed_fails_guard_ring_check(good_gds: Path, work: Path) -> None:
    """Planted fault guard_ring_removed: the layout_check gate fails on ring A (the input
    pair's) alone; the per-gate check with the pair as a group fails too."""
    bad = damaged(good_gds, work, "no_pair_ring")
    meta = json.loads(bad.with_suffix(".json").read_text())
    gate = clc.layout_check(bad, meta)
    assert not gate["passed"]
    assert gate["rings"]["A"].startswith("missing"), gate["rings"]
    assert [n for n, v in gate["rings"].items() if v != "ok"] == ["A"], gate["rings"]
    r = guardring.check(bad, TOP, clc.input_pair_group(meta))
    assert not r.ok
    assert any("group input_pair" in o["why"] for o in r.offending), r.offending


def test_missing_layout_fails(work: Path) -> None:
    gone = work / "missing" / "no_such.gds"
    with pytest.raises(FileNotFoundError):
        clc.signoff_layout(work / "missing", gds=gone, meta={"size_um": [0, 0], "input_pair_gates": []})
    with pytest.raises(FileNotFoundError):
        drc.klayout_drc(gone, TOP, work / "missing")
    with pytest.raises(FileNotFoundError):
        guardring.check(gone, TOP)


def test_missing_tool_raises(work: Path, tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    empty = tmp_path / "empty_bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ToolMissing, match="magic"):
        clc.signoff_layout(work / "no_tools")
