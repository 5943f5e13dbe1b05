"""Netlist an xschem schematic in batch with the kit's xschemrc.

Two netlists of one schematic, both with the top cell as a .subckt whose port order is the
pin order of the cell's symbol (X.sym next to X.sch), else the sim_pinnumber of its pins:
- lvs=True  (for netgen): the symbols' lvs_format, `L= W= nf= m=` only;
- lvs=False (for benches): the symbols' format, which adds `mult=` and the junction geometry.
  The sky130 models scale the mismatch sigma by 1/sqrt(l*w*mult): an LVS netlist in a Monte
  Carlo bench would overstate the mismatch of an m-finger transistor by sqrt(m). (The MIM
  cap's symbol writes MF=, which its model ignores: its mismatch also reads mult.)
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from .paths import pdk_path
from .tools import require


class XschemError(RuntimeError):
    """xschem failed or wrote no netlist."""


def netlist(sch: Path, workdir: Path, lvs: bool = True, timeout: float = 120) -> Path:
    """Netlist `sch` into workdir/<name>.spice (old one removed first); returns its path."""
    xschem = require("xschem")
    sch = Path(sch).resolve()
    if not sch.is_file():
        raise FileNotFoundError(f"schematic not found: {sch}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / f"{sch.stem}.spice"
    out.unlink(missing_ok=True)
    home = Path(os.environ.get("HOME") or workdir / "home")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)  # xschem needs HOME/.xschem
    tcl = (f"set lvs_netlist {int(lvs)}; set top_is_subckt 1; "
           "set bespice_listen_port {}; set undo_type memory")
    cmd = [xschem, "-n", "-s", "-q", "-x", "-r",
           "--rcfile", str(pdk_path("libs.tech", "xschem", "xschemrc")),
           "--tcl", tcl, "--preinit", f"set XSCHEM_TMP_DIR {{{workdir}}}",
           "-o", str(workdir), "-N", out.name, str(sch)]
    try:
        proc = subprocess.run(cmd, cwd=workdir, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=timeout, env={**os.environ, "HOME": str(home)})
    except subprocess.TimeoutExpired:
        raise XschemError(f"xschem still running after {timeout:g} s on {sch}: killed, no netlist") from None
    (workdir / f"{sch.stem}.xschem.log").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    if proc.returncode != 0:
        raise XschemError(f"xschem exit {proc.returncode} on {sch} (log in {workdir})")
    if not out.is_file() or out.stat().st_size == 0:
        raise XschemError(f"xschem wrote no netlist {out} (log in {workdir})")
    text = out.read_text()
    if "IS MISSING" in text:  # xschem exits 0 on a symbol it cannot find
        raise XschemError(f"{out}: missing symbols: "
                          + "; ".join(l for l in text.splitlines() if "IS MISSING" in l))
    if not re.search(r"^\.subckt\s", text, flags=re.M | re.I):
        raise XschemError(f"{out} has no .subckt line")
    return out
