"""Comparator layout by code (klayout.db): place and wire every finger from Magic's device cells.

Usage: python comparator_layout.py DEVICE_DIR OUT.gds [PARAMS.yaml]
(run in a Python with klayout.db, e.g. $PYTHON_EXE, with the repo root on PYTHONPATH).
DEVICE_DIR holds one generator cell per distinct (model, w, l), named by `cell_name` and drawn
by comparator_devices.tcl. PARAMS.yaml defaults to comparator_params.yaml. Writes OUT.gds (top
cell `comparator`) and OUT.json (cell size, the input pair's gate locations, the ring plan for
the guard-ring check, the shield plan for the shield check, port order).

Floor plan (all sizes and finger counts come from comparator_params.yaml / topology.yaml):

    +------------------------------------- p-tap ring around everything ------+
    | pins (met3)                                                                |
    |      row B2 NMOS: MS2N|MS1N (storage axis) M9..M12   p-tap ring            |
    |  C2 | C1  the storage capacitors, mirrored about the storage axis          |
    |  S / store_b | store_a / S   storage track between vssa shields (met2)     |
    |      row D  PMOS: MS2P M6|M5 MS1P  MT3 M13 M14 MT3  M18 MBP M20  MEP       |
    |                                                      n-tap ring } one      |
    |      row C  PMOS: M3/M4 ABBA ABBA                  n-tap ring } nwell      |
    |      row B3 NMOS lvt: M15 M16 M17 M19 MEN                                  |
    |      row B1 NMOS bias: MT1 | M7 MCM MFB MB1|MBN MFB MCM M8 | MT1           |
    |      row F  MF1 (nvt follower): own p-tap ring, hvi                        |
    |      row A  MD1 | M1/M2 common centroid | MD1: own p-tap ring, hvi         |
    +----------------------------------------------------------------------------+

Row B1 holds every unit copy of MB1 (nfet W2 L4, gate ibias), symmetric about its centre
MB1|MBN: MT1's fingers split to both ends, M7 and M8 mirror images, MCM's and MFB's fingers
split half to each side. Row D: stage 3's pair M13 M14 side by side between the halves of its
tail MT3, then the pbias diode MBP between its current sources M18 and M20.

Wiring: finger S/D met1 strips go down, gate pads go up (a finger drawn flipped does the
opposite), each to a met2 track of its net in the channel between rows; nets that span
channels (or are ports) get one vertical met3 riser with via2 on each of their tracks. vssa
and vdda are wide met3 risers over the rings' left and right edges, tied to every ring of
their kind.

Storage (the offset is held on store_a and store_b, stage 2's gates): the storage devices sit
mirrored about one vertical axis (store_b left, store_a right) in rows D and B2, which face
each other across one channel; so every storage pin reaches one met2 storage track row there
(store_b | store_a), with no riser. That row lies between two vssa shield tracks, tied to the
vssa riser; no clock net has a pin, a track or a riser in this channel (the clocked fingers'
gates face the other way: MS1P, MS2P and MEP are flipped, rst is above B2), and every other
riser keeps out of the shields' span. Above the channel the two MIM capacitors sit as a
mirrored pair: C2's bottom plate on the vssa riser, C1's bottom plate on the out1 riser, each
top plate (met4) strapped down to its own storage track.
Coordinates are um on the 5 nm grid.
"""
from __future__ import annotations

import json
import math
import sys
from dataclasses import dataclass, field, replace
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
HVI_ENC = 0.185                        # hvi around an nvt row's ring (as the generator does)
CAPM_KEEPOUT = 1.5                     # other met3 to capm (rule 1.34, Magic capm.11 / KLayout capm.2b_a)
MET3_SPACE = 0.35                      # met3 to met3 of another net (rule 0.3)
MET3_WIDE_SPACE = 0.45                 # met3 to a capacitor plate or met3 tied to one (rule 0.4 near
                                       # met3 wider than 3 um: Magic met3.3c/3.3d, KLayout m3.3cd)
MET1_SPACE = 0.14                      # met1 to met1 (rule m1.2)
VIA1_PITCH = 0.49                      # via1 pad 0.35 + met1/met2 spacing 0.14: closer same-net pins
                                       # share one via1 (their pads would merge or nearly touch)

# the storage arrangement (see the module docstring)
CAP_PAIR = ("C2", "C1")                # left, right of the storage axis (mirror images)
CAP_ROW, TOP_STORE_ROW = "D", "B2"     # the rows facing each other across the storage channel
STORE_AXIS = {"D": ("M6", "M5"), "B2": ("MS2N", "MS1N")}  # the axis lies between these fingers
MIRRORED = ("MS2N", "MS2P", "M6")      # drawn mirrored (x -> -x): store_b's side images store_a's
FLIPPED = ("MS1P", "MS2P", "MEP")      # drawn upside down: gates (clocks) down, strips up
CAP_GAP = 1.6                          # between the two capacitors' met3 plates (capm.2b 1.2 + capm)
CAP_STORE_CLEAR = 5.2                  # storage track to the capacitors' centre: via pad to capm >= 1.34
CLOCK_NETS = ("rst", "rst_b", "eq", "eq_b")
INPUT_NETS = ("inp", "inn")             # the comparator's inputs: the DAC's top plate in the ADC
INPUT_RISER_CLEAR = 8.0                 # um between an input's riser and another net's: a riser
                                        # 0.85 um beside inp over 28 um coupled 2.9 fF (out3), a
                                        # kickback of 1 LSB on a 0.3 pF top plate
SHIELD_NET = "vssa"
SHIELD_OVERHANG = 0.6                  # shields reach past the storage tracks' ends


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
    Row D (the last p row) and row B2 (the n row above it) face each other across the
    storage channel; the capacitors are not fingers (they sit above that channel).
    """
    m = {d.name: d.m for d in cell.devices}
    ones = lambda *names: [n for n in names for _ in range(m[n])]  # noqa: E731
    md = m["MD1"]
    rows = [
        ("A", "n", ones("MD1")[: md // 2] + interleave("M1", "M2", m["M1"]) + ones("MD1")[md // 2:]),
        ("F", "n", ones("MF1")),
        ("B1", "n", split_around("MT1", m["MT1"], ones("M7") + split_around(
            "MCM", m["MCM"], split_around("MFB", m["MFB"], ones("MB1", "MBN"))) + ones("M8"))),
        ("B3", "n", ones("M15", "M16", "M17", "M19", "MEN")),
        ("C", "p", interleave("M3", "M4", m["M3"])),
        ("D", "p", ones("MS2P", "M6", "M5", "MS1P") + split_around("MT3", m["MT3"], ones("M13", "M14"))
         + ones("M18", "MBP", "M20", "MEP")),
        ("B2", "n", ones("MS2N", "MS1N", "M9", "M10", "M11", "M12")),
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

    def oriented(self, mirror: bool, flip: bool) -> "Box":
        """The box in a cell drawn mirrored (x -> -x) and/or flipped (y -> -y)."""
        x1, x2 = (-self.x2, -self.x1) if mirror else (self.x1, self.x2)
        y1, y2 = (-self.y2, -self.y1) if flip else (self.y1, self.y2)
        return Box(x1, y1, x2, y2)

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

    def oriented(self, mirror: bool, flip: bool) -> "CellGeom":
        """The same cell drawn mirrored and/or flipped (its S strip stays the S terminal)."""
        if not (mirror or flip):
            return self
        o = lambda b: b.oriented(mirror, flip)  # noqa: E731
        return replace(self, layers={k: o(b) for k, b in self.layers.items()},
                       s_strip=o(self.s_strip), d_strip=o(self.d_strip), gate_pad=o(self.gate_pad))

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
    mirror: bool = False        # drawn x -> -x (geom is already oriented)
    flip: bool = False          # drawn y -> -y: gate pad at the bottom, strips leave upwards

    @property
    def trans(self) -> "db.DTrans":
        """The instance's placement (mirror, flip, both = 180 degree rotation)."""
        code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(self.mirror, self.flip)]
        return db.DTrans(code, db.DVector(self.x, self.y))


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


def pack_tracks(sc: SubChannel, spans: dict[str, tuple[float, float]],
                far_rows: list[list[Track]] = ()) -> None:
    """Left-edge channel packing: nets (x1, x2) onto as few track rows as possible, then
    `far_rows` (the shielded storage rows) farthest from the devices."""
    rows: list[list[Track]] = []
    for net, (x1, x2) in sorted(spans.items(), key=lambda kv: (kv[1][0], kv[0])):
        for r in rows:
            if r[-1].x2 + TRACK_END_GAP <= x1:
                r.append(Track(net, x1, x2)); break
        else:
            rows.append([Track(net, x1, x2)])
    sc.tracks = rows + [list(r) for r in far_rows]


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

    # the capacitor pair (mirror images when, as they should be, they have one size); top plates
    # are the storage nets. A planted size fault (one cap shrunk) still draws, mirrored by edges
    caps = [dev[n] for n in CAP_PAIR]
    if sorted(d.name for d in cell.devices if d.is_cap) != sorted(CAP_PAIR) or any(d.m != 1 for d in caps):
        raise ValueError(f"the floor plan places the capacitors {CAP_PAIR}, one finger each")
    matched = len({(d.model, d.w, d.l) for d in caps}) == 1
    if caps[0].nets[1] != SHIELD_NET:
        raise ValueError(f"the floor plan puts {CAP_PAIR[0]}'s bottom plate on the {SHIELD_NET} riser")
    store_left, store_right = (d.nets[0] for d in caps)      # store_b, store_a
    bottom_right = caps[1].nets[1]                           # out1: C1's bottom plate
    store_nets = (store_left, store_right)
    cap_cells, plates, capms, top_m4s = [], [], [], []
    for d in caps:
        cc = ly.cell(cell_name(d.model, d.w, d.l))
        cap_cells.append(cc)
        plates.append(cc.dbbox())                            # the met3 bottom plate (cell-local)
        capms.append(db.Region(cc.begin_shapes_rec(ly.layer(*CAPM))).bbox().to_dtype(ly.dbu))
        top_m4s.append(max((p.bbox().to_dtype(ly.dbu) for p in
                            db.Region(cc.begin_shapes_rec(ly.layer(*MET4))).merged().each()),
                           key=lambda b: b.width() * b.height()))  # the top plate's met4 (over capm)

    # 1. rows of fingers, each placed locally
    rows = []
    for rname, kind, names in row_plan(cell):
        fingers = []
        for n in names:
            d = dev[n]
            mirror, flip = n in MIRRORED, n in FLIPPED
            g = geoms[cell_name(d.model, d.w, d.l)].oriented(mirror, flip)
            fingers.append(Finger(n, g, dict(zip(("d", "g", "s", "b"), d.nets)), mirror=mirror, flip=flip))
        row = Row(rname, kind, fingers)
        place_row(row)
        rows.append(row)
    names = [r.name for r in rows]
    i_cap, i_top = names.index(CAP_ROW), names.index(TOP_STORE_ROW)
    if i_top != i_cap + 1:
        raise ValueError(f"rows {CAP_ROW} and {TOP_STORE_ROW} must face each other across the storage channel")
    store_sc = 2 * i_cap + 1                         # the storage channel: above row D ...
    band = (store_sc, 2 * i_top)                     # ... and below row B2 (two sub-channels)

    # 2. one ring width for all rows (tidy, and the power risers run straight over the ring edges).
    # C2's plate starts on the vssa riser; the storage axis is the pair's mirror line; rows D and
    # B2 put their axis fingers on it, the other rows are centred
    t = RING_TAP
    x_ring1 = -t
    x_vssa = x_ring1 + t / 2                         # power risers over the ring edges
    c2_x1 = snap(x_vssa + POWER_W / 2 - 0.1)         # C2's plate overlaps the riser: part of the plate
    xs = snap(c2_x1 + plates[0].width() + CAP_GAP / 2)  # the storage axis
    inner = [row_ring_inner(r) for r in rows]
    shift = {}
    for r, b in zip(rows, inner):
        if r.name in STORE_AXIS:
            left, right = (next(f for f in r.fingers if f.device == n) for n in STORE_AXIS[r.name])
            shift[r.name] = snap(xs - (left.x + right.x) / 2)
            if b.x1 + shift[r.name] < 0:
                raise RuntimeError(f"row {r.name} does not fit left of the storage axis")
    width = max([b.x2 - b.x1 for b in inner] + [b.x2 + shift[r.name] for r, b in zip(rows, inner) if r.name in shift])
    for r, b in zip(rows, inner):
        shift_row(r, shift.get(r.name, snap(-b.x1 + (width - (b.x2 - b.x1)) / 2)), 0.0)
    x_ring2 = width + t                              # ring tap outer x
    x_vdda = x_ring2 - t / 2

    # 3. pins: strips down into sub-channel 2r, gate pads up into 2r+1 (a flipped finger the other
    # way); storage pins of row B2 go down across its channel to the storage track row
    subs = [SubChannel(i) for i in range(2 * len(rows))]
    for ri, r in enumerate(rows):
        below, above = 2 * ri, 2 * ri + 1
        for f in r.fingers:
            for term, strip in (("s", f.geom.s_strip), ("d", f.geom.d_strip)):
                sc = above if f.flip else below
                if f.nets[term] in store_nets and sc == band[1]:
                    sc = store_sc
                subs[sc].pins.append(Pin(f.nets[term], snap(strip.cx + f.x), f,
                                         strip.y2 if f.flip else strip.y1, strip.x2 - strip.x1))
            g = f.geom.gate_pad
            subs[below if f.flip else above].pins.append(
                Pin(f.nets["g"], snap(g.cx + f.x), f, g.y1 if f.flip else g.y2, STRIP_W))
    for sc in subs:
        for p in sc.pins:
            if p.net in store_nets and sc.index != store_sc:
                raise RuntimeError(f"storage net {p.net} has a pin outside the storage channel")
            if p.net in CLOCK_NETS and sc.index in band:
                raise RuntimeError(f"clock {p.net} has a pin in the storage channel")
            side = p.x < xs if p.net == store_left else p.x > xs if p.net == store_right else True
            if not side:
                raise RuntimeError(f"storage pin of {p.net} on the wrong side of the axis at x {p.x}")

    # 4. the capacitors' x (mirror images about the axis) and the storage connections under them
    c2_cx = snap(xs - CAP_GAP / 2 + plates[0].left)                  # cell origins: C2 mirrored,
    c1_cx = snap(xs + CAP_GAP / 2 - plates[1].left)                  # C1 as drawn
    x_conn = {store_left: snap(c2_cx - top_m4s[0].center().x),       # under each top plate
              store_right: snap(c1_cx + top_m4s[1].center().x)}
    c1_plate_x2 = c1_cx + plates[1].right
    c1_capm_x2 = c1_cx + capms[1].right
    keep_x2 = snap(max(c1_plate_x2 + MET3_WIDE_SPACE, c1_capm_x2 + CAPM_KEEPOUT) + RISER_W / 2)

    # 5. risers: nets in more than one sub-channel, and ports. x chosen near the median pin, clear
    # of other risers over overlapping sub-channel spans; a riser that reaches the storage channel
    # keeps right of the capacitors (and so of the shields); C1's bottom-plate net has its riser on
    # C1's plate edge
    ports = list(cell.ports)
    power = {"vssa": x_vssa, "vdda": x_vdda}
    where: dict[str, set[int]] = {}
    xs_pins: dict[str, list[float]] = {}
    for sc in subs:
        for p in sc.pins:
            where.setdefault(p.net, set()).add(sc.index)
            xs_pins.setdefault(p.net, []).append(p.x)
    last = len(subs)  # "sub-channel" index of the pin zone above the top row
    risers: dict[str, tuple[float, int, int]] = {}   # net -> (x, lowest sc, highest sc)
    need = [n for n in where if n not in power and (len(where[n]) > 1 or n in ports)]
    if any(n in store_nets for n in need):
        raise RuntimeError("a storage net needs a riser: the floor plan keeps them in one channel")
    if bottom_right not in need:
        raise RuntimeError(f"{bottom_right} (C1's bottom plate) has no riser to reach the plate")
    need.sort(key=lambda n: (n != bottom_right, -(max(where[n]) - min(where[n]))))
    lim1, lim2 = x_vssa + POWER_W / 2 + 0.35 + RISER_W / 2, x_vdda - POWER_W / 2 - 0.35 - RISER_W / 2
    def riser_pitch(a: str, b: str) -> float:
        """Centre distance of two risers: wider next to C1's bottom-plate riser (part of the plate);
        INPUT_RISER_CLEAR between an input's riser and any other net's (the inputs face the DAC's
        top plate: a swinging riser beside them would kick it)."""
        if (a in INPUT_NETS) != (b in INPUT_NETS):
            return INPUT_RISER_CLEAR
        return RISER_W + (MET3_WIDE_SPACE if bottom_right in (a, b) else RISER_PITCH - RISER_W)

    for net in need:
        lo, hi = min(where[net]), (last if net in ports else max(where[net]))
        if net == bottom_right:
            hi = max(hi, band[0])                   # up to the plate's height
            cands = [snap(c1_plate_x2 + RISER_W / 2 - 0.1)]  # overlapping the plate's edge
        else:
            pref = sorted(xs_pins[net])[len(xs_pins[net]) // 2]
            cands = sorted((snap(lim1 + k * 0.05) for k in range(int((lim2 - lim1) / 0.05) + 1)),
                           key=lambda x: (abs(x - pref), x))
            if lo <= band[1] and hi >= band[0]:
                cands = [x for x in cands if x >= keep_x2]
        for x in cands:
            if all(abs(x - ox) >= riser_pitch(net, other) or h < lo or l > hi
                   for other, (ox, l, h) in risers.items()):
                risers[net] = (x, lo, hi); break
        else:
            raise RuntimeError(f"no room for a riser of {net}")

    # 6. tracks per sub-channel: each net from its leftmost to rightmost pin / riser; in the
    # storage channel the storage row (store_b | store_a, mirror images) between two shields
    spans_store = {}
    for net in store_nets:
        pts = xs_pins[net] + [x_conn[net]]
        spans_store[net] = (min(pts) - 0.25, max(pts) + 0.25)
    if spans_store[store_left][1] + TRACK_END_GAP > spans_store[store_right][0]:
        raise RuntimeError("the storage tracks overlap at the axis")
    shield_span = (x_vssa - 0.25, snap(spans_store[store_right][1] + SHIELD_OVERHANG))
    far_rows = [[Track(SHIELD_NET, *shield_span)],
                [Track(store_left, *spans_store[store_left]), Track(store_right, *spans_store[store_right])],
                [Track(SHIELD_NET, *shield_span)]]
    for sc in subs:
        spans: dict[str, list[float]] = {}
        for p in sc.pins:
            if p.net not in store_nets:
                spans.setdefault(p.net, []).append(p.x)
        for net, pts in spans.items():
            if net in power:
                pts.append(power[net])
            elif net in risers:
                pts.append(risers[net][0])
        pack_tracks(sc, {n: (min(p) - 0.25, max(p) + 0.25) for n, p in spans.items()},
                    far_rows if sc.index == store_sc else [])

    # 7. stack bottom-up: global ring, sd tracks, row ring, row, ring, gate tracks, ...; the
    # capacitors above the storage channel's shielded rows
    y = 0.0
    y_global1 = y
    y += t + 1.0                                     # global ring tap, then room for its tie
    cap_cy = None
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
        if g.index == store_sc:
            y_store = g.tracks[-2][0].y
            # both plates' capm at least CAP_STORE_CLEAR - 3.5 um above the storage row
            cap_cy = snap(y_store + CAP_STORE_CLEAR - 3.5 - min(c.bottom for c in capms))
            y = max(y, cap_cy + max(pl.top for pl in plates) + 0.6)
        if ri + 1 < len(rows) and rows[ri + 1].kind != r.kind:
            y += 1.0                                 # room for the nwell edge between n and p rows
    y_pins = snap(y + 0.5)                           # pin zone: riser ends with met3 pins
    y += 1.5
    y_global2 = snap(y + t)

    # 8. draw the rows: instances, fills, rings (+ hvi for nvt rows, nwell for p rows)
    for r in rows:
        for f in r.fingers:
            top.insert(db.DCellInstArray(ly.cell(f.geom.name).cell_index(), f.trans))
        _fill_implants(dr, r)
        dr.ring(r.ring, r.kind)
        if any(HVI in f.geom.layers for f in r.fingers):
            dr.box(HVI, *(lambda b: (b.x1, b.y1, b.x2, b.y2))(r.ring.grown(HVI_ENC)))
    for grp in _adjacent(rows, "p"):
        b = Box(grp[0].ring.x1, grp[0].ring.y1, grp[-1].ring.x2, grp[-1].ring.y2).grown(NWELL_ENC)
        dr.box(NWELL, b.x1, b.y1, b.x2, b.y2)

    # 9. pins to tracks: met1 verticals and via1 pads; tracks on met2
    via1_xs: dict[tuple[int, str], set[float]] = {}  # (sub-channel, net) -> the via1s' x
    wires: list[tuple[str, Box]] = []                 # the met1 drawn here, for the spacing check
    for sc in subs:
        track_y = {tr.net: tr.y for trs in sc.tracks for tr in trs if tr.net != SHIELD_NET or sc.index != store_sc}
        if sc.index == store_sc:
            track_y.update({n: sc.tracks[-2][0].y for n in store_nets})
        for p in sc.pins:
            wires.append((p.net, Box(p.x - p.width / 2, min(p.y_from, track_y[p.net]),
                                     p.x + p.width / 2, max(p.y_from, track_y[p.net]))))
        for net, cluster in _via_clusters(sc.pins):
            # one via1 per run of same-net pins closer than VIA1_PITCH (their pads would merge or
            # nearly touch), at the run's middle, with a met1 bar over the run's verticals
            ty, x = track_y[net], snap((cluster[0].x + cluster[-1].x) / 2)
            wires.append((net, Box(min([x - 0.175] + [p.x - p.width / 2 for p in cluster]), ty - 0.175,
                                   max([x + 0.175] + [p.x + p.width / 2 for p in cluster]), ty + 0.175)))
            dr.via1(x, ty)
            via1_xs.setdefault((sc.index, net), set()).add(x)
        for trs in sc.tracks:
            for tr in trs:
                dr.box(MET2, tr.x1 + 0.25 - TRACK_W / 2, tr.y - TRACK_W / 2, tr.x2 - 0.25 + TRACK_W / 2, tr.y + TRACK_W / 2)

    _check_met1_spacing(wires)
    for _, b in wires:
        dr.box(MET1, b.x1, b.y1, b.x2, b.y2)

    # 10. risers (met3) with via2 on each of their tracks
    def track_ys(net: str) -> list[float]:
        return [tr.y for sc in subs for trs in sc.tracks for tr in trs if tr.net == net]

    for net, (x, lo, hi) in risers.items():
        ys = track_ys(net)
        ends = ys + ([cap_cy] if net == bottom_right else []) + ([y_pins + 0.25] if net in ports else [])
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

    # 11. the capacitor pair: C2 mirrored (bottom-plate strip on the vssa riser, capm toward the
    # axis), C1 as drawn (capm toward the axis, strip on the out1 riser); each top plate strapped
    # on met4 down to a via2 + via3 stack on its storage track, 1.34 um clear of capm
    dy_cap = snap(cap_cy)
    top.insert(db.DCellInstArray(cap_cells[0].cell_index(), db.DTrans(db.DTrans.M90, db.DVector(c2_cx, dy_cap))))
    top.insert(db.DCellInstArray(cap_cells[1].cell_index(), db.DTrans(db.DVector(c1_cx, dy_cap))))
    keeps = [Box(c2_cx - capms[0].right, dy_cap + capms[0].bottom, c2_cx - capms[0].left, dy_cap + capms[0].top).grown(CAPM_KEEPOUT),
             Box(c1_cx + capms[1].left, dy_cap + capms[1].bottom, c1_cx + capms[1].right, dy_cap + capms[1].top).grown(CAPM_KEEPOUT)]
    for net, (x, y1, y2) in risers.items():  # no other met3 within the capm keep-out
        for k, keep in enumerate(keeps):
            if net == bottom_right and k == 1:
                continue
            if x + RISER_W / 2 > keep.x1 and x - RISER_W / 2 < keep.x2 and y2 > keep.y1 and y1 < keep.y2:
                raise RuntimeError(f"riser of {net} inside a capm keep-out {keep}")
    y_store = subs[store_sc].tracks[-2][0].y
    for net, m4 in zip(store_nets, top_m4s):
        x = x_conn[net]
        dr.via2(x, y_store)
        dr.via3(x, y_store)
        dr.box(MET4, x - 0.25, y_store - 0.25, x + 0.25, dy_cap + m4.bottom + min(1.0, m4.height() / 2))

    # 12. the global p-tap ring, ports, and a sanity check of the port list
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
    half = TRACK_W / 2

    def track_box(tr: Track) -> list[float]:
        return [snap(tr.x1 + 0.25 - half), snap(tr.y - half), snap(tr.x2 - 0.25 + half), snap(tr.y + half)]

    store_row = subs[store_sc].tracks[-2]
    shields = subs[store_sc].tracks[-3][0], subs[store_sc].tracks[-1][0]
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
        # the storage arrangement and the shield plan (yokeshift/shield.py check_shields): each
        # storage track with a vssa shield below and above it
        "storage": {"axis_x": xs, "nets": list(store_nets), "clocks": list(CLOCK_NETS), "matched": matched,
                    "tracks": {tr.net: track_box(tr) for tr in store_row},
                    "cap_straps": {n: [x_conn[n], y_store] for n in store_nets},
                    "caps": {d.name: {"top": d.nets[0], "bottom": d.nets[1], "centre": [c, dy_cap],
                                      "mirrored": d.name == CAP_PAIR[0]}
                             for d, c in zip(caps, (c2_cx, c1_cx))}},
        "shields": [{"name": f"{tr.net} {side}", "net": tr.net, "side": side, "run": track_box(tr),
                     "shield": track_box(sh), "supply": SHIELD_NET}
                    for tr in store_row for side, sh in (("below", shields[0]), ("above", shields[1]))],
        # where things are, for the planted-fault tests (tests/cases/comparator/damage.py)
        "tracks": [{"net": tr.net, "sc": sc.index, "y": tr.y,
                    "x1": snap(tr.x1 + 0.25 - TRACK_W / 2), "x2": snap(tr.x2 - 0.25 + TRACK_W / 2),
                    "vias": sorted(via1_xs.get((sc.index, tr.net), set())
                                   | ({risers[tr.net][0]} if tr.net in risers else set())
                                   | ({power[tr.net]} if tr.net in power else set())
                                   | ({x_conn[tr.net]} if tr.net in x_conn else set()))}
                   for sc in subs for trs in sc.tracks for tr in trs],
        "risers": {n: [x, y1, y2] for n, (x, y1, y2) in risers.items()},
        "global_ring": [gring.x1, gring.y1, gring.x2, gring.y2],
        "global_ring_tie": [x_vssa, snap(y_tie)],
        "global_ring_supply": "vssa",
    }
    Path(str(out)).with_suffix(".json").write_text(json.dumps(meta, indent=1))
    return meta


def _via_clusters(pins: list[Pin]) -> list[tuple[str, list[Pin]]]:
    """Per net, its pins sorted by x and split into runs whose neighbours are closer than
    VIA1_PITCH (each run gets one via1 and a met1 bar)."""
    out: list[tuple[str, list[Pin]]] = []
    for net in sorted({p.net for p in pins}):
        run: list[Pin] = []
        for p in sorted((p for p in pins if p.net == net), key=lambda p: p.x):
            if run and p.x - run[-1].x >= VIA1_PITCH:
                out.append((net, run)); run = []
            run.append(p)
        out.append((net, run))
    return out


def _check_met1_spacing(wires: list[tuple[str, Box]]) -> None:
    """Raise if met1 verticals / via pads of two different nets come closer than MET1_SPACE
    (a size change that crowds the pins fails here, by name, rather than as a short)."""
    for i, (na, a) in enumerate(wires):
        for nb, b in wires[i + 1:]:
            if na != nb and (a.x1 - b.x2 < MET1_SPACE - 1e-6 and b.x1 - a.x2 < MET1_SPACE - 1e-6 and
                             a.y1 - b.y2 < MET1_SPACE - 1e-6 and b.y1 - a.y2 < MET1_SPACE - 1e-6):
                raise RuntimeError(f"met1 of {na} {a} and of {nb} {b} closer than {MET1_SPACE} um")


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
