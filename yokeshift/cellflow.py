"""What every cell's sign-off shares: run names, progress lines, rounding, the layout part of
the figures file and of the report, and writing the figures file and the report.

A cell's <cell>_signoff.py keeps only what is its own (conditions, benches, judging, the
report's body) and calls these:

    rid = cellflow.run_id(CELL, DESIGN_FILES, mode)          # "<mode>@<design commit>"
    count = cellflow.Counter(CELL, "offset, extracted ss_0C", 40, "samples")
    ngspice.run_many(decks, on_done=lambda r: count.done())  # "... 12 of 40 samples"
    doc["gates"] = cellflow.gates_section(gates, rid)
    doc["figures"]["layout"] = cellflow.layout_figures(gates)
    cellflow.write_outputs(CELL, mode, doc, report_text)     # runs/<mode>/<cell>/ (+ <cell>/)

Also: step (a step's start and end as progress lines), figures_met_again (section signoff's
extraction gate), layout_detail and layout_report_lines (the report's layout section), main (a
cell's --mode command line), write_or_check (a sizing module's params file) and held_or_listed
(CI's figures against met_rows.yaml and the unmet list). Every line of progress is
"[<cell> sign-off] ..." and flushed, so that a long sign-off is never silent for minutes.
"""
from __future__ import annotations

import argparse
import math
import subprocess
import sys
import threading
import time
from contextlib import contextmanager
from pathlib import Path
from typing import Callable, Iterator, Sequence

import yaml

from . import paths

MODES = ("signoff", "ci")


class SignoffError(RuntimeError):
    """A sign-off step could not run or name its run."""


def _check_mode(mode: str) -> None:
    if mode not in MODES:
        raise ValueError(f"unknown mode {mode!r}: one of {MODES}")


# --- naming runs -------------------------------------------------------------------------------

def design_commit(cell: str, files: Sequence[str]) -> str:
    """Short hash of the last commit of <cell>/<file> for each of `files`, with '+changes' when
    any of them differs from it (a new design, and so a new run name)."""
    if not files:
        raise SignoffError(f"cannot name the run: {cell} names no design files")
    tracked = [f"{cell}/{f}" for f in files]
    try:
        h = subprocess.run(["git", "log", "-1", "--format=%h", "--", *tracked], cwd=paths.ROOT, check=True,
                           capture_output=True, text=True, timeout=60).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", *tracked], cwd=paths.ROOT, check=True,
                               capture_output=True, text=True, timeout=60).stdout.strip()
    except (OSError, subprocess.SubprocessError) as e:
        raise SignoffError(f"cannot name the run: git failed on the design files ({e})") from None
    if not h:
        raise SignoffError("cannot name the run: the design files have no commit")
    return h + ("+changes" if dirty else "")


def run_id(cell: str, files: Sequence[str], mode: str) -> str:
    """Names the run that made a figure: mode and the design's commit."""
    _check_mode(mode)
    return f"{mode}@{design_commit(cell, files)}"


# --- progress ----------------------------------------------------------------------------------

def progress(cell: str, text: str) -> None:
    print(f"[{cell} sign-off] {text}", flush=True)


@contextmanager
def step(cell: str, text: str) -> Iterator[None]:
    """A step's start and end as progress lines ("<text>: started", "<text>: done"); a step
    that raises says so before the error goes on."""
    progress(cell, f"{text}: started")
    try:
        yield
    except BaseException:
        progress(cell, f"{text}: FAILED")
        raise
    progress(cell, f"{text}: done")


class Counter:
    """Runs (or samples) counted as they finish: "[<cell> sign-off] <label>: k of total <unit>".

    `done` may be called from any worker thread (ngspice.run_many's on_done); counting past the
    total is an error (a count that cannot be right)."""

    def __init__(self, cell: str, label: str, total: int, unit: str = "runs"):
        if int(total) != total or total < 0:
            raise ValueError(f"{label}: total must be a count, not {total!r}")
        self.cell, self.label, self.total, self.unit = cell, label, int(total), unit
        self.count = 0
        self._lock = threading.Lock()

    def start(self) -> "Counter":
        progress(self.cell, f"{self.label}: started ({self.total} {self.unit})")
        return self

    def done(self, n: int = 1) -> None:
        # the line is printed under the lock, so the counts come out in order
        with self._lock:
            if self.count + n > self.total:
                raise SignoffError(f"{self.label}: {self.count + n} of {self.total} {self.unit} counted")
            self.count += n
            progress(self.cell, f"{self.label}: {self.count} of {self.total} {self.unit}")


# --- figures -----------------------------------------------------------------------------------

def rounded(x: float | None, digits: int) -> float:
    """Rounded to `digits`; None or a non-finite value becomes NaN (never a number that passes)."""
    return math.nan if x is None or not math.isfinite(x) else round(float(x), digits)


def relative(v):
    """Paths under the project written relative to it (the figures file is the same in any clone)."""
    if isinstance(v, str) and v.startswith(str(paths.ROOT) + "/"):
        return v[len(str(paths.ROOT)) + 1:]
    if isinstance(v, dict):
        return {k: relative(x) for k, x in v.items()}
    if isinstance(v, list):
        return [relative(x) for x in v]
    return v


def gates_section(gates: dict, rid: str) -> dict:
    """The figures file's gates: {gate: {"passed", "run"}}; a gate without `passed` raises."""
    try:
        return {k: {"passed": bool(v["passed"]), "run": f"{rid} {k}"} for k, v in gates.items()}
    except (KeyError, TypeError) as e:
        raise SignoffError(f"a gate's record has no verdict: {e!r}") from None


def layout_figures(gates: dict) -> dict:
    """What each layout gate found, for the figures file and the report (no timings)."""
    return {k: relative({kk: vv for kk, vv in v.items() if kk not in ("passed", "seconds")})
            for k, v in gates.items()}


def figures_met_again(extraction_gate: dict, again: dict[str, bool]) -> dict:
    """Section signoff: the extraction gate passes only when the netlist passed and the figures
    named in `again` ({what: met}) are met again on it. Changes and returns the gate's record."""
    extraction_gate["netlist_passed"] = bool(extraction_gate["passed"])
    extraction_gate["figures_met_again"] = ", ".join(f"{k} {'met' if ok else 'not met'}" for k, ok in again.items())
    extraction_gate["passed"] = bool(extraction_gate["passed"] and all(again.values()))
    return extraction_gate


def _femto(x: float) -> float:
    """fF from a value in fF, or from farads (a value below 1e-9 can only be farads here)."""
    return x * 1e15 if x < 1e-9 else x


def layout_detail(gate: str, v: dict, extra: Sequence[str] = (), coupled_to: str = "the matched nets") -> str:
    """The parts of a gate's record a reader needs: the rings and shields found, the clock
    coupling onto a matched pair of nets, the DRC rule groups seen; then `extra` (a cell's own)."""
    out = []
    if gate == "layout_check" and isinstance(v.get("rings"), dict):
        out.append("guard-ring check (yokeshift/guardring.py), rings: "
                   + ", ".join(f"{n} {s}" for n, s in v["rings"].items()))
    if gate == "layout_check" and isinstance(v.get("shields"), dict):
        out.append(f"shield check (yokeshift/shield.py), {v.get('shield_count', '')}: "
                   + ", ".join(f"{n} {s}" for n, s in v["shields"].items()))
    if gate == "extraction" and isinstance(v.get("clock_coupling"), dict):
        cc = v["clock_coupling"]
        clocks = cc.get("clocks", {})
        pair = [n for n in next(iter(clocks.values()), {}) if n != "difference"]
        out.append(f"clock coupling to {coupled_to} (fF, {'/'.join(pair)}): "
                   + ", ".join(f"{k} " + "/".join(f"{_femto(x[n]):.4g}" for n in pair) for k, x in clocks.items())
                   + f" (bound on the difference {cc.get('bound_fF')} fF)")
    if gate == "layout_check" and isinstance(v.get("sizes"), dict):
        out.append(f"finger and unit sizes (yokeshift/device_sizes.py): {'pass' if v['sizes'].get('passed') else 'FAIL'}, "
                   f"{v['sizes'].get('count')}")
    if gate == "drc" and isinstance(v.get("groups"), dict):
        out.append("decks proven to run: " + ", ".join(f"{tool} {' '.join(g)}" for tool, g in v["groups"].items()))
    out += list(extra)
    return ("; " + "; ".join(out)) if out else ""


def layout_report_lines(doc: dict, detail: Callable[[str, dict], str] | None = None) -> list[str]:
    """The report's "Layout gates" section from the figures document: one line a gate with its
    verdict, its plain figures and `detail(gate, record)` (default: layout_detail)."""
    detail = detail or layout_detail
    lines = ["## Layout gates", ""]
    for k, v in doc["figures"]["layout"].items():
        lines.append(f"- {k}: {'pass' if doc['gates'].get(k, {}).get('passed') else 'FAIL'}: "
                     + "; ".join(f"{kk} {vv}" for kk, vv in v.items() if not isinstance(vv, (dict, list)))
                     + detail(k, v))
    return lines


# --- writing -----------------------------------------------------------------------------------

def figures_path(cell: str, mode: str) -> Path:
    """runs/<mode>/<cell>/<cell>_figures.yaml (under YOKESHIFT_RUNS when set)."""
    _check_mode(mode)
    return paths.RUNS / mode / cell / f"{cell}_figures.yaml"


def write_outputs(cell: str, mode: str, doc: dict, report_text: str) -> Path:
    """Write the figures file and the report into runs/<mode>/<cell>/; in mode "signoff" copy
    both to <cell>/ (committed). Returns the run folder."""
    _check_mode(mode)
    if not isinstance(doc, dict) or not isinstance(report_text, str) or not report_text.strip():
        raise SignoffError(f"{cell}: nothing to write (figures {type(doc).__name__}, report "
                           f"{type(report_text).__name__})")
    root = paths.run_dir(mode, cell)
    text = yaml.safe_dump(doc, sort_keys=False, width=120, default_flow_style=None)
    files = {f"{cell}_figures.yaml": text, f"{cell}_report.md": report_text}
    for name, body in files.items():
        (root / name).write_text(body)
    if mode == "signoff":
        for name, body in files.items():
            (paths.ROOT / cell / name).write_text(body)
    progress(cell, f"written: {relative(str(root / f'{cell}_figures.yaml'))}")
    return root


def main(cell: str, run: Callable[[str], object], argv: list[str] | None = None, description: str | None = None,
         views: Callable[[Path], object] | None = None) -> int:
    """A cell's command line: `--mode signoff|ci` (default signoff); runs `run(mode)` (which
    writes with write_outputs), then in sign-off `views(run folder)` (the small committed
    pictures), and prints the report."""
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--mode", choices=MODES, default="signoff")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    run(a.mode)
    root = paths.RUNS / a.mode / cell
    if a.mode == "signoff" and views is not None:
        views(root)
    print((root / f"{cell}_report.md").read_text())
    progress(cell, f"finished in {time.monotonic() - t0:.0f} s")
    return 0


def write_or_check(module: str, out: Path, text: str, check: bool, last: Path,
                   violations: Sequence[str] = ()) -> int:
    """A sizing module's ending (`python -m <module> [--check]`): with `check`, fail (1) when the
    params file `out` differs from `text` (new text kept in `last`); else write it. Then fail on
    any bound missed, each listed. Returns the exit code."""
    name = module.rsplit(".", 1)[-1]
    rc = 0
    if check:
        old = out.read_text() if out.is_file() else ""
        if old != text:
            print(f"{name}: FAIL: {out} differs from what the sizing writes "
                  f"(run `python -m {module}`; new text in {last})", file=sys.stderr)
            rc = 1
        else:
            print(f"{name}: {out} is up to date")
    else:
        out.write_text(text)
        print(f"{name}: wrote {out}")
    if violations:
        print(f"{name}: FAIL: bounds missed (listed under sizing.violations too):", file=sys.stderr)
        for v in violations:
            print("  " + v, file=sys.stderr)
        rc = 1
    return rc


# --- CI's figures against the unmet list -----------------------------------------------------------

def held_or_listed(name: str, measures: Sequence, by_view: dict[str, dict[str, dict]],
                   conds: Sequence[str]) -> list[str]:
    """CI's rule for a binding row or budget: each measure (unmet.row_measures/budget_measures)
    judged by the unmet list's own rule at `conds` on every view (`by_view`: {view: {condition:
    entry}}). A miss is a problem when the row was once met (met_rows.yaml), and when the unmet
    list does not list it as CI's. Returns the problems ([]: every measure held or listed)."""
    from . import unmet  # the unmet list reads the figures files this module writes
    problems: list[str] = []
    met = listed = None
    for view, entries in by_view.items():
        for m in measures:
            v = m.run({c: e[m.key] for c, e in entries.items()}, list(conds))
            if v.passed:
                continue
            met = unmet.load_met_rows(paths.ROOT / "met_rows.yaml") if met is None else met
            if name in met:
                problems.append(f"{name} once met is missed in CI: {view} {m.key} {v.where(m.unit)}")
            listed = unmet.collect(paths.ROOT) if listed is None else listed
            if not any(i.name == name and "ci" in i.kind for i in listed.unmet):
                problems.append(f"{name} missed in CI ({view} {m.key}) is not on the unmet list as CI's: "
                                + "; ".join(i.line() for i in listed.unmet))
    return problems
