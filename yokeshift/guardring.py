"""Guard-ring check from layout geometry (klayout.db on the GDS; hierarchy is flattened).

A guard ring is a closed tap (65/44) ring: p-tap under psdm (94/20) outside nwell, or n-tap
under nsdm (93/44) inside nwell (64/20), with licon (66/44) on the tap and a closed li (67/20)
ring over it. A gate is poly (66/20) over diff (65/20); a gate in nwell (pmos) needs an n-tap
ring, a gate outside nwell (nmos) a p-tap ring, and it must lie inside that ring's hole.

The GDS file only holds geometry (Magic keeps its `guard` option in the .mag), so this is the
check that a guard ring is really there. When klayout.db is not importable (the project venv),
the check runs in $PYTHON_EXE (a Python with klayout) or in KLayout's own Python, and returns
its result as JSON.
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
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        return _check_in_klayout_python(gds, top, groups)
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
    is there, RuntimeError if the script fails.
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
        proc = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=ROOT,
                              stdin=subprocess.DEVNULL, timeout=timeout)
    if proc.returncode != 0:
        raise RuntimeError(f"{target} failed in {cmd[0]} (exit {proc.returncode}):\n"
                           f"{proc.stderr[-2000:]}")
    return proc.stdout


def _check_in_klayout_python(gds: Path, top: str, groups: dict[str, Group] | None) -> GuardRingResult:
    """Run this module in a Python that has klayout.db and read back its JSON (last line)."""
    out = run_klayout_python("yokeshift.guardring",
                             [str(Path(gds).resolve()), top, "--groups", json.dumps(groups or {})])
    lines = out.strip().splitlines()
    try:
        return GuardRingResult(**json.loads(lines[-1]))
    except (IndexError, json.JSONDecodeError, TypeError) as e:
        raise RuntimeError(f"guard-ring check gave garbled output: {out[-500:]!r}") from e


def _check(gds: Path, top: str, groups: dict[str, Group]) -> GuardRingResult:
    """The check itself, in a Python that has klayout.db (see `check`)."""
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise ValueError(f"no cell {top} in {gds}")
    cell = ly.cell(top)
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


def _main(argv: list[str]) -> int:
    """Command line (used when the check runs in another Python): prints the result as JSON."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("top")
    ap.add_argument("--groups", default="{}", help="JSON {name: [x1, y1, x2, y2]} in um")
    a = ap.parse_args(argv)
    groups = json.loads(a.groups)
    print(json.dumps(asdict(_check(a.gds, a.top, groups))))
    return 0


if __name__ == "__main__":
    sys.exit(_main(sys.argv[1:]))
