"""DRC gates: Magic's full deck and KLayout's sky130A_mr.drc; clean only if both report 0.

Each run returns a DrcResult. A missing, empty or garbled report raises (ValueError or
FileNotFoundError), so a broken run can never read as a clean one.
"""
from __future__ import annotations

import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import magic
from .paths import pdk_path
from .tools import require


@dataclass(frozen=True)
class DrcResult:
    """One deck's verdict: `count` errors (Magic: error tiles; KLayout: items) by rule."""

    tool: str
    count: int
    rules: dict[str, int]
    report: Path

    @property
    def clean(self) -> bool:
        """True only for zero errors."""
        return self.count == 0


def magic_drc(gds: Path, top: str, workdir: Path) -> DrcResult:
    """Magic `drc(full)` of `top`; raises MagicError / ValueError if the run or report is bad."""
    r = magic.run_drc(gds, top, workdir)
    return DrcResult("magic", r.count, r.rules, r.report)


def klayout_drc(gds: Path, top: str, workdir: Path, threads: int = 2, timeout: float = 1800) -> DrcResult:
    """KLayout sky130A_mr.drc with feol, beol and offgrid on (every group is off by default).

    Paths are made absolute (the deck needs that). Raises if KLayout fails or its report is bad.
    """
    klayout = require("klayout")
    deck = pdk_path("libs.tech", "klayout", "drc", "sky130A_mr.drc")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FileNotFoundError(f"layout not found: {gds}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / "klayout_drc.lyrdb"
    report.unlink(missing_ok=True)
    cmd = [klayout, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
           "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
           "-rd", f"thr={threads}"]
    proc = subprocess.run(cmd, cwd=workdir, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=timeout)
    (workdir / "klayout_drc.log").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    if proc.returncode != 0:
        raise RuntimeError(f"klayout DRC exited {proc.returncode}; see {workdir / 'klayout_drc.log'}")
    return parse_lyrdb(report, top)


def parse_lyrdb(report: Path, top: str | None = None) -> DrcResult:
    """Count the `<item>` entries of a KLayout report database, by category.

    Raises FileNotFoundError if missing, ValueError if it is not a report-database XML, or
    (with `top`) if it was made for another top cell.
    """
    report = Path(report)
    if not report.is_file():
        raise FileNotFoundError(f"KLayout DRC report missing: {report}")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise ValueError(f"KLayout DRC report {report} is not XML: {e}") from e
    if root.tag != "report-database" or root.find("items") is None or root.find("categories") is None:
        raise ValueError(f"{report} is not a KLayout report database (no items/categories)")
    if top is not None and root.findtext("top-cell") != top:
        raise ValueError(f"{report} is for top cell {root.findtext('top-cell')!r}, not {top!r}")
    rules = Counter((item.findtext("category") or "?").strip("'") for item in root.iter("item"))
    return DrcResult("klayout", sum(rules.values()), dict(rules), report)


def verdict(results: list[DrcResult]) -> bool:
    """True only if both decks ran (magic and klayout) and each reports zero errors."""
    tools = {r.tool for r in results}
    if tools != {"magic", "klayout"}:
        raise ValueError(f"DRC verdict needs both magic and klayout results, got {sorted(tools)}")
    return all(r.count == 0 for r in results)


def run_both(gds: Path, top: str, workdir: Path) -> tuple[bool, list[DrcResult]]:
    """Run both decks in workdir/{magic,klayout}; returns (clean, results)."""
    workdir = Path(workdir)
    results = [magic_drc(gds, top, workdir / "magic"), klayout_drc(gds, top, workdir / "klayout")]
    return verdict(results), results
