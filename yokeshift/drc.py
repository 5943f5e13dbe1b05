"""DRC gates: Magic's full deck and KLayout's sky130A_mr.drc; clean only if both report 0.

Each run returns a DrcResult. A missing, empty or garbled report raises (ValueError or
FileNotFoundError), so a broken run can never read as a clean one. A report must also prove
that its checks ran: KLayout's deck turns every rule group off by default and then writes a
report with no categories, which counts 0; so a KLayout report counts only if it lists every
category that the FEOL, BEOL and OFFGRID groups of the deck always write, and a Magic run
only if its log shows the drc(full) style was set.
"""
from __future__ import annotations

import re
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import magic
from .paths import pdk_path
from .tools import require

# the deck's rule groups, as its `-rd` switches; each guards `if FEOL` ... `end` blocks
RULE_GROUPS = ("feol", "beol", "offgrid")
MAGIC_STYLE = "drc(full)"


class DrcError(RuntimeError):
    """A DRC deck could not run to its end (non-zero exit or time-out)."""


@dataclass(frozen=True)
class DrcResult:
    """One deck's verdict: `count` errors (Magic: error tiles; KLayout: items) by rule.

    `groups` is what the report proves ran: KLayout's rule groups, Magic's DRC style.
    """

    tool: str
    count: int
    rules: dict[str, int]
    report: Path
    groups: tuple[str, ...] = ()

    @property
    def clean(self) -> bool:
        """True only for zero errors."""
        return self.count == 0


def magic_drc(gds: Path, top: str, workdir: Path) -> DrcResult:
    """Magic `drc(full)` of `top`; raises MagicError / ValueError if the run or report is bad,
    or if the run's log does not show the drc(full) style set."""
    r = magic.run_drc(gds, top, workdir)
    style = magic_style(Path(workdir).resolve() / "drc.log")  # magic.run_drc runs as name="drc"
    if style != MAGIC_STYLE:
        raise ValueError(f"Magic DRC ran style {style!r}, not {MAGIC_STYLE!r}")
    return DrcResult("magic", r.count, r.rules, r.report, (style,))


def magic_style(log: Path) -> str:
    """The last DRC style Magic reports setting in a run's log ('DRC style is now "..."').

    Raises FileNotFoundError if the log is missing, ValueError if it names no style."""
    log = Path(log)
    if not log.is_file():
        raise FileNotFoundError(f"Magic DRC log missing: {log}")
    styles = re.findall(r'^DRC style is now "([^"]+)"', log.read_text(errors="replace"), flags=re.M)
    if not styles:
        raise ValueError(f"Magic DRC log {log} shows no DRC style set: no proof the deck ran")
    return styles[-1]


def klayout_command(gds: Path, top: str, report: Path, threads: int = 2) -> list[str]:
    """The KLayout batch command of the gate: sky130A_mr.drc with every group of RULE_GROUPS on."""
    deck = pdk_path("libs.tech", "klayout", "drc", "sky130A_mr.drc")
    return [require("klayout"), "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
            "-rd", f"report={report}", *(a for g in RULE_GROUPS for a in ("-rd", f"{g}=1")),
            "-rd", f"thr={threads}"]


def klayout_drc(gds: Path, top: str, workdir: Path, threads: int = 2, timeout: float = 1800) -> DrcResult:
    """KLayout sky130A_mr.drc with feol, beol and offgrid on (every group is off by default).

    Paths are made absolute (the deck needs that). Raises DrcError if KLayout fails or runs
    past `timeout` seconds, ValueError if its report is bad or misses a rule group.
    """
    require("klayout")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FileNotFoundError(f"layout not found: {gds}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / "klayout_drc.lyrdb"
    report.unlink(missing_ok=True)
    log = workdir / "klayout_drc.log"
    try:
        proc = subprocess.run(klayout_command(gds, top, report, threads), cwd=workdir,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise DrcError(f"klayout DRC timed out after {timeout:g} s on {gds}: no verdict") from e
    log.write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    if proc.returncode != 0:
        raise DrcError(f"klayout DRC exited {proc.returncode}; see {log}")
    return parse_lyrdb(report, top)


@lru_cache(maxsize=None)
def deck_groups(deck: Path | None = None) -> dict[str, frozenset[str]]:
    """Categories each rule group of a KLayout deck always writes: {"feol": {...}, ...}.

    Reads the `.output("name", ...)` calls directly inside `if FEOL` / `if BEOL` / `if OFFGRID`
    blocks (not those in nested `if`s, which depend on other switches). Raises ValueError if a
    group writes nothing or the deck's blocks do not balance (a deck this reader does not know).
    """
    deck = Path(deck) if deck else pdk_path("libs.tech", "klayout", "drc", "sky130A_mr.drc")
    opens = re.compile(r"^\s*(if|unless|class|def|while|until|case|begin)\b|\bdo\s*(\|[^|]*\|)?\s*$")
    output = re.compile(r"""\.output\(\s*["']([^"']+)["']""")
    stack: list[str] = []
    groups: dict[str, set[str]] = {g: set() for g in RULE_GROUPS}
    for line in deck.read_text(errors="replace").splitlines():
        code = line.split("#")[0]
        if re.match(r"^\s*end\b", code):
            if not stack:
                raise ValueError(f"{deck}: an `end` closes no block")
            stack.pop()
            continue
        m = output.search(code)
        if m and len(stack) == 1 and stack[0] in groups:
            groups[stack[0]].add(m.group(1))
        if opens.search(code):
            g = re.fullmatch(r"\s*if\s+(FEOL|BEOL|OFFGRID)\s*", code)
            stack.append(g.group(1).lower() if g else "other")
    empty = [g for g, names in groups.items() if not names]
    if stack or empty:
        raise ValueError(f"{deck}: cannot read its rule groups (open blocks {stack}, empty groups {empty})")
    return {g: frozenset(names) for g, names in groups.items()}


def parse_lyrdb(report: Path, top: str | None = None, deck: Path | None = None) -> DrcResult:
    """Count the `<item>` entries of a KLayout report database, by category.

    Raises FileNotFoundError if missing; ValueError if it is not a report-database XML,
    (with `top`) if it was made for another top cell, or if any category that a rule group of
    the deck always writes is missing (that group did not run: the report is no verdict).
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
    listed = {(c.findtext("name") or "").strip("'") for c in root.find("categories").findall("category")}
    if not listed - {""}:
        raise ValueError(f"{report} lists no rule categories: no rule group ran")
    for group, names in deck_groups(deck).items():
        missing = names - listed
        if missing:
            raise ValueError(f"{report}: rule group {group} did not run ({len(missing)} of its "
                             f"{len(names)} categories missing, e.g. {sorted(missing)[:3]})")
    rules = Counter((item.findtext("category") or "?").strip("'") for item in root.iter("item"))
    return DrcResult("klayout", sum(rules.values()), dict(rules), report, RULE_GROUPS)


def verdict(results: list[DrcResult]) -> bool:
    """True only if both decks ran (magic and klayout), each proved its checks ran (Magic's
    drc(full) style, every KLayout rule group) and each reports zero errors."""
    tools = sorted(r.tool for r in results)
    if tools != ["klayout", "magic"]:
        raise ValueError(f"DRC verdict needs one magic and one klayout result, got {tools}")
    needs = {"magic": (MAGIC_STYLE,), "klayout": RULE_GROUPS}
    for r in results:
        missing = set(needs[r.tool]) - set(r.groups)
        if missing:
            raise ValueError(f"{r.tool} DRC result does not show {sorted(missing)} ran: no verdict")
    return all(r.count == 0 for r in results)


def run_both(gds: Path, top: str, workdir: Path) -> tuple[bool, list[DrcResult]]:
    """Run both decks in workdir/{magic,klayout}; returns (clean, results)."""
    workdir = Path(workdir)
    results = [magic_drc(gds, top, workdir / "magic"), klayout_drc(gds, top, workdir / "klayout")]
    return verdict(results), results
