"""Finger and MIM unit sizes from layout geometry (klayout.db on the GDS; hierarchy is flattened).

LVS (netgen with the kit's set-up) compares a device's summed width within 1 %: one finger of an
N-finger device may be off by nearly N x 1 % and still match, and a MIM unit by nearly 1 %. This
check compares every finger and every MIM unit on its own with the schematic's size for one
finger or unit, exactly: equal in the layout's database unit (1 nm), so any change the 5 nm
manufacturing grid can draw fails.

The plan (from the cell's own layout metadata or geometry reading) names each finger and unit:
the device, a point inside its gate or its capacitor, its kind ('mos' or 'cap') and the
schematic's W and L. Read from the layout:
- a gate is poly (66/20) over diff (65/20), one merged polygon; it must be a rectangle with
  source/drain diffusion (diff outside poly) on two opposite sides; L is the distance between
  those sides, W the length of each (what Magic's extraction writes for a plain finger);
- a MIM unit is one capm (89/44) or capm2 (97/44) polygon, a rectangle; W and L are its sides,
  in either order (the kit's MIM capacitance, area and perimeter terms, is the same turned by
  90 degrees).
Every planned point must hit exactly one gate or unit, every gate and unit of the layout must be
planned (an extra finger is a fault, not a pass), and no two planned points may share one.

`check_sizes` returns SizesResult; it raises FileNotFoundError / ValueError for a missing or
empty layout, a missing top cell, or an empty or garbled plan, and RuntimeError when the check
cannot run in another Python. When klayout.db is not importable (the project venv), the check
runs itself in $PYTHON_EXE or in KLayout's own Python and returns its result as JSON.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Sequence

POLY, DIFF, CAPM, CAPM2 = (66, 20), (65, 20), (89, 44), (97, 44)
KINDS = ("mos", "cap")


@dataclass
class PlannedDevice:
    """One finger or MIM unit the layout should hold (um): `at` is a point inside it."""

    name: str                  # the device of the schematic
    kind: str                  # 'mos' (a finger) or 'cap' (a MIM unit)
    at: tuple[float, float]
    w: float                   # the schematic's size for one finger / unit
    l: float


@dataclass
class SizesResult:
    """Fingers and MIM units compared (all planned ones found), per device the schematic's size and
    the sizes found, and each offence as {'device', 'at', 'fault', 'why'}."""

    ok: bool
    fingers: int               # fingers measured and compared
    units: int                 # MIM units measured and compared
    planned: int
    devices: dict[str, dict]   # name -> {"kind", "w", "l", "count", "found": [[w, l], ...] distinct}
    offending: list[dict] = field(default_factory=list)

    @property
    def count(self) -> str:
        return f"{self.fingers} fingers and {self.units} MIM units compared exactly, of {self.planned} planned"


def check_sizes(gds: Path, top: str, plan: Sequence[dict | PlannedDevice]) -> SizesResult:
    """Measure every planned finger and MIM unit of `top` in `gds` and compare it with its size."""
    from .guardring import has_klayout, in_klayout_python, layout_file
    devices = _plan(plan)
    gds = layout_file(gds)
    if not has_klayout():
        return in_klayout_python("yokeshift.device_sizes",
                                 [str(gds.resolve()), top, json.dumps([asdict(d) for d in devices])],
                                 SizesResult, "size check")
    return _check(gds, top, devices)


def _plan(plan: Sequence[dict | PlannedDevice]) -> list[PlannedDevice]:
    """The plan as PlannedDevices; ValueError for an empty or garbled plan."""
    if not plan:
        raise ValueError("size plan is empty: nothing to check")
    out = []
    for entry in plan:
        try:
            d = entry if isinstance(entry, PlannedDevice) else PlannedDevice(
                **{k: entry[k] for k in ("name", "kind", "at", "w", "l")})
            at = tuple(float(v) for v in d.at)
            w, l = float(d.w), float(d.l)
        except (TypeError, ValueError, KeyError) as e:
            raise ValueError(f"garbled size plan entry {entry!r}: {e!r}") from e
        if (not isinstance(d.name, str) or not d.name or d.kind not in KINDS or len(at) != 2
                or not all(math.isfinite(v) for v in (*at, w, l)) or w <= 0 or l <= 0):
            raise ValueError(f"garbled size plan entry {entry!r}")
        out.append(PlannedDevice(d.name, d.kind, at, w, l))
    sizes: dict[str, tuple] = {}
    for d in out:  # one device, one size: the schematic has one W and L per finger
        if sizes.setdefault(d.name, (d.kind, d.w, d.l)) != (d.kind, d.w, d.l):
            raise ValueError(f"size plan gives {d.name} two sizes or kinds")
    return out


def _check(gds: Path, top: str, plan: list[PlannedDevice]) -> SizesResult:
    """The check itself, in a Python that has klayout.db (see `check_sizes`)."""
    import klayout.db as db

    from .guardring import _read_top

    ly, cell = _read_top(gds, top)
    dbu = ly.dbu

    def region(layer) -> "db.Region":
        li = ly.find_layer(*layer)
        return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()

    poly, diff = region(POLY), region(DIFF)
    shapes = {"mos": list((poly & diff).merged().each()),
              "cap": list(region(CAPM).each()) + list(region(CAPM2).each())}
    sd = diff - poly

    def um(v: int) -> float:
        return round(v * dbu, 4)

    def touches(b: "db.Box") -> bool:
        return not sd.interacting(db.Region(b)).is_empty()

    def measure(kind: str, p: "db.Polygon") -> tuple[tuple[int, int] | None, str]:
        """(W, L) in database units, or None and why it cannot be read."""
        b = p.bbox()
        if p.area() != b.area():
            return None, f"not a rectangle (bbox {[um(v) for v in (b.left, b.bottom, b.right, b.top)]})"
        if kind == "cap":
            return (b.width(), b.height()), ""
        # source/drain: diff beyond poly along a whole side (1 dbu outside it, ends excluded)
        left = touches(db.Box(b.left - 1, b.bottom + 1, b.left, b.top - 1))
        right = touches(db.Box(b.right, b.bottom + 1, b.right + 1, b.top - 1))
        below = touches(db.Box(b.left + 1, b.bottom - 1, b.right - 1, b.bottom))
        above = touches(db.Box(b.left + 1, b.top, b.right - 1, b.top + 1))
        if left and right and not (below or above):
            return (b.height(), b.width()), ""
        if below and above and not (left or right):
            return (b.width(), b.height()), ""
        return None, "no source and drain on exactly two opposite sides"

    offending: list[dict] = []
    devices: dict[str, dict] = {}
    hits: dict[tuple[str, int], list[PlannedDevice]] = {}
    for d in plan:
        rec = devices.setdefault(d.name, {"kind": d.kind, "w": d.w, "l": d.l, "count": 0, "found": []})
        rec["count"] += 1
        x, y = round(d.at[0] / dbu), round(d.at[1] / dbu)
        probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        found = [i for i, p in enumerate(shapes[d.kind]) if not db.Region(p).interacting(probe).is_empty()]
        if len(found) != 1:
            what = "gate" if d.kind == "mos" else "MIM unit"
            offending.append({"device": d.name, "at": list(d.at), "fault": "missing",
                              "why": f"{len(found)} {what}s at its planned point"})
            continue
        hits.setdefault((d.kind, found[0]), []).append(d)
    fingers = units = 0
    for kind, polys in shapes.items():
        for i, p in enumerate(polys):
            b = p.bbox()
            where = [um(b.center().x), um(b.center().y)]
            mine = hits.get((kind, i), [])
            if not mine:
                offending.append({"device": None, "at": where, "fault": "unplanned",
                                  "why": f"{'gate' if kind == 'mos' else 'MIM unit'} at {where} is in no plan"})
                continue
            if len(mine) > 1:
                offending.append({"device": "+".join(d.name for d in mine), "at": where, "fault": "shared",
                                  "why": f"{len(mine)} planned devices on one {kind} at {where}"})
                continue
            d = mine[0]
            size, why = measure(kind, p)
            if size is None:
                offending.append({"device": d.name, "at": where, "fault": "shape", "why": why})
                continue
            w, l = size
            devices[d.name]["found"] = sorted({*map(tuple, devices[d.name]["found"]), (um(w), um(l))})
            want = (round(d.w / dbu), round(d.l / dbu))
            # exact in database units; a schematic size off that grid cannot be drawn and fails
            exact = all(abs(v / dbu - round(v / dbu)) < 1e-6 for v in (d.w, d.l))
            same = (w, l) == want if kind == "mos" else sorted((w, l)) == sorted(want)
            if kind == "mos":
                fingers += 1
            else:
                units += 1
            if not (exact and same):
                offending.append({"device": d.name, "at": where, "fault": "size",
                                  "why": f"{d.name} drawn W {um(w)} L {um(l)} um, schematic W {d.w} L {d.l} um"})
    for rec in devices.values():
        rec["found"] = [list(v) for v in rec["found"]]
    return SizesResult(not offending, fingers, units, len(plan), devices, offending)


def _main(argv: list[str]) -> int:
    """Command line (used when the check runs in another Python): prints the result as JSON."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("top")
    ap.add_argument("plan", help="JSON size plan (a list of PlannedDevice fields)")
    a = ap.parse_args(argv)
    print(json.dumps(asdict(_check(a.gds, a.top, _plan(json.loads(a.plan))))))
    return 0


if __name__ == "__main__":
    sys.exit(_main(sys.argv[1:]))
