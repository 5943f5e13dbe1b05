"""netgen LVS with the kit's set-up, judged strictly from its report and JSON.

netgen exits 0 on a mismatch and can print "Circuits match uniquely." as the final result
with "Property errors were found." after it, so the verdict reads the whole report and the
JSON. netgen matches top-level pins by name; the port order of the .subckt line is checked
separately by compare_ports (a symbol, a LEF and every parent instance depend on it).
netgen treats a subcircuit defined in neither netlist as a black box and matches it by name,
so the top cell may hold only devices that the kit's set-up knows (no black box: yokeshift
ADC specification, section signoff).
"""
from __future__ import annotations

import json
import re
import subprocess
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .magic import subckt_ports
from .paths import pdk_path
from .tools import require

FINAL_MATCH = "Final result: Circuits match uniquely."
# any of these anywhere in the report fails the match
BAD_TEXT = (
    "Property errors were found",
    "Netlists do not match",
    "Final result: Circuits do not match",
    "pin mismatch",
    "Cell pin lists are NOT equivalent",
    "Top level cell failed pin matching",
)


KIT_PREFIX = "sky130_fd_pr__"


class LvsReportError(ValueError):
    """A netgen report or JSON that is missing, empty or garbled, or a run that wrote none."""


@lru_cache(maxsize=None)
def kit_devices(setup: Path | None = None) -> frozenset[str]:
    """The sky130_fd_pr__ device classes that the kit's netgen set-up configures
    (its `lappend devices ...` lines); raises LvsReportError if it names none."""
    setup = Path(setup) if setup else pdk_path("libs.tech", "netgen", "sky130A_setup.tcl")
    names = {w.lower() for line in setup.read_text(errors="replace").splitlines()
             if line.split()[:2] == ["lappend", "devices"] for w in line.split()[2:]
             if w.lower().startswith(KIT_PREFIX)}
    if not names:
        raise LvsReportError(f"{setup} names no {KIT_PREFIX} devices: cannot tell kit devices")
    return frozenset(names)


@dataclass(frozen=True)
class LvsResult:
    """Verdict of one LVS run: `match` only if every check passed; `problems` says why not."""

    match: bool
    problems: list[str] = field(default_factory=list)
    report: Path | None = None
    json_file: Path | None = None


def run_netgen(layout: Path, schematic: Path, top: str, workdir: Path,
               schematic_top: str | None = None, timeout: float = 900) -> tuple[Path, Path]:
    """Run `netgen -batch lvs ... sky130A_setup.tcl out.txt -json`; returns (report, json).

    Old reports are removed first; raises LvsReportError if netgen runs past `timeout`
    seconds or did not write both files.
    """
    netgen = require("netgen")
    setup = pdk_path("libs.tech", "netgen", "sky130A_setup.tcl")
    for p in (layout, schematic):
        if not Path(p).is_file():
            raise FileNotFoundError(f"netlist not found: {p}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report, js = workdir / "lvs.out", workdir / "lvs.json"
    report.unlink(missing_ok=True)
    js.unlink(missing_ok=True)
    cmd = [netgen, "-batch", "lvs", f"{Path(layout).resolve()} {top}",
           f"{Path(schematic).resolve()} {schematic_top or top}", str(setup), str(report), "-json"]
    try:
        proc = subprocess.run(cmd, cwd=workdir, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise LvsReportError(f"netgen timed out after {timeout:g} s in {workdir}: no verdict") from e
    (workdir / "netgen.log").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    if not report.is_file() or not js.is_file():
        raise LvsReportError(f"netgen (exit {proc.returncode}) wrote no report/JSON in {workdir}")
    return report, js


def judge(report: Path, json_file: Path, top: str) -> LvsResult:
    """Strict verdict from the report text and JSON of one netgen run.

    Raises LvsReportError if either file is missing, empty or garbled (not a verdict at all);
    returns LvsResult(match=False, problems=[...]) for a real mismatch.
    """
    report, json_file = Path(report), Path(json_file)
    for p in (report, json_file):
        if not p.is_file() or p.stat().st_size == 0:
            raise LvsReportError(f"netgen output missing or empty: {p}")
    text = report.read_text(errors="replace")
    finals = re.findall(r"^Final result:.*$", text, flags=re.M)
    if not finals:
        raise LvsReportError(f"{report} has no 'Final result:' line (garbled or cut short)")
    try:
        data = json.loads(json_file.read_text(errors="replace"))
    except json.JSONDecodeError as e:
        raise LvsReportError(f"{json_file} is not JSON: {e}") from e
    if not isinstance(data, list) or not data or not all(isinstance(d, dict) for d in data):
        raise LvsReportError(f"{json_file} is not a netgen LVS JSON (a list of circuit records)")

    problems: list[str] = []
    if finals[-1].strip() != FINAL_MATCH:
        problems.append(f"report: {finals[-1].strip()}")
    low = text.lower()
    problems += [f"report says: {b}" for b in BAD_TEXT if b.lower() in low]
    problems += _judge_json(data, top)
    return LvsResult(not problems, problems, report, json_file)


def _judge_json(data: list[dict], top: str) -> list[str]:
    """Problems found in the JSON record of the top cell (and property errors anywhere)."""
    problems = []
    tops = [d for d in data if d.get("name") and str(d["name"][0]).lower() == top.lower()]
    if len(tops) != 1:
        return [f"JSON has {len(tops)} records for top cell {top}"]
    t = tops[0]
    for key in ("devices", "nets", "pins"):
        if key not in t:
            problems.append(f"JSON top record has no {key!r}")
    if problems:
        return problems
    lay_dev, sch_dev = ({d[0]: d[1] for d in side} for side in t["devices"])
    if lay_dev != sch_dev:
        problems.append(f"device counts differ: layout {lay_dev} schematic {sch_dev}")
    if not sum(sch_dev.values()):
        problems.append("schematic top has no devices (black box?)")
    kit = kit_devices()  # SPICE names are case-blind
    for side, devs in (("layout", lay_dev), ("schematic", sch_dev)):
        problems += [f"black box in {side}: {name} is not a kit device" for name in sorted(devs)
                     if name.lower() not in kit]
    if t["nets"][0] != t["nets"][1]:
        problems.append(f"net counts differ: {t['nets']}")
    if sorted(map(str.lower, t["pins"][0])) != sorted(map(str.lower, t["pins"][1])):
        problems.append(f"pins differ: {t['pins']}")
    if t.get("badnets"):
        problems.append(f"{len(t['badnets'])} unmatched nets")
    if t.get("badelements"):
        problems.append(f"{len(t['badelements'])} unmatched devices")
    for d in data:
        if d.get("properties"):
            problems.append(f"property errors in {d.get('name')}: {d['properties']}")
    return problems


def compare_ports(layout: Path, schematic: Path, top: str, schematic_top: str | None = None) -> list[str]:
    """Compare the .subckt port lists by name AND order; returns problems ([] = same).

    Raises if a netlist or its .subckt is missing.
    """
    lay = subckt_ports(layout, top)
    sch = subckt_ports(schematic, schematic_top or top)
    if lay == sch:
        return []
    return [f"port order differs: layout {lay} schematic {sch}"]


def lvs(layout: Path, schematic: Path, top: str, workdir: Path,
        schematic_top: str | None = None) -> LvsResult:
    """Full LVS gate: netgen match (strict) plus the port name/order compare."""
    report, js = run_netgen(layout, schematic, top, workdir, schematic_top)
    r = judge(report, js, top)
    problems = r.problems + compare_ports(layout, schematic, top, schematic_top)
    return LvsResult(not problems, problems, report, js)
