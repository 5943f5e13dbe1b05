"""Write comparator.sch and comparator.sym (xschem 3.4) from the comparator's device table.

    python comparator/comparator_schematic.py      # re-writes both views next to this file

One instance per device of comparator_topology.yaml, sized from comparator_params.yaml, with
the kit's symbols (sky130_fd_pr/<model>.sym), drawn as a designer would: signal flow left to
right (bias and stage 1, offset storage, stage 2, stage 3, stage 4, output stage), vdda a
wire along the top, vssa one along the bottom, each differential pair mirrored about a vertical
axis of its stage and a stage's single tail (MCM, MT3) on that axis. PLACE puts each device
(x, y, rotation, mirror); ROUTES draws each net's wires between pins; labels name a net only
where it travels between stages (ports, ibias, pbias, the clocks, store_a/b, out2a/b) or where
a local net needs its name (a lab_wire on the wire).
The sizes come from the params file, so a size change re-draws the same picture.

Before writing, connected() recomputes every terminal's net from the drawing with xschem's
rules (a pin or a wire end touching a wire joins it, crossings do not) and the drawing is
refused unless it gives the device table's nets exactly: a misplaced wire that shorts two
nets or leaves a pin open stops the script. The test netlists the .sch with xschem and
compares again.

The .subckt port order that xschem writes is fixed by comparator.sym, whose pins are written
in the topology's port order (xschem takes the pin order of a symbol found next to the
schematic); the port pins of the .sch also carry sim_pinnumber in that order, which xschem
uses when the symbol is absent. The views are committed; a test checks they are up to date
with the two YAML files.
"""
from __future__ import annotations

import functools
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))  # run as a script from anywhere

from yokeshift.netlist import Cell, Device, load_cell  # noqa: E402
from yokeshift.paths import pdk_path  # noqa: E402

CELL = "comparator"
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
SUPPLIES = ("vdda", "vssa")
OUTPUTS = ("out",)
CLOCKS = ("rst", "rst_b", "eq", "eq_b")
TOP, BOTTOM = 0, 680  # y of the vdda and vssa rails
RAIL_X = (-40, 3940)  # their extent

# device -> (x, y, rotation, mirror). Transistor pins of the kit's symbols at rotation 0, no
# mirror: gate (-20, 0), bulk (20, 0), top (20, -30) = nfet drain / pfet source, bottom
# (20, 30); mirror puts the gate on the right. A PMOS of a transmission gate is turned by 180
# degrees so its drain sits on top, beside its NMOS. Capacitor: c0 (0, -30), c1 (0, 30),
# turned by 180 degrees here (top plate c0 down to the stored node). Rows: PMOS at y = 100
# under vdda, NMOS at y = 580 over vssa, what sits between them in between.
PLACE = {
    # bias (MB1 the reference diode, MBN into the PMOS diode MBP) and stage 1 (axis x = 760)
    "MB1": (100, 580, 0, 1), "MBN": (260, 580, 0, 0), "MBP": (260, 100, 0, 0),
    "MFB": (450, 580, 0, 0), "MF1": (490, 180, 0, 1),
    "M3": (660, 100, 0, 1), "M4": (860, 100, 0, 0),
    "M1": (620, 380, 0, 0), "M2": (900, 380, 0, 1),
    "MT1": (740, 580, 0, 0), "MD1": (920, 580, 0, 0),
    # offset storage (axis x = 1380): C1 and its switch, mirrored by C2 and its switch
    "C1": (1190, 240, 2, 0), "MS1N": (1120, 380, 0, 0), "MS1P": (1260, 380, 2, 0),
    "C2": (1570, 240, 2, 0), "MS2P": (1500, 380, 2, 1), "MS2N": (1640, 380, 0, 1),
    # stage 2 (axis x = 2370): M5 on M7, the diode M9, M11 of the cross pair; mirrored; the
    # equalizer on the axis above the cross pair, MCM (their common source) on it below
    "M5": (1820, 100, 0, 0), "M6": (2920, 100, 0, 1),
    "MEN": (2300, 280, 0, 0), "MEP": (2440, 280, 2, 0),
    "M9": (2000, 460, 0, 0), "M11": (2290, 460, 0, 1),
    "M12": (2450, 460, 0, 0), "M10": (2740, 460, 0, 1),
    "M7": (1820, 580, 0, 0), "MCM": (2370, 580, 0, 0), "M8": (2920, 580, 0, 1),
    # stage 3 (axis x = 3260): the tail MT3 on the axis above the pair
    "MT3": (3260, 100, 0, 0),
    "M13": (3120, 240, 0, 0), "M14": (3400, 240, 0, 1),
    "M15": (3160, 580, 0, 1), "M16": (3360, 580, 0, 0),
    # stage 4 and the output stage: each an NMOS against a PMOS current source
    "M18": (3600, 100, 0, 0), "M17": (3600, 580, 0, 0),
    "M20": (3840, 100, 0, 0), "M19": (3840, 580, 0, 0),
}

# a transmission gate's two devices face each other's bulk: their texts go to the gate side
TEXT_ON_GATE_SIDE = {"MS1N", "MS1P", "MS2N", "MS2P", "MEN", "MEP"}

# port -> (symbol, x, y, mirror): the port pins, at the end of a wire or alone (clocks, in a
# column under the drawing)
PORTS = {
    "vdda": ("iopin", RAIL_X[0], TOP, 1), "vssa": ("iopin", RAIL_X[0], BOTTOM, 1),
    "inp": ("ipin", 560, 380, 0), "inn": ("ipin", 960, 380, 1),
    "ibias": ("ipin", 40, 500, 0),
    "rst": ("ipin", 60, BOTTOM + 100, 0), "rst_b": ("ipin", 60, BOTTOM + 140, 0),
    "eq": ("ipin", 60, BOTTOM + 180, 0), "eq_b": ("ipin", 60, BOTTOM + 220, 0),
    "out": ("opin", RAIL_X[1], 290, 0),
}

# net -> polylines. A point is "DEV.PIN" (a device pin, or "<port>.p"), or (x, y) where
# either coordinate may be "DEV.PIN" to take that coordinate of the pin.
ROUTES = {
    # bias: the gate line of MB1 on to MBN, under it the line to MFB and MT1
    "ibias": [["ibias.p", (80, 500), "MB1.D"], [(80, 500), (140, 500), (140, 580)],
              ["MB1.G", (140, 580), (160, 580), "MBN.G"],
              [(160, 580), (160, 640), (410, 640), (700, 640), (700, 580), "MT1.G"],
              ["MFB.G", (410, 580), (410, 640)]],
    # MBP a diode: its gate down to its drain, the drain down to MBN's
    "pbias": [["MBP.D", ("MBP.D", 200), "MBN.D"],
              ["MBP.G", (220, 100), (220, 200), ("MBP.D", 200)]],
    "vload": [["MF1.S", (470, 250), "MFB.D"], [(470, 250), (760, 250), (760, 100)],
              ["M3.G", (760, 100), "M4.G"]],
    "vmir": [["M3.D", ("M3.D", 180), "M1.D"], ["MF1.G", ("M3.D", 180)]],
    "out1": [["M4.D", ("M4.D", 210), "M2.D"], [("M4.D", 210), "C1.c1"]],
    "inp": [["inp.p", "M1.G"]],
    "inn": [["M2.G", "inn.p"]],
    "tail1": [["M1.S", ("M1.S", 470), ("MT1.D", 470), ("M2.S", 470), "M2.S"],
              [("MT1.D", 470), "MT1.D"]],
    "vssa": [[(RAIL_X[0], BOTTOM), (RAIL_X[1], BOTTOM)],
             ["MD1.G", ("MD1.G", 640), ("MD1.S", 640)],
             ["MD1.D", ("MD1.D", 520), (1080, 520), (1080, BOTTOM)]],
    "vdda": [[(RAIL_X[0], TOP), (RAIL_X[1], TOP)]],
    # offset storage: each switch's two devices side by side, drains joined on top
    "store_a": [["MS1N.D", ("MS1N.D", 320), ("C1.c0", 320), ("MS1P.D", 320), "MS1P.D"],
                ["C1.c0", ("C1.c0", 320)]],
    "out2a": [["MS1N.S", ("MS1N.S", 440), ("MS1P.S", 440), "MS1P.S"],
              # stage 2, left half: M5 on M7, the diode M9 and M11 of the cross pair
              ["M5.D", ("M5.D", 220), ("M5.D", 400), "M7.D"],
              [("M5.D", 400), (1960, 400), ("M9.D", 400), ("M11.D", 400), "M11.D"],
              ["M9.D", ("M9.D", 400)], ["M9.G", (1960, 460), (1960, 400)],
              [("M5.D", 220), ("MEN.D", 220), ("MEP.D", 220), "MEP.D"], ["MEN.D", ("MEN.D", 220)],
              ["M12.G", ("M11.D", 400)]],
    "store_b": [["MS2N.D", ("MS2N.D", 320), ("C2.c0", 320), ("MS2P.D", 320), "MS2P.D"],
                ["C2.c0", ("C2.c0", 320)]],
    "out2b": [["MS2N.S", ("MS2N.S", 440), ("MS2P.S", 440), "MS2P.S"],
              ["M6.D", ("M6.D", 340), ("M6.D", 400), "M8.D"],
              [("M6.D", 400), (2780, 400), ("M10.D", 400), ("M12.D", 400), "M12.D"],
              ["M10.D", ("M10.D", 400)], ["M10.G", (2780, 460), (2780, 400)],
              ["MEN.S", ("MEN.S", 340), ("MEP.S", 340), ("M6.D", 340)], ["MEP.S", ("MEP.S", 340)],
              ["M11.G", ("M12.D", 400)]],
    # the diodes' and the cross pair's sources on one line, MCM's drain up to it
    "cm2": [["M9.S", ("M9.S", 520), ("M11.S", 520), ("MCM.D", 520), ("M12.S", 520),
             ("M10.S", 520), "M10.S"],
            ["M11.S", ("M11.S", 520)], ["M12.S", ("M12.S", 520)], ["MCM.D", ("MCM.D", 520)]],
    # stage 3: the pair's sources joined under MT3; M15 a diode, its gate line shared with M16
    "tail3": [["M13.S", ("M13.S", 170), ("MT3.D", 170), ("M14.S", 170), "M14.S"],
              ["MT3.D", ("MT3.D", 170)]],
    "n3": [["M13.D", ("M13.D", 510), "M15.D"], [("M13.D", 510), (3260, 510), (3260, 580)],
           ["M15.G", (3260, 580), "M16.G"]],
    "out3": [["M14.D", ("M14.D", 340), "M16.D"], [("M14.D", 340), (3540, 340), (3540, 580), "M17.G"]],
    "out4": [["M18.D", ("M18.D", 290), "M17.D"],
             [("M18.D", 290), (3780, 290), (3780, 580), "M19.G"]],
    "out": [["M20.D", ("M20.D", 290), "M19.D"], [("M20.D", 290), "out.p"]],
}

# labels: (point, net, kind) with kind "l"/"r" (lab_pin, text left/right of the point) or
# "w" (lab_wire, on a wire: the name of a local net). Bulks get theirs from bulk_labels().
LABELS = [
    ("M7.G", "ibias", "l"), ("M8.G", "ibias", "r"), ("MCM.G", "ibias", "l"),
    ("MS1N.G", "rst", "l"), ("MS1P.G", "rst_b", "r"), ("MS2P.G", "rst_b", "l"), ("MS2N.G", "rst", "r"),
    ("MEN.G", "eq", "l"), ("MEP.G", "eq_b", "r"),
    ("C2.c1", "vssa", "r"),
    ((1235, 320), "store_a", "w"), ((1235, 440), "out2a", "w"),
    ((1605, 320), "store_b", "w"), ((1605, 440), "out2b", "w"),
    ("M5.G", "store_a", "l"), ("M6.G", "store_b", "r"),
    ((2020, 220), "out2a", "w"), ((2860, 340), "out2b", "w"), ((2620, 520), "cm2", "w"),
    ("M13.G", "out2b", "l"), ("M14.G", "out2a", "r"),
    ("MT3.G", "pbias", "l"), ("M18.G", "pbias", "l"), ("M20.G", "pbias", "l"),
    ((275, 200), "pbias", "w"),
    ((610, 180), "vmir", "w"), ((600, 250), "vload", "w"), ((840, 470), "tail1", "w"),
    ((1060, 210), "out1", "w"), ((3340, 170), "tail3", "w"), ((3250, 510), "n3", "w"),
    ((3520, 340), "out3", "w"), ((3760, 290), "out4", "w"),
]

# the stages left to right (a title over each); the test checks their order, that each pair
# named in PAIRS is mirrored about one vertical axis of its stage and that each device of
# ON_AXIS is centred on that axis
STAGES = {
    "bias and stage 1": ("MB1", "MBN", "MBP", "MFB", "MF1", "M3", "M4", "M1", "M2", "MT1", "MD1"),
    "offset storage": ("C1", "MS1N", "MS1P", "C2", "MS2P", "MS2N"),
    "stage 2": ("M5", "M6", "MEN", "MEP", "M9", "M11", "M12", "M10", "M7", "MCM", "M8"),
    "stage 3": ("MT3", "M13", "M14", "M15", "M16"),
    "stage 4": ("M18", "M17"),
    "output": ("M20", "M19"),
}
PAIRS = {
    "bias and stage 1": (("M1", "M2"), ("M3", "M4")),
    "offset storage": (("C1", "C2"), ("MS1N", "MS2N"), ("MS1P", "MS2P")),
    "stage 2": (("M5", "M6"), ("M7", "M8"), ("M9", "M10"), ("M11", "M12")),
    "stage 3": (("M13", "M14"), ("M15", "M16")),
}
ON_AXIS = {"stage 2": ("MCM",), "stage 3": ("MT3",)}
NOTE = """Phases of one conversion (comparator_bench.j2 plays the clocks; T = one clock):
reset (rst=1, rst_b=0 over clocks 0 and 1, both inputs at the common mode): MS1N/MS1P tie M5's
  gate to its drain and MS2N/MS2P tie M6's, each PMOS a diode on its own load. C1 stores out1's
  level (stage 1's output offset included) against store_a; store_a - store_b cancels stage 2's.
equalize (eq=1, eq_b=0 over the second half of every clock from the hold clock on): MEN/MEP
  short out2a to out2b while the DAC switches and settles.
compare (the first half of the next clock): a change of out1 moves store_a through C1 against
  store_b; stage 2 amplifies it (the diodes M9/M10 hold its common mode, the cross pair
  M11/M12 cancels their differential conductance, both return through MCM); stage 3 (M13/M14
  on the tail MT3), stage 4 (M17 against M18) and the output stage (M19 against M20) drive out.
bias: ibias is a reference-current input: the bench drives {ibias} into the diode MB1, which
  MT1, MFB, M7/M8 and MCM copy; MBN copies it into the PMOS diode MBP, whose gate pbias sets
  the current sources MT3, M18 and M20. MF1 (an nvt follower biased by MFB) shifts vmir down
  to vload, the gate of the mirror M3/M4.
Generated by comparator/comparator_schematic.py from comparator_topology.yaml and
comparator_params.yaml: do not edit, re-run the script."""

Point = tuple[float, float]


class DrawingError(ValueError):
    """The drawing does not give the device table's circuit."""


def fmt(x: float) -> str:
    return f"{x:g}"


@functools.lru_cache(maxsize=None)
def kit_pins(model: str) -> dict[str, Point]:
    """Pin name -> centre of the pin box in the kit's symbol sky130_fd_pr/<model>.sym."""
    text = pdk_path("libs.tech", "xschem", "sky130_fd_pr", f"{model}.sym").read_text()
    pins = {}
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text, flags=re.M):
        x1, y1, x2, y2 = map(float, m.groups()[:4])
        pins[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def turn(px: float, py: float, rot: int, flip: int) -> Point:
    """xschem's transform of a symbol point: mirror x first, then rotate by rot * 90 degrees."""
    x = -px if flip else px
    return [(x, py), (-py, x), (-x, -py), (py, -x)][rot]


def port_kind(port: str) -> str:
    if port in SUPPLIES:
        return "iopin"
    return "opin" if port in OUTPUTS else "ipin"


def pin_names(d: Device) -> tuple[str, ...]:
    return ("c0", "c1") if d.is_cap else ("D", "G", "S", "B")


def pin_points_of(d: Device) -> dict[str, Point]:
    """Pin -> absolute position of one placed device."""
    x, y, rot, flip = PLACE[d.name]
    kp = kit_pins(d.model)
    return {pin: (x + turn(*kp[pin], rot, flip)[0], y + turn(*kp[pin], rot, flip)[1])
            for pin in pin_names(d)}


def pin_points(c: Cell) -> dict[str, Point]:
    """'DEV.PIN' -> absolute position, for every device pin and every port pin ('<port>.p')."""
    missing = sorted({d.name for d in c.devices} - set(PLACE))
    if missing:
        raise DrawingError(f"no place in PLACE for {missing}")
    pts = {}
    for d in c.devices:
        pts.update({f"{d.name}.{pin}": p for pin, p in pin_points_of(d).items()})
    missing = sorted(set(c.ports) - set(PORTS))
    if missing:
        raise DrawingError(f"no place in PORTS for ports {missing}")
    for port in c.ports:
        _, x, y, _ = PORTS[port]
        pts[f"{port}.p"] = (x, y)
    return pts


def resolve(p, pts: dict[str, Point]) -> Point:
    def coord(v, i):
        return pts[v][i] if isinstance(v, str) else float(v)
    if isinstance(p, str):
        return pts[p]
    return coord(p[0], 0), coord(p[1], 1)


def wires(c: Cell) -> list[tuple[Point, Point, str]]:
    """Every drawn wire segment (start, end, net), rail drops included."""
    pts = pin_points(c)
    out = []
    for net, lines in ROUTES.items():
        for line in lines:
            ps = [resolve(p, pts) for p in line]
            out += [(a, b, net) for a, b in zip(ps, ps[1:]) if a != b]
    # each source (or MF1's drain) on a rail: a straight drop to that rail, away from the body
    for d in c.devices:
        if d.is_cap:
            continue
        x0, y0 = PLACE[d.name][:2]
        for pin, net in zip(pin_names(d), d.nets):
            px, py = pts[f"{d.name}.{pin}"]
            if pin in "DS" and (net, py < y0) in (("vdda", True), ("vssa", False)):
                out.append(((px, py), (px, TOP if net == "vdda" else BOTTOM), net))
    return out


def bulk_labels(c: Cell) -> list[tuple[Point, str, str]]:
    """A lab_pin on every bulk, its text on the side away from the gate."""
    pts = pin_points(c)
    out = []
    for d in c.devices:
        if not d.is_cap:
            bx, _ = pts[f"{d.name}.B"]
            out.append((pts[f"{d.name}.B"], d.nets[3], "r" if bx > pts[f"{d.name}.G"][0] else "l"))
    return out


def labels(c: Cell) -> list[tuple[Point, str, str]]:
    pts = pin_points(c)
    return [(resolve(p, pts), net, kind) for p, net, kind in LABELS] + bulk_labels(c)


def _on(p: Point, a: Point, b: Point) -> bool:
    """p on the segment a-b, ends included (xschem joins a pin or a wire end there)."""
    (x, y), (x1, y1), (x2, y2) = p, a, b
    if abs((x2 - x1) * (y - y1) - (y2 - y1) * (x - x1)) > 1e-6:
        return False
    return min(x1, x2) - 1e-6 <= x <= max(x1, x2) + 1e-6 and min(y1, y2) - 1e-6 <= y <= max(y1, y2) + 1e-6


def connected(c: Cell) -> dict[str, str]:
    """'DEV.PIN' -> net name, found from the drawing alone (pins, wires, labels, port pins)
    with xschem's rules; DrawingError on a short (two names on one net) or an unnamed net."""
    pts = pin_points(c)
    ws = wires(c)
    points = [(k, p) for k, p in pts.items()]
    names = [(p, net) for p, net, _ in labels(c)] + [(pts[f"{q}.p"], q) for q in c.ports]
    parent = list(range(len(ws) + len(points) + len(names)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def join(i, j):
        parent[find(i)] = find(j)

    for i, (a, b, _) in enumerate(ws):
        for j, (a2, b2, _) in enumerate(ws):
            if i != j and (_on(a2, a, b) or _on(b2, a, b)):
                join(i, j)
    nodes = [p for _, p in points] + [p for p, _ in names]  # things with one connection point
    for k, p in enumerate(nodes):
        n = len(ws) + k
        for i, (a, b, _) in enumerate(ws):
            if _on(p, a, b):
                join(n, i)
        for k2 in range(k):
            if nodes[k2] == p:
                join(n, len(ws) + k2)
    net_of_root: dict[int, set[str]] = {}
    for k, (_, net) in enumerate(names):
        net_of_root.setdefault(find(len(ws) + len(points) + k), set()).add(net)
    for root, nets in net_of_root.items():
        if len(nets) > 1:
            raise DrawingError(f"nets shorted in the drawing: {sorted(nets)}")
    out = {}
    for k, (key, _) in enumerate(points):
        nets = net_of_root.get(find(len(ws) + k))
        if not nets:
            raise DrawingError(f"{key}: its net has no name (no label or port on it)")
        out[key] = next(iter(nets))
    for i, (a, b, net) in enumerate(ws):  # a wire's lab= must say the net it joins
        got = net_of_root.get(find(i), {"(none)"})
        if net not in got:
            raise DrawingError(f"wire {a}-{b} drawn for {net} joins {sorted(got)}")
    return out


def check_drawing(c: Cell) -> None:
    """The drawing's nets must be the device table's, pin by pin."""
    got = connected(c)
    wrong = [f"{d.name}.{pin}: drawn {got[f'{d.name}.{pin}']}, table {net}"
             for d in c.devices for pin, net in zip(pin_names(d), d.nets)
             if got[f"{d.name}.{pin}"] != net]
    if wrong:
        raise DrawingError("the drawing differs from the device table: " + "; ".join(wrong))


def device_text(d: Device) -> list[str]:
    """Name, model and size beside the device, on the side away from the gate."""
    x, y, rot, flip = PLACE[d.name]
    if d.is_cap:
        # combined models: 2 fF/um2 x (W+0.15)(L+0.15) (toolchain facts)
        cap = 2e-15 * (d.w + 0.15) * (d.l + 0.15) * d.m
        size = ("" if d.m == 1 else f"{d.m} x ") + f"{fmt(d.w)} x {fmt(d.l)} um, {cap * 1e15:.0f} fF"
        return [f"T {{{d.name} {d.model}\n{size}}} {x + 12} {y - 22} 0 0 0.2 0.2 {{}}"]
    pts = pin_points_of(d)
    right = (pts["B"][0] > pts["G"][0]) != (d.name in TEXT_ON_GATE_SIDE)
    tx = x + 30 if right else x - 30
    return [f"T {{{d.name} {d.model}\n{d.m} x {fmt(d.w)} / {fmt(d.l)}}} {tx} {y - 44} "
            f"0 {0 if right else 1} 0.2 0.2 {{}}"]


def instance(d: Device) -> list[str]:
    x, y, rot, flip = PLACE[d.name]
    if d.is_cap:
        attrs = (f"name={d.name} model={d.model} W={fmt(d.w)} L={fmt(d.l)} MF={d.m} "
                 f"spiceprefix=X hide_texts=true")
    else:
        # the kit symbol's own texts would sit under the labels: hide them, write our own
        attrs = (f"name={d.name} model={d.model} W={fmt(d.w)} L={fmt(d.l)} nf=1 mult={d.m} "
                 f"spiceprefix=X hide_texts=true")
    return [f"C {{sky130_fd_pr/{d.model}.sym}} {x} {y} {rot} {flip} {{{attrs}}}"] + device_text(d)


def label_line(p: Point, net: str, kind: str, i: int) -> str:
    x, y = p
    if kind == "w":
        return f"C {{lab_wire.sym}} {fmt(x)} {fmt(y)} 0 0 {{name=w{i} sig_type=std_logic lab={net}}}"
    return (f"C {{lab_pin.sym}} {fmt(x)} {fmt(y)} 0 {1 if kind == 'r' else 0} "
            f"{{name=l{i} sig_type=std_logic lab={net}}}")


def schematic_text(c: Cell) -> str:
    check_drawing(c)
    lines = [HEADER]
    ibias = c.params.get("ibias_a")
    note = NOTE.format(ibias=f"{ibias * 1e9:g} nA (ibias_a)" if ibias else "the reference current")
    lines.append(f"T {{{note}}} 200 {BOTTOM + 70} 0 0 0.3 0.3 {{}}")  # under the drawing
    lines.append(f"T {{clocks (to the switch gates, by name)}} 0 {BOTTOM + 50} 0 0 0.25 0.25 {{}}")
    for title, names in STAGES.items():
        x = min(PLACE[n][0] for n in names) - 60
        lines.append(f"T {{{title}}} {x} -80 0 0 0.45 0.45 {{}}")
    for a, b, net in wires(c):
        lines.append(f"N {fmt(a[0])} {fmt(a[1])} {fmt(b[0])} {fmt(b[1])} {{lab={net}}}")
    for i, port in enumerate(c.ports):
        sym, x, y, flip = PORTS[port]
        lines.append(f"C {{{sym}.sym}} {x} {y} 0 {flip} {{name=p{i + 1} lab={port} sim_pinnumber={i + 1}}}")
    for d in c.devices:
        lines += instance(d)
    for i, (p, net, kind) in enumerate(labels(c)):
        lines.append(label_line(p, net, kind, i + 1))
    return "\n".join(lines) + "\n"


def symbol_text(c: Cell) -> str:
    """The cell's symbol, pins in port order: on the left the inputs, ibias and the clocks
    (gaps between), out right, vdda top, vssa bottom."""
    ins = [p for p in c.ports if port_kind(p) == "ipin"]
    signals = [p for p in ins if p in ("inp", "inn")]
    clocks = [p for p in ins if p in CLOCKS]
    rest = [p for p in ins if p not in signals + clocks]
    left = signals + [None] + rest + [None] + clocks  # None: a gap between groups
    w, half = 100, 20 * (len(left) + 1) // 2 + 10
    pos = {}
    for i, p in enumerate(left):
        if p:
            pos[p] = (-w - 20, -half + 20 + 20 * i, "in")
    for p in c.ports:
        if port_kind(p) == "opin":
            pos[p] = (w + 20, 0, "out")
        elif port_kind(p) == "iopin":
            pos[p] = (0, -half - 20 if p.startswith("vdd") else half + 20, "inout")
    head = ("v {xschem version=3.4.7 file_version=1.2}\nG {}\n"
            'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}')
    body = [f"L 4 {-w} {-half} {w} {-half} {{}}", f"L 4 {w} {-half} {w} {half} {{}}",
            f"L 4 {w} {half} {-w} {half} {{}}", f"L 4 {-w} {half} {-w} {-half} {{}}"]
    for p in c.ports:  # the B 5 boxes in port order fix the .subckt pin order
        x, y, d = pos[p]
        body.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d}}}")
        if d == "in":
            body += [f"L 4 {x} {y} {-w} {y} {{}}", f"T {{{p}}} {-w + 5} {y - 6} 0 0 0.2 0.2 {{}}"]
        elif d == "out":
            body += [f"L 4 {w} {y} {x} {y} {{}}", f"T {{{p}}} {w - 5} {y - 6} 0 1 0.2 0.2 {{}}"]
        else:
            edge = -half if y < 0 else half
            body += [f"L 4 {x} {y} {x} {edge} {{}}",
                     f"T {{{p}}} 5 {edge + (2 if y < 0 else -16)} 0 0 0.2 0.2 {{}}"]
    body += [f"T {{@symname}} {-w} {-half - 30} 0 0 0.3 0.3 {{}}",
             f"T {{@name}} {w} {-half - 30} 0 1 0.3 0.3 {{}}"]
    return "\n".join([head, "V {}", "S {}", "E {}"] + body) + "\n"


def write(folder: Path = HERE, cell: Cell | None = None) -> tuple[Path, Path]:
    """Write <folder>/comparator.sch and .sym; returns their paths."""
    c = cell or load_cell(CELL)
    folder.mkdir(parents=True, exist_ok=True)
    sch, sym = folder / f"{CELL}.sch", folder / f"{CELL}.sym"
    sch.write_text(schematic_text(c))
    sym.write_text(symbol_text(c))
    return sch, sym


if __name__ == "__main__":
    for p in write():
        print(f"wrote {p}")
