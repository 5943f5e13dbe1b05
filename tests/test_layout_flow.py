"""Layout sign-off flow on a toy cell built by code: clean when good, failing on each planted fault.

The toy (tests/cases/toy_cell) is an nfet_03v3_nvt and a pfet_01v8_lvt, each in its own guard
ring, and a MIM cap, wired as an inverter loaded by the cap. It is generated into runs/ once per
session; each fault is made on a copy. Nothing here skips: a missing tool fails.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

from yokeshift import drc, guardring, lvs, magic
from yokeshift.paths import ROOT, run_dir
from yokeshift.tools import ToolMissing

CASE = ROOT / "tests" / "cases" / "toy_cell"
TOP = "toy"
PORTS = ["IN", "OUT", "VDD", "VSS"]  # the schematic's order
SCHEMATIC = CASE / "toy.spice"
GROUPS = {"nfet": (-1.5, -3.5, 1.5, 3.5), "pfet": (3.7, -2.2, 6.3, 2.2)}  # each its own ring


def kpy(script: Path, *args: object) -> None:
    """Run a klayout.db script of the toy case ($PYTHON_EXE, else KLayout's own Python)."""
    guardring.run_klayout_python(script, [str(a) for a in args])


@pytest.fixture(scope="session")
def work() -> Path:
    """This file's run folder under runs/, emptied once per session."""
    d = run_dir("test_layout_flow")
    shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


@pytest.fixture(scope="session")
def toy_gds(work: Path) -> Path:
    """Devices from Magic's generators, placed and wired by klayout.db, written to runs/."""
    magic.generate_devices_from_tcl(CASE / "devices.tcl", work / "devices", ["toy_mn", "toy_mp", "toy_cc"])
    gds = work / "toy.gds"
    kpy(CASE / "place.py", work / "devices", gds)
    assert gds.is_file()
    return gds


@pytest.fixture(scope="session")
def toy_lvs_netlist(toy_gds: Path, work: Path) -> Path:
    """The good toy extracted for LVS, ports numbered in the schematic's order."""
    return magic.extract_lvs(toy_gds, TOP, work / "extract", PORTS)


def damaged(good: Path, work: Path, kind: str) -> Path:
    """A copy of the good GDS with one planted fault (see toy_cell/damage.py)."""
    bad = work / f"toy_{kind}.gds"
    kpy(CASE / "damage.py", good, bad, kind)
    return bad


@pytest.fixture(scope="session")
def toy_drc(toy_gds: Path, work: Path) -> tuple[bool, list[drc.DrcResult]]:
    """Both DRC decks on the good toy: (clean, [magic, klayout])."""
    return drc.run_both(toy_gds, TOP, work / "drc_good")


def without_categories(src: Path, dst: Path, names: set[str] | None) -> Path:
    """A copy of a KLayout report with the rule categories `names` (None: all) taken out."""
    tree = ET.parse(src)
    cats = tree.getroot().find("categories")
    for c in list(cats):
        if names is None or c.findtext("name").strip("'") in names:
            cats.remove(c)
    tree.write(dst)
    return dst


def edited_netlist(src: Path, dst: Path, pattern: str, repl: str) -> Path:
    """Copy a netlist with exactly one regex substitution (the test fails if none happens)."""
    text, n = re.subn(pattern, repl, src.read_text(), count=1, flags=re.M)
    assert n == 1, f"pattern {pattern!r} not found in {src}"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text)
    return dst


# --- the good cell -----------------------------------------------------------------------------

def test_toy_is_drc_clean_in_both_decks(toy_drc: tuple[bool, list[drc.DrcResult]]) -> None:
    clean, results = toy_drc
    assert clean, [(r.tool, r.count, r.rules) for r in results]
    assert [r.count for r in results] == [0, 0]
    # each report proves its checks ran: Magic's full style, every KLayout rule group
    assert [r.groups for r in results] == [(drc.MAGIC_STYLE,), drc.RULE_GROUPS]


def test_toy_is_lvs_clean(toy_lvs_netlist: Path, work: Path) -> None:
    assert magic.subckt_ports(toy_lvs_netlist, TOP) == PORTS
    r = lvs.lvs(toy_lvs_netlist, SCHEMATIC, TOP, work / "lvs_good")
    assert r.match, r.problems


def test_toy_guard_rings(toy_gds: Path) -> None:
    r = guardring.check(toy_gds, TOP, GROUPS)
    assert r.ok and r.rings == 2 and r.gates == 2, r
    assert guardring.check_group_at(toy_gds, TOP, "nfet", [(0.0, 0.0)]).ok
    # both transistors do not share one ring: asking for that must fail
    assert not guardring.check_group_at(toy_gds, TOP, "both", [(0.0, 0.0), (5.0, 0.0)]).ok


def test_toy_parasitic_netlist_simulates(toy_gds: Path, work: Path) -> None:
    net = magic.extract_pex(toy_gds, TOP, work / "pex", PORTS)
    text = net.read_text()
    for dev in ("sky130_fd_pr__nfet_03v3_nvt", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__cap_mim_m3_1"):
        assert re.search(rf"^X\S+ .* {dev} ", text, flags=re.M), dev
    assert re.search(r"^C\d+ OUT VSS \S+f$", text, flags=re.M)
    v = magic.pex_smoke(net, TOP, work / "pex_sim", {"IN": 1.8, "VDD": 1.8, "VSS": 0.0})
    assert v["OUT"] < 0.05  # the nfet pulls OUT down


# --- planted faults ----------------------------------------------------------------------------

def test_spacing_cut_fails_both_decks(toy_gds: Path, work: Path) -> None:
    bad = damaged(toy_gds, work, "spacing")
    m = drc.magic_drc(bad, TOP, work / "drc_spacing" / "magic")
    k = drc.klayout_drc(bad, TOP, work / "drc_spacing" / "klayout")
    assert m.count > 0 and any("met1.2" in r for r in m.rules), m
    assert k.count > 0 and "m1.2" in k.rules, k
    assert not drc.verdict([m, k])


def test_missing_or_garbled_drc_report_fails(tmp_path: Path) -> None:
    with pytest.raises(FileNotFoundError):
        drc.parse_lyrdb(tmp_path / "none.lyrdb")
    (tmp_path / "bad.lyrdb").write_text("<report-database><items><item>")
    with pytest.raises(ValueError):
        drc.parse_lyrdb(tmp_path / "bad.lyrdb")
    (tmp_path / "other.xml").write_text("<html><body/></html>")
    with pytest.raises(ValueError):
        drc.parse_lyrdb(tmp_path / "other.xml")
    with pytest.raises(FileNotFoundError):
        magic.parse_drc_report(tmp_path / "none.txt")
    (tmp_path / "nocount.txt").write_text("rule 3\tMetal1 spacing < 0.14um (met1.2)\n")
    with pytest.raises(ValueError):
        magic.parse_drc_report(tmp_path / "nocount.txt")
    (tmp_path / "garbled.txt").write_text("count 0\n\x00\x01 junk\n")
    with pytest.raises(ValueError):
        magic.parse_drc_report(tmp_path / "garbled.txt")
    with pytest.raises(ValueError):  # one deck alone is no verdict
        drc.verdict([drc.DrcResult("magic", 0, {}, tmp_path)])


def test_klayout_report_without_categories_fails(toy_drc: tuple[bool, list[drc.DrcResult]],
                                                 tmp_path: Path) -> None:
    """A report with the rule groups off lists no categories and 0 items: no verdict."""
    good = toy_drc[1][1].report
    assert drc.parse_lyrdb(good, TOP).clean
    with pytest.raises(ValueError, match="no rule categories"):
        drc.parse_lyrdb(without_categories(good, tmp_path / "none.lyrdb", None), TOP)


@pytest.mark.parametrize("group", drc.RULE_GROUPS)
def test_klayout_report_missing_one_group_fails(group: str, toy_drc: tuple[bool, list[drc.DrcResult]],
                                                tmp_path: Path) -> None:
    good = toy_drc[1][1].report
    names = drc.deck_groups()[group]
    bad = without_categories(good, tmp_path / f"no_{group}.lyrdb", set(names))
    with pytest.raises(ValueError, match=f"rule group {group} did not run"):
        drc.parse_lyrdb(bad, TOP)
    # one category of the group missing, the rest there: still no proof the group ran whole
    one = without_categories(good, tmp_path / f"one_{group}.lyrdb", {sorted(names)[0]})
    with pytest.raises(ValueError, match=f"rule group {group} did not run"):
        drc.parse_lyrdb(one, TOP)


def test_klayout_run_with_feol_off_fails(toy_gds: Path, work: Path) -> None:
    """A real KLayout run on the toy with the FEOL group off (the gate's command, copied with
    feol=0) writes a report that the gate refuses."""
    d = work / "drc_feol_off"
    d.mkdir(parents=True, exist_ok=True)
    report = d / "klayout_drc.lyrdb"
    cmd = [a.replace("feol=1", "feol=0") for a in drc.klayout_command(toy_gds.resolve(), TOP, report)]
    assert "feol=0" in cmd
    proc = subprocess.run(cmd, cwd=d, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=600)
    assert proc.returncode == 0 and report.is_file(), proc.stderr
    with pytest.raises(ValueError, match="rule group feol did not run"):
        drc.parse_lyrdb(report, TOP)


def test_klayout_time_out_is_a_gate_error(toy_gds: Path, work: Path) -> None:
    with pytest.raises(drc.DrcError, match="timed out after 0.1 s"):
        drc.klayout_drc(toy_gds, TOP, work / "drc_time_out", timeout=0.1)


def test_magic_drc_style_must_show_in_log(toy_drc: tuple[bool, list[drc.DrcResult]], tmp_path: Path) -> None:
    log = toy_drc[1][0].report.parent / "drc.log"
    assert drc.magic_style(log) == drc.MAGIC_STYLE
    with pytest.raises(FileNotFoundError):
        drc.magic_style(tmp_path / "none.log")
    no_style = tmp_path / "no_style.log"
    no_style.write_text(re.sub(r"^DRC style is now.*$", "", log.read_text(), flags=re.M))
    with pytest.raises(ValueError, match="no DRC style"):
        drc.magic_style(no_style)
    fast = tmp_path / "fast.log"
    fast.write_text(log.read_text().replace('"drc(full)"', '"drc(fast)"'))
    assert drc.magic_style(fast) == "drc(fast)"


def test_magic_drc_of_another_style_fails(toy_gds: Path, work: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    """A real Magic run whose log is then rewritten to say drc(fast): the gate refuses it."""
    real = magic.run_drc

    def run_then_fake_style(gds: Path, top: str, workdir: Path) -> magic.MagicDrc:
        r = real(gds, top, workdir)
        log = Path(workdir).resolve() / "drc.log"
        log.write_text(log.read_text().replace('"drc(full)"', '"drc(fast)"'))
        return r

    monkeypatch.setattr(magic, "run_drc", run_then_fake_style)
    with pytest.raises(ValueError, match="drc.fast."):
        drc.magic_drc(toy_gds, TOP, work / "drc_fast_style")


def test_drc_verdict_needs_proof_from_both_decks(toy_drc: tuple[bool, list[drc.DrcResult]]) -> None:
    m, k = toy_drc[1]
    assert drc.verdict([m, k])
    for r in (m, k):  # a result that does not show its checks ran is no verdict
        unproved = drc.DrcResult(r.tool, 0, {}, r.report)
        with pytest.raises(ValueError, match="ran: no verdict"):
            drc.verdict([unproved, k if r is m else m])
    k_two = drc.DrcResult("klayout", 0, {}, k.report, drc.RULE_GROUPS[:2])
    with pytest.raises(ValueError, match="offgrid"):
        drc.verdict([m, k_two])
    with pytest.raises(ValueError):  # the same deck twice is not both decks
        drc.verdict([k, k])


def test_device_size_past_tolerance_fails_lvs_alone(toy_lvs_netlist: Path, work: Path) -> None:
    nvt = r"(sky130_fd_pr__nfet_03v3_nvt .*)w=4 "
    bad = edited_netlist(toy_lvs_netlist, work / "lvs_w" / "bad.spice", nvt, r"\1w=4.0405 ")
    r = lvs.lvs(bad, SCHEMATIC, TOP, work / "lvs_w")
    assert not r.match and any("Property errors" in p for p in r.problems), r.problems
    # inside netgen's 1 % tolerance the same edit passes: the gate is not stricter than the kit
    ok = edited_netlist(toy_lvs_netlist, work / "lvs_w_ok" / "ok.spice", nvt, r"\1w=4.04 ")
    assert lvs.lvs(ok, SCHEMATIC, TOP, work / "lvs_w_ok").match


def test_swapped_ports_fail_port_compare_alone(toy_lvs_netlist: Path, work: Path) -> None:
    bad = edited_netlist(toy_lvs_netlist, work / "lvs_ports" / "bad.spice",
                         r"^\.subckt toy IN OUT VDD VSS$", ".subckt toy IN OUT VSS VDD")
    report, js = lvs.run_netgen(bad, SCHEMATIC, TOP, work / "lvs_ports")
    assert lvs.judge(report, js, TOP).match  # netgen matches pins by name ...
    assert lvs.compare_ports(bad, SCHEMATIC, TOP)  # ... so only the order compare catches it
    assert not lvs.lvs(bad, SCHEMATIC, TOP, work / "lvs_ports").match


@pytest.mark.parametrize("kind", ["short", "open"])
def test_net_short_or_open_in_layout_fails_lvs(kind: str, toy_gds: Path, work: Path) -> None:
    bad = damaged(toy_gds, work, kind)
    net = magic.extract_lvs(bad, TOP, work / f"extract_{kind}", PORTS)
    r = lvs.lvs(net, SCHEMATIC, TOP, work / f"lvs_{kind}")
    assert not r.match, f"{kind} passed LVS"


def test_missing_or_garbled_netgen_report_fails(toy_lvs_netlist: Path, work: Path, tmp_path: Path) -> None:
    report, js = lvs.run_netgen(toy_lvs_netlist, SCHEMATIC, TOP, work / "lvs_report")
    with pytest.raises(lvs.LvsReportError):
        lvs.judge(tmp_path / "none.out", js, TOP)
    with pytest.raises(lvs.LvsReportError):
        lvs.judge(report, tmp_path / "none.json", TOP)
    cut = tmp_path / "cut.out"  # a report cut short before its final result
    cut.write_text(report.read_text().split("Final result")[0])
    with pytest.raises(lvs.LvsReportError):
        lvs.judge(cut, js, TOP)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(js.read_text()[: len(js.read_text()) // 2])
    with pytest.raises(lvs.LvsReportError):
        lvs.judge(report, garbled, TOP)


def test_netgen_time_out_is_a_gate_error(toy_lvs_netlist: Path, work: Path) -> None:
    with pytest.raises(lvs.LvsReportError, match="timed out after 0.01 s"):
        lvs.run_netgen(toy_lvs_netlist, SCHEMATIC, TOP, work / "lvs_time_out", timeout=0.01)


@pytest.mark.parametrize("box", ["mystery_block", "sky130_fd_pr__mystery"])
def test_black_box_in_both_netlists_fails_lvs(box: str, toy_lvs_netlist: Path, work: Path) -> None:
    """An undefined subcircuit, instanced in both netlists with the same pins: netgen matches
    it as a black box ("Circuits match uniquely."); the gate refuses it, even with a kit-like name."""
    d = work / f"lvs_black_box_{box}"
    lay = edited_netlist(toy_lvs_netlist, d / "lay.spice", r"^(\.subckt toy .*)$", rf"\1\nXbb IN OUT {box}")
    sch = edited_netlist(SCHEMATIC, d / "sch.spice", r"^(\.subckt toy .*)$", rf"\1\nXbb IN OUT {box}")
    r = lvs.lvs(lay, sch, TOP, d)
    assert lvs.FINAL_MATCH in r.report.read_text()  # netgen itself passes it
    assert not r.match and any(f"black box in layout: {box}" in p for p in r.problems), r.problems
    assert any(f"black box in schematic: {box}" in p for p in r.problems), r.problems


def test_guard_ring_removed_fails(toy_gds: Path, work: Path) -> None:
    bad = damaged(toy_gds, work, "no_guard_ring")
    r = guardring.check(bad, TOP, GROUPS)
    assert not r.ok and r.rings == 1
    assert any("not inside any closed p-tap" in o["why"] for o in r.offending), r.offending


def test_missing_layout_fails(work: Path) -> None:
    gone = work / "no_such.gds"
    with pytest.raises(FileNotFoundError):
        drc.magic_drc(gone, TOP, work / "missing")
    with pytest.raises(FileNotFoundError):
        drc.klayout_drc(gone, TOP, work / "missing")
    with pytest.raises(FileNotFoundError):
        magic.extract_lvs(gone, TOP, work / "missing")
    with pytest.raises(FileNotFoundError):
        guardring.check(gone, TOP)


def test_tcl_error_fails_magic_run(work: Path) -> None:
    with pytest.raises(magic.MagicError, match="no_such_command"):
        magic.run_script("no_such_command", work / "tcl_error")
    with pytest.raises(magic.MagicError, match="did not write"):
        magic.run_script("puts hello", work / "tcl_error", ["promised.spice"])


def test_generate_devices_from_specs(work: Path) -> None:
    out = work / "gen_specs"
    specs = [magic.DeviceSpec("g_nfet", "sky130_fd_pr__nfet_01v8", {"w": 1, "l": 0.15, "guard": 1}),
             magic.DeviceSpec("g_cap", "sky130_fd_pr__cap_mim_m3_1", {"w": 2, "l": 2})]
    gds = magic.generate_devices(specs, out)
    assert all(p.is_file() and (out / f"{n}.mag").is_file() for n, p in gds.items())
    with pytest.raises(magic.MagicError, match="bad cell name"):
        magic.generate_devices([magic.DeviceSpec("no good", "sky130_fd_pr__nfet_01v8")], out)
    with pytest.raises(magic.MagicError):  # no such generator: a Tcl error, not a quiet pass
        magic.generate_devices([magic.DeviceSpec("g_x", "sky130_fd_pr__no_such_device")], out)


def test_missing_tool_raises(toy_gds: Path, toy_lvs_netlist: Path, work: Path, tmp_path: Path,
                             monkeypatch: pytest.MonkeyPatch) -> None:
    empty = tmp_path / "empty_bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    d = work / "no_tools"
    with pytest.raises(ToolMissing, match="magic"):
        drc.magic_drc(toy_gds, TOP, d)
    with pytest.raises(ToolMissing, match="klayout"):
        drc.klayout_drc(toy_gds, TOP, d)
    with pytest.raises(ToolMissing, match="netgen"):
        lvs.lvs(toy_lvs_netlist, SCHEMATIC, TOP, d)
    with pytest.raises(ToolMissing, match="ngspice"):
        magic.pex_smoke(toy_lvs_netlist, TOP, d, {"VDD": 1.8})
    monkeypatch.delenv("PYTHON_EXE", raising=False)  # guard rings then need klayout itself
    with pytest.raises(ToolMissing, match="klayout"):
        guardring.check(toy_gds, TOP)
