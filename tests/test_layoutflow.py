"""The shared layout gates (yokeshift/layoutflow.py) on the toy cell of tests/test_layout_flow.py
(an nvt nfet and an lvt pfet, each in its own guard ring, and a MIM cap): a cell's own layout
check or extraction check that fails fails its gate; a check that returns no verdict raises.

The toy is drawn and signed off once here, in this module's own temporary folder (the gates on
the good toy, and each tool's faults, are tests/test_layout_flow.py's). Nothing here skips.
"""
from __future__ import annotations

import json
from collections import namedtuple
from pathlib import Path

import pytest

from yokeshift import drc, guardring, layoutflow, magic
from yokeshift.paths import ROOT
from yokeshift.tools import ToolMissing

CASE = ROOT / "tests" / "cases" / "toy_cell"
TOP = "toy"
PORTS = ["IN", "OUT", "VDD", "VSS"]  # the schematic's order
SCHEMATIC = CASE / "toy.spice"
Device = namedtuple("Device", "model m")
DEVICES = [Device("nfet_03v3_nvt", 1), Device("pfet_01v8_lvt", 1), Device("cap_mim_m3_1", 1)]
META = {"size_um": [16.0, 8.0], "groups": {"nfet": (-1.5, -3.5, 1.5, 3.5), "pfet": (3.7, -2.2, 6.3, 2.2)}}


@pytest.fixture(scope="module")
def work(tmp_path_factory: pytest.TempPathFactory) -> Path:
    return tmp_path_factory.mktemp("layoutflow")


@pytest.fixture(scope="module")
def toy_gds(work: Path) -> Path:
    """Devices from Magic's generators, placed and wired by the toy's klayout.db script."""
    cells = magic.generate_devices_from_tcl(CASE / "devices.tcl", work / "devices", ["toy_mn", "toy_mp", "toy_cc"])
    assert sorted(cells) == ["toy_cc", "toy_mn", "toy_mp"]
    guardring.run_klayout_python(CASE / "place.py", [str(work / "devices"), str(work / "toy.gds")])
    return work / "toy.gds"


def rings(gds: Path, meta: dict) -> dict:
    """The toy's layout check: each transistor in a ring of its own (guardring.check)."""
    r = guardring.check(gds, TOP, meta["groups"])
    return {"passed": bool(r.ok), "rings": r.rings}


def no_rings(gds: Path, meta: dict) -> dict:
    return {**rings(gds, meta), "passed": False}


def out_to_vss(pex: Path, meta: dict) -> dict:
    """A planted extraction check that cannot pass: OUT must not couple to VSS at all."""
    return {"passed": False, "problems": ["OUT couples to VSS"], "coupled": True}


@pytest.fixture(scope="module")
def gates(toy_gds: Path, work: Path) -> dict:
    """The toy signed off with a layout check that fails and an extraction check that fails."""
    return layoutflow.signoff_layout(TOP, toy_gds, META, PORTS, SCHEMATIC, DEVICES, work / "signoff", no_rings,
                                     out_to_vss)


def test_the_gates_are_the_specifications(gates: dict, work: Path) -> None:
    assert list(gates) == ["drc", "lvs", "extraction", "layout_check"]
    assert json.loads((work / "signoff" / "signoff_layout.json").read_text()) == json.loads(json.dumps(gates))
    # the toy itself is clean: DRC in both decks, LVS with the port order, every device extracted
    assert gates["drc"]["passed"] and gates["drc"]["magic"] == 0 and gates["drc"]["klayout"] == 0
    assert gates["drc"]["cell_size_um"] == META["size_um"]
    assert gates["lvs"]["passed"] and gates["lvs"]["ports"] == PORTS, gates["lvs"]["problems"]
    ex = gates["extraction"]
    assert ex["ports"] == PORTS and sum(ex["devices"].values()) == 3 and ex["parasitic_caps"] > 0


def test_failing_layout_check_fails_its_gate(gates: dict) -> None:
    assert not gates["layout_check"]["passed"]
    assert gates["layout_check"]["rings"] == 2  # the check's own record is kept whole


def test_failing_extraction_check_fails_the_extraction_gate(gates: dict) -> None:
    ex = gates["extraction"]
    assert not ex["passed"] and ex["problems"] == ["OUT couples to VSS"], ex["problems"]
    assert ex["checks"] == out_to_vss(Path(), {})


@pytest.fixture
def no_tool_runs(gates: dict, monkeypatch: pytest.MonkeyPatch) -> None:
    """The tools' steps replaced by the good toy's results: only the cell checks run again."""
    monkeypatch.setattr(drc, "run_both", lambda gds, top, wd: (True, []))
    monkeypatch.setattr(magic, "extract_lvs", lambda *a, **k: Path(gates["lvs"]["layout_netlist"]))
    monkeypatch.setattr(magic, "extract_pex", lambda *a, **k: Path(gates["extraction"]["netlist"]))


def test_passing_checks_pass_and_keep_their_key(toy_gds: Path, work: Path, no_tool_runs: None) -> None:
    ok = layoutflow.signoff_layout(TOP, toy_gds, META, PORTS, SCHEMATIC, DEVICES, work / "ok", rings,
                                   lambda pex, meta: {"passed": True, "problems": []}, pex_checks_key="coupling")
    assert ok["layout_check"] == {"passed": True, "rings": 2}
    assert ok["extraction"]["passed"] and ok["extraction"]["coupling"]["passed"]
    assert "checks" not in ok["extraction"]
    plain = layoutflow.signoff_layout(TOP, toy_gds, META, PORTS, SCHEMATIC, DEVICES, work / "plain", rings)
    assert plain["extraction"]["passed"] and "checks" not in plain["extraction"]


@pytest.mark.parametrize("answer", [None, {"rings": 2}, {"passed": "yes"}, [True]])
def test_layout_check_without_a_verdict_raises(answer, toy_gds: Path, work: Path, no_tool_runs: None) -> None:
    with pytest.raises(layoutflow.LayoutFlowError, match="the layout check returned no verdict"):
        layoutflow.signoff_layout(TOP, toy_gds, META, PORTS, SCHEMATIC, DEVICES, work / "garbled", lambda g, m: answer)


@pytest.mark.parametrize("answer", [None, {"problems": []}, {"passed": True}, {"passed": False, "problems": "x"}])
def test_extraction_check_without_a_verdict_raises(answer, toy_gds: Path, work: Path, no_tool_runs: None) -> None:
    with pytest.raises(layoutflow.LayoutFlowError, match="extraction's cell checks"):
        layoutflow.signoff_layout(TOP, toy_gds, META, PORTS, SCHEMATIC, DEVICES, work / "garbled", rings,
                                  lambda p, m: answer)


def test_wrong_device_table_fails_extraction(toy_gds: Path, work: Path, no_tool_runs: None) -> None:
    two_caps = DEVICES[:2] + [Device("cap_mim_m3_1", 2)]
    v = layoutflow.signoff_layout(TOP, toy_gds, META, PORTS, SCHEMATIC, two_caps, work / "two_caps", rings)
    assert not v["extraction"]["passed"] and any("devices" in p for p in v["extraction"]["problems"])


def test_missing_inputs_raise(toy_gds: Path, work: Path, tmp_path: Path) -> None:
    with pytest.raises(FileNotFoundError, match="layout not found"):
        layoutflow.signoff_layout(TOP, tmp_path / "none.gds", META, PORTS, SCHEMATIC, DEVICES, tmp_path, rings)
    with pytest.raises(FileNotFoundError, match="schematic netlist not found"):
        layoutflow.signoff_layout(TOP, toy_gds, META, PORTS, tmp_path / "none.spice", DEVICES, tmp_path, rings)
    with pytest.raises(FileNotFoundError):
        layoutflow.load_script_module(tmp_path / "none.py", "none")


def test_missing_tool_raises(toy_gds: Path, tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    empty = tmp_path / "empty_bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ToolMissing, match="magic"):
        layoutflow.signoff_layout(TOP, toy_gds, META, PORTS, SCHEMATIC, DEVICES, tmp_path, rings)


def test_layout_script_without_its_metadata_fails(work: Path) -> None:
    """The toy's placement script writes no metadata file: no layout for the gates."""
    gds = work / "script" / "toy.gds"
    with pytest.raises(FileNotFoundError, match="wrote no"):
        layoutflow.run_layout_script(CASE / "place.py", [work / "devices", gds], gds)
    assert gds.is_file()


def test_layout_picture(toy_gds: Path, work: Path) -> None:
    png = layoutflow.layout_png(toy_gds, work / "picture" / "toy.png", top=TOP, width_px=400)
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) > 1000
    with pytest.raises(RuntimeError, match="has no cell nocell"):
        layoutflow.layout_png(toy_gds, work / "picture" / "nocell.png", top="nocell")
    with pytest.raises(FileNotFoundError):
        layoutflow.layout_png(work / "none.gds", work / "picture" / "none.png")


def test_load_script_module_needs_no_klayout() -> None:
    mod = layoutflow.load_script_module(ROOT / "comparator" / "comparator_layout.py", "comparator_layout")
    assert mod.cell_name("nfet_01v8", 1, 0.15)


def test_layout_in_hand_builds_only_when_no_layout_is_given(tmp_path: Path) -> None:
    built = []

    def build(w: Path) -> tuple[Path, dict]:
        built.append(w)
        return w / "x.gds", {"built": True}

    assert layoutflow.layout_in_hand(tmp_path, None, None, build) == (tmp_path / "x.gds", {"built": True})
    gds = tmp_path / "given.gds"
    gds.write_bytes(b"gds")
    (tmp_path / "given.json").write_text(json.dumps({"from": "json"}))
    assert layoutflow.layout_in_hand(tmp_path, gds, None, build) == (gds, {"from": "json"})
    assert layoutflow.layout_in_hand(tmp_path, gds, {"given": 1}, build) == (gds, {"given": 1})
    assert built == [tmp_path]


def test_layout_in_hand_refuses_a_missing_layout_or_metadata(tmp_path: Path) -> None:
    never = lambda w: pytest.fail("must not build")  # noqa: E731
    with pytest.raises(FileNotFoundError, match="layout not found"):
        layoutflow.layout_in_hand(tmp_path, tmp_path / "none.gds", None, never)
    gds = tmp_path / "alone.gds"
    gds.write_bytes(b"gds")
    with pytest.raises(FileNotFoundError, match="metadata"):
        layoutflow.layout_in_hand(tmp_path, gds, None, never)


def test_lvs_schematic_of_a_trial_params_file_is_the_device_table(tmp_path: Path) -> None:
    from yokeshift import netlist
    params = ROOT / "cdac" / "cdac_params.yaml"
    out = layoutflow.lvs_schematic("cdac", tmp_path, params)
    assert out.read_text() == netlist.spice_subckt(netlist.load_cell("cdac", params))
