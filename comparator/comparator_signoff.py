"""The comparator through every sign-off step, and its figures file and report.

    make signoff      -> all six corner x temperature pairs on the schematic and the extracted
                         netlist, both offset methods everywhere (mode "signoff")
    tests (CI)        -> the specification's ci_conditions on the schematic, tt on the
                         extracted netlist, the second method at tt on the schematic (mode "ci")

Every step writes into runs/<mode>/comparator/; the committed outputs are
comparator/comparator_figures.yaml (read by the unmet list) and comparator/comparator_report.md.
"""
from __future__ import annotations

import datetime
import platform
from pathlib import Path

import numpy as np
import yaml

from yokeshift import checks, netlist, paths, spec
from yokeshift.spec import Condition

from . import comparator_benches as benches

HERE = Path(__file__).resolve().parent
CELL = "comparator"
MODES = ("signoff", "ci")


def run_id(mode: str) -> str:
    """Names the run that made a figure: mode, date and host."""
    return f"{mode} {datetime.date.today().isoformat()} {platform.node()}"


def conditions(mode: str, view: str) -> list[Condition]:
    if mode not in MODES:
        raise ValueError(f"unknown mode {mode!r}: one of {MODES}")
    if mode == "signoff":
        return spec.all_conditions()
    return spec.ci_conditions() if view == "schematic" else [spec.typical()]


def schematic_netlist(workdir: Path) -> Path:
    """The schematic's netlist for the benches (xschem, with mult for mismatch scaling)."""
    from yokeshift import xschem
    return xschem.netlist(HERE / "comparator.sch", workdir, lvs=False)


def reference_netlist(workdir: Path) -> Path:
    """The device table as SPICE (used before a schematic exists and to cross-check it)."""
    out = workdir / "comparator_table.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist.spice_subckt(netlist.load_cell(CELL)))
    return out


def measure_view(dut: Path, conds: list[Condition], workdir: Path, second_method_at: list[Condition],
                 samples: int | None = None) -> dict:
    """Offset (both methods where asked), decision time and current at each condition."""
    out: dict = {}
    for c in conds:
        w = workdir / c.name
        first = benches.offset_mc(dut, c, w, samples)
        entry = {"offset_mv": first.offsets_mv, "at_bound": first.at_bound,
                 "decision_time_s": benches.decision_time(dut, c, w),
                 "current": benches.supply_current(dut, c, w)}
        if c in second_method_at:
            entry["offset_inn_mv"] = benches.offset_mc(dut, c, w, samples, drive="inn").offsets_mv
        out[c.name] = entry
    return out


def layout_gates(workdir: Path) -> dict:
    """DRC (both decks), LVS, guard rings and extraction of the comparator layout."""
    from . import comparator_layout_check
    return comparator_layout_check.signoff_layout(workdir)


def figures_doc(mode: str, meas: dict[str, dict], gates: dict, rid: str) -> dict:
    """The figures file (format: yokeshift/unmet.py docstring)."""
    rows = {"comparator_offset": {"views": {}}}
    figs: dict = {}
    for view, per_cond in meas.items():
        rows["comparator_offset"]["views"][view] = {"conditions": {
            c: {"run": f"{rid} {view} {c}", "offset_mv": [round(float(x), 5) for x in e["offset_mv"]]}
            for c, e in per_cond.items()}}
        for c, e in per_cond.items():
            f = figs.setdefault(view, {}).setdefault(c, {})
            f["decision_time_rise_s"] = e["decision_time_s"]["rise"]
            f["decision_time_fall_s"] = e["decision_time_s"]["fall"]
            f["idd_a"] = e["current"]["idd_a"]
            f["ibias_a"] = e["current"]["ibias_a"]
            f["power_w"] = spec.supply_v("vdda") * (e["current"]["idd_a"] + e["current"]["ibias_a"])
            if "offset_inn_mv" in e:
                f["offset_inn_mv"] = [round(float(x), 5) for x in e["offset_inn_mv"]]
    figs["mode"], figs["run"] = mode, rid
    return {"block": CELL, "kit": spec.kit(), "rows": rows,
            "gates": {k: {"passed": bool(v["passed"]), "run": f"{rid} {k}"} for k, v in gates.items()},
            "figures": figs}


def offset_verdicts(meas: dict[str, dict]) -> dict[str, checks.Verdict]:
    """The offset row judged on each view at the conditions measured there."""
    row = spec.row("comparator_offset")
    return {view: checks.judge_abs_max({c: e["offset_mv"] for c, e in per.items()}, float(row["max_abs_mv"]),
                                       required_conditions=list(per), required_count=int(row["samples"]), unit="mV")
            for view, per in meas.items()}


def method_disagreement_mv(meas: dict[str, dict]) -> dict[str, float]:
    """Largest |first - second method| per view and condition where both ran."""
    out = {}
    for view, per in meas.items():
        for c, e in per.items():
            if "offset_inn_mv" in e:
                a, b = np.array(e["offset_mv"]), np.array(e["offset_inn_mv"])
                out[f"{view} {c}"] = float(np.max(np.abs(a - b)))
    return out


def run(mode: str, samples: int | None = None) -> dict:
    """Run every step; return the figures document (also written under runs/)."""
    rid = run_id(mode)
    root = paths.run_dir(mode, CELL)
    sch = schematic_netlist(root / "schematic")
    gates = layout_gates(root / "layout")
    pex = Path(gates["extraction"]["netlist"])
    # the second offset method: everywhere at sign-off; in CI once, at typical on the schematic
    second_sch = [spec.typical()] if mode == "ci" else spec.all_conditions()
    second_pex = [] if mode == "ci" else spec.all_conditions()
    meas = {"schematic": measure_view(sch, conditions(mode, "schematic"), root / "sch", second_sch, samples),
            "extracted": measure_view(pex, conditions(mode, "extracted"), root / "pex", second_pex, samples)}
    verdicts = offset_verdicts(meas)
    t_bit = 1.0 / spec.clock_hz()
    dec_ok = all(v is not None and v <= t_bit for per in meas.values() for e in per.values()
                 for v in e["decision_time_s"].values())
    # section signoff: "figures met again on the extracted netlist"
    gates["extraction"]["passed"] = bool(gates["extraction"]["passed"] and verdicts["extracted"].passed and dec_ok)
    doc = figures_doc(mode, meas, gates, rid)
    doc["figures"]["method_disagreement_mv"] = method_disagreement_mv(meas)
    doc["figures"]["bit_time_s"] = t_bit
    doc["figures"]["layout"] = {k: {kk: vv for kk, vv in v.items() if kk != "passed"} for k, v in gates.items()}
    (root / "comparator_figures.yaml").write_text(yaml.safe_dump(doc, sort_keys=False, width=120))
    (root / "comparator_report.md").write_text(report(doc, meas, verdicts))
    return doc


def _fmt_t(v: float | None) -> str:
    return "no decision" if v is None else f"{v * 1e6:.2f} us"


def report(doc: dict, meas: dict[str, dict], verdicts: dict[str, checks.Verdict]) -> str:
    """The short committed report: each figure with its condition and the run that made it."""
    row = spec.row("comparator_offset")
    lim = float(row["max_abs_mv"])
    L = ["# comparator: sign-off report", "",
         f"Run: `{doc['figures']['run']}` (mode {doc['figures']['mode']}). Written by comparator/comparator_signoff.py; "
         "figures in comparator_figures.yaml. Limits from the yokeshift ADC specification, "
         "section binding_rows.comparator_offset (every sample of a 40-run fixed-seed Monte Carlo has "
         f"|corrected offset| < {lim} mV) and section architecture (a decision within one bit cycle, "
         f"1/clock_hz = {doc['figures']['bit_time_s'] * 1e6:.3f} us).", "",
         "## Corrected offset (bisection on inp at the 8th bit cycle; 40 samples, fixed seeds)", "",
         "| view | condition | max abs (mV) | mean (mV) | std (mV) | 2nd method max diff (mV) | verdict |",
         "|---|---|---|---|---|---|---|"]
    dis = doc["figures"]["method_disagreement_mv"]
    for view, per in meas.items():
        for c, e in per.items():
            a = np.array(e["offset_mv"])
            ok = bool(np.all(np.abs(a) < lim))
            d = dis.get(f"{view} {c}")
            L.append(f"| {view} | {c} | {np.max(np.abs(a)):.3f} | {a.mean():.3f} | {a.std():.3f} | "
                     f"{'-' if d is None else f'{d:.3f}'} | {'pass' if ok else 'FAIL'} |")
    L += ["", "Row verdict per view: " + ", ".join(f"{v}: {'met' if r.passed else 'not met'} (worst "
          f"{r.worst} mV at {r.worst_condition})" for v, r in verdicts.items()), "",
          "## Decision time (half-LSB overdrive after a vref/4 input of the other sign; nominal models)", "",
          "| view | condition | rising | falling | supply current vdda | reference | power |",
          "|---|---|---|---|---|---|---|"]
    for view, per in meas.items():
        for c in per:
            f = doc["figures"][view][c]
            L.append(f"| {view} | {c} | {_fmt_t(f['decision_time_rise_s'])} | {_fmt_t(f['decision_time_fall_s'])} | "
                     f"{f['idd_a'] * 1e9:.1f} nA | {f['ibias_a'] * 1e9:.1f} nA | {f['power_w'] * 1e9:.1f} nW |")
    L += ["", "## Layout gates", ""]
    for k, v in doc["figures"]["layout"].items():
        L.append(f"- {k}: {'pass' if doc['gates'].get(k, {}).get('passed') else 'FAIL'}: "
                 + "; ".join(f"{kk} {vv}" for kk, vv in v.items() if not isinstance(vv, (dict, list))))
    L += ["", "## What was run and what was not", "",
          "- Run: every step above at the conditions listed ("
          + "; ".join(f"{v}: " + ", ".join(per) for v, per in meas.items()) + ").",
          "- Not run here: conditions not listed above; the comparator inside the ADC (adc_top is not built).",
          "- The reference current (ibias pin) is a bench source; its current is counted in the power column.", ""]
    return "\n".join(L)


def main(argv: list[str] | None = None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--mode", choices=MODES, default="signoff")
    a = ap.parse_args(argv)
    run(a.mode)
    root = paths.RUNS / a.mode / CELL
    if a.mode == "signoff":
        (HERE / "comparator_figures.yaml").write_text((root / "comparator_figures.yaml").read_text())
        (HERE / "comparator_report.md").write_text((root / "comparator_report.md").read_text())
    print((root / "comparator_report.md").read_text())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
