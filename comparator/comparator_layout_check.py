"""Build the comparator layout from its device table and sign it off.

    python comparator/comparator_layout_check.py [WORKDIR]

Steps (each raises on a missing tool or file; nothing passes on missing output):
1. make_devices: Magic draws one single-finger generator cell per distinct (model, w, l) of
   comparator_params.yaml (comparator_devices.tcl).
2. build_layout: comparator_layout.py (klayout.db, in $PYTHON_EXE or KLayout's Python) places and
   wires every finger into WORKDIR/comparator.gds (+ comparator.json: size, input-pair gates).
3. signoff_layout: Magic drc(full) and KLayout sky130A_mr.drc (feol, beol, offgrid) must both
   count 0, each report proving its deck ran (yokeshift/drc.py); LVS (netgen, kit set-up, judged strictly) against the schematic's netlist
   (xschem, comparator.sch) plus the .subckt port order; the guard-ring check ring by ring
   against the metadata's ring plan (each row's ring, the input pair's row A included, and the
   outer ring: present, closed, implanted, contacted, tied, holding its own gates), the storage
   tracks' shields, and every finger's and MIM unit's W and L exactly (yokeshift/device_sizes.py);
   Magic parasitic extraction into comparator_pex.spice, judged by yokeshift/extraction.py (ports in schematic
   order, every finger a kit device, parasitic capacitance present). The gates themselves are the
   flow's (yokeshift/layoutflow.py); the ring, shield, size and clock-coupling checks are this
   cell's.
Sizes are never written here: a size change in comparator_params.yaml needs only a re-run.
"""
from __future__ import annotations

import json
import shutil
import sys
import time
from pathlib import Path
from types import ModuleType

HERE = Path(__file__).resolve().parent
if str(HERE.parent) not in sys.path:  # run as a script from anywhere
    sys.path.insert(0, str(HERE.parent))

from yokeshift import device_sizes, extraction, guardring, layoutflow, magic, netlist, shield  # noqa: E402
from yokeshift.paths import run_dir  # noqa: E402

TOP = "comparator"
LAYOUT_SCRIPT = HERE / "comparator_layout.py"
DEVICES_TCL = HERE / "comparator_devices.tcl"
# Clock coupling onto the storage nodes (extracted): what differs between store_a and store_b is
# an offset. 0.6 V x 0.1 fF on about 110 fF at store_* is 0.55 mV at stage 2's gate, about
# 0.1 mV at the input with stage-1 gain 5 (the sizing module's clock_coupling share uses the
# same figures).
CLOCK_COUPLING_DIFFERENCE_MAX_F = 0.1e-15


def layout_module() -> ModuleType:
    """comparator_layout.py as a module (its naming helpers need no klayout)."""
    return layoutflow.load_script_module(LAYOUT_SCRIPT, "comparator_layout")


def make_devices(out_dir: Path, cell: netlist.Cell | None = None) -> dict[str, Path]:
    """Draw every distinct (model, w, l) of the comparator with the kit's generators.

    `out_dir` is emptied first (Magic draws over a stale .mag). Returns {cell name: gds}.
    """
    cell = cell or netlist.load_cell(TOP)
    cells = layout_module().distinct_cells(cell.devices)
    out_dir = Path(out_dir).resolve()
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    call = "comparator_cells {" + " ".join(f"{{{n} {m} {w:g} {l:g}}}" for n, m, w, l in cells) + "}\n"
    expected = [out_dir / f"{n}.{ext}" for n, *_ in cells for ext in ("mag", "gds")]
    magic.run_script(magic.DEVICE_PROC + DEVICES_TCL.read_text() + "\n" + call, out_dir, expected,
                     name="devices")
    return {n: out_dir / f"{n}.gds" for n, *_ in cells}


def build_layout(workdir: Path, params_file: Path | None = None) -> tuple[Path, dict]:
    """Devices, then placement and wiring; returns (comparator.gds, its metadata).

    `params_file` replaces comparator_params.yaml (e.g. a sizing run's candidate)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    dev_dir = workdir / "devices"
    make_devices(dev_dir, netlist.load_cell(TOP, params_file))
    gds = workdir / f"{TOP}.gds"
    return layoutflow.run_layout_script(LAYOUT_SCRIPT, [str(dev_dir), str(gds)] +
                                        ([str(Path(params_file).resolve())] if params_file else []), gds)


def schematic_netlist(workdir: Path, params_file: Path | None = None) -> Path:
    """The schematic-side netlist that LVS compares against (layoutflow.lvs_schematic: xschem's
    LVS netlist of comparator.sch, or the device table of a trial params file)."""
    return layoutflow.lvs_schematic(TOP, workdir, params_file)


def input_pair_group(meta: dict) -> dict[str, list]:
    """The guard-ring group of the input pair (M1, M2 and the dummies MD1): gate locations.
    (The ring plan gives the pair its own ring too: it is row A.)"""
    return {"input_pair": meta["input_pair_gates"]}


def ring_plan(meta: dict) -> list[dict]:
    """Every guard ring the layout metadata plans (guardring.PlannedRing fields): one per row,
    p-tap for an nmos row ('n'), n-tap for a pmos row ('p'), with its supply and its gates, and
    the outer p-tap ring around everything. ValueError if the metadata has no usable plan."""
    try:
        width = meta["ring_tap_width"]
        plan = [{"name": name, "tap": {"n": "p", "p": "n"}[row["kind"]], "box": row["ring"],
                 "width": width, "supply": row["supply"], "gates": row["gates"]}
                for name, row in meta["rows"].items()]
        plan.append({"name": "outer", "tap": "p", "box": meta["global_ring"], "width": width,
                     "supply": meta["global_ring_supply"], "gates": None})
    except (KeyError, TypeError, AttributeError) as e:
        raise ValueError(f"layout metadata has no usable ring plan: {e!r}") from e
    return plan


def shield_plan(meta: dict) -> list[dict]:
    """Every shield the layout metadata plans (shield.PlannedShield fields): each storage track
    with a vssa shield below and above it. ValueError if the metadata has no usable plan."""
    try:
        plan = [{k: s[k] for k in ("name", "net", "side", "run", "supply")} for s in meta["shields"]]
        nets = set(meta["storage"]["nets"])
    except (KeyError, TypeError, AttributeError) as e:
        raise ValueError(f"layout metadata has no usable shield plan: {e!r}") from e
    if not plan or {s["net"] for s in plan} != nets:
        raise ValueError(f"layout metadata's shield plan does not cover the storage nets {sorted(nets)}")
    return plan


def size_plan(meta: dict, cell: netlist.Cell) -> list[dict]:
    """Every finger and MIM unit the layout metadata places (device_sizes.PlannedDevice fields):
    each row's fingers at their gate points, each storage capacitor at its centre, with the
    device table's size for one finger. ValueError if the metadata has no usable plan, or if it
    places a device a number of times other than the device table's finger count (a plan that
    misses a finger cannot vouch for it)."""
    try:
        placed = [(name, at) for row in meta["rows"].values()
                  for name, at in zip(row["devices"], row["gates"], strict=True)]
        placed += [(name, c["centre"]) for name, c in meta["storage"]["caps"].items()]
        plan = [{"name": name, "kind": "cap" if cell.device(name).is_cap else "mos", "at": list(at),
                 "w": cell.device(name).w, "l": cell.device(name).l} for name, at in placed]
    except (KeyError, TypeError, AttributeError, ValueError) as e:
        raise ValueError(f"layout metadata has no usable finger plan: {e!r}") from e
    counts: dict[str, int] = {}
    for name, _ in placed:
        counts[name] = counts.get(name, 0) + 1
    want = {d.name: d.m for d in cell.devices}
    if counts != want:
        raise ValueError(f"layout metadata places {counts}, the device table has {want}")
    return plan


def layout_check(gds: Path, meta: dict, params_file: Path | None = None) -> dict:
    """The layout_check gate: every ring of the metadata's plan (guardring.check_rings), every
    shield of its shield plan (shield.check_shields), and every finger's and MIM unit's W and L
    against the device table's size for one finger, exactly (device_sizes.check_sizes: netgen's
    1 % on a summed width lets one finger of N drift by nearly N %), all from the geometry.
    `rings` and `shields` give each one's verdict by name ('ok' or its faults), `count` the rings
    found good against the plan, `shield_count` the shields, `sizes` the fingers and units
    compared; raises when a check cannot run."""
    t0 = time.monotonic()
    cell = netlist.load_cell(TOP, params_file)
    rings = guardring.check_rings(gds, TOP, ring_plan(meta))
    shields = shield.check_shields(gds, TOP, shield_plan(meta))
    sizes = device_sizes.check_sizes(gds, TOP, size_plan(meta, cell))
    return {"passed": bool(rings.ok and shields.ok and sizes.ok), "rings": rings.rings, "count": rings.count,
            "rings_good": rings.good, "rings_planned": rings.planned, "gates": rings.gates,
            "offending": rings.offending,
            "shields": shields.shields, "shield_count": shields.count, "shields_good": shields.good,
            "shields_planned": shields.planned, "shield_offending": shields.offending,
            "sizes": {"passed": sizes.ok, "fingers": sizes.fingers, "units": sizes.units,
                      "planned": sizes.planned, "count": sizes.count, "devices": sizes.devices,
                      "offending": sizes.offending},
            "seconds": round(time.monotonic() - t0, 1)}


def clock_coupling(pex: Path, meta: dict) -> dict:
    """The extraction's clock-coupling check: each clock's parasitic coupling to the two storage
    nets, their difference within CLOCK_COUPLING_DIFFERENCE_MAX_F (a garbled or missing netlist
    raises, a net missing from it fails)."""
    try:
        clocks, nets = meta["storage"]["clocks"], meta["storage"]["nets"]
    except (KeyError, TypeError) as e:
        raise ValueError(f"layout metadata names no storage nets and clocks: {e!r}") from e
    return extraction.clock_coupling(pex, TOP, clocks, sorted(nets), CLOCK_COUPLING_DIFFERENCE_MAX_F)


def layout_png(gds: Path, png: Path, width_px: int = 1200) -> Path:
    """A PNG picture of the layout (layoutflow.layout_png: KLayout in batch, the kit's colours)."""
    return layoutflow.layout_png(gds, png, TOP, width_px)


def signoff_layout(workdir: Path, gds: Path | None = None, meta: dict | None = None,
                   params_file: Path | None = None) -> dict:
    """Build (unless `gds` is given) and sign off the comparator layout in `workdir`.

    `params_file` replaces comparator_params.yaml for both the layout and the schematic side.
    Returns {gate: {"passed": bool, ...counts and paths}} for the specification's gates drc
    (both decks count 0), lvs (strict netgen match and the schematic's port order), extraction
    (PEX netlist with ports in schematic order and every finger) and layout_check (every ring of
    the layout's ring plan checked from geometry: each row in a closed, implanted, contacted and
    tied ring of its own kind, the input pair's row A included, and the outer ring around all;
    `rings` gives each ring's verdict by name; and each storage track shielded by vssa on both
    sides, `shields` by name) and the extraction's clock coupling (`clock_coupling`: each clock
    to store_a and store_b in fF, their difference within 0.1 fF). Raises ToolMissing,
    FileNotFoundError or the flow's own errors when something cannot run.
    """
    layoutflow.require_tools()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    gds, meta = layoutflow.layout_in_hand(workdir, gds, meta, lambda w: build_layout(w, params_file))
    cell = netlist.load_cell(TOP, params_file)
    return layoutflow.signoff_layout(TOP, gds, meta, list(cell.ports), schematic_netlist(workdir, params_file),
                                     cell.devices, workdir, lambda g, m: layout_check(g, m, params_file),
                                     clock_coupling,
                                     pex_checks_key="clock_coupling")


if __name__ == "__main__":
    wd = Path(sys.argv[1]) if len(sys.argv) > 1 else run_dir("comparator_layout")
    res = signoff_layout(wd)
    print(json.dumps(res, indent=1))
    sys.exit(0 if all(g["passed"] for g in res.values()) else 1)
