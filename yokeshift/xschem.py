"""Netlist an xschem schematic in batch with the kit's xschemrc.

Two netlists of one schematic, both with the top cell as a .subckt whose port order is the
pin order of the cell's symbol (X.sym next to X.sch), else the sim_pinnumber of its pins:
- lvs=True  (for netgen): the symbols' lvs_format, `L= W= nf= m=` only;
- lvs=False (for benches): the symbols' format, which adds `mult=` and the junction geometry.
  The sky130 models scale the mismatch sigma by 1/sqrt(l*w*mult): an LVS netlist in a Monte
  Carlo bench would overstate the mismatch of an m-finger transistor by sqrt(m). The MIM
  cap's symbol writes MF= and m=, and its model's mismatch reads mult: the bench netlist gets
  `mult=` equal to m on every MIM line (mim_mult), so m units draw as m units do.

svg() exports a picture of a schematic (light colours) for the report.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from .paths import pdk_path
from .tools import require


class XschemError(RuntimeError):
    """xschem failed, or wrote no netlist or picture."""


def _run(sch: Path, workdir: Path, args: list[str], tcl: str, timeout: float, what: str) -> str:
    """Run xschem in batch on `sch` (kit's xschemrc, HOME and temp files in reach) with `args`
    before the schematic; log in workdir/<name>.<what>.log; XschemError on a time-out or a
    non-zero exit. Returns what xschem printed."""
    xschem = require("xschem")
    home = Path(os.environ.get("HOME") or workdir / "home")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)  # xschem needs HOME/.xschem
    cmd = [xschem, "-x", "-q", "-r", "--rcfile", str(pdk_path("libs.tech", "xschem", "xschemrc")),
           "--tcl", f"set bespice_listen_port {{}}; set undo_type memory; {tcl}",
           "--preinit", f"set XSCHEM_TMP_DIR {{{workdir}}}", *args, str(sch)]
    try:
        proc = subprocess.run(cmd, cwd=workdir, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=timeout, env={**os.environ, "HOME": str(home)})
    except subprocess.TimeoutExpired:
        raise XschemError(f"xschem still running after {timeout:g} s on {sch}: killed, no {what}") from None
    log = proc.stdout + "\n--- stderr ---\n" + proc.stderr
    (workdir / f"{sch.stem}.{what}.log").write_text(log)
    if proc.returncode != 0:  # 10 after a netlist error, e.g. "Error: Net shorted: a - b"
        errors = sorted({l.strip() for l in log.splitlines() if l.strip().startswith("Error:")})
        raise XschemError(f"xschem exit {proc.returncode} on {sch} ({what}; log in {workdir})"
                          + "".join(f"; {e}" for e in errors))
    return log


def _inputs(sch: Path, workdir: Path) -> tuple[Path, Path]:
    sch = Path(sch).resolve()
    if not sch.is_file():
        raise FileNotFoundError(f"schematic not found: {sch}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    return sch, workdir


def netlist(sch: Path, workdir: Path, lvs: bool = True, timeout: float = 120) -> Path:
    """Netlist `sch` into workdir/<name>.spice (old one removed first); returns its path."""
    require("xschem")
    sch, workdir = _inputs(sch, workdir)
    out = workdir / f"{sch.stem}.spice"
    out.unlink(missing_ok=True)
    _run(sch, workdir, ["-n", "-s", "-o", str(workdir), "-N", out.name],
         f"set lvs_netlist {int(lvs)}; set top_is_subckt 1", timeout, "netlist")
    if not out.is_file() or out.stat().st_size == 0:
        raise XschemError(f"xschem wrote no netlist {out} (log in {workdir})")
    text = out.read_text()
    if "IS MISSING" in text:  # xschem exits 0 on a symbol it cannot find
        raise XschemError(f"{out}: missing symbols: "
                          + "; ".join(l for l in text.splitlines() if "IS MISSING" in l))
    if not re.search(r"^\.subckt\s", text, flags=re.M | re.I):
        raise XschemError(f"{out} has no .subckt line")
    if not lvs:
        out.write_text(mim_mult(text))
    return out


def mim_mult(text: str) -> str:
    """Every MIM instance line (sky130_fd_pr__cap_mim_*) with m=N and no mult= gets mult=N: the
    model scales its mismatch sigma by 1/sqrt(w*l*mult), and m alone would give m units one draw."""
    def fix(line: str) -> str:
        if "sky130_fd_pr__cap_mim" not in line or re.search(r"\bmult\s*=", line, flags=re.I):
            return line
        m = re.search(r"\bm\s*=\s*(\S+)", line)
        return f"{line} mult={m.group(1)}" if m else line
    return "\n".join(fix(l) for l in text.split("\n"))


def drawing_box(sch: Path) -> tuple[float, float, float, float]:
    """(x1, y1, x2, y2) around the wires, lines, boxes, instances and texts of a schematic or
    symbol, read from the file.
    Without a display xschem knows no text extents, so a text is sized here: 2/3 of its
    height per character, 1.35 heights a line (xschem's font at size s is 50 s high)."""
    xs, ys = [], []
    text = Path(sch).read_text()
    for m in re.finditer(r"^(?:N|[LB] \d+) (\S+) (\S+) (\S+) (\S+) ", text, re.M):
        x1, y1, x2, y2 = map(float, m.groups())
        xs += [x1, x2]
        ys += [y1, y2]
    for m in re.finditer(r"^C \{[^}]*\} (\S+) (\S+) ", text, re.M):
        xs.append(float(m.group(1)))
        ys.append(float(m.group(2)))
    for m in re.finditer(r"^T \{(.*?)\} (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)", text, re.M | re.S):
        body, (x, y, _, flip, _, size) = m.group(1), map(float, m.groups()[1:])
        rows = body.split("\n")
        w = max(len(r) for r in rows) * size * 50 * 2 / 3
        xs += [x - w, x] if flip else [x, x + w]
        ys += [y, y + len(rows) * size * 50 * 1.35]
    if not xs:
        raise XschemError(f"{sch}: nothing drawn")
    return min(xs), min(ys), max(xs), max(ys)


def svg(sch: Path, out_svg: Path, workdir: Path, timeout: float = 120, margin: float = 60,
        px_per_unit: float = 0.5) -> Path:
    """Export `sch` as an SVG picture (light colours, the whole drawing plus `margin`) to
    out_svg (old one removed first); XschemError if xschem fails or writes no picture."""
    require("xschem")
    sch, workdir = _inputs(sch, workdir)
    out_svg = Path(out_svg).resolve()
    out_svg.unlink(missing_ok=True)
    x1, y1, x2, y2 = drawing_box(sch)
    x1, y1, x2, y2 = x1 - margin, y1 - margin, x2 + margin, y2 + margin
    w, h = round((x2 - x1) * px_per_unit), round((y2 - y1) * px_per_unit)
    print_cmd = f"xschem print svg {{{out_svg}}} {w} {h} {x1:g} {y1:g} {x2:g} {y2:g}"
    _run(sch, workdir, ["--command", print_cmd], "set dark_colorscheme 0", timeout, "svg")
    if not out_svg.is_file() or out_svg.stat().st_size == 0:
        raise XschemError(f"xschem wrote no picture {out_svg} (log in {workdir})")
    if "<svg" not in out_svg.read_text(errors="replace")[:2000]:
        raise XschemError(f"{out_svg} is not an SVG file (log in {workdir})")
    return out_svg
