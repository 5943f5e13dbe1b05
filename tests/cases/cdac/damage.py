"""Plant one layout-check fault on a copy of the good cdac GDS (klayout.db; never on the product).

    python damage.py GOOD.gds BAD.gds KIND

Locations come from the good layout's metadata (GOOD.json): a unit's slot, a shield's run.
KIND:
  no_unit          the dummy below the active unit at slot 1,1 removed (that unit loses a neighbour)
  no_shield        the shield line above c3's topl track (line 1) removed along that run
  untied_shield    one segment of the shield line above c1's top track (between two straps)
                   left in place with its via3 ties removed
  bottom_under_top a met3 bar from the b7 riser reaching 2 um under the end of c5's top track
                   (a bottom-plate shape under a top-plate track; it touches nothing else)
and the cases of issue 13:
  b7_met5_over_top  a met5 bar from the b7 riser (via3, a met4 pad, via4) reaching 2 um over the
                    end of c5's top track: a bottom-plate shape over a top-plate track on met5
  b7_met1_under_top a met1 bar from the b7 riser (via2, a met2 pad, via1) reaching 2 um under
                    the end of c5's top track: the same on met1
  unit_wide         one CB7 unit (the first of the metadata's grid) drawn from a copy of its
                    cell whose capm is 0.5 % wider (4.00 -> 4.02 um, 0.01 um each side, so its
                    centre stays); every other unit untouched
  one_tie_removed   the middle via3 tie of the shield line below c1's topl track (line 0)
  met3_labels_removed   every label on met3 (70/5) deleted: the bits' and vssa's names are gone
  unit_cells_renamed    every MIM generator cell renamed: the plan's pitch cannot be read
These are deliberate test bugs.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import klayout.db as db

TOP = "cdac"
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, VIA4, MET5, CAPM = (
    (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20), (89, 44))


def _shield(meta: dict, name: str) -> dict:
    found = [s for s in meta["shields"] if s["name"] == name]
    if len(found) != 1:
        raise SystemExit(f"no shield {name!r} in the metadata")
    return found[0]


def _band(s: dict) -> db.DBox:
    """The 0.75 um band beside a horizontal run on the shield's side."""
    x1, y1, x2, y2 = s["run"]
    return db.DBox(x1, y2, x2, y2 + 0.75) if s["side"] == "above" else db.DBox(x1, y1 - 0.75, x2, y1)


def _shield_rects(ly, top, band: db.DBox) -> list:
    """The met4 rectangles drawn in the top cell that lie across the band's height (the shield
    line's pieces; straps are taller and stay)."""
    out = []
    for sh in top.shapes(ly.layer(*MET4)).each():
        b = sh.dbbox()
        if b.overlaps(band) and b.bottom >= band.bottom - 1e-6 and b.top <= band.top + 1e-6:
            out.append(sh)
    return out


def box(top, ly, layer, x1, y1, x2, y2) -> None:
    top.shapes(ly.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def square(top, ly, layer, x, y, size) -> None:
    box(top, ly, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def c5_top(meta: dict) -> tuple[float, float]:
    """(end x, centre y) of c5's top track."""
    track = [t for t in meta["tracks"] if t["channel"] == 5 and t["net"] == "top"]
    if len(track) != 1:
        raise SystemExit("no single top track in c5")
    _, y1, x2, y2 = track[0]["run"]
    return x2, (y1 + y2) / 2


def unit_at(ly, top, slot: str, meta: dict):
    """The one unit instance whose capm holds the slot's centre."""
    _, x, y = meta["grid"][slot]
    hits = [i for i in top.each_inst()
            if db.Region(ly.cell(i.cell_index).begin_shapes_rec(ly.layer(*CAPM))).transformed(i.cplx_trans)
            .bbox().to_dtype(ly.dbu).contains(db.DPoint(x, y))]
    if len(hits) != 1:
        raise SystemExit(f"expected one unit at slot {slot}, found {len(hits)}")
    return hits[0]


def main(good: Path, bad: Path, kind: str) -> None:
    meta = json.loads(good.with_suffix(".json").read_text())
    ly = db.Layout()
    ly.read(str(good))
    top = ly.cell(TOP)
    if kind == "no_unit":
        unit_at(ly, top, "0,1", meta).delete()
    elif kind == "no_shield":
        rects = _shield_rects(ly, top, _band(_shield(meta, "c3 topl line 1 above")))
        if not rects:
            raise SystemExit("no shield rectangles found")
        for sh in rects:
            sh.delete()
    elif kind == "untied_shield":
        rects = sorted(_shield_rects(ly, top, _band(_shield(meta, "c1 top line 3 above"))), key=lambda s: s.dbbox().left)
        seg = rects[len(rects) // 2].dbbox()
        cuts = [sh for sh in top.shapes(ly.layer(*VIA3)).each() if seg.contains(sh.dbbox().center())]
        if not cuts:
            raise SystemExit(f"no via3 under the shield segment {seg}")
        for sh in cuts:
            sh.delete()
    elif kind == "bottom_under_top":
        x2, y = c5_top(meta)
        box(top, ly, MET3, x2 - 2.0, y - 0.25, meta["risers"]["b7"][0] + 0.25, y + 0.25)
    elif kind in ("b7_met5_over_top", "b7_met1_under_top"):
        x2, y = c5_top(meta)
        xr = meta["risers"]["b7"][0]
        if kind == "b7_met5_over_top":
            square(top, ly, VIA3, xr, y, 0.2)
            square(top, ly, MET4, xr, y, 1.2)
            square(top, ly, VIA4, xr, y, 0.8)
            box(top, ly, MET5, x2 - 2.0, y - 0.8, xr + 0.8, y + 0.8)
        else:
            square(top, ly, VIA2, xr, y, 0.2)
            square(top, ly, MET2, xr, y, 0.5)
            square(top, ly, VIA1, xr, y, 0.15)
            box(top, ly, MET1, x2 - 2.0, y - 0.25, xr + 0.25, y + 0.25)
    elif kind == "unit_wide":
        slot = next(k for k, v in meta["grid"].items() if v[0] == "CB7")
        inst = unit_at(ly, top, slot, meta)
        li = ly.layer(*CAPM)
        wide = ly.cell(inst.cell_index).dup()
        caps = list(wide.shapes(li).each())
        if len(caps) != 1:
            raise SystemExit(f"expected one capm shape in {wide.name}, found {len(caps)}")
        b = caps[0].dbbox()
        wide.shapes(li).erase(caps[0])
        wide.shapes(li).insert(db.DBox(b.left - 0.01, b.bottom, b.right + 0.01, b.top))
        inst.cell_index = wide.cell_index()
    elif kind == "one_tie_removed":
        band = _band(_shield(meta, "c1 topl line 1 below"))
        cuts = sorted((sh for sh in top.shapes(ly.layer(*VIA3)).each() if band.contains(sh.dbbox().center())),
                      key=lambda sh: sh.dbbox().left)
        if len(cuts) < 3:
            raise SystemExit(f"only {len(cuts)} via3 under the shield line")
        top.shapes(ly.layer(*VIA3)).erase(cuts[len(cuts) // 2])
    elif kind == "met3_labels_removed":
        top.shapes(ly.layer(70, 5)).clear()
    elif kind == "unit_cells_renamed":
        li = ly.layer(*CAPM)
        for c in ly.each_cell():
            if c.name != TOP and not c.shapes(li).is_empty():
                c.name = f"renamed_{c.name}"
    else:
        raise SystemExit(f"unknown damage kind {kind!r}")
    ly.write(str(bad))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
