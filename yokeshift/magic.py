"""Magic in batch: device generation, full DRC, LVS and parasitic extraction.

Magic exits 0 after a Tcl error, so every script runs inside `catch` and exits 2 on an
error; every output a step promises is checked to exist afterwards. Nothing here passes on
missing output: a step that cannot produce its files raises MagicError.
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping, Sequence

from .paths import pdk_path
from .tools import require

ERROR_TAG = "YOKESHIFT_TCL_ERROR"


class MagicError(RuntimeError):
    """A Magic run failed: non-zero exit, a Tcl error, or a missing output file."""


@dataclass(frozen=True)
class MagicRun:
    """One finished Magic batch run: its script, log and checked outputs."""

    script: Path
    log: Path
    outputs: tuple[Path, ...]


@dataclass(frozen=True)
class DeviceSpec:
    """One device cell made by the kit's generator, e.g.
    DeviceSpec("mn1", "sky130_fd_pr__nfet_03v3_nvt", {"w": 4, "l": 0.5, "guard": 1})."""

    name: str
    device: str
    params: Mapping[str, object] = field(default_factory=dict)


def _tcl_word(text: str | Path) -> str:
    """Quote a path or name for Tcl (braces; refuse text that would break them)."""
    s = str(text)
    if any(c in s for c in "{}\\\n"):
        raise MagicError(f"cannot pass {s!r} to Tcl safely")
    return "{" + s + "}"


def run_script(body: str, workdir: Path, expected: Sequence[Path] = (), name: str = "magic",
               timeout: float = 900) -> MagicRun:
    """Run Tcl `body` in batch Magic (sky130A rc) inside `workdir`.

    The body is wrapped in `catch`; a Tcl error exits 2. Raises MagicError on a non-zero exit,
    a Tcl error, a timeout, or if any path in `expected` (relative ones are taken in
    `workdir`) is missing or empty afterwards
    (stale copies are deleted first so an old file cannot pass).
    """
    magic = require("magic")
    rc = pdk_path("libs.tech", "magic", "sky130A.magicrc")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    expected = tuple(Path(p) if Path(p).is_absolute() else workdir / p for p in expected)
    for p in expected:
        p.unlink(missing_ok=True)
    script = workdir / f"{name}.tcl"
    script.write_text(
        f"if {{[catch {{\ncd {_tcl_word(workdir)}\n{body}\n}} err]}} {{\n"
        f"  puts stderr \"{ERROR_TAG}: $err\"\n  puts stderr $::errorInfo\n  exit 2\n}}\nexit 0\n")
    log = workdir / f"{name}.log"
    try:
        proc = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                              cwd=workdir, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise MagicError(f"magic timed out after {timeout} s on {script}") from e
    log.write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    if proc.returncode != 0 or ERROR_TAG in proc.stderr:
        tail = "\n".join(proc.stderr.strip().splitlines()[-8:])
        raise MagicError(f"magic failed (exit {proc.returncode}) on {script}; see {log}\n{tail}")
    missing = [str(p) for p in expected if not p.is_file() or p.stat().st_size == 0]
    if missing:
        raise MagicError(f"magic ran but did not write {missing}; see {log}")
    return MagicRun(script, log, expected)


# Tcl proc shared by generate_devices and hand-written device scripts (tests/cases/*/devices.tcl).
DEVICE_PROC = r"""
proc ys_device {device name params} {
    # a fresh cell: `load` of an existing .mag would draw on top of the old geometry
    if {[file exists $name.mag]} { error "stale $name.mag in [pwd]" }
    set p [sky130::${device}_check [dict merge [sky130::${device}_defaults] $params]]
    load $name -silent
    box values 0 0 0 0
    sky130::${device}_draw $p
    save $name
    gds write $name.gds
}
"""


def generate_devices(specs: Sequence[DeviceSpec], out_dir: Path) -> dict[str, Path]:
    """Draw each device with sky130::<device>_defaults/_check/_draw into out_dir/<name>.mag/.gds.

    Note that `_check` clamps out-of-range values silently: callers compare the extracted W/L
    with what they asked for (LVS does). Returns {name: gds path}.
    """
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    for s in specs:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", s.name):
            raise MagicError(f"bad cell name {s.name!r}")
        (out_dir / f"{s.name}.mag").unlink(missing_ok=True)
    calls = "\n".join(
        f"ys_device {s.device} {s.name} {{{' '.join(f'{k} {v}' for k, v in s.params.items())}}}"
        for s in specs)
    expected = [out_dir / f"{s.name}.{ext}" for s in specs for ext in ("mag", "gds")]
    run_script(DEVICE_PROC + calls, out_dir, expected, name="devices")
    return {s.name: out_dir / f"{s.name}.gds" for s in specs}


def generate_devices_from_tcl(tcl_file: Path, out_dir: Path, names: Sequence[str]) -> dict[str, Path]:
    """Run a hand-written device script (calls of `ys_device device name {params}`) in out_dir.

    `names` are the cells it must write; each must come out as .mag and .gds.
    """
    tcl_file = Path(tcl_file)
    if not tcl_file.is_file():
        raise FileNotFoundError(f"device script not found: {tcl_file}")
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    for n in names:
        (out_dir / f"{n}.mag").unlink(missing_ok=True)
    expected = [out_dir / f"{n}.{ext}" for n in names for ext in ("mag", "gds")]
    run_script(DEVICE_PROC + tcl_file.read_text(), out_dir, expected, name="devices")
    return {n: out_dir / f"{n}.gds" for n in names}


def _load_gds(gds: Path, top: str) -> str:
    """Tcl that reads a GDS and makes `top` the selected edit cell."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FileNotFoundError(f"layout not found: {gds}")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", top):
        raise MagicError(f"bad top cell name {top!r}")
    return (f"gds read {_tcl_word(gds)}\n"
            f"if {{[lsearch [cellname list allcells] {top}] < 0}} {{ error \"no cell {top} in {gds}\" }}\n"
            f"load {top}\nselect top cell\n")


def _port_order_tcl(port_order: Sequence[str] | None) -> str:
    """Tcl that numbers the ports in `port_order` (Magic's own order is GDS read order, by layer)."""
    if not port_order:
        return ""
    return "".join(f"port {p} index {i}\n" for i, p in enumerate(port_order, start=1))


@dataclass(frozen=True)
class MagicDrc:
    """Raw Magic DRC outcome: error-tile count and {rule text: number of boxes}."""

    count: int
    rules: dict[str, int]
    report: Path


def run_drc(gds: Path, top: str, workdir: Path) -> MagicDrc:
    """Full DRC (drc(full)) of `top` in `gds`; the report file is parsed by parse_drc_report."""
    workdir = Path(workdir).resolve()
    report = workdir / "magic_drc.txt"
    body = _load_gds(gds, top) + f"""
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
set f [open {_tcl_word(report.resolve())} w]
puts $f "count $n"
foreach {{rule boxes}} [drc listall why] {{ puts $f "rule [llength $boxes]\\t$rule" }}
close $f
"""
    run_script(body, workdir, [report], name="drc")
    return parse_drc_report(report)


def parse_drc_report(report: Path) -> MagicDrc:
    """Parse the report that run_drc writes; raises ValueError if it is missing or garbled."""
    report = Path(report)
    if not report.is_file():
        raise FileNotFoundError(f"Magic DRC report missing: {report}")
    count = None
    rules: dict[str, int] = {}
    for line in report.read_text(errors="replace").splitlines():
        if m := re.fullmatch(r"count (\d+)", line.strip()):
            if count is not None:
                raise ValueError(f"two count lines in {report}")
            count = int(m.group(1))
        elif m := re.fullmatch(r"rule (\d+)\t(.+)", line):
            rules[m.group(2)] = rules.get(m.group(2), 0) + int(m.group(1))
        elif line.strip():
            raise ValueError(f"garbled line in Magic DRC report {report}: {line!r}")
    if count is None:
        raise ValueError(f"Magic DRC report {report} has no count line")
    if count == 0 and rules:
        raise ValueError(f"Magic DRC report {report} says 0 but names rules {list(rules)}")
    return MagicDrc(count, rules, report)


def extract_lvs(gds: Path, top: str, workdir: Path, port_order: Sequence[str] | None = None) -> Path:
    """Extract `top` for LVS (`extract all`, `ext2spice lvs`) into workdir/<top>_lvs.spice.

    `port_order` numbers the ports first (by name; an unknown name is a Tcl error), so the
    .subckt line follows the schematic. Returns the netlist path.
    """
    workdir = Path(workdir).resolve()
    out = workdir / f"{top}_lvs.spice"
    body = (_load_gds(gds, top) + _port_order_tcl(port_order) +
            f"extract all\next2spice lvs\next2spice -o {_tcl_word(out.resolve())}\n")
    run_script(body, workdir, [out], name="extract_lvs")
    _require_subckt(out, top)
    return out


def extract_pex(gds: Path, top: str, workdir: Path, port_order: Sequence[str] | None = None,
                resistance: bool = False) -> Path:
    """Extract `top` with parasitic capacitance (and optionally resistance) for ngspice.

    Hierarchical extraction with coupling, written flat (`ext2spice hierarchy off`) inside one
    `.subckt top` with cthresh/rthresh 0. Devices come out as X instances of the sky130_fd_pr
    subcircuits (e.g. sky130_fd_pr__nfet_03v3_nvt ... w=4 l=0.5), sizes in um, so the file is
    included next to `.lib .../combined/sky130.lib.spice tt`. Returns the netlist path.
    """
    workdir = Path(workdir).resolve()
    out = workdir / f"{top}_pex.spice"
    body = (_load_gds(gds, top) + _port_order_tcl(port_order) +
            "extract do capacitance\nextract do coupling\n" +
            ("extract do resistance\n" if resistance else "extract no resistance\n") +
            "extract all\next2spice lvs\next2spice cthresh 0\next2spice rthresh 0\n"
            "ext2spice hierarchy off\next2spice subcircuit top on\n"
            f"ext2spice -o {_tcl_word(out.resolve())}\n")
    run_script(body, workdir, [out], name="extract_pex")
    _require_subckt(out, top)
    return out


def _require_subckt(netlist: Path, top: str) -> None:
    """Raise unless the netlist defines `.subckt top` with at least one port."""
    ports = subckt_ports(netlist, top)
    if not ports:
        raise MagicError(f"{netlist}: .subckt {top} has no ports (labels need pin boxes, xx/16)")


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port names of `.subckt cell` in a SPICE file, in order (continuation lines joined).

    Raises ValueError if the file or the subckt is missing.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"netlist not found: {netlist}")
    text = re.sub(r"\n\+", " ", netlist.read_text(errors="replace"))
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise ValueError(f"no .subckt {cell} in {netlist}")


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def pex_smoke(netlist: Path, top: str, workdir: Path, port_volts: Mapping[str, float],
              corner: str = "tt", timeout: float = 300) -> dict[str, float]:
    """Operating point of an extracted netlist in ngspice with the kit's combined models.

    Ports in `port_volts` are driven; the others hang on 1 Tohm to ground. Returns every
    port's voltage. Raises ToolMissing without ngspice and RuntimeError if ngspice fails or a
    voltage is not printed (e.g. a device name the models do not know).
    """
    ngspice = require("ngspice")
    lib = pdk_path("libs.tech", "combined", "sky130.lib.spice")
    ports = subckt_ports(netlist, top)
    unknown = set(port_volts) - set(ports)
    if unknown:
        raise ValueError(f"{top} has no ports {sorted(unknown)} (ports: {ports})")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    nodes = [f"n_{p.lower()}" for p in ports]
    drive = [f"V{i} {n} 0 {port_volts[p]}" if p in port_volts else f"R{i} {n} 0 1e12"
             for i, (p, n) in enumerate(zip(ports, nodes))]
    deck = workdir / "pex_smoke.spice"
    deck.write_text("\n".join([
        f"* operating point of extracted {top}",
        f".lib {lib} {corner}",
        f".include {Path(netlist).resolve()}",
        f"Xdut {' '.join(nodes)} {top}", *drive,
        ".control", "op", *(f"print v({n})" for n in nodes), ".endc", ".end", ""]))
    proc = subprocess.run([ngspice, "-b", str(deck)], cwd=workdir, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=timeout)
    (workdir / "pex_smoke.log").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    volts = {}
    for p, n in zip(ports, nodes):
        m = re.search(rf"^v\({n}\)\s*=\s*(\S+)", proc.stdout, flags=re.M | re.I)
        if m:
            volts[p] = float(m.group(1))
    if proc.returncode != 0 or len(volts) != len(ports):
        raise RuntimeError(f"ngspice failed on {deck} (exit {proc.returncode}); see pex_smoke.log")
    return volts
