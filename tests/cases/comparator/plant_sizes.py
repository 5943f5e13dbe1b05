"""Plant one size fault of issue 13 on a copy of the good comparator GDS (klayout.db; never on the
product). These are deliberate test bugs.

    python plant_sizes.py GOOD.gds BAD.gds KIND

Locations come from the good layout's metadata (GOOD.json). KIND:
  finger_narrow  one finger of MT1 (the first in row B1; 12 fingers of W 2.0 um) drawn from a copy
                 of its cell whose diffusion is 0.03 um shorter along the gate (W 1.97 um, 1.5 %
                 narrow: netgen's summed width is 0.125 % off, inside its 1 %)
  cap_wide       C1's capm 0.5 % wider (7.0 -> 7.035 um) in a copy of its cell
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import klayout.db as db

TOP = "comparator"
DIFF, POLY, CAPM = (65, 20), (66, 20), (89, 44)


def instance_at(ly, top, layer, x: float, y: float):
    """The one instance of `top` whose `layer` shapes contain (x, y) (um)."""
    li = ly.layer(*layer)
    p = db.Point(round(x / ly.dbu), round(y / ly.dbu))
    hits = [i for i in top.each_inst()
            if not db.Region(ly.cell(i.cell_index).begin_shapes_rec(li)).transformed(i.cplx_trans)
            .interacting(db.Region(db.Box(p, p).enlarged(1, 1))).is_empty()]
    if len(hits) != 1:
        raise SystemExit(f"expected one instance with {layer} at ({x}, {y}), found {len(hits)}")
    return hits[0]


def main(good: Path, bad: Path, kind: str) -> None:
    meta = json.loads(good.with_suffix(".json").read_text())
    ly = db.Layout()
    ly.read(str(good))
    top = ly.cell(TOP)
    if kind == "finger_narrow":
        row = meta["rows"]["B1"]
        x, y = row["gates"][row["devices"].index("MT1")]
        inst = instance_at(ly, top, DIFF, x, y)
        cell = ly.cell(inst.cell_index).dup()
        li = ly.layer(*DIFF)
        diff = db.Region(cell.shapes(li))
        if diff.is_empty():
            raise SystemExit(f"no diff drawn in {cell.name} itself")
        b = diff.bbox()
        gate = diff & db.Region(cell.shapes(ly.layer(*POLY)))
        if gate.bbox().height() != b.height():
            raise SystemExit(f"{cell.name}: the gate does not span the diffusion along y")
        cell.shapes(li).clear()
        cell.shapes(li).insert(diff - db.Region(db.Box(b.left, b.top - round(0.03 / ly.dbu), b.right, b.top)))
        inst.cell_index = cell.cell_index()
    elif kind == "cap_wide":
        x, y = meta["storage"]["caps"]["C1"]["centre"]
        inst = instance_at(ly, top, CAPM, x, y)
        cell = ly.cell(inst.cell_index).dup()
        li = ly.layer(*CAPM)
        caps = list(cell.shapes(li).each())
        if len(caps) != 1:
            raise SystemExit(f"expected one capm shape in {cell.name}, found {len(caps)}")
        c = caps[0].dbbox()
        cell.shapes(li).erase(caps[0])
        cell.shapes(li).insert(db.DBox(c.left, c.bottom, c.right + 0.035, c.top))
        inst.cell_index = cell.cell_index()
    else:
        raise SystemExit(f"unknown plant kind {kind!r}")
    ly.write(str(bad))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
