"""Shield check from layout geometry (klayout.db on the GDS; hierarchy is flattened).

A shielded run is a met2 (69/20) track of a sensitive net (e.g. a storage node) with a track of
a quiet supply (the shield) alongside it on a given side, over the run's full length, and that
shield tied by geometry to the supply: its met2 through via2 (69/44) to a met3 (70/20) shape
that carries the supply's label (70/5). The plan (from the layout's metadata) names each shield:
the run's box, the net the run must carry (a met2 label, 69/5, on the run's metal), the side.

`check_shields` checks every planned shield and returns a verdict per shield by name ('ok' or
its fault): the run missing or not of its net, the shield missing (or short of the run's
length), the shield there but untied; every met2 shape of a planned net must lie in a planned
run (a run with no shield plan is a fault, not a pass). When klayout.db is not importable (the
project venv), the check runs itself in $PYTHON_EXE (a Python with klayout) or in KLayout's own
Python and returns its result as JSON.
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Sequence

MET2, VIA2, MET3 = (69, 20), (69, 44), (70, 20)
MET2_LABEL, MET3_LABEL = (69, 5), (70, 5)
SIDES = ("below", "above", "left", "right")
REACH = 0.75   # a shield's far edge lies within this of the run's edge (one track pitch + margin)


@dataclass
class PlannedShield:
    """One shield the layout should have (um): `run` is the guarded met2 track's box."""

    name: str
    net: str                    # the guarded net (met2 label on the run)
    side: str                   # below/above (horizontal run) or left/right (vertical run)
    run: tuple[float, float, float, float]
    supply: str                 # the net (met3 label) the shield must be tied to


@dataclass
class ShieldsResult:
    """Verdict per planned shield ('ok' or its faults), shields good against the plan, offending
    items as {'shield': name, 'fault': kind, 'why': text} ('plan' for an unplanned run)."""

    ok: bool
    shields: dict[str, str]
    good: int
    planned: int
    offending: list[dict] = field(default_factory=list)

    @property
    def count(self) -> str:
        return f"{self.good} of {self.planned} shields"


def check_shields(gds: Path, top: str, plan: Sequence[dict | PlannedShield]) -> ShieldsResult:
    """Check every shield of `plan` (PlannedShield fields, as dicts or dataclasses) from geometry.

    Raises FileNotFoundError for a missing layout, ValueError for an empty layout, a missing top
    cell or a bad plan (empty, garbled); RuntimeError if the check cannot run in another Python.
    """
    gds = Path(gds)
    shields = _plan(plan)
    if not gds.is_file():
        raise FileNotFoundError(f"layout not found: {gds}")
    if gds.stat().st_size == 0:
        raise ValueError(f"layout is empty: {gds}")
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        from .guardring import run_klayout_python
        out = run_klayout_python("yokeshift.shield",
                                 [str(gds.resolve()), top, json.dumps([asdict(s) for s in shields])])
        try:
            return ShieldsResult(**json.loads(out.strip().splitlines()[-1]))
        except (IndexError, json.JSONDecodeError, TypeError) as e:
            raise RuntimeError(f"shield check gave garbled output: {out[-500:]!r}") from e
    return _check(gds, top, shields)


def _plan(plan: Sequence[dict | PlannedShield]) -> list[PlannedShield]:
    """The plan as PlannedShields; ValueError for an empty or garbled plan."""
    if not plan:
        raise ValueError("shield plan is empty: nothing to check")
    out = []
    for entry in plan:
        try:
            s = entry if isinstance(entry, PlannedShield) else PlannedShield(
                **{k: entry[k] for k in ("name", "net", "side", "run", "supply")})
            run = tuple(float(v) for v in s.run)
        except (TypeError, ValueError, KeyError) as e:
            raise ValueError(f"garbled shield plan entry {entry!r}: {e!r}") from e
        if (len(run) != 4 or s.side not in SIDES or not all(isinstance(v, str) and v for v in (s.name, s.net, s.supply))
                or not (run[0] < run[2] and run[1] < run[3])):
            raise ValueError(f"garbled shield plan entry {entry!r}")
        out.append(PlannedShield(s.name, s.net, s.side, run, s.supply))
    names = [s.name for s in out]
    if len(set(names)) != len(names):
        raise ValueError(f"shield plan names a shield twice: {names}")
    return out


def _check(gds: Path, top: str, plan: list[PlannedShield]) -> ShieldsResult:
    """The check itself, in a Python that has klayout.db (see `check_shields`)."""
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise ValueError(f"no cell {top} in {gds}")
    cell = ly.cell(top)
    um = ly.dbu

    def region(layer) -> "db.Region":
        li = ly.find_layer(*layer)
        return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()

    def texts(layer) -> list:
        li = ly.find_layer(*layer)
        return [] if li is None else list(db.Texts(cell.begin_shapes_rec(li)).each())

    met2, via2, met3 = region(MET2), region(VIA2), region(MET3)
    m2_labels, m3_labels = texts(MET2_LABEL), texts(MET3_LABEL)

    def d(v: float) -> int:
        return round(v / um)

    def names_on(shapes: "db.Region", labels: list) -> set[str]:
        return {t.string for t in labels if not shapes.interacting(db.Region(t.bbox().enlarged(1, 1))).is_empty()}

    def tied_to(poly_region: "db.Region") -> set[str]:
        """Supply labels reached from met2 through via2 to met3."""
        return names_on(met3.interacting(via2.interacting(poly_region)), m3_labels)

    offending: list[dict] = []
    verdict: dict[str, str] = {}
    run_boxes: dict[str, list] = {}
    for s in plan:
        x1, y1, x2, y2 = (d(v) for v in s.run)
        horizontal = s.side in ("below", "above")
        run_boxes.setdefault(s.net, []).append(db.Box(x1, y1, x2, y2))
        centre = (db.Box(x1, (y1 + y2) // 2 - 1, x2, (y1 + y2) // 2 + 1) if horizontal
                  else db.Box((x1 + x2) // 2 - 1, y1, (x1 + x2) // 2 + 1, y2))
        faults: list[tuple[str, str]] = []
        run_poly = met2.interacting(db.Region(centre))
        if not (db.Region(centre) - met2).is_empty():
            faults.append(("run", f"run missing: no met2 along {list(s.run)}"))
        elif s.net not in names_on(run_poly, m2_labels):
            faults.append(("run", f"run is not {s.net}: its met2 carries {sorted(names_on(run_poly, m2_labels)) or 'no label'}"))
        else:
            r = d(REACH)
            band = {"below": db.Box(x1, y1 - r, x2, y1 - 1), "above": db.Box(x1, y2 + 1, x2, y2 + r),
                    "left": db.Box(x1 - r, y1, x1 - 1, y2), "right": db.Box(x2 + 1, y1, x2 + r, y2)}[s.side]
            others = met2.not_interacting(run_poly).interacting(db.Region(band))
            tied = db.Region()
            untied = db.Region()
            for p in others.each():
                pr = db.Region(p)
                (tied if s.supply in tied_to(pr) else untied).insert(p)

            def gaps(shapes: "db.Region") -> "db.Region":
                """The part of the band's length that `shapes` leave uncovered."""
                cover = db.Region()
                for piece in (shapes & db.Region(band)).each():
                    b = piece.bbox()
                    cover.insert(db.Box(b.left, band.bottom, b.right, band.top) if horizontal
                                 else db.Box(band.left, b.bottom, band.right, b.top))
                return db.Region(band) - cover.merged()

            if gaps(tied).is_empty():
                pass
            elif gaps(tied + untied).is_empty():
                faults.append(("untied", f"untied: the shield {s.side} is not tied to {s.supply} "
                                         f"(no met2-via2-met3 path to a {s.supply} label)"))
            else:
                g = gaps(tied + untied).bbox()
                faults.append(("missing", f"missing: no {s.supply} shield {s.side} the run over "
                                          f"{round(g.left * um, 3)}..{round(g.right * um, 3)}"
                                          if horizontal else
                                          f"missing: no {s.supply} shield {s.side} the run over "
                                          f"{round(g.bottom * um, 3)}..{round(g.top * um, 3)}"))
        offending += [{"shield": s.name, "fault": f, "why": why} for f, why in faults]
        verdict[s.name] = "; ".join(why for _, why in faults) if faults else "ok"

    # every met2 of a planned net lies in one of its planned runs (pads may stick out 0.1 um)
    for net, boxes in run_boxes.items():
        allowed = db.Region()
        for b in boxes:
            allowed.insert(b.enlarged(d(0.1), d(0.1)))
        mine = db.Region()
        for p in met2.each():
            if net in names_on(db.Region(p), m2_labels):
                mine.insert(p)
        if mine.is_empty():
            continue  # the run check above already names it
        loose = mine - allowed
        if not loose.is_empty():
            b = loose.bbox()
            offending.append({"shield": "plan", "fault": "unplanned",
                              "why": f"met2 of {net} outside its planned runs at "
                                     f"{[round(v * um, 3) for v in (b.left, b.bottom, b.right, b.top)]}"})
    good = sum(v == "ok" for v in verdict.values())
    return ShieldsResult(not offending, verdict, good, len(plan), offending)


def _main(argv: list[str]) -> int:
    """Command line (used when the check runs in another Python): prints the result as JSON."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("top")
    ap.add_argument("plan", help="JSON shield plan (a list of PlannedShield fields)")
    a = ap.parse_args(argv)
    print(json.dumps(asdict(_check(a.gds, a.top, _plan(json.loads(a.plan))))))
    return 0


if __name__ == "__main__":
    sys.exit(_main(sys.argv[1:]))
