"""Comparator benches: render the jinja2 decks of this folder, run them, return figures.

Every figure is measured at one condition (corner x temperature) on one DUT netlist
(the schematic's or the extracted layout's), in run folders of its own. The clocks and input
timing are those of one conversion (comparator_bench.j2): rst over clocks 0-1, eq over the
second half of every clock from clock 2 on; the DAC steps as eq rises, the comparator decides
after eq falls and `out` is read half a clock later, 2 tr before eq rises again.

The offset has two methods of their own, on the same Monte Carlo samples: offset_mc (method 1,
bisection, comparator_offset.spice.j2 on the shared frame comparator_bench.j2) and offset_sweep
(method 2, a level sweep with interpolation, comparator_offset_sweep.spice.j2: its own sources,
reading and parser). Each runs after a previous decision on +2 or -2 LSB (prev_lsb);
offset_both_signs runs both and keeps per sample the worse |offset|.
comparator_checks.agreement judges the two methods sample by sample, sign by sign.

Speed: one ngspice process a seed (5 samples), one transient a search step, run in parallel
(YOKESHIFT_JOBS). Putting the 40 samples into one deck as 40 instances, one transient a step
for all, was measured slower in this ngspice (213 s against 134 s for 40 single-instance
samples one after another): the matrix grows faster than the per-run cost falls. The savings
taken are the .tran maximum step, the search window and method 2's stage count (T_STEP,
SEARCH_BOUND_V, SWEEP_STAGES below); limits stay counts.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from yokeshift import cellflow, ngspice, spec
from yokeshift.spec import Condition

HERE = Path(__file__).resolve().parent
PORTS = "vdda vssa inp inn ibias rst rst_b eq eq_b out"

# Search and ramp settings: counts, not seconds.
# The window: a sample at its bound fails the row whatever its true offset (the limit is
# 1.17 mV), so +-4 mV is enough to report; 11 halvings keep the 3.9 uV bracket of the former
# +-8 mV / 12 steps with one transient fewer a step.
SEARCH_BOUND_V = 4e-3      # both offset methods look for the trip point within +-4 mV
SEARCH_ITERATIONS = 11     # 8 mV / 2**11 = 3.9 uV resolution
# .tran maximum step. Measured on the device-table netlist (method 1, 5 samples of seed 1101,
# both previous-decision signs, ss 0 C and ff 70 C, one run at a time on a loaded machine):
# 100 ns gives the same offsets as 50 ns, to the digit (ss 0 C: 25 s -> 16 s a deck; ff 70 C:
# 27 s -> 24..29 s, within the machine's noise); 200 ns moves 3 of the 10 ss 0 C offsets by
# one bracket (3.9 uV) and is no faster at ss 0 C.
T_STEP = 100e-9
T_EDGE = 10e-9             # every clock and input edge (timing of the comparator brief)
PREV_LSB = (2.0, -2.0)     # the previous decision's input (LSB) before the searched one
# Method 2: 9 levels over the window (1 mV apart), then 2 zooms of 5 new levels each between
# the ends of the straddling pair (the ends are reused): 9 + 2 * 5 = 19 transients a sample.
SWEEP_FIRST_LEVELS = 9
SWEEP_ZOOM_LEVELS = 5
SWEEP_STAGES = 3

# Final resolutions: method 1's last bracket; method 2's last level spacing (1 mV / 6**2 = 27.8 uV)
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


def _counted(label: str | None, parts: list[tuple[str, list[Path], list[int]]], unit: str):
    """ngspice.run_many's on_done for progress lines: for each (suffix, decks, count per deck),
    a Counter "<label><suffix>" counting each deck's samples (or runs) as it finishes; None
    (no lines) when label is None."""
    if label is None:
        return None
    by_deck = {}
    for suffix, decks, counts in parts:
        counter = cellflow.Counter("comparator", f"{label}{suffix}", sum(counts), unit).start()
        by_deck.update({d: (counter, k) for d, k in zip(decks, counts)})
    return lambda r: by_deck[r.deck][0].done(by_deck[r.deck][1])


def _runs(label: str | None, decks: list[Path]):
    """on_done counting whole runs (one a deck) under `label`."""
    return _counted(label, [("", decks, [1] * len(decks))], "runs")


def _architecture(key: str) -> int:
    return int(spec.load()["architecture"][key])


def _frame(dut: Path, cond: Condition, mismatch: bool) -> dict:
    p = params()
    return dict(lib_line=ngspice.lib_line(cond, mismatch), temp_c=cond.temp_c, dut=str(dut.resolve()),
                t_clk=1.0 / spec.clock_hz(), t_edge=T_EDGE, vdda=spec.supply_v("vdda"),
                vcm=float(p["vcm_v"]), ibias=float(p["ibias_a"]), ports=PORTS, t_step=T_STEP)


def read_instant(clock: int, t_clk: float, t_edge: float = T_EDGE) -> float:
    """When the logic reads the decision made in `clock`: (clock + 1/2) T - 2 tr."""
    return (clock + 0.5) * t_clk - 2 * t_edge


def lsb_clock() -> int:
    """The clock of the LSB decision: bit b (1..n, MSB first) is decided in clock b + 2."""
    return _architecture("resolution_bits") + 2


def _prev_volts(prev_lsb: float) -> float:
    if prev_lsb not in PREV_LSB:
        raise ValueError(f"prev_lsb must be one of {PREV_LSB}, not {prev_lsb}")
    return prev_lsb * spec.lsb_v()


@dataclass
class OffsetRun:
    condition: str
    offsets_mv: list[float]
    at_bound: list[int]        # samples whose search ran to the bound (no trip found): a failure
    prev_lsb: float = 2.0      # the previous decision's input, in LSB


def offset_mc(dut: Path, cond: Condition, workdir: Path, samples: int | None = None, prev_lsb: float = 2.0,
              noise_files: dict[int, Path] | None = None) -> OffsetRun:
    """Corrected offset (inp - inn at the trip, mV) of each Monte Carlo sample by bisection on
    inp (method 1, the one the row is judged on; offset_sweep is the second method), for the
    LSB decision after a previous decision on prev_lsb (+2 or -2) LSB.

    noise_files (noise_offset_spread): per seed, a filesource file whose column j is the noise
    record played in series with inp for the seed's sample j."""
    decks, collect = _offset_mc_plan(dut, cond, workdir, samples, prev_lsb, noise_files)
    return collect(ngspice.run_many(decks, expect=("offset",)))


def _offset_mc_plan(dut: Path, cond: Condition, workdir: Path, samples: int | None, prev_lsb: float,
                    noise_files: dict[int, Path] | None = None, tag: str = ""):
    """Method 1's decks, and the function that turns their runs into an OffsetRun."""
    prev = _prev_volts(prev_lsb)
    split = seed_split(samples)
    n = sum(k for _, k in split)
    f = _frame(dut, cond, True)
    t_read = read_instant(lsb_clock(), f["t_clk"])
    sign_tag = f"{'p' if prev_lsb > 0 else 'm'}{abs(prev_lsb):g}"
    decks = []
    for seed, k in split:
        d = workdir / f"offset{tag}_{cond.name}_{sign_tag}_s{seed}" / "offset.spice"
        extra = {}
        if noise_files is not None:
            extra["noise_file"] = str(Path(noise_files[seed]).resolve())
        ngspice.render(HERE / "comparator_offset.spice.j2", d, **f, seed=seed, samples=k, prev=prev,
                       bound=SEARCH_BOUND_V, iterations=SEARCH_ITERATIONS, t_read=t_read, **extra)
        decks.append(d)

    def collect(runs: list[ngspice.Run]) -> OffsetRun:
        vals = [v for r in runs for v in r.values("offset")]
        if len(vals) != n:
            raise ngspice.SimError(f"offset search gave {len(vals)} samples, expected {n}")
        step = 2 * SEARCH_BOUND_V / 2 ** SEARCH_ITERATIONS
        at_bound = [i for i, v in enumerate(vals) if abs(v) >= SEARCH_BOUND_V - step]
        return OffsetRun(cond.name, [v * 1e3 for v in vals], at_bound, prev_lsb)
    return decks, collect


@dataclass
class SweepRun:
    condition: str
    offsets_mv: list[float]    # NaN where flagged
    flagged: list[int]         # samples with no rising crossing, or more than one crossing: a failure
    resolution_mv: float       # spacing of the last stage's levels
    prev_lsb: float = 2.0      # the previous decision's input, in LSB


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


def offset_sweep(dut: Path, cond: Condition, workdir: Path, samples: int | None = None,
                 prev_lsb: float = 2.0) -> SweepRun:
    """Corrected offset (inp - inn at the trip, mV) of each Monte Carlo sample by a level sweep
    with interpolation (method 2), at method 1's decision instant, after the same previous
    decision (prev_lsb) and on the same samples (one DUT instance, setseed per seed, reset per
    sample).

    A sample whose output never crosses vdda/2 over the window, or crosses more than once or
    the wrong way, is flagged: NaN, and listed.
    """
    decks, collect = _offset_sweep_plan(dut, cond, workdir, samples, prev_lsb)
    return collect(ngspice.run_many(decks))


def _offset_sweep_plan(dut: Path, cond: Condition, workdir: Path, samples: int | None, prev_lsb: float):
    """Method 2's decks, and the function that turns their runs into a SweepRun."""
    prev = _prev_volts(prev_lsb)
    f = _frame(dut, cond, True)
    t_read = read_instant(lsb_clock(), f["t_clk"])
    sign_tag = f"{'p' if prev_lsb > 0 else 'm'}{abs(prev_lsb):g}"
    decks = []
    for seed, k in seed_split(samples):
        d = workdir / f"offset_sweep_{cond.name}_{sign_tag}_s{seed}" / "offset_sweep.spice"
        ngspice.render(HERE / "comparator_offset_sweep.spice.j2", d, **f, seed=seed, samples=k, prev=prev,
                       bound=SEARCH_BOUND_V, first_levels=SWEEP_FIRST_LEVELS, zoom_levels=SWEEP_ZOOM_LEVELS,
                       stages=SWEEP_STAGES, t_read=t_read)
        decks.append((d, k))

    def collect(runs: list[ngspice.Run]) -> SweepRun:
        offsets: list[float] = []
        flagged: list[int] = []
        for (d, k), r in zip(decks, runs):
            for trip in parse_sweep(r.stdout, k, f["vdda"] / 2, t_read, str(d)):
                if trip is None:
                    flagged.append(len(offsets))
                    offsets.append(math.nan)
                else:
                    offsets.append(trip * 1e3)
        return SweepRun(cond.name, offsets, flagged, SWEEP_RESOLUTION_MV, prev_lsb)
    return [d for d, _ in decks], collect


@dataclass
class BothSigns:
    """One method's offsets after a previous decision on +2 LSB and on -2 LSB, same samples."""
    condition: str
    plus: OffsetRun | SweepRun
    minus: OffsetRun | SweepRun

    @property
    def failed(self) -> list[int]:
        """Samples either sign could not measure (at the bound, or flagged)."""
        bad = set()
        for r in (self.plus, self.minus):
            bad.update(r.at_bound if isinstance(r, OffsetRun) else r.flagged)
        return sorted(bad)

    @property
    def worst_mv(self) -> list[float]:
        """Per sample, the offset of the sign with the larger |offset| (signed; NaN when either
        sign has no number): the row is judged on these."""
        out = []
        for a, b in zip(self.plus.offsets_mv, self.minus.offsets_mv):
            if not (math.isfinite(a) and math.isfinite(b)):
                out.append(math.nan)
            else:
                out.append(a if abs(a) >= abs(b) else b)
        return out

    @property
    def worst_sign(self) -> list[float]:
        """Per sample, prev_lsb of the sign that gave worst_mv (NaN where worst_mv is NaN)."""
        return [math.nan if not math.isfinite(w) else (self.plus.prev_lsb if w == a else self.minus.prev_lsb)
                for w, a in zip(self.worst_mv, self.plus.offsets_mv)]


def offset_both_signs(dut: Path, cond: Condition, workdir: Path, samples: int | None = None,
                      method: str = "bisection", progress: str | None = None) -> BothSigns:
    """Method 1 ("bisection", offset_mc) or method 2 ("sweep", offset_sweep) after +2 LSB and
    after -2 LSB, on the same seeds and samples; the decks of both signs share one worker pool.
    `progress`: a label under which samples are counted as they finish (cellflow.Counter)."""
    plans = {"bisection": _offset_mc_plan, "sweep": _offset_sweep_plan}
    if method not in plans:
        raise ValueError(f"method must be 'bisection' or 'sweep', not {method!r}")
    (d_plus, c_plus), (d_minus, c_minus) = (plans[method](dut, cond, workdir, samples, p) for p in PREV_LSB)
    per_deck = [k for _, k in seed_split(samples)]
    on_done = _counted(progress, [(f" after {p:+g} LSB", d, per_deck) for p, d in zip(PREV_LSB, (d_plus, d_minus))],
                       "samples")
    runs = ngspice.run_many(d_plus + d_minus, expect=("offset",) if method == "bisection" else (), on_done=on_done)
    plus, minus = c_plus(runs[:len(d_plus)]), c_minus(runs[len(d_plus):])
    if len(plus.offsets_mv) != len(minus.offsets_mv):
        raise ngspice.SimError(f"{method}: {len(plus.offsets_mv)} samples after +2 LSB, "
                               f"{len(minus.offsets_mv)} after -2 LSB")
    return BothSigns(cond.name, plus, minus)


def _last_crossing(t: np.ndarray, v: np.ndarray, level: float, t0: float, t1: float, rising: bool) -> float | None:
    """Time of the last crossing of `level` in the given direction within [t0, t1] (linear
    interpolation between points), or None when there is none."""
    m = (t >= t0) & (t <= t1)
    t, v = t[m], v[m]
    above = v > level
    idx = [i for i in range(1, len(v)) if above[i] != above[i - 1] and above[i] == rising]
    if not idx:
        return None
    i = idx[-1]
    return float(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))


def _value_at(t: np.ndarray, v: np.ndarray, when: float) -> float:
    if not t[0] <= when <= t[-1]:
        raise ngspice.SimError(f"waveform does not cover {when:.6g} s (it spans {t[0]:.6g}..{t[-1]:.6g} s)")
    return float(np.interp(when, t, v))


DAC_SETTLE_RESIDUE = 0.01  # the decision bench's DAC leaves 1 % of the overdrive at the release


def dac_settle_tau(big: float, od: float, t_clk: float) -> float:
    """Time constant of the decision bench's DAC step from -big to +od that leaves
    DAC_SETTLE_RESIDUE of od at the release, half a clock after it starts."""
    return (t_clk / 2) / math.log((big + od) / (DAC_SETTLE_RESIDUE * od))


def judge_decision(t: np.ndarray, v: np.ndarray, sign: int, vdda: float, t_clk: float,
                   t_edge: float = T_EDGE) -> tuple[float | None, float | None, str]:
    """Decision time of the clock-4 decision (comparator_tdec.spice.j2 gives the timing):
    (from the release, from the DAC's switching, why).

    The previous decision (clock 3, input -sign*vref/4) must be clean the other way at its read
    instant 3.5T - 2tr (out below 10 % of vdda for a rising test, above 90 % for a falling one),
    and the decision must be clean the right way at 4.5T - 2tr. The decision time is from the
    release of the equalizer at 4T to the last crossing of vdda/2 toward the right side within
    [4T, 4.5T - 2tr]; an output that is already on the right side at the release and stays
    there was decided by the release: 0. A wrong or late output is None (no decision). The time
    from the DAC's switching at 3.5T (information) is to the last right-way crossing within
    [3.5T, 4.5T - 2tr].
    """
    rising = sign > 0
    t_step_in, t_rel = 3.5 * t_clk, 4 * t_clk
    t_prev, t_read = read_instant(3, t_clk, t_edge), read_instant(4, t_clk, t_edge)
    lo, hi = 0.1 * vdda, 0.9 * vdda
    v_prev, v_end = _value_at(t, v, t_prev), _value_at(t, v, t_read)
    if not (v_prev < lo if rising else v_prev > hi):
        return None, None, f"previous decision not clean the other way at {t_prev:.6g} s: out = {v_prev:.4g} V"
    if not (v_end > hi if rising else v_end < lo):
        return None, None, f"out not clean the right way at the read instant {t_read:.6g} s: out = {v_end:.4g} V"
    tc_step = _last_crossing(t, v, vdda / 2, t_step_in, t_read, rising)
    from_step = None if tc_step is None else tc_step - t_step_in
    m = (t >= t_rel) & (t <= t_read)
    right = (v[m] > vdda / 2) if rising else (v[m] < vdda / 2)
    if right.size and bool(np.all(right)):
        return 0.0, from_step, "decided by the release (during the DAC's half) and held"
    tc = _last_crossing(t, v, vdda / 2, t_rel, t_read, rising)
    if tc is None:
        return None, from_step, "no crossing of vdda/2 toward the right side after the release"
    return tc - t_rel, from_step, "decided"


def decision_time(dut: Path, cond: Condition, workdir: Path, progress: str | None = None) -> dict[str, float | None]:
    """Decision time for +-half an LSB of overdrive after a decision on -+vref/4 (nominal models,
    no mismatch), from the release of the equalizer at 4T (judge_decision).

    The DAC's step toward the half-LSB input starts at 3.5T and settles exponentially within
    the DAC's half (dac_settle_tau: 1 % of the overdrive left at the release).
    Returns {"rise", "fall"}: seconds from the release, the figures judged against the budget
    (T/2; 0 when the output was already right at the release and held); {"rise_from_step",
    "fall_from_step"}: seconds from the DAC's switching at 3.5T to the last right-way crossing,
    for information; {"rise_why", "fall_why"}: how it decided, or why there was no decision.
    A time is None when there was no decision: a failure. `progress`: a label for runs counted
    as they finish.
    """
    f = _frame(dut, cond, False)
    od, big = spec.lsb_v() / 2, spec.supply_v("vref") / 4
    decks, waves = [], []
    for name, sign in (("rise", 1), ("fall", -1)):
        d = workdir / f"tdec_{cond.name}_{name}" / "tdec.spice"
        wave = d.parent / "out.txt"
        wave.unlink(missing_ok=True)
        ngspice.render(HERE / "comparator_tdec.spice.j2", d, **f, sign=sign, od=od, big=big, wave=wave.name,
                       t_end=5 * f["t_clk"], tau=dac_settle_tau(big, od, f["t_clk"]))
        decks.append(d)
        waves.append((name, sign, wave))
    ngspice.run_many(decks, expect=("done",), on_done=_runs(progress, decks))
    res: dict = {}
    for name, sign, wave in waves:
        if not wave.is_file():
            raise ngspice.SimError(f"decision-time waveform missing: {wave}")
        data = np.loadtxt(wave)
        if data.ndim != 2 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
            raise ngspice.SimError(f"decision-time waveform garbled: {wave}")
        tdec, from_step, why = judge_decision(data[:, 0], data[:, 1], sign, f["vdda"], f["t_clk"], f["t_edge"])
        res[name] = tdec
        res[f"{name}_from_step"] = from_step
        res[f"{name}_why"] = why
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
    """PWL points of one whole conversion's input (the DAC's top plate as the comparator sees
    it): 0 over reset (clocks 0 and 1) and until the first eq half; residue r_b of bit b
    (sar_residues) from (b + 3/2) T, the start of the eq half before its decision clock b + 2,
    held to the end of the conversion. Each step takes t_edge."""
    residues = sar_residues(vin)
    clocks = _architecture("clocks_per_conversion")
    if len(residues) + 3 != clocks:
        raise ValueError(f"{len(residues)} decisions + 3 clocks; the specification has {clocks} a conversion")
    pts, level = [(0.0, 0.0)], 0.0
    for b, r in enumerate(residues, 1):
        t = (b + 1.5) * t_clk
        pts += [(t, level), (t + t_edge, r)]
        level = r
    return pts


def supply_current(dut: Path, cond: Condition, workdir: Path, progress: str | None = None) -> dict:
    """Mean vdda current over one whole conversion (11 clocks) of each stated input
    (current_inputs, V), on the conversion's clocks and input timing (conversion_input_pwl).

    idd_a is the largest, largest_input the input that gave it, by_input_a every input's mean.
    i(vdd) already holds the reference current (its source hangs on vdda): the cell's power is
    vdda x idd_a; ibias_a is information only, never to be added again. `progress`: a label
    for runs counted as they finish.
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
    runs = ngspice.run_many(decks, expect=("idd",), on_done=_runs(progress, decks))
    by_input = {name: r.values("idd")[0] for name, r in zip(inputs, runs)}
    largest = max(by_input, key=by_input.get)
    return {"idd_a": by_input[largest], "largest_input": largest, "by_input_a": by_input, "ibias_a": f["ibias"]}


# --- kickback ---------------------------------------------------------------------------------

KICK_INPUTS = ("near_top", "review_plus_37mV", "near_zero")   # current_inputs() names: large and small residues


def kick_top_plate_f() -> float:
    """The DAC top-plate capacitance the sizing module assumes (comparator_sizing.KICK_TOP_PLATE_F)."""
    from . import comparator_sizing
    return float(comparator_sizing.KICK_TOP_PLATE_F)


def kickback(dut: Path, cond: Condition, workdir: Path, c_top_f: float | None = None,
             inputs: tuple[str, ...] = KICK_INPUTS, progress: str | None = None) -> dict:
    """Kickback on the DAC's floating top plate (comparator_kickback.spice.j2 explains the
    method): for each input (a name of current_inputs), one conversion with the comparator
    clocked and one with it held in equalization; their difference on inp is the kickback.

    c_top_f: the top plate's capacitance (None: kick_top_plate_f()).
    Returns, in LSB: peak_lsb, the largest |disturbance| during any decision half;
    residual_lsb, the largest |disturbance| left at a read instant (what a decision sees of
    the decisions before it); by_input: per input, per decision b = 1..8, {"peak_lsb",
    "at_read_lsb"} (at_read_lsb: at decision b's own read instant, from decisions 1..b-1 and
    b's own regeneration); and c_top_f. `progress`: a label for runs counted as they finish.
    """
    c_top = kick_top_plate_f() if c_top_f is None else float(c_top_f)
    if not c_top > 0:
        raise ValueError(f"top-plate capacitance must be positive, not {c_top}")
    f = _frame(dut, cond, False)
    t_clk, lsb = f["t_clk"], spec.lsb_v()
    all_inputs = current_inputs()
    unknown = [n for n in inputs if n not in all_inputs]
    if unknown or not inputs:
        raise ValueError(f"kickback inputs must be names of current_inputs(): {unknown or 'none given'}")
    t_open = 2.25 * t_clk
    t_end = read_instant(lsb_clock(), t_clk)
    jobs = []
    for name in inputs:
        for mode in ("clocked", "held"):
            d = workdir / f"kick_{cond.name}_{name}_{mode}" / "kick.spice"
            wave = d.parent / "inp.txt"
            wave.unlink(missing_ok=True)
            ngspice.render(HERE / "comparator_kickback.spice.j2", d, **f, held=(mode == "held"), c_top=c_top,
                           t_open=t_open, t_end=t_end, wave=wave.name,
                           pwl=conversion_input_pwl(all_inputs[name], t_clk, f["t_edge"]))
            jobs.append((name, mode, d, wave))
    decks = [d for *_, d, _ in jobs]
    ngspice.run_many(decks, expect=("done",), on_done=_runs(progress, decks))
    waves = {}
    for name, mode, d, wave in jobs:
        if not wave.is_file():
            raise ngspice.SimError(f"kickback waveform missing: {wave}")
        data = np.loadtxt(wave)
        if data.ndim != 2 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
            raise ngspice.SimError(f"kickback waveform garbled: {wave}")
        waves[(name, mode)] = (data[:, 0], data[:, 1])
    by_input: dict = {}
    for name in inputs:
        (ta, va), (tb, vb) = waves[(name, "clocked")], waves[(name, "held")]
        # the disturbance on the clocked run's time points (the held run interpolated onto them)
        e = (va - np.interp(ta, tb, vb)) / lsb
        per_bit = {}
        for b in range(1, _architecture("resolution_bits") + 1):
            clock = b + 2
            m = (ta >= clock * t_clk) & (ta <= read_instant(clock, t_clk))
            if not np.any(m):
                raise ngspice.SimError(f"kickback: no time point in decision {b}'s half ({name})")
            per_bit[b] = {"peak_lsb": float(np.max(np.abs(e[m]))),
                          "at_read_lsb": float(np.interp(read_instant(clock, t_clk), ta, e))}
        by_input[name] = per_bit
    peak = max(x["peak_lsb"] for p in by_input.values() for x in p.values())
    residual = max(abs(x["at_read_lsb"]) for p in by_input.values() for x in p.values())
    return {"peak_lsb": peak, "residual_lsb": residual, "by_input": by_input, "c_top_f": c_top}


# --- noise --------------------------------------------------------------------------------------

NOISE_F_LOW = 1e3          # Hz: .noise sweep (the record is 48 us long: 21 kHz is its lowest bin)
NOISE_F_HIGH = 1e8         # Hz
NOISE_POINTS_PER_DECADE = 20
NOISE_SEED = 2027          # base seed of the noise records: record of sample i draws from NOISE_SEED + i


def input_noise_density(dut: Path, workdir: Path, cond: Condition | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Input-referred noise density (V/sqrt(Hz)) of the comparator in its reset configuration
    (comparator_noise.spice.j2 explains the choice), from .noise at `cond` (default typical)."""
    cond = cond or spec.typical()
    f = _frame(dut, cond, False)
    d = workdir / f"noise_{cond.name}" / "noise.spice"
    wave = d.parent / "noise.txt"
    wave.unlink(missing_ok=True)
    ngspice.render(HERE / "comparator_noise.spice.j2", d, **f, f_low=NOISE_F_LOW, f_high=NOISE_F_HIGH,
                   points=NOISE_POINTS_PER_DECADE, wave=wave.name)
    ngspice.run(d, expect=("done",))
    if not wave.is_file():
        raise ngspice.SimError(f"noise spectrum missing: {wave}")
    data = np.loadtxt(wave)
    if data.ndim != 2 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise ngspice.SimError(f"noise spectrum garbled: {wave}")
    freq, dens = data[:, 0], data[:, 1]
    if freq[0] > NOISE_F_LOW * 1.001 or freq[-1] < NOISE_F_HIGH * 0.999 or np.any(dens <= 0):
        raise ngspice.SimError(f"noise spectrum does not cover {NOISE_F_LOW:g}..{NOISE_F_HIGH:g} Hz "
                               f"with positive densities: {wave}")
    return freq, dens


def noise_record(freq: np.ndarray, density: np.ndarray, dt: float, points: int, seed: int) -> np.ndarray:
    """A time series (V) of `points` samples dt apart whose one-sided spectrum is density**2
    (V^2/Hz), from a fixed seed: random phases and Gaussian amplitudes on the FFT bins, the
    density interpolated log-log (held flat outside the swept range); no DC term."""
    rng = np.random.default_rng(seed)
    fb = np.fft.rfftfreq(points, dt)
    lf, ld = np.log(freq), np.log(density)
    s = np.zeros_like(fb)
    s[1:] = np.exp(2 * np.interp(np.log(fb[1:]), lf, ld))          # V^2/Hz
    fs = 1.0 / dt
    z = (rng.standard_normal(len(fb)) + 1j * rng.standard_normal(len(fb))) / math.sqrt(2)
    x = z * np.sqrt(s * fs * points / 2)
    x[0] = 0.0
    if points % 2 == 0:                                             # the Nyquist bin is real
        x[-1] = x[-1].real * math.sqrt(2)
    return np.fft.irfft(x, points)


def write_noise_file(path: Path, dt: float, records: list[np.ndarray]) -> Path:
    """A filesource file: time, then one column a record."""
    n = len(records[0])
    if any(len(r) != n for r in records):
        raise ValueError("noise records of different lengths")
    rows = np.column_stack([np.arange(n) * dt] + list(records))
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, rows, fmt="%.9e")
    return path


@dataclass
class NoiseSpread:
    condition: str
    noiseless_mv: list[float]
    noisy_mv: list[float]
    diff_mv: list[float]       # noisy - noiseless, per sample
    rms_mv: float
    largest_mv: float          # largest |noisy - noiseless|
    failed: list[int]          # samples at the search bound in either run
    input_noise_rms_v: float   # the played records' rms over the file's band (information)
    prev_lsb: float


def noise_offset_spread(dut: Path, workdir: Path, samples: int | None = None, prev_lsb: float = 2.0,
                        progress: str | None = None) -> NoiseSpread:
    """The offset with and without the comparator's input-referred noise (tt 27 C), on the
    same Monte Carlo samples (method 1, one previous-decision sign).

    The noise density comes from input_noise_density; each sample i gets its own record
    (noise_record, seed NOISE_SEED + i) sampled at the bench's maximum step, played by an
    XSPICE filesource in series with inp for every step of that sample's search (a frozen
    record: the search stays a search). Returns the per-sample differences, their rms and the
    largest; failed lists samples either search ran to its bound (their difference is NaN).
    `progress`: a label under which samples are counted as they finish.
    """
    cond = spec.typical()
    freq, dens = input_noise_density(dut, workdir, cond)
    f = _frame(dut, cond, True)
    dt = T_STEP
    points = int(math.ceil(read_instant(lsb_clock(), f["t_clk"]) / dt)) + 2
    files, i = {}, 0
    records = []
    for seed, k in seed_split(samples):
        recs = [noise_record(freq, dens, dt, points, NOISE_SEED + i + j) for j in range(k)]
        records += recs
        files[seed] = write_noise_file(workdir / f"noise_records_{cond.name}" / f"noise_s{seed}.txt", dt, recs)
        i += k
    d_clean, c_clean = _offset_mc_plan(dut, cond, workdir, samples, prev_lsb, tag="_noiseless")
    d_noisy, c_noisy = _offset_mc_plan(dut, cond, workdir, samples, prev_lsb, files, tag="_noisy")
    per_deck = [k for _, k in seed_split(samples)]
    on_done = _counted(progress, [(", noiseless", d_clean, per_deck), (", noisy", d_noisy, per_deck)], "samples")
    runs = ngspice.run_many(d_clean + d_noisy, expect=("offset",), on_done=on_done)
    clean, noisy = c_clean(runs[:len(d_clean)]), c_noisy(runs[len(d_clean):])
    failed = sorted(set(clean.at_bound) | set(noisy.at_bound))
    diff = [math.nan if j in failed else b - a
            for j, (a, b) in enumerate(zip(clean.offsets_mv, noisy.offsets_mv))]
    good = [d for d in diff if math.isfinite(d)]
    rms = math.sqrt(sum(d * d for d in good) / len(good)) if good else math.nan
    largest = max(map(abs, good)) if good else math.nan
    played = float(np.sqrt(np.mean(np.concatenate(records) ** 2)))
    return NoiseSpread(cond.name, clean.offsets_mv, noisy.offsets_mv, diff, rms, largest, failed, played, prev_lsb)
