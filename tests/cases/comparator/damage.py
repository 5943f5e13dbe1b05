"""DELIBERATE TEST BUG: this file plants faults in a COPY of the comparator layout, for the tests.
It is never part of the product flow; tests/test_comparator_layout.py and
tests/test_comparator_rings.py run it on copies only.

Usage: python damage.py GOOD.gds BAD.gds KIND   (klayout.db; reads GOOD.json, the layout metadata)
KIND:
  spacing        a met1 block 0.13 um from the global ring's vssa tie pad (met1.2 / m1.2: 0.14 um)
  short          a met2 bridge between the out1 track (M2's drains) and the next track of the
                 input pair's channel (sub-channel 0) that overlaps it
  open           a 0.3 um gap in the tail1 met2 track between two input-pair sources
  no_pair_ring   the input pair's own p-tap ring (row A: tap and its psdm) removed
  no_outer_ring  the outer p-tap ring around everything removed (tap, psdm, licon, li)
  no_ring_B1     row B1's p-tap ring removed (tap, psdm, licon, li)
  open_ring_B2   row B2's ring opened: the tap of its left side removed (li, licon, psdm left)
  no_psdm_B1     row B1's ring without its psdm (tap, licon, li left)
  no_ring_D      row D's n-tap ring removed (tap, nsdm, licon, li; the nwell stays)
  no_tie_C       row C's n-tap ring untied: the mcon of its tie to the vdda riser removed
  no_shield_store_a_above   the vssa shield above store_a's track cut away over store_a's run
                            (store_b's part of that shield row stays, tied)
  untied_shield_store_a_below  the vssa shield below store_a cut between the two storage runs:
                            store_a's part stays in place but no longer reaches the vssa riser
Targets are found from the metadata, so the faults follow the layout when sizes change.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import klayout.db as db

TOP = "comparator"
TAP, MET1, MET2, PSDM = (65, 44), (68, 20), (69, 20), (94, 20)
NSDM, LICON, LI, MCON = (93, 44), (66, 44), (67, 20), (67, 44)
# ring faults: kind -> (ring: a row name or 'outer', layers whose ring shapes go)
RING_REMOVED = {"no_outer_ring": ("outer", (TAP, PSDM, LICON, LI)),
                "no_ring_B1": ("B1", (TAP, PSDM, LICON, LI)),
                "no_psdm_B1": ("B1", (PSDM,)),
                "no_ring_D": ("D", (TAP, NSDM, LICON, LI))}


def _track(meta: dict, net: str, sc: int | None = None) -> dict:
    """The first track of `net` (in sub-channel `sc` if given)."""
    for t in meta["tracks"]:
        if t["net"] == net and (sc is None or t["sc"] == sc):
            return t
    raise ValueError(f"no track of {net} in the metadata")


def _shield(meta: dict, name: str) -> dict:
    """The planned shield `name` (its run and its shield track boxes)."""
    for s in meta["shields"]:
        if s["name"] == name:
            return s
    raise ValueError(f"no shield {name} in the metadata")


def _cut_met2(ly: "db.Layout", top: "db.Cell", box: "db.DBox") -> None:
    """Remove the met2 of the top cell inside `box` (raises if there is none)."""
    li = ly.layer(*MET2)
    cut = db.Region(box.to_itype(ly.dbu))
    have = db.Region(top.shapes(li))
    if (have & cut).is_empty():
        raise ValueError(f"no met2 to cut at {box}")
    kept = have - cut
    top.shapes(li).clear()
    top.shapes(li).insert(kept)


def _erase(shapes: "db.Shapes", inside: "db.DBox", outside: "db.DBox | None" = None) -> int:
    """Erase the shapes whose bbox lies in `inside` and not in `outside`; return how many."""
    doomed = [s for s in shapes.each()
              if s.dbbox().inside(inside) and not (outside and s.dbbox().inside(outside))]
    for s in doomed:
        shapes.erase(s)
    return len(doomed)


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
        a = _track(meta, "out1", 0)
        near = sorted((t for t in meta["tracks"] if t["sc"] == 0 and t["net"] != "out1"
                       and min(a["x2"], t["x2"]) - max(a["x1"], t["x1"]) > 1.0),
                      key=lambda t: abs(t["y"] - a["y"]))
        if not near or abs(near[0]["y"] - a["y"]) > 0.71:
            raise ValueError("out1 has no neighbouring track: pick another short")
        b = near[0]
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
    elif kind in RING_REMOVED:
        name, layers = RING_REMOVED[kind]
        box = db.DBox(*(meta["global_ring"] if name == "outer" else meta["rows"][name]["ring"]))
        w = meta["ring_tap_width"]
        for layer in layers:  # the ring's shapes: near its box, not inside its hole
            if not _erase(top.shapes(ly.layer(*layer)), box.enlarged(0.2, 0.2), box.enlarged(-w, -w)):
                raise ValueError(f"no {layer} shapes of ring {name} found")
    elif kind == "open_ring_B2":
        x1, y1, x2, y2 = meta["rows"]["B2"]["ring"]
        left = db.DBox(x1, y1, x1 + meta["ring_tap_width"], y2).enlarged(0.001, 0.001)
        if not _erase(top.shapes(ly.layer(*TAP)), left):
            raise ValueError("no tap on the left side of ring B2 found")
    elif kind == "no_tie_C":
        x, y = meta["rows"]["C"]["tie"]
        if not _erase(top.shapes(ly.layer(*MCON)), db.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2)):
            raise ValueError("no mcon at ring C's tie found")
    elif kind == "no_shield_store_a_above":
        s = _shield(meta, "store_a above")
        x1, _, x2, _ = s["run"]
        _, y1, _, y2 = s["shield"]
        _cut_met2(ly, top, db.DBox(x1 - 0.3, y1 - 0.01, x2 + 0.3, y2 + 0.01))
    elif kind == "untied_shield_store_a_below":
        s, other = _shield(meta, "store_a below"), _shield(meta, "store_b below")
        if other["run"][2] >= s["run"][0]:
            raise ValueError("store_b's run does not end left of store_a's: pick another cut")
        x = round((other["run"][2] + s["run"][0]) / 2 / 0.005) * 0.005  # between the two runs
        _, y1, _, y2 = s["shield"]
        _cut_met2(ly, top, db.DBox(x - 0.2, y1 - 0.01, x + 0.2, y2 + 0.01))
    else:
        sys.exit(f"unknown damage {kind!r}")
    ly.write(str(bad))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    plant(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
