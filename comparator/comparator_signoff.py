"""The comparator through every sign-off step, and its figures file and report.

    make signoff      -> all six corner x temperature pairs and the ci_conditions (typical) on the
                         schematic and the extracted netlist, both offset methods everywhere
                         (mode "signoff")
    tests (CI)        -> the specification's ci_conditions on the schematic and the extracted
                         netlist; the second offset method on a short fixed-seed Monte Carlo at
                         the typical condition on the schematic (mode "ci")

Every step writes into runs/<mode>/comparator/; the figures file there is read by the unmet
list (CI's own figures: runs/ci/comparator/comparator_figures.yaml). Sign-off also copies it
and the report to comparator/comparator_figures.yaml and comparator/comparator_report.md
(committed). A run is named "<mode>@<design commit>": the last commit of the cell's design
files, with "+changes" when they differ from it. Figures are written rounded to their
resolution, so that a second sign-off of the same design writes the same file. What every cell
shares (run names, progress lines, the layout gates' figures and report lines, writing the
files) is yokeshift/cellflow.py; the layout gates are yokeshift/layoutflow.py.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from yokeshift import cellflow, checks, netlist, paths, spec, unmet
from yokeshift.spec import Condition

from . import comparator_benches as benches
from . import comparator_checks

HERE = Path(__file__).resolve().parent
CELL = "comparator"
MODES = cellflow.MODES
VIEWS = ("schematic", "extracted")
# the cell's design: a change in any of these is a new design (and a new run name)
DESIGN_FILES = ("comparator_topology.yaml", "comparator_params.yaml", "comparator.sch", "comparator.sym",
                "comparator_layout.py", "comparator_devices.tcl")
# samples of the second offset method in CI (a short fixed-seed Monte Carlo: the first of the seeds)
CI_SECOND_METHOD_SAMPLES = 10
# conditions measured at once, so that the cores do not wait on one condition's last run; the
# ngspice processes of all of them together stay within yokeshift.ngspice.jobs() (ngspice.SLOTS)
CONDITIONS_AT_ONCE = 3
# resolution each figure is written to (below each bench's own resolution)
ROUND_MV = 4        # offsets: 0.1 uV (the search step is 3.9 uV)
ROUND_S = 9         # decision times: 1 ns (the .tran step is 100 ns, crossings interpolated)
ROUND_A = 12        # currents: 1 pA
ROUND_UW = 6        # power in uW: 1 pW


SignoffError = cellflow.SignoffError
_r = cellflow.rounded   # figures rounded to their resolution; None or non-finite -> NaN


def design_commit() -> str:
    """Short hash of the last commit of the design files, '+changes' if they differ from it."""
    return cellflow.design_commit(CELL, DESIGN_FILES)


def run_id(mode: str) -> str:
    """Names the run that made a figure: mode and the design's commit."""
    return cellflow.run_id(CELL, DESIGN_FILES, mode)


def conditions(mode: str, view: str) -> list[Condition]:
    if mode not in MODES:
        raise ValueError(f"unknown mode {mode!r}: one of {MODES}")
    if view not in VIEWS:
        raise ValueError(f"unknown view {view!r}: one of {VIEWS}")
    if mode == "ci":
        return spec.ci_conditions()
    # sign-off: the six pairs the rows hold at, and the ci_conditions (typical among them) that
    # CI reproduces
    six = spec.all_conditions()
    return six + [c for c in spec.ci_conditions() if c not in six]


def second_method_plan(mode: str, view: str) -> tuple[list[Condition], int | None]:
    """Where the second offset method runs, and on how many samples (None: all 40)."""
    if mode == "signoff":
        return conditions(mode, view), None
    return ([spec.typical()], CI_SECOND_METHOD_SAMPLES) if view == "schematic" else ([], None)


def extras_plan(mode: str, view: str) -> list[Condition]:
    """Where the kickback bench runs: the ci_conditions (typical among them) on both views."""
    if mode not in MODES or view not in VIEWS:
        raise ValueError(f"unknown mode/view {mode!r}/{view!r}")
    return spec.ci_conditions() if mode == "signoff" else [spec.typical()]


def noise_plan(mode: str, view: str) -> int | None:
    """Samples of the noise bench at tt 27 C: all 40 on both views in sign-off; CI a short
    fixed-seed run on the schematic (0: not run on that view in that mode)."""
    if mode == "signoff":
        return None
    return CI_SECOND_METHOD_SAMPLES if view == "schematic" else 0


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


def progress(text: str) -> None:
    cellflow.progress(CELL, text)


def measure_view(dut: Path, view: str, conds: list[Condition], workdir: Path, second_at: list[Condition],
                 second_samples: int | None = None, extras_at: list[Condition] | None = None) -> dict:
    """Offset after both previous-decision signs (both methods where asked), decision time and
    current at each condition; kickback (and, at typical on the schematic, noise) where asked.

    The conditions run in a small pool of their own, so that the cores do not wait on one
    condition's slowest run; every run of every condition holds one of ngspice.jobs() slots
    (ngspice.SLOTS), so the pool never runs more ngspice processes than that."""
    extras_at = extras_at or []

    def one(i_c):
        i, c = i_c
        w = workdir / c.name
        at = f"{view} {c.name}"
        progress(f"{at} ({i} of {len(conds)}): started")
        first = benches.offset_both_signs(dut, c, w, progress=f"offset, {at}")
        entry = {"offset_mv": first.worst_mv, "offset_plus_mv": first.plus.offsets_mv,
                 "offset_minus_mv": first.minus.offsets_mv, "at_bound": first.failed, "first": first}
        if c in second_at:
            entry["second"] = benches.offset_both_signs(dut, c, w, second_samples, method="sweep",
                                                        progress=f"offset second method (level sweep), {at}")
        entry["decision_time_s"] = benches.decision_time(dut, c, w, progress=f"decision time, {at}")
        entry["current"] = benches.supply_current(dut, c, w, progress=f"supply current, {at}")
        if c in extras_at:
            entry["kickback"] = benches.kickback(dut, c, w, progress=f"kickback, {at}")
        progress(f"{at} ({i} of {len(conds)}): done")
        return c.name, entry

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=CONDITIONS_AT_ONCE) as ex:
        return dict(ex.map(one, enumerate(conds, 1)))


def layout_gates(workdir: Path) -> dict:
    """DRC (both decks), LVS, guard rings and extraction of the comparator layout."""
    from . import comparator_layout_check
    return comparator_layout_check.signoff_layout(workdir)


# --- judging ----------------------------------------------------------------------------------

def offset_verdicts(meas: dict[str, dict]) -> dict[str, checks.Verdict]:
    """The offset row judged on each view at the conditions measured there."""
    row = spec.row("comparator_offset")
    return {view: checks.judge_abs_max({c: e["offset_mv"] for c, e in per.items()}, float(row["max_abs_mv"]),
                                       required_conditions=list(per), required_count=int(row["samples"]), unit="mV")
            for view, per in meas.items()}


def decision_budget_s() -> float:
    """The comparator's share of a bit cycle (section cell_budgets.comparator_decision), as the
    unmet list judges it."""
    limits = {m.limit for m in unmet.budget_measures("comparator_decision")}
    if len(limits) != 1:
        raise SignoffError(f"rise and fall budgets differ: {sorted(limits)}")
    return limits.pop()


def decision_verdicts(meas: dict[str, dict]) -> dict[str, checks.Verdict]:
    """Rise and fall judged against the decision budget on each view, by the unmet list's own
    measures (no decision: NaN, fails)."""
    out = {}
    for view, per in meas.items():
        for m, edge in zip(unmet.budget_measures("comparator_decision"), ("rise", "fall")):
            if m.key != f"decision_time_{edge}_s":
                raise SignoffError(f"decision budget measure {m.key} is not the {edge} edge")
            by = {c: _r(e["decision_time_s"][edge], ROUND_S) for c, e in per.items()}
            out[f"{view} {edge}"] = m.run(by, list(per))
    return out


def second_method_check(meas: dict[str, dict], rid: str) -> dict:
    """Per sample and per previous-decision sign, the first method against the second wherever
    both ran (tolerance from the two search resolutions, comparator_checks); a flagged or
    missing sample disagrees."""
    bad, places, n = [], 0, 0
    tol = None
    for view, per in meas.items():
        for c, e in per.items():
            if "second" not in e:
                continue
            for sign in ("plus", "minus"):
                s = getattr(e["second"], sign)
                f = getattr(e["first"], sign)
                k = len(s.offsets_mv)
                first = f.offsets_mv[:k]
                # a sample either method could not measure never agrees
                failed = set(s.flagged) | {i for i in f.at_bound if i < k}
                a = comparator_checks.agreement(first, s.offsets_mv, s.resolution_mv, failed=sorted(failed))
                tol = a.tolerance_mv
                places += 1
                n += k
                if not a.passed:
                    bad.append(f"{view} {c} after {s.prev_lsb:+g} LSB: {len(a.disagreeing)} of {k} samples differ "
                               f"by more than {a.tolerance_mv:.4f} mV (worst {a.worst_mv:.4f} mV at sample "
                               f"{a.worst_index})")
    if not places:
        return {"passed": False, "run": rid, "detail": "the second method ran nowhere"}
    detail = "; ".join(bad) if bad else (f"agree sample by sample within {tol:.4f} mV at {places} "
                                         f"view-condition-sign(s), {n} samples")
    return {"passed": not bad, "run": rid, "detail": detail}


def search_bound_check(meas: dict[str, dict], rid: str) -> dict:
    """No sample of the first method at the search bound (no trip found there: a failure)."""
    bad = [f"{view} {c}: samples {e['at_bound']}" for view, per in meas.items() for c, e in per.items()
           if e["at_bound"]]
    bound = benches.SEARCH_BOUND_V * 1e3
    return {"passed": not bad, "run": rid,
            "detail": ("at the +-%g mV bound: " % bound + "; ".join(bad)) if bad
            else f"no sample at the +-{bound:g} mV search bound"}


# --- the figures file and the report ---------------------------------------------------------

def power_share_entry(power: dict[str, dict], rid: str) -> dict:
    """The power_share budget's entry (section cell_budgets.power_share, at its condition only):
    per view, the average power over a whole conversion of each stated input, in uW
    (vdda x i(vdd): the reference current is in i(vdd) once)."""
    vdda, cond = spec.supply_v("vdda"), spec.power_condition().name
    return {"views": {view: {"conditions": {cond: {
        "run": f"{rid} {view} {cond}",
        "power_uw": [_r(vdda * i * 1e6, ROUND_UW) for i in cur["by_input_a"].values()]}}}
        for view, cur in power.items()}}


def figures_doc(mode: str, meas: dict[str, dict], gates: dict, rid: str, power: dict[str, dict] | None = None) -> dict:
    """The figures file (format: yokeshift/unmet.py docstring). `power`: per view, the supply
    current bench at the power row's condition (benches.supply_current)."""
    vdda = spec.supply_v("vdda")
    rows: dict = {"comparator_offset": {"views": {}}}
    budgets: dict = {"comparator_decision": {"views": {}}}
    if power:
        budgets["power_share"] = power_share_entry(power, rid)
    figs: dict = {}
    for view, per in meas.items():
        rows["comparator_offset"]["views"][view] = {"conditions": {
            c: {"run": f"{rid} {view} {c}", "offset_mv": [_r(x, ROUND_MV) for x in e["offset_mv"]]}
            for c, e in per.items()}}
        budgets["comparator_decision"]["views"][view] = {"conditions": {
            c: {"run": f"{rid} {view} {c}",
                "decision_time_rise_s": _r(e["decision_time_s"]["rise"], ROUND_S),
                "decision_time_fall_s": _r(e["decision_time_s"]["fall"], ROUND_S)}
            for c, e in per.items()}}
        for c, e in per.items():
            cur = e["current"]
            f = figs.setdefault(view, {}).setdefault(c, {})
            # power: vdda x i(vdd), the reference source Ib hangs on vdda so i(vdd) holds it once
            f["idd_a"] = _r(cur["idd_a"], ROUND_A)
            f["idd_largest_input"] = cur["largest_input"]
            f["idd_by_input_a"] = {k: _r(v, ROUND_A) for k, v in cur["by_input_a"].items()}
            f["power_w"] = _r(vdda * cur["idd_a"], ROUND_A)
            if e["at_bound"]:
                f["at_bound"] = list(e["at_bound"])
            f["offset_after_plus_2lsb_mv"] = [_r(x, ROUND_MV) for x in e["offset_plus_mv"]]
            f["offset_after_minus_2lsb_mv"] = [_r(x, ROUND_MV) for x in e["offset_minus_mv"]]
            if "second" in e:
                for sign, key in (("plus", "offset_second_after_plus_2lsb_mv"), ("minus", "offset_second_after_minus_2lsb_mv")):
                    sr = getattr(e["second"], sign)
                    f[key] = [_r(x, ROUND_MV) for x in sr.offsets_mv]
                    if sr.flagged:
                        f[key.replace("_mv", "_flagged")] = list(sr.flagged)
            f["decision"] = decision_figures(e["decision_time_s"])
            if "kickback" in e:
                k = e["kickback"]
                f["kickback"] = {"c_top_f": _r(k["c_top_f"], 18), "peak_lsb": _r(k["peak_lsb"], 4),
                                 "residual_lsb": _r(k["residual_lsb"], 4)}
    figs["mode"], figs["run"] = mode, rid
    figs["bit_time_s"] = _r(spec.bit_cycle_s(), 15)
    figs["decision_budget_s"] = _r(decision_budget_s(), 15)
    figs["inputs_v"] = {k: _r(v, 9) for k, v in benches.current_inputs().items()}
    return {"block": CELL, "kit": spec.kit(), "rows": rows, "budgets": budgets,
            "cross_checks": {"offset_second_method": second_method_check(meas, rid),
                             "offset_search_bound": search_bound_check(meas, rid)},
            "gates": cellflow.gates_section(gates, rid),
            "figures": figs}


def run(mode: str) -> dict:
    """Run every step; return the figures document (also written under runs/<mode>/comparator)."""
    rid = run_id(mode)
    root = paths.run_dir(mode, CELL)
    progress(f"run {rid}")
    with cellflow.step(CELL, "schematic netlist"):
        sch = schematic_netlist(root / "schematic")
    with cellflow.step(CELL, "layout: devices, placement, DRC (Magic and KLayout), LVS, guard rings, extraction"):
        gates = layout_gates(root / "layout")
    for g, v in gates.items():
        progress(f"layout gate {g}: {'pass' if v['passed'] else 'FAIL'}")
    pex = Path(gates["extraction"]["netlist"])
    meas = {}
    noise = {}
    power: dict[str, dict] = {}
    for view, dut in (("schematic", sch), ("extracted", pex)):
        second_at, second_n = second_method_plan(mode, view)
        with cellflow.step(CELL, f"benches on the {view} view"):
            meas[view] = measure_view(dut, view, conditions(mode, view), root / view[:3], second_at, second_n,
                                      extras_at=extras_plan(mode, view))
        # the power share binds at the power row's condition (tt 37 C), on both views, in both modes
        pc = spec.power_condition()
        power[view] = benches.supply_current(dut, pc, root / view[:3] / "power",
                                             progress=f"supply current, {view} {pc.name} (power share)")
        samples = noise_plan(mode, view)
        if samples != 0:
            noise[view] = benches.noise_offset_spread(dut, root / view[:3] / "noise", samples,
                                                      progress=f"noise in the offset bench, {view} tt_27C")
    verdicts = offset_verdicts(meas)
    dec = decision_verdicts(meas)
    # section signoff: "figures met again on the extracted netlist": the offset row and the
    # decision budget (held like a binding row, section cell_budgets)
    cellflow.figures_met_again(gates["extraction"], {
        "offset row": verdicts["extracted"].passed,
        "decision budget": dec["extracted rise"].passed and dec["extracted fall"].passed})
    doc = figures_doc(mode, meas, gates, rid, power)
    doc["figures"]["layout"] = cellflow.layout_figures(gates)
    doc["figures"]["noise"] = {view: {"run": f"{rid} {view} {n.condition} noise", "condition": n.condition,
                                      "samples": len(n.diff_mv), "prev_lsb": n.prev_lsb,
                                      "input_noise_rms_mv": _r(n.input_noise_rms_v * 1e3, ROUND_MV),
                                      "spread_rms_mv": _r(n.rms_mv, ROUND_MV),
                                      "spread_largest_mv": _r(n.largest_mv, ROUND_MV),
                                      "noisy_worst_abs_mv": _r(max(abs(x) for x in n.noisy_mv), ROUND_MV),
                                      "failed": list(n.failed)}
                               for view, n in noise.items()}
    cellflow.write_outputs(CELL, mode, doc, report(doc, meas, verdicts, dec))
    return doc


def decision_figures(dt: dict) -> dict:
    """The figures section's decision entry of one view and condition (benches.decision_result):
    per edge, each reading's time from the release (NaN: no decision; 0.0 with held true: a
    held answer, counted by the judged reading), held, the time from when its input began to
    move (information), why; and the control run's out at the read instant. The judged time is
    the budget's figure: it must be the one written under budgets."""
    out = {}
    for edge in ("rise", "fall"):
        judged = dt["judged"][edge]
        if not (judged.time_s == dt[edge] or (judged.time_s is None and dt[edge] is None)):
            raise SignoffError(f"decision {edge}: the budget's figure {dt[edge]} is not the judged reading's "
                               f"{judged.time_s}")
        out[edge] = {reading: {"time_s": _r(d.time_s, ROUND_S), "held": bool(d.held),
                               "from_input_s": _r(d.from_input_s, ROUND_S), "why": d.why}
                     for reading, d in (("judged", judged), ("strict", dt["strict"][edge]))}
        out[edge]["control_out_v"] = _r(dt["control_v"][edge], 6)
    return out


def _fmt_t(v: float | None) -> str:
    return "no decision" if v is None or not math.isfinite(v) else f"{v * 1e6:.2f} us"


def _fmt_reading(r: dict) -> str:
    """A reading's cell in the report: its time, "held", or its miss said plainly."""
    if r["held"]:
        return "held"
    if math.isfinite(r["time_s"]):
        return _fmt_t(r["time_s"])
    why = r["why"]
    if why.startswith("no decision by the read instant"):
        return "no decision by the read instant"
    if "fails its control run" in why:
        return "no decision (held answer fails its control run)"
    if why.startswith("previous decision not clean"):
        return "no decision (previous decision not clean)"
    return "no decision"


def report(doc: dict, meas: dict[str, dict], verdicts: dict[str, checks.Verdict],
           dec: dict[str, checks.Verdict]) -> str:
    """The short committed report: each figure with its condition and the run that made it."""
    row = spec.row("comparator_offset")
    lim = float(row["max_abs_mv"])
    figs = doc["figures"]
    cross = doc["cross_checks"]
    L = ["# comparator: sign-off report", "",
         f"Run: `{figs['run']}` (mode {figs['mode']}; the design's commit). Written by "
         "comparator/comparator_signoff.py; figures in comparator_figures.yaml. Limits from the yokeshift ADC "
         "specification: section binding_rows.comparator_offset (every sample of a 40-run fixed-seed Monte Carlo "
         f"has |corrected offset| < {lim} mV) and section cell_budgets.comparator_decision (a decision with half "
         "an LSB of overdrive within half a bit cycle, rising and falling: "
         f"{figs['decision_budget_s'] * 1e6:.3f} us of the {figs['bit_time_s'] * 1e6:.3f} us cycle).", "",
         "## Corrected offset", "",
         f"First method: bisection on inp for the LSB decision ({benches.SEARCH_ITERATIONS} steps over "
         f"+-{benches.SEARCH_BOUND_V * 1e3:g} mV), 40 fixed-seed samples, each searched after a previous decision "
         "on +2 LSB and on -2 LSB; the row is judged on the worse of the two per sample. Second method (its own "
         "bench): a level sweep with interpolation at the same instant, on the same samples and signs where it ran, "
         "compared sign by sign.", "",
         "| view | condition | max abs, worse sign (mV) | after +2 LSB: max abs (mV) | after -2 LSB: max abs (mV) | "
         "mean (mV) | std (mV) | 2nd method: samples, max diff (mV) | verdict |",
         "|---|---|---|---|---|---|---|---|---|"]
    for view, per in meas.items():
        for c, e in per.items():
            a = np.array(e["offset_mv"], dtype=float)
            ok = bool(np.all(np.abs(a) < lim))
            if "second" in e:
                diffs, flagged = [], []
                for sign in ("plus", "minus"):
                    sr = getattr(e["second"], sign)
                    s2 = np.array(sr.offsets_mv, dtype=float)
                    f1 = np.array(getattr(e["first"], sign).offsets_mv[:len(s2)], dtype=float)
                    diffs.append(np.abs(f1 - s2))
                    flagged += sr.flagged
                d = np.concatenate(diffs)
                sec = (f"{len(diffs[0])} x 2, {np.max(d):.4f}" if np.all(np.isfinite(d))
                       else f"{len(diffs[0])} x 2, flagged {sorted(set(flagged))}")
            else:
                sec = "-"
            p_, m_ = np.array(e["offset_plus_mv"], dtype=float), np.array(e["offset_minus_mv"], dtype=float)
            L.append(f"| {view} | {c} | {np.max(np.abs(a)):.3f} | {np.max(np.abs(p_)):.3f} | {np.max(np.abs(m_)):.3f} | "
                     f"{np.nanmean(a):.3f} | {np.nanstd(a):.3f} | {sec} | {'pass' if ok else 'FAIL'} |")
    L += ["", "Row verdict per view: " + ", ".join(
              f"{v}: {'met' if r.passed else 'not met'} ({r.where('mV')})" for v, r in verdicts.items()), "",
          f"- Second method, judged per sample: {'pass' if cross['offset_second_method']['passed'] else 'FAIL'}: "
          f"{cross['offset_second_method']['detail']}.",
          f"- Search bound, judged per sample: {'pass' if cross['offset_search_bound']['passed'] else 'FAIL'}: "
          f"{cross['offset_search_bound']['detail']}.", "",
          "## Decision time (half-LSB overdrive after a vref/4 input of the other sign; nominal models)", "",
          f"Budget {figs['decision_budget_s'] * 1e6:.3f} us (half a bit cycle), counted from the release of the "
          "equalizer; the logic reads the answer at 4.5T - 2tr, 2 tr before the budget's end, and it must be "
          "clean there (beyond 10 % / 90 % of vdda). comparator_benches.decision_time and comparator_tdec.spice.j2 "
          "state the timing: the input of the other sign is decided in clock 3, the half-LSB one in clock 4. "
          "Judged reading (the budget's, section cell_budgets.comparator_decision.input_settling): at the start "
          "of clock 3's equalizing half, the DAC's half, the input moves exponentially toward the half-LSB input "
          "and leaves 1 % of it at the release, as from a DAC that uses its whole half to settle. Strict reading "
          "(information, gates nothing): the input stays at the other sign until the release, then steps. "
          "Held: the output was already at the answer's side at the release and stayed there to the read "
          "instant; it counts (written 0 under budgets, held in the figures) only if a control run, the same "
          "bench with the input kept at the other sign, gives the other answer at the read instant; else no "
          "decision. No decision (not clean the right way at the read instant, the previous decision not clean "
          "the other way, or a held answer failing its control run) fails.", "",
          "| view | condition | rising: judged | rising: strict | falling: judged | falling: strict | "
          "budget verdict |", "|---|---|---|---|---|---|---|"]
    lim_t = figs["decision_budget_s"]
    for view, per in meas.items():
        for c in per:
            b = doc["budgets"]["comparator_decision"]["views"][view]["conditions"][c]
            r, f = b["decision_time_rise_s"], b["decision_time_fall_s"]
            ok = all(math.isfinite(t) and t <= lim_t for t in (r, f))
            d = figs[view][c]["decision"]
            cells = [_fmt_reading(d[edge][reading]) for edge in ("rise", "fall") for reading in ("judged", "strict")]
            L.append(f"| {view} | {c} | " + " | ".join(cells) + f" | {'pass' if ok else 'FAIL'} |")
    L += ["", "Budget verdict: " + ", ".join(f"{k}: {'met' if v.passed else 'not met'}" for k, v in dec.items()), "",
          "## Supply current and power (whole conversions of stated inputs; nominal models)", "",
          "Power is vdda x i(vdd). The bench's sources on vdda are the DUT's supply pin and the 20 nA "
          "reference source Ib (vdda to the ibias pin), so i(vdd) holds the reference current once; the clock "
          "and input sources are not counted (they stand for the SAR logic and the DAC). Inputs (differential, "
          "at the first decision): " + ", ".join(f"{k} {v * 1e3:.2f} mV" for k, v in figs["inputs_v"].items())
          + ".", "",
          "| view | condition | largest i(vdd) | at input | power |", "|---|---|---|---|---|"]
    for view, per in meas.items():
        for c in per:
            f = figs[view][c]
            L.append(f"| {view} | {c} | {f['idd_a'] * 1e9:.1f} nA | {f['idd_largest_input']} | "
                     f"{f['power_w'] * 1e9:.1f} nW |")
    L += power_report_lines(doc)
    kick = [(view, c, figs[view][c]["kickback"]) for view, per in meas.items() for c in per
            if "kickback" in figs[view][c]]
    if kick:
        L += ["", "## Kickback onto the DAC's top plate (nominal models)", "",
              "The top plate floats on an assumed "
              f"{kick[0][2]['c_top_f'] * 1e12:g} pF (comparator_sizing.KICK_TOP_PLATE_F, until the cdac exists); "
              "the comparator clocked against the same conversion held in equalization "
              "(comparator_kickback.spice.j2).", "",
              "| view | condition | peak (LSB) | residual at a read instant (LSB) |", "|---|---|---|---|"]
        for view, c, k in kick:
            L.append(f"| {view} | {c} | {k['peak_lsb']:.4f} | {k['residual_lsb']:.4f} |")
    if figs.get("noise"):
        L += ["", "## Noise played in the offset bench (tt 27 C)", "",
              "The comparator's input-referred noise density (.noise) drawn into fixed-seed records and played "
              "through a filesource in series with inp (comparator_benches.noise_offset_spread); the spread is the "
              "noisy offset minus the noiseless one, per sample (after +2 LSB).", "",
              "| view | samples | input noise rms (mV) | spread rms (mV) | spread largest (mV) | worst noisy abs (mV) |",
              "|---|---|---|---|---|---|"]
        for view, n in figs["noise"].items():
            L.append(f"| {view} | {n['samples']} | {n['input_noise_rms_mv']:.4f} | {n['spread_rms_mv']:.4f} | "
                     f"{n['spread_largest_mv']:.4f} | {n['noisy_worst_abs_mv']:.4f} |")
    L += [""] + cellflow.layout_report_lines(doc, _layout_detail)
    L += ["", "## What was run and what was not", "",
          "- Run: every step above at the conditions listed ("
          + "; ".join(f"{v}: " + ", ".join(per) for v, per in meas.items()) + ").",
          "- Not run here: conditions not listed above; kickback away from the conditions listed in its table; "
          "noise away from tt 27 C; the comparator "
          "inside the ADC (adc_top is not built).", ""]
    return "\n".join(L)


def power_report_lines(doc: dict) -> list[str]:
    """The power share's verdict per view at its condition, and the branch table of the sizing
    (every branch's current at its operating point in reset, and the ceiling its current source
    sets) at every condition the sizing ran."""
    share = unmet.budget_measures("power_share.comparator")[0].limit
    cond = spec.power_condition().name
    L = ["", f"## Power share (section cell_budgets.power_share: at most {share:g} uW at {cond}, whole conversions, "
         "all supplies, the reference current included)", "",
         "| view | condition | power per stated input (uW) | largest (uW) | verdict |", "|---|---|---|---|---|"]
    entry = (doc["budgets"].get("power_share") or {}).get("views", {})
    if not entry:
        L.append("| - | - | not measured | - | FAIL |")
    for view, v in entry.items():
        for c, e in v["conditions"].items():
            p = [float(x) for x in e["power_uw"]]
            worst = max(p)
            ok = all(math.isfinite(x) and x <= share for x in p)
            L.append(f"| {view} | {c} | {', '.join(f'{x:.4f}' for x in p)} | {worst:.4f} | {'pass' if ok else 'FAIL'} |")
    sizing = (params().get("sizing") or {}).get("conditions") or {}
    if sizing:
        conds = list(sizing)
        first = sizing[conds[0]]
        L += ["", "Branch by branch (comparator_sizing.py, nominal models, the device table in reset: each branch's "
              "current at its operating point; the ceiling is what its current source allows whatever the input, "
              "its units of the 20 nA reference). Power over whole conversions of wide swings is the sizing's "
              "`conversion` line.", "",
              "| branch | ceiling (nA) | " + " | ".join(conds) + " |", "|---|---|" + "---|" * len(conds)]
        for b in first["branch_current_a"]:
            L.append(f"| {b} | {first['branch_ceiling_a'][b] * 1e9:.0f} | "
                     + " | ".join(f"{sizing[c]['branch_current_a'][b] * 1e9:.1f}" for c in conds) + " |")
        L.append("| sum, as power (nW) | " + f"{first['power_w']['ceiling_w'] * 1e9:.0f} | "
                 + " | ".join(f"{sizing[c]['power_w']['branches_w'] * 1e9:.1f}" for c in conds) + " |")
        L.append("| conversion, as power (nW) | - | "
                 + " | ".join(f"{sizing[c]['power_w']['conversion_w'] * 1e9:.1f}" for c in conds) + " |")
    return L


def params() -> dict:
    """comparator_params.yaml (the sizes and the sizing's figures)."""
    import yaml
    return yaml.safe_load((HERE / "comparator_params.yaml").read_text())


def _layout_detail(gate: str, v: dict) -> str:
    """The parts of a gate's record a reader needs (cellflow.layout_detail), the clock coupling
    being onto the storage nodes."""
    return cellflow.layout_detail(gate, v, coupled_to="the storage nodes")


def write_views(root: Path) -> list[Path]:
    """The small committed views beside the report: an SVG of the schematic, a PNG of the layout."""
    from yokeshift import xschem
    from . import comparator_layout_check
    progress("views: schematic SVG, layout PNG")
    svg = xschem.svg(HERE / "comparator.sch", HERE / "comparator_schematic.svg", root / "views")
    png = comparator_layout_check.layout_png(root / "layout" / "comparator.gds", HERE / "comparator_layout.png")
    return [svg, png]


def main(argv: list[str] | None = None) -> int:
    """`--mode signoff` (default; also writes the committed files and views) or `--mode ci`."""
    return cellflow.main(CELL, run, argv, __doc__, views=write_views)


if __name__ == "__main__":
    raise SystemExit(main())
