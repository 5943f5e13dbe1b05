"""Build the capacitor DAC's layout and sign it off.

    python cdac/cdac_layout_check.py [WORKDIR]

Steps (each raises on a missing tool or file; nothing passes on missing output):
1. make_devices: Magic's generator draws one MIM cell per distinct size of cdac_params.yaml
   (the unit and the bridge).
2. build_layout: cdac_layout.py (klayout.db) places and wires them into WORKDIR/cdac.gds
   (+ cdac.json: size, pitch, the grid, the shield plan).
3. signoff_layout: the flow's gates (yokeshift/layoutflow.py): both DRC decks 0, strict netgen
   LVS with the port order against xschem's LVS netlist of cdac.sch, this cell's layout check
   from the geometry (layout_check below), Magic PEX judged by yokeshift/extraction.py plus the
   top plates' total parasitic capacitance (topl's is C_P, the sizing's input).

The layout check reads the GDS (klayout.db; the metadata only names the shields to check, the
device table gives each bit's unit count and each unit's size, cdac_layout.py its plan and rules):
(a) every active unit has a unit, active or dummy, on all four sides at the pitch;
(b) each bit's units (a unit's bit is the net its bottom plate reaches to a pin label) have their
    centroid at the array's centre (the middle of all units, dummies included), each bit within
    its own bound: a bit of two or more units (placed in point-symmetric pairs) within
    PAIR_RESOLUTION_UM (0 but for the read's resolution), a single unit within half the plan's
    pitch diagonal + CENTROID_EXTRA_UM (where a unit of a centre slot sits). The pitch is the one
    the plan's own GRID is drawn at with the unit cells in the GDS (cdac_layout.plan_pitch), not
    the drawn array's: a swap that adds tracks to a channel stretches the drawn rows, and a bound
    read from them would stretch with the fault. Every bit has the device table's number of
    units, on the top plate the table gives it;
(c) every planned shield along the top-plate routing is present beside its run and tied to vssa,
    its ties at most cdac_layout.TIE_EVERY apart (the layout's own rule; yokeshift/shield.py);
(d) every MIM unit's W and L equal its device's in the device table exactly (yokeshift/
    device_sizes.py: netgen's 1 % would pass a unit up to 1 % off);
and, for the rule that bottom-plate routing keeps off the top plates ("plates_apart"): no shape
of a bottom-plate net on li or met1 to met5 over or under a top-plate net's shape on any of them
outside the units, or inside another unit's footprint; no top-plate net's shape over a unit
neither of whose plates it is; every unit's plates carry a net name (else nothing can be judged).
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
if str(HERE.parent) not in sys.path:  # run as a script from anywhere
    sys.path.insert(0, str(HERE.parent))

from yokeshift import device_sizes, extraction, layoutflow, magic, netlist, shield  # noqa: E402
from yokeshift.paths import run_dir  # noqa: E402

TOP = "cdac"
LAYOUT_SCRIPT = HERE / "cdac_layout.py"
TOP_PLATE_NETS = ("top", "topl")
# (b): a unit in the centre four slots is half a pitch from the centre in x and in y
CENTROID_EXTRA_UM = 0.01
# (b): units sit on the 5 nm grid, so a point-symmetric bit's centroid is the centre exactly;
# half the 1 nm database unit is below the least move a grid step makes (one unit of an 8-unit
# bit moved 5 nm moves its centroid 0.625 nm)
PAIR_RESOLUTION_UM = 0.0005
ALIGN_UM = 0.01          # two units' capm centres in one row / column, and at the pitch


def layout_module():
    """cdac_layout.py as a module (its naming and plan helpers need no klayout)."""
    return layoutflow.load_script_module(LAYOUT_SCRIPT, "cdac_layout")


def make_devices(out_dir: Path, cell: netlist.Cell | None = None) -> dict[str, Path]:
    """Magic's generator draws each distinct MIM size of the DAC into out_dir (cell names from
    cdac_layout.cell_name). Returns {cell name: gds}."""
    cell = cell or netlist.load_cell(TOP)
    specs = [magic.DeviceSpec(name, f"sky130_fd_pr__{model}", {"w": w, "l": l, "nx": 1, "ny": 1})
             for name, model, w, l in layout_module().distinct_cells(cell.devices)]
    return magic.generate_devices(specs, out_dir)


def build_layout(workdir: Path, params_file: Path | None = None, script: Path = LAYOUT_SCRIPT,
                 swap: str | None = None) -> tuple[Path, dict]:
    """Devices, then placement and wiring; returns (cdac.gds, its metadata). `script` may be a
    patched copy of cdac_layout.py (planted faults); `swap` "r1,c1:r2,c2" exchanges two slots."""
    workdir = Path(workdir).resolve()
    dev_dir = workdir / "devices"
    make_devices(dev_dir, netlist.load_cell(TOP, params_file))
    args = [dev_dir, workdir / f"{TOP}.gds"] + ([Path(params_file).resolve()] if params_file else [])
    return layoutflow.run_layout_script(script, args + (["--swap", swap] if swap else []), workdir / f"{TOP}.gds")


def schematic_netlist(workdir: Path, params_file: Path | None = None) -> Path:
    """The schematic side of LVS (layoutflow.lvs_schematic)."""
    return layoutflow.lvs_schematic(TOP, workdir, params_file)


def shield_plan(meta: dict) -> list[dict]:
    """The shields the metadata plans along the top-plate routing; ValueError if it has none for
    either top-plate net (a layout without shields cannot pass by having no plan)."""
    try:
        plan = [dict(s) for s in meta["shields"]]
    except (KeyError, TypeError) as e:
        raise ValueError(f"layout metadata has no usable shield plan: {e!r}") from e
    nets = {s.get("net") for s in plan}
    if not set(TOP_PLATE_NETS) <= nets:
        raise ValueError(f"layout metadata's shield plan does not cover {TOP_PLATE_NETS}: {sorted(nets)}")
    unplanned = unshielded_sides(meta, plan)
    if unplanned:
        raise ValueError(f"layout metadata's shield plan leaves out {unplanned}: only the side of a top or topl "
                         f"track facing the other net's track in {layout_module().BRIDGE_SHARE_CHANNELS} may go "
                         "without a shield")
    return plan


def unshielded_sides(meta: dict, plan: list[dict]) -> list[str]:
    """The sides of the T channels' top-plate tracks that the plan leaves without a shield, but
    for the bridge's metal share (cdac_layout.BRIDGE_SHARE_CHANNELS: a topl and a top track two
    lines apart, the shield between them left out on purpose). A builder that drops any other
    shield from its plan cannot pass by not planning it."""
    share = layout_module().BRIDGE_SHARE_CHANNELS
    try:
        tracks = [t for t in meta["tracks"] if isinstance(t.get("channel"), int)]
        by_line = {(t["channel"], t["line"]): t["net"] for t in tracks}
    except (KeyError, TypeError, AttributeError) as e:
        raise ValueError(f"layout metadata has no usable track list: {e!r}") from e
    planned = {s.get("name") for s in plan}
    out = []
    for (k, i), net in by_line.items():
        for side, j in (("below", i - 2), ("above", i + 2)):
            other = by_line.get((k, j))
            if k in share and other is not None and {net, other} == set(TOP_PLATE_NETS):
                continue
            name = f"c{k} {net} line {i} {side}"
            if name not in planned:
                out.append(name)
    return out


def layout_check(gds: Path, meta: dict, params_file: Path | None = None) -> dict:
    """The layout_check gate: (a) neighbours, (b) centroids and unit counts, both from the units
    found in the GDS (read_layout), (c) the shields and their ties (shield.check_shields), (d)
    unit sizes (device_sizes.check_sizes) and plates_apart. Returns {"passed", "neighbours",
    "centroids", "units", "sizes", "plates_apart", "shields", "shield_ties", ...}; raises when it
    cannot run (missing or garbled layout, no units, a bad shield plan, no plan pitch)."""
    plan = shield_plan(meta)
    cell = netlist.load_cell(TOP, params_file)
    found = read_layout(gds, params_file)
    units = found["units"]
    nb = neighbours(units)
    cen = centroids(units, cell, found["plan_pitch_um"])
    cnt = unit_counts(units, cell)
    sizes = unit_sizes(gds, units, cell)
    apart = {"passed": not found["crossings"] and not found["unnamed"], "crossings": found["crossings"],
             "unnamed": found["unnamed"], "layers": found["layers"]}
    tie_every = layout_module().TIE_EVERY
    sh = shield.check_shields(gds, TOP, plan, excuse_branches=True, runs_only=False, tie_every=tie_every)
    ties = {"passed": not any(o["fault"] == "ties" for o in sh.offending), "limit_um": tie_every,
            "shields": len(sh.ties), "ties": sum(t["ties"] for t in sh.ties.values()),
            "max_gap_um": max((t["max_gap_um"] for t in sh.ties.values()), default=None),
            "max_end_um": max((t["max_end_um"] for t in sh.ties.values()), default=None),
            "per_shield": sh.ties}
    return {"passed": bool(nb["passed"] and cen["passed"] and cnt["passed"] and sizes["passed"]
                           and apart["passed"] and sh.ok),
            "neighbours": nb, "centroids": cen, "units": cnt, "sizes": sizes, "plates_apart": apart,
            "shields": sh.shields, "shield_count": sh.count, "shields_good": sh.good,
            "shields_planned": sh.planned, "shield_offending": sh.offending, "shield_ties": ties}


def read_layout(gds: Path, params_file: Path | None = None) -> dict:
    """The layout as the check reads it (cdac_layout.py --units, in a Python with klayout):
    {"units": every MIM unit {"x", "y" (capm centre, um), "w", "h", "rect", "top", "bottom" (its
    plates' nets, named by the labels; None if unlabelled)}, "crossings": bottom-plate routing
    over or under top-plate routing or another unit, or top-plate routing over a unit of other
    nets, "unnamed": units without plate nets, "plan_pitch_um", "layers"}."""
    from yokeshift import guardring
    gds = guardring.layout_file(gds)
    out = guardring.run_klayout_python(LAYOUT_SCRIPT, ["--units", str(gds.resolve())]
                                       + ([str(Path(params_file).resolve())] if params_file else []), timeout=300)
    try:
        found = json.loads(out.strip().splitlines()[-1])
        units, crossings, unnamed = found["units"], found["crossings"], found["unnamed"]
        px, py = (float(v) for v in found["plan_pitch_um"])
        layers = list(found["layers"])
    except (IndexError, KeyError, TypeError, ValueError, json.JSONDecodeError) as e:
        raise RuntimeError(f"reading the layout gave garbled output: {out[-500:]!r}") from e
    if not units:
        raise ValueError(f"{gds}: no MIM units found")
    if not (px > 0 and py > 0):
        raise RuntimeError(f"reading the layout gave no plan pitch: {found['plan_pitch_um']!r}")
    return {"units": units, "crossings": crossings, "unnamed": unnamed, "plan_pitch_um": [px, py],
            "layers": layers}


def pitch(units: list[dict]) -> tuple[float, float]:
    """The array's column and row pitch from the geometry: the smallest centre distance between
    two units of one row (x) and of one column (y)."""
    def smallest(key: str, other: str) -> float:
        best = math.inf
        for a in units:
            for b in units:
                d = b[key] - a[key]
                if d > ALIGN_UM and abs(b[other] - a[other]) <= ALIGN_UM:
                    best = min(best, d)
        if best == math.inf:
            raise ValueError(f"no two units aligned in {other}: no pitch in {key}")
        return round(best, 4)
    return smallest("x", "y"), smallest("y", "x")


def neighbours(units: list[dict]) -> dict:
    """(a) Each active unit (bottom plate not vssa) has a unit at (x +- px, y) and (x, y +- py)."""
    px, py = pitch(units)
    missing = {}
    for u in units:
        if u["bottom"] == "vssa":
            continue
        gone = [side for side, (dx, dy) in {"left": (-px, 0), "right": (px, 0), "below": (0, -py),
                                             "above": (0, py)}.items()
                if not any(abs(v["x"] - u["x"] - dx) <= ALIGN_UM and abs(v["y"] - u["y"] - dy) <= ALIGN_UM
                           for v in units)]
        if gone:
            missing[f"{u['bottom']} at ({u['x']}, {u['y']})"] = gone
    return {"passed": not missing, "pitch_um": [px, py], "active": sum(u["bottom"] != "vssa" for u in units),
            "missing": missing}


def centroids(units: list[dict], cell: netlist.Cell, plan_pitch: list[float]) -> dict:
    """(b) Centroid of each bit's units (grouped by bottom-plate net) against the array's centre
    (the middle of all units' capm centres, dummies included), each within its own bound: a bit
    the device table gives two or more units (point-symmetric pairs) within PAIR_RESOLUTION_UM;
    a single unit within half the diagonal of `plan_pitch` (the plan's, not the drawn array's,
    so a fault that stretches the rows cannot widen it) + CENTROID_EXTRA_UM. A bottom-plate net
    no device of the table has fails. The count a bit's bound follows is the table's, not the
    units found (a missing unit cannot turn a pair into a single)."""
    px, py = plan_pitch
    cx = (min(u["x"] for u in units) + max(u["x"] for u in units)) / 2
    cy = (min(u["y"] for u in units) + max(u["y"] for u in units)) / 2
    single = round(math.hypot(px, py) / 2 + CENTROID_EXTRA_UM, 4)
    table: dict[str, int] = {}
    for d in cell.devices:
        table[d.nets[1]] = table.get(d.nets[1], 0) + d.m
    bits: dict[str, dict] = {}
    for net in sorted({u["bottom"] for u in units if u["bottom"] != "vssa"}, key=str):
        mine = [u for u in units if u["bottom"] == net]
        x = sum(u["x"] for u in mine) / len(mine)
        y = sum(u["y"] for u in mine) / len(mine)
        d = math.hypot(x - cx, y - cy)
        m = table.get(net)
        kind = None if m is None else ("single" if m == 1 else "pairs")
        bound = {"single": single, "pairs": PAIR_RESOLUTION_UM, None: None}[kind]
        bits[str(net)] = {"units": len(mine), "table_units": m, "kind": kind, "bound_um": bound,
                          "centroid": [round(x, 4), round(y, 4)], "distance_um": round(d, 4),
                          "passed": bound is not None and d <= bound}
    return {"passed": bool(bits) and all(b["passed"] for b in bits.values()), "centre_um": [round(cx, 4), round(cy, 4)],
            "plan_pitch_um": [px, py], "drawn_pitch_um": list(pitch(units)), "single_bound_um": single,
            "pair_bound_um": PAIR_RESOLUTION_UM, "bits": bits}


def unit_counts(units: list[dict], cell: netlist.Cell) -> dict:
    """Each (top plate, bottom plate) net pair found carries the device table's number of units."""
    want: dict[str, int] = {}
    for d in cell.devices:
        key = f"{d.nets[0]}/{d.nets[1]}"
        want[key] = want.get(key, 0) + d.m
    found: dict[str, int] = {}
    for u in units:
        key = f"{u['top']}/{u['bottom']}"
        found[key] = found.get(key, 0) + 1
    return {"passed": found == want, "found": found, "wanted": want}


def unit_sizes(gds: Path, units: list[dict], cell: netlist.Cell) -> dict:
    """(d) Every MIM unit's W and L against the device table's size of the device its plates'
    nets name (device_sizes.check_sizes, exact in the database unit). A unit whose nets no device
    has fails here too (it has no size to meet)."""
    by_nets = {tuple(d.nets): d for d in cell.devices}
    plan, strangers = [], []
    for u in units:
        d = by_nets.get((u["top"], u["bottom"]))
        if d is None:
            strangers.append(f"unit at ({u['x']}, {u['y']}) with plates {u['top']}/{u['bottom']}")
            continue
        plan.append({"name": d.name, "kind": "cap", "at": [u["x"], u["y"]], "w": d.w, "l": d.l})
    r = device_sizes.check_sizes(gds, TOP, plan)
    offending = r.offending + [{"device": None, "at": None, "fault": "nets", "why": f"{w}: no device of the table"}
                               for w in strangers]
    return {"passed": bool(r.ok and not strangers), "units": r.units, "planned": r.planned, "count": r.count,
            "devices": r.devices, "offending": offending}


def plate_capacitance(pex: Path, meta: dict | None = None) -> dict:
    """The extraction's cell check: each top-plate net's total parasitic capacitance in the
    extracted netlist (to every other net and to vssa/ground), in fF; a net missing fails."""
    caps = extraction.coupling(pex, TOP)
    present = extraction.nets_of(pex, TOP)
    out: dict[str, dict] = {}
    problems = [f"net {n} is not in the extracted netlist" for n in TOP_PLATE_NETS if n not in present]
    for n in TOP_PLATE_NETS:
        to = {next(iter(k - {n}), n): v for k, v in caps.items() if n in k and len(k) == 2}
        out[n] = {"total_fF": round(sum(to.values()) * 1e15, 4),
                  "to_fF": {k: round(v * 1e15, 4) for k, v in sorted(to.items())}}
        if n in present and not to:
            problems.append(f"net {n} has no parasitic capacitance in the extracted netlist")
    return {"passed": not problems, "nets": out, "problems": problems}


def signoff_layout(workdir: Path, gds: Path | None = None, meta: dict | None = None,
                   params_file: Path | None = None) -> dict:
    """Build (unless `gds` is given) and sign off the DAC layout in `workdir`: {gate: {...}} for
    drc, lvs, extraction (with `plate_capacitance`: top's and topl's totals) and layout_check."""
    layoutflow.require_tools()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    gds, meta = layoutflow.layout_in_hand(workdir, gds, meta, lambda w: build_layout(w, params_file))
    cell = netlist.load_cell(TOP, params_file)
    return layoutflow.signoff_layout(
        TOP, gds, meta, cell.ports, schematic_netlist(workdir, params_file), cell.devices, workdir,
        lambda g, m: layout_check(g, m, params_file), plate_capacitance, pex_checks_key="plate_capacitance")

if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("workdir", nargs="?", type=Path)
    ap.add_argument("--png", type=Path, help="also write a picture of the layout here")
    a = ap.parse_args()
    wd = a.workdir or run_dir("cdac_layout")
    res = signoff_layout(wd)
    if a.png:
        layoutflow.layout_png(Path(res["drc"]["gds"]), a.png)
    print(json.dumps(res, indent=1))
    sys.exit(0 if all(g["passed"] for g in res.values()) else 1)
