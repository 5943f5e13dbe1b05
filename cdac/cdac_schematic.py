"""Write cdac.sch and cdac.sym (xschem 3.4) from the capacitor DAC's device table.

    python cdac/cdac_schematic.py        # re-writes both views next to this file
    python cdac/cdac_schematic.py --svg  # and the picture cdac_schematic.svg (needs xschem)

One instance per device of cdac_topology.yaml, sized from cdac_params.yaml (MF = m), with the
kit's symbol sky130_fd_pr/cap_mim_m3_1.sym. Drawn for a reader, by bit from left to right: the
MSB side (bits 7..4 on `top`), the bridge CBR lying across from `top` to `topl`, the LSB side
(bits 3..0 and the termination unit CT on `topl`); the top-plate wires run across the top with
one port pin a side (top at the left end, topl at the right end), each bit's bottom plate has
its own port pin below it, and the dummies stand apart on the right with vssa.

C_P, topl's parasitic to the fixed nodes (it sets the bridge: cdac_sizing.py), is drawn between
the bridge and bit 3 as annotation only: dashed lines and a text, no instance and no wire, so
neither xschem's SPICE netlist nor its LVS netlist changes (tests/test_cdac_schematic.py).

Before writing, the drawing's connectivity is recomputed from its wires and pins with xschem's
rules (a pin or a wire end on a wire joins it; wires that only cross do not) and refused unless
every device pin lands on the device table's net. The .subckt port order xschem writes comes
from cdac.sym (pins in the topology's port order) or, without the symbol, from the port pins'
sim_pinnumber. The views are committed; a test checks they are up to date with the YAML files.
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))  # run as a script from anywhere

from yokeshift.netlist import Cell, Device, load_cell  # noqa: E402

CELL = "cdac"
SYMBOL = "sky130_fd_pr/cap_mim_m3_1.sym"
TOP_Y = 100          # the top-plate wires
CAP_Y = 220          # capacitor centres: c0 (top plate) 30 above, c1 (bottom plate) 30 below
PIN_Y = 330          # bottom-plate port pins
STEP = 160           # one bit's column
# the kit symbol's pins at rotation 0: c0 (top plate) above the centre, c1 below
C0, C1 = (0, -30), (0, 30)

# column x of each device on the CAP_Y row; the bridge (turned a quarter) sits on the top wire
MSB = ("CB7", "CB6", "CB5", "CB4")
LSB = ("CB3", "CB2", "CB1", "CB0", "CT")
X_OF = {**{n: 120 + STEP * i for i, n in enumerate(MSB)},
        **{n: 1000 + STEP * i for i, n in enumerate(LSB)}}
BRIDGE_X = 720                   # CBR's centre on the top wire: the plate on top left, on topl right
CP_X = 840                       # the C_P annotation, between the bridge and bit 3 (room for its label)
DUMMY_X = 1920                   # CD, apart
VSSA_X = DUMMY_X - 80            # the dummies' plates tied together (left of them) and to vssa
TOP_SPAN = (40, BRIDGE_X - 30)   # the top wire: from its port pin to the bridge's c1
TOPL_SPAN = (BRIDGE_X + 30, X_OF["CT"] + 100)   # the topl wire: from the bridge's c0 to its port pin

GROUPS = {   # titles over the groups, left to right
    "MSB side on top: bits 7..4": MSB,
    "bridge": ("CBR",),
    "LSB side on topl: bits 3..0, termination": LSB,
    "dummies": ("CD",),
}

Point = tuple[float, float]
CP_LABEL = "C_P parasitic, not a device"
ANNOTATION_LAYER = 8             # xschem's layer for the annotation's dashed lines (not a wire layer)


class DrawingError(ValueError):
    """The drawing does not give the device table's circuit."""


def _n(x: float) -> str:
    return f"{x:g}"


def port_kind(port: str) -> str:
    """Top plates and vssa are inout; the bottom plates are driven by the switches."""
    return "iopin" if port in ("top", "topl", "vssa") else "ipin"


def placement(d: Device) -> tuple[float, float, int]:
    """(x, y, rotation) of a device's symbol."""
    if d.name == "CBR":
        # turned a quarter so that its plate on top faces left: c0 right (1) or c0 left (3)
        if set(d.nets) != {"top", "topl"}:
            raise DrawingError(f"CBR joins {d.nets}, not top and topl: no place for it on the top wire")
        return BRIDGE_X, TOP_Y, 1 if d.nets[0] == "topl" else 3
    if d.name == "CD":
        return DUMMY_X, CAP_Y, 0
    if d.name not in X_OF:
        raise DrawingError(f"{d.name}: no place in the drawing")
    return X_OF[d.name], CAP_Y, 0


def pins_of(d: Device) -> dict[str, Point]:
    """Absolute c0/c1 positions. A quarter turn (xschem rotation 1) takes (x, y) to (-y, x), three
    quarters (3) to (y, -x): the bridge's c0 goes right with 1, left with 3."""
    x, y, rot = placement(d)
    out = {}
    turn = {0: lambda px, py: (px, py), 1: lambda px, py: (-py, px), 3: lambda px, py: (py, -px)}
    for pin, (px, py) in (("c0", C0), ("c1", C1)):
        dx, dy = turn[rot](px, py)
        out[pin] = (x + dx, y + dy)
    return out


def port_places(c: Cell) -> dict[str, tuple[Point, int]]:
    """Port -> (position, rotation) of its pin symbol: top and topl at the ends of their
    wires, each bottom plate below its device, vssa below the dummies' tie."""
    bottom = {d.nets[1]: d for d in c.devices if d.name not in ("CBR", "CD")}
    out = {"top": ((TOP_SPAN[0], TOP_Y), 0), "topl": ((TOPL_SPAN[1], TOP_Y), 2),
           "vssa": ((VSSA_X, PIN_Y), 3)}
    for port in c.ports:
        if port in bottom:
            out[port] = ((pins_of(bottom[port])["c1"][0], PIN_Y), 3)
    missing = [p for p in c.ports if p not in out]
    if missing:
        raise DrawingError(f"ports {missing} have no place in the drawing")
    return out


def wires(c: Cell) -> list[tuple[Point, Point, str]]:
    """Every wire (start, end, the net it is drawn for)."""
    out = [((TOP_SPAN[0], TOP_Y), (TOP_SPAN[1], TOP_Y), "top"),
           ((TOPL_SPAN[0], TOP_Y), (TOPL_SPAN[1], TOP_Y), "topl")]
    for d in c.devices:
        p = pins_of(d)
        if d.name == "CBR":
            continue                                   # its pins sit on the wires' ends
        if d.name == "CD":                             # both plates to the tie, down to vssa
            (x0, y0), (x1, y1) = p["c0"], p["c1"]
            out += [((x0, y0), (VSSA_X, y0), d.nets[0]), ((VSSA_X, y0), (VSSA_X, PIN_Y), d.nets[0]),
                    ((x1, y1), (VSSA_X, y1), d.nets[1])]
            continue
        out.append((p["c0"], (p["c0"][0], TOP_Y), d.nets[0]))      # top plate up to its wire
        out.append((p["c1"], (p["c1"][0], PIN_Y), d.nets[1]))      # bottom plate down to its pin
    return out


def _touches(p: Point, a: Point, b: Point) -> bool:
    """p on the axis-parallel segment a-b, ends included."""
    (x, y), (xa, ya), (xb, yb) = p, a, b
    if xa == xb:
        return x == xa and min(ya, yb) <= y <= max(ya, yb)
    if ya == yb:
        return y == ya and min(xa, xb) <= x <= max(xa, xb)
    raise DrawingError(f"wire {a}-{b} is neither horizontal nor vertical")


def nets_drawn(c: Cell) -> dict[str, str]:
    """'DEV.PIN' -> the net the drawing gives it, with xschem's joining rules; DrawingError if
    two port names meet on one net or a pin reaches no port."""
    ws = wires(c)
    owner = list(range(len(ws)))

    def root(i: int) -> int:
        while owner[i] != i:
            i = owner[i]
        return i

    for i, (a, b, _) in enumerate(ws):
        for j, (a2, b2, _) in enumerate(ws):
            if i < j and (_touches(a2, a, b) or _touches(b2, a, b) or _touches(a, a2, b2) or _touches(b, a2, b2)):
                owner[root(i)] = root(j)
    names: dict[int, set[str]] = {}
    for port, (p, _) in port_places(c).items():
        hit = [i for i, (a, b, _) in enumerate(ws) if _touches(p, a, b)]
        if not hit:
            raise DrawingError(f"port pin {port} touches no wire")
        for i in hit:
            names.setdefault(root(i), set()).add(port)
    for r, ns in names.items():
        if len(ns) > 1:
            raise DrawingError(f"nets shorted in the drawing: {sorted(ns)}")
    for i, (a, b, net) in enumerate(ws):
        if names.get(root(i), {net}) != {net}:
            raise DrawingError(f"wire {a}-{b} drawn for {net} joins {sorted(names[root(i)])}")
    got = {}
    for d in c.devices:
        for pin, p in pins_of(d).items():
            found = {n for i, (a, b, _) in enumerate(ws) if _touches(p, a, b) for n in names.get(root(i), ())}
            if len(found) != 1:
                raise DrawingError(f"{d.name}.{pin}: reaches {sorted(found) or 'no port'}")
            got[f"{d.name}.{pin}"] = found.pop()
    return got


def check_drawing(c: Cell) -> None:
    got = nets_drawn(c)
    wrong = [f"{d.name}.{pin} drawn on {got[f'{d.name}.{pin}']}, table {net}"
             for d in c.devices for pin, net in zip(("c0", "c1"), d.nets) if got[f"{d.name}.{pin}"] != net]
    if wrong:
        raise DrawingError("the drawing differs from the device table: " + "; ".join(wrong))


def unit_f(d: Device) -> float:
    """The combined models' nominal capacitance of one unit: 2 fF/um2 (W + 0.15)(L + 0.15)."""
    return 2e-15 * (d.w + 0.15) * (d.l + 0.15)


def device_lines(d: Device) -> list[str]:
    x, y, rot = placement(d)
    attrs = f"name={d.name} model={d.model} W={_n(d.w)} L={_n(d.l)} MF={d.m} spiceprefix=X hide_texts=true"
    size = (f"{d.m} units of " if d.m > 1 else "") + f"{_n(d.w)} x {_n(d.l)} um"
    label = f"{d.name}\n{size}\n{d.m * unit_f(d) * 1e15:.1f} fF"
    tx, ty = (x - 40, y + 40) if d.name == "CBR" else (x + 14, y - 26)
    return [f"C {{{SYMBOL}}} {_n(x)} {_n(y)} {rot} 0 {{{attrs}}}",
            f"T {{{label}}} {_n(tx)} {_n(ty)} 0 0 0.22 0.22 {{}}"]


def note(c: Cell) -> str:
    s = c.params.get("sizing") or {}
    br = s.get("bridge") or {}
    par = (s.get("parasitics") or {}).get("used", "?")
    lines = ["Split binary MIM array, 4 + 4 bits (cdac_topology.yaml). c0 = the MIM's top plate (capm), c1 = its bottom plate (met3).",
             "Top plates rest at the comparator's common mode (0 V); each bottom plate switches between 0 and vref.",
             "A unit on topl weighs CBR/(CBR + C_L) of a unit on top, C_L = topl's capacitance besides the bridge:",
             "its 16 units (C_L,total: bits 3..0, termination) + C_P. Binary (1/16) when CBR = (C_L,total + C_P)/15,",
             "less any parasitic across the bridge (the layout runs topl and top side by side in one channel: a metal",
             "share of the bridge that follows C_P). C_P (dashed) = topl's parasitic to the fixed nodes, drawn as a note,",
             "not a device: it is in neither netlist; the layout has it, and each bottom plate's coupling (cdac_sizing.py)."]
    if br:
        lines.append(f"Sized ({par} parasitics): CBR {_n(br['w_um'])} x {_n(br['l_um'])} um, chosen on the 0.01 um grid "
                     f"for the mid-code carry: DNL at code 127 {br['carry_dnl_lsb']:+.3f} LSB at typical, systematic "
                     f"worst {br['systematic_worst_lsb']:.3f} LSB ({br['systematic_worst_at']}).")
    lines.append("Dummies: a ring of units around the active grid, both plates on vssa.")
    lines.append("Generated by cdac/cdac_schematic.py from cdac_topology.yaml and cdac_params.yaml: do not edit, re-run it.")
    return "\n".join(lines)


def parasitic_annotation() -> list[str]:
    """C_P drawn as graphics only: a dashed capacitor from the topl wire down to a fixed-node
    mark, and its label. L and T lines are not netlisted by xschem (only N wires and symbols
    are), and no line ends on a device pin."""
    x, y0, y1 = CP_X, CAP_Y - 5, CAP_Y + 5          # the plates
    dash = "{dash=4}"
    ground = PIN_Y - 50
    lines = [(x, TOP_Y, x, y0), (x - 20, y0, x + 20, y0), (x - 20, y1, x + 20, y1), (x, y1, x, ground),
             (x - 18, ground, x + 18, ground), (x - 11, ground + 6, x + 11, ground + 6),
             (x - 4, ground + 12, x + 4, ground + 12)]
    out = [f"L {ANNOTATION_LAYER} {_n(a)} {_n(b)} {_n(c)} {_n(d)} {dash}" for a, b, c, d in lines]
    out.append(f"T {{C_P}} {_n(x + 26)} {_n(CAP_Y - 14)} 0 0 0.3 0.3 {{layer={ANNOTATION_LAYER}}}")
    out.append(f"T {{{CP_LABEL}\n(topl to the fixed nodes)}} {_n(x - 80)} {_n(ground + 22)} 0 0 0.22 0.22 "
               f"{{layer={ANNOTATION_LAYER}}}")
    return out


def schematic_text(c: Cell) -> str:
    check_drawing(c)
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for title, names in GROUPS.items():
        x = min(placement(c.device(n))[0] for n in names) - 60
        out.append(f"T {{{title}}} {_n(x)} {_n(TOP_Y - 80)} 0 0 0.4 0.4 {{}}")
    out.append(f"T {{{note(c)}}} 40 {_n(PIN_Y + 90)} 0 0 0.3 0.3 {{}}")
    for a, b, net in wires(c):
        out.append(f"N {_n(a[0])} {_n(a[1])} {_n(b[0])} {_n(b[1])} {{lab={net}}}")
    places = port_places(c)
    for i, port in enumerate(c.ports):
        (x, y), rot = places[port]
        out.append(f"C {{{port_kind(port)}.sym}} {_n(x)} {_n(y)} {rot} 0 {{name=p{i + 1} lab={port} sim_pinnumber={i + 1}}}")
    for d in c.devices:
        out += device_lines(d)
    out += parasitic_annotation()
    return "\n".join(out) + "\n"


def symbol_text(c: Cell) -> str:
    """The cell's symbol, pins in port order (the B 5 boxes fix the .subckt's order): the
    bottom plates on the left (b7 at the top), top and topl on the right, vssa at the bottom."""
    left = [p for p in c.ports if port_kind(p) == "ipin"]
    right = [p for p in c.ports if p in ("top", "topl")]
    w, h = 90, 20 * len(left) // 2 + 20
    where = {p: (-w - 20, -h + 30 + 20 * i, "in") for i, p in enumerate(left)}
    where.update({p: (w + 20, -20 + 40 * i, "inout") for i, p in enumerate(right)})
    where.update({p: (0, h + 20, "inout") for p in c.ports if p == "vssa"})
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
           f"L 4 {-w} {-h} {w} {-h} {{}}", f"L 4 {w} {-h} {w} {h} {{}}",
           f"L 4 {w} {h} {-w} {h} {{}}", f"L 4 {-w} {h} {-w} {-h} {{}}"]
    for p in c.ports:
        x, y, kind = where[p]
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={kind}}}")
        if x < 0:
            out += [f"L 4 {x} {y} {-w} {y} {{}}", f"T {{{p}}} {-w + 5} {y - 6} 0 0 0.2 0.2 {{}}"]
        elif x > 0:
            out += [f"L 4 {w} {y} {x} {y} {{}}", f"T {{{p}}} {w - 5} {y - 6} 0 1 0.2 0.2 {{}}"]
        else:
            out += [f"L 4 {x} {y} {x} {h} {{}}", f"T {{{p}}} 5 {h - 16} 0 0 0.2 0.2 {{}}"]
    out += [f"T {{@symname}} {-w} {-h - 30} 0 0 0.3 0.3 {{}}", f"T {{@name}} {w} {-h - 30} 0 1 0.3 0.3 {{}}"]
    return "\n".join(out) + "\n"


def write(folder: Path = HERE, cell: Cell | None = None) -> tuple[Path, Path]:
    """Write <folder>/cdac.sch and cdac.sym; returns their paths."""
    c = cell or load_cell(CELL)
    folder.mkdir(parents=True, exist_ok=True)
    views = {folder / f"{CELL}.sch": schematic_text(c), folder / f"{CELL}.sym": symbol_text(c)}
    for path, text in views.items():
        path.write_text(text)
    return tuple(views)


def write_svg(sch: Path = HERE / f"{CELL}.sch", out: Path = HERE / f"{CELL}_schematic.svg") -> Path:
    """The schematic as an SVG picture (light colours) for the report; xschem's files in runs/."""
    from yokeshift import paths, xschem
    return xschem.svg(sch, out, paths.run_dir("schematic", CELL))


if __name__ == "__main__":
    for p in write():
        print(f"wrote {p}")
    if "--svg" in sys.argv[1:]:
        print(f"wrote {write_svg()}")
