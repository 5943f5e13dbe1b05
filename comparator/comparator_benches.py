"""Comparator benches: render the jinja2 decks of this folder, run them, return figures.

Every figure is measured at one condition (corner x temperature) on one DUT netlist
(the schematic's or the extracted layout's), in run folders of its own.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from yokeshift import ngspice, spec
from yokeshift.spec import Condition

HERE = Path(__file__).resolve().parent
PORTS = "vdda vssa inp inn ibias pre pre_b rst rst_b out"

# Search and ramp settings: counts, not seconds.
SEARCH_BOUND_V = 8e-3      # the bisection looks for the trip point within +-8 mV
SEARCH_ITERATIONS = 12     # 16 mV / 2**12 = 3.9 uV resolution
T_STEP = 50e-9             # .tran step: bounds the point count


def params() -> dict:
    return yaml.safe_load((HERE / "comparator_params.yaml").read_text())


def seeds() -> tuple[int, list[int]]:
    d = yaml.safe_load((HERE / "comparator_seeds.yaml").read_text())
    per, s = int(d["per_seed"]), [int(x) for x in d["seeds"]]
    if per * len(s) != spec.mc_samples():
        raise ValueError(f"seed list gives {per * len(s)} samples; the specification asks {spec.mc_samples()}")
    return per, s


def _frame(dut: Path, cond: Condition, mismatch: bool) -> dict:
    p = params()
    return dict(lib_line=ngspice.lib_line(cond, mismatch), temp_c=cond.temp_c, dut=str(dut.resolve()),
                t_clk=1.0 / spec.clock_hz(), t_edge=10e-9, vdda=spec.supply_v("vdda"),
                vcm=float(p["vcm_v"]), ibias=float(p["ibias_a"]), ports=PORTS, t_step=T_STEP)


@dataclass
class OffsetRun:
    condition: str
    offsets_mv: list[float]
    at_bound: list[int]        # samples whose search ran to the bound (no trip found): a failure


def offset_mc(dut: Path, cond: Condition, workdir: Path, samples: int | None = None,
              drive: str = "inp") -> OffsetRun:
    """Corrected offset (inp - inn at the trip, mV) of each Monte Carlo sample by bisection.

    drive="inp" searches on the positive input (the method the row is judged on);
    drive="inn" searches on the negative input, the independent second method.
    """
    if drive not in ("inp", "inn"):
        raise ValueError(f"drive must be inp or inn, not {drive!r}")
    per, seed_list = seeds()
    n = samples or per * len(seed_list)
    decks = []
    for j, seed in enumerate(seed_list):
        k = min(per, n - j * per)
        if k <= 0:
            break
        d = workdir / f"offset_{drive}_{cond.name}_s{seed}" / "offset.spice"
        ngspice.render(HERE / "comparator_offset.spice.j2", d, **_frame(dut, cond, True), seed=seed,
                       samples=k, bound=SEARCH_BOUND_V, iterations=SEARCH_ITERATIONS, drive=drive)
        decks.append(d)
    vals = [v for r in ngspice.run_many(decks, expect=("offset",)) for v in r.values("offset")]
    if len(vals) != n:
        raise ngspice.SimError(f"offset search gave {len(vals)} samples, expected {n}")
    step = 2 * SEARCH_BOUND_V / 2 ** SEARCH_ITERATIONS
    at_bound = [i for i, v in enumerate(vals) if abs(v) >= SEARCH_BOUND_V - step]
    return OffsetRun(cond.name, [v * 1e3 for v in vals], at_bound)


def _crossing(t: np.ndarray, v: np.ndarray, level: float, t0: float, rising: bool) -> float | None:
    """First time after t0 where v crosses level in the given direction, or None.

    None also when v is already past the level at t0: the bench starts each decision from
    the other side (the previous input had the other sign), so that is a wrong decision.
    """
    m = t >= t0
    t, v = t[m], v[m]
    s = v > level if rising else v < level
    if s[0]:
        return None
    idx = np.argmax(s)
    if not s[idx]:
        return None
    i = idx
    return float(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))


def decision_time(dut: Path, cond: Condition, workdir: Path) -> dict[str, float | None]:
    """Time from the start of a bit cycle to a correct output for +-half an LSB of overdrive,
    after a cycle at -+vref/4 (nominal models, no mismatch). None = no decision in the cycle."""
    f = _frame(dut, cond, False)
    od, big = spec.lsb_v() / 2, spec.supply_v("vref") / 4
    decks, waves = [], []
    for name, sign in (("rise", 1), ("fall", -1)):
        d = workdir / f"tdec_{cond.name}_{name}" / "tdec.spice"
        wave = d.parent / "out.txt"
        ngspice.render(HERE / "comparator_tdec.spice.j2", d, **f, sign=sign, od=od, big=big, wave=wave.name)
        decks.append(d)
        waves.append((name, sign, wave))
    ngspice.run_many(decks, expect=("done",))
    res: dict[str, float | None] = {}
    t0, t_end = 4 * f["t_clk"], 5 * f["t_clk"]
    for name, sign, wave in waves:
        if not wave.is_file():
            raise ngspice.SimError(f"decision-time waveform missing: {wave}")
        data = np.loadtxt(wave)
        t, v = data[:, 0], data[:, 1]
        tc = _crossing(t, v, f["vdda"] / 2, t0 + f["t_edge"], rising=(sign > 0))
        res[name] = None if tc is None or tc > t_end else tc - t0
    return res


def supply_current(dut: Path, cond: Condition, workdir: Path) -> dict[str, float]:
    """Mean vdda current over one conversion, and the reference current, in amperes."""
    f = _frame(dut, cond, False)
    d = workdir / f"current_{cond.name}" / "current.spice"
    ngspice.render(HERE / "comparator_current.spice.j2", d, **f, swing=10e-3)
    r = ngspice.run(d, expect=("idd",))
    return {"idd_a": r.values("idd")[0], "ibias_a": f["ibias"]}
