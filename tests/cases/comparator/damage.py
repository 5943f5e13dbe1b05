"""DELIBERATE TEST BUG: this file plants faults in a COPY of the comparator layout, for the tests.
It is never part of the product flow; tests/test_comparator_layout.py runs it on copies only.

Usage: python damage.py GOOD.gds BAD.gds KIND   (klayout.db; reads GOOD.json, the layout metadata)
KIND:
  spacing        a met1 block 0.13 um from the global ring's vssa tie pad (met1.2 / m1.2: 0.14 um)
  short          a met2 bridge between the vmir and out1 tracks (the input pair's drains)
  open           a 0.3 um gap in the tail1 met2 track between two input-pair sources
  no_pair_ring   the input pair's own p-tap ring (tap and its psdm) removed
Targets are found from the metadata, so the faults follow the layout when sizes change.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import klayout.db as db

TOP = "comparator"
TAP, MET1, MET2, PSDM = (65, 44), (68, 20), (69, 20), (94, 20)


def _track(meta: dict, net: str, sc: int | None = None) -> dict:
    """The first track of `net` (in sub-channel `sc` if given)."""
    for t in meta["tracks"]:
        if t["net"] == net and (sc is None or t["sc"] == sc):
            return t
    raise ValueError(f"no track of {net} in the metadata")


def plant(good: Path, bad: Path, kind: str) -> None:
    """Read `good`, plant fault `kind`, write `bad` (never touches `good`)."""
    meta = json.loads(Path(good).with_suffix(".json").read_text())
    ly = db.Layout()
    ly.read(str(good))
    top = ly.cell(TOP)

    def add(layer, x1, y1, x2, y2):
        top.shapes(ly.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    if kind == "spacing":
        x, y = meta["global_ring_tie"]  # 0.35 um met1 pad centred here
        add(MET1, x + 0.175 + 0.13, y - 0.175, x + 0.175 + 0.13 + 0.5, y + 0.325)
    elif kind == "short":
        a, b = _track(meta, "vmir", 0), _track(meta, "out1", 0)
        if abs(a["y"] - b["y"]) > 0.71:
            raise ValueError("vmir and out1 tracks are not neighbours: pick another short")
        x = round((max(a["x1"], b["x1"]) + min(a["x2"], b["x2"])) / 2 / 0.005) * 0.005
        add(MET2, x - 0.2, min(a["y"], b["y"]), x + 0.2, max(a["y"], b["y"]))
    elif kind == "open":
        t = _track(meta, "tail1")
        v = t["vias"]
        gaps = [(v[i + 1] - v[i], (v[i] + v[i + 1]) / 2) for i in range(len(v) - 1)]
        x = round(max(gaps)[1] / 0.005) * 0.005  # widest stretch between two vias of the track
        li = ly.layer(*MET2)
        cut = db.Region(db.DBox(x - 0.15, t["y"] - 0.2, x + 0.15, t["y"] + 0.2).to_itype(ly.dbu))
        kept = db.Region(top.shapes(li)) - cut
        top.shapes(li).clear()
        top.shapes(li).insert(kept)
    elif kind == "no_pair_ring":
        x1, y1, x2, y2 = meta["rows"]["A"]["ring"]
        ring = db.DBox(x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        for layer in (TAP, PSDM):
            shapes = top.shapes(ly.layer(*layer))
            doomed = [s for s in shapes.each() if s.dbbox().inside(ring)]
            if not doomed:
                raise ValueError(f"no {layer} shapes of the input pair's ring found")
            for s in doomed:
                shapes.erase(s)
    else:
        sys.exit(f"unknown damage {kind!r}")
    ly.write(str(bad))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    plant(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
