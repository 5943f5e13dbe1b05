"""The comparator's xschem views: up to date with the YAML files, netlisted by xschem into the
same circuit as yokeshift.netlist.spice_subckt (device by device, and by netgen), ports in
the topology's order. Nothing here skips: a missing tool fails.
"""
from __future__ import annotations

import re
import shlex
import shutil
from pathlib import Path

import pytest

from comparator import comparator_schematic
from yokeshift import lvs, xschem
from yokeshift.magic import subckt_ports
from yokeshift.netlist import load_cell, spice_subckt
from yokeshift.paths import ROOT, run_dir
from yokeshift.tools import ToolMissing

SCH = ROOT / "comparator" / "comparator.sch"
CELL = load_cell("comparator")


@pytest.fixture(scope="module")
def work() -> Path:
    """This file's run folder under runs/, emptied once; xschem's HOME lives in it too."""
    d = run_dir("test_comparator_schematic")
    shutil.rmtree(d)
    d.mkdir(parents=True)
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("HOME", str(d / "home"))  # xschem writes HOME/.xschem: keep it in runs/
        yield d


@pytest.fixture(scope="module")
def lvs_netlist(work: Path) -> Path:
    return xschem.netlist(SCH, work / "lvs", lvs=True)


@pytest.fixture(scope="module")
def sim_netlist(work: Path) -> Path:
    return xschem.netlist(SCH, work / "sim", lvs=False)


def devices(netlist_text: str) -> dict[str, tuple[str, tuple[str, ...], dict[str, str]]]:
    """X lines of a SPICE text: name -> (model, nets, params)."""
    out = {}
    for line in re.sub(r"\n\+", " ", netlist_text).splitlines():
        if not line.startswith("X"):
            continue
        words = shlex.split(line)  # keeps quoted expressions (ad='...') in one word
        i = next(k for k, w in enumerate(words) if w.startswith("sky130_fd_pr__"))
        params = dict(w.split("=", 1) for w in words[i + 1:])
        out[words[0]] = (words[i], tuple(words[1:i]), params)
    return out


def test_views_up_to_date(tmp_path: Path) -> None:
    sch, sym = comparator_schematic.write(tmp_path)
    for new in (sch, sym):
        old = ROOT / "comparator" / new.name
        assert old.is_file(), f"{old} missing: run python comparator/comparator_schematic.py"
        assert old.read_text() == new.read_text(), \
            f"{old.name} is stale: run python comparator/comparator_schematic.py"


def test_symbol_pins_in_port_order() -> None:
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=", (ROOT / "comparator" / "comparator.sym").read_text(), re.M)
    assert pins == list(CELL.ports)


@pytest.mark.parametrize("kind", ["lvs", "sim"])
def test_netlist_matches_device_table(kind: str, lvs_netlist: Path, sim_netlist: Path) -> None:
    path = lvs_netlist if kind == "lvs" else sim_netlist
    assert subckt_ports(path, "comparator") == list(CELL.ports)
    got = devices(path.read_text())
    want = devices(spice_subckt(CELL))
    assert sorted(got) == sorted(want)
    for name, (model, nets, p) in got.items():
        wmodel, wnets, wp = want[name]
        assert (model, nets) == (wmodel, wnets), name
        assert float(p["W"]) == float(wp["W"]) and float(p["L"]) == float(wp["L"]), name
        assert p["m"] == wp["m"], name
        if "nf" in wp:
            assert p["nf"] == "1", name
        if kind == "sim":  # the bench netlist keeps the mismatch multiplier
            assert p["mult" if "mult" in wp else "MF"] == wp["m"], name
        else:  # the LVS format of the kit's symbols drops it
            assert "mult" not in p and "MF" not in p, name


def test_netgen_matches_spice_subckt(lvs_netlist: Path, work: Path) -> None:
    ref = work / "spice_subckt.spice"
    ref.write_text(spice_subckt(CELL))
    report, js = lvs.run_netgen(lvs_netlist, ref, "comparator", work / "netgen")
    result = lvs.judge(report, js, "comparator")
    assert result.match, result.problems
    assert lvs.compare_ports(lvs_netlist, ref, "comparator") == []


def test_port_order_without_symbol(work: Path) -> None:
    """The .sch alone (no .sym next to it) keeps the order through its pins' sim_pinnumber."""
    alone = work / "alone"
    alone.mkdir()
    shutil.copy(SCH, alone)
    out = xschem.netlist(alone / SCH.name, work / "alone_out")
    assert subckt_ports(out, "comparator") == list(CELL.ports)


def test_missing_schematic_raises(work: Path) -> None:
    with pytest.raises(FileNotFoundError):
        xschem.netlist(work / "nothing.sch", work / "missing")


def test_xschem_not_on_path(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolMissing):
        xschem.netlist(SCH, tmp_path / "out")
