"""Every tool call ends: a run that never ends is killed at its time-out and fails its gate.

ngspice and Magic get real decks that loop for ever; KLayout gets a script that loops for
ever; netgen, xschem and KLayout's DRC get a stand-in binary of the tool's name that never
returns (their input is the kit's own set-up, which cannot be made to loop). The time-outs here
are a few seconds; the product's are generous fixed values.
"""
from __future__ import annotations

import time
from pathlib import Path

import pytest

from yokeshift import drc, guardring, lvs, magic, ngspice, xschem

SHORT = 3.0  # seconds: every call below must give up after about this long


@pytest.fixture
def hung_tools(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> Path:
    """A PATH whose netgen, xschem and klayout never return (the rest stay the real ones)."""
    bin_dir = tmp_path / "hung_bin"
    bin_dir.mkdir()
    for name in ("netgen", "xschem", "klayout"):
        f = bin_dir / name
        f.write_text("#!/bin/sh\nexec sleep 1000\n")
        f.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{__import__('os').environ['PATH']}")
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    return bin_dir


def _ends_in_time(t0: float) -> None:
    assert time.monotonic() - t0 < SHORT + 30, "the call did not end near its time-out"


def test_ngspice_deck_that_never_ends_fails(tmp_path: Path):
    deck = tmp_path / "loop.spice"
    deck.write_text("* a deck whose control block never ends\nV1 a 0 1\nR1 a 0 1k\n"
                    ".control\nlet k = 0\nwhile k < 1\n  let j = 0\nend\n.endc\n.end\n")
    t0 = time.monotonic()
    with pytest.raises(ngspice.SimError, match="still running"):
        ngspice.run(deck, timeout=SHORT)
    _ends_in_time(t0)
    with pytest.raises(ngspice.SimError, match="still running"):  # the parallel runner too
        ngspice.run_many([deck], timeout=SHORT)


def test_magic_script_that_never_ends_fails(tmp_path: Path):
    t0 = time.monotonic()
    with pytest.raises(magic.MagicError, match="timed out"):
        magic.run_script("while {1} {}", tmp_path / "loop", timeout=SHORT)
    _ends_in_time(t0)


def test_klayout_script_that_never_ends_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch):
    script = tmp_path / "loop.py"
    script.write_text("while True:\n    pass\n")
    t0 = time.monotonic()
    with pytest.raises(RuntimeError, match="time"):
        guardring.run_klayout_python(script, [], timeout=SHORT)
    _ends_in_time(t0)


def test_klayout_drc_that_never_ends_fails(hung_tools: Path, tmp_path: Path):
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"\0")
    t0 = time.monotonic()
    with pytest.raises(RuntimeError, match="time"):
        drc.klayout_drc(gds, "x", tmp_path / "drc", timeout=SHORT)
    _ends_in_time(t0)


def test_netgen_that_never_ends_fails(hung_tools: Path, tmp_path: Path):
    a = tmp_path / "a.spice"
    a.write_text(".subckt x p\nR1 p 0 1k\n.ends\n")
    t0 = time.monotonic()
    with pytest.raises(lvs.LvsReportError, match="time"):
        lvs.run_netgen(a, a, "x", tmp_path / "lvs", timeout=SHORT)
    _ends_in_time(t0)


def test_xschem_that_never_ends_fails(hung_tools: Path, tmp_path: Path):
    sch = tmp_path / "x.sch"
    sch.write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    t0 = time.monotonic()
    with pytest.raises(xschem.XschemError, match="still running"):
        xschem.netlist(sch, tmp_path / "xs", timeout=SHORT)
    _ends_in_time(t0)
