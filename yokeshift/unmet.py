"""The unmet list: one list of everything release 1 still lacks.

    python -m yokeshift.unmet [--root DIR] [--record-met]

Prints, as one list (yokeshift ADC specification, section ci, unmet_list):
  (a) every binding row (section binding_rows) not met, with its figure and reason;
  (b) every cell (section cells) not built; (c) every planted fault (section
  planted_faults) not built; (d) every hand-over view (section views) not built;
  (e) the later releases (section later_releases) not done.
Stretch rows (section stretch_rows) follow separately under "stretch (gates nothing)".
Then the rows of met_rows.yaml that are missed now. Exit 0 whatever is unmet; exit 2
on an error in the project's own files (unknown name, missing or garbled file).

status.yaml (repo root, committed) -- the project's own account:

    cells:                    # every name a spec cell; a cell left out is not built
      comparator: {built: false, figures: comparator/comparator_figures.yaml}
    rows:                     # which cell's figures file holds each binding or stretch row
      comparator_offset: comparator
    faults:                   # built: true needs the pytest node id that proves it
      offset_capacitor_shrunk: {built: true, test: "tests/test_faults.py::test_offset_cap"}
    views:                    # built: true needs the committed file
      symbol: {built: true, file: adc_top/adc_top.sym}
    later_releases:
      port_to_ihp_sg13g2: {done: false}

  A cell marked built must have a figures file, and it must load. A cell is listed as
  unmet while it is not built, or while its figures file does not show every sign-off
  gate (section signoff, less "not applicable") passed.

<cell>/<cell>_figures.yaml (committed; written by the sign-off run):

    block: comparator                     # must be the cell's name
    kit: sky130A                          # optional; if present must be the spec's kit
    rows:
      comparator_offset:
        views:                            # netlist views: schematic and extracted
          schematic:
            conditions:                   # canonical names the spec names: tt_0C ... ff_70C
              tt_0C: {run: "runs/comparator/mc_tt_0C", offset_mv: [0.12, -0.4, ...]}
          extracted:
            conditions: {...}
    gates:                                # one per sign-off gate
      drc: {passed: true, run: "runs/comparator/drc"}
      lvs: {passed: true, run: "..."}
      extraction: {passed: true, run: "..."}
      layout_check: {passed: true, run: "..."}
    figures: {...}                        # free-form, printed nowhere, judged never
    notes: "..."                          # optional

  Each condition entry holds `run` (the run that made it) and the row's measures, unit
  in the key (a bare number counts as one sample):
      comparator_offset  offset_mv           |x| < max_abs_mv, exactly `samples` samples
      dnl                dnl_lsb             |x| < max_abs_lsb (one value a code)
      inl                inl_lsb             |x| < max_abs_lsb
      power              power_uw            x < max_uw
      conversion         conversion_time_s   x <= 1/sample_rate_sps (NaN if it never ends)
      level_shifter      high_fraction >= min_high_fraction, low_fraction <= max_low_fraction,
                         settle_s <= max_settle_s
      enob (stretch)     enob_bits >= min_bits
      low_voltage (str.) dnl_lsb |x| < dnl max_abs_lsb, conversion_time_s <= 1/sample_rate_sps
  A row is met only when its cell is marked built and the row passes on BOTH netlist
  views at every condition its `at` requires (section conditions): all six process
  corner x temperature pairs, or the single condition it names.

met_rows.yaml (committed): rows once met, never removed; CI fails when one is missed:

    comparator_offset: {runs: ["runs/comparator/mc_tt_0C", ...]}
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

import yaml

from . import checks, paths, spec

NETLIST_VIEWS = ("schematic", "extracted")
STATUS_FILE = "status.yaml"
MET_ROWS_FILE = "met_rows.yaml"


class UnmetError(ValueError):
    """The project's own status, figures or met-rows file is wrong: the list cannot be made."""


# --- how each row is judged --------------------------------------------------

@dataclass(frozen=True)
class Measure:
    key: str                  # name in a figures file, unit in the name
    judge: str                # "abs_max" | "max" | "min"
    limit: float
    strict: bool
    unit: str
    count: int | None = None  # samples required at each condition, if any

    def run(self, by_cond: dict[str, Any], required: list[str]) -> checks.Verdict:
        if self.judge == "abs_max":
            return checks.judge_abs_max(by_cond, self.limit, required, self.count, unit=self.unit)
        fn = checks.judge_max if self.judge == "max" else checks.judge_min
        return fn(by_cond, self.limit, required, self.count, strict=self.strict, unit=self.unit)


def row_measures(name: str) -> list[Measure]:
    """The measures of a row, limits read from the specification."""
    r = spec.any_row(name)
    period = 1.0 / float(spec.load()["architecture"]["sample_rate_sps"])
    if name == "comparator_offset":
        n = int(r["samples"])
        if n != spec.mc_samples():  # the row and monte_carlo must agree, or the count is ambiguous
            raise spec.SpecError(f"comparator_offset samples {n} != monte_carlo.samples {spec.mc_samples()}")
        return [Measure("offset_mv", "abs_max", float(r["max_abs_mv"]), True, "mV", n)]
    if name in ("dnl", "inl"):
        return [Measure(f"{name}_lsb", "abs_max", float(r["max_abs_lsb"]), True, "LSB")]
    if name == "power":
        return [Measure("power_uw", "max", float(r["max_uw"]), True, "uW")]
    if name == "conversion":
        return [Measure("conversion_time_s", "max", 1.0 / float(r["sample_rate_sps"]), False, "s")]
    if name == "level_shifter":
        return [Measure("high_fraction", "min", float(r["min_high_fraction"]), False, ""),
                Measure("low_fraction", "max", float(r["max_low_fraction"]), False, ""),
                Measure("settle_s", "max", float(r["max_settle_s"]), False, "s")]
    if name == "enob":
        return [Measure("enob_bits", "min", float(r["min_bits"]), False, "bits")]
    if name == "low_voltage":
        return [Measure("dnl_lsb", "abs_max", float(spec.row("dnl")["max_abs_lsb"]), True, "LSB"),
                Measure("conversion_time_s", "max", period, False, "s")]
    raise spec.SpecError(f"row {name!r}: the project has no rule to judge it")


# --- reading the project's files ---------------------------------------------

def _load_yaml(path: Path, what: str) -> Any:
    if not path.is_file():
        raise UnmetError(f"{what} not found: {path}")
    try:
        return yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise UnmetError(f"{what} garbled: {path}: {e}") from None


def _mapping(x: Any, where: str, allowed: set[str] | None = None) -> dict[str, Any]:
    if x is None:
        return {}
    if not isinstance(x, dict):
        raise UnmetError(f"{where}: expected a mapping, found {type(x).__name__}")
    if allowed is not None:
        extra = sorted(set(map(str, x)) - allowed)
        if extra:
            raise UnmetError(f"{where}: unknown key(s) {extra}; known: {sorted(allowed)}")
    return x


def _bool(x: Any, where: str) -> bool:
    if not isinstance(x, bool):
        raise UnmetError(f"{where}: expected true or false, found {x!r}")
    return x


def load_status(path: Path) -> dict[str, Any]:
    """status.yaml, loaded and checked."""
    return check_status(_load_yaml(path, "status file"), path)


def check_status(doc: Any, path: Path | str = STATUS_FILE) -> dict[str, Any]:
    """A status document, checked: every name must be one the specification has."""
    doc = _mapping(doc, str(path), {"cells", "rows", "faults", "views", "later_releases"})
    known = {
        "cells": set(spec.cells()),
        "rows": set(spec.binding_rows()) | set(spec.stretch_rows()),
        "faults": set(spec.planted_faults()),
        "views": set(spec.views()),
        "later_releases": set(spec.later_releases()),
    }
    for section, names in known.items():
        body = _mapping(doc.get(section), f"{path}: {section}")
        for name in body:
            if name not in names:
                raise UnmetError(f"{path}: unknown {section[:-1].replace('_', ' ')} {name!r}; "
                                 f"the specification has {sorted(names)}")
    for name, e in _mapping(doc.get("cells"), "cells").items():
        e = _mapping(e, f"{path}: cell {name}", {"built", "figures"})
        if _bool(e.get("built"), f"{path}: cell {name}: built") and not e.get("figures"):
            raise UnmetError(f"{path}: cell {name} is marked built but names no figures file")
    for name, cell in _mapping(doc.get("rows"), "rows").items():
        if cell not in known["cells"]:
            raise UnmetError(f"{path}: row {name} is held by unknown cell {cell!r}")
    for name, e in _mapping(doc.get("faults"), "faults").items():
        e = _mapping(e, f"{path}: fault {name}", {"built", "test"})
        if _bool(e.get("built"), f"{path}: fault {name}: built") and not e.get("test"):
            raise UnmetError(f"{path}: fault {name} is marked built but names no test")
    for name, e in _mapping(doc.get("views"), "views").items():
        e = _mapping(e, f"{path}: view {name}", {"built", "file"})
        if _bool(e.get("built"), f"{path}: view {name}: built") and not e.get("file"):
            raise UnmetError(f"{path}: view {name} is marked built but names no file")
    for name, e in _mapping(doc.get("later_releases"), "later_releases").items():
        _bool(_mapping(e, f"{path}: later release {name}", {"done"}).get("done"),
              f"{path}: later release {name}: done")
    return doc


def load_figures(path: Path, cell: str) -> dict[str, Any]:
    """A cell's figures file, loaded and checked."""
    return check_figures(_load_yaml(path, f"figures file of {cell}"), cell, path)


def check_figures(doc: Any, cell: str, path: Path | str = "figures") -> dict[str, Any]:
    """A figures document, checked for shape and names (values are judged later)."""
    doc = _mapping(doc, str(path),
                   {"block", "kit", "rows", "gates", "figures", "notes"})
    if doc.get("block") != cell:
        raise UnmetError(f"{path}: block is {doc.get('block')!r}, expected {cell!r}")
    if "kit" in doc:
        try:
            spec.check_kit(str(doc["kit"]))
        except spec.SpecError as e:
            raise UnmetError(f"{path}: {e}") from None
    known_rows = set(spec.binding_rows()) | set(spec.stretch_rows())
    for row, body in _mapping(doc.get("rows"), f"{path}: rows").items():
        if row not in known_rows:
            raise UnmetError(f"{path}: unknown row {row!r}")
        keys = {m.key for m in row_measures(row)} | {"run", "notes"}
        body = _mapping(body, f"{path}: {row}", {"views"})
        for view, vb in _mapping(body.get("views"), f"{path}: {row}: views").items():
            if view not in NETLIST_VIEWS:
                raise UnmetError(f"{path}: {row}: unknown netlist view {view!r}; known {list(NETLIST_VIEWS)}")
            vb = _mapping(vb, f"{path}: {row}: {view}", {"conditions"})
            for cond, entry in _mapping(vb.get("conditions"), f"{path}: {row}: {view}: conditions").items():
                try:
                    spec.parse_known_condition(str(cond))
                except spec.SpecError as e:
                    raise UnmetError(f"{path}: {row}: {view}: {e}") from None
                entry = _mapping(entry, f"{path}: {row}: {view}: {cond}", keys)
                if not isinstance(entry.get("run"), str) or not entry["run"]:
                    raise UnmetError(f"{path}: {row}: {view}: {cond}: no run named")
    gates = set(spec.signoff_gates())
    for g, e in _mapping(doc.get("gates"), f"{path}: gates").items():
        if g not in gates:
            raise UnmetError(f"{path}: unknown gate {g!r}; the specification has {sorted(gates)}")
        e = _mapping(e, f"{path}: gate {g}")
        _bool(e.get("passed"), f"{path}: gate {g}: passed")
    return doc


def load_met_rows(path: Path) -> dict[str, Any]:
    """met_rows.yaml: {row: {runs: [...]}}; binding rows only."""
    doc = _mapping(_load_yaml(path, "met-rows file"), str(path))
    for row, e in doc.items():
        if row not in spec.binding_rows():
            raise UnmetError(f"{path}: unknown binding row {row!r}")
        e = _mapping(e, f"{path}: {row}", {"runs"})
        if not isinstance(e.get("runs"), list) or not e["runs"]:
            raise UnmetError(f"{path}: {row}: no runs named")
    return doc


def _check_node_id(root: Path, node: str, where: str) -> None:
    """A pytest node id 'tests/x.py::test_y' whose file defines test_y."""
    parts = str(node).split("::")
    f = root / parts[0]
    name = re.sub(r"\[.*\]$", "", parts[-1]) if len(parts) > 1 else ""
    if not name or not f.is_file() or not re.search(rf"^\s*(def|class)\s+{re.escape(name)}\b",
                                                      f.read_text(), re.M):
        raise UnmetError(f"{where}: test {node!r} not found under {root}")


# --- the report ----------------------------------------------------------------

@dataclass
class Item:
    kind: str                 # row, cell, fault, view, later, stretch
    name: str
    met: bool
    reason: str = ""
    figure: str = ""          # the deciding figure found, '' when none
    runs: list[str] = field(default_factory=list)

    def line(self) -> str:
        s = f"  {self.kind:<7} {self.name:<34} {self.reason}"
        return s + (f"  [{self.figure}]" if self.figure else "")


@dataclass
class Report:
    items: list[Item]         # binding rows, cells, faults, views, later releases
    stretch: list[Item]

    @property
    def unmet(self) -> list[Item]:
        return [i for i in self.items if not i.met]

    def met_rows(self) -> dict[str, Item]:
        return {i.name: i for i in self.items if i.kind == "row" and i.met}


def judge_row(name: str, rows_doc: dict[str, Any] | None, cell: str | None, built: bool,
              kind: str = "row") -> Item:
    """Judge one row from the `rows` mapping of its cell's figures file."""
    body = (rows_doc or {}).get(name)
    if body is None:
        if not cell:
            why = "not built (no cell holds it in status.yaml)"
        elif not built:
            why = f"not built (cell {cell} not built)"
        else:
            why = f"not measured (no figures for it in {cell}'s figures file)"
        return Item(kind, name, False, why)
    required = [c.name for c in spec.row_conditions(name)]
    views = _mapping(body.get("views"), name)
    reasons, figures, runs = [], [], set()
    for view in NETLIST_VIEWS:
        conds = _mapping(views.get(view), f"{name}: {view}").get("conditions") or {}
        if not conds:
            reasons.append(f"{view}: not measured")
            continue
        runs |= {e["run"] for e in conds.values() if isinstance(e, dict) and e.get("run")}
        for m in row_measures(name):
            by_cond = {c: e[m.key] for c, e in conds.items() if m.key in e}
            v = m.run(by_cond, required)
            tag = view if len(row_measures(name)) == 1 else f"{view} {m.key}"
            if v.worst is not None:
                figures.append(f"{tag}: {v.where(m.unit)}")
            if not v.passed:
                have = len(required) - len(v.missing)
                bits = [f"measured at {have} of {len(required)} conditions"] if v.missing else []
                bits += [r for r in v.reasons if not r.startswith("missing condition")][:2]
                reasons.append(f"{tag}: " + "; ".join(bits))
    if not reasons and not built:
        reasons.append(f"figures pass but cell {cell} is not marked built")
    return Item(kind, name, not reasons, "; ".join(reasons) or "met", "; ".join(figures), sorted(runs))


def build_report(status: dict[str, Any], figures: dict[str, dict[str, Any]], root: Path) -> Report:
    """The list from a checked status and the loaded figures files (by cell)."""
    cells = _mapping(status.get("cells"), "cells")
    holder = _mapping(status.get("rows"), "rows")

    def row(name: str, kind: str) -> Item:
        cell = holder.get(name)
        built = bool(cell and (cells.get(cell) or {}).get("built"))
        rows_doc = (figures.get(cell) or {}).get("rows") if cell else None
        return judge_row(name, rows_doc, cell, built, kind)

    items = [row(r, "row") for r in spec.binding_rows()]
    for c in spec.cells():
        if not (cells.get(c) or {}).get("built"):
            items.append(Item("cell", c, False, "not built"))
            continue
        if c not in figures:
            raise UnmetError(f"cell {c} is marked built but its figures were not loaded")
        gates = _mapping(figures[c].get("gates"), c)
        bad = [f"{g} ({'missing' if g not in gates else 'failed'})"
               for g in spec.signoff_gates() if (gates.get(g) or {}).get("passed") is not True]
        items.append(Item("cell", c, not bad, f"marked built; gates not passed: {', '.join(bad)}" if bad else "built"))
    faults = _mapping(status.get("faults"), "faults")
    for f in spec.planted_faults():
        e = faults.get(f) or {}
        # one test, or a list where the fault has several terms (key_device_mis_sized: spec and lvs)
        tests = e.get("test") if isinstance(e.get("test"), list) else [e.get("test")]
        if e.get("built"):
            for t in tests:
                _check_node_id(root, t, f"fault {f}")
        items.append(Item("fault", f, bool(e.get("built")),
                          f"built, proved by {', '.join(tests)}" if e.get("built") else "not built"))
    views = _mapping(status.get("views"), "views")
    for v in spec.views():
        e = views.get(v) or {}
        if e.get("built") and not (root / e["file"]).is_file():
            raise UnmetError(f"view {v}: marked built but {e['file']} does not exist")
        items.append(Item("view", v, bool(e.get("built")), "built" if e.get("built") else "not built"))
    later = _mapping(status.get("later_releases"), "later_releases")
    for r in spec.later_releases():
        done = bool((later.get(r) or {}).get("done"))
        items.append(Item("later", r, done, "done" if done else "later release, not started"))
    stretch = [row(r, "stretch") for r in spec.stretch_rows()]
    return Report(items, stretch)


def collect(root: Path = paths.ROOT, status_path: Path | None = None) -> Report:
    """Read status.yaml and every figures file it names, then judge."""
    status = load_status(status_path or root / STATUS_FILE)
    figures: dict[str, dict[str, Any]] = {}
    for cell, e in _mapping(status.get("cells"), "cells").items():
        e = e or {}
        f = root / e["figures"] if e.get("figures") else None
        # a built cell's figures must be there; a not-built cell's are read if present
        if e.get("built") or (f is not None and f.exists()):
            if f is None:
                raise UnmetError(f"cell {cell}: no figures file named")
            figures[cell] = load_figures(f, cell)
    return build_report(status, figures, root)


def missed_rows(report: Report, met: dict[str, Any]) -> list[str]:
    """Rows in met_rows.yaml that are not met now (section ci, rows_once_met: fail CI)."""
    now = report.met_rows()
    return [r for r in met if r not in now]


def record_met(report: Report, path: Path) -> list[str]:
    """Add rows met now to met_rows.yaml (never removes one); returns the rows added."""
    met = load_met_rows(path) if path.exists() else {}
    added = [r for r, i in report.met_rows().items() if r not in met]
    for r in added:
        met[r] = {"runs": report.met_rows()[r].runs}
    if added:
        path.write_text(yaml.safe_dump(met, sort_keys=True))
    return added


def format_report(report: Report, missed: list[str]) -> str:
    d = spec.load()
    out = [f"yokeshift unmet list ({d['title']}, revision {d['revision']}, section ci: unmet_list)"]
    out += [i.line() for i in report.unmet]
    n = len(report.unmet)
    out.append(f"{n} unmet" if n else "nothing unmet: every row met, every cell, fault and view built")
    out.append("stretch (gates nothing):")
    out += [i.line() for i in report.stretch]
    out.append("rows once met and now missed: " + (", ".join(missed) if missed else "none"))
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m yokeshift.unmet", description=__doc__.split("\n")[0])
    ap.add_argument("--root", type=Path, default=paths.ROOT, help="project root (status.yaml, met_rows.yaml)")
    ap.add_argument("--record-met", action="store_true", help="add rows met now to met_rows.yaml")
    a = ap.parse_args(argv)
    try:
        report = collect(a.root)
        met_path = a.root / MET_ROWS_FILE
        missed = missed_rows(report, load_met_rows(met_path))
        print(format_report(report, missed))
        if a.record_met:
            print("recorded as met:", ", ".join(record_met(report, met_path)) or "none")
    except (UnmetError, spec.SpecError) as e:
        print(f"unmet: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
