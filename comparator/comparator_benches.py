"""Comparator benches: render the jinja2 decks of this folder, run them, return figures.

Every figure is measured at one condition (corner x temperature) on one DUT netlist
(the schematic's or the extracted layout's), in run folders of its own.

The offset has two methods of their own, on the same Monte Carlo samples: offset_mc (method 1,
bisection, comparator_offset.spice.j2 on the shared frame comparator_bench.j2) and offset_sweep
(method 2, a level sweep with interpolation, comparator_offset_sweep.spice.j2: its own sources,
reading and parser). comparator_checks.agreement judges them sample by sample.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from yokeshift import ngspice, spec
from yokeshift.spec import Condition

HERE = Path(__file__).resolve().parent
PORTS = "vdda vssa inp inn ibias pre pre_b rst rst_b out"

# Search and ramp settings: counts, not seconds.
SEARCH_BOUND_V = 8e-3      # both offset methods look for the trip point within +-8 mV
SEARCH_ITERATIONS = 12     # 16 mV / 2**12 = 3.9 uV resolution
T_STEP = 50e-9             # .tran step: bounds the point count
# Method 2: 9 levels over the window (2 mV apart), then 3 zooms of 5 new levels each between
# the ends of the straddling pair (the ends are reused): 9 + 3 * 5 = 24 transients a sample.
SWEEP_FIRST_LEVELS = 9
SWEEP_ZOOM_LEVELS = 5
SWEEP_STAGES = 4

# Final resolutions: method 1's last bracket; method 2's last level spacing (2 mV / 6**3 = 9.3 uV)
BISECTION_RESOLUTION_MV = 2 * SEARCH_BOUND_V / 2 ** SEARCH_ITERATIONS * 1e3
SWEEP_RESOLUTION_MV = (2 * SEARCH_BOUND_V / (SWEEP_FIRST_LEVELS - 1)
                       / (SWEEP_ZOOM_LEVELS + 1) ** (SWEEP_STAGES - 1) * 1e3)


def params() -> dict:
    return yaml.safe_load((HERE / "comparator_params.yaml").read_text())


def seeds() -> tuple[int, list[int]]:
    d = yaml.safe_load((HERE / "comparator_seeds.yaml").read_text())
    per, s = int(d["per_seed"]), [int(x) for x in d["seeds"]]
    if per * len(s) != spec.mc_samples():
        raise ValueError(f"seed list gives {per * len(s)} samples; the specification asks {spec.mc_samples()}")
    return per, s


def seed_split(samples: int | None = None) -> list[tuple[int, int]]:
    """(seed, samples drawn after it) for the first `samples` of the 40 (None: all), one deck a
    seed: both offset methods draw sample i from the same seed, in the same order."""
    per, seed_list = seeds()
    n = samples or per * len(seed_list)
    if n > per * len(seed_list):
        raise ValueError(f"{n} samples asked; the seed list gives {per * len(seed_list)}")
    return [(seed, min(per, n - j * per)) for j, seed in enumerate(seed_list) if n - j * per > 0]


def _architecture(key: str) -> int:
    return int(spec.load()["architecture"][key])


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


def offset_mc(dut: Path, cond: Condition, workdir: Path, samples: int | None = None) -> OffsetRun:
    """Corrected offset (inp - inn at the trip, mV) of each Monte Carlo sample by bisection on
    inp (method 1, the one the row is judged on; offset_sweep is the second method)."""
    split = seed_split(samples)
    n = sum(k for _, k in split)
    decks = []
    for seed, k in split:
        d = workdir / f"offset_{cond.name}_s{seed}" / "offset.spice"
        ngspice.render(HERE / "comparator_offset.spice.j2", d, **_frame(dut, cond, True), seed=seed,
                       samples=k, bound=SEARCH_BOUND_V, iterations=SEARCH_ITERATIONS)
        decks.append(d)
    vals = [v for r in ngspice.run_many(decks, expect=("offset",)) for v in r.values("offset")]
    if len(vals) != n:
        raise ngspice.SimError(f"offset search gave {len(vals)} samples, expected {n}")
    step = 2 * SEARCH_BOUND_V / 2 ** SEARCH_ITERATIONS
    at_bound = [i for i, v in enumerate(vals) if abs(v) >= SEARCH_BOUND_V - step]
    return OffsetRun(cond.name, [v * 1e3 for v in vals], at_bound)


@dataclass
class SweepRun:
    condition: str
    offsets_mv: list[float]    # NaN where flagged
    flagged: list[int]         # samples with no rising crossing, or more than one crossing: a failure
    resolution_mv: float       # spacing of the last stage's levels


def parse_sweep(text: str, samples: int, half_v: float, t_read: float, source: str) -> list[float | None]:
    """Trip level (V) of each sample from the deck's SWEEP lines, or None for a flagged sample.

    A stage whose levels hold exactly one crossing of half_v, rising with the level, brackets the
    trip; the next stage must start and end on that pair. A stage without one ends the sample
    (flagged); a sweep that stops or goes on otherwise, a missing or repeated reading, or a
    reading not taken at t_read is garbled output and raises SimError.
    """
    readings: dict[int, dict[int, dict[int, tuple[float, float]]]] = {}
    for line in text.splitlines():
        if not line.startswith("SWEEP"):
            continue
        parts = line.split()
        try:
            if len(parts) != 7 or parts[0] != "SWEEP":
                raise ValueError
            k, stage, j = (int(p) for p in parts[1:4])
            x, v, t_end = (float(p) for p in parts[4:7])
        except ValueError:
            raise ngspice.SimError(f"{source}: garbled SWEEP line: {line!r}") from None
        if not all(math.isfinite(y) for y in (x, v, t_end)):
            raise ngspice.SimError(f"{source}: non-finite value in {line!r}")
        if abs(t_end - t_read) > 1e-5 * t_read:      # 6 printed digits
            raise ngspice.SimError(f"{source}: reading not taken at {t_read:.6g} s (transient failed?): {line!r}")
        per_stage = readings.setdefault(k, {}).setdefault(stage, {})
        if j in per_stage:
            raise ngspice.SimError(f"{source}: reading given twice: {line!r}")
        per_stage[j] = (x, v)
    if sorted(readings) != list(range(samples)):
        raise ngspice.SimError(f"{source}: sweep readings for samples {sorted(readings)}, expected 0..{samples - 1}")
    trips = []
    for k in range(samples):
        stages = readings[k]
        if sorted(stages) != list(range(len(stages))):
            raise ngspice.SimError(f"{source}: sample {k}: stages {sorted(stages)} are not contiguous")
        trips.append(_sweep_trip([stages[s] for s in range(len(stages))], half_v, f"{source}: sample {k}"))
    return trips


def _sweep_trip(stages: list[dict[int, tuple[float, float]]], half_v: float, source: str) -> float | None:
    bracket = ((-SEARCH_BOUND_V, math.nan), (SEARCH_BOUND_V, math.nan))
    for s, by_index in enumerate(stages):
        count = SWEEP_FIRST_LEVELS if s == 0 else SWEEP_ZOOM_LEVELS + 2
        if sorted(by_index) != list(range(count)):
            raise ngspice.SimError(f"{source}: stage {s} has levels {sorted(by_index)}, expected {count}")
        pts = [by_index[j] for j in range(count)]
        # the deck prints 6 digits: levels match to 10 nV
        if abs(pts[0][0] - bracket[0][0]) > 1e-8 or abs(pts[-1][0] - bracket[1][0]) > 1e-8:
            raise ngspice.SimError(f"{source}: stage {s} spans {pts[0][0]:.6g}..{pts[-1][0]:.6g} V, "
                                   f"not the bracket {bracket[0][0]:.6g}..{bracket[1][0]:.6g} V")
        high = [v > half_v for _, v in pts]
        changes = [i for i in range(1, count) if high[i] != high[i - 1]]
        if len(changes) != 1 or not high[changes[0]]:
            if s != len(stages) - 1:
                raise ngspice.SimError(f"{source}: the sweep went on past stage {s}, "
                                       "which has no single rising crossing")
            return None
        bracket = (pts[changes[0] - 1], pts[changes[0]])
    if len(stages) != SWEEP_STAGES:
        raise ngspice.SimError(f"{source}: the sweep stopped after {len(stages)} of {SWEEP_STAGES} stages")
    (x0, v0), (x1, v1) = bracket
    return x0 + (half_v - v0) * (x1 - x0) / (v1 - v0)


def offset_sweep(dut: Path, cond: Condition, workdir: Path, samples: int | None = None) -> SweepRun:
    """Corrected offset (inp - inn at the trip, mV) of each Monte Carlo sample by a level sweep
    with interpolation (method 2), at method 1's decision instant and on the same samples
    (one DUT instance, setseed per seed, reset per sample).

    A sample whose output never crosses vdda/2 over the window, or crosses more than once or
    the wrong way, is flagged: NaN, and listed.
    """
    f = _frame(dut, cond, True)
    t_read = _architecture("clocks_per_conversion") * f["t_clk"] - f["t_edge"]
    decks = []
    for seed, k in seed_split(samples):
        d = workdir / f"offset_sweep_{cond.name}_s{seed}" / "offset_sweep.spice"
        ngspice.render(HERE / "comparator_offset_sweep.spice.j2", d, **f, seed=seed, samples=k,
                       bound=SEARCH_BOUND_V, first_levels=SWEEP_FIRST_LEVELS, zoom_levels=SWEEP_ZOOM_LEVELS,
                       stages=SWEEP_STAGES, t_read=t_read)
        decks.append((d, k))
    runs = ngspice.run_many([d for d, _ in decks])
    offsets: list[float] = []
    flagged: list[int] = []
    for (d, k), r in zip(decks, runs):
        for trip in parse_sweep(r.stdout, k, f["vdda"] / 2, t_read, str(d)):
            if trip is None:
                flagged.append(len(offsets))
                offsets.append(math.nan)
            else:
                offsets.append(trip * 1e3)
    return SweepRun(cond.name, offsets, flagged, SWEEP_RESOLUTION_MV)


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


def current_inputs() -> dict[str, float]:
    """The stated inputs of the current bench (V): differential, as the comparator sees them at
    the first decision. Mid-scale, near zero, near both ends, and the two inputs on which a
    review's independent bench measured the current."""
    vref, lsb = spec.supply_v("vref"), spec.lsb_v()
    return {"mid_scale": 0.0,
            "near_zero": lsb / 2,
            "near_bottom": -vref / 2 + lsb / 2,
            "near_top": vref / 2 - lsb / 2,
            "review_plus_37mV": 0.037,
            "review_minus_123mV": -0.123}


def sar_residues(vin: float) -> list[float]:
    """The comparator's input at each bit decision of an ideal SAR converting vin:
    r1 = vin; decision d = sign(r) (+1 at 0); next r = r - d * vref / 2**(k+1)."""
    vref, r, out = spec.supply_v("vref"), vin, []
    for k in range(1, _architecture("resolution_bits") + 1):
        out.append(r)
        r -= (1 if r >= 0 else -1) * vref / 2 ** (k + 1)
    return out


def conversion_input_pwl(vin: float, t_clk: float, t_edge: float) -> list[tuple[float, float]]:
    """PWL points of one whole conversion's input: 0 in clock 0 (precharge) and clock 1 (reset),
    r1 in clock 2 (hold), then clocks 3..10 the residues; each step takes t_edge."""
    residues = sar_residues(vin)
    levels = [0.0, 0.0, residues[0]] + residues
    if len(levels) != _architecture("clocks_per_conversion"):
        raise ValueError(f"{len(levels)} clocks of input; the specification has "
                         f"{_architecture('clocks_per_conversion')} a conversion")
    pts = [(0.0, levels[0])]
    for c in range(1, len(levels)):
        pts += [(c * t_clk, levels[c - 1]), (c * t_clk + t_edge, levels[c])]
    return pts


def supply_current(dut: Path, cond: Condition, workdir: Path) -> dict:
    """Mean vdda current over one whole conversion of each stated input (current_inputs, V).

    idd_a is the largest, largest_input the input that gave it, by_input_a every input's mean.
    i(vdd) already holds the reference current (its source hangs on vdda): the cell's power is
    vdda x idd_a; ibias_a is information only, never to be added again.
    """
    f = _frame(dut, cond, False)
    t_conv = _architecture("clocks_per_conversion") * f["t_clk"]
    inputs = current_inputs()
    decks = []
    for name, vin in inputs.items():
        d = workdir / f"current_{cond.name}_{name}" / "current.spice"
        ngspice.render(HERE / "comparator_current.spice.j2", d, **f, input_name=name, vin=vin, t_conv=t_conv,
                       pwl=conversion_input_pwl(vin, f["t_clk"], f["t_edge"]))
        decks.append(d)
    runs = ngspice.run_many(decks, expect=("idd",))
    by_input = {name: r.values("idd")[0] for name, r in zip(inputs, runs)}
    largest = max(by_input, key=by_input.get)
    return {"idd_a": by_input[largest], "largest_input": largest, "by_input_a": by_input, "ibias_a": f["ibias"]}
