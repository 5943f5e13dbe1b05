"""The extraction gate's judge (yokeshift/extraction.py) on the comparator's PEX netlist.

The good netlist comes from the session's comparator sign-off (tests/conftest.py); every fault is
an edit of a copy in tmp_path. A netlist that cannot be judged (missing, empty, no .subckt,
cut short) raises; a netlist that can be judged but is wrong returns passed=False with
problems naming why.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from yokeshift import extraction, netlist

TOP = "comparator"
CELL = netlist.load_cell(TOP)
PORTS = list(CELL.ports)
WANT = extraction.expected_devices(CELL.devices)


@pytest.fixture(scope="module")
def good_pex(comparator_signoff: dict) -> Path:
    return Path(comparator_signoff["extraction"]["netlist"])


def judge(pex: Path) -> dict:
    return extraction.judge(pex, TOP, PORTS, WANT)


def copy_with(src: Path, dst: Path, pattern: str, repl: str, count: int = 1) -> Path:
    """A copy of `src` with `count` regex substitutions (0: all); the test fails if none happens."""
    text, n = re.subn(pattern, repl, src.read_text(), count=count, flags=re.M)
    assert n >= 1, f"pattern {pattern!r} not found in {src}"
    dst.write_text(text)
    return dst


def test_good_comparator_pex_passes(good_pex: Path) -> None:
    v = judge(good_pex)
    assert v["passed"], v["problems"]
    assert v["ports"] == PORTS and v["devices"] == WANT and v["parasitic_caps"] > 0
    assert sum(WANT.values()) == sum(d.m for d in CELL.devices)  # every finger is counted


def test_missing_file_raises(tmp_path: Path) -> None:
    with pytest.raises(FileNotFoundError):
        judge(tmp_path / "none.spice")


def test_empty_file_raises(tmp_path: Path) -> None:
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(extraction.ExtractionError, match="empty"):
        judge(empty)
    only_comments = tmp_path / "comments.spice"
    only_comments.write_text("* NGSPICE file created from comparator.ext\n\n")
    with pytest.raises(extraction.ExtractionError, match="empty"):
        judge(only_comments)


def test_file_without_subckt_raises(good_pex: Path, tmp_path: Path) -> None:
    other = copy_with(good_pex, tmp_path / "other.spice", r"^\.subckt comparator ", ".subckt other ")
    with pytest.raises(extraction.ExtractionError, match="0 times"):
        judge(other)


def test_cut_short_file_raises(good_pex: Path, tmp_path: Path) -> None:
    lines = good_pex.read_text().splitlines()
    half = tmp_path / "half.spice"  # cut mid-way: no .ends, devices and caps lost
    half.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(extraction.ExtractionError, match="cut short"):
        judge(half)
    head = tmp_path / "head.spice"  # only the .subckt line left
    head.write_text("\n".join(l for l in lines if not l.startswith(("X", "C", ".ends"))) + "\n")
    with pytest.raises(extraction.ExtractionError, match="cut short"):
        judge(head)


def test_no_devices_fails(good_pex: Path, tmp_path: Path) -> None:
    bare = copy_with(good_pex, tmp_path / "bare.spice", r"^X.*\n", "", count=0)
    v = judge(bare)
    assert not v["passed"] and v["devices"] == {}, v


def test_swapped_ports_fail(good_pex: Path, tmp_path: Path) -> None:
    swapped = copy_with(good_pex, tmp_path / "swapped.spice", r"^(\.subckt comparator .*)\binp inn\b",
                        r"\1inn inp")
    v = judge(swapped)
    assert not v["passed"] and any("ports" in p for p in v["problems"]), v["problems"]


def test_one_device_missing_fails(good_pex: Path, tmp_path: Path) -> None:
    """One finger gone (the first input-pair finger): the count by model is off by one."""
    one = copy_with(good_pex, tmp_path / "one_gone.spice", r"^X\S+ .* sky130_fd_pr__nfet_03v3_nvt .*\n", "")
    v = judge(one)
    nvt = "sky130_fd_pr__nfet_03v3_nvt"
    assert not v["passed"] and v["devices"][nvt] == WANT[nvt] - 1, v
    assert all(v["devices"][k] == n for k, n in WANT.items() if k != nvt)


def test_one_device_extra_fails(good_pex: Path, tmp_path: Path) -> None:
    """The other side of the count: one finger more than the table (a copy of the first nvt)."""
    extra = copy_with(good_pex, tmp_path / "one_extra.spice", r"^X\S+( .* sky130_fd_pr__nfet_03v3_nvt .*)$",
                      r"\g<0>\nXextra\1")
    v = judge(extra)
    nvt = "sky130_fd_pr__nfet_03v3_nvt"
    assert not v["passed"] and v["devices"][nvt] == WANT[nvt] + 1, v


def test_port_missing_fails(good_pex: Path, tmp_path: Path) -> None:
    short = copy_with(good_pex, tmp_path / "port_gone.spice", r"^(\.subckt comparator .*) out$", r"\1")
    v = judge(short)
    assert not v["passed"] and v["ports"] == PORTS[:-1], v


def test_unknown_device_fails(good_pex: Path, tmp_path: Path) -> None:
    extra = copy_with(good_pex, tmp_path / "unknown.spice", r"^(\.subckt comparator .*)$",
                      r"\1\nXbb inp inn mystery_block")
    v = judge(extra)
    assert not v["passed"] and any("mystery_block" in p for p in v["problems"]), v["problems"]
    assert v["devices"] == WANT  # the kit devices alone still count right: the stranger fails it
    mos = copy_with(good_pex, tmp_path / "bare_mos.spice", r"^(\.subckt comparator .*)$",
                    r"\1\nM1 out inp vssa vssa nmos")
    v = judge(mos)
    assert not v["passed"] and any("neither a kit device" in p for p in v["problems"]), v["problems"]


def test_no_parasitic_caps_fails(good_pex: Path, tmp_path: Path) -> None:
    no_caps = copy_with(good_pex, tmp_path / "no_caps.spice", r"^C.*\n", "", count=0)
    v = judge(no_caps)
    assert not v["passed"] and v["parasitic_caps"] == 0, v
    one = tmp_path / "one_cap.spice"  # a single non-zero capacitor is enough
    text = no_caps.read_text().replace(".ends", "C0 out vssa 0.1f\n.ends")
    one.write_text(text)
    v = judge(one)
    assert v["passed"] and v["parasitic_caps"] == 1, v
    zero = copy_with(good_pex, tmp_path / "zero_caps.spice", r"^(C\S+ \S+ \S+) \S+", r"\1 0", count=0)
    v = judge(zero)  # C lines of 0 F carry no parasitic
    assert not v["passed"] and v["parasitic_caps"] == 0, v


def test_garbled_parasitic_raises(good_pex: Path, tmp_path: Path) -> None:
    garbled = copy_with(good_pex, tmp_path / "garbled.spice", r"^(C\S+ \S+ \S+) \S+", r"\1 junk")
    with pytest.raises(extraction.ExtractionError, match="not a SPICE value"):
        judge(garbled)


# --- the clock coupling onto the storage nets ------------------------------------------------------

CLOCKS, STORE = ["rst", "rst_b", "eq", "eq_b"], ["store_a", "store_b"]


def coupling(pex: Path) -> dict:
    return extraction.clock_coupling(pex, TOP, CLOCKS, STORE, 0.1e-15)


def test_good_clock_coupling_is_matched(good_pex: Path) -> None:
    v = coupling(good_pex)
    assert v["passed"] and set(v["clocks"]) == set(CLOCKS), v
    caps = extraction.coupling(good_pex, TOP)
    for c in CLOCKS:  # the table is the netlist's C elements summed per pair
        for n in STORE:
            assert v["clocks"][c][n] == pytest.approx(caps.get(frozenset((c, n)), 0.0) * 1e15, abs=1e-5)


def test_extra_clock_coupling_on_one_side_fails(good_pex: Path, tmp_path: Path) -> None:
    """0.15 fF more from rst to store_a alone: the difference passes the 0.1 fF bound."""
    more = copy_with(good_pex, tmp_path / "more.spice", r"^\.ends", "Cplanted rst store_a 0.15f\n.ends")
    v = coupling(more)
    assert not v["passed"] and v["worst"]["clock"] == "rst", v
    assert any("rst" in p and "0.1 fF" in p for p in v["problems"]), v["problems"]
    same = copy_with(good_pex, tmp_path / "same.spice", r"^\.ends",
                     "Cplanted1 rst store_a 0.15f\nCplanted2 store_b rst 0.15f\n.ends")
    assert coupling(same)["passed"]  # the same on both sides is matched


def test_clock_coupling_without_a_net_fails(good_pex: Path, tmp_path: Path) -> None:
    """A storage net that is not in the netlist (renamed away) is no measurement: it fails."""
    gone = copy_with(good_pex, tmp_path / "gone.spice", r"\bstore_b\b", "stor_x", count=0)
    v = coupling(gone)
    assert not v["passed"] and any("store_b is not in" in p for p in v["problems"]), v["problems"]


def test_clock_coupling_on_a_bad_netlist_raises(good_pex: Path, tmp_path: Path) -> None:
    with pytest.raises(FileNotFoundError):
        coupling(tmp_path / "none.spice")
    garbled = copy_with(good_pex, tmp_path / "garbled.spice", r"^(C\S+ \S+ \S+) \S+", r"\1 junk")
    with pytest.raises(extraction.ExtractionError, match="not a SPICE value"):
        coupling(garbled)
    lines = good_pex.read_text().splitlines()
    half = tmp_path / "half.spice"
    half.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(extraction.ExtractionError, match="cut short"):
        coupling(half)
