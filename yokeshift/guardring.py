"""Guard-ring check from layout geometry (klayout.db on the GDS; hierarchy is flattened).

A guard ring is a closed tap (65/44) ring: p-tap under psdm (94/20) outside nwell, or n-tap
under nsdm (93/44) inside nwell (64/20), with licon (66/44) on the tap and a closed li (67/20)
ring over it. A gate is poly (66/20) over diff (65/20); a gate in nwell (pmos) needs an n-tap
ring, a gate outside nwell (nmos) a p-tap ring, and it must lie inside that ring's hole.

The GDS file only holds geometry (Magic keeps its `guard` option in the .mag), so this is the
check that a guard ring is really there. Two checks:
- `check` / `check_group_at`: every gate in the hole of some ring of its kind (+ named groups in
  a ring of their own);
- `check_rings`: ring by ring against a plan (where each ring should be, its kind, its supply,
  its gates): each planned ring must be there, closed, under its implant (and well), with licon
  and a closed li loop, tied to its supply on met3, holding its own gates and no others.
When klayout.db is not importable (the project venv), the check runs in $PYTHON_EXE (a Python
with klayout) or in KLayout's own Python, and returns its result as JSON.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import tempfile
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Sequence

from .paths import ROOT
from .tools import require

L = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
     "li": (67, 20), "nsdm": (93, 44), "psdm": (94, 20)}
# a ring's tie, li up to met3, and the met3 label layer that names the supply
TIE = {"mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
       "met3": (70, 20)}
MET3_LABEL = (70, 5)
SIDES = ("bottom", "top", "left", "right")

Box = tuple[float, float, float, float]  # x1, y1, x2, y2 in um
Group = Box | list[tuple[float, float]]  # a bbox, or device locations (points on the gates)


@dataclass
class GuardRingResult:
    """Rings found, gates checked, and each offending gate as {'box': ..., 'why': ...}."""

    ok: bool
    rings: int
    gates: int
    offending: list[dict] = field(default_factory=list)


def check(gds: Path, top: str, groups: dict[str, Group] | None = None) -> GuardRingResult:
    """Every gate of `top` must sit in the hole of a guard ring of the right kind.

    `groups` maps a group name to a bbox (um; the gates fully inside it) or to a list of
    device locations (the gates under those points): the group's gates must share one ring
    hole that holds no other gate (the group has its own ring). Raises FileNotFoundError for a
    missing layout, ValueError for a missing top cell or a layout with no gates.
    """
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"layout not found: {gds}")
    if not has_klayout():
        return in_klayout_python("yokeshift.guardring", [str(gds.resolve()), top, "--groups", json.dumps(groups or {})],
                                 GuardRingResult, "guard-ring check")
    return _check(gds, top, groups or {})


def check_group_at(gds: Path, top: str, name: str,
                   points: Sequence[tuple[float, float]]) -> GuardRingResult:
    """Group given as device locations (um): the gates that contain these points must share
    one ring of their own. A point that hits no gate is an offence."""
    if not points:
        raise ValueError(f"group {name} has no device locations")
    return check(gds, top, {name: [tuple(p) for p in points]})


def run_klayout_python(target: Path | str, args: Sequence[str], timeout: float = 600) -> str:
    """Run a klayout.db script (a Path) or module (a dotted name) with `args`; return stdout.

    Uses $PYTHON_EXE when set (a Python with klayout), else KLayout's own Python
    (`klayout -b -r`, through a small wrapper that sets sys.argv). Raises ToolMissing if neither
    is there, RuntimeError if the script fails or runs past `timeout` seconds.
    """
    is_module = isinstance(target, str)
    argv = [str(target), *map(str, args)]
    exe = os.environ.get("PYTHON_EXE", "")
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    with tempfile.TemporaryDirectory() as tmp:
        if exe and Path(exe).is_file():
            cmd = [exe, *(["-m"] if is_module else []), *argv]
        else:
            run = f"run_module({str(target)!r}" if is_module else f"run_path({str(target)!r}"
            wrapper = Path(tmp) / "run.py"
            wrapper.write_text(f"import runpy, sys\nsys.path.insert(0, {str(ROOT)!r})\n"
                               f"sys.argv = {argv!r}\nrunpy.{run}, run_name='__main__')\n")
            cmd = [require("klayout"), "-b", "-r", str(wrapper)]
        try:
            proc = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=ROOT,
                                  stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"{target} timed out after {timeout:g} s in {cmd[0]}") from None
    if proc.returncode != 0:
        raise RuntimeError(f"{target} failed in {cmd[0]} (exit {proc.returncode}):\n"
                           f"{proc.stderr[-2000:]}")
    return proc.stdout


def _read_top(gds: Path, top: str):
    """(layout, top cell) of a GDS, in a Python that has klayout.db; a missing top cell raises."""
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise ValueError(f"no cell {top} in {gds}")
    return ly, ly.cell(top)


def _check(gds: Path, top: str, groups: dict[str, Group]) -> GuardRingResult:
    """The check itself, in a Python that has klayout.db (see `check`)."""
    import klayout.db as db

    ly, cell = _read_top(gds, top)
    um = ly.dbu

    def region(name: str) -> "db.Region":
        """All shapes of a layer below `top`, merged (an absent layer is empty)."""
        li = ly.find_layer(*L[name])
        return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()

    r = {k: region(k) for k in L}
    gates = r["poly"] & r["diff"]
    if gates.is_empty():
        raise ValueError(f"{gds}:{top} has no gates (poly over diff): nothing to check")

    # candidate rings: merged tap polygons with a hole, fully under the right implant/well
    holes: list[tuple[str, "db.Region"]] = []
    for poly in r["tap"].each():
        if poly.holes() == 0:
            continue
        ring = db.Region(poly)
        if (ring - r["psdm"]).is_empty() and (ring & r["nwell"]).is_empty():
            kind = "p"
        elif (ring - r["nsdm"]).is_empty() and (ring - r["nwell"]).is_empty():
            kind = "n"
        else:
            continue
        if (r["licon"] & ring).is_empty():
            continue
        # the li on the ring must itself be a closed loop: an li hole within the ring's outline
        # that overlaps the tap hole
        hull = db.Region(db.Polygon(list(poly.each_point_hull())))
        li_holes = [_hole(lp, k) for lp in r["li"].interacting(ring).each() for k in range(lp.holes())]
        for h in range(poly.holes()):
            hole = _hole(poly, h)
            if any(not (hole & lh).is_empty() and (lh - hull).is_empty() for lh in li_holes):
                holes.append((kind, hole))

    def box_um(p: "db.Polygon") -> list[float]:
        """Bounding box in um, for the report."""
        b = p.bbox()
        return [round(b.left * um, 3), round(b.bottom * um, 3), round(b.right * um, 3), round(b.top * um, 3)]

    offending: list[dict] = []
    home: dict[int, int] = {}  # gate index -> hole index
    gate_list = list(gates.each())
    for gi, g in enumerate(gate_list):
        gr = db.Region(g)
        kind = "n" if (gr - r["nwell"]).is_empty() else "p"  # ring kind needed: n-tap for a pmos
        inside = [hi for hi, (k, hole) in enumerate(holes) if (gr - hole).is_empty()]
        right = [hi for hi in inside if holes[hi][0] == kind]
        if right:  # the innermost ring is the gate's own
            home[gi] = min(right, key=lambda hi: holes[hi][1].area())
        elif inside:
            offending.append({"box": box_um(g), "why": f"in a ring of the wrong kind (needs {kind}-tap)"})
        else:
            offending.append({"box": box_um(g), "why": f"not inside any closed {kind}-tap guard ring"})

    for name, spec in groups.items():
        members, where = _members(db, gate_list, spec, um)
        if not members:
            offending.append({"box": where, "why": f"group {name}: no gates at its box/locations"})
            continue
        rings = {home.get(gi) for gi in members}
        if None in rings or len(rings) != 1:
            offending.append({"box": where, "why": f"group {name}: gates not in one ring"})
            continue
        hole = holes[rings.pop()][1]
        strangers = [gi for gi, g in enumerate(gate_list)
                     if gi not in members and not (db.Region(g) & hole).is_empty()]
        if strangers:
            offending.append({"box": where,
                              "why": f"group {name}: its ring also holds {len(strangers)} other gate(s)"})
    return GuardRingResult(not offending, len(holes), len(gate_list), offending)


def _members(db, gate_list, spec, um: float) -> tuple[list[int], list]:
    """Indices of the gates in a group (bbox: gates fully inside; points: gates under them)."""
    if len(spec) == 4 and all(isinstance(v, (int, float)) for v in spec):
        x1, y1, x2, y2 = spec
        area = db.Region(db.Box(round(x1 / um), round(y1 / um), round(x2 / um), round(y2 / um)))
        return [gi for gi, g in enumerate(gate_list) if (db.Region(g) - area).is_empty()], list(spec)
    members = []
    for x, y in spec:
        hit = [gi for gi, g in enumerate(gate_list) if g.inside(db.Point(round(x / um), round(y / um)))]
        if not hit:
            return [], [x, y, x, y]  # a location that hits no gate spoils the group
        members += hit
    return sorted(set(members)), [list(p) for p in spec]


def _hole(poly, k: int):
    """Hole k of a klayout polygon as a Region (the area the ring closes around)."""
    import klayout.db as db

    return db.Region(db.Polygon(list(poly.each_point_hole(k))))


# --- ring by ring, against a plan ------------------------------------------------------------------

@dataclass
class PlannedRing:
    """One guard ring the layout should have (um). `gates`: points on the gates of the ring's own
    row; None for the outer ring, whose hole must hold every gate and every other ring."""

    name: str
    tap: str                    # 'p': p-tap under psdm, outside nwell; 'n': n-tap under nsdm, in nwell
    box: tuple[float, float, float, float]  # tap outer box x1, y1, x2, y2
    width: float                # tap width
    supply: str                 # the net (met3 label) its tie must reach
    gates: list[tuple[float, float]] | None


@dataclass
class RingsResult:
    """Verdict per planned ring ('ok' or its faults), rings good against the plan, offending items
    as {'ring': name, 'fault': kind, 'why': text} (ring 'plan' for gates of no planned row)."""

    ok: bool
    rings: dict[str, str]
    good: int
    planned: int
    gates: int
    offending: list[dict] = field(default_factory=list)

    @property
    def count(self) -> str:
        return f"{self.good} of {self.planned} rings"


def check_rings(gds: Path, top: str, plan: Sequence[dict | PlannedRing]) -> RingsResult:
    """Check every ring of `plan` (PlannedRing fields, as dicts or dataclasses) from geometry.

    Each ring must be there (tap in its band), closed (tap along the middle of all four sides),
    under its implant on every side (and in nwell for an n-tap, outside it for a p-tap), with
    licon on the tap of every side, a closed li loop over the tap, and a tie from that li through
    mcon, met1, via1, met2, via2 to a met3 shape that carries its supply's label (70/5). A row's
    ring holds all its gates and no other gate, and its gates are of its kind (pmos in nwell for
    an n-tap ring); the outer ring holds every gate and every other ring. Raises FileNotFoundError
    for a missing layout, ValueError for an empty one, a missing top cell, a layout with no gates
    or a bad plan (empty, garbled, a row ring with no gates); RuntimeError if the check cannot run
    (in the venv, an error of the klayout side, e.g. a missing top cell, comes back as one).
    """
    rings = _plan(plan)
    gds = layout_file(gds)
    if not has_klayout():
        return in_klayout_python("yokeshift.guardring", [str(gds.resolve()), top, "--rings",
                                 json.dumps([asdict(r) for r in rings])], RingsResult, "ring check")
    return _check_rings(gds, top, rings)


def layout_file(gds: Path) -> Path:
    """The layout to check: FileNotFoundError if it is missing, ValueError if it is empty."""
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"layout not found: {gds}")
    if gds.stat().st_size == 0:
        raise ValueError(f"layout is empty: {gds}")
    return gds


def has_klayout() -> bool:
    """Whether klayout.db imports in this Python (the project venv has none)."""
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        return False
    return True


def in_klayout_python(module: str, args: Sequence[str], result_type: type, what: str):
    """Run a check module in a Python with klayout and read its JSON result (last line of its
    output) into `result_type`; RuntimeError if the output is garbled."""
    out = run_klayout_python(module, args)
    try:
        return result_type(**json.loads(out.strip().splitlines()[-1]))
    except (IndexError, json.JSONDecodeError, TypeError) as e:
        raise RuntimeError(f"{what} gave garbled output: {out[-500:]!r}") from e


def _plan(plan: Sequence[dict | PlannedRing]) -> list[PlannedRing]:
    """The plan as PlannedRings; ValueError for an empty or garbled plan."""
    if not plan:
        raise ValueError("ring plan is empty: nothing to check")
    rings = []
    for entry in plan:
        try:
            r = entry if isinstance(entry, PlannedRing) else PlannedRing(**entry)
            box = tuple(float(v) for v in r.box)
            gates = None if r.gates is None else [(float(x), float(y)) for x, y in r.gates]
            r = PlannedRing(str(r.name), r.tap, box, float(r.width), r.supply, gates)
        except (TypeError, ValueError) as e:
            raise ValueError(f"garbled ring plan entry {entry!r}: {e}") from e
        if len(box) != 4 or r.tap not in ("p", "n") or not isinstance(r.supply, str) or not r.supply:
            raise ValueError(f"garbled ring plan entry {entry!r}")
        x1, y1, x2, y2 = box
        if not (x1 < x2 and y1 < y2 and 0 < r.width < min(x2 - x1, y2 - y1) / 2):
            raise ValueError(f"ring {r.name} of the plan: box {box} cannot hold a {r.width} um ring")
        if r.gates is not None and not r.gates:
            raise ValueError(f"ring {r.name} of the plan has no gates")
        rings.append(r)
    names = [r.name for r in rings]
    if len(set(names)) != len(names):
        raise ValueError(f"ring plan names a ring twice: {names}")
    if sum(r.gates is None for r in rings) != 1:
        raise ValueError("ring plan needs exactly one outer ring (gates None)")
    return rings


def _check_rings(gds: Path, top: str, plan: list[PlannedRing]) -> RingsResult:
    """The ring-by-ring check itself, in a Python that has klayout.db (see `check_rings`)."""
    import klayout.db as db

    ly, cell = _read_top(gds, top)
    um = ly.dbu

    def region(layer: tuple[int, int]) -> "db.Region":
        li = ly.find_layer(*layer)
        return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()

    r = {k: region(v) for k, v in {**L, **TIE}.items()}
    li_label = ly.find_layer(*MET3_LABEL)
    labels = [] if li_label is None else list(db.Texts(cell.begin_shapes_rec(li_label)).each())
    gate_list = list((r["poly"] & r["diff"]).each())
    if not gate_list:
        raise ValueError(f"{gds}:{top} has no gates (poly over diff): nothing to check")
    gate_regions = [db.Region(g) for g in gate_list]

    def dbu(v: float) -> int:
        return round(v / um)

    def where(p: "db.Polygon") -> list[float]:
        b = p.bbox()
        return [round(v * um, 3) for v in (b.left, b.bottom, b.right, b.top)]

    # which row each gate belongs to (by the plan's points); a point on no gate is a fault
    offending: list[dict] = []
    owner: dict[int, str] = {}
    for ring in plan:
        for x, y in ring.gates or []:
            hit = [gi for gi, g in enumerate(gate_list) if g.inside(db.Point(dbu(x), dbu(y)))]
            if not hit:
                offending.append({"ring": ring.name, "fault": "gates", "why": f"no gate at ({x}, {y})"})
            for gi in hit:
                owner[gi] = ring.name
    for gi, g in enumerate(gate_list):
        if gi not in owner:
            offending.append({"ring": "plan", "fault": "gates", "why": f"gate at {where(g)} is in no row of the plan"})

    found_taps: dict[str, "db.Region"] = {}  # each present ring's tap, for the outer ring's check
    holes: dict[str, "db.Region"] = {}
    for ring in plan:
        faults = _ring_faults(db, r, labels, ring, dbu, found_taps, holes)
        offending += [{"ring": ring.name, "fault": f, "why": why} for f, why in faults]

    for ring in plan:  # what each closed ring's hole holds
        hole = holes.get(ring.name)
        if hole is None:
            continue
        if ring.gates is None:
            out = [gi for gi, g in enumerate(gate_regions) if not (g - hole).is_empty()]
            if out:
                offending.append({"ring": ring.name, "fault": "encloses",
                                  "why": f"{len(out)} gate(s) outside its hole, e.g. at {where(gate_list[out[0]])}"})
            for other, tap in found_taps.items():
                if other != ring.name and not (tap - hole).is_empty():
                    offending.append({"ring": ring.name, "fault": "encloses", "why": f"ring {other} is not inside its hole"})
            continue
        own = [gi for gi, o in owner.items() if o == ring.name]
        out = [gi for gi in own if not (gate_regions[gi] - hole).is_empty()]
        if out:
            offending.append({"ring": ring.name, "fault": "gates",
                              "why": f"{len(out)} of its {len(own)} gates outside its hole"})
        strangers = sorted({owner.get(gi, "no row") for gi, g in enumerate(gate_regions)
                            if owner.get(gi) != ring.name and not (g & hole).is_empty()})
        if strangers:
            offending.append({"ring": ring.name, "fault": "strangers",
                              "why": f"its hole holds gates of {', '.join(strangers)}"})
        # gates of the ring's kind: an n-tap ring holds pmos (in nwell), a p-tap ring nmos
        wrong = [gi for gi in own if (ring.tap == "n") != (gate_regions[gi] - r["nwell"]).is_empty()]
        if wrong:
            offending.append({"ring": ring.name, "fault": "kind",
                              "why": f"{len(wrong)} gate(s) of the wrong kind for a {ring.tap}-tap ring"})

    verdict = {}
    for ring in plan:
        whys = [o["why"] for o in offending if o["ring"] == ring.name]
        verdict[ring.name] = "; ".join(whys) if whys else "ok"
    good = sum(v == "ok" for v in verdict.values())
    return RingsResult(not offending, verdict, good, len(plan), len(gate_list), offending)


def _ring_faults(db, r: dict, labels: list, ring: PlannedRing, dbu, found_taps: dict,
                 holes: dict) -> list[tuple[str, str]]:
    """Faults of one ring's own geometry: [(fault, why)]. Fills found_taps / holes for it."""
    x1, y1, x2, y2 = (dbu(v) for v in ring.box)
    w, c = dbu(ring.width), dbu(ring.width / 2)
    outer = db.Box(x1, y1, x2, y2)
    band = db.Region(outer) - db.Region(outer.enlarged(-w, -w))
    side = {"bottom": db.Box(x1, y1, x2, y1 + w), "top": db.Box(x1, y2 - w, x2, y2),
            "left": db.Box(x1, y1, x1 + w, y2), "right": db.Box(x2 - w, y1, x2, y2)}
    # a thin line along the middle of each side, corner to corner: the loop a closed ring covers
    mid = {"bottom": db.Box(x1 + c - 1, y1 + c - 1, x2 - c + 1, y1 + c + 1),
           "top": db.Box(x1 + c - 1, y2 - c - 1, x2 - c + 1, y2 - c + 1),
           "left": db.Box(x1 + c - 1, y1 + c - 1, x1 + c + 1, y2 - c + 1),
           "right": db.Box(x2 - c - 1, y1 + c - 1, x2 - c + 1, y2 - c + 1)}
    tap = r["tap"] & band
    if tap.is_empty():
        return [("missing", "missing (no tap where the plan puts it)")]
    found_taps[ring.name] = tap
    faults = []

    def sides(bad) -> str:
        return ", ".join(bad) + (" side" if len(bad) == 1 else " sides")

    opened = [s for s in SIDES if not (db.Region(mid[s]) - r["tap"]).is_empty()]
    if opened:
        faults.append(("open", f"open: tap broken on the {sides(opened)}"))
    implant = "psdm" if ring.tap == "p" else "nsdm"
    bare = [s for s in SIDES if not ((tap & db.Region(side[s])) - r[implant]).is_empty()]
    if bare:
        faults.append(("implant", f"no {implant}: tap without {implant} on the {sides(bare)}"))
    if ring.tap == "n":
        outside = [s for s in SIDES if not ((tap & db.Region(side[s])) - r["nwell"]).is_empty()]
        if outside:
            faults.append(("well", f"no nwell: n-tap outside nwell on the {sides(outside)}"))
    else:
        inside = [s for s in SIDES if not (tap & db.Region(side[s]) & r["nwell"]).is_empty()]
        if inside:
            faults.append(("well", f"in nwell: p-tap inside nwell on the {sides(inside)}"))
    no_licon = [s for s in SIDES if s not in opened and (r["licon"] & tap & db.Region(side[s])).is_empty()]
    if no_licon:
        faults.append(("licon", f"no licon: none on the tap of the {sides(no_licon)}"))
    li_open = [s for s in SIDES if not (db.Region(mid[s]) - r["li"]).is_empty()]
    if li_open:
        faults.append(("li", f"no closed li: li loop broken on the {sides(li_open)}"))

    # tie: the li over the ring, up the via stack to met3, and the labels on that met3
    net = r["li"].interacting(tap)
    for layer in ("mcon", "met1", "via1", "met2", "via2", "met3"):
        net = r[layer].interacting(net)
    names = sorted({t.string for t in labels
                    if not net.interacting(db.Region(t.bbox().enlarged(1, 1))).is_empty()})
    if ring.supply not in names:
        faults.append(("untied", f"untied: no path from its li to a {ring.supply} label on met3"
                                 + (f" (reaches {', '.join(names)})" if names else "")))

    if not opened:  # the closed loop's hole: what the ring guards
        hole = db.Region()
        for poly in r["tap"].interacting(db.Region(mid["left"])).each():
            for k in range(poly.holes()):
                h = db.Region(db.Polygon(list(poly.each_point_hole(k))))
                if (h - db.Region(outer)).is_empty():
                    hole += h
        if hole.is_empty():
            faults.append(("open", "open: its tap closes no hole"))
        else:
            holes[ring.name] = hole.merged()
    return faults


def _main(argv: list[str]) -> int:
    """Command line (used when the check runs in another Python): prints the result as JSON."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("top")
    ap.add_argument("--groups", default="{}", help="JSON {name: [x1, y1, x2, y2]} in um")
    ap.add_argument("--rings", help="JSON ring plan (a list of PlannedRing fields): check ring by ring")
    a = ap.parse_args(argv)
    if a.rings is not None:
        print(json.dumps(asdict(_check_rings(a.gds, a.top, _plan(json.loads(a.rings))))))
        return 0
    groups = json.loads(a.groups)
    print(json.dumps(asdict(_check(a.gds, a.top, groups))))
    return 0


if __name__ == "__main__":
    sys.exit(_main(sys.argv[1:]))
