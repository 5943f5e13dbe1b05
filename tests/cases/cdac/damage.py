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
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import klayout.db as db

TOP = "cdac"
MET3, MET4, VIA3 = (70, 20), (71, 20), (70, 44)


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


def main(good: Path, bad: Path, kind: str) -> None:
    meta = json.loads(good.with_suffix(".json").read_text())
    ly = db.Layout()
    ly.read(str(good))
    top = ly.cell(TOP)
    if kind == "no_unit":
        _, x, y = meta["grid"]["0,1"]
        hits = [i for i in top.each_inst()
                if db.Region(ly.cell(i.cell_index).begin_shapes_rec(ly.layer(89, 44))).transformed(i.cplx_trans)
                .bbox().to_dtype(ly.dbu).contains(db.DPoint(x, y))]
        if len(hits) != 1:
            raise SystemExit(f"expected one unit at slot 0,1, found {len(hits)}")
        hits[0].delete()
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
        track = [t for t in meta["tracks"] if t["channel"] == 5 and t["net"] == "top"]
        if len(track) != 1:
            raise SystemExit("no single top track in c5")
        _, y1, x2, y2 = track[0]["run"]
        y = (y1 + y2) / 2
        top.shapes(ly.layer(*MET3)).insert(db.DBox(x2 - 2.0, y - 0.25, meta["risers"]["b7"][0] + 0.25, y + 0.25))
    else:
        raise SystemExit(f"unknown damage kind {kind!r}")
    ly.write(str(bad))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
