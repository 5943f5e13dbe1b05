"""DELIBERATE TEST BUG: this file plants DRC faults that only one of the two DRC decks sees,
in a COPY of the comparator layout. It is never part of the product flow;
tests/test_comparator_layout.py runs it on copies only.

Usage: python damage_drc.py GOOD.gds BAD.gds KIND   (klayout.db)
KIND:
  capm_not_rectangular  a 1 x 1 um capm tab on a free edge of a MIM cap's capm (the first cap and
                        edge, top/bottom/left/right, with no other met3 near), with the met3
                        bottom plate grown 0.14 um around it. Magic's tech has `rect_only` on
                        capm (capm.7); sky130A_mr.drc has no such rule, and the tab meets its
                        capm width (1.0), enclosure (0.14) and spacing rules.
  offgrid_met3          a 1 x 1 um met3 box whose corners sit 1 nm off the 5 nm manufacturing
                        grid, at the first spot beside a MIM cap with no met3 near it: KLayout's
                        OFFGRID group flags it (m3_OFFGRID); Magic snaps GDS input to its grid
                        when it reads it.
Measured with Magic 8.3.629 and KLayout 0.30.8 on the sky130A kit. The caps are found from
their capm (89/44) shapes, and each spot is checked to be free of other met3, so the faults
follow the layout when sizes change.
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

TOP = "comparator"
CAPM, MET3 = (89, 44), (70, 20)
TAB = 1.0           # capm tab: the minimum capm width of both decks
PLATE = 0.14        # met3 enclosure of capm (capm.3)
CLEAR = 1.5         # no other met3 within this of a new shape: wider than any met3-to-capm rule


def _caps(ly: db.Layout, top: db.Cell) -> list[db.DBox]:
    """The MIM caps' capm boxes (flattened), left to right."""
    capm = db.Region(top.begin_shapes_rec(ly.layer(*CAPM)))
    capm.merge()
    if capm.is_empty() or not all(p.is_box() for p in capm.each()):
        raise ValueError(f"expected rectangular capm shapes, found {capm.count()} shapes")
    return sorted((p.bbox().to_dtype(ly.dbu) for p in capm.each()), key=lambda b: b.left)


def _free(ly: db.Layout, top: db.Cell, box: db.DBox, keep: db.Region | None = None) -> bool:
    """No met3 (other than shapes touching `keep`) within CLEAR of `box`."""
    met3 = db.Region(top.begin_shapes_rec(ly.layer(*MET3)))
    met3.merge()
    if keep is not None:
        met3 = met3.not_interacting(keep)
    return (met3 & db.Region(box.enlarged(CLEAR, CLEAR).to_itype(ly.dbu))).is_empty()


def _tabs(cap: db.DBox) -> list[db.DBox]:
    """A TAB x TAB capm tab at the middle of each edge of `cap`: top, bottom, left, right."""
    cx, cy = round(cap.center().x / 0.005) * 0.005, round(cap.center().y / 0.005) * 0.005
    h = TAB / 2
    return [db.DBox(cx - h, cap.top, cx + h, cap.top + TAB), db.DBox(cx - h, cap.bottom - TAB, cx + h, cap.bottom),
            db.DBox(cap.left - TAB, cy - h, cap.left, cy + h), db.DBox(cap.right, cy - h, cap.right + TAB, cy + h)]


def plant(good: Path, bad: Path, kind: str) -> None:
    """Read `good`, plant fault `kind`, write `bad` (never touches `good`)."""
    ly = db.Layout()
    ly.read(str(good))
    top = ly.cell(TOP)
    caps = _caps(ly, top)

    if kind == "capm_not_rectangular":
        for cap in caps:
            keep = db.Region(cap.to_itype(ly.dbu))
            spot = next((t for t in _tabs(cap) if _free(ly, top, t.enlarged(PLATE, PLATE), keep)), None)
            if spot is not None:
                top.shapes(ly.layer(*CAPM)).insert(spot)
                top.shapes(ly.layer(*MET3)).insert(spot.enlarged(PLATE, PLATE))
                break
        else:
            raise ValueError("no free edge on any MIM cap for a capm tab")
    elif kind == "offgrid_met3":
        for cap in caps:  # beside a cap, 3 um from it, on one of its sides
            c = cap.center()
            spots = [db.DBox(c.x, cap.top + 3.0, c.x + 1.0, cap.top + 4.0),
                     db.DBox(c.x, cap.bottom - 4.0, c.x + 1.0, cap.bottom - 3.0),
                     db.DBox(cap.right + 3.0, c.y, cap.right + 4.0, c.y + 1.0),
                     db.DBox(cap.left - 4.0, c.y, cap.left - 3.0, c.y + 1.0)]
            spot = next((s for s in spots if _free(ly, top, s)), None)
            if spot is not None:
                break
        else:
            raise ValueError("no free spot beside a MIM cap for the off-grid box")
        x, y = round(spot.left / 0.005) * 0.005 + 0.001, round(spot.bottom / 0.005) * 0.005  # 1 nm off the grid
        top.shapes(ly.layer(*MET3)).insert(db.DBox(x, y, x + 1.0, y + 1.0))
    else:
        sys.exit(f"unknown damage {kind!r}")
    ly.write(str(bad))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    plant(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
