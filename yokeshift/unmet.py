"""The unmet list: one list of everything release 1 still lacks.

    python -m yokeshift.unmet [--root DIR] [--record-met] [--no-ci-figures] [--runs DIR]

Prints, as one list (yokeshift ADC specification, section ci, unmet_list):
  (a) every binding row (section binding_rows) and every cell budget (section
  cell_budgets) not met, with its worst figures, each beside the run that made it;
  (b) every cross-check of a figures file not passed; (c) every miss of CI's own figures
  (below), marked ci-row, ci-budget or ci-check; (d) every cell (section cells) not built;
  (e) every planted fault (section planted_faults) not built, and every miss a fault lists
  (a view that does not catch it); (f) every hand-over view (section views) not built;
  (g) the later releases (section later_releases) not done.
Stretch rows (section stretch_rows) follow separately under "stretch (gates nothing)".
Then the rows and budgets of met_rows.yaml that are missed now, in the committed figures
or in CI's. Exit 0 whatever is unmet; exit 2 on an error in the project's own files
(unknown name, missing or garbled file, malformed entry).

status.yaml (repo root, committed) -- the project's own account:

    cells:                    # every name a spec cell; a cell left out is not built
      comparator: {built: false, figures: comparator/comparator_figures.yaml}
    rows:                     # which cell's figures file holds each binding or stretch row
      comparator_offset: comparator
      dnl: {cell: cdac, pending: "transistor-level conversions at the major-carry codes"}
                              # a row whose method has a part no figures file holds yet: its
                              # figures are judged and printed, and it stays unmet with the
                              # pending part as its reason (never recorded as met)
    budgets:                  # which cell's figures file holds each cell budget
      comparator_decision: comparator   # a cell name, or {cell: NAME, pending: TEXT} as for rows
      power_share: {comparator: comparator, dac_switches: dac_switches, sar_logic: sar_logic,
                    level_shifter: level_shifter}
                              # judged per cell: {share: cell} for every share of power_share.max_uw,
                              # each held by its own cell (its figures file carries its own power_uw),
                              # listed one item a share: power_share.comparator, ... A share left
                              # out, an unknown share or cell, or a share held by another cell is an
                              # error.
    faults:                   # built: true needs the pytest node id that proves it
      offset_capacitor_shrunk:
        built: true
        test: "tests/test_faults.py::test_offset_cap"      # or a list of node ids
        misses: ["schematic view: ..."]  # optional: views that do not catch it, each listed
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
    budgets:                              # shaped like rows
      comparator_decision:
        views:
          schematic:
            conditions:
              tt_0C: {run: "signoff@3f2a1bc schematic tt_0C", decision_time_rise_s: 1.2e-06,
                      decision_time_fall_s: .nan}
          extracted: {conditions: {...}}
      power_share:                        # the file's own cell's power, at the budget's `at`: tt_37C
                                          # (a figure at tt_27C never stands in for it; if given,
                                          # it is judged too, as every figure given is)
        views:
          schematic:
            conditions:
              tt_37C: {run: "signoff@3f2a1bc schematic tt_37C", power_uw: 0.41}
          extracted: {conditions: {tt_37C: {...}}}
    cross_checks:                         # optional; each needs passed (true/false), run, detail
      offset_second_method: {passed: false, run: "signoff@3f2a1bc", detail: "16 of 40 samples differ"}
    gates:                                # one per sign-off gate
      drc: {passed: true, run: "runs/comparator/drc"}
      lvs: {passed: true, run: "..."}
      extraction: {passed: true, run: "..."}
      layout_check: {passed: true, run: "..."}
    figures: {...}                        # free-form, printed nowhere, judged never
    notes: "..."                          # optional

  Each condition entry holds `run` (the run that made it) and the measures, unit in the
  key, each a number (NaN allowed: it fails) or a list of numbers; a bare number counts as
  one sample, and any other value (a text, null, true) is an error:
      comparator_offset  offset_mv           |x| < max_abs_mv, exactly `samples` samples
      dnl                dnl_lsb             |x| < max_abs_lsb (one value a code, from code 1)
      inl                inl_lsb             |x| < max_abs_lsb (one value a code, from code 1)
      power              power_uw            x < max_uw
      conversion         conversion_time_s   x <= 1/sample_rate_sps (NaN if it never ends)
      level_shifter      high_fraction >= min_high_fraction, low_fraction <= max_low_fraction,
                         settle_s <= max_settle_s
      enob (stretch)     enob_bits >= min_bits
      low_voltage (str.) dnl_lsb |x| < dnl max_abs_lsb, conversion_time_s <= 1/sample_rate_sps
      comparator_decision (budget)
                         decision_time_rise_s and decision_time_fall_s, each
                         <= max_fraction_of_bit_cycle / clock_hz (NaN: no decision in the cycle),
                         the input settling as its input_settling says (the bench's part)
      power_share (budget, per cell: item power_share.<cell>)
                         power_uw            x <= max_uw[<cell>] ("stays within its share"): average
                                             power over whole conversions, all the cell's supplies
      dac_settling (budget)
                         residue_fraction_of_half_lsb  |x| <= max_residue_fraction_of_half_lsb: the
                                             top plate's distance from its final value, in half LSBs,
                                             read within_fraction_of_bit_cycle of a bit cycle after
                                             the MSB step (spec.dac_settling_time_s)
      sampling (budget)  error_lsb           |x| <= max_error_lsb ("within a quarter LSB"), exactly
                                             one value an input, in order 0, vref/2, vref (inputs 1-3)
      hold (budget)      drift_lsb           |x| < max_drift_lsb ("less than a quarter LSB"), exactly
                                             one value an input, in order 0, vref/2, vref (inputs 1-3)
  A row or budget is met only when its cell is marked built and it passes on BOTH netlist
  views at every condition its `at` requires (section conditions): all six process
  corner x temperature pairs, or the single condition it names; rows dnl and inl also at
  the capacitor corners (conditions.capacitor_corners). A cross-check not passed is
  listed as <cell>.<name> with its detail and run.

CI's figures: runs/ci/<cell>/<cell>_figures.yaml under the runs folder (paths.RUNS for the
project root, <root>/runs for another root, or --runs), written by CI in the same format at
the specification's ci_conditions on both views. When it exists for a built cell, every
binding row and budget that cell holds is judged from it too -- at the ci_conditions where
the row holds at every corner x temperature (and at the capacitor corners for the rows
conditions.capacitor_corners names), else at the condition the row names -- with
its cross_checks; each miss is its own item. A garbled CI figures file is an error.
--no-ci-figures (collect(..., ci_figures=False)) leaves CI's figures out.

met_rows.yaml (committed): binding rows and cell budgets once met, never removed; CI
fails when one is missed (in the committed figures or in CI's). power_share is recorded a
share at a time, by its item name:

    comparator_offset: {runs: ["runs/comparator/mc_tt_0C", ...]}
    power_share.comparator: {runs: ["signoff@3f2a1bc schematic tt_37C", ...]}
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
CROSS_CHECK_KEYS = ("passed", "run", "detail")
NO_DECISION = "no decision within the cycle"
NEVER_ENDS = "the conversion never ended"
PER_CELL = "power_share"      # the cell budget judged per cell: one item a share, power_share.<cell>
# the inputs sections sampling and hold name in their limits; a figure holds one value each, in this order
SAMPLED_INPUTS = ("0", "vref/2", "vref")


class UnmetError(ValueError):
    """The project's own status, figures or met-rows file is wrong: the list cannot be made."""


def ci_figures_path(runs: Path, cell: str) -> Path:
    """Where CI writes a cell's figures file."""
    return runs / "ci" / cell / f"{cell}_figures.yaml"


# --- how each row and budget is judged ------------------------------------------

@dataclass(frozen=True)
class Measure:
    key: str                  # name in a figures file, unit in the name
    judge: str                # "abs_max" | "max" | "min"
    limit: float
    strict: bool
    unit: str
    count: int | None = None  # samples required at each condition, if any
    nan_means: str | None = None   # what a NaN stands for, where it has a meaning
    item: str = "sample"      # what one entry of a list is: "code" for dnl and inl
    first: int = 0            # the number of a list's first entry (dnl and inl: code 1)

    def run(self, by_cond: dict[str, Any], required: list[str]) -> checks.Verdict:
        if self.judge == "abs_max":
            return checks.judge_abs_max(by_cond, self.limit, required, self.count, unit=self.unit,
                                        nan_means=self.nan_means, item=self.item, first=self.first,
                                        strict=self.strict)
        fn = checks.judge_max if self.judge == "max" else checks.judge_min
        return fn(by_cond, self.limit, required, self.count, strict=self.strict, unit=self.unit,
                  nan_means=self.nan_means)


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
        # one value a code, from code 1 (DNL: codes 1..254, INL: transitions 1..255)
        return [Measure(f"{name}_lsb", "abs_max", float(r["max_abs_lsb"]), True, "LSB", item="code", first=1)]
    if name == "power":
        return [Measure("power_uw", "max", float(r["max_uw"]), True, "uW")]
    if name == "conversion":
        return [Measure("conversion_time_s", "max", 1.0 / float(r["sample_rate_sps"]), False, "s",
                        nan_means=NEVER_ENDS)]
    if name == "level_shifter":
        return [Measure("high_fraction", "min", float(r["min_high_fraction"]), False, ""),
                Measure("low_fraction", "max", float(r["max_low_fraction"]), False, ""),
                Measure("settle_s", "max", float(r["max_settle_s"]), False, "s")]
    if name == "enob":
        return [Measure("enob_bits", "min", float(r["min_bits"]), False, "bits")]
    if name == "low_voltage":
        return [Measure("dnl_lsb", "abs_max", float(spec.row("dnl")["max_abs_lsb"]), True, "LSB"),
                Measure("conversion_time_s", "max", period, False, "s", nan_means=NEVER_ENDS)]
    raise spec.SpecError(f"row {name!r}: the project has no rule to judge it")


def budget_items() -> list[str]:
    """The budgets' names on the list: each cell budget, and power_share once a share
    ('power_share.comparator'), in the specification's order."""
    out: list[str] = []
    for b in spec.cell_budgets():
        out += [f"{b}.{c}" for c in spec.power_shares()] if b == PER_CELL else [b]
    return out


def budget_of(item: str) -> str:
    """The cell budget of a budget item ('power_share.comparator' -> 'power_share')."""
    return item.split(".", 1)[0]


def budget_measures(name: str) -> list[Measure]:
    """The measures of a budget item (budget_items), limits read from the specification."""
    budget, _, share = name.partition(".")
    b = spec.cell_budget(budget)
    if budget == PER_CELL:
        shares = spec.power_shares()
        if share not in shares:
            raise spec.SpecError(f"cell budget {name!r}: {PER_CELL} is judged per cell; "
                                 f"the specification has {[f'{PER_CELL}.{c}' for c in shares]}")
        # "stays within its share": at the share passes
        return [Measure("power_uw", "max", shares[share], False, "uW")]
    if share:
        raise spec.SpecError(f"cell budget {name!r}: {budget} is not judged per cell")
    if name == "comparator_decision":
        # "within half a bit cycle, rising and falling": each edge on its own
        limit = float(b["max_fraction_of_bit_cycle"]) / spec.clock_hz()
        return [Measure(f"decision_time_{edge}_s", "max", limit, False, "s", nan_means=NO_DECISION)
                for edge in ("rise", "fall")]
    if name == "dac_settling":
        # "within 1 % of half an LSB of its final value": the residue of either sign, at the limit passes
        return [Measure("residue_fraction_of_half_lsb", "abs_max", float(b["max_residue_fraction_of_half_lsb"]),
                        False, "half-LSB")]
    if name == "sampling":
        # "within a quarter LSB of its final value": either sign, at the limit passes; one value an input
        return [Measure("error_lsb", "abs_max", float(b["max_error_lsb"]), False, "LSB",
                        len(SAMPLED_INPUTS), item="input", first=1)]
    if name == "hold":
        # "changes by less than a quarter LSB": either sign, strict; one value an input
        return [Measure("drift_lsb", "abs_max", float(b["max_drift_lsb"]), True, "LSB",
                        len(SAMPLED_INPUTS), item="input", first=1)]
    raise spec.SpecError(f"cell budget {name!r}: the project has no rule to judge it")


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


def _text(x: Any, where: str) -> str:
    if not isinstance(x, str) or not x.strip():
        raise UnmetError(f"{where}: expected a non-empty text, found {x!r}")
    return x


def holder_cell(held: Any, where: str) -> str:
    """The cell of a rows/budgets entry: a cell name, or {cell: NAME, pending: TEXT}."""
    if isinstance(held, dict):
        held = _mapping(held, where, {"cell", "pending"})
        _text(held.get("pending"), f"{where}: pending")
        return _text(held.get("cell"), f"{where}: cell")
    return _text(held, where)


def pending_part(held: Any) -> str:
    """The part of a row's method still to come ('' when none), from its rows entry."""
    return held.get("pending", "") if isinstance(held, dict) else ""


def share_holders(held: Any, where: str) -> dict[str, str]:
    """budgets.power_share of status.yaml: {share: cell} for every share of the specification,
    each held by its own cell (a figures file carries its own cell's power_uw); returns
    {budget item: cell}."""
    shares = spec.power_shares()
    if not isinstance(held, dict):
        raise UnmetError(f"{where}: judged per cell: expected {{share: cell}} for the shares {list(shares)}, "
                         f"found {held!r}")
    for share in held:
        if share not in shares:
            raise UnmetError(f"{where}: unknown share {share!r}; the specification has shares of {list(shares)}")
    for share in shares:
        if share not in held:
            raise UnmetError(f"{where}: share {share} is held by no cell")
        cell = _text(held[share], f"{where}: {share}")
        if cell not in spec.cells():
            raise UnmetError(f"{where}: share {share} is held by unknown cell {cell!r}")
        if cell != share:
            raise UnmetError(f"{where}: share {share} is held by {cell}; each share is held by its own cell")
    return {f"{PER_CELL}.{s}": held[s] for s in shares}


def budget_holders(status: dict[str, Any]) -> dict[str, str]:
    """{budget item: cell} from a checked status (power_share once a share)."""
    out: dict[str, str] = {}
    for b, held in _mapping(status.get("budgets"), "budgets").items():
        if b == PER_CELL:
            out |= share_holders(held, f"budgets: {b}")
        else:
            out[b] = holder_cell(held, f"budgets: {b}")
    return out


def load_status(path: Path) -> dict[str, Any]:
    """status.yaml, loaded and checked."""
    return check_status(_load_yaml(path, "status file"), path)


def check_status(doc: Any, path: Path | str = STATUS_FILE) -> dict[str, Any]:
    """A status document, checked: every name must be one the specification has."""
    doc = _mapping(doc, str(path), {"cells", "rows", "budgets", "faults", "views", "later_releases"})
    known = {
        "cells": set(spec.cells()),
        "rows": set(spec.binding_rows()) | set(spec.stretch_rows()),
        "budgets": set(spec.cell_budgets()),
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
    for section in ("rows", "budgets"):
        for name, held in _mapping(doc.get(section), section).items():
            if section == "budgets" and name == PER_CELL:
                share_holders(held, f"{path}: budget {name}")
                continue
            cell = holder_cell(held, f"{path}: {section[:-1]} {name}")
            if cell not in known["cells"]:
                raise UnmetError(f"{path}: {section[:-1]} {name} is held by unknown cell {cell!r}")
    for name, e in _mapping(doc.get("faults"), "faults").items():
        e = _mapping(e, f"{path}: fault {name}", {"built", "test", "misses"})
        if _bool(e.get("built"), f"{path}: fault {name}: built") and not e.get("test"):
            raise UnmetError(f"{path}: fault {name} is marked built but names no test")
        if "misses" in e:
            if not isinstance(e["misses"], list) or not e["misses"]:
                raise UnmetError(f"{path}: fault {name}: misses must be a list of texts, found {e['misses']!r}")
            for m in e["misses"]:
                _text(m, f"{path}: fault {name}: misses")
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


def _figure(x: Any) -> bool:
    def number(v: Any) -> bool:
        return isinstance(v, (int, float)) and not isinstance(v, bool)
    return number(x) or (isinstance(x, list) and all(map(number, x)))


def _check_measured(section: Any, where: str, measures_of: dict[str, list[Measure]]) -> None:
    """The `rows` or `budgets` section of a figures file: names, views, conditions, keys, runs."""
    for name, body in _mapping(section, where).items():
        if name not in measures_of:
            raise UnmetError(f"{where}: unknown name {name!r}; known {sorted(measures_of)}")
        keys = {m.key for m in measures_of[name]} | {"run", "notes"}
        body = _mapping(body, f"{where}: {name}", {"views"})
        for view, vb in _mapping(body.get("views"), f"{where}: {name}: views").items():
            if view not in NETLIST_VIEWS:
                raise UnmetError(f"{where}: {name}: unknown netlist view {view!r}; known {list(NETLIST_VIEWS)}")
            vb = _mapping(vb, f"{where}: {name}: {view}", {"conditions"})
            for cond, entry in _mapping(vb.get("conditions"), f"{where}: {name}: {view}: conditions").items():
                try:
                    spec.parse_known_condition(str(cond))
                except spec.SpecError as e:
                    raise UnmetError(f"{where}: {name}: {view}: {e}") from None
                entry = _mapping(entry, f"{where}: {name}: {view}: {cond}", keys)
                if not isinstance(entry.get("run"), str) or not entry["run"]:
                    raise UnmetError(f"{where}: {name}: {view}: {cond}: no run named")
                for m in measures_of[name]:
                    # a value no judge can read is a garbled file, not a figure (NaN is a number)
                    if m.key in entry and not _figure(entry[m.key]):
                        raise UnmetError(f"{where}: {name}: {view}: {cond}: {m.key} is not a number or a list "
                                         f"of numbers: {entry[m.key]!r}")


def check_figures(doc: Any, cell: str, path: Path | str = "figures") -> dict[str, Any]:
    """A figures document, checked for shape and names (values are judged later)."""
    doc = _mapping(doc, str(path),
                   {"block", "kit", "rows", "budgets", "cross_checks", "gates", "figures", "notes"})
    if doc.get("block") != cell:
        raise UnmetError(f"{path}: block is {doc.get('block')!r}, expected {cell!r}")
    if "kit" in doc:
        try:
            spec.check_kit(str(doc["kit"]))
        except spec.SpecError as e:
            raise UnmetError(f"{path}: {e}") from None
    _check_measured(doc.get("rows"), f"{path}: rows",
                    {r: row_measures(r) for r in spec.binding_rows() + spec.stretch_rows()})
    # power_share's shares share one key (power_uw): the section is named by the budget
    _check_measured(doc.get("budgets"), f"{path}: budgets",
                    {budget_of(b): budget_measures(b) for b in budget_items()})
    for name, e in _mapping(doc.get("cross_checks"), f"{path}: cross_checks").items():
        where = f"{path}: cross check {name}"
        e = _mapping(e, where, set(CROSS_CHECK_KEYS))
        _bool(e.get("passed"), f"{where}: passed")
        _text(e.get("run"), f"{where}: run")
        _text(e.get("detail"), f"{where}: detail")
    gates = set(spec.signoff_gates())
    for g, e in _mapping(doc.get("gates"), f"{path}: gates").items():
        if g not in gates:
            raise UnmetError(f"{path}: unknown gate {g!r}; the specification has {sorted(gates)}")
        e = _mapping(e, f"{path}: gate {g}")
        _bool(e.get("passed"), f"{path}: gate {g}: passed")
    return doc


def load_met_rows(path: Path) -> dict[str, Any]:
    """met_rows.yaml: {row or budget: {runs: [...]}}; binding rows and budget items only
    (power_share once a share: power_share.comparator)."""
    doc = _mapping(_load_yaml(path, "met-rows file"), str(path))
    for row, e in doc.items():
        if row not in spec.binding_rows() and row not in budget_items():
            raise UnmetError(f"{path}: unknown binding row or cell budget {row!r}")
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
    # row, budget, check, ci-row, ci-budget, ci-check, cell, fault, miss, view, later, stretch
    kind: str
    name: str
    met: bool
    reason: str = ""
    figure: str = ""          # the deciding figures found, each with its run; '' when none
    runs: list[str] = field(default_factory=list)

    def line(self) -> str:
        s = f"  {self.kind:<9} {self.name:<34} {self.reason}"
        return s + (f"  [{self.figure}]" if self.figure else "")


@dataclass
class Report:
    items: list[Item]         # rows, budgets, cross-checks, CI's, cells, faults, misses, views, later
    stretch: list[Item]

    @property
    def unmet(self) -> list[Item]:
        return [i for i in self.items if not i.met]

    def met_rows(self) -> dict[str, Item]:
        """Binding rows and cell budgets met now in the committed figures."""
        return {i.name: i for i in self.items if i.kind in ("row", "budget") and i.met}

    def ci_missed(self) -> set[str]:
        """Binding rows and cell budgets that CI's figures miss."""
        return {i.name for i in self.items if i.kind in ("ci-row", "ci-budget") and not i.met}


def _with_run(reason: str, conds: dict[str, Any]) -> str:
    """A judge's reason ('ss_0C: ...', 'ss_0C sample 3: ...') with the run of its condition."""
    cond = reason.split(":")[0].split(" ")[0]
    return f"{reason} (run {conds[cond]['run']})" if cond in conds else reason


def judge(name: str, kind: str, body: Any, measures: list[Measure], required: list[spec.Condition],
          unbuilt_why: str = "", not_built_note: str = "") -> Item:
    """Judge one row or budget from its entry in a figures file (None if it has none).

    unbuilt_why is the reason when there is no entry; not_built_note, if given, keeps an
    entry that passes from counting as met (its cell is not marked built)."""
    if body is None:
        return Item(kind, name, False, unbuilt_why)
    names = [c.name for c in required]
    views = _mapping(body.get("views"), name)
    reasons, figures, runs = [], [], set()
    for view in NETLIST_VIEWS:
        conds = _mapping(views.get(view), f"{name}: {view}").get("conditions") or {}
        if not conds:
            reasons.append(f"{view}: not measured")
            continue
        runs |= {e["run"] for e in conds.values() if isinstance(e, dict) and e.get("run")}
        for m in measures:
            v = m.run({c: e[m.key] for c, e in conds.items() if m.key in e}, names)
            tag = view if len(measures) == 1 else f"{view} {m.key}"
            if v.worst is not None:
                figures.append(f"{tag}: {v.where(m.unit)} (run {conds[v.worst_condition]['run']})")
            if not v.passed:
                have = len(names) - len(v.missing)
                bits = [f"measured at {have} of {len(names)} conditions"] if v.missing else []
                bits += [_with_run(r, conds) for r in v.reasons if not r.startswith("missing condition")][:2]
                reasons.append(f"{tag}: " + "; ".join(bits))
    if not reasons and not_built_note:
        reasons.append(not_built_note)
    return Item(kind, name, not reasons, "; ".join(reasons) or "met", "; ".join(figures), sorted(runs))


def with_pending(item: Item, pending: str) -> Item:
    """A row whose method still lacks a part stays unmet, its figures printed, the part named."""
    if not pending:
        return item
    what = "its figures pass" if item.met else item.reason
    item.met = False
    item.reason = f"{what}; still to come: {pending}"
    return item


def _cross_check_items(cell: str, doc: dict[str, Any], kind: str, prefix: str = "") -> list[Item]:
    return [Item(kind, f"{cell}.{n}", e["passed"], prefix + ("passed: " if e["passed"] else "not passed: ")
                 + e["detail"], f"run {e['run']}", [e["run"]])
            for n, e in _mapping(doc.get("cross_checks"), cell).items()]


def _ci_items(cell: str, doc: dict[str, Any], holder: dict[str, str], budget_holder: dict[str, str]) -> list[Item]:
    """The rows and budgets a built cell holds, and its cross-checks, judged from CI's figures."""
    def ci_required(at: Any, own: list[spec.Condition], name: str = "") -> list[spec.Condition]:
        # CI holds at the ci_conditions what holds at every pair (and at the capacitor corners the
        # rows of conditions.capacitor_corners); a single-condition row at its own
        if at != spec.EVERY_PAIR:
            return own
        cc = spec.capacitor_corners()
        return spec.ci_conditions() + (cc.conditions if name in cc.rows else [])

    prefix = f"CI's figures of {cell}: "
    missing = "not measured (no figures for it)"
    items = []
    for r in spec.binding_rows():
        if holder.get(r) == cell:
            items.append(judge(r, "ci-row", (doc.get("rows") or {}).get(r), row_measures(r),
                               ci_required(spec.row(r)["at"], spec.row_conditions(r), r), missing))
    for b in budget_items():
        if budget_holder.get(b) == cell:
            items.append(judge(b, "ci-budget", (doc.get("budgets") or {}).get(budget_of(b)), budget_measures(b),
                               ci_required(spec.cell_budget(budget_of(b))["at"], spec.budget_conditions(budget_of(b))),
                               missing))
    for it in items:
        it.reason = prefix + it.reason
    return items + _cross_check_items(cell, doc, "ci-check", prefix)


def build_report(status: dict[str, Any], figures: dict[str, dict[str, Any]], root: Path,
                 ci_figures: dict[str, dict[str, Any]] | None = None) -> Report:
    """The list from a checked status, the loaded figures files (by cell) and CI's loaded
    figures files (by cell; only those of built cells are judged)."""
    cells = _mapping(status.get("cells"), "cells")
    row_entries = _mapping(status.get("rows"), "rows")
    holder = {r: holder_cell(e, f"rows: {r}") for r, e in row_entries.items()}
    budget_entries = _mapping(status.get("budgets"), "budgets")
    budget_holder = budget_holders(status)

    def built(cell: str | None) -> bool:
        return bool(cell and (cells.get(cell) or {}).get("built"))

    def measured(name: str, kind: str, section: str, cell: str | None, measures: list[Measure],
                 required: list[spec.Condition], key: str | None = None) -> Item:
        """`key`: the name in the figures file, when not the item's (power_share.comparator: power_share)."""
        if not cell:
            why = "not built (no cell holds it in status.yaml)"
        elif not built(cell):
            why = f"not built (cell {cell} not built)"
        else:
            why = f"not measured (no figures for it in {cell}'s figures file)"
        body = ((figures.get(cell) or {}).get(section) or {}).get(key or name) if cell else None
        note = "" if built(cell) else f"figures pass but cell {cell} is not marked built"
        return judge(name, kind, body, measures, required, why, note)

    items = [with_pending(measured(r, "row", "rows", holder.get(r), row_measures(r), spec.row_conditions(r)),
                          pending_part(row_entries.get(r)))
             for r in spec.binding_rows()]
    # a budget entry may name a pending part as a row's may; it keeps the budget unmet too
    items += [with_pending(measured(b, "budget", "budgets", budget_holder.get(b), budget_measures(b),
                                    spec.budget_conditions(budget_of(b)), budget_of(b)),
                           pending_part(budget_entries.get(b)))
              for b in budget_items()]
    for c in spec.cells():
        if c in figures:
            items += _cross_check_items(c, figures[c], "check")
    for c in spec.cells():
        if built(c) and c in (ci_figures or {}):
            items += _ci_items(c, ci_figures[c], holder, budget_holder)
    for c in spec.cells():
        if not built(c):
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
        items += [Item("miss", f, False, m) for m in e.get("misses") or []]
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
    stretch = [measured(r, "stretch", "rows", holder.get(r), row_measures(r), spec.row_conditions(r))
               for r in spec.stretch_rows()]
    return Report(items, stretch)


def collect(root: Path = paths.ROOT, status_path: Path | None = None, ci_figures: bool = True,
            runs: Path | None = None) -> Report:
    """Read status.yaml, every figures file it names and (unless ci_figures is False) CI's
    figures of each built cell from `runs` (default: paths.RUNS for the project root,
    <root>/runs for another root), then judge."""
    status = load_status(status_path or root / STATUS_FILE)
    if runs is None:
        runs = paths.RUNS if Path(root).resolve() == paths.ROOT else Path(root) / "runs"
    figures: dict[str, dict[str, Any]] = {}
    ci: dict[str, dict[str, Any]] = {}
    for cell, e in _mapping(status.get("cells"), "cells").items():
        e = e or {}
        f = root / e["figures"] if e.get("figures") else None
        # a built cell's figures must be there; a not-built cell's are read if present
        if e.get("built") or (f is not None and f.exists()):
            if f is None:
                raise UnmetError(f"cell {cell}: no figures file named")
            figures[cell] = load_figures(f, cell)
        ci_path = ci_figures_path(runs, cell)
        if ci_figures and e.get("built") and ci_path.exists():
            ci[cell] = check_figures(_load_yaml(ci_path, f"CI's figures file of {cell}"), cell, ci_path)
    return build_report(status, figures, root, ci)


def missed_rows(report: Report, met: dict[str, Any]) -> list[str]:
    """Rows and budgets in met_rows.yaml not met now, in the committed figures or in CI's
    (section ci, rows_once_met: fail CI)."""
    now, ci_missed = report.met_rows(), report.ci_missed()
    return [r for r in met if r not in now or r in ci_missed]


def record_met(report: Report, path: Path) -> list[str]:
    """Add rows and budgets met now to met_rows.yaml (never removes one); returns those added."""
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
    out.append(f"{n} unmet" if n else
               "nothing unmet: every row and budget met, every cell, fault and view built")
    out.append("stretch (gates nothing):")
    out += [i.line() for i in report.stretch]
    out.append("rows once met and now missed: " + (", ".join(missed) if missed else "none"))
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m yokeshift.unmet", description=__doc__.split("\n")[0])
    ap.add_argument("--root", type=Path, default=paths.ROOT, help="project root (status.yaml, met_rows.yaml)")
    ap.add_argument("--record-met", action="store_true", help="add rows and budgets met now to met_rows.yaml")
    ap.add_argument("--no-ci-figures", action="store_true", help="leave CI's figures (runs/ci/<cell>/) out")
    ap.add_argument("--runs", type=Path, default=None,
                    help="runs folder holding CI's figures (default: the root's runs folder)")
    a = ap.parse_args(argv)
    try:
        report = collect(a.root, ci_figures=not a.no_ci_figures, runs=a.runs)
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
