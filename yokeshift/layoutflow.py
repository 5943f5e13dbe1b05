"""The layout gates every cell shares, a picture of any layout, and loading a layout script.

    signoff_layout(top, gds, meta, ports, schematic, devices, workdir, layout_check, pex_checks)
        DRC (Magic and KLayout, both 0, each proving its deck ran: drc.run_both), strict LVS
        with the schematic's port order (magic.extract_lvs, lvs.lvs), the cell's own layout
        check from the geometry, parasitic extraction judged by extraction.judge (ports in order,
        every finger a kit device, parasitics present) and the cell's own checks on the
        extracted netlist. Returns {"drc", "lvs", "extraction", "layout_check"}, each with
        "passed"; writes workdir/signoff_layout.json.
    layout_png(gds, png, top)   a PNG of a layout (KLayout in batch, the kit's layer colours)
    run_layout_script(script, args, gds)   a klayout.db placement script, then (gds, metadata)

Run as a script in a Python with klayout (guardring.run_klayout_python does that), this module
draws the picture: python -m yokeshift.layoutflow --png IN.gds OUT.png [--top CELL] [--width PX].
Only the standard library is imported at the top, so that KLayout's own Python can run it.
"""
from __future__ import annotations

import importlib.util
import json
import sys
from pathlib import Path
from types import ModuleType
from typing import Callable, Iterable, Sequence

from . import drc, extraction, guardring, lvs, magic
from .tools import require

TOOLS = ("magic", "klayout", "netgen")
# KLayout's run on a large layout (a picture, a placement script) ends in seconds to minutes:
# a hung one fails its step
PICTURE_TIMEOUT_S = 300
LAYOUT_TIMEOUT_S = 600


class LayoutFlowError(RuntimeError):
    """A cell's own check returned something the gates cannot read."""


def require_tools() -> None:
    """Every layout tool present, else ToolMissing naming the first that is not."""
    for tool in TOOLS:
        require(tool)


def load_script_module(path: Path, name: str) -> ModuleType:
    """A layout script as a module (its naming helpers need no klayout)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"layout script not found: {path}")
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = mod  # dataclasses look their module up there
    spec.loader.exec_module(mod)
    return mod


def run_layout_script(script: Path, args: Sequence[str], gds: Path, timeout: float = LAYOUT_TIMEOUT_S
                      ) -> tuple[Path, dict]:
    """Run a klayout.db placement script that writes `gds` and its metadata (`gds` with .json);
    return (gds, metadata). A stale gds is removed first; a missing output raises."""
    gds = Path(gds).resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.unlink(missing_ok=True)
    guardring.run_klayout_python(Path(script), [str(a) for a in args], timeout=timeout)
    meta_file = gds.with_suffix(".json")
    if not gds.is_file() or not meta_file.is_file():
        raise FileNotFoundError(f"layout script wrote no {gds} / {meta_file}")
    return gds, json.loads(meta_file.read_text())


def lvs_schematic(cell: str, workdir: Path, params_file: Path | None = None) -> Path:
    """The schematic side of LVS: xschem's LVS netlist of <cell>/<cell>.sch, or, for a trial
    params file (a sizing candidate, a planted fault), the device table written as SPICE."""
    from . import netlist, paths
    if params_file is None:
        from . import xschem
        return xschem.netlist(paths.ROOT / cell / f"{cell}.sch", Path(workdir) / "xschem", lvs=True)
    path = Path(workdir) / f"{cell}_schematic.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist.spice_subckt(netlist.load_cell(cell, params_file)))
    return path


def layout_in_hand(workdir: Path, gds: Path | None, meta: dict | None,
                   build: Callable[[Path], tuple[Path, dict]]) -> tuple[Path, dict]:
    """(gds, metadata) for a sign-off: `build(workdir)` when no gds is given, else the given gds
    (which must exist) with its metadata (given, or the .json beside it)."""
    if gds is None:
        return build(Path(workdir))
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"layout not found: {gds}")
    if meta is None:
        meta_file = gds.with_suffix(".json")
        if not meta_file.is_file():
            raise FileNotFoundError(f"layout metadata not found: {meta_file}")
        meta = json.loads(meta_file.read_text())
    return gds, meta


def _verdict(record: object, who: str, needs_problems: bool) -> dict:
    """A cell check's record, checked: a dict with a bool `passed` (and a `problems` list)."""
    if not isinstance(record, dict) or not isinstance(record.get("passed"), bool):
        raise LayoutFlowError(f"{who} returned no verdict: {record!r:.300}")
    if needs_problems and not isinstance(record.get("problems"), list):
        raise LayoutFlowError(f"{who} returned no problems list: {record!r:.300}")
    return record


def signoff_layout(top: str, gds: Path, meta: dict, ports: Sequence[str], schematic: Path, devices: Iterable,
                   workdir: Path, layout_check: Callable[[Path, dict], dict],
                   pex_checks: Callable[[Path, dict], dict] | None = None,
                   pex_checks_key: str = "checks") -> dict:
    """Sign off the layout `gds` (top cell `top`, metadata `meta`) in `workdir`.

    `ports` is the schematic's port order, `schematic` its netlist for LVS, `devices` the cell's
    device table (objects with .model and .m: every finger must come out of the extraction).
    `layout_check(gds, meta)` is the cell's own check from the geometry (a dict with `passed`);
    `pex_checks(pex, meta)`, if given, the cell's own checks on the extracted netlist
    ({"passed", "problems", ...}), kept in the extraction gate under `pex_checks_key` and merged
    into its passed and problems.

    Returns {gate: {"passed": bool, ...counts and paths}} for the specification's gates drc,
    lvs, extraction and layout_check. Raises ToolMissing, FileNotFoundError or the flow's own
    errors when something cannot run; a check that returns no verdict raises LayoutFlowError.
    """
    require_tools()
    gds, workdir = Path(gds), Path(workdir).resolve()
    if not gds.is_file():
        raise FileNotFoundError(f"layout not found: {gds}")
    if not Path(schematic).is_file():
        raise FileNotFoundError(f"schematic netlist not found: {schematic}")
    workdir.mkdir(parents=True, exist_ok=True)
    ports = list(ports)

    clean, results = drc.run_both(gds, top, workdir / "drc")
    lay = magic.extract_lvs(gds, top, workdir / "extract", port_order=ports)
    lv = lvs.lvs(lay, schematic, top, workdir / "lvs")
    checked = _verdict(layout_check(gds, meta), "the layout check", needs_problems=False)
    pex = magic.extract_pex(gds, top, workdir / "pex", port_order=ports)
    judged = extraction.judge(pex, top, ports, extraction.expected_devices(devices))
    if pex_checks is not None:
        own = _verdict(pex_checks(pex, meta), "the extraction's cell checks", needs_problems=True)
        judged[pex_checks_key] = own
        judged["problems"] = judged["problems"] + own["problems"]
        judged["passed"] = bool(judged["passed"] and own["passed"])
    # one entry per sign-off gate of the specification (section signoff), each with `passed`
    out = {
        "drc": {"passed": bool(clean), **{r.tool: r.count for r in results},
                "groups": {r.tool: list(r.groups) for r in results},
                "rules": {r.tool: r.rules for r in results},
                "reports": {r.tool: str(r.report) for r in results},
                "gds": str(gds), **({"cell_size_um": meta["size_um"]} if "size_um" in meta else {})},
        "lvs": {"passed": bool(lv.match), "problems": lv.problems, "report": str(lv.report),
                "layout_netlist": str(lay), "schematic_netlist": str(schematic),
                "ports": magic.subckt_ports(lay, top)},
        "extraction": judged,
        "layout_check": checked,
    }
    (workdir / "signoff_layout.json").write_text(json.dumps(out, indent=1))
    return out


# --- a picture of a layout -----------------------------------------------------------------------

def layout_png(gds: Path, png: Path, top: str | None = None, width_px: int = 1200) -> Path:
    """A PNG picture of a layout's top cell (or of `top`): KLayout in batch, every layer in the
    kit's colours. Raises if the layout is missing or no picture is written."""
    gds, png = Path(gds).resolve(), Path(png).resolve()
    if not gds.is_file():
        raise FileNotFoundError(f"layout not found: {gds}")
    png.parent.mkdir(parents=True, exist_ok=True)
    png.unlink(missing_ok=True)
    args = ["--png", str(gds), str(png), "--width", str(int(width_px))] + (["--top", top] if top else [])
    guardring.run_klayout_python("yokeshift.layoutflow", args, timeout=PICTURE_TIMEOUT_S)
    if not png.is_file() or png.stat().st_size == 0:
        raise FileNotFoundError(f"no picture written: {png}")
    return png


def layer_properties() -> Path:
    """The kit's KLayout layer colours (sky130A.lyp); raises if the kit has none."""
    from .paths import pdk_path
    return pdk_path("libs.tech", "klayout", "tech", "sky130A.lyp")


def picture(gds: Path, png: Path, top: str | None = None, width_px: int = 1200) -> Path:
    """Draw the picture (in a Python with klayout.lay, no GUI); the height follows the cell's
    aspect ratio. Raises if `top` is not in the layout or the picture is not written."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    if top is not None:
        cv = view.active_cellview()
        if not cv.layout().has_cell(top):
            raise ValueError(f"{gds} has no cell {top}")
        cv.cell_name = top
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.box()
    height = max(1, round(width_px * box.height() / box.width()))
    view.save_image(str(png), width_px, height)
    if not Path(png).is_file() or Path(png).stat().st_size == 0:
        raise RuntimeError(f"no picture written to {png}")
    return Path(png)


def _main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="a PNG picture of a layout")
    ap.add_argument("--png", nargs=2, metavar=("GDS", "PNG"), required=True)
    ap.add_argument("--top", default=None)
    ap.add_argument("--width", type=int, default=1200)
    a = ap.parse_args(argv)
    print(picture(Path(a.png[0]), Path(a.png[1]), a.top, a.width))
    return 0


if __name__ == "__main__":
    sys.exit(_main(sys.argv[1:]))
