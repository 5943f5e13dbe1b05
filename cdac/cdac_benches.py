"""Capacitor DAC benches: the weight of every bottom plate, by two methods of their own.

Method 1, the judged weights (ngspice, cdac_weights_ac.spice.j2, nominal_weights and mc_weights):
on a DUT netlist holding `.subckt cdac top topl b7 b6 b5 b4 b3 b2 b1 b0 bterm vssa` (the
schematic's netlist or the extracted one), with the comparator's extracted netlist on `top` (inp;
inn at the common mode 0 V; 20 nA into ibias from vdda) equalizing as while the DAC settles in a
conversion (rst low, eq high), the top plate sits at the comparator's trip point (its input
common mode, set at DC by R_REST). Each bottom plate in turn carries a 1 V AC signal at F_AC; the
top plate's response, real(v(top)), is w_k = dV(top)/dV(b_k) of the network linearized there.
  Why at the trip point: in a conversion the top plate is at the trip point at every code edge,
  so the comparator's input charge there is the same at every edge and the edges follow the
  linear capacitances there. A full step of vref (full_step_weights, the bench this one
  replaces) makes the top plate swing by up to vref/2 and reads the comparator's nonlinear input
  charge into every weight: on the extracted netlist at tt it read the DNL at code 127 about 0.2
  LSB kinder than the trip point gives (issue 13).
  The comparator's input (and R_REST on top) is a one-port to AC ground on `top`: it changes
  every weight of its instance by one complex factor, so the normalized weights (what DNL and
  INL read) are the capacitors' alone, whatever the comparator's input admittance at F_AC; its
  imaginary part (the comparator's internal nodes: 3e-4 of the real part on its extracted
  netlist at tt, 0.0165 at ss 70 C) is printed, and the phase must be one for all plates of an
  instance (PHASE_SPREAD_LIMIT) to prove the reading is the capacitors' alone.
  R_REST on topl is the one element that is not common: its admittance is 1/(R_REST 2 pi F_AC)
  = 1.6e-19 S against about 4e-11 S of topl's capacitance (0.6 pF) at F_AC: 4e-9 of topl's
  weights, in quadrature (the real part moves by its square).
  nominal_weights: one deck a condition (any process corner x temperature, and the capacitor
    corners hh and ll), run in parallel (ngspice.run_many, YOKESHIFT_JOBS).
  mc_weights: instances of the DUT, each with its own comparator, in decks under the
    condition's *_mm section: each instance draws its own mismatch (toolchain facts) from the
    kit's MIM model (sky130_fd_pr__cap_mim_m3_1: carea scaled by AGAUSS * sw_mm_cmim /
    sqrt(wc lc mult)). Five instances a deck, a fixed seed each (cdac_seeds.yaml, `.option
    seed`), run in parallel: sample i is instance i % 5 of the deck of seed i // 5. The
    comparators draw their mismatch too, but as one-ports on `top` they leave the normalized
    weights alone (above): the comparator's mismatch belongs to the offset row, not the weights.

Method 2 (capacitance_weights, no ngspice): every capacitor of the netlist (MIM instances at
C = m ca (w + dw)(l + dw) with the corner's ca and dw read from the kit's parameters_cap_*.spice;
parasitic C elements as written; R elements short their ends, as at the end of a settled step)
goes into a capacitance matrix. The bottom-plate pins and vssa (and node 0) are driven; top,
topl and every other node are solved by charge conservation: dV_U = -C_UU^-1 C_UD dV_D. The
comparator's input is not in the DAC's netlist and scales every weight alike, so the two methods
are compared on normalized weights (compare, AGREEMENT_TOLERANCE). Method 2 reads nominal
capacitances: it runs at every nominal condition, not on the mismatch samples.

Agreement: the two methods' normalized weights (each over the bit sum) within AGREEMENT_TOLERANCE.

The full-step bench (full_step_weights, cdac_weights.spice.j2), not judged: each bottom plate
stepped alone from 0 to vref and back, the top plate read before the rise, after it and after the
fall, w_k = dV(top)/dV(b_k) for a full step. Resting switches (bench only) hold top and topl at
the common mode until T_OPEN, then leave R_OFF = 1e14 ohm; the top plate must start at the common
mode (START_LIMIT_LSB) and come back after each fall (RETURN_LIMIT_LSB, 0.1 LSB). With the
comparator's extracted netlist on the top plate its weights move the normalized MSB weight
against the capacitances by 1.8e-4 to 7.5e-4 (0.05 to 0.19 LSB), the comparator's nonlinear input
charge and its slow internal nodes; with a linear 30 fF in its place the two agree to 3e-9.

A dead DUT (a weight not above MIN_WEIGHT, or no capacitance on `top`) raises DeadDut in both
methods: two zeros never agree.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np
import yaml

from yokeshift import extraction, magic, ngspice, paths, spec
from yokeshift.spec import Condition, Corner

HERE = Path(__file__).resolve().parent
CELL = "cdac"
PORTS = ("top", "topl", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bterm", "vssa")
PLATES = ("b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bterm")     # stepped in this order
BITS = 8
COMPARATOR_PORTS = ("vdda", "vssa", "inp", "inn", "ibias", "rst", "rst_b", "eq", "eq_b", "out")
IBIAS_A = 20e-9               # into the comparator's ibias from vdda, as comparator_bench.j2

# Bench timing and accuracy. Each plate gets two phases of T_PHASE (up, then back down); the top
# plate is read T_READ_BEFORE before each phase ends, on the linearized grid of step T_STEP (every
# reading instant is a multiple of it). The comparator's input settles in tens of ns (a follower
# on its tail current), then drifts slowly by some uV (its tail and storage nodes on sub-threshold
# currents): 5 us phases left half the drift of 2 us ones on its device table. T_STEP bounds the
# time step (200 ns and 500 ns saved little time).
T_PHASE = 5e-6
T_EDGE = 10e-9
T_READ_BEFORE = 0.2e-6
T_STEP = 50e-9
# The resting switches (bench only) hold top and topl at the common mode through R_ON until T_OPEN,
# then leave R_OFF (the leak above). A plain 1e14 ohm resistor instead left the operating point
# of top 0.49 mV off in a 40-instance deck (a node that stiff is not solved to a uV at DC).
R_ON = 1e3
R_OFF = 1e14
T_OPEN = T_PHASE / 2
# tolerances: a weight is the difference of two node voltages of up to vref/2, read to 1e-9 V.
# Measured on 5 mismatch instances at tt 27 C: reltol 1e-5 gives the readings of 1e-6 to 0.2 uV
# (1e-4 LSB) in half the time; abstol 1e-15 with chgtol 1e-18 stopped a run (time step too small).
TOLERANCES = dict(reltol=1e-5, vntol=1e-9)
START_LIMIT_LSB = 0.01        # the top plate at the common mode before the first step
RETURN_LIMIT_LSB = 0.1        # ... and back where it was after each fall (see the module's text)
MIN_WEIGHT = 1e-6             # V/V; a live LSB weighs about 1/300: anything below is a dead plate
# The trip-point bench (cdac_weights_ac.spice.j2): F_AC is low against every switch or settling
# of a conversion and high enough that R_REST on topl is invisible (module text); R_REST sets the
# DC level of the floating plates without loading them.
F_AC = 1e4
R_REST = 1e14
# The comparator's input is lossy at F_AC (its internal nodes): its one-port turns every weight of
# an instance by the same phase, 3e-4 rad at tt 27 C, 0.0165 at ss 70 C (signoff@751dd9f). A
# resistive path inside the DAC would turn some plates and not others: the imaginary-to-real
# ratio must agree across an instance's plates within PHASE_SPREAD_LIMIT (2.8e-7 measured, the
# printed digits' resolution) and stay below IMAG_LIMIT (a reading that is mostly loss is none).
IMAG_LIMIT = 0.1
PHASE_SPREAD_LIMIT = 1e-5
AC_RESULTS = ("dc", "hi", "lo", "im")
# Normalized weights of the two methods must agree within AGREEMENT_TOLERANCE. The DNL at code
# 127 is 254 (2 n7 - 1) / (1 - n0) - 1 in normalized weights n (sum 1): a difference of 0.05 LSB
# there is a difference of 0.05 / 508 = 9.8e-5 in n7, five times the tolerance (the issue's
# bar); a factor of 2 on bit 0 moves n0 by 1/255, 200 times. Measured on the extracted netlist
# at tt 27 C: 6.5e-11 (both read the same linear capacitances; the comparator cancels).
AGREEMENT_TOLERANCE = 2e-5


class DeadDut(ValueError):
    """The DUT's weights are not those of a working DAC (a plate that does not reach `top`)."""


class WeightsFileError(ValueError):
    """A weights file that is missing or garbled."""


@dataclass
class Weights:
    bits: tuple[float, ...]   # w_0..w_7, V/V (dV(top) / dV(b_k))
    term: float               # the termination unit's bottom plate (bterm), V/V
    condition: str            # the condition's name ('tt_27C'), or the corner for method 2
    sample: int | None = None # Monte Carlo sample, None for nominal models

    def normalized(self) -> tuple[float, ...]:
        """w_k / sum(w_0..w_7): gain-free (the comparator's capacitance on `top` scales all alike)."""
        s = sum(self.bits)
        if not (math.isfinite(s) and s > 0):
            raise DeadDut(f"{self.label}: the bit weights sum to {s!r}: nothing to normalize")
        return tuple(w / s for w in self.bits)

    @property
    def label(self) -> str:
        return self.condition + ("" if self.sample is None else f" sample {self.sample}")


def check_alive(w: Weights) -> Weights:
    """w itself, or DeadDut if it is not a working DAC's: 8 bits, each finite and above MIN_WEIGHT."""
    if len(w.bits) != BITS:
        raise DeadDut(f"{w.label}: {len(w.bits)} bit weights, {BITS} expected")
    bad = [f"{name} = {x!r}" for name, x in zip([f"b{k}" for k in range(BITS)] + ["bterm"], [*w.bits, w.term])
           if not (isinstance(x, (int, float)) and math.isfinite(x) and x > MIN_WEIGHT)]
    if bad:
        raise DeadDut(f"{w.label}: dead DUT: weights not above {MIN_WEIGHT:g} V/V: {', '.join(bad)}")
    return w


@dataclass
class Agreement:
    passed: bool
    worst: float              # largest |normalized difference| over bits and term
    worst_at: str             # which weight ('b3', 'bterm')
    tolerance: float
    detail: str = ""
    reasons: list[str] = field(default_factory=list)


def compare(first: Weights, second: Weights, tolerance: float = AGREEMENT_TOLERANCE) -> Agreement:
    """The two methods' normalized weights (bits and term, each over the bit sum) side by side:
    passes when every difference is within `tolerance`. A dead or malformed side fails."""
    reasons = []
    for w in (first, second):
        try:
            check_alive(w)
        except DeadDut as e:
            reasons.append(str(e))
    if reasons:
        return Agreement(False, math.inf, "", tolerance, "; ".join(reasons), reasons)
    a = [*first.normalized(), first.term / sum(first.bits)]
    b = [*second.normalized(), second.term / sum(second.bits)]
    names = [f"b{k}" for k in range(BITS)] + ["bterm"]
    diffs = [abs(x - y) for x, y in zip(a, b)]
    i = int(np.argmax(diffs))
    reasons = [f"{n}: normalized {x:.7f} against {y:.7f} (difference {d:.2e} > {tolerance:.2e})"
               for n, x, y, d in zip(names, a, b, diffs) if not d <= tolerance]
    detail = (f"{first.label} against {second.label}: worst normalized difference {diffs[i]:.2e} at {names[i]} "
              f"(tolerance {tolerance:.2e})" + ("" if not reasons else ": " + "; ".join(reasons)))
    return Agreement(not reasons, diffs[i], names[i], tolerance, detail, reasons)


# --- method 1: ngspice ----------------------------------------------------------------------------

def seed_split(samples: int) -> list[tuple[int, int]]:
    """(seed, instances) of each Monte Carlo deck for the first `samples` of the specification's
    count (cdac_seeds.yaml: per_deck instances a seed)."""
    d = yaml.safe_load((HERE / "cdac_seeds.yaml").read_text())
    per, seeds = int(d["per_deck"]), [int(x) for x in d["seeds"]]
    if per * len(seeds) != spec.mc_samples():
        raise ValueError(f"cdac_seeds.yaml gives {per * len(seeds)} samples; the specification asks {spec.mc_samples()}")
    if not 1 <= samples <= spec.mc_samples():
        raise ValueError(f"samples must be 1..{spec.mc_samples()} (the specification's count), not {samples}")
    return [(s, min(per, samples - j * per)) for j, s in enumerate(seeds) if samples > j * per]


def _check_ports(dut: Path, comparator: Path) -> None:
    """The DUT and comparator files define their subcircuits with the ports in order."""
    for path, cell, want in ((dut, CELL, PORTS), (comparator, "comparator", COMPARATOR_PORTS)):
        got = magic.subckt_ports(Path(path), cell)
        if tuple(got) != want:
            raise ngspice.SimError(f"{path}: .subckt {cell} ports {got}, expected {list(want)} in that order")


def _deck(dut: Path, comparator: Path, cond: Condition, deck: Path, instances: int, seed_: int | None) -> Path:
    mismatch = seed_ is not None
    vdda = spec.supply_v("vdda")
    return ngspice.render(
        HERE / "cdac_weights.spice.j2", deck, title=f"{cond.name}, {instances} instance(s)",
        lib_line=ngspice.lib_line(cond, mismatch), seed=seed_, temp_c=cond.temp_c,
        dut=str(Path(dut).resolve()), comparator=str(Path(comparator).resolve()), vdda=vdda,
        vcm=common_mode_v(), ibias=IBIAS_A, plates=list(PLATES),
        plate_pwl=[_plate_pwl(p, vref=spec.supply_v("vref")) for p in range(len(PLATES))],
        instances=instances, readings=len(read_times()), t_phase=T_PHASE, t_edge=T_EDGE, t_step=T_STEP,
        t_stop=(2 * len(PLATES) + 1) * T_PHASE, read_index=[round(t / T_STEP) for t in read_times()],
        t_open=T_OPEN, r_on=R_ON, r_off=R_OFF, **TOLERANCES)


def _plate_pwl(p: int, vref: float) -> str:
    """Bottom plate p: 0 V, rising at (2p+1) T_PHASE, falling at (2p+2) T_PHASE, edges of T_EDGE."""
    up, down = (2 * p + 1) * T_PHASE, (2 * p + 2) * T_PHASE
    return " ".join(f"{x:.9g}" for x in (0, 0, up, 0, up + T_EDGE, vref, down, vref, down + T_EDGE, 0))


def read_times() -> list[float]:
    """The instants the top plate is read: T_READ_BEFORE before the end of each phase (2 P + 1:
    before plate 0 rises, then after each plate's rise and after its fall)."""
    return [(j + 1) * T_PHASE - T_READ_BEFORE for j in range(2 * len(PLATES) + 1)]


def readings(run: ngspice.Run, instances: int) -> list[float]:
    """The deck's top-plate readings (coarse + rest), instance by instance, after checking that
    each was taken at its instant on the linearized grid."""
    times = run.values("time")
    want = read_times()
    if len(times) != len(want) or any(abs(t - w) > 1e-6 * T_STEP for t, w in zip(times, want)):
        raise ngspice.SimError(f"{run.deck}: readings taken at {times}, not at {want}")
    hi, lo = run.values("hi"), run.values("lo")
    if len(hi) != len(lo) or len(hi) != len(want) * instances:
        raise ngspice.SimError(f"{run.deck}: {len(hi)} coarse and {len(lo)} fine readings, "
                               f"expected {len(want) * instances} of each")
    return [h + l for h, l in zip(hi, lo)]


def common_mode_v() -> float:
    """The comparator's input common mode (comparator_params.yaml vcm_v): where the top plate rests."""
    p = yaml.safe_load((paths.ROOT / "comparator" / "comparator_params.yaml").read_text())
    return float(p["vcm_v"])


def parse_weights(values: list[float], instances: int, condition: str, mc: bool, source: str) -> list[Weights]:
    """Weights of each instance from the deck's top-plate readings (2 P + 1 per instance: before
    plate 0, then after each plate's rise and after its fall). Raises SimError when the count is
    wrong or the top plate does not start at the common mode or come back after a fall."""
    n = 2 * len(PLATES) + 1
    if len(values) != n * instances:
        raise ngspice.SimError(f"{source}: {len(values)} top-plate readings, expected {n * instances}")
    vref, limit = spec.supply_v("vref"), RETURN_LIMIT_LSB * spec.lsb_v()
    vcm = common_mode_v()
    out = []
    for i in range(instances):
        r = values[i * n:(i + 1) * n]
        where = f"{source}: instance {i}"
        if abs(r[0] - vcm) > START_LIMIT_LSB * spec.lsb_v():
            raise ngspice.SimError(f"{where}: top plate starts at {r[0]:.9g} V, not at the common mode {vcm:g} V")
        w = {}
        for p, plate in enumerate(PLATES):
            before, up, back = r[2 * p], r[2 * p + 1], r[2 * p + 2]
            if abs(back - before) > limit:
                raise ngspice.SimError(f"{where}: after {plate} fell the top plate is {back - before:.3g} V off "
                                       f"where it was (limit {limit:.3g} V): leak or unsettled")
            w[plate] = (up - before) / vref
        out.append(check_alive(Weights(tuple(w[f"b{k}"] for k in range(BITS)), w["bterm"], condition,
                                       i if mc else None)))
    return out


def full_step_weights(dut: Path, comparator: Path, conds: list[Condition], workdir: Path,
                      on_done: Callable[[ngspice.Run], None] | None = None) -> dict[str, Weights]:
    """Large-signal weights (each plate stepped 0 -> vref, cdac_weights.spice.j2) at each condition
    with nominal models, keyed by condition name; one deck a condition, in parallel. Not judged:
    they carry the comparator's nonlinear input charge (the module's text); kept to show what a
    full step reads against the trip point's weights (tests/test_cdac_benches.py)."""
    _check_ports(dut, comparator)
    if not conds:
        raise ValueError("no condition to run the weights at")
    decks = [_deck(dut, comparator, c, Path(workdir) / f"steps_{c.name}" / "weights.spice", 1, None)
             for c in conds]
    runs = ngspice.run_many(decks, expect=("time", "hi", "lo"), on_done=on_done)
    return {c.name: parse_weights(readings(r, 1), 1, c.name, False, str(d))[0]
            for c, r, d in zip(conds, runs, decks)}


def _ac_deck(dut: Path, comparator: Path, cond: Condition, deck: Path, instances: int, seed_: int | None) -> Path:
    mismatch = seed_ is not None
    return ngspice.render(
        HERE / "cdac_weights_ac.spice.j2", deck, title=f"{cond.name}, {instances} instance(s)",
        lib_line=ngspice.lib_line(cond, mismatch), seed=seed_, temp_c=cond.temp_c,
        dut=str(Path(dut).resolve()), comparator=str(Path(comparator).resolve()), vdda=spec.supply_v("vdda"),
        vcm=common_mode_v(), ibias=IBIAS_A, plates=list(PLATES), nplates=len(PLATES), instances=instances,
        r_rest=R_REST, f_ac=F_AC)


def parse_ac(run: ngspice.Run, instances: int, condition: str, mc: bool) -> list[Weights]:
    """Weights of each instance from a trip-point deck: the operating point of every top plate
    at the common mode (within START_LIMIT_LSB), then per plate the real part (coarse + rest) and
    the imaginary part of v(top). A reading whose imaginary part exceeds IMAG_LIMIT of its real
    part, or plates whose phases (imaginary over real) differ by more than PHASE_SPREAD_LIMIT, is
    not a charge-sharing reading (a resistive path at F_AC): SimError. So is a count that is not
    instances x plates."""
    source = str(run.deck)
    dc, hi, lo, im = (run.values(k) for k in ("dc", "hi", "lo", "im"))
    n = len(PLATES)
    if len(dc) != instances or not len(hi) == len(lo) == len(im) == n * instances:
        raise ngspice.SimError(f"{source}: {len(dc)} operating points and {len(hi)}/{len(lo)}/{len(im)} readings, "
                               f"expected {instances} and {n * instances}")
    vcm = common_mode_v()
    out = []
    for i in range(instances):
        where = f"{source}: instance {i}"
        if not abs(dc[i] - vcm) <= START_LIMIT_LSB * spec.lsb_v():
            raise ngspice.SimError(f"{where}: the top plate sits at {dc[i]:.9g} V, not at the trip point {vcm:g} V")
        w, phase = {}, {}
        for p, plate in enumerate(PLATES):
            k = i * n + p
            re_, im_ = hi[k] + lo[k], im[k]
            if not abs(im_) <= IMAG_LIMIT * abs(re_):
                raise ngspice.SimError(f"{where}: {plate}: imaginary part {im_:.3g} against the real {re_:.3g} "
                                       f"(more than {IMAG_LIMIT:g} of it): not a capacitive reading at {F_AC:g} Hz")
            w[plate] = re_
            if re_ != 0:            # a dead plate (0 V/V) has no phase: check_alive below calls it dead
                phase[plate] = im_ / re_
        spread = max(phase.values()) - min(phase.values()) if phase else 0.0
        if not spread <= PHASE_SPREAD_LIMIT:
            raise ngspice.SimError(f"{where}: the plates' phases differ by {spread:.3g} (more than {PHASE_SPREAD_LIMIT:g}): "
                                   "a resistive path inside the DAC, not the comparator's one-port")
        out.append(check_alive(Weights(tuple(w[f"b{k}"] for k in range(BITS)), w["bterm"], condition,
                                       i if mc else None)))
    return out


def nominal_weights(dut: Path, comparator: Path, conds: list[Condition], workdir: Path,
                    on_done: Callable[[ngspice.Run], None] | None = None) -> dict[str, Weights]:
    """The judged weights: at the trip point (cdac_weights_ac.spice.j2) at each condition with
    nominal models, keyed by condition name; one deck a condition, in parallel. on_done(run) is
    called as each deck ends (progress)."""
    _check_ports(dut, comparator)
    if not conds:
        raise ValueError("no condition to run the weights at")
    decks = [_ac_deck(dut, comparator, c, Path(workdir) / f"weights_{c.name}" / "weights.spice", 1, None)
             for c in conds]
    runs = ngspice.run_many(decks, expect=AC_RESULTS, on_done=on_done)
    return {c.name: parse_ac(r, 1, c.name, False)[0] for c, r in zip(conds, runs)}


def mc_weights(dut: Path, comparator: Path, cond: Condition, workdir: Path, samples: int,
               on_done: Callable[[ngspice.Run], None] | None = None) -> list[Weights]:
    """Trip-point weights of the first `samples` Monte Carlo samples at `cond` (mismatch section
    of its corner): decks of up to per_deck instances, a seed each (seed_split), run in parallel.
    on_done(run) is called as each deck ends; the run's `samples` holds its instance count.
    The comparator of each instance draws its mismatch too, but it is a one-port on `top`: it
    scales every weight of its instance alike, so it leaves the normalized weights, and DNL and
    INL, as the capacitors alone make them (test_cdac_benches)."""
    _check_ports(dut, comparator)
    split = seed_split(samples)
    decks = [_ac_deck(dut, comparator, cond, Path(workdir) / f"weights_mc_{cond.name}_s{s}_{k}" / "weights.spice",
                      k, s) for s, k in split]
    count = {d: k for d, (_, k) in zip(decks, split)}

    def done(run: ngspice.Run) -> None:
        run.samples = count[run.deck]
        if on_done is not None:
            on_done(run)
    runs = ngspice.run_many(decks, expect=AC_RESULTS, on_done=done)
    out: list[Weights] = []
    for (_, k), r in zip(split, runs):
        for w in parse_ac(r, k, cond.name, True):
            w.sample = len(out)
            out.append(w)
    return out


# --- method 2: the capacitance matrix -------------------------------------------------------------

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
GROUND = ("0", "gnd")


def mim_parameters(corner: Corner) -> tuple[float, float]:
    """(ca in F/um2, dw in um) of cap_mim_m3_1 at a corner, as the kit's model files give them
    (read in one place: cdac_sizing.mim)."""
    from . import cdac_sizing
    m = cdac_sizing.mim(corner)
    return m.ca, m.dw


def _subckt_statements(netlist: Path) -> tuple[list[str], list[str]]:
    """(ports, statements inside `.subckt cdac`), continuation lines joined, comments dropped."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"netlist not found: {netlist}")
    st = extraction._statements(netlist)
    starts = [i for i, s in enumerate(st) if s.split()[0].lower() == ".subckt" and s.split()[1:2] == [CELL]]
    if len(starts) != 1:
        raise ValueError(f"{netlist} defines .subckt {CELL} {len(starts)} times, not once")
    end = next((i for i in range(starts[0] + 1, len(st)) if st[i].split()[0].lower() == ".ends"), None)
    if end is None:
        raise ValueError(f"{netlist}: .subckt {CELL} has no .ends (cut short)")
    return [w for w in st[starts[0]].split()[2:] if "=" not in w], st[starts[0] + 1:end]


def capacitors(netlist: Path, corner: Corner) -> list[tuple[str, str, float]]:
    """Every capacitor of `.subckt cdac` as (net, net, farads), MIM instances at the corner's
    ca and dw, and the R elements' node pairs as (net, net, nan) (shorts at DC). Any other line
    (another device, a value that does not parse) raises: the weights would be wrong."""
    ca, dw = mim_parameters(corner)
    _, body = _subckt_statements(netlist)
    out = []
    for s in body:
        w = s.split()
        kind = w[0][0].upper()
        try:
            if kind == "X":
                pos = [t for t in w[1:] if "=" not in t]
                kv = {k.lower(): v for k, v in (t.split("=", 1) for t in w[1:] if "=" in t)}
                if len(pos) != 3 or pos[2].lower() != MIM_MODEL:
                    raise ValueError("not a two-pin cap_mim_m3_1 instance")
                width, length = extraction.spice_value(kv["w"]), extraction.spice_value(kv["l"])
                m = extraction.spice_value(kv.get("m", "1"))
                if m != int(m) or m < 1:
                    raise ValueError(f"m = {m:g} is not a count")
                out.append((pos[0], pos[1], m * ca * (width + dw) * (length + dw)))
            elif kind == "C":
                value = w[3].split("=", 1)[-1] if len(w) == 4 else None
                if value is None:
                    raise ValueError("not `Cname n1 n2 value`")
                out.append((w[1], w[2], extraction.spice_value(value)))
            elif kind == "R":
                if len(w) < 4:
                    raise ValueError("not `Rname n1 n2 value`")
                out.append((w[1], w[2], math.nan))
            else:
                raise ValueError("neither a MIM instance nor a C or R element")
        except (ValueError, KeyError, extraction.ExtractionError) as e:
            raise ValueError(f"{netlist}: cannot read {s!r} for the capacitance matrix: {e}") from None
    return out


def capacitance_weights(pex_or_netlist: Path, corner: Corner) -> Weights:
    """Weights (V/V) from the netlist's capacitances at a corner (method 2): the bottom-plate pins
    and vssa driven, every other node solved by charge conservation. No comparator on `top`:
    compare normalized weights with method 1."""
    ports, _ = _subckt_statements(pex_or_netlist)
    if tuple(ports) != PORTS:
        raise ValueError(f"{pex_or_netlist}: .subckt {CELL} ports {ports}, expected {list(PORTS)} in that order")
    elements = capacitors(pex_or_netlist, corner)
    driven = [*PLATES, "vssa"]
    # R elements merge their nodes (no current at the end of a settled step)
    parent: dict[str, str] = {}

    def find(n: str) -> str:
        n = "vssa" if n.lower() in GROUND else n
        while parent.get(n, n) != n:
            n = parent[n]
        return n
    for a, b, c in elements:
        if math.isnan(c):
            ra, rb = find(a), find(b)
            if ra != rb:
                if ra in driven and rb in driven:
                    raise ValueError(f"{pex_or_netlist}: a resistor path joins driven pins {ra} and {rb}")
                if ra in driven:
                    ra, rb = rb, ra
                parent[ra] = rb          # a driven root stays the root
    caps = [(find(a), find(b), c) for a, b, c in elements if not math.isnan(c)]
    if any(find(n) in driven for n in ("top", "topl")):
        raise ValueError(f"{pex_or_netlist}: top or topl is joined to a driven pin by resistors")
    nodes = sorted({n for a, b, _ in caps for n in (a, b) if n not in driven})
    if "top" not in nodes:
        raise DeadDut(f"{pex_or_netlist}: no capacitor reaches top: dead DUT")
    iu = {n: i for i, n in enumerate(nodes)}
    idd = {n: j for j, n in enumerate(driven)}
    cuu = np.zeros((len(nodes), len(nodes)))
    cud = np.zeros((len(nodes), len(driven)))
    for a, b, c in caps:
        if a == b:
            continue
        for x, y in ((a, b), (b, a)):
            if x in iu:
                cuu[iu[x], iu[x]] += c
                if y in iu:
                    cuu[iu[x], iu[y]] -= c
                else:
                    cud[iu[x], idd[y]] -= c
    try:
        gain = -np.linalg.solve(cuu, cud)
    except np.linalg.LinAlgError:
        raise ValueError(f"{pex_or_netlist}: the capacitance matrix of the undriven nodes is singular "
                         "(a node with no capacitance to the driven ones)") from None
    row = gain[iu["top"]]
    w = Weights(tuple(float(row[idd[f"b{k}"]]) for k in range(BITS)), float(row[idd["bterm"]]),
                f"{corner.value} (capacitances)")
    return check_alive(w)


# --- weights files ----------------------------------------------------------------------------------

def save_weights(path: Path, weights: dict[str, Weights]) -> Path:
    """Write weights (keyed by any name, e.g. 'tt_27C' or 'tt_27C sample 3') to a YAML file."""
    doc = {"weights": {k: {"bits": [float(x) for x in w.bits], "term": float(w.term),
                           "condition": w.condition, "sample": w.sample} for k, w in weights.items()}}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("# cdac weights (V/V): bits w_0..w_7 and the termination unit, cdac_benches.save_weights\n"
                    + yaml.safe_dump(doc, sort_keys=False))
    return path


def load_weights(path: Path) -> dict[str, Weights]:
    """Read a weights file; a missing file, bad YAML or any entry that is not 8 finite bit
    weights, a finite term, a condition name and a sample (int or null) raises WeightsFileError."""
    try:
        doc = yaml.safe_load(Path(path).read_text())
    except (FileNotFoundError, IsADirectoryError):
        raise WeightsFileError(f"weights file not found: {path}") from None
    except yaml.YAMLError as e:
        raise WeightsFileError(f"weights file garbled: {path}: {e}") from None
    if not isinstance(doc, dict) or not isinstance(doc.get("weights"), dict) or not doc["weights"]:
        raise WeightsFileError(f"{path}: no `weights` mapping with entries")

    def number(x) -> bool:
        return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
    out = {}
    for k, e in doc["weights"].items():
        if not isinstance(e, dict) or set(e) != {"bits", "term", "condition", "sample"}:
            raise WeightsFileError(f"{path}: entry {k!r} is not {{bits, term, condition, sample}}: {e!r}")
        bits, term, cond, sample = e["bits"], e["term"], e["condition"], e["sample"]
        if not (isinstance(bits, list) and len(bits) == BITS and all(number(x) for x in bits)):
            raise WeightsFileError(f"{path}: entry {k!r}: bits must be {BITS} finite numbers, not {bits!r}")
        if not number(term):
            raise WeightsFileError(f"{path}: entry {k!r}: term must be a finite number, not {term!r}")
        if not isinstance(cond, str) or not cond:
            raise WeightsFileError(f"{path}: entry {k!r}: condition must be a name, not {cond!r}")
        if sample is not None and (isinstance(sample, bool) or not isinstance(sample, int)):
            raise WeightsFileError(f"{path}: entry {k!r}: sample must be an integer or null, not {sample!r}")
        out[k] = Weights(tuple(float(x) for x in bits), float(term), cond, sample)
    return out


# --- the schematic view's bench: the parasitics the bridge was sized for ----------------------

class SizedParasiticsError(ValueError):
    """The params file names no parasitics the bridge was sized for."""


def sized_parasitics(params: Path) -> dict:
    """The parasitics cdac_sizing.py sized the bridge for (sizing.parasitics[used] of the params
    file): C_P from topl to vssa, top's own to vssa, the coupling across the bridge (F), and, when
    the layout's were used, each bottom plate's coupling to top and to topl (to_top_f, to_topl_f:
    {plate: F})."""
    try:
        par = yaml.safe_load(Path(params).read_text())["sizing"]["parasitics"]
        p = par[par["used"]]
        out = {k: float(p[k]) for k in ("c_p_f", "c_top_f", "c_tl_f")} | {"used": par["used"]}
        for k in ("to_top_f", "to_topl_f"):
            if k in p:
                if not isinstance(p[k], dict) or set(p[k]) != set(PLATES):
                    raise ValueError(f"{k} must name the plates {list(PLATES)}")
                out[k] = {plate: float(p[k][plate]) for plate in PLATES}
        return out
    except (OSError, KeyError, TypeError, ValueError, yaml.YAMLError) as e:
        raise SizedParasiticsError(f"{params}: no sizing.parasitics with c_p_f, c_top_f and c_tl_f ({e!r})") from None


def with_sized_parasitics(subckt_text: str, params: Path) -> str:
    """A DUT netlist's text with the sized parasitics added inside `.subckt cdac` as bench-only
    capacitors: the schematic has no parasitics, and the bridge is sized for the layout's C_P and
    the plates' couplings to top and topl, so a bare schematic would read the bridge as mis-sized
    (cdac_sizing.py; about -1 LSB at the wraps)."""
    p = sized_parasitics(params)
    if subckt_text.lower().count(".ends") != 1:
        raise SizedParasiticsError("the DUT netlist must hold exactly one subcircuit (one .ends)")
    i = subckt_text.lower().index(".ends")
    cards = (f"* bench only: the parasitics the bridge was sized for ({p['used']}, cdac_params.yaml)\n"
             f"CPAR_P topl vssa {p['c_p_f']:.6g}\nCPAR_TOP top vssa {p['c_top_f']:.6g}\n"
             f"CPAR_TL top topl {p['c_tl_f']:.6g}\n")
    for key, node in (("to_top_f", "top"), ("to_topl_f", "topl")):
        for plate, c in p.get(key, {}).items():
            if c > 0:
                cards += f"CPAR_{node.upper()}_{plate.upper()} {node} {plate} {c:.6g}\n"
    return subckt_text[:i] + cards + subckt_text[i:]
