"""DELIBERATE TEST BUG: this file plants DRC faults that only one of the two DRC decks sees,
in a COPY of the comparator layout. It is never part of the product flow;
tests/test_comparator_layout.py runs it on copies only.

Usage: python damage_drc.py GOOD.gds BAD.gds KIND   (klayout.db)
KIND:
  capm_not_rectangular  a 1 x 1 um capm tab on the right edge of the MIM cap, with the met3
                        bottom plate grown 0.14 um around it. Magic's tech has `rect_only` on
                        capm (capm.7); sky130A_mr.drc has no such rule, and the tab meets its
                        capm width (1.0), enclosure (0.14) and spacing rules.
  offgrid_met3          a 1 x 1 um met3 box whose corners sit 1 nm off the 5 nm manufacturing
                        grid, 3 um right of the MIM cap: KLayout's OFFGRID group flags it
                        (m3_OFFGRID); Magic snaps GDS input to its grid when it reads it.
Measured with Magic 8.3.629 and KLayout 0.30.8 on the sky130A kit. The cap is found from
its capm (89/44) shape, and the spot is checked to be free of other met3, so the faults follow
the layout when sizes change.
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


def _cap(ly: db.Layout, top: db.Cell) -> db.DBox:
    """The one MIM cap's capm box (flattened)."""
    capm = db.Region(top.begin_shapes_rec(ly.layer(*CAPM)))
    capm.merge()
    if capm.count() != 1 or not capm[0].is_box():
        raise ValueError(f"expected one rectangular capm, found {capm.count()} shapes")
    return capm[0].bbox().to_dtype(ly.dbu)


def _require_free(ly: db.Layout, top: db.Cell, box: db.DBox, keep: db.Region | None = None) -> None:
    """Raise unless no met3 (other than `keep`) lies within CLEAR of `box`."""
    met3 = db.Region(top.begin_shapes_rec(ly.layer(*MET3)))
    met3.merge()
    if keep is not None:
        met3 = met3.not_interacting(keep)
    near = met3 & db.Region(box.enlarged(CLEAR, CLEAR).to_itype(ly.dbu))
    if not near.is_empty():
        raise ValueError(f"met3 near {box}: pick another spot for the fault")


def plant(good: Path, bad: Path, kind: str) -> None:
    """Read `good`, plant fault `kind`, write `bad` (never touches `good`)."""
    ly = db.Layout()
    ly.read(str(good))
    top = ly.cell(TOP)
    cap = _cap(ly, top)
    y = cap.bottom + 2 * TAB  # clear of the cap's corner and of its top-plate strap (mid-height)

    if kind == "capm_not_rectangular":
        tab = db.DBox(cap.right, y, cap.right + TAB, y + TAB)
        plate = tab.enlarged(PLATE, PLATE)
        _require_free(ly, top, plate, keep=db.Region(cap.to_itype(ly.dbu)))
        top.shapes(ly.layer(*CAPM)).insert(tab)
        top.shapes(ly.layer(*MET3)).insert(plate)
    elif kind == "offgrid_met3":
        x = cap.right + 3.0 + 0.001  # 1 nm off the 5 nm grid
        box = db.DBox(x, y, x + 1.0, y + 1.0)
        _require_free(ly, top, box)
        top.shapes(ly.layer(*MET3)).insert(box)
    else:
        sys.exit(f"unknown damage {kind!r}")
    ly.write(str(bad))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    plant(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
