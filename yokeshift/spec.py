"""The yokeshift ADC specification (binding), read from ../shared/spec.

Corners and conditions are enums and typed tuples: an unknown name is an error.
"""
from __future__ import annotations

import enum
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import Any

import yaml

from . import paths


class SpecError(ValueError):
    """The specification is missing, garbled, or asked for something it does not hold."""


class Corner(str, enum.Enum):
    """A model section a condition runs at: the process corners (section conditions,
    process_corners) and the capacitor corners (conditions.capacitor_corners.sections)."""
    tt = "tt"
    ss = "ss"
    ff = "ff"
    hh = "hh"
    ll = "ll"

    @classmethod
    def parse(cls, name: str) -> "Corner":
        try:
            return cls(name)
        except ValueError:
            raise SpecError(f"unknown corner {name!r}; the specification has {[c.value for c in cls]}") from None

    @property
    def mc_section(self) -> str:
        """The model section with mismatch (tt -> tt_mm), from the specification."""
        sections = load()["conditions"]["monte_carlo"]["model_sections"]
        if self.value not in sections:
            raise SpecError(f"the specification names no mismatch model section for corner {self.value}")
        return sections[self.value]


@dataclass(frozen=True, order=True)
class Condition:
    corner: Corner
    temp_c: float

    @property
    def name(self) -> str:
        return f"{self.corner.value}_{self.temp_c:g}C"

    @classmethod
    def parse(cls, text: str) -> "Condition":
        """'tt_27C' -> Condition(tt, 27); anything else is an error."""
        try:
            c, t = text.split("_", 1)
            if not t.endswith("C"):
                raise ValueError
            temp = float(t[:-1])
        except ValueError:
            raise SpecError(f"garbled condition {text!r}: expected like 'tt_27C'") from None
        return cls(Corner.parse(c), temp)


@lru_cache(maxsize=4)
def _load(path: str) -> dict[str, Any]:
    p = Path(path)
    if not p.is_file():
        raise SpecError(f"specification not found: {p}")
    try:
        data = yaml.safe_load(p.read_text())
    except yaml.YAMLError as e:
        raise SpecError(f"specification garbled: {p}: {e}") from None
    if not isinstance(data, dict) or data.get("title") != "yokeshift ADC specification":
        raise SpecError(f"not the yokeshift ADC specification: {p}")
    return data


def load(path: Path | None = None) -> dict[str, Any]:
    return _load(str(path or paths.SPEC_FILE))


def supply_v(name: str) -> float:
    return float(load()["conditions"]["supplies_v"][name])


def all_conditions() -> list[Condition]:
    """Every process corner x temperature pair (six), as the binding rows require."""
    c = load()["conditions"]
    return [Condition(Corner.parse(k), float(t)) for k in c["process_corners"] for t in c["temperatures_c"]]


def ci_conditions() -> list[Condition]:
    return [Condition(Corner.parse(d["corner"]), float(d["temperature_c"])) for d in load()["conditions"]["ci_conditions"]]


def typical() -> Condition:
    t = load()["conditions"]["typical"]
    return Condition(Corner.parse(t["corner"]), float(t["temperature_c"]))


def row(name: str) -> dict[str, Any]:
    rows = load()["binding_rows"]
    if name not in rows:
        raise SpecError(f"no binding row {name!r} in the specification")
    return rows[name]


def mc_samples() -> int:
    return int(load()["conditions"]["monte_carlo"]["samples"])


def clock_hz() -> float:
    return float(load()["architecture"]["clock_hz"])


def bit_cycle_s() -> float:
    """One bit cycle: one clock period (section architecture, clock_hz)."""
    return 1.0 / clock_hz()


def lsb_v() -> float:
    """One LSB of the 8-bit converter at vref."""
    return supply_v("vref") / 2 ** int(load()["architecture"]["resolution_bits"])


# --- names the project checks its own files against ------------------------

def kit() -> str:
    """The process kit of release 1 (section process)."""
    return str(load()["process"]["kit"])


def check_kit(name: str) -> str:
    """`name` if it is the specification's kit; any other kit name is an error."""
    if name != kit():
        raise SpecError(f"process kit {name!r} is not the specification's kit {kit()!r}")
    return name


def binding_rows() -> list[str]:
    return list(load()["binding_rows"])


def stretch_rows() -> list[str]:
    return list(load().get("stretch_rows") or {})


def any_row(name: str) -> dict[str, Any]:
    """A binding or a stretch row by name; an unknown name is an error."""
    d = load()
    for section in ("binding_rows", "stretch_rows"):
        if name in (d.get(section) or {}):
            return d[section][name]
    raise SpecError(f"no binding or stretch row {name!r} in the specification")


def cells() -> list[str]:
    return [str(c) for c in load()["cells"]]


def planted_faults() -> dict[str, dict[str, Any]]:
    return dict(load()["planted_faults"])


def views() -> list[str]:
    return [str(v) for v in load()["views"]]


def later_releases() -> list[str]:
    return [str(v) for v in load().get("later_releases") or []]


def signoff_gates() -> list[str]:
    """Sign-off gates every cell passes (section signoff), less those 'not applicable'."""
    return [k for k, v in load()["signoff"].items() if not str(v).startswith("not applicable")]


def power_condition() -> Condition:
    p = load()["conditions"]["power"]
    return Condition(Corner.parse(p["corner"]), float(p["temperature_c"]))


EVERY_PAIR = "every process corner x temperature"   # the `at` of rows and budgets held at all six


def conditions_at(at: Any, what: str) -> list[Condition]:
    """An `at` of the specification: all six pairs, or the single condition it names."""
    if at == EVERY_PAIR:
        return all_conditions()
    if isinstance(at, dict) and set(at) == {"corner", "temperature_c"}:
        return [Condition(Corner.parse(at["corner"]), float(at["temperature_c"]))]
    raise SpecError(f"{what}: unreadable 'at': {at!r}")


@dataclass(frozen=True)
class CapacitorCorners:
    """Section conditions, capacitor_corners: the kit's capacitor spread (tt devices)."""
    sections: tuple[str, ...]     # model sections of the kit's combined file (hh, ll)
    temperature_c: float
    rows: tuple[str, ...]         # binding rows that hold here too

    @property
    def conditions(self) -> list[Condition]:
        return [Condition(Corner.parse(s), self.temperature_c) for s in self.sections]


def capacitor_corners() -> CapacitorCorners:
    c = load()["conditions"]["capacitor_corners"]
    cc = CapacitorCorners(tuple(str(s) for s in c["sections"]), float(c["temperature_c"]),
                          tuple(str(r) for r in c["rows"]))
    for r in cc.rows:
        row(r)   # a binding row, or an error
    return cc


def row_conditions(name: str) -> list[Condition]:
    """The conditions a row must hold at: all six pairs or the single one it names, and the
    capacitor corners for the rows that section names (dnl, inl)."""
    conds = conditions_at(any_row(name)["at"], f"row {name!r}")
    cc = capacitor_corners()
    return conds + cc.conditions if name in cc.rows else conds


def cell_budgets() -> dict[str, dict[str, Any]]:
    """Section cell_budgets: each holds like a binding row, on both netlist views."""
    return dict(load().get("cell_budgets") or {})


def cell_budget(name: str) -> dict[str, Any]:
    budgets = cell_budgets()
    if name not in budgets:
        raise SpecError(f"no cell budget {name!r} in the specification; it has {sorted(budgets)}")
    return budgets[name]


def budget_conditions(name: str) -> list[Condition]:
    return conditions_at(cell_budget(name)["at"], f"cell budget {name!r}")


def power_shares() -> dict[str, float]:
    """Section cell_budgets, power_share: each cell's share of the power row, in uW, by cell."""
    shares = cell_budget("power_share").get("max_uw")
    if not isinstance(shares, dict) or not shares:
        raise SpecError(f"cell budget 'power_share': max_uw is not a share per cell: {shares!r}")
    unknown = sorted(set(map(str, shares)) - set(cells()))
    if unknown:
        raise SpecError(f"cell budget 'power_share': share(s) of unknown cell(s) {unknown}")
    return {str(c): float(v) for c, v in shares.items()}


def dac_settling_time_s() -> float:
    """When the DAC's residue is read after its MSB step (section cell_budgets, dac_settling):
    within_fraction_of_bit_cycle of a bit cycle."""
    return float(cell_budget("dac_settling")["within_fraction_of_bit_cycle"]) * bit_cycle_s()


def known_conditions() -> list[Condition]:
    """Every condition the specification names anywhere; a figure at any other is an error."""
    found = set(all_conditions()) | set(ci_conditions()) | {typical(), power_condition()}
    for r in binding_rows() + stretch_rows():
        found |= set(row_conditions(r))
    for b in cell_budgets():
        found |= set(budget_conditions(b))
    return sorted(found)


def parse_known_condition(text: str) -> Condition:
    """A condition name as written in a figures file: canonical ('tt_27C') and named by the spec."""
    c = Condition.parse(text)
    if c.name != text:
        raise SpecError(f"condition {text!r} is not written canonically (expected {c.name!r})")
    if c not in known_conditions():
        raise SpecError(f"condition {text!r} is not one the specification names")
    return c
