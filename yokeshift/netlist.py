"""A cell's device table (topology + sizes) and the SPICE subcircuit it stands for.

Each block folder holds <cell>_topology.yaml (ports, every device's nets) and
<cell>_params.yaml (sizes, written by the block's sizing code). The schematic is drawn
from these; this module writes the same circuit as SPICE, to cross-check the schematic's
netlist and to feed benches before a schematic exists.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import yaml

from . import paths

MOS_PINS = ("d", "g", "s", "b")
CAP_PINS = ("c0", "c1")


class NetlistError(ValueError):
    """The device table is incomplete or inconsistent."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple[str, ...]
    w: float
    l: float
    m: int

    @property
    def is_cap(self) -> bool:
        return self.model.startswith("cap_mim")


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    params: dict

    def device(self, name: str) -> Device:
        for d in self.devices:
            if d.name == name:
                return d
        raise NetlistError(f"{self.name}: no device {name}")


def _read(path: Path) -> dict:
    if not path.is_file():
        raise NetlistError(f"missing file: {path}")
    data = yaml.safe_load(path.read_text())
    if not isinstance(data, dict):
        raise NetlistError(f"garbled file: {path}")
    return data


def load_cell(cell: str, params_file: Path | None = None, topology_file: Path | None = None) -> Cell:
    """Read the topology (default <cell>/<cell>_topology.yaml) and the sizes (default
    <cell>/<cell>_params.yaml); trial files can stand in for either."""
    folder = paths.ROOT / cell
    topo = _read(topology_file or folder / f"{cell}_topology.yaml")
    params = _read(params_file or folder / f"{cell}_params.yaml")
    sizes = params.get("devices") or {}
    if set(sizes) != set(topo["devices"]):
        raise NetlistError(
            f"{cell}: sizes and topology name different devices: "
            f"only in sizes {sorted(set(sizes) - set(topo['devices']))}, "
            f"only in topology {sorted(set(topo['devices']) - set(sizes))}")
    devices = []
    for name, nets in topo["devices"].items():
        size = sizes[name]
        model = str(size["model"])
        pins = CAP_PINS if model.startswith("cap_mim") else MOS_PINS
        if set(nets) != set(pins):
            raise NetlistError(f"{cell}.{name}: pins {sorted(nets)} != {list(pins)}")
        m = int(size.get("m", 1))
        if m < 1:
            raise NetlistError(f"{cell}.{name}: m must be >= 1")
        devices.append(Device(name, model, tuple(str(nets[p]) for p in pins),
                              float(size["w"]), float(size["l"]), m))
    return Cell(cell, tuple(topo["ports"]), tuple(devices), params)


def spice_subckt(c: Cell) -> str:
    """The cell as a .subckt with the kit's device names (W per finger, m and mult alike; a MIM's
    mismatch reads mult, so its m units draw as m units)."""
    lines = [f".subckt {c.name} {' '.join(c.ports)}"]
    for d in c.devices:
        if d.is_cap:
            lines.append(f"X{d.name} {' '.join(d.nets)} sky130_fd_pr__{d.model} W={d.w:g} L={d.l:g} MF={d.m} m={d.m} "
                         f"mult={d.m}")
        else:
            lines.append(f"X{d.name} {' '.join(d.nets)} sky130_fd_pr__{d.model} L={d.l:g} W={d.w:g} nf=1 "
                         f"mult={d.m} m={d.m}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
