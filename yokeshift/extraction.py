"""Extraction gate: judge a parasitic-extraction (PEX) netlist of one cell.

The netlist is what magic.extract_pex writes: one flat `.subckt TOP ports ...` holding every
finger as an X instance of a kit device (sky130_fd_pr__...) and the parasitics as C (and,
with resistance, R) elements. `judge` returns a verdict dict; a file that cannot be judged
(missing, empty, without `.subckt TOP`, cut short before its `.ends`, or with a line it
cannot read) raises, so it never reads as a pass.
"""
from __future__ import annotations

import re
from pathlib import Path
from typing import Iterable, Mapping, Sequence

KIT_PREFIX = "sky130_fd_pr__"
# a SPICE value: number with an optional scale suffix (1.2f, 0.19208p, 0, 3e-15, 2meg)
VALUE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[tgkmunpfa])?", flags=re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


class ExtractionError(ValueError):
    """A PEX netlist that is empty, cut short or garbled: no verdict."""


def expected_devices(devices: Iterable) -> dict[str, int]:
    """{kit model: finger count} that the extracted netlist must hold: each device of a cell's
    table (objects with .model and .m, e.g. netlist.Cell.devices) comes out once per finger."""
    want: dict[str, int] = {}
    for d in devices:
        want[KIT_PREFIX + d.model] = want.get(KIT_PREFIX + d.model, 0) + d.m
    return want


def spice_value(text: str) -> float:
    """A SPICE number such as 0.5f or 1.2e-15; raises ExtractionError if it is not one."""
    m = VALUE.fullmatch(text)
    if not m:
        raise ExtractionError(f"not a SPICE value: {text!r}")
    number = float(text[:m.start(3)] if m.group(3) else text)
    return number * SCALE.get((m.group(3) or "").lower(), 1.0)


def _statements(netlist: Path) -> list[str]:
    """The file's lines with `+` continuations joined; comments (`*` lines, ` $ ...` tails, as
    Magic writes `$ **FLOATING`) and blank lines dropped."""
    out: list[str] = []
    for line in netlist.read_text(errors="replace").splitlines():
        s = re.sub(r"\s\$.*$", "", line).strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise ExtractionError(f"{netlist}: continuation line before any statement")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def _subckt(netlist: Path, top: str) -> tuple[list[str], int, int]:
    """(statements, index of `.subckt top`, index of its `.ends`). Raises FileNotFoundError if
    the file is missing and ExtractionError if it is empty, defines `.subckt top` other than
    once, or is cut short before that subckt's `.ends`."""
    if not netlist.is_file():
        raise FileNotFoundError(f"PEX netlist missing: {netlist}")
    statements = _statements(netlist)
    if not statements:
        raise ExtractionError(f"PEX netlist {netlist} is empty")
    starts = [i for i, s in enumerate(statements)
              if s.split()[0].lower() == ".subckt" and len(s.split()) > 1 and s.split()[1] == top]
    if len(starts) != 1:
        raise ExtractionError(f"{netlist} defines .subckt {top} {len(starts)} times, not once")
    end = next((i for i in range(starts[0] + 1, len(statements))
                if statements[i].split()[0].lower() == ".ends"), None)
    if end is None:
        raise ExtractionError(f"{netlist}: .subckt {top} has no .ends (cut short)")
    return statements, starts[0], end


def judge(netlist: Path, top: str, ports: Sequence[str], want: Mapping[str, int]) -> dict:
    """Verdict of the extraction gate on a PEX netlist of `top`.

    Passes only if `.subckt top` has exactly `ports` in order, its X instances are kit devices
    whose counts by model equal `want` (every finger), it has at least one parasitic
    capacitor of non-zero value, and nothing else than kit devices and C/R parasitics.
    Returns {"passed", "netlist", "ports", "devices", "parasitic_caps", "parasitic_res",
    "problems"}; `parasitic_caps` counts C elements of non-zero value (Magic writes 0 F
    coupling lines at cthresh 0; they carry nothing).
    Raises FileNotFoundError if the file is missing and ExtractionError if it is empty, has
    no `.subckt top`, is cut short before that subckt's `.ends`, or holds a C/R/X line it
    cannot read.
    """
    netlist = Path(netlist)
    statements, start, end = _subckt(netlist, top)
    problems: list[str] = []
    found_ports = [w for w in statements[start].split()[2:] if "=" not in w]
    if found_ports != list(ports):
        problems.append(f"ports {found_ports} are not {list(ports)} in that order")
    devices: dict[str, int] = {}
    caps = res = 0
    for s in statements[start + 1:end]:
        w = s.split()
        kind = w[0][0].upper()
        if kind == "X":
            positional = [t for t in w[1:] if "=" not in t]
            if len(positional) < 2:
                raise ExtractionError(f"{netlist}: instance without nets or subcircuit: {s!r}")
            model = positional[-1]
            if model.lower().startswith(KIT_PREFIX):
                devices[model.lower()] = devices.get(model.lower(), 0) + 1
            else:
                problems.append(f"{w[0]} is {model}, not a kit device")
        elif kind in "CR":
            if len(w) < 4:
                raise ExtractionError(f"{netlist}: parasitic without two nets and a value: {s!r}")
            value = spice_value(w[3])
            if kind == "C":
                caps += value != 0
            else:
                res += 1
        else:
            problems.append(f"{w[0]} is neither a kit device nor a C/R parasitic: {s!r}")
    outside = [s for i, s in enumerate(statements)
               if (i < start or i > end) and s.lower() != ".end"]
    problems += [f"statement outside .subckt {top}: {s!r}" for s in outside]
    want = {k.lower(): v for k, v in want.items()}
    if devices != want:
        problems.append(f"devices {devices} are not the expected {want}")
    if not caps:
        problems.append("no parasitic capacitor of non-zero value")
    return {"passed": not problems, "netlist": str(netlist), "ports": found_ports,
            "devices": devices, "parasitic_caps": caps, "parasitic_res": res, "problems": problems}


def coupling(netlist: Path, top: str) -> dict[frozenset, float]:
    """Parasitic capacitance (F) between each pair of nets of `.subckt top`: the C elements
    summed by their two nets ({frozenset({a, b}): farads}). Raises like `judge` for a netlist
    that cannot be read (missing, empty, no `.subckt top`, cut short, a garbled C line)."""
    statements, start, end = _subckt(Path(netlist), top)
    pairs: dict[frozenset, float] = {}
    for s in statements[start + 1:end]:
        w = s.split()
        if w[0][0].upper() != "C":
            continue
        if len(w) < 4:
            raise ExtractionError(f"{netlist}: parasitic without two nets and a value: {s!r}")
        key = frozenset((w[1], w[2]))
        pairs[key] = pairs.get(key, 0.0) + spice_value(w[3])
    return pairs


def nets_of(netlist: Path, top: str) -> set[str]:
    """Every net named in `.subckt top` (ports, device terminals, parasitic ends). Raises like
    `judge` for a netlist that cannot be read."""
    statements, start, end = _subckt(Path(netlist), top)
    names = {t for t in statements[start].split()[2:] if "=" not in t}
    for s in statements[start + 1:end]:
        w = s.split()
        if w[0][0].upper() == "X":
            names.update([t for t in w[1:] if "=" not in t][:-1])
        elif w[0][0].upper() in "CR":
            names.update(w[1:3])
    return names


def clock_coupling(netlist: Path, top: str, clocks: Sequence[str], pair: Sequence[str],
                   max_difference_f: float) -> dict:
    """The parasitic coupling from each clock net to both nets of a matched `pair` (e.g. the two
    storage nodes), and its difference between the two, judged against `max_difference_f` (F).

    Returns {"passed", "bound_fF", "clocks": {clock: {a: fF, b: fF, "difference": fF}},
    "worst": {"clock", "difference"}, "problems"}; a clock with no C element to a net couples
    0 F to it, but every clock and both nets of the pair must be named in the netlist (else a
    problem: a net that is not there is no measurement). A netlist that cannot be read raises
    (see `coupling`)."""
    if len(pair) != 2 or not clocks:
        raise ValueError(f"need clocks and a pair of nets, got {list(clocks)} / {list(pair)}")
    caps = coupling(netlist, top)
    present = nets_of(netlist, top)
    problems = [f"net {n} is not in the extracted netlist" for n in [*clocks, *pair] if n not in present]
    a, b = pair
    table: dict[str, dict[str, float]] = {}
    diffs: dict[str, float] = {}
    for c in clocks:
        ca, cb = caps.get(frozenset((c, a)), 0.0), caps.get(frozenset((c, b)), 0.0)
        diff = diffs[c] = abs(ca - cb)
        table[c] = {a: round(ca * 1e15, 5), b: round(cb * 1e15, 5), "difference": round(diff * 1e15, 5)}
        if diff > max_difference_f:
            problems.append(f"{c}: coupling to {a} {ca * 1e15:.4f} fF and to {b} {cb * 1e15:.4f} fF "
                            f"differ by {diff * 1e15:.4f} fF > {max_difference_f * 1e15:g} fF")
    return {"passed": not problems, "netlist": str(netlist), "bound_fF": round(max_difference_f * 1e15, 6),
            "clocks": table, "worst": {"clock": max(diffs, key=diffs.get), "difference": table[max(diffs, key=diffs.get)]["difference"]},
            "problems": problems}
