"""Shield check from layout geometry (klayout.db on the GDS; hierarchy is flattened).

A shielded run is a track of a sensitive net (e.g. a storage node, a DAC's top plate) on one
metal, with a track of a quiet supply (the shield) alongside it on the same metal, on a given
side, over the run's full length, and that shield tied by geometry to the supply: through a via
to a tie metal that carries the supply's label. By default the run is met2 (69/20), tied through
via2 (69/44) to met3 (70/20) labelled on 70/5; a plan entry may name another run layer, via and
tie layer (e.g. met4 shields tied down through via3 to met3). The plan (from the layout's
metadata) names each shield: the run's box, the net the run must carry (a label, xx/5, on the
run's metal), the side.

`check_shields` checks every planned shield and returns a verdict per shield by name ('ok' or
its fault): the run missing or not of its net, the shield missing (or short of the run's
length), the shield there but untied. With `runs_only`, every shape of a planned net on a run
layer must lie in a planned run (a run with no shield plan is a fault, not a pass). With
`excuse_branches`, where the run's own net leaves it sideways (a strap or a branch that merges
with the run) the shield may open for it: the branch and BRANCH_CLEARANCE either side of it
count as covered. With `tie_every` (the layout's own rule for how far apart its ties may be),
each tied shield's ties are checked along it: on every straight stretch of shield metal beside
the run (a shield line between two openings, the part inside the band's width), the via cuts
that tie it to the supply at most `tie_every` apart and its ends at most `tie_every` / 2 from
the nearest cut, both measured edge to edge as DRC measures spacing (a shield is only as quiet
as the resistance from its farthest point to a tie); a stretch with no cut fails. When
klayout.db is not importable (the project venv), the check runs itself in $PYTHON_EXE (a Python
with klayout) or in KLayout's own Python and returns its result as JSON.
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Sequence

# metal name: (drawing layer, label layer); via name: its layer
METALS = {"met1": ((68, 20), (68, 5)), "met2": ((69, 20), (69, 5)), "met3": ((70, 20), (70, 5)),
          "met4": ((71, 20), (71, 5)), "met5": ((72, 20), (72, 5))}
VIAS = {"via1": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
SIDES = ("below", "above", "left", "right")
REACH = 0.75   # a shield's far edge lies within this of the run's edge (one track pitch + margin)
BRANCH_CLEARANCE = 0.4  # with excuse_branches: the opening a shield leaves beside a branch


@dataclass
class PlannedShield:
    """One shield the layout should have (um): `run` is the guarded met2 track's box."""

    name: str
    net: str                    # the guarded net (met2 label on the run)
    side: str                   # below/above (horizontal run) or left/right (vertical run)
    run: tuple[float, float, float, float]
    supply: str                 # the net (label on the tie layer) the shield must be tied to
    layer: str = "met2"         # the run's and the shield's metal
    via: str = "via2"           # the shield's tie: this via ...
    tie: str = "met3"           # ... to this metal, which carries the supply's label


@dataclass
class ShieldsResult:
    """Verdict per planned shield ('ok' or its faults), shields good against the plan, offending
    items as {'shield': name, 'fault': kind, 'why': text} ('plan' for an unplanned run)."""

    ok: bool
    shields: dict[str, str]
    good: int
    planned: int
    offending: list[dict] = field(default_factory=list)
    # with tie_every: per shield {"ties": cuts counted, "stretches", "max_gap_um", "max_end_um",
    # "limit_um"}
    ties: dict[str, dict] = field(default_factory=dict)

    @property
    def count(self) -> str:
        return f"{self.good} of {self.planned} shields"


def check_shields(gds: Path, top: str, plan: Sequence[dict | PlannedShield], excuse_branches: bool = False,
                  runs_only: bool = True, tie_every: float | None = None) -> ShieldsResult:
    """Check every shield of `plan` (PlannedShield fields, as dicts or dataclasses) from geometry;
    with `tie_every` (um) also the spacing of each shield's ties.

    Raises FileNotFoundError for a missing layout, ValueError for an empty layout, a missing top
    cell, a bad plan (empty, garbled) or a `tie_every` that is not a positive number;
    RuntimeError if the check cannot run in another Python.
    """
    from .guardring import has_klayout, in_klayout_python, layout_file
    shields = _plan(plan)
    tie_every = _tie_rule(tie_every)
    gds = layout_file(gds)
    if not has_klayout():
        return in_klayout_python("yokeshift.shield", [str(gds.resolve()), top, json.dumps([asdict(s) for s in shields])]
                                 + (["--excuse-branches"] if excuse_branches else [])
                                 + ([] if runs_only else ["--any-shape"])
                                 + ([] if tie_every is None else ["--tie-every", repr(tie_every)]),
                                 ShieldsResult, "shield check")
    return _check(gds, top, shields, excuse_branches, runs_only, tie_every)


def _tie_rule(tie_every) -> float | None:
    """None, or the tie spacing as a positive finite float; ValueError otherwise."""
    if tie_every is None:
        return None
    try:
        v = float(tie_every)
    except (TypeError, ValueError) as e:
        raise ValueError(f"garbled tie spacing {tie_every!r}") from e
    if isinstance(tie_every, bool) or not (0 < v < float("inf")):
        raise ValueError(f"garbled tie spacing {tie_every!r}")
    return v


def _plan(plan: Sequence[dict | PlannedShield]) -> list[PlannedShield]:
    """The plan as PlannedShields; ValueError for an empty or garbled plan."""
    if not plan:
        raise ValueError("shield plan is empty: nothing to check")
    out = []
    for entry in plan:
        try:
            s = entry if isinstance(entry, PlannedShield) else PlannedShield(
                **{k: entry[k] for k in ("name", "net", "side", "run", "supply")},
                **{k: entry[k] for k in ("layer", "via", "tie") if k in entry})
            run = tuple(float(v) for v in s.run)
        except (TypeError, ValueError, KeyError) as e:
            raise ValueError(f"garbled shield plan entry {entry!r}: {e!r}") from e
        if (len(run) != 4 or s.side not in SIDES or not all(isinstance(v, str) and v for v in (s.name, s.net, s.supply))
                or not (run[0] < run[2] and run[1] < run[3])
                or s.layer not in METALS or s.via not in VIAS or s.tie not in METALS or s.tie == s.layer):
            raise ValueError(f"garbled shield plan entry {entry!r}")
        out.append(PlannedShield(s.name, s.net, s.side, run, s.supply, s.layer, s.via, s.tie))
    names = [s.name for s in out]
    if len(set(names)) != len(names):
        raise ValueError(f"shield plan names a shield twice: {names}")
    return out


def _check(gds: Path, top: str, plan: list[PlannedShield], excuse_branches: bool = False,
           runs_only: bool = True, tie_every: float | None = None) -> ShieldsResult:
    """The check itself, in a Python that has klayout.db (see `check_shields`)."""
    import klayout.db as db

    from .guardring import _read_top

    ly, cell = _read_top(gds, top)
    um = ly.dbu
    cache: dict = {}

    def region(layer) -> "db.Region":
        if layer not in cache:
            li = ly.find_layer(*layer)
            cache[layer] = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()
        return cache[layer]

    def texts(layer) -> list:
        li = ly.find_layer(*layer)
        return [] if li is None else list(db.Texts(cell.begin_shapes_rec(li)).each())

    def d(v: float) -> int:
        return round(v / um)

    def names_on(shapes: "db.Region", labels: list) -> set[str]:
        return {t.string for t in labels if not shapes.interacting(db.Region(t.bbox().enlarged(1, 1))).is_empty()}

    offending: list[dict] = []
    verdict: dict[str, str] = {}
    tie_report: dict[str, dict] = {}

    def tie_spacing(tied: "db.Region", band: "db.Box", horizontal: bool, via: "db.Region",
                    ties_to: "db.Region") -> tuple[dict, list[str]]:
        """The ties along the tied shield pieces beside a run (see the module docstring)."""
        cuts = via.interacting(ties_to)
        gaps, ends, n, stretches, worst = [], [], 0, 0, []
        for piece in tied.each():
            b = piece.bbox()
            across = (db.Box(b.left, band.bottom, b.right, band.top) if horizontal
                      else db.Box(band.left, b.bottom, band.right, b.top))
            line = (db.Region(piece) & db.Region(across)).merged()
            spans = sorted(((q.bbox().left, q.bbox().right) if horizontal else (q.bbox().bottom, q.bbox().top))
                           for q in line.each())
            merged: list[list[int]] = []
            for lo, hi in spans:
                if merged and lo <= merged[-1][1]:
                    merged[-1][1] = max(merged[-1][1], hi)
                else:
                    merged.append([lo, hi])
            mine = sorted(((c.bbox().left, c.bbox().right) if horizontal else (c.bbox().bottom, c.bbox().top))
                          for c in (cuts & line).merged().each())
            for lo, hi in merged:
                stretches += 1
                on = [c for c in mine if lo <= c[0] and c[1] <= hi]
                n += len(on)
                at = f"{round(lo * um, 3)}..{round(hi * um, 3)}"
                if not on:
                    worst.append(f"no tie on the stretch {at}")
                    continue
                g = [b2[0] - b1[1] for b1, b2 in zip(on, on[1:])]
                e = [on[0][0] - lo, hi - on[-1][1]]
                gaps += g
                ends += e
                if g and max(g) > d(tie_every):
                    worst.append(f"ties {round(max(g) * um, 3)} um apart on {at}")
                if max(e) > d(tie_every / 2):
                    worst.append(f"an end {round(max(e) * um, 3)} um from its nearest tie on {at}")
        rec = {"ties": n, "stretches": stretches, "max_gap_um": round(max(gaps, default=0) * um, 3),
               "max_end_um": round(max(ends, default=0) * um, 3), "limit_um": tie_every}
        return rec, worst
    run_boxes: dict[tuple[str, str], list] = {}
    for s in plan:
        (metal, label), (tie, tie_label) = METALS[s.layer], METALS[s.tie]
        met, via, tie_met = region(metal), region(VIAS[s.via]), region(tie)
        run_labels, tie_labels = texts(label), texts(tie_label)
        x1, y1, x2, y2 = (d(v) for v in s.run)
        horizontal = s.side in ("below", "above")
        run_boxes.setdefault((s.layer, s.net), []).append(db.Box(x1, y1, x2, y2))
        centre = (db.Box(x1, (y1 + y2) // 2 - 1, x2, (y1 + y2) // 2 + 1) if horizontal
                  else db.Box((x1 + x2) // 2 - 1, y1, (x1 + x2) // 2 + 1, y2))
        faults: list[tuple[str, str]] = []
        run_poly = met.interacting(db.Region(centre))
        if not (db.Region(centre) - met).is_empty():
            faults.append(("run", f"run missing: no {s.layer} along {list(s.run)}"))
        elif s.net not in names_on(run_poly, run_labels):
            faults.append(("run", f"run is not {s.net}: its {s.layer} carries {sorted(names_on(run_poly, run_labels)) or 'no label'}"))
        else:
            r = d(REACH)
            band = {"below": db.Box(x1, y1 - r, x2, y1 - 1), "above": db.Box(x1, y2 + 1, x2, y2 + r),
                    "left": db.Box(x1 - r, y1, x1 - 1, y2), "right": db.Box(x2 + 1, y1, x2 + r, y2)}[s.side]
            others = met.not_interacting(run_poly).interacting(db.Region(band))
            tied = db.Region()
            untied = db.Region()
            for p in others.each():
                pr = db.Region(p)
                reached = names_on(tie_met.interacting(via.interacting(pr)), tie_labels)
                (tied if s.supply in reached else untied).insert(p)
            excused = run_poly if excuse_branches else db.Region()
            grow = d(BRANCH_CLEARANCE)

            def gaps(shapes: "db.Region") -> "db.Region":
                """The part of the band's length that `shapes` (and excused branches) leave uncovered."""
                cover = db.Region()
                for piece in (shapes & db.Region(band)).each():
                    b = piece.bbox()
                    cover.insert(db.Box(b.left, band.bottom, b.right, band.top) if horizontal
                                 else db.Box(band.left, b.bottom, band.right, b.top))
                for piece in (excused & db.Region(band)).each():
                    b = piece.bbox()
                    cover.insert(db.Box(b.left - grow, band.bottom, b.right + grow, band.top) if horizontal
                                 else db.Box(band.left, b.bottom - grow, band.right, b.top + grow))
                return db.Region(band) - cover.merged()

            if gaps(tied).is_empty():
                if tie_every is not None:
                    tie_met_ok = db.Region()
                    for q in tie_met.interacting(via).each():
                        if s.supply in names_on(db.Region(q), tie_labels):
                            tie_met_ok.insert(q)
                    rec, worst = tie_spacing(tied, band, horizontal, via, tie_met_ok)
                    tie_report[s.name] = rec
                    if worst:
                        faults.append(("ties", f"ties: limit {tie_every} um between ties "
                                               f"({tie_every / 2} um at an end): " + "; ".join(worst)))
            elif gaps(tied + untied).is_empty():
                faults.append(("untied", f"untied: the shield {s.side} is not tied to {s.supply} "
                                         f"(no {s.layer}-{s.via}-{s.tie} path to a {s.supply} label)"))
            else:
                g = gaps(tied + untied).bbox()
                lo, hi = (g.left, g.right) if horizontal else (g.bottom, g.top)
                faults.append(("missing", f"missing: no {s.supply} shield {s.side} the run over "
                                          f"{round(lo * um, 3)}..{round(hi * um, 3)}"))
        offending += [{"shield": s.name, "fault": f, "why": why} for f, why in faults]
        verdict[s.name] = "; ".join(why for _, why in faults) if faults else "ok"

    # every shape of a planned net on a run layer lies in one of its planned runs (pads may stick
    # out 0.1 um)
    for (layer, net), boxes in run_boxes.items() if runs_only else ():
        allowed = db.Region()
        for b in boxes:
            allowed.insert(b.enlarged(d(0.1), d(0.1)))
        labels = texts(METALS[layer][1])
        mine = db.Region()
        for p in region(METALS[layer][0]).each():
            if net in names_on(db.Region(p), labels):
                mine.insert(p)
        if mine.is_empty():
            continue  # the run check above already names it
        loose = mine - allowed
        if not loose.is_empty():
            b = loose.bbox()
            offending.append({"shield": "plan", "fault": "unplanned",
                              "why": f"{layer} of {net} outside its planned runs at "
                                     f"{[round(v * um, 3) for v in (b.left, b.bottom, b.right, b.top)]}"})
    good = sum(v == "ok" for v in verdict.values())
    return ShieldsResult(not offending, verdict, good, len(plan), offending, tie_report)


def _main(argv: list[str]) -> int:
    """Command line (used when the check runs in another Python): prints the result as JSON."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("top")
    ap.add_argument("plan", help="JSON shield plan (a list of PlannedShield fields)")
    ap.add_argument("--excuse-branches", action="store_true")
    ap.add_argument("--any-shape", action="store_true", help="do not require every shape of a net in its runs")
    ap.add_argument("--tie-every", type=float, help="check the ties' spacing against this (um)")
    a = ap.parse_args(argv)
    print(json.dumps(asdict(_check(a.gds, a.top, _plan(json.loads(a.plan)), a.excuse_branches, not a.any_shape,
                                   _tie_rule(a.tie_every)))))
    return 0


if __name__ == "__main__":
    sys.exit(_main(sys.argv[1:]))
