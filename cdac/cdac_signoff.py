"""The capacitor DAC through every sign-off step, and its figures file and report.

    make signoff      -> layout gates; weights on the schematic and the extracted netlist at all six
                         corner x temperature pairs, typical and the capacitor corners (hh, ll at 27 C),
                         40 fixed-seed mismatch samples at the six pairs on both views; the second
                         method at every nominal condition; DNL and INL in the behavioural SAR loop
                         (mode "signoff")
    tests (CI)        -> the same at the ci_conditions and the capacitor corners, a short fixed-seed
                         Monte Carlo (the first samples of sign-off's) at the first ci_condition
                         that sign-off's Monte Carlo covers, ss 0 C (mode "ci")

Rows dnl and inl (yokeshift ADC specification, section binding_rows) are judged here on the DAC's
weights only; the rows' method also needs transistor-level conversions at the major-carry codes,
which come with adc_top (status.yaml keeps the rows on the unmet list with that reason).
Every step writes into runs/<mode>/cdac/; sign-off copies the figures file and the report to cdac/.
"""
from __future__ import annotations

import copy
import math
from pathlib import Path

import numpy as np

from yokeshift import cellflow, paths, spec
from yokeshift.spec import Condition

from . import cdac_benches as benches
from . import cdac_sar as sar

HERE = Path(__file__).resolve().parent
CELL = "cdac"
VIEWS = ("schematic", "extracted")
DESIGN_FILES = ("cdac_topology.yaml", "cdac_params.yaml", "cdac.sch", "cdac.sym", "cdac_layout.py")
# mismatch samples of the weights in CI (the first of the committed seeds)
CI_MC_SAMPLES = 5
ROUND_LSB = 4        # DNL and INL written to 1e-4 LSB (the edge search resolves far finer)
ROUND_W = 7          # weights (V/V)
ROWS = ("dnl", "inl")


def progress(text: str) -> None:
    cellflow.progress(CELL, text)


def conditions(mode: str) -> list[Condition]:
    """Nominal weights: sign-off at the six pairs, the ci_conditions (typical among them) and the
    capacitor corners; CI at the ci_conditions and the capacitor corners."""
    if mode not in cellflow.MODES:
        raise ValueError(f"unknown mode {mode!r}: one of {cellflow.MODES}")
    ci = spec.ci_conditions()
    base = ci if mode == "ci" else spec.all_conditions() + [c for c in ci if c not in spec.all_conditions()]
    return base + [c for c in spec.capacitor_corners().conditions if c not in base]


def mc_plan(mode: str) -> tuple[list[Condition], int]:
    """Where the fixed-seed Monte Carlo of the weights runs and on how many samples (the kit's
    mismatch sections exist for the process corners only, section conditions, monte_carlo)."""
    if mode == "signoff":
        return spec.all_conditions(), spec.mc_samples()
    if mode == "ci":
        # the first ci_condition where sign-off also runs its Monte Carlo: CI's samples are the
        # sign-off's first ones (same seeds), so CI can check that it reproduces them
        return [next(c for c in spec.ci_conditions() if c in spec.all_conditions())], CI_MC_SAMPLES
    raise ValueError(f"unknown mode {mode!r}: one of {cellflow.MODES}")


def schematic_netlist(workdir: Path) -> Path:
    """The schematic's netlist for the benches (xschem), with the parasitics the bridge was sized
    for added as bench-only capacitors (cdac_benches.with_sized_parasitics): the bridge carries
    the layout's C_P, which the schematic alone does not have."""
    from yokeshift import xschem
    sch = xschem.netlist(HERE / "cdac.sch", workdir, lvs=False)
    out = sch.with_name("cdac_with_sized_parasitics.spice")
    out.write_text(benches.with_sized_parasitics(sch.read_text(), HERE / "cdac_params.yaml"))
    return out


def comparator_netlist(mode: str, workdir: Path) -> Path:
    """The comparator's extracted netlist, whose input loads the top plate: the comparator's own
    run of this mode if it has one, else built and extracted here (comparator_layout_check)."""
    ready = paths.RUNS / mode / "comparator" / "layout" / "pex" / "comparator_pex.spice"
    if ready.is_file():
        return ready
    progress("comparator's extracted netlist not found in its run: building and extracting it")
    from comparator import comparator_layout_check as clc
    from yokeshift import magic, netlist
    gds, _ = clc.build_layout(workdir)
    return magic.extract_pex(gds, "comparator", workdir / "pex", port_order=list(netlist.load_cell("comparator").ports))


def layout_gates(workdir: Path) -> dict:
    from . import cdac_layout_check
    return cdac_layout_check.signoff_layout(workdir)


# --- measuring -------------------------------------------------------------------------------

def measure_view(dut: Path, comparator: Path, view: str, mode: str, workdir: Path) -> dict:
    """Nominal weights at every condition, the second method at each, the Monte Carlo where the
    plan says, and the linearity of each (nominal, and worst over nominal and samples)."""
    conds = conditions(mode)
    count = cellflow.Counter(CELL, f"weights, {view}, nominal", len(conds), unit="conditions")
    count.start()
    nominal = benches.nominal_weights(dut, comparator, conds, workdir / "nominal", on_done=lambda _r: count.done())
    second = {}
    for c in conds:
        second[c.name] = benches.capacitance_weights(dut, c.corner)
    mc_conds, n = mc_plan(mode)
    mc = {}
    for c in mc_conds:
        count = cellflow.Counter(CELL, f"weights, {view} {c.name}, Monte Carlo", n, unit="samples")
        count.start()
        mc[c.name] = benches.mc_weights(dut, comparator, c, workdir / f"mc_{c.name}", n,
                                        on_done=lambda r, k=count: k.done(getattr(r, "samples", n)))
    lin, lin_nominal, lin_mc = {}, {}, {}
    for c in conds:
        lin_nominal[c.name] = sar.dnl_inl(nominal[c.name])
        samples = [sar.dnl_inl(w) for w in mc.get(c.name, [])]
        if samples:
            lin_mc[c.name] = samples
        lin[c.name] = sar.worst([lin_nominal[c.name], *samples])
    progress(f"{view}: DNL and INL by code-edge search at {len(conds)} conditions"
             f" and {sum(len(v) for v in mc.values())} mismatch samples")
    return {"nominal": nominal, "second": second, "mc": mc, "linearity": lin, "linearity_nominal": lin_nominal,
            "linearity_mc": lin_mc}


def carry_check(meas: dict[str, dict], rid: str) -> dict:
    """The carry re-centred (issue 13): the nominal DNL at code 127 on the extracted view at
    typical within cdac_sizing.CARRY_LIMIT_LSB; the capacitor corners' reported beside it. A view
    or condition that did not run fails."""
    from .cdac_sizing import CARRY_LIMIT_LSB, carry_code
    code, typ = carry_code(), spec.typical().name
    corners = [c.name for c in spec.capacitor_corners().conditions]
    try:
        lin = meas["extracted"]["linearity_nominal"]
        at = {c: float(lin[c].dnl_at(code)) for c in [typ, *corners]}
    except KeyError as e:
        return {"passed": False, "run": rid, "detail": f"no nominal extracted linearity at {e}"}
    ok = math.isfinite(at[typ]) and abs(at[typ]) <= CARRY_LIMIT_LSB
    return {"passed": ok, "run": rid,
            "detail": f"extracted, nominal: DNL at code {code} {at[typ]:+.4f} LSB at {typ} (limit +-{CARRY_LIMIT_LSB:g}); "
                      + ", ".join(f"{c} {at[c]:+.4f}" for c in corners) + " (reported)"}


def second_method_check(meas: dict[str, dict], rid: str) -> dict:
    """First method (ngspice steps) against the second (capacitance matrix) on the normalized
    weights at every nominal condition of both views."""
    bad, n, worst = [], 0, 0.0
    for view, m in meas.items():
        for c, w in m["nominal"].items():
            a = benches.compare(w, m["second"][c])
            n += 1
            worst = max(worst, a.worst)
            if not a.passed:
                bad.append(f"{view} {c}: {a.detail}")
    if not n:
        return {"passed": False, "run": rid, "detail": "the second method ran nowhere"}
    return {"passed": not bad, "run": rid,
            "detail": "; ".join(bad) if bad else f"normalized weights agree at {n} view-conditions "
                                                 f"(worst difference {worst:.2e}, tolerance {benches.AGREEMENT_TOLERANCE:g})"}


# --- the figures file and the report -----------------------------------------------------------

def _r(x, d):
    return cellflow.rounded(x, d)


def figures_doc(mode: str, meas: dict[str, dict], gates: dict, rid: str) -> dict:
    rows = {r: {"views": {}} for r in ROWS}
    figs: dict = {}
    for view, m in meas.items():
        for r in ROWS:
            rows[r]["views"][view] = {"conditions": {
                c: {"run": f"{rid} {view} {c}" + (f" + {len(m['mc'][c])} mismatch samples" if c in m["mc"] else ""),
                    f"{r}_lsb": [_r(x, ROUND_LSB) for x in getattr(lin, r)]}
                for c, lin in m["linearity"].items()}}
        f = figs.setdefault(view, {})
        for c, w in m["nominal"].items():
            ln = m["linearity_nominal"][c]
            f[c] = {"weights": [_r(x, ROUND_W) for x in w.bits], "term_weight": _r(w.term, ROUND_W),
                    "weights_second_method_normalized": [_r(x, ROUND_W) for x in m["second"][c].normalized()],
                    "nominal_worst_dnl_lsb": _r(_worst_abs(ln.dnl), ROUND_LSB),
                    "nominal_worst_inl_lsb": _r(_worst_abs(ln.inl), ROUND_LSB),
                    "mid_code_dnl_lsb": [_r(ln.dnl_at(127), ROUND_LSB), _r(ln.dnl_at(128), ROUND_LSB)]}
            if c in m["mc"]:
                lins = m["linearity_mc"][c]
                f[c]["mc"] = {"samples": len(lins),
                              "worst_dnl_lsb": [_r(_worst_abs(x.dnl), ROUND_LSB) for x in lins],
                              "worst_inl_lsb": [_r(_worst_abs(x.inl), ROUND_LSB) for x in lins]}
    figs["mode"], figs["run"] = mode, rid
    figs["layout"] = cellflow.layout_figures(gates)
    return {"block": CELL, "kit": spec.kit(), "rows": rows,
            "cross_checks": {"weights_second_method": second_method_check(meas, rid),
                             "carry_recentred": carry_check(meas, rid)},
            "gates": cellflow.gates_section(gates, rid), "figures": figs}


def _worst_abs(a) -> float:
    a = np.asarray(a, dtype=float)
    if a.size == 0 or not np.all(np.isfinite(a)):
        return math.nan
    return float(a[np.argmax(np.abs(a))])


def report(doc: dict, meas: dict[str, dict]) -> str:
    figs = doc["figures"]
    lim = {r: float(spec.row(r)["max_abs_lsb"]) for r in ROWS}
    L = ["# cdac: sign-off report", "",
         f"Run: `{figs['run']}` (mode {figs['mode']}; the design's commit). Written by cdac/cdac_signoff.py; figures "
         "in cdac_figures.yaml. Limits from the yokeshift ADC specification, section binding_rows: dnl "
         f"(|DNL| < {lim['dnl']:g} LSB at every code) and inl (|INL| < {lim['inl']:g} LSB at every code, end-point "
         "line), at every process corner x temperature and at the capacitor corners (section conditions, "
         "capacitor_corners).", "",
         "The rows' method is the DAC's extracted weights in a behavioural SAR loop plus transistor-level "
         "conversions at the major-carry codes. This report holds the first part only; the second comes with "
         "adc_top, and the unmet list keeps both rows until then.", "",
         "## Weights and linearity", "",
         "Weights at the trip point: the top plate held at the comparator's trip point (its input common mode) "
         "with the comparator's extracted netlist on `top`, equalizing as while the DAC settles; each bottom "
         "plate in turn driven by a small signal (AC at "
         f"{benches.F_AC:g} Hz), dV(top)/dV(b_k) read (cdac_benches.nominal_weights). The Monte Carlo draws each "
         "MIM unit's mismatch from the kit's model (the *_mm sections); the comparator, a one-port on `top`, "
         "scales each sample's weights alike and leaves DNL and INL to the capacitors. DNL and INL: code-edge search in the "
         "behavioural SAR loop (cdac_sar.py), every transition 1..255. Where a Monte Carlo ran, the row's "
         "figure at that condition is, per code, the worst over the nominal weights and every sample.", "",
         "| view | condition | samples | worst DNL (LSB) | worst INL (LSB) | DNL at 127, 128 (nominal) | verdict |",
         "|---|---|---|---|---|---|---|"]
    for view, m in meas.items():
        for c, lin in m["linearity"].items():
            f = figs[view][c]
            dn, il = _worst_abs(lin.dnl), _worst_abs(lin.inl)
            ok = abs(dn) < lim["dnl"] and abs(il) < lim["inl"]
            L.append(f"| {view} | {c} | {len(m['mc'].get(c, []))} | {dn:+.4f} | {il:+.4f} | "
                     f"{f['mid_code_dnl_lsb'][0]:+.4f}, {f['mid_code_dnl_lsb'][1]:+.4f} | {'pass' if ok else 'FAIL'} |")
    cross = doc["cross_checks"]["weights_second_method"]
    carry = doc["cross_checks"]["carry_recentred"]
    L += ["", f"- Second method (weights from the netlist's capacitance matrix, cdac_benches.capacitance_weights), "
              f"normalized weights within {benches.AGREEMENT_TOLERANCE:g} (0.05 LSB at code 127 is 9.8e-5): "
              f"{'pass' if cross['passed'] else 'FAIL'}: {cross['detail']}.",
          f"- Carry re-centred (the bridge sized on the extraction's plate couplings, cdac_sizing.derive_bridge): "
          f"{'pass' if carry['passed'] else 'FAIL'}: {carry['detail']}.", ""]
    L += cellflow.layout_report_lines(doc, layout_detail)
    L += ["", "## What was run and what was not", "",
          "- Run: every step above at the conditions listed ("
          + "; ".join(f"{v}: " + ", ".join(m['linearity']) for v, m in meas.items()) + ").",
          "- Not run: the second method on the mismatch samples (it reads nominal capacitances); the Monte "
          "Carlo at the capacitor corners (the kit has no mismatch sections for hh and ll); transistor-level "
          "conversions at the major-carry codes (adc_top not built).", ""]
    return "\n".join(L)


def layout_detail(gate: str, v: dict) -> str:
    """The flow's detail of a gate, and the cdac's own layout-check terms: neighbours, centroids,
    unit counts, plates apart; the top plates' extracted capacitance."""
    extra = []
    if gate == "layout_check":
        n, c = v.get("neighbours") or {}, v.get("centroids") or {}
        if n:
            extra.append(f"neighbours: {'pass' if n.get('passed') else 'FAIL'}, {n.get('active')} active units each "
                         f"with a unit on all four sides at the pitch {n.get('pitch_um')} um (missing: {n.get('missing')})")
        if c:
            extra.append(f"centroids: {'pass' if c.get('passed') else 'FAIL'}, plan pitch {c.get('plan_pitch_um')} um "
                         f"(drawn {c.get('drawn_pitch_um')}), pairs within {c.get('pair_bound_um')} um, singles within "
                         f"{c.get('single_bound_um')} um: "
                         + ", ".join(f"{b} {x.get('distance_um')}/{x.get('bound_um')} um ({x.get('units')} units)"
                                     for b, x in (c.get("bits") or {}).items()))
        if isinstance(v.get("units"), dict):
            extra.append(f"units: {'pass' if v['units'].get('passed') else 'FAIL'}")
        if isinstance(v.get("plates_apart"), dict):
            pa = v["plates_apart"]
            extra.append(f"plates apart: {'pass' if pa.get('passed') else 'FAIL'} on {', '.join(pa.get('layers') or [])}")
        if isinstance(v.get("shield_ties"), dict):
            t = v["shield_ties"]
            extra.append(f"shield ties: {'pass' if t.get('passed') else 'FAIL'}, {t.get('ties')} ties on {t.get('shields')} "
                         f"shields, worst gap {t.get('max_gap_um')} um and end {t.get('max_end_um')} um against "
                         f"TIE_EVERY {t.get('limit_um')} um")
    if gate == "extraction" and isinstance(v.get("plate_capacitance"), dict):
        nets = v["plate_capacitance"].get("nets") or {}
        extra.append("top plates' extracted parasitic capacitance: " + ", ".join(
            f"{n} {x.get('total_fF')} fF in all ({x.get('to_fF', {}).get('vssa')} fF to vssa)" for n, x in nets.items()))
    return cellflow.layout_detail(gate, v, extra)


def run(mode: str, gates: dict | None = None, comparator_pex: Path | None = None) -> dict:
    """Every step; returns the figures document. `gates` (layout gates already signed off on this
    design, e.g. by a test session's fixture) and `comparator_pex` skip rebuilding them."""
    rid = cellflow.run_id(CELL, DESIGN_FILES, mode)
    root = paths.run_dir(mode, CELL)
    progress(f"run {rid}: schematic netlist")
    sch = schematic_netlist(root / "schematic")
    if gates is None:
        progress("layout: units, placement, DRC (Magic and KLayout), LVS, layout check, extraction")
        gates = layout_gates(root / "layout")
    gates = copy.deepcopy(gates)   # a caller's record (a test session's fixture) stays as it was
    for g, v in gates.items():
        progress(f"layout gate {g}: {'pass' if v['passed'] else 'FAIL'}")
    pex = Path(gates["extraction"]["netlist"])
    comparator = comparator_pex or comparator_netlist(mode, root / "comparator")
    meas = {view: measure_view(dut, comparator, view, mode, root / view[:3])
            for view, dut in (("schematic", sch), ("extracted", pex))}
    # section signoff: "figures met again on the extracted netlist"
    ext_ok = {f"{r} (DAC weights)": all(abs(_worst_abs(getattr(lin, r))) < float(spec.row(r)["max_abs_lsb"])
                                       for lin in meas["extracted"]["linearity"].values()) for r in ROWS}
    cellflow.figures_met_again(gates["extraction"], ext_ok)
    doc = figures_doc(mode, meas, gates, rid)
    out = cellflow.write_outputs(CELL, mode, doc, report(doc, meas))
    if mode == "signoff":
        write_plots(doc)
    progress(f"done: {out}")
    return doc


def write_plots(doc: dict) -> Path:
    """DNL and INL against code at every condition of both views (cdac_plots.plot_linearity reads
    which conditions hold mismatch samples from the figures' run strings), beside the report."""
    from . import cdac_plots
    return cdac_plots.plot_linearity(doc, HERE / "cdac_linearity.svg")


def write_views(root: Path) -> list[Path]:
    """The small committed views beside the report: schematic SVG, layout PNG."""
    from yokeshift import xschem
    from . import cdac_plots
    progress("views: schematic SVG, layout PNG (units coloured and labelled by bit)")
    return [xschem.svg(HERE / "cdac.sch", HERE / "cdac_schematic.svg", root / "views"),
            cdac_plots.layout_picture(root / "layout" / "cdac.gds", HERE / "cdac_layout.png")]


def main(argv: list[str] | None = None) -> int:
    return cellflow.main(CELL, run, argv, __doc__, views=write_views)


if __name__ == "__main__":
    raise SystemExit(main())
