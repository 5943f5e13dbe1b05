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

Speed: both offset methods run through comparator_search.py (ngspice's shared library): a
sample's transient runs once from t = 0 to 8.5T, where the two previous-decision signs begin to
differ, and each sign's copy once to 9.5T, where the search's steps begin to differ; each step
is a fork()ed copy simulated from 9.5T to its reading only, the very transient one run from 0
would be. Measured on one core (a loaded machine) on the committed design at tt 27 C, CPU per
sample and both signs: 0.71 s on the schematic (0.11 s to 8.5T, 0.02 s a sign to 9.5T, 0.28 s a
sign's 11 steps) against 4.4 s for 22 transients from 0; 1.8 s against about 8 s extracted. One
run holds the samples of several seeds and both signs (the models load once, 7 to 9 s): up to
jobs() runs a call, of at least MIN_SAMPLES_A_RUN samples each (_runs_of). The current and
kickback benches branch the same way at their inputs' first step (2.5T), one run a condition
(yokeshift.ngspice.cases). Putting the 40 samples into one deck as 40 instances, one transient a
step for all, was measured slower in this ngspice (213 s against 134 s for 40 single-instance
samples one after another): the matrix grows faster than the per-run cost falls. Other savings
taken are the .tran maximum step, the search window and method 2's stage count (T_STEP,
SEARCH_BOUND_V, SWEEP_STAGES below); limits stay counts.
"""
from __future__ import annotations

import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from yokeshift import cellflow, ngspice, spec
from yokeshift.spec import Condition

HERE = Path(__file__).resolve().parent
PORTS = "vdda vssa inp inn ibias rst rst_b eq eq_b out"
DRIVER = "comparator.comparator_search"   # runs both offset methods' searches (its docstring)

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
    decks, _, collect = _search_plan("bisection", dut, cond, workdir, samples, (prev_lsb,), noise_files)
    return collect(ngspice.run_many(decks, driver=DRIVER))[prev_lsb]


def _sign_tag(prev_lsb: float) -> str:
    return f"{'p' if prev_lsb > 0 else 'm'}{abs(prev_lsb):g}"


# A run loads the models once (7 to 9 s of CPU, as long as about ten schematic samples of both
# signs take): samples are shared out among runs only in parts of at least this many.
MIN_SAMPLES_A_RUN = 20


def _runs_of(split: list[tuple[int, int]], one_seed_each: bool) -> list[list[tuple[int, int]]]:
    """The seeds shared out among runs: up to jobs() runs of at least MIN_SAMPLES_A_RUN samples
    (so that the cores stay busy without loading the models more than that needs), or one run a
    seed. A sample is the same whatever the sharing: its seed is set before the seed's samples
    are drawn, one reset a sample."""
    total = sum(k for _, k in split)
    n = len(split) if one_seed_each else max(1, min(len(split), ngspice.jobs(), total // MIN_SAMPLES_A_RUN))
    size = math.ceil(len(split) / n)
    return [split[i:i + size] for i in range(0, len(split), size)]


def _search_plan(method: str, dut: Path, cond: Condition, workdir: Path, samples: int | None,
                 signs: tuple[float, ...], noise_files: dict[int, Path] | None = None, tag: str = ""):
    """Method 1's ("bisection") or method 2's ("sweep") decks after each previous-decision sign
    of `signs` (LSB), the samples each deck holds, and the function that turns their runs into
    {prev_lsb: OffsetRun or SweepRun}.

    A deck is the circuit (comparator_offset.spice.j2 or comparator_offset_sweep.spice.j2) and a
    job beside it (.json) for the driver DRIVER (comparator_search.py): per sample one transient
    paused where the signs, then the steps, begin to differ, fork()ed there (its docstring)."""
    if method not in ("bisection", "sweep"):
        raise ValueError(f"method must be 'bisection' or 'sweep', not {method!r}")
    prevs = [_prev_volts(s) for s in signs]
    tags = [_sign_tag(s) for s in signs]
    f = _frame(dut, cond, True)
    t_clk = f["t_clk"]
    t_read = read_instant(lsb_clock(), t_clk)
    job = dict(kind=method, signs=[[t, p] for t, p in zip(tags, prevs)], t_step=T_STEP, t_clk=t_clk,
               t_edge=T_EDGE, t_prev=8.5 * t_clk, t_in=9.5 * t_clk, t_read=t_read, half=f["vdda"] / 2,
               bound=SEARCH_BOUND_V, iterations=SEARCH_ITERATIONS, first_levels=SWEEP_FIRST_LEVELS,
               zoom_levels=SWEEP_ZOOM_LEVELS, stages=SWEEP_STAGES,
               level_source="vin" if method == "bisection" else "vlevel")
    name, template = (("offset", "comparator_offset.spice.j2") if method == "bisection"
                      else ("offset_sweep", "comparator_offset_sweep.spice.j2"))
    decks, counts = [], []
    # a noise file is one seed's: its deck holds that seed alone
    for i, part in enumerate(_runs_of(seed_split(samples), one_seed_each=noise_files is not None)):
        k = sum(n for _, n in part)
        d = workdir / f"{name}{tag}_{cond.name}_{''.join(tags)}_r{i}" / f"{name}.spice"
        extra = {}
        if noise_files is not None:
            extra["noise_file"] = str(Path(noise_files[part[0][0]]).resolve())
        ngspice.render(HERE / template, d, **f, **{x: job[x] for x in ("bound", "iterations", "first_levels",
                                                                     "zoom_levels", "stages")},
                       seeds=" ".join(str(seed) for seed, _ in part), samples=k, prev=prevs[0], **extra)
        d.with_suffix(".json").write_text(json.dumps(dict(job, seeds=[list(x) for x in part],
                                                          noise_columns=k if noise_files is not None else 0)))
        decks.append(d)
        counts.append(k)
    n_all = sum(counts)

    def collect(runs: list[ngspice.Run]) -> dict:
        out = {}
        for s, t in zip(signs, tags):
            if method == "bisection":
                vals = []
                for d, k, r in zip(decks, counts, runs):
                    got = r.results.get(f"offset_{t}", {})
                    if sorted(got) != list(range(k)):
                        raise ngspice.SimError(f"{d}: offset search after {s:+g} LSB gave samples {sorted(got)}, "
                                               f"expected 0..{k - 1}")
                    vals += [got[j] for j in range(k)]
                if len(vals) != n_all:
                    raise ngspice.SimError(f"offset search gave {len(vals)} samples, expected {n_all}")
                step = 2 * SEARCH_BOUND_V / 2 ** SEARCH_ITERATIONS
                at_bound = [i for i, v in enumerate(vals) if abs(v) >= SEARCH_BOUND_V - step]
                out[s] = OffsetRun(cond.name, [v * 1e3 for v in vals], at_bound, s)
            else:
                offsets: list[float] = []
                flagged: list[int] = []
                for d, k, r in zip(decks, counts, runs):
                    for trip in parse_sweep(r.stdout, k, f["vdda"] / 2, t_read, str(d), tag=f"SWEEP_{t}"):
                        if trip is None:
                            flagged.append(len(offsets))
                            offsets.append(math.nan)
                        else:
                            offsets.append(trip * 1e3)
                out[s] = SweepRun(cond.name, offsets, flagged, SWEEP_RESOLUTION_MV, s)
        return out
    return decks, counts, collect


@dataclass
class SweepRun:
    condition: str
    offsets_mv: list[float]    # NaN where flagged
    flagged: list[int]         # samples with no rising crossing, or more than one crossing: a failure
    resolution_mv: float       # spacing of the last stage's levels
    prev_lsb: float = 2.0      # the previous decision's input, in LSB


def parse_sweep(text: str, samples: int, half_v: float, t_read: float, source: str,
                tag: str = "SWEEP") -> list[float | None]:
    """Trip level (V) of each sample from the run's `tag` lines (SWEEP_<sign> from the driver:
    one run holds both signs), or None for a flagged sample.

    A stage whose levels hold exactly one crossing of half_v, rising with the level, brackets the
    trip; the next stage must start and end on that pair. A stage without one ends the sample
    (flagged); a sweep that stops or goes on otherwise, a missing or repeated reading, or a
    reading not taken at t_read is garbled output and raises SimError.
    """
    readings: dict[int, dict[int, dict[int, tuple[float, float]]]] = {}
    for line in text.splitlines():
        if not line.startswith(tag):
            continue
        parts = line.split()
        try:
            if len(parts) != 7 or parts[0] != tag:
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
        raise ngspice.SimError(f"{source}: {tag} readings for samples {sorted(readings)}, expected 0..{samples - 1}")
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
    decks, _, collect = _search_plan("sweep", dut, cond, workdir, samples, (prev_lsb,))
    return collect(ngspice.run_many(decks, driver=DRIVER))[prev_lsb]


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
    after -2 LSB, on the same seeds and samples: one run holds both signs of its samples (they
    share the transient up to the previous decision's step, comparator_search.py).
    `progress`: a label under which samples are counted as they finish (cellflow.Counter)."""
    if method not in ("bisection", "sweep"):
        raise ValueError(f"method must be 'bisection' or 'sweep', not {method!r}")
    decks, counts, collect = _search_plan(method, dut, cond, workdir, samples, PREV_LSB)
    on_done = _counted(progress, [(f" after {' and '.join(f'{p:+g}' for p in PREV_LSB)} LSB", decks, counts)],
                       "samples")
    res = collect(ngspice.run_many(decks, on_done=on_done, driver=DRIVER))
    plus, minus = res[PREV_LSB[0]], res[PREV_LSB[1]]
    if len(plus.offsets_mv) != len(minus.offsets_mv):
        raise ngspice.SimError(f"{method}: {len(plus.offsets_mv)} samples after +2 LSB, "
                               f"{len(minus.offsets_mv)} after -2 LSB")
    return BothSigns(cond.name, plus, minus)


# --- decision time ------------------------------------------------------------------------------

def _last_crossing(t: np.ndarray, v: np.ndarray, level: float, t0: float, t1: float, rising: bool) -> float | None:
    """Time of the last crossing of `level` in the given direction within [t0, t1] (linear
    interpolation between points; the window's ends are interpolated too, so a crossing that
    straddles t0 happened before the window), or None when there is none."""
    inner = (t > t0) & (t < t1)
    head = [t0] if t[0] <= t0 <= t[-1] else []
    tail = [t1] if t[0] <= t1 <= t[-1] and t1 > t0 else []
    tt = np.concatenate([head, t[inner], tail])
    vv = np.concatenate([np.interp(head, t, v), v[inner], np.interp(tail, t, v)])
    above = vv > level
    idx = [i for i in range(1, len(vv)) if above[i] != above[i - 1] and above[i] == rising]
    if not idx:
        return None
    i = idx[-1]
    return float(tt[i - 1] + (level - vv[i - 1]) * (tt[i] - tt[i - 1]) / (vv[i] - vv[i - 1]))


def _value_at(t: np.ndarray, v: np.ndarray, when: float) -> float:
    if not t[0] <= when <= t[-1]:
        raise ngspice.SimError(f"waveform does not cover {when:.6g} s (it spans {t[0]:.6g}..{t[-1]:.6g} s)")
    return float(np.interp(when, t, v))


DAC_SETTLE_RESIDUE = 0.01  # the judged reading's DAC leaves 1 % of the overdrive at the release


def dac_settle_tau(big: float, od: float, t_clk: float) -> float:
    """Time constant of the decision bench's DAC step from -big to +od that leaves
    DAC_SETTLE_RESIDUE of od at the release, half a clock after it starts."""
    return (t_clk / 2) / math.log((big + od) / (DAC_SETTLE_RESIDUE * od))


# The decision bench's readings (comparator_tdec.spice.j2), each for a rising and a falling answer,
# with the factors (settle, step) of the deck's two input moves (tdec_settle, tdec_step):
#   judged  the budget's (specification revision 3, cell_budgets.comparator_decision.input_settling):
#           the input follows the DAC's settling, an exponential from 3.5T leaving 1 % of the
#           overdrive at the release (until the dac_switches cell exists);
#   strict  the input held at the other sign until the release (4T), then one edge to the
#           overdrive: nothing to go on before the release (information only, gates nothing);
#   control the input kept at the other sign through the decision: a held answer of either
#           reading counts only if this run gives the other answer (comparator_checks.judge_decision).
DECISION_READINGS = {"judged": (1, 0), "strict": (0, 1), "control": (0, 0)}
DECISION_EDGES = (("rise", 1), ("fall", -1))
# the transients end this long after the read instant 4.5T - 2tr: nothing later is read
DECISION_TAIL_S = T_EDGE


def decision_input_start(reading: str, t_clk: float) -> float:
    """When the reading's input begins to move toward the overdrive: the DAC's switching at
    3.5T (judged), the release at 4T (strict)."""
    return {"judged": 3.5 * t_clk, "strict": 4.0 * t_clk}[reading]


def decision_input(reading: str, sign: int, t: float, t_clk: float, big: float, od: float, tau: float,
                   t_edge: float = T_EDGE) -> float:
    """The reading's differential input (V) at t >= 2.5T + tr, as comparator_tdec.spice.j2 makes it."""
    settle, step = DECISION_READINGS[reading]
    v = -sign * big
    if t > 3.5 * t_clk:
        v += settle * sign * (big + od) * (1 - math.exp(-(t - 3.5 * t_clk) / tau))
    return v + step * sign * (big + od) * min(1.0, max(0.0, (t - 4 * t_clk) / t_edge))


# the instants where a wave's input is checked against its reading's: they tell the three apart
# (by at least vref/4 less half an LSB at one of them), with a tolerance far above the waves'
# interpolation between time points
DECISION_INPUT_CHECKS = (3.75, 4.25)          # in clocks
DECISION_INPUT_TOL_FRACTION = 0.1             # of vref/4


def _load_wave(wave: Path, what: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(t, out, input) of a wrdata file with one time column; missing or garbled (not finite,
    time not rising): SimError."""
    if not wave.is_file():
        raise ngspice.SimError(f"{what} waveform missing: {wave}")
    try:
        data = np.loadtxt(wave)
    except ValueError as e:
        raise ngspice.SimError(f"{what} waveform garbled: {wave}: {e}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)) \
            or np.any(np.diff(data[:, 0]) < 0):
        raise ngspice.SimError(f"{what} waveform garbled: {wave}")
    return data[:, 0], data[:, 1], data[:, 2]


def decision_result(judged: dict, strict: dict, control_v: dict[str, float]) -> dict:
    """decision_time's answer from its parts (each {"rise": Decision, "fall": Decision}):
    "rise" and "fall" are the judged reading's times, the budget's figures (0.0 for a held
    answer, None for no decision); "judged" and "strict" keep each reading's Decision;
    "control_v" the control runs' out at the read instant."""
    return {"rise": judged["rise"].time_s, "fall": judged["fall"].time_s,
            "judged": dict(judged), "strict": dict(strict), "control_v": dict(control_v)}


def decision_time(dut: Path, cond: Condition, workdir: Path, progress: str | None = None) -> dict:
    """Decision time for +-half an LSB of overdrive after a decision on -+vref/4 (nominal models,
    no mismatch), from the release of the equalizer at 4T, in two readings with a control run
    (DECISION_READINGS). One deck an edge, both at once; each deck runs its three transients
    after one load of the models, each ending just after the read instant 4.5T - 2tr.

    Each reading is judged by comparator_checks.judge_decision with its edge's control run.
    Returns decision_result: "rise"/"fall" the judged reading's seconds (the budget's figures,
    T/2; 0.0 for a held answer, None for no decision: a failure), "judged"/"strict" the
    Decisions of each reading (time, held, why), "control_v" the control runs' out at the read
    instant. `progress`: a label for runs counted as they finish.
    """
    from .comparator_checks import judge_decision   # the judge imports this module
    f = _frame(dut, cond, False)
    t_clk = f["t_clk"]
    od, big = spec.lsb_v() / 2, spec.supply_v("vref") / 4
    t_read = read_instant(4, t_clk, f["t_edge"])
    tau = dac_settle_tau(big, od, t_clk)
    decks, waves = [], {}
    for edge, sign in DECISION_EDGES:
        d = workdir / f"tdec_{cond.name}_{edge}" / "tdec.spice"
        runs = []
        for reading, (settle, step) in DECISION_READINGS.items():
            wave = d.parent / f"out_{reading}.txt"
            wave.unlink(missing_ok=True)
            runs.append({"reading": reading, "settle": settle, "step": step, "wave": wave.name})
            waves[(edge, reading)] = wave
        ngspice.render(HERE / "comparator_tdec.spice.j2", d, **f, runs=runs, sign=sign, od=od, big=big,
                       t_end=t_read + DECISION_TAIL_S, tau=tau)
        decks.append(d)
    for r in ngspice.run_many(decks, expect=("done",), on_done=_runs(progress, decks)):
        if len(r.values("done")) != len(DECISION_READINGS):
            raise ngspice.SimError(f"{r.deck}: {len(r.values('done'))} of {len(DECISION_READINGS)} transients ended")
    data = {}
    for (edge, reading), w in waves.items():
        t, out, vin = _load_wave(w, f"decision-time ({edge}, {reading})")
        sign = dict(DECISION_EDGES)[edge]
        for k in DECISION_INPUT_CHECKS:
            want = decision_input(reading, sign, k * t_clk, t_clk, big, od, tau, f["t_edge"])
            got = _value_at(t, vin, k * t_clk)
            if abs(got - want) > DECISION_INPUT_TOL_FRACTION * big:
                raise ngspice.SimError(f"{w}: input {got:.4g} V at {k:g}T, not the {reading} reading's "
                                       f"{want:.4g} V (a transient failed?)")
        data[(edge, reading)] = (t, out)
    judged, strict, control_v = {}, {}, {}
    for edge, sign in DECISION_EDGES:
        control = data[(edge, "control")]
        control_v[edge] = _value_at(*control, t_read)
        for reading, into in (("judged", judged), ("strict", strict)):
            into[edge] = judge_decision(*data[(edge, reading)], sign, f["vdda"], t_clk, f["t_edge"],
                                        control=control, t_input=decision_input_start(reading, t_clk))
    return decision_result(judged, strict, control_v)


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


def _pwl_alter(source: str, pts: list[tuple[float, float]]) -> str:
    """The ngspice command that sets a PWL source's points (the same numbers a deck prints)."""
    return f"alter @{source}[pwl] = [ {' '.join(f'{t!r} {v!r}' for t, v in pts)} ]"


def _first_step(pwls) -> float:
    """Where PWL inputs that start alike (conversion_input_pwl: 0 until the first step) first
    step: the instant up to which runs differing only in them are one run."""
    pwls = list(pwls)
    t0 = pwls[0][1][0]
    if any(p[:2] != pwls[0][:2] or p[1][1] != 0.0 for p in pwls):
        raise ValueError("the inputs do not start alike")
    return t0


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
    pwls = {name: conversion_input_pwl(vin, f["t_clk"], f["t_edge"]) for name, vin in inputs.items()}
    d = workdir / f"current_{cond.name}" / "current.spice"
    ngspice.render(HERE / "comparator_current.spice.j2", d, **f, input_names=list(inputs), t_conv=t_conv,
                   pwl=next(iter(pwls.values())))
    # one run: the conversions are one transient until the first step (2.5T), a copy each after it
    cases = [{"alter": [_pwl_alter("vin", pwls[name])],
              "after": [f"meas tran iavg avg i(vdd) from=0 to={t_conv!r}", "let idd = -iavg",
                        f"echo RESULT idd {i} $&idd"]} for i, name in enumerate(inputs)]
    d.with_suffix(".json").write_text(json.dumps({"t_step": T_STEP, "t_stop": t_conv,
                                                  "pause_at": _first_step(pwls.values()), "cases": cases}))
    runs = ngspice.run_many([d], expect=("idd",), on_done=_runs(progress, [d]), driver=ngspice.CASES)
    got = runs[0].results["idd"]
    if sorted(got) != list(range(len(inputs))):
        raise ngspice.SimError(f"{d}: current of inputs {sorted(got)}, expected 0..{len(inputs) - 1}")
    by_input = {name: got[i] for i, name in enumerate(inputs)}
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
    pwls = {name: conversion_input_pwl(all_inputs[name], t_clk, f["t_edge"]) for name in inputs}
    d = workdir / f"kick_{cond.name}" / "kick.spice"
    ngspice.render(HERE / "comparator_kickback.spice.j2", d, **f, c_top=c_top, t_open=t_open, t_end=t_end,
                   pwl=next(iter(pwls.values())))
    # one run: the conversions are one transient until the first step (2.5T), a copy each after it;
    # held: the frame's eq pulses replaced by one long high from 2.5T (the same edge at 2.5T)
    vdda, tr = f["vdda"], f["t_edge"]
    held = [f"alter @veq[pulse] = [ 0 {vdda!r} {2.5 * t_clk!r} {tr!r} {tr!r} 1 1 ]",
            f"alter @veqb[pulse] = [ {vdda!r} 0 {2.5 * t_clk!r} {tr!r} {tr!r} 1 1 ]"]
    jobs, cases = [], []
    for name in inputs:
        for mode in ("clocked", "held"):
            wave = d.parent / f"inp_{name}_{mode}.txt"
            wave.unlink(missing_ok=True)
            cases.append({"alter": [_pwl_alter("vdac", pwls[name])] + (held if mode == "held" else []),
                          "after": [f"wrdata {wave.name} v(inp)", f"echo RESULT done {len(jobs)} 1"]})
            jobs.append((name, mode, d, wave))
    pause = _first_step(pwls.values())
    if pause != 2.5 * t_clk:
        raise ValueError(f"the inputs first step at {pause} s, not with eq at 2.5T")
    d.with_suffix(".json").write_text(json.dumps({"t_step": T_STEP, "t_stop": t_end, "pause_at": pause,
                                                  "cases": cases}))
    ngspice.run_many([d], expect=("done",), on_done=_runs(progress, [d]), driver=ngspice.CASES)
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
    d_clean, n_clean, c_clean = _search_plan("bisection", dut, cond, workdir, samples, (prev_lsb,), tag="_noiseless")
    with ThreadPoolExecutor(1) as ex:
        # the noiseless searches need no density: they run while .noise does
        clean_runs = ex.submit(ngspice.run_many, d_clean, on_done=_counted(progress, [(", noiseless", d_clean, n_clean)],
                                                                           "samples"), driver=DRIVER)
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
        d_noisy, n_noisy, c_noisy = _search_plan("bisection", dut, cond, workdir, samples, (prev_lsb,), files,
                                                 tag="_noisy")
        noisy_runs = ngspice.run_many(d_noisy, on_done=_counted(progress, [(", noisy", d_noisy, n_noisy)], "samples"),
                                      driver=DRIVER)
        clean, noisy = c_clean(clean_runs.result())[prev_lsb], c_noisy(noisy_runs)[prev_lsb]
    failed = sorted(set(clean.at_bound) | set(noisy.at_bound))
    diff = [math.nan if j in failed else b - a
            for j, (a, b) in enumerate(zip(clean.offsets_mv, noisy.offsets_mv))]
    good = [d for d in diff if math.isfinite(d)]
    rms = math.sqrt(sum(d * d for d in good) / len(good)) if good else math.nan
    largest = max(map(abs, good)) if good else math.nan
    played = float(np.sqrt(np.mean(np.concatenate(records) ** 2)))
    return NoiseSpread(cond.name, clean.offsets_mv, noisy.offsets_mv, diff, rms, largest, failed, played, prev_lsb)
