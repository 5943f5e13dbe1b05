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


# --- cdac: the capacitor DAC's good layout, built and signed off once per session ----------------

from cdac import cdac_layout_check  # noqa: E402  (no klayout needed to import it)

@pytest.fixture(scope="session")
def cdac_work() -> Path:
    """The cdac layout tests' run folder under runs/, emptied once per session."""
    return _emptied(run_dir("test_cdac_layout"))


def _emptied(folder: Path) -> Path:
    shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


@pytest.fixture(scope="session")
def cdac_signoff(cdac_work: Path) -> dict:
    """The good cdac layout built and signed off once: cdac_layout_check.signoff_layout's gates."""
    return cdac_layout_check.signoff_layout(cdac_work / "good")


@pytest.fixture(scope="session")
def cdac_gds(cdac_signoff: dict) -> Path:
    return Path(cdac_signoff["drc"]["gds"])  # its metadata, cdac.json, lies beside it
