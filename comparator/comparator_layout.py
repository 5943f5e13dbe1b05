"""Comparator layout by code (klayout.db): place and wire every finger from Magic's device cells.

Usage: python comparator_layout.py DEVICE_DIR OUT.gds [PARAMS.yaml]
(run in a Python with klayout.db, e.g. $PYTHON_EXE, with the repo root on PYTHONPATH).
DEVICE_DIR holds one generator cell per distinct (model, w, l), named by `cell_name` and drawn
by comparator_devices.tcl. PARAMS.yaml defaults to comparator_params.yaml. Writes OUT.gds (top cell `comparator`) and OUT.json (cell size, the
input pair's gate locations, the ring plan for the guard-ring check, port order).

Floor plan (all sizes and finger counts come from comparator_params.yaml / topology.yaml):

    +--------------------------------- p-tap ring around everything -----+
    | pins (met3)                                                          |
    |      row D  small PMOS                n-tap ring  } one nwell       |
    |      row C  M3/M4 ABBA.. M7/M8 ABBA   n-tap ring  }                 |
    | C1   row B2 NMOS lvt: M10/M11 ABBA, switches                         |
    | MIM  row B1 NMOS bias: MT1 MB1 MB2 MT1                               |
    |      row A  MD1 | M1/M2 common centroid | MD1  own p-tap ring, hvi   |
    +----------------------------------------------------------------------+

Wiring: finger S/D met1 strips go down, gate pads go up, each to a met2 track of its net in the
channel between rows; nets that span channels (or are ports) get one vertical met3 riser with
via2 on each of their tracks. vssa and vdda are wide met3 risers over the rings' left and right
edges, tied to every ring of their kind. C1's bottom plate touches the vssa riser (met3 drawn
onto the bottom plate counts as part of it); its top plate is reached on met4.
Coordinates are um on the 5 nm grid.
"""
from __future__ import annotations

import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

try:  # the naming helpers are also imported by the check module, in a Python without klayout
    import klayout.db as db
except ImportError:  # pragma: no cover - only the drawing needs klayout
    db = None

TOP = "comparator"
GRID = 0.005

# GDS layers (layer, datatype)
NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, LVTN, HVTP, HVI, HVNTM, NPC = (93, 44), (94, 20), (125, 44), (78, 44), (75, 20), (125, 20), (95, 20)
CAPM = (89, 44)
MET3_PIN, MET3_LABEL, MET2_LABEL = (70, 16), (70, 5), (69, 5)

# layers a row fills over a run of fingers that all carry them (implants closer than their
# spacing rule would fail; filling merges them)
FILL = (NWELL, NSDM, PSDM, LVTN, HVTP, HVNTM)
# minimum gap between neighbouring fingers, per layer (rule + margin for via pads on strips)
FINGER_GAP = {DIFF: 0.34, POLY: 0.3, LI: 0.2, LICON: 0.2, MET1: 0.3, NPC: 0.3}
IMPLANT_GAP = 0.8  # between fingers of different implant flavours (lvtn/hvtp/hvi: 0.38..0.7)

# routing
TRACK_W, TRACK_PITCH = 0.35, 0.7      # met2 tracks: 0.35 = via1 pad; pitch leaves 0.2 between via2 pads
TRACK_END_GAP = 0.6                    # two nets on one track row: end-to-end gap (pads included)
RISER_W, RISER_PITCH = 0.5, 0.85       # met3 risers (0.3 spacing rule + margin)
POWER_W = 0.8                          # vssa/vdda met3 risers
STRIP_W = 0.23                         # met1 verticals (the generator's strip width)
RING_TAP, RING_LI = 0.29, 0.17         # guard ring tap and li widths (as the generator draws them)
RING_CORE_MARGIN = 0.45                # ring tap inner edge to the fingers' diff/poly/li/met1
RING_IMPLANT_MARGIN = 0.3              # ring tap inner edge to the fingers' implants
RING_TRACK_GAP = 0.65                  # ring tap edge to the nearest track centre
NWELL_ENC = 0.25                       # nwell around an n-tap ring (rule 0.18)
HVI_ENC = 0.185                        # hvi around the input pair's ring (as the generator does)
CAPM_KEEPOUT = 1.5                     # other met3 to capm (rule 1.34, Magic capm.11 / KLayout capm.2b_a)
CAP_ROW = "B2"                         # C1 sits at the left end of this (short) row, on the vssa riser
CAP_GAP = 0.6                          # C1's plate to the first finger of its row


# --- naming (shared with the check module) -------------------------------------------------------

def _num(v: float) -> str:
    """5.0 -> '5p0', 0.15 -> '0p15' (cell-name safe)."""
    return f"{v:g}".replace(".", "p") if "." in f"{v:g}" else f"{v:g}p0"


def cell_name(model: str, w: float, l: float) -> str:
    """Generator cell name for one single-finger device, e.g. cmp_nfet_03v3_nvt_w5p0_l0p9."""
    return f"cmp_{model}_w{_num(w)}_l{_num(l)}"


def distinct_cells(devices) -> list[tuple[str, str, float, float]]:
    """[(cell name, model, w, l)] once per distinct (model, w, l) of `devices` (netlist.Device)."""
    seen: dict[str, tuple[str, str, float, float]] = {}
    for d in devices:
        seen.setdefault(cell_name(d.model, d.w, d.l), (cell_name(d.model, d.w, d.l), d.model, d.w, d.l))
    return list(seen.values())


def interleave(a: str, b: str, m: int) -> list[str]:
    """Common-centroid row of two devices with m fingers each: AB BA AB BA ... (a palindrome for
    even m, so both centroids sit at the row centre)."""
    return [n for i in range(m) for n in ((a, b) if i % 2 == 0 else (b, a))]


def split_around(outer: str, m_outer: int, inner: list[str]) -> list[str]:
    """`inner` fingers in the middle, the m_outer fingers of `outer` split to both sides."""
    left = m_outer // 2
    return [outer] * left + inner + [outer] * (m_outer - left)


def row_plan(cell) -> list[tuple[str, str, list[str]]]:
    """Rows bottom to top: (row name, 'n' or 'p', device name per finger, left to right).

    Finger counts come from the sizes; which device sits in which row is the floor plan.
    """
    m = {d.name: d.m for d in cell.devices}
    ones = lambda *names: [n for n in names for _ in range(m[n])]  # noqa: E731
    md = m["MD1"]
    rows = [
        ("A", "n", ones("MD1")[: md // 2] + interleave("M1", "M2", m["M1"]) + ones("MD1")[md // 2:]),
        ("B1", "n", split_around("MT1", m["MT1"], ones("MB1", "M15"))),
        ("B2", "n", interleave("M10", "M11", m["M10"]) + ones("M16", "MPN", "MRN", "MRD")),
        ("C", "p", interleave("M3", "M4", m["M3"]) + interleave("M7", "M8", m["M7"])),
        ("D", "p", ones("M14", "MRP", "M17", "MPP")),
    ]
    placed = sorted(n for _, _, names in rows for n in names)
    wanted = sorted(d.name for d in cell.devices if not d.is_cap for _ in range(d.m))
    if placed != wanted:
        raise ValueError(f"row plan does not place every finger once: {placed} vs {wanted}")
    return rows


# --- geometry helpers ------------------------------------------------------------------------------

def snap(v: float) -> float:
    """Round to the 5 nm manufacturing grid."""
    return round(round(v / GRID) * GRID, 4)


@dataclass
class Box:
    """Axis-aligned box in um."""

    x1: float
    y1: float
    x2: float
    y2: float

    def moved(self, dx: float, dy: float) -> "Box":
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, d: float) -> "Box":
        return Box(self.x1 - d, self.y1 - d, self.x2 + d, self.y2 + d)

    def union(self, o: "Box | None") -> "Box":
        return self if o is None else Box(min(self.x1, o.x1), min(self.y1, o.y1), max(self.x2, o.x2), max(self.y2, o.y2))

    @property
    def cx(self) -> float:
        return (self.x1 + self.x2) / 2

    @property
    def cy(self) -> float:
        return (self.y1 + self.y2) / 2


@dataclass
class CellGeom:
    """What the placer needs to know of one generator cell (cell-local um)."""

    name: str
    layers: dict[tuple[int, int], Box]   # bbox per layer
    s_strip: Box                          # left met1 source/drain strip
    d_strip: Box                          # right met1 strip
    gate_pad: Box                         # met1 pad on the top gate contact

    @property
    def implants(self) -> frozenset:
        """Implant/well layers that distinguish the flavour (nvt, lvt, hvt, plain)."""
        return frozenset(k for k in (LVTN, HVTP, HVI, HVNTM, NWELL, NSDM, PSDM) if k in self.layers)


def read_geom(ly: "db.Layout", name: str) -> CellGeom:
    """Measure a generator cell: layer bboxes, the two S/D strips and the gate pad on met1."""
    cell = ly.cell(name)
    layers = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        r = db.Region(cell.begin_shapes_rec(li))
        if not r.is_empty():
            b = r.bbox().to_dtype(ly.dbu)
            layers[(info.layer, info.datatype)] = Box(b.left, b.bottom, b.right, b.top)
    m1 = [p.bbox().to_dtype(ly.dbu) for p in db.Region(cell.begin_shapes_rec(ly.layer(*MET1))).merged().each()]
    if len(m1) != 3:
        raise ValueError(f"{name}: expected 3 met1 shapes (S, D, gate pad), got {len(m1)}")
    m1 = [Box(b.left, b.bottom, b.right, b.top) for b in m1]
    gate = max(m1, key=lambda b: b.y2)
    s, d = sorted((b for b in m1 if b is not gate), key=lambda b: b.cx)
    return CellGeom(name, layers, s, d, gate)


@dataclass
class Finger:
    """One placed single-finger transistor."""

    device: str
    geom: CellGeom
    nets: dict[str, str]        # d, g, s
    x: float = 0.0              # placement offset of the cell origin
    y: float = 0.0


@dataclass
class Pin:
    """A terminal that must reach a track: (net, x) at the end of a met1 vertical."""

    net: str
    x: float
    finger: "Finger"
    y_local: float              # where the met1 vertical starts in the cell (strip bottom, pad top)
    width: float

    @property
    def y_from(self) -> float:
        """Start of the vertical in the top cell (the row may move after the pin is made)."""
        return snap(self.y_local + self.finger.y)


@dataclass
class Row:
    """A row of fingers of one kind inside its own guard ring."""

    name: str
    kind: str                   # 'n' (p-tap ring) or 'p' (n-tap ring in nwell)
    fingers: list[Finger]
    core: Box | None = None     # union of the fingers' diff/poly/li/met1 (placed)
    implant: Box | None = None
    ring: Box | None = None     # ring tap outer box (placed)


@dataclass
class Track:
    net: str
    x1: float
    x2: float
    y: float = 0.0


@dataclass
class SubChannel:
    """Tracks next to one side of a row: 'sd' below it (strips), 'g' above it (gate pads)."""

    index: int
    pins: list[Pin] = field(default_factory=list)
    tracks: list[list[Track]] = field(default_factory=list)  # track rows, each holding nets


class Drawer:
    """Shape writer on the top cell (um boxes snapped to the grid)."""

    def __init__(self, ly: "db.Layout", top: "db.Cell"):
        self.ly, self.top = ly, top

    def box(self, layer, x1, y1, x2, y2) -> None:
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.ly.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size) -> None:
        x, y = snap(x), snap(y)  # centre on the grid, so that even sizes keep their width
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y) -> None:   # 0.15 cut, 0.35 pads (>= 0.085 enclosure all round)
        self.square(MET1, x, y, 0.35); self.square(VIA1, x, y, 0.15); self.square(MET2, x, y, 0.35)

    def via2(self, x, y) -> None:   # 0.2 cut, 0.5 pads (met3 min area 0.24)
        self.square(MET2, x, y, 0.5); self.square(VIA2, x, y, 0.2); self.square(MET3, x, y, 0.5)

    def via3(self, x, y) -> None:
        self.square(MET3, x, y, 0.5); self.square(VIA3, x, y, 0.2); self.square(MET4, x, y, 0.5)

    def mcon(self, x, y) -> None:   # on a 0.17 li ring; 0.35 met1 pad takes the via1 above it too
        self.square(MCON, x, y, 0.17); self.square(MET1, x, y, 0.35)

    def ring(self, b: Box, kind: str) -> None:
        """Closed guard ring with tap outer box `b`: tap, licons, li loop, implant (+nwell)."""
        t = RING_TAP
        for x1, y1, x2, y2 in ((b.x1, b.y1, b.x2, b.y1 + t), (b.x1, b.y2 - t, b.x2, b.y2),
                               (b.x1, b.y1, b.x1 + t, b.y2), (b.x2 - t, b.y1, b.x2, b.y2)):
            self.box(TAP, x1, y1, x2, y2)
        c = (t - RING_LI) / 2  # li centred on the tap
        li = Box(b.x1 + c, b.y1 + c, b.x2 - c, b.y2 - c)
        for x1, y1, x2, y2 in ((li.x1, li.y1, li.x2, li.y1 + RING_LI), (li.x1, li.y2 - RING_LI, li.x2, li.y2),
                               (li.x1, li.y1, li.x1 + RING_LI, li.y2), (li.x2 - RING_LI, li.y1, li.x2, li.y2)):
            self.box(LI, x1, y1, x2, y2)
        # licons 0.17 at 0.34 pitch along each side, clear of the corners
        xm, ym = b.x1 + t / 2, b.y1 + t / 2
        for cx in _spread(b.x1 + t + 0.2, b.x2 - t - 0.2):
            self.square(LICON, cx, ym, 0.17); self.square(LICON, cx, b.y2 - t / 2, 0.17)
        for cy in _spread(b.y1 + t + 0.2, b.y2 - t - 0.2):
            self.square(LICON, xm, cy, 0.17); self.square(LICON, b.x2 - t / 2, cy, 0.17)
        imp = PSDM if kind == "n" else NSDM
        e = 0.125  # implant enclosure of tap
        for x1, y1, x2, y2 in ((b.x1 - e, b.y1 - e, b.x2 + e, b.y1 + t + e), (b.x1 - e, b.y2 - t - e, b.x2 + e, b.y2 + e),
                               (b.x1 - e, b.y1 - e, b.x1 + t + e, b.y2 + e), (b.x2 - t - e, b.y1 - e, b.x2 + e, b.y2 + e)):
            self.box(imp, x1, y1, x2, y2)

    def pin(self, name: str, x1, y1, x2, y2) -> None:
        """A port on met3: pin box (70/16) inside drawn met3, label (70/5) at its centre."""
        self.box(MET3_PIN, x1, y1, x2, y2)
        self.top.shapes(self.ly.layer(*MET3_LABEL)).insert(
            db.DText(name, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))


def _spread(a: float, b: float, pitch: float = 0.34) -> list[float]:
    """Centres at `pitch` from a to b (licons along a ring side)."""
    n = int((b - a) // pitch) + 1 if b > a else 0
    return [snap(a + i * pitch) for i in range(n)]


# --- placement ----------------------------------------------------------------------------------

def finger_pitch(a: CellGeom, b: CellGeom) -> float:
    """Smallest centre distance from finger a to finger b on its right (5 nm steps)."""
    need = 0.0
    for layer, gap in FINGER_GAP.items():
        if layer in a.layers and layer in b.layers:
            need = max(need, a.layers[layer].x2 - b.layers[layer].x1 + gap)
    if a.implants != b.implants:  # a flavour change: keep every layer of the two cells apart
        xa = max(bx.x2 for bx in a.layers.values())
        xb = min(bx.x1 for bx in b.layers.values())
        need = max(need, xa - xb + IMPLANT_GAP)
    return snap(math.ceil(need / GRID - 1e-6) * GRID)


def place_row(row: Row) -> None:
    """Place fingers left to right (x from 0), diff bottoms aligned on y = 0; set core/implant."""
    x = 0.0
    for i, f in enumerate(row.fingers):
        if i:
            x += finger_pitch(row.fingers[i - 1].geom, f.geom)
        f.x, f.y = snap(x), snap(-f.geom.layers[DIFF].y1)
    core = implant = None
    for f in row.fingers:
        for layer, b in f.geom.layers.items():
            pb = b.moved(f.x, f.y)
            if layer in (DIFF, POLY, LI, LICON, MET1, NPC, MCON):
                core = pb.union(core)
            elif layer in FILL or layer in (HVI, (81, 60)):
                implant = pb.union(implant)
    row.core, row.implant = core, implant


def row_ring_inner(row: Row) -> Box:
    """Ring hole (tap inner edges) around the row's fingers, in row-local coordinates."""
    c, i = row.core.grown(RING_CORE_MARGIN), row.implant.grown(RING_IMPLANT_MARGIN)
    return Box(min(c.x1, i.x1), min(c.y1, i.y1), max(c.x2, i.x2), max(c.y2, i.y2))


def shift_row(row: Row, dx: float, dy: float) -> None:
    for f in row.fingers:
        f.x, f.y = snap(f.x + dx), snap(f.y + dy)
    row.core, row.implant = row.core.moved(dx, dy), row.implant.moved(dx, dy)


# The storage node is kept off the tracks next to other nets: a track row of its own with an
# empty row on each side, so the clock and output nets do not couple onto C1's charge.
QUIET_NETS = ("vstore",)


def pack_tracks(sc: SubChannel, spans: dict[str, tuple[float, float]]) -> None:
    """Left-edge channel packing: nets (x1, x2) onto as few track rows as possible; each quiet
    net on a row of its own between two empty rows, farthest from the devices."""
    rows: list[list[Track]] = []
    for net, (x1, x2) in sorted(spans.items(), key=lambda kv: (kv[1][0], kv[0])):
        if net in QUIET_NETS:
            continue
        for r in rows:
            if r[-1].x2 + TRACK_END_GAP <= x1:
                r.append(Track(net, x1, x2)); break
        else:
            rows.append([Track(net, x1, x2)])
    for net in QUIET_NETS:
        if net in spans:
            rows += [[], [Track(net, *spans[net])], []]
    sc.tracks = rows


# --- the build --------------------------------------------------------------------------------

def build(device_dir: Path, out: Path, params_file: Path | None = None) -> dict:
    """Place, wire and write the comparator; returns the metadata also written to OUT.json."""
    from yokeshift import netlist

    cell = netlist.load_cell("comparator", params_file)
    dev = {d.name: d for d in cell.devices}
    ly = db.Layout()
    ly.dbu = 0.001
    for name, *_ in distinct_cells(cell.devices):
        gds = Path(device_dir) / f"{name}.gds"
        if not gds.is_file():
            raise FileNotFoundError(f"device cell missing: {gds}")
        ly.read(str(gds))  # cells merge by name
    top = ly.create_cell(TOP)
    dr = Drawer(ly, top)
    geoms = {n: read_geom(ly, n) for n, *_ in distinct_cells(cell.devices) if not n.startswith("cmp_cap")}
    cap = next(d for d in cell.devices if d.is_cap)
    cap_cell = ly.cell(cell_name(cap.model, cap.w, cap.l))
    cb = cap_cell.dbbox()                                  # the met3 bottom plate
    capm = db.Region(cap_cell.begin_shapes_rec(ly.layer(*CAPM))).bbox().to_dtype(ly.dbu)

    # 1. rows of fingers, each placed locally
    rows = []
    for rname, kind, names in row_plan(cell):
        fingers = []
        for n in names:
            d = dev[n]
            fingers.append(Finger(n, geoms[cell_name(d.model, d.w, d.l)], dict(zip(("d", "g", "s", "b"), d.nets))))
        row = Row(rname, kind, fingers)
        place_row(row)
        rows.append(row)

    # 2. one ring width for all rows (tidy, and the power risers run straight over the ring edges)
    # C1's plate starts on the vssa riser (over the ring's left edge); its row's fingers follow it
    t = RING_TAP
    x_ring1 = -t
    x_vssa = x_ring1 + t / 2                         # power risers over the ring edges
    cap_x1 = snap(x_vssa + POWER_W / 2 - 0.1)        # plate overlaps the riser: part of the plate
    reserve = cap_x1 + cb.width() + CAP_GAP
    inner = [row_ring_inner(r) for r in rows]
    width = max(b.x2 - b.x1 + (reserve if r.name == CAP_ROW else 0) for r, b in zip(rows, inner))
    for r, b in zip(rows, inner):
        centred = (width - (b.x2 - b.x1)) / 2
        shift_row(r, snap(-b.x1 + (max(centred, reserve) if r.name == CAP_ROW else centred)), 0.0)
    x_ring2 = width + t                              # ring tap outer x
    x_vdda = x_ring2 - t / 2

    # 3. pins: strips down into sub-channel 2r, gate pads up into 2r+1
    subs = [SubChannel(i) for i in range(2 * len(rows))]
    for ri, r in enumerate(rows):
        for f in r.fingers:
            for term, strip in (("s", f.geom.s_strip), ("d", f.geom.d_strip)):
                subs[2 * ri].pins.append(Pin(f.nets[term], snap(strip.cx + f.x), f, strip.y1, strip.x2 - strip.x1))
            g = f.geom.gate_pad
            subs[2 * ri + 1].pins.append(Pin(f.nets["g"], snap(g.cx + f.x), f, g.y2, STRIP_W))

    # 4. risers: nets in more than one sub-channel, ports, the cap's top plate. x chosen near
    # the median pin, clear of other risers over overlapping sub-channel spans.
    ports = list(cell.ports)
    top_net, bot_net = cap.nets          # c0 top plate (met4), c1 bottom plate (met3)
    power = {"vssa": x_vssa, "vdda": x_vdda}
    if bot_net != "vssa":
        raise ValueError("the floor plan puts C1's bottom plate on the vssa riser")
    where: dict[str, set[int]] = {}
    xs: dict[str, list[float]] = {}
    for sc in subs:
        for p in sc.pins:
            where.setdefault(p.net, set()).add(sc.index)
            xs.setdefault(p.net, []).append(p.x)
    last = len(subs)  # "sub-channel" index of the pin zone above the top row
    risers: dict[str, tuple[float, int, int]] = {}   # net -> (x, lowest sc, highest sc)
    need = [n for n in where if n not in power and (len(where[n]) > 1 or n in ports or n == top_net)]
    need.sort(key=lambda n: -(max(where[n]) - min(where[n])))
    ci = [r.name for r in rows].index(CAP_ROW)
    cap_band = (2 * ci - 1, 2 * ci + 2)              # sub-channels next to C1's row
    cap_keep = snap(cap_x1 + cb.right - capm.left + CAPM_KEEPOUT + RISER_W / 2)  # mirrored capm right edge
    for net in need:
        lo, hi = min(where[net]), (last if net in ports else max(where[net]))
        pref = sorted(xs[net])[len(xs[net]) // 2]
        lim1, lim2 = x_vssa + POWER_W / 2 + 0.35 + RISER_W / 2, x_vdda - POWER_W / 2 - 0.35 - RISER_W / 2
        cands = sorted((snap(lim1 + k * 0.05) for k in range(int((lim2 - lim1) / 0.05) + 1)),
                       key=lambda x: (abs(x - pref), x))
        if lo <= cap_band[1] and hi >= cap_band[0]:  # passes C1: keep its met3 out of capm.11
            cands = [x for x in cands if x >= cap_keep]
        for x in cands:
            if all(abs(x - ox) >= RISER_PITCH or h < lo or l > hi for ox, l, h in risers.values()):
                risers[net] = (x, lo, hi); break
        else:
            raise RuntimeError(f"no room for a riser of {net}")

    # 5. tracks per sub-channel: each net from its leftmost to rightmost pin / riser
    for sc in subs:
        spans: dict[str, list[float]] = {}
        for p in sc.pins:
            spans.setdefault(p.net, []).append(p.x)
        for net, pts in spans.items():
            if net in power:
                pts.append(power[net])
            elif net in risers:
                pts.append(risers[net][0])
        pack_tracks(sc, {n: (min(p) - 0.25, max(p) + 0.25) for n, p in spans.items()})

    # 6. stack bottom-up: global ring, sd tracks, row ring, row, ring, gate tracks, ...
    y = 0.0
    y_global1 = y
    y += t + 1.0                                     # global ring tap, then room for its tie
    for ri, r in enumerate(rows):
        sd = subs[2 * ri]
        n_sd = max(1, len(sd.tracks))
        y += RING_TRACK_GAP - TRACK_PITCH
        for k in range(n_sd):                        # track 0 nearest the row
            for tr in (sd.tracks[n_sd - 1 - k] if k < len(sd.tracks) else []):
                tr.y = snap(y + TRACK_PITCH * (k + 1))
        y += TRACK_PITCH * n_sd + RING_TRACK_GAP
        inner_local = row_ring_inner(r)
        dy = snap(y + t - inner_local.y1)            # ring tap outer bottom at y
        shift_row(r, 0.0, dy)
        r.ring = Box(x_ring1, snap(y), x_ring2, snap(inner_local.y2 + dy + t))
        y = r.ring.y2
        g = subs[2 * ri + 1]
        for k, trs in enumerate(g.tracks):
            for tr in trs:
                tr.y = snap(y + RING_TRACK_GAP + TRACK_PITCH * k)
        y += RING_TRACK_GAP + TRACK_PITCH * (max(1, len(g.tracks)) - 1) + RING_TRACK_GAP
        if ri + 1 < len(rows) and rows[ri + 1].kind != r.kind:
            y += 1.0                                 # room for the nwell edge between n and p rows
    y_pins = snap(y + 0.5)                           # pin zone: riser ends with met3 pins
    y += 1.5
    y_global2 = snap(y + t)

    # 7. draw the rows: instances, fills, rings (+ hvi for the input pair, nwell for p rows)
    for r in rows:
        for f in r.fingers:
            top.insert(db.DCellInstArray(ly.cell(f.geom.name).cell_index(), db.DTrans(f.x, f.y)))
        _fill_implants(dr, r)
        dr.ring(r.ring, r.kind)
        if r.name == "A":
            dr.box(HVI, *(lambda b: (b.x1, b.y1, b.x2, b.y2))(r.ring.grown(HVI_ENC)))
    for grp in _adjacent(rows, "p"):
        b = Box(grp[0].ring.x1, grp[0].ring.y1, grp[-1].ring.x2, grp[-1].ring.y2).grown(NWELL_ENC)
        dr.box(NWELL, b.x1, b.y1, b.x2, b.y2)

    # 8. pins to tracks: met1 verticals and via1 pads; tracks on met2
    for sc in subs:
        track_y = {tr.net: tr.y for trs in sc.tracks for tr in trs}
        for p in sc.pins:
            ty = track_y[p.net]
            dr.box(MET1, p.x - p.width / 2, p.y_from, p.x + p.width / 2, ty)
            dr.via1(p.x, ty)
        for trs in sc.tracks:
            for tr in trs:
                dr.box(MET2, tr.x1 + 0.25 - TRACK_W / 2, tr.y - TRACK_W / 2, tr.x2 - 0.25 + TRACK_W / 2, tr.y + TRACK_W / 2)

    # 9. risers (met3) with via2 on each of their tracks
    def track_ys(net: str) -> list[float]:
        return [tr.y for sc in subs for trs in sc.tracks for tr in trs if tr.net == net]

    cap_y = snap(rows[ci].ring.cy)
    for net, (x, lo, hi) in risers.items():
        ys = track_ys(net)
        ends = ys + ([cap_y] if net == top_net else []) + ([y_pins + 0.25] if net in ports else [])
        dr.box(MET3, x - RISER_W / 2, min(ends) - 0.25, x + RISER_W / 2, max(ends))
        for ty in ys:
            dr.via2(x, ty)
        risers[net] = (x, min(ends) - 0.25, max(ends))  # now in um, for the keep-out check
    y_tie = y_global1 + t / 2
    ties: dict[str, tuple[str, list[float]]] = {}    # row -> (supply, tie point)
    for net, x in power.items():
        ys = track_ys(net)
        y1 = y_tie - 0.25 if net == "vssa" else min(ys + [rr.ring.cy for rr in rows if rr.kind == "p"]) - 0.4
        dr.box(MET3, x - POWER_W / 2, y1, x + POWER_W / 2, y_pins + 0.25)
        for ty in ys:
            dr.via2(x, ty)
        for rr in rows:  # tie each ring of this net's kind: mcon, via1, via2 at mid-height
            if (rr.kind == "n") == (net == "vssa"):
                _tie(dr, x, rr.ring.cy)
                ties[rr.name] = (net, [x, snap(rr.ring.cy)])
    _tie(dr, x_vssa, y_tie)  # the global ring (its bottom edge) to vssa

    # 10. C1 left of the vssa riser, mirrored so its bottom-plate met4 strip faces away; its
    # met3 plate touches the riser (so the riser is part of the bottom plate)
    cap_x = snap(cap_x1 + cb.right)  # mirrored (M90): plate from cap_x1; its met4 bottom-plate strip
    top.insert(db.DCellInstArray(cap_cell.cell_index(),  # faces the riser, the top plate faces the row
                                 db.DTrans(db.DTrans.M90, db.DVector(cap_x, cap_y - cb.center().y))))
    keep = Box(cap_x - capm.right, cap_y - cb.center().y + capm.bottom,
               cap_x - capm.left, cap_y - cb.center().y + capm.top).grown(CAPM_KEEPOUT)
    for net, (x, y1, y2) in risers.items():  # no other met3 within the capm keep-out
        if x + RISER_W / 2 > keep.x1 and x - RISER_W / 2 < keep.x2 and y2 > keep.y1 and y1 < keep.y2:
            raise RuntimeError(f"riser of {net} inside C1's capm keep-out {keep}")
    v_x = risers[top_net][0]
    dr.via3(v_x, cap_y)  # top plate on met4
    dr.box(MET4, cap_x - capm.right + 1.0, cap_y - 0.25, v_x, cap_y + 0.25)

    # 11. the global p-tap ring, ports, and a sanity check of the port list
    x_glob1 = snap(x_vssa - POWER_W / 2 - 1.2)
    x_glob2 = snap(x_vdda + POWER_W / 2 + 1.2)
    gring = Box(x_glob1, y_global1, x_glob2, y_global2)
    dr.ring(gring, "n")
    named: set[str] = set()
    for sc in subs:  # internal nets get their schematic names (a label without a pin box)
        for trs in sc.tracks:
            for tr in trs:
                if tr.net not in ports and tr.net not in named:
                    named.add(tr.net)
                    top.shapes(ly.layer(*MET2_LABEL)).insert(db.DText(tr.net, db.DTrans(snap((tr.x1 + tr.x2) / 2), tr.y)))
    for net in ports:
        x = power[net] if net in power else risers[net][0]
        w = POWER_W if net in power else RISER_W
        dr.pin(net, x - w / 2, y_pins - 0.25, x + w / 2, y_pins + 0.25)

    ly.write(str(out))
    # gate centres of the input pair (for the guard-ring group check)
    pair = [[snap(f.x + f.geom.layers[POLY].cx), snap(f.y + f.geom.layers[DIFF].cy)]
            for f in rows[0].fingers]
    bb = top.dbbox()
    meta = {
        "top": TOP, "gds": str(out), "ports": ports,
        "size_um": [round(bb.width(), 3), round(bb.height(), 3)],
        "bbox_um": [round(v, 3) for v in (bb.left, bb.bottom, bb.right, bb.top)],
        "input_pair_gates": pair,
        "input_pair_devices": sorted({f.device for f in rows[0].fingers}),
        # the ring plan (yokeshift/guardring.py check_rings): each row's ring (p-tap for an
        # nmos row 'n', n-tap for a pmos row 'p'), its supply and tie, the outer ring
        "ring_tap_width": RING_TAP,
        "rows": {r.name: {"devices": [f.device for f in r.fingers],
                          "kind": r.kind, "supply": ties[r.name][0], "tie": ties[r.name][1],
                          "ring": [r.ring.x1, r.ring.y1, r.ring.x2, r.ring.y2],
                          "gates": [[snap(f.x + f.geom.layers[POLY].cx), snap(f.y + f.geom.layers[DIFF].cy)]
                                    for f in r.fingers]}
                 for r in rows},
        "fingers": sum(len(r.fingers) for r in rows),
        # where things are, for the planted-fault tests (tests/cases/comparator/damage.py)
        "tracks": [{"net": tr.net, "sc": sc.index, "y": tr.y,
                    "x1": snap(tr.x1 + 0.25 - TRACK_W / 2), "x2": snap(tr.x2 - 0.25 + TRACK_W / 2),
                    "vias": sorted({p.x for p in sc.pins if p.net == tr.net}
                                   | ({risers[tr.net][0]} if tr.net in risers else set())
                                   | ({power[tr.net]} if tr.net in power else set()))}
                   for sc in subs for trs in sc.tracks for tr in trs],
        "global_ring": [gring.x1, gring.y1, gring.x2, gring.y2],
        "global_ring_tie": [x_vssa, snap(y_tie)],
        "global_ring_supply": "vssa",
    }
    Path(str(out)).with_suffix(".json").write_text(json.dumps(meta, indent=1))
    return meta


def _tie(dr: Drawer, x: float, y: float) -> None:
    """Guard ring li to a met3 riser above it: mcon, via1, via2 stacked."""
    dr.mcon(x, y); dr.via1(x, y); dr.via2(x, y)


def _adjacent(rows: list[Row], kind: str) -> list[list[Row]]:
    """Maximal runs of neighbouring rows of one kind (one nwell covers each p run)."""
    runs: list[list[Row]] = []
    for r in rows:
        if r.kind != kind:
            continue
        if runs and rows.index(runs[-1][-1]) == rows.index(r) - 1:
            runs[-1].append(r)
        else:
            runs.append([r])
    return runs


def _fill_implants(dr: Drawer, row: Row) -> None:
    """Per layer in FILL, one box over each run of consecutive fingers that carry it."""
    for layer in FILL:
        run: Box | None = None
        for f in row.fingers + [None]:
            b = f.geom.layers.get(layer) if f else None
            if b is not None:
                run = b.moved(f.x, f.y).union(run)
            elif run is not None:
                dr.box(layer, run.x1, run.y1, run.x2, run.y2)
                run = None


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    print(json.dumps(build(Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]) if len(sys.argv) == 4 else None)))
