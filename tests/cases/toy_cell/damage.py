"""DELIBERATE TEST BUG: this file plants faults in a COPY of the toy layout, for the tests.
It is never part of the product flow; tests/test_layout_flow.py runs it on copies only.

Write a damaged copy of the toy GDS (klayout.db): one planted fault per run.

Usage: python damage.py GOOD.gds BAD.gds KIND
KIND: spacing (a met1 block 0.13 um from the VSS rail; rule met1.2 is 0.14 um),
      short (met1 bridge from VDD to IN), open (a 0.3 um gap in the OUT met2 line between
      the nfet drain and the rest of OUT), no_guard_ring (the nfet's tap ring and its psdm gone).
"""
from __future__ import annotations

import sys

import klayout.db as db


def main(good: str, bad: str, kind: str) -> None:
    """Read `good`, plant the fault `kind`, write `bad` (never touches `good`)."""
    ly = db.Layout()
    ly.read(good)
    top = ly.cell("toy")

    def add(layer, x1, y1, x2, y2, cell=top):
        cell.shapes(ly.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    if kind == "spacing":
        add((68, 20), 6.0, -4.42, 7.0, -4.0)  # VSS rail top edge is y = -4.55
    elif kind == "short":
        add((68, 20), 4.2, 3.9, 4.9, 4.1)  # VDD stub (x <= 4.26) to the IN via pad (x >= 4.825)
    elif kind == "open":
        li = ly.layer(69, 20)
        met2 = db.Region(top.shapes(li)) - db.Region(db.DBox(1.5, -0.5, 1.8, 0.5).to_itype(ly.dbu))
        top.shapes(li).clear()
        top.shapes(li).insert(met2)
    elif kind == "no_guard_ring":
        mn = ly.cell("toy_mn")
        for layer in ((65, 44), (94, 20)):
            mn.shapes(ly.layer(*layer)).clear()
    else:
        sys.exit(f"unknown damage {kind!r}")
    ly.write(bad)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
