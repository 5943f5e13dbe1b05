"""Capacitor DAC layout by code (klayout.db): MIM units from Magic's generator, placed and wired.

Usage: python cdac_layout.py DEVICE_DIR OUT.gds [PARAMS.yaml] [--swap R1,C1:R2,C2[;R3,C3:R4,C4]]
       python cdac_layout.py --units IN.gds [PARAMS.yaml]   (the units, their plates' nets, the
                                                             plan's pitch, as JSON)
(run in a Python with klayout.db, e.g. $PYTHON_EXE, with the repo root on PYTHONPATH).
DEVICE_DIR holds one generator cell per distinct MIM size (`cell_name`). PARAMS.yaml defaults
to cdac_params.yaml. --swap exchanges two slots of the active grid, pair after pair (planted
placement faults for the layout check's tests). Writes OUT.gds (top cell `cdac`) and OUT.json
(size, pitch, the grid slot -> device, the centre, the shield plan, ports).

Floor plan: 6 rows x 10 columns of units at one pitch; the ring of dummies (CD, both plates on
vssa) around an active grid of 4 x 8 (GRID below; rows bottom to top). Every bit of two or more
units sits in pairs point-symmetric about the grid centre; the centre four slots hold the single
units CB0, CT, CBR, CB4. Units are centred on their capm (the slot centre).

Channels between rows alternate (c1..c5, bottom to top; rows 0 and 5 are dummies):
  T channels c1, c3, c5: the top plates (nets top, topl). met4 tracks, each with a vssa met4
    shield line on both sides; met4 straps come in from the units' top plates through gaps in
    the shield line next to their row. Each row's straps of one net run (consecutive columns)
    land on one track; a track ends before the next run's straps pass it, so no strap crosses
    another net's track. The shields are tied by via3 to met3 vssa strips under them, at most
    TIE_EVERY apart. In BRIDGE_SHARE_CHANNELS (c1) the shield between the topl and the top track is
    left out: their coupling is a metal share of the bridge (see BRIDGE_SHARE_CHANNELS).
  B channels c2, c4: the bottom plates (b7..b0, bterm). met2 tracks; met3 tabs from the plates
    with via2 onto them. No top-plate shape in a B channel.
Every row has one side on a T channel and one on a B channel. Dummies strap both plates (the
top plate's met4 and the generator's bottom-plate met4 strip) into the nearest vssa shield line.
Left of the array: the top-plate tracks exit left. topl drops by via3/via2 to met2 and runs under
a met3 vssa plane to a met2 bus; top stays on met4 over that plane to a met4 bus; so the two nets
cross only with vssa metal between them. Both buses and the met2 runs have vssa shields of their
own layer on both sides. Right of the array: the bottom-plate tracks exit right to one met3
riser per bit. No bottom-plate shape lies over or under a top-plate track. A p-tap strip under
the plane ties the substrate to vssa, so the extraction puts the plates' parasitics to the
substrate on vssa (not on a floating node). Pins (box on xx/16, label on xx/5) at the top edge,
drawn in port order: top (met4), topl (met2), b7..b0 and bterm (met3), vssa (met3).
The pitch follows the cells (the bridge may be larger than a unit): plates PLATE_GAP apart in a
row, and every channel as high as the fullest one (one pitch in y keeps the grid point-symmetric).
Coordinates are um on the 5 nm grid.
"""
from __future__ import annotations

import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

try:  # the naming and plan helpers are also imported without klayout
    import klayout.db as db
except ImportError:  # pragma: no cover
    db = None

TOP = "cdac"
GRID_UM = 0.005
MET2, VIA2, MET3, VIA3, MET4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
TAP, PSDM, LICON, LI, MCON, MET1, VIA1 = (65, 44), (94, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44)
PIN = {MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
LABEL = {MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# The active grid, rows bottom to top, columns left to right (device names of the topology).
GRID = [
    ["CB7", "CB6", "CB7", "CB5", "CB7", "CB6", "CB7", "CB1"],
    ["CB3", "CB3", "CB2", "CB0", "CT", "CB2", "CB3", "CB3"],
    ["CB3", "CB3", "CB2", "CBR", "CB4", "CB2", "CB3", "CB3"],
    ["CB1", "CB7", "CB6", "CB7", "CB5", "CB7", "CB6", "CB7"],
]
DUMMY = "CD"
SINGLES = ("CB0", "CT", "CBR", "CB4")       # the centre slots
T_CHANNELS, B_CHANNELS = (1, 3, 5), (2, 4)  # channel k lies between rows k-1 and k
SUPPLY = "vssa"
RISER_ORDER = ("b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bterm")

# spacings (um; sky130 rules + margin)
PLATE_GAP = 1.2          # met3 plate to plate of the next column: a plate reaches 0.2 um past its
                         # capm on the left, and Magic keeps other met3 1.34 um from capm (capm.11)
T_EDGE = 1.45            # plate edge to the first T line's centre: the met3 strip under it stays
                         # 1.2 um from the bottom plate (capm + 0.14, KLayout capm.2b_a; Magic 1.34)
B_EDGE = 0.7             # plate edge to the first B track's centre
SHIELD_W, TRACK_W = 0.4, 0.5
TRACK_GAP = 0.35         # a top-plate track to its shields (met4 spacing 0.3; a wider gap costs
                         # height, a narrower one adds to topl's C_P, which the bridge absorbs)
LINE_PITCH = round((SHIELD_W + TRACK_W) / 2 + TRACK_GAP, 3)  # T channel lines, centre to centre
STRAP_W = 0.6            # met4 strap from a top plate to its track
CUT = 0.35               # shield line to a strap of another line's net (met4 spacing 0.3)
B_PITCH, B_W = 0.8, 0.5  # B tracks (met2) and tabs (met3, 0.5 = via2 pad)
TAB_DX = (-1.5, 1.0)     # tab x from the capm centre: unit below a B channel, unit above it
# T channels where the shield between a topl track and a top track is left out: the two tracks
# then run side by side (1.1 um apart over about 57 um in c1: 3.2 fF across the bridge, and 6 fF
# less of C_P and of top's parasitic). That share of the bridge is metal, like C_P: it follows C_P
# where the MIM's capacitance per area moves (hh, ll), which a MIM bridge alone cannot (issue 13:
# the carry re-centred at tt left ll at 0.256 LSB of systematic DNL with the shield, 0.235 without).
BRIDGE_SHARE_CHANNELS = (1,)
TIE_EVERY = 4.0          # via ties along shields at most this far apart
RISER_MARGIN, RISER_PITCH = 1.5, 0.9
DROP_GAP = 2.0           # array's left edge to the topl drops
BUS_GAP = 2.4            # between the vertical buses (and the plane's edges)
PIN_CLEAR = 2.0          # top row's plates to the pin row


def snap(v: float) -> float:
    return round(round(v / GRID_UM) * GRID_UM, 4)


def cell_name(model: str, w: float, l: float) -> str:
    """Generator cell name for one MIM size, e.g. cdac_cap_mim_m3_1_w4_l4 (4.38 um: w4p38)."""
    return f"cdac_{model}_w{w:g}_l{l:g}".replace(".", "p")


def distinct_cells(devices) -> list[tuple[str, str, float, float]]:
    """[(cell name, model, w, l)] once per distinct capacitor size, sorted by name."""
    return sorted({(cell_name(d.model, d.w, d.l), d.model, d.w, d.l) for d in devices})


def full_grid(active: list[list[str]] = GRID) -> list[list[str]]:
    """The 6 x 10 slots (rows bottom to top): the active grid inside a ring of dummies."""
    cols = len(active[0]) + 2
    return [[DUMMY] * cols] + [[DUMMY] + list(r) + [DUMMY] for r in active] + [[DUMMY] * cols]


def check_plan(cell, active: list[list[str]] = GRID) -> None:
    """Raise unless the grid places every unit of the device table once, the singles in the
    centre four slots and every other bit in point-symmetric pairs."""
    rows, cols = len(active), len(active[0])
    m = {d.name: d.m for d in cell.devices}
    count: dict[str, int] = {}
    for name in (n for r in full_grid(active) for n in r):
        count[name] = count.get(name, 0) + 1
    if count != m:
        raise ValueError(f"the grid places {count}, the device table asks for {m}")
    centre = {(r, c) for r in (rows // 2 - 1, rows // 2) for c in (cols // 2 - 1, cols // 2)}
    for r in range(rows):
        for c in range(cols):
            name = active[r][c]
            if ((r, c) in centre) != (name in SINGLES):
                raise ValueError(f"slot ({r}, {c}) holds {name}: the centre holds exactly {SINGLES}")
            if name not in SINGLES and active[rows - 1 - r][cols - 1 - c] != name:
                raise ValueError(f"{name} at ({r}, {c}) has no point-symmetric partner")


# --- drawing ---------------------------------------------------------------------------------------

@dataclass
class UnitGeom:
    """One generator cell, relative to its capm centre (um)."""

    name: str
    plate: tuple[float, float, float, float]   # met3 bottom plate
    capm: tuple[float, float, float, float]
    top_m4: tuple[float, float, float, float]  # met4 over capm (the top plate's contact)
    strip: tuple[float, float, float, float]   # met4 on the bottom plate (via3 strip)
    origin: tuple[float, float]                # where the cell origin sits from the capm centre


def read_unit(ly: "db.Layout", name: str) -> UnitGeom:
    cell = ly.cell(name)

    def boxes(layer):
        return [p.bbox().to_dtype(ly.dbu) for p in db.Region(cell.begin_shapes_rec(ly.layer(*layer))).merged().each()]

    capm, plate = boxes(CAPM), boxes(MET3)
    m4 = boxes(MET4)
    if len(capm) != 1 or len(plate) != 1 or len(m4) != 2:
        raise ValueError(f"{name}: expected one capm, one met3 plate, two met4 shapes")
    c = capm[0]
    cx, cy = c.center().x, c.center().y
    top = next(b for b in m4 if b.overlaps(c))
    strip = next(b for b in m4 if b is not top)
    rel = lambda b: (snap(b.left - cx), snap(b.bottom - cy), snap(b.right - cx), snap(b.top - cy))  # noqa: E731
    return UnitGeom(name, rel(plate[0]), rel(c), rel(top), rel(strip), (snap(-cx), snap(-cy)))


class Pen:
    """Boxes, via stacks and pins on the top cell, snapped to the grid."""

    VIA = {VIA2: (MET2, MET3, 0.2), VIA3: (MET3, MET4, 0.2)}

    def __init__(self, ly: "db.Layout", top: "db.Cell"):
        self.ly, self.top = ly, top

    def rect(self, layer, x1, y1, x2, y2) -> None:
        (x1, x2), (y1, y2) = sorted((snap(x1), snap(x2))), sorted((snap(y1), snap(y2)))
        self.top.shapes(self.ly.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def via(self, cut, x, y, pad: float = 0.5) -> None:
        """A via cut with a square pad on both its metals."""
        lower, upper, size = self.VIA[cut]
        x, y = snap(x), snap(y)
        for layer, s in ((lower, pad), (cut, size), (upper, pad)):
            self.rect(layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)

    def text(self, layer, name: str, x, y) -> None:
        self.top.shapes(self.ly.layer(*LABEL[layer])).insert(db.DText(name, db.DTrans(snap(x), snap(y))))

    def substrate_tie(self, x1, x2, y) -> None:
        """A p-tap strip (psdm) contacted up to met3 at 0.7 um steps: the substrate under the
        array is vssa (its parasitics to the substrate then land on vssa, not a floating node)."""
        for layer, w in ((TAP, 0.45), (PSDM, 0.7), (LI, 0.33), (MET1, 0.4), (MET2, 0.5)):
            self.rect(layer, x1 - w / 2, y - w / 2, x2 + w / 2, y + w / 2)
        n = int((x2 - x1) // 0.7) + 1
        for i in range(n):
            x = x1 + i * 0.7
            for layer, size in ((LICON, 0.17), (MCON, 0.17), (VIA1, 0.15), (VIA2, 0.2)):
                self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, layer, name: str, x, y, w: float) -> None:
        """A port: the pin box (xx/16) over drawn metal, the label (xx/5) at its centre."""
        self.rect(layer, x - w / 2, y - 0.25, x + w / 2, y + 0.25)
        self.rect(PIN[layer], x - w / 2, y - 0.25, x + w / 2, y + 0.25)
        self.text(layer, name, x, y)


@dataclass
class Point:
    """Where a unit's plate meets its channel: a strap (T) or a tab (B) at x."""

    x: float
    net: str
    row: int                 # grid row of the unit
    geom: UnitGeom
    kind: str                # 'cap' (top plate strap), 'strip' (bottom plate's met4 strap), 'tab'
    width: float = STRAP_W


@dataclass
class Line:
    """One line of a T channel: a vssa shield, or a track of `net` from the left exit to x2."""

    net: str                 # SUPPLY for a shield
    y: float = 0.0
    x2: float = 0.0
    cuts: list[tuple[float, float]] = field(default_factory=list)

    @property
    def shield(self) -> bool:
        return self.net == SUPPLY


def runs(points: list[Point]) -> list[list[Point]]:
    """Points sorted by x, split into runs of one net."""
    out: list[list[Point]] = []
    for p in sorted(points, key=lambda p: p.x):
        if out and out[-1][-1].net == p.net:
            out[-1].append(p)
        else:
            out.append([p])
    return out


def t_lines(lower: list[Point], upper: list[Point]) -> tuple[list[Line], dict[int, int]]:
    """The lines of a T channel bottom to top, and which line each point lands on (by id).

    The lower row's runs stack upwards from it (leftmost run nearest), the upper row's
    downwards; the deepest runs share one track when they carry one net."""
    lo, up = runs(lower), runs(upper)
    if lo and up and lo[-1][0].net == up[-1][0].net:
        tracks = lo[:-1] + [lo[-1] + up[-1]] + list(reversed(up[:-1]))
    else:
        tracks = lo + list(reversed(up))
    lines = [Line(SUPPLY)]
    land: dict[int, int] = {}
    for run in tracks:
        lines.append(Line(run[0].net, x2=snap(max(p.x + p.width / 2 for p in run))))
        for p in run:
            land[id(p)] = len(lines) - 1
        lines.append(Line(SUPPLY))
    return lines, land


@dataclass
class ChannelPlan:
    """The pitch and the channel contents of one arrangement of slots (steps 1 and 2 of build)."""

    px: float
    py: float
    xs: list[float]
    half_h: float
    unit_of: dict[str, UnitGeom]
    t_plan: dict[int, tuple[list[Line], dict[int, int], list[Point]]]
    b_plan: dict[int, tuple[list[str], list[Point]]]


def bridge_share(k: int, lines: list[Line]) -> set[int]:
    """The shield lines left out in T channel k: in BRIDGE_SHARE_CHANNELS, each shield between a
    topl track and a top track, so that the two run side by side there."""
    if k not in BRIDGE_SHARE_CHANNELS:
        return set()
    return {i for i in range(1, len(lines) - 1) if lines[i].shield
            and {lines[i - 1].net, lines[i + 1].net} == {"top", "topl"}}


def channel_plan(cell, geo: dict[str, UnitGeom], slots: list[list[str]]) -> ChannelPlan:
    """The pitch for `slots` (full_grid rows) drawn with the unit cells `geo` (by cell name): x
    from the widest plates, y from the fullest channel. The layout check calls it on the plan's
    own GRID to get the pitch the plan draws at, whatever a drawn layout's slots hold."""
    dev = {d.name: d for d in cell.devices}
    n_cols = len(slots[0])
    unit_of = {d: geo[cell_name(dev[d].model, dev[d].w, dev[d].l)] for d in dev}

    # 1. pitch: the widest neighbours' plates PLATE_GAP apart; rows far enough apart for the
    # fullest channel (every channel gets the same height, so the pitch is one number)
    half_h = max(max(-g.plate[1], g.plate[3]) for g in geo.values())
    px = snap(math.ceil((max(g.plate[2] for g in geo.values()) - min(g.plate[0] for g in geo.values())
                         + PLATE_GAP) / 0.05) * 0.05)
    xs = [snap(c * px) for c in range(n_cols)]

    def points(r: int, kind: str, below: bool) -> list[Point]:
        """Row r's connection points into its T or B channel (below: the channel is below r)."""
        pts = []
        for c, name in enumerate(slots[r]):
            d, g = dev[name], unit_of[name]
            top_net, bot_net = d.nets
            strip_x = snap(xs[c] + (g.strip[0] + g.strip[2]) / 2)
            if kind == "T":
                pts.append(Point(xs[c], top_net, r, g, "cap"))
                if bot_net in ("top", "topl", SUPPLY):  # the bridge's and the dummies' bottom plates
                    pts.append(Point(strip_x, bot_net, r, g, "strip", width=snap(g.strip[2] - g.strip[0])))
            elif bot_net not in ("top", "topl", SUPPLY):
                pts.append(Point(snap(xs[c] + TAB_DX[1 if below else 0]), bot_net, r, g, "tab", width=B_W))
        return pts

    # 2. channel contents (channel k between rows k-1 and k)
    t_plan: dict[int, tuple[list[Line], dict[int, int], list[Point]]] = {}
    b_plan: dict[int, tuple[list[str], list[Point]]] = {}
    for k in T_CHANNELS:
        lower, upper = points(k - 1, "T", below=False), points(k, "T", below=True)
        act_lo = [p for p in lower if p.net != SUPPLY]
        act_up = [p for p in upper if p.net != SUPPLY]
        lines, land = t_lines(act_lo, act_up)
        for p in lower:
            land.setdefault(id(p), 0)                # dummies: the shield next to their row
        for p in upper:
            land.setdefault(id(p), len(lines) - 1)
        t_plan[k] = (lines, land, lower + upper)
    for k in B_CHANNELS:
        lower, upper = points(k - 1, "B", below=False), points(k, "B", below=True)
        nets_lo = sorted({p.net for p in lower}, key=RISER_ORDER.index)
        nets_up = sorted({p.net for p in upper} - set(nets_lo), key=RISER_ORDER.index)
        b_plan[k] = (nets_lo + list(reversed(nets_up)), lower + upper)
    t_need = 2 * T_EDGE + LINE_PITCH * (max(len(v[0]) for v in t_plan.values()) - 1)
    b_need = 2 * B_EDGE + B_PITCH * (max(len(v[0]) for v in b_plan.values()) - 1)
    py = snap(math.ceil((2 * half_h + max(t_need, b_need)) / 0.05) * 0.05)
    return ChannelPlan(px, py, xs, half_h, unit_of, t_plan, b_plan)


def build(device_dir: Path, out: Path, params_file: Path | None = None,
          swaps: list[tuple[tuple[int, int], tuple[int, int]]] | None = None) -> dict:
    """Place, wire and write the DAC; returns the metadata also written to OUT.json. `swaps`
    (planted placement faults only) exchange pairs of active-grid slots, in order."""
    from yokeshift import netlist

    cell = netlist.load_cell(TOP, params_file)
    check_plan(cell)
    active = [list(r) for r in GRID]
    for (r1, c1), (r2, c2) in swaps or []:
        active[r1][c1], active[r2][c2] = active[r2][c2], active[r1][c1]
    slots = full_grid(active)
    n_rows = len(slots)

    ly = db.Layout()
    ly.dbu = 0.001
    names = [n for n, *_ in distinct_cells(cell.devices)]
    missing = [n for n in names if not (Path(device_dir) / f"{n}.gds").is_file()]
    if missing:
        raise FileNotFoundError(f"device cells missing in {device_dir}: {missing}")
    for n in names:
        ly.read(str(Path(device_dir) / f"{n}.gds"))  # cells merge by name
    top = ly.create_cell(TOP)
    pen = Pen(ly, top)
    geo = {n: read_unit(ly, n) for n in names}
    plan = channel_plan(cell, geo, slots)
    px, py, xs, half_h, unit_of = plan.px, plan.py, plan.xs, plan.half_h, plan.unit_of
    t_plan, b_plan = plan.t_plan, plan.b_plan
    ys = [snap(r * py) for r in range(n_rows)]

    # 3. the units
    centres: dict[str, list] = {}
    for r, row in enumerate(slots):
        for c, name in enumerate(row):
            g = unit_of[name]
            top.insert(db.DCellInstArray(ly.cell(g.name).cell_index(),
                                         db.DTrans(db.DVector(xs[c] + g.origin[0], ys[r] + g.origin[1]))))
            centres[f"{r},{c}"] = [name, xs[c], ys[r]]

    x_left = snap(xs[0] + min(g.plate[0] for g in geo.values()))
    x_right = snap(xs[-1] + max(g.plate[2] for g in geo.values()))
    x_drop = snap(x_left - DROP_GAP)
    x_plane_r = snap(x_drop - 0.9)
    x_topbus = snap(x_plane_r - BUS_GAP)
    x_toplbus = snap(x_topbus - BUS_GAP)
    x_plane_l = snap(x_toplbus - 1.6)
    y_pin = snap(ys[-1] + half_h + PIN_CLEAR)
    line_end = snap(max(p.x + p.width / 2 for _, _, pts in t_plan.values() for p in pts) + 0.6)

    # 4. T channels: lines, straps through the shields, ties, the left exits
    shields: list[dict] = []
    shield_ys: set[float] = set()   # y of each T-channel shield line drawn (the buses' shields join them)
    top_ends: list[float] = []      # y of each top track (joins the met4 bus)
    topl_runs: list[float] = []     # y of each topl track (drops to met2)
    tracks_meta: list[dict] = []
    for k, (lines, land, pts) in t_plan.items():
        y_lo, y_hi = ys[k - 1] + half_h, ys[k] - half_h
        y0 = snap((y_lo + y_hi) / 2 - LINE_PITCH * (len(lines) - 1) / 2)
        for i, ln in enumerate(lines):
            ln.y = snap(y0 + i * LINE_PITCH)
        for p in pts:
            i = land[id(p)]
            from_below = p.row == k - 1
            crossed = range(0, i) if from_below else range(i + 1, len(lines))
            for j in crossed:
                ln = lines[j]
                if not ln.shield and ln.x2 > p.x - p.width / 2 - CUT:
                    raise RuntimeError(f"c{k}: a strap of {p.net} at x={p.x} crosses the {ln.net} track")
                ln.cuts.append((snap(p.x - p.width / 2 - CUT), snap(p.x + p.width / 2 + CUT)))
            # the strap: from the plate's met4 (top plate or strip) into its line
            m4 = p.geom.top_m4 if p.kind == "cap" else p.geom.strip
            y_plate = ys[p.row] + (m4[3] - 0.3 if from_below else m4[1] + 0.3)
            half = (SHIELD_W if lines[i].shield else TRACK_W) / 2
            y_line = lines[i].y + (half if from_below else -half)
            pen.rect(MET4, p.x - p.width / 2, y_plate, p.x + p.width / 2, y_line)
        shared = bridge_share(k, lines)
        for i, ln in enumerate(lines):
            if i in shared:
                continue
            if ln.shield:
                shield_ys.add(ln.y)
                x1 = snap(x_topbus + LINE_PITCH - SHIELD_W / 2)   # merges into the top bus's right shield
                # the met3 strip under the line (ties its segments) merges into the left plane
                pen.rect(MET3, x_plane_r - 0.1, ln.y - SHIELD_W / 2, line_end, ln.y + SHIELD_W / 2)
                edges = [x1] + [v for cut in sorted(ln.cuts) for v in cut] + [line_end]
                for a, b in zip(edges[::2], edges[1::2]):
                    if b - a < 0.8:
                        raise RuntimeError(f"c{k}: shield segment {a}..{b} too short to tie")
                    pen.rect(MET4, a, ln.y - SHIELD_W / 2, b, ln.y + SHIELD_W / 2)
                    n = max(1, math.ceil((b - a) / TIE_EVERY))
                    for t in range(n):
                        pen.via(VIA3, a + (b - a) * (t + 0.5) / n, ln.y, pad=SHIELD_W)
            else:
                x1 = x_topbus if ln.net == "top" else x_drop - 0.25
                pen.rect(MET4, x1, ln.y - TRACK_W / 2, ln.x2, ln.y + TRACK_W / 2)
                pen.text(MET4, ln.net, (x_left + ln.x2) / 2, ln.y)
                run_x1 = snap(x_topbus + LINE_PITCH + SHIELD_W / 2) if ln.net == "top" else x_drop
                run = [run_x1, snap(ln.y - TRACK_W / 2), ln.x2, snap(ln.y + TRACK_W / 2)]
                tracks_meta.append({"channel": k, "net": ln.net, "line": i, "run": run})
                for side in ("below", "above"):
                    if (i - 1 if side == "below" else i + 1) in shared:
                        continue        # the bridge's metal share: the other top-plate net beside it
                    shields.append({"name": f"c{k} {ln.net} line {i} {side}", "net": ln.net, "side": side,
                                    "run": run, "supply": SUPPLY, "layer": "met4", "via": "via3", "tie": "met3"})
                if ln.net == "top":
                    top_ends.append(ln.y)
                else:
                    pen.via(VIA3, x_drop, ln.y)
                    pen.via(VIA2, x_drop, ln.y)
                    topl_runs.append(ln.y)

    # 5. left: the vssa plane, the top bus (met4) over it, the topl runs and bus (met2) under it
    y_plane_lo = snap(min(ln.y for lines, _, _ in t_plan.values() for ln in lines) - 3.0)
    pen.rect(MET3, x_plane_l, y_plane_lo, x_plane_r, y_pin + 0.25)
    pen.substrate_tie(x_plane_l + 0.8, x_plane_r - 0.8, y_plane_lo + 1.0)
    pins = {SUPPLY: (MET3, x_plane_l + 1.0, 1.2)}   # net -> (layer, x, width); drawn in port order

    def bus(layer, via, x, net: str, joins: list[float]) -> None:
        """A vertical bus of a top-plate net from its lowest join to the pin, shielded both sides
        (the right shield opens where a run joins); each join's run shielded above and below."""
        y1 = snap(min(joins) - TRACK_W / 2)
        pen.rect(layer, x - TRACK_W / 2, y1, x + TRACK_W / 2, y_pin + 0.25)
        pins[net] = (layer, x, TRACK_W)
        run = [snap(x - TRACK_W / 2), y1, snap(x + TRACK_W / 2), snap(y_pin + 0.25)]
        for side, dx in (("left", -LINE_PITCH), ("right", LINE_PITCH)):
            sx = snap(x + dx)
            opens = sorted((j - TRACK_W / 2 - CUT, j + TRACK_W / 2 + CUT) for j in joins) if side == "right" else []
            # from the shield line below the lowest join (they merge) to the pin row
            edges = [min(joins) - LINE_PITCH - SHIELD_W / 2] + [v for o in opens for v in o] + [y_pin + 0.25]
            for a, b in zip(edges[::2], edges[1::2]):
                if b - a < 0.8 and a == edges[0] and snap(min(joins) - LINE_PITCH) not in shield_ys:
                    continue  # no shield line below the lowest join to merge with (the bridge share)
                pen.rect(layer, sx - SHIELD_W / 2, a, sx + SHIELD_W / 2, b)
                if b - a < 0.8:
                    continue  # a stub between a join and the line below: tied through that line
                n = max(1, math.ceil((b - a) / TIE_EVERY))
                for t in range(n):
                    pen.via(via, sx, a + (b - a) * (t + 0.5) / n, pad=SHIELD_W)
            shields.append({"name": f"{net} bus {side}", "net": net, "side": side, "run": run,
                            "supply": SUPPLY, "layer": "met4" if layer == MET4 else "met2",
                            "via": "via3" if via == VIA3 else "via2", "tie": "met3"})
        tracks_meta.append({"channel": "bus", "net": net, "run": run})

    bus(MET4, VIA3, x_topbus, "top", top_ends)
    bus(MET2, VIA2, x_toplbus, "topl", topl_runs)
    for y in topl_runs:  # met2 runs from the drops to the topl bus, met2 shields above and below
        x1 = snap(x_toplbus)
        pen.rect(MET2, x1, y - TRACK_W / 2, x_drop, y + TRACK_W / 2)
        pen.text(MET2, "topl", (x_topbus + x_drop) / 2, y)
        run = [snap(x_toplbus + LINE_PITCH + SHIELD_W / 2), snap(y - TRACK_W / 2), x_drop, snap(y + TRACK_W / 2)]
        for side, dy in (("below", -LINE_PITCH), ("above", LINE_PITCH)):
            a, b = snap(x_toplbus + LINE_PITCH - SHIELD_W / 2), snap(x_drop + 0.5)
            pen.rect(MET2, a, y + dy - SHIELD_W / 2, b, y + dy + SHIELD_W / 2)
            n = max(1, math.ceil((b - a) / TIE_EVERY))
            for t in range(n):
                pen.via(VIA2, a + (b - a) * (t + 0.5) / n, y + dy, pad=SHIELD_W)
            shields.append({"name": f"topl met2 run y={y} {side}", "net": "topl", "side": side, "run": run,
                            "supply": SUPPLY, "layer": "met2", "via": "via2", "tie": "met3"})
        tracks_meta.append({"channel": "left", "net": "topl", "run": run})

    # 6. B channels: met2 tracks, met3 tabs with via2, tracks out to the risers on the right
    riser_x = {n: snap(x_right + RISER_MARGIN + i * RISER_PITCH) for i, n in enumerate(RISER_ORDER)}
    riser_ys: dict[str, list[float]] = {}
    for k, (order, pts) in b_plan.items():
        y_lo = ys[k - 1] + half_h
        y_hi = ys[k] - half_h
        y0 = snap((y_lo + y_hi) / 2 - B_PITCH * (len(order) - 1) / 2)
        track_y = {net: snap(y0 + i * B_PITCH) for i, net in enumerate(order)}
        for net, y in track_y.items():
            x1 = min(p.x for p in pts if p.net == net) - B_W / 2
            pen.rect(MET2, x1, y - B_W / 2, riser_x[net] + B_W / 2, y + B_W / 2)
            pen.via(VIA2, riser_x[net], y)
            riser_ys.setdefault(net, []).append(y)
        for p in pts:
            from_below = p.row == k - 1
            y_plate = ys[p.row] + (p.geom.plate[3] - 0.3 if from_below else p.geom.plate[1] + 0.3)
            y = track_y[p.net]
            pen.rect(MET3, p.x - B_W / 2, y_plate, p.x + B_W / 2, y + (B_W / 2 if from_below else -B_W / 2))
            pen.via(VIA2, p.x, y)
    for net in RISER_ORDER:
        if net not in riser_ys:
            raise RuntimeError(f"no bottom plate of {net} in the grid")
        x = riser_x[net]
        pen.rect(MET3, x - B_W / 2, min(riser_ys[net]) - B_W / 2, x + B_W / 2, y_pin + 0.25)
        pins[net] = (MET3, x, B_W)

    ports = list(cell.ports)
    if set(pins) != set(ports):
        raise RuntimeError(f"pins {sorted(pins)} are not the ports {ports}")
    for net in ports:
        layer, x, w = pins[net]
        pen.pin(layer, net, x, y_pin, w)
    ly.write(str(out))
    bb = top.dbbox()
    meta = {
        "top": TOP, "gds": str(out), "ports": ports,
        "size_um": [round(bb.width(), 3), round(bb.height(), 3)],
        "bbox_um": [round(v, 3) for v in (bb.left, bb.bottom, bb.right, bb.top)],
        "pitch_um": [px, py],
        "centre_um": [snap((xs[0] + xs[-1]) / 2), snap((ys[0] + ys[-1]) / 2)],
        # slot "row,col" (rows bottom to top, the dummy ring included) -> [device, x, y] of its capm centre
        "grid": centres,
        "swap": [[list(a), list(b)] for a, b in swaps] if swaps else None,
        "shields": shields,
        "tracks": tracks_meta,
        "risers": {n: [riser_x[n], min(riser_ys[n]), y_pin] for n in RISER_ORDER},
        "pin_y": y_pin,
        "buses": {"top": x_topbus, "topl": x_toplbus, "drop": x_drop, "plane": [x_plane_l, x_plane_r]},
    }
    Path(str(out)).with_suffix(".json").write_text(json.dumps(meta, indent=1))
    return meta


# --- reading the units back from a GDS (the layout check's geometry) --------------------------------

# every metal the plates' routing may use, with the via above it; the label layer of each metal
METALS = {"li": ((67, 20), (67, 5)), "met1": ((68, 20), (68, 5)), "met2": (MET2, LABEL[MET2]),
          "met3": (MET3, LABEL[MET3]), "met4": (MET4, LABEL[MET4]), "met5": ((72, 20), (72, 5))}
VIA4, CAPM2 = (71, 44), (97, 44)


def plan_pitch(ly: "db.Layout", cell) -> list[float]:
    """[px, py]: the pitch the plan's own GRID is drawn at with the unit cells held in `ly` (the
    generator cells, by cell_name, as build reads them). A drawn layout's slots (a swap may
    stretch its rows) do not enter it. ValueError if a unit cell is missing or garbled."""
    geo = {}
    for name, *_ in distinct_cells(cell.devices):
        if not ly.has_cell(name):
            raise ValueError(f"unit cell {name} is not in the layout: the plan's pitch cannot be read")
        geo[name] = read_unit(ly, name)
    plan = channel_plan(cell, geo, full_grid(GRID))
    return [plan.px, plan.py]


def read_units(gds: Path, top: str = TOP, params_file: Path | None = None) -> dict:
    """The MIM units of `top` in `gds` and how the plates' routing lies, from the geometry alone.

    Returns {"units": [{"x", "y": capm centre, "w", "h": capm size (um), "rect": capm is one
    rectangle, "top", "bottom": the nets of its plates}], "crossings": [...], "unnamed": [...],
    "plan_pitch_um": plan_pitch, "layers": the metals read}. Connectivity: li-mcon-met1-via1-
    met2-via2-met3, met3-via3-met4 where the via3 is off capm, met4-via3-capm where it is on capm
    (a MIM's top-plate contact; it does not touch the met3 under it), met4-via4-met5 off capm2
    and met5-via4-capm2 on it. A net is named by its labels (xx/5 on li, met1..met5); an
    unlabelled net is None, two names join with '+'. A crossing is a shape of a bottom-plate net
    (b*, bterm) on any of li, met1..met5 over or under a top-plate net's shape (top, topl) on any
    of them outside the units, or inside another unit's footprint (its generator cell's box), or
    a top-plate net's shape inside the footprint of a unit neither of whose plates is that net.
    `unnamed` lists the units whose plates carry no net name (their routing cannot be judged).
    Raises ValueError for a missing top cell or unit cell."""
    from yokeshift import netlist

    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise ValueError(f"no cell {top} in {gds}")
    pitch = plan_pitch(ly, netlist.load_cell(TOP, params_file))
    cell = ly.cell(top)
    li_capm = ly.find_layer(*CAPM)
    footprints = []  # (footprint box, capm centre) of every instance that holds a MIM
    for inst in cell.each_inst():
        sub = ly.cell(inst.cell_index)
        if li_capm is not None and not db.Region(sub.begin_shapes_rec(li_capm)).is_empty():
            cap = db.Region(sub.begin_shapes_rec(li_capm)).transformed(inst.cplx_trans).bbox()
            footprints.append((sub.bbox().transformed(inst.cplx_trans), cap.center()))
    cell.flatten(True)  # nets and labels in one cell: a probe then names the whole net
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))

    def layer(spec, name):
        li = ly.find_layer(*spec)
        return l2n.make_layer(li, name) if li is not None else l2n.make_layer(name)

    metal = {m: layer(spec, m) for m, (spec, _) in METALS.items()}
    mcon, v1, v2, v3, v4 = (layer(MCON, "mcon"), layer(VIA1, "v1"), layer(VIA2, "v2"), layer(VIA3, "v3"),
                            layer(VIA4, "v4"))
    capm, capm2 = layer(CAPM, "capm"), layer(CAPM2, "capm2")
    v3_plate, v3_free, v4_plate, v4_free = v3 & capm, v3 - capm, v4 & capm2, v4 - capm2
    for r, n in ((v3_plate, "v3_plate"), (v3_free, "v3_free"), (v4_plate, "v4_plate"), (v4_free, "v4_free")):
        l2n.register(r, n)
    li_, m1, m2, m3, m4, m5 = (metal[m] for m in METALS)
    for conductor in (li_, mcon, m1, v1, m2, v2, m3, v3_free, m4, v3_plate, capm, v4_free, m5, v4_plate, capm2):
        l2n.connect(conductor)
    for a, b in ((li_, mcon), (mcon, m1), (m1, v1), (v1, m2), (m2, v2), (v2, m3), (m3, v3_free), (v3_free, m4),
                 (m4, v3_plate), (v3_plate, capm), (m4, v4_free), (v4_free, m5), (m5, v4_plate),
                 (v4_plate, capm2)):
        l2n.connect(a, b)
    for m, (_, label) in METALS.items():
        li = ly.find_layer(*label)
        if li is not None:
            l2n.connect(metal[m], l2n.make_text_layer(li, f"t_{m}"))
    l2n.extract_netlist()

    def name(net) -> str | None:
        return None if net is None or not net.name else net.name.replace(",", "+")

    def um(b: "db.Box") -> list[float]:
        return [round(v * ly.dbu, 3) for v in (b.left, b.bottom, b.right, b.top)]

    units, owner = [], []
    for box, c in footprints:
        p = db.DPoint(c.x * ly.dbu, c.y * ly.dbu)
        u = {"x": round(p.x, 4), "y": round(p.y, 4), "top": name(l2n.probe_net(capm, p)),
             "bottom": name(l2n.probe_net(m3, p))}
        poly = capm.interacting(db.Region(db.Box(c, c).enlarged(1, 1))).merged()
        cap = poly.bbox()
        u.update(w=round(cap.width() * ly.dbu, 4), h=round(cap.height() * ly.dbu, 4),
                 rect=poly.count() == 1 and poly.area() == cap.area())
        units.append(u)
        owner.append((box, u))
    if len(units) != capm.merged().count():
        raise ValueError(f"{gds}: capm outside the MIM cells (found {capm.merged().count()}, {len(units)} in cells)")

    # every net's metal (li, met1..met5), by name
    shapes: dict[str, "db.Region"] = {}
    circuit = l2n.netlist().circuit_by_name(top)
    for net in circuit.each_net():
        n = name(net)
        if n is None:
            continue
        r = shapes.setdefault(n, db.Region())
        for m in metal.values():
            r += l2n.shapes_of_net(net, m, True)
    inside = db.Region()
    for box, _ in owner:
        inside.insert(box)
    top_nets = ("top", "topl")
    routing = db.Region()
    for n in top_nets:
        routing += shapes.get(n, db.Region()) - inside
    crossings = []
    for n, r in sorted(shapes.items()):
        if n in top_nets or not n.startswith("b"):
            continue
        hit = (r - inside) & routing
        if not hit.is_empty():
            crossings.append({"net": n, "with": "top-plate routing", "box": um(hit.bbox())})
        for box, u in owner:
            if u["bottom"] != n and not (r & db.Region(box)).is_empty():
                crossings.append({"net": n, "with": f"the unit at ({u['x']}, {u['y']})", "box": um(box)})
    for n in top_nets:
        for box, u in owner:
            if n not in (u["top"], u["bottom"]) and not (shapes.get(n, db.Region()) & db.Region(box)).is_empty():
                crossings.append({"net": n, "with": f"the unit at ({u['x']}, {u['y']})", "box": um(box)})
    unnamed = [f"({u['x']}, {u['y']})" for u in units if u["top"] is None or u["bottom"] is None]
    return {"units": units, "crossings": crossings, "unnamed": unnamed, "plan_pitch_um": pitch,
            "layers": list(METALS)}


def _parse_swaps(text: str) -> list[tuple[tuple[int, int], tuple[int, int]]]:
    """"R1,C1:R2,C2[;R3,C3:R4,C4...]" as a list of slot pairs."""
    out = []
    for pair in text.split(";"):
        a, b = (tuple(int(v) for v in part.split(",")) for part in pair.split(":"))
        if len(a) != 2 or len(b) != 2:
            raise ValueError(f"garbled swap {pair!r}")
        out.append((a, b))
    return out


if __name__ == "__main__":
    args = sys.argv[1:]
    if args[:1] == ["--units"] and len(args) in (2, 3):
        print(json.dumps(read_units(Path(args[1]), params_file=Path(args[2]) if len(args) == 3 else None)))
        sys.exit(0)
    swaps = None
    if "--swap" in args:
        i = args.index("--swap")
        swaps = _parse_swaps(args[i + 1])
        del args[i:i + 2]
    if len(args) not in (2, 3):
        sys.exit(__doc__)
    print(json.dumps(build(Path(args[0]), Path(args[1]), Path(args[2]) if len(args) == 3 else None, swaps)))
