"""DELIBERATE TEST BUG: edits that damage a COPY of the comparator's extracted LVS netlist.
Never used by the product flow; tests/test_comparator_layout.py applies them to copies only.

Magic's LVS netlist is hierarchical: each generator cell is one `.subckt cmp_...` with a single
device line, and the top cell instances it once per finger.
"""
from __future__ import annotations

import re
from pathlib import Path


def _subckt(text: str, cell: str) -> re.Match:
    m = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends\n", text, flags=re.M | re.S)
    if not m:
        raise ValueError(f"no .subckt {cell}")
    return m


def set_cell_param(src: Path, dst: Path, cell: str, param: str, value: str) -> Path:
    """Every finger drawn from `cell` gets `param`=value (e.g. all nvt fingers w=5.051)."""
    text = Path(src).read_text()
    m = _subckt(text, cell)
    body, n = re.subn(rf"(\s){param}=\S+", rf"\g<1>{param}={value}", m.group(0))
    if n != 1:
        raise ValueError(f"{cell}: {param}= found {n} times")
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text(text[:m.start()] + body + text[m.end():])
    return Path(dst)


def set_one_finger_param(src: Path, dst: Path, cell: str, gate_net: str, param: str, value: str) -> Path:
    """One finger only: the first instance of `cell` whose nets include `gate_net` gets its own
    copy of the cell with `param`=value."""
    text = Path(src).read_text()
    m = _subckt(text, cell)
    body, n = re.subn(rf"(\s){param}=\S+", rf"\g<1>{param}={value}", m.group(0))
    if n != 1:
        raise ValueError(f"{cell}: {param}= found {n} times")
    one = body.replace(f".subckt {cell} ", f".subckt {cell}_one ", 1)
    text = text[:m.end()] + one + text[m.end():]
    def retarget(w: list[str]) -> list[str] | None:
        if w and w[0].startswith("X") and w[-1] == cell and gate_net in w[1:-1]:
            return w[:-1] + [f"{cell}_one"]
        return None
    return _edit_first_line(text, dst, retarget, f"no instance of {cell} on net {gate_net}")


def add_instance(src: Path, dst: Path, top: str, line: str) -> Path:
    """`line` (e.g. an instance of an undefined subcircuit) added as the last line of
    `.subckt top`; works on Magic's and xschem's netlists alike."""
    text = Path(src).read_text()
    m = re.search(rf"^\.subckt {re.escape(top)} .*?^\.ends", text, flags=re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no .subckt {top} ... .ends in {src}")
    end = m.end() - len(".ends")
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text(text[:end] + line + "\n" + text[end:])
    return Path(dst)


def kit_tolerance(device: str, param: str) -> float:
    """The relative tolerance of `param` (w, l) that the kit's netgen set-up gives `device`
    (its `property "-circuit1 $dev" tolerance {w 0.01} {l 0.01}` for the device list it is in)."""
    from yokeshift.paths import pdk_path
    setup = pdk_path("libs.tech", "netgen", "sky130A_setup.tcl").read_text()
    devices: list[str] = []
    found = None
    for line in setup.splitlines():
        w = line.split()
        if w[:2] == ["set", "devices"]:
            devices = []
        elif w[:2] == ["lappend", "devices"]:
            devices += w[2:]
        elif device in devices and '"-circuit1 $dev" tolerance' in line:
            found = dict(re.findall(r"\{(\w+) ([\d.]+)\}", line))
    if not found or param not in found:
        raise ValueError(f"no {param} tolerance for {device} in the netgen set-up")
    return float(found[param])


def size_off_by(value: float, tol: float, side: str, past: bool) -> str:
    """`value` moved to just past (2 % beyond) or well inside (at 80 % of) netgen's tolerance
    `tol`, on the wide or narrow side, as a netlist number. netgen flags a property when
    2|a-b|/(a+b) > tol; the rounded result is checked to land on the side asked for."""
    r = tol * (1.02 if past else 0.8)
    k = (2 + r) / (2 - r) if side == "wide" else (2 - r) / (2 + r)
    out = f"{round(value * k, 4):g}"
    got = 2 * abs(float(out) - value) / (float(out) + value)
    if (got > tol) != past or (float(out) > value) != (side == "wide"):
        raise ValueError(f"{value} -> {out} is not {'past' if past else 'inside'} {tol} on the {side} side")
    return out


def swap_ports(src: Path, dst: Path, top: str, a: str, b: str) -> Path:
    """Swap two port names on the `.subckt top` line."""
    def swap(w: list[str]) -> list[str] | None:
        if len(w) > 2 and w[0] == ".subckt" and w[1] == top:
            ia, ib = w.index(a), w.index(b)
            w[ia], w[ib] = w[ib], w[ia]
            return w
        return None
    return _edit_first_line(Path(src).read_text(), dst, swap, f"no .subckt {top}")


def _edit_first_line(text: str, dst: Path, edit, missing: str) -> Path:
    """Write text to dst with the first line that `edit` (words -> words or None) changes."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        new = edit(line.split())
        if new is not None:
            lines[i] = " ".join(new)
            break
    else:
        raise ValueError(missing)
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text("\n".join(lines) + "\n")
    return Path(dst)
