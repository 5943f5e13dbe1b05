"""Fixtures shared by several test files: the comparator's good layout, built and signed off
once per test session (it takes minutes), in its own run folder under runs/."""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

import pytest

from yokeshift.paths import ROOT, run_dir

sys.path.insert(0, str(ROOT / "comparator"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "comparator"))


@pytest.fixture(scope="session")
def comparator_work() -> Path:
    """The comparator layout tests' run folder under runs/, emptied once per session."""
    d = run_dir("test_comparator_layout")
    shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


@pytest.fixture(scope="session")
def comparator_signoff(comparator_work: Path) -> dict:
    """The good comparator layout, built from the device table and signed off once
    (comparator_layout_check.signoff_layout): {gate: {...}} as that function returns it."""
    import comparator_layout_check as clc
    return clc.signoff_layout(comparator_work / "good")


@pytest.fixture(scope="session")
def comparator_gds(comparator_signoff: dict) -> Path:
    """The good layout's GDS (its metadata is the .json beside it)."""
    return Path(comparator_signoff["drc"]["gds"])


@pytest.fixture(scope="session")
def comparator_lvs(comparator_signoff: dict) -> tuple[Path, Path]:
    """(extracted layout netlist, schematic netlist) of the good layout."""
    s = comparator_signoff["lvs"]
    return Path(s["layout_netlist"]), Path(s["schematic_netlist"])
