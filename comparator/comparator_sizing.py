"""Comparator sizing: the chosen sizes (SIZES, the one place a size is set) and the budget they
are checked against, as code. Every model-dependent figure is measured by small ngspice decks
(comparator_sizing.spice.j2, nominal models) at every condition of the specification: the six
process corner x temperature pairs, typical tt 27 C and the power row's tt 37 C. Writes
comparator/comparator_params.yaml.

    python -m comparator.comparator_sizing                 measure, check every bound, write the yaml
    python -m comparator.comparator_sizing --check         the same, but fail if the yaml differs
    python -m comparator.comparator_sizing --extracted F   clock coupling from an extracted netlist

A bound violated is listed plainly (printed, and under sizing.violations in the yaml) and the
run exits 1; a figure that cannot be measured is a SizingError (exit 1, no file written).

The arrangement (comparator_topology.yaml): stage 1 (nvt pair, PMOS mirror with an nvt
follower level shift) drives out1; C1 couples out1 onto store_a, C2 holds store_b against vssa.
In reset (rst) each switch ties a stage-2 PMOS gate (M5: store_a, M6: store_b) to its own
drain, so stage 2 balances itself and C1 stores out1 against store_a: stage 1's and stage 2's
offsets are stored. After reset, stage 2 amplifies store_a - store_b; the equalizer (eq)
shorts out2a/out2b while the DAC settles; stages 3 and 4 and an inverter make the logic level.

What is measured per condition (nominal models):
  op      reset operating point (out1, vmir, vload, tail1, out2a/out2b, store_a/store_b), the
          margins (M2 Vds, M4 Vsd, M7/M8 Vds, M5 Vsd), device gm and gate capacitances;
          A1 = d out1 / d inp at the stored point; A2 = d(out2a - out2b) / d(store_a - store_b)
          with the switches open and the storage nodes held at their reset levels
  tran    reset released at 2T: the injection step at store_a, store_b (and out1) at the end of
          the first eq half; with an input step, the C1 coupling ratio kc = d store_a / d out1
  settle  a conversion of wide input swings, then the next reset: the residual of the stored
          levels at its end against the reset op
  memory  the offset after a previous decision of +2 LSB and of -2 LSB (bisection, the offset
          bench's timing): their difference
  decide  the decision time with half an LSB of overdrive after vref/4 of the other sign,
          against the comparator's half of the bit cycle (section cell_budgets)
  kick    kickback onto a floating DAC top plate of KICK_TOP_PLATE_F (assumed), own deck
  power   every branch's current in reset (op), the ceiling its current source sets (BRANCHES),
          and the supply current averaged over whole conversions of wide swings (settle deck);
          at the power row's condition each is bounded by the comparator's share (section
          cell_budgets.power_share); elsewhere they are printed

Input-referred, an error d at the stage-2 gates (store_a - store_b) is d / (A1 kc): out1 must
move it back through C1. Stage 2's mismatch is stored but leaves out2a - out2b about Vos2 apart
(each side a diode in reset), and stages 3/4 trip on out2a - out2b: both reach the input
divided by A1 kc A2. Random terms are taken at K_SIGMA sigma (Pelgrom coefficients of the kit).
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from yokeshift import extraction, netlist, ngspice, paths, spec
from yokeshift.spec import Condition

HERE = Path(__file__).resolve().parent
CELL = "comparator"
PARAMS_FILE = HERE / "comparator_params.yaml"
TOPOLOGY_FILE = HERE / "comparator_topology.yaml"
TEMPLATE = HERE / "comparator_sizing.spice.j2"

K_B = 1.380649e-23
Q_E = 1.602176634e-19

# ---------------------------------------------------------------------------------------------
# Design decisions: the chosen sizes (from the exploration runs of the new arrangement).
# Units: um; w is one finger's width, m = parallel fingers (nf = 1).
# ---------------------------------------------------------------------------------------------
IBIAS_A = 20e-9          # reference current into MB1 (from the bench / the ADC's bias)
VCM_V = 0.0              # input common mode: the ADC's analog ground; the nvt pair conducts at
#                          Vgs = 0 (native device), so it works from 0 V inputs
SIZES: dict[str, dict] = {
    "MB1": {"model": "nfet_01v8", "w": 2.0, "l": 4.0, "m": 1},
    "MBN": {"model": "nfet_01v8", "w": 2.0, "l": 4.0, "m": 1},
    "MBP": {"model": "pfet_01v8_lvt", "w": 2.0, "l": 4.0, "m": 1},
    "MT1": {"model": "nfet_01v8", "w": 2.0, "l": 4.0, "m": 12},
    "M1": {"model": "nfet_03v3_nvt", "w": 2.5, "l": 0.9, "m": 4},
    "M2": {"model": "nfet_03v3_nvt", "w": 2.5, "l": 0.9, "m": 4},
    "MD1": {"model": "nfet_03v3_nvt", "w": 2.5, "l": 0.9, "m": 2},
    "M3": {"model": "pfet_01v8_lvt", "w": 6.0, "l": 1.0, "m": 4},
    "M4": {"model": "pfet_01v8_lvt", "w": 6.0, "l": 1.0, "m": 4},
    "MF1": {"model": "nfet_03v3_nvt", "w": 0.42, "l": 0.9, "m": 1},
    "MFB": {"model": "nfet_01v8", "w": 2.0, "l": 4.0, "m": 4},
    "C1": {"model": "cap_mim_m3_1", "w": 7.0, "l": 7.0, "m": 1},
    "C2": {"model": "cap_mim_m3_1", "w": 7.0, "l": 7.0, "m": 1},
    "MS1N": {"model": "nfet_01v8", "w": 2.0, "l": 0.5, "m": 1},
    "MS1P": {"model": "pfet_01v8", "w": 2.0, "l": 0.5, "m": 1},
    "MS2N": {"model": "nfet_01v8", "w": 2.0, "l": 0.5, "m": 1},
    "MS2P": {"model": "pfet_01v8", "w": 2.0, "l": 0.5, "m": 1},
    "M5": {"model": "pfet_01v8_lvt", "w": 6.0, "l": 2.0, "m": 1},
    "M6": {"model": "pfet_01v8_lvt", "w": 6.0, "l": 2.0, "m": 1},
    "M7": {"model": "nfet_01v8", "w": 2.0, "l": 4.0, "m": 3},
    "M8": {"model": "nfet_01v8", "w": 2.0, "l": 4.0, "m": 3},
    "M9": {"model": "nfet_01v8_lvt", "w": 0.42, "l": 4.0, "m": 1},
    "M10": {"model": "nfet_01v8_lvt", "w": 0.42, "l": 4.0, "m": 1},
    "M11": {"model": "nfet_01v8_lvt", "w": 0.42, "l": 4.0, "m": 1},
    "M12": {"model": "nfet_01v8_lvt", "w": 0.42, "l": 4.0, "m": 1},
    "MCM": {"model": "nfet_01v8", "w": 2.0, "l": 4.0, "m": 4},
    "MEN": {"model": "nfet_01v8_lvt", "w": 4.0, "l": 0.15, "m": 1},
    "MEP": {"model": "pfet_01v8_lvt", "w": 4.0, "l": 0.35, "m": 1},
    "MT3": {"model": "pfet_01v8_lvt", "w": 2.0, "l": 4.0, "m": 4},
    "M13": {"model": "pfet_01v8_lvt", "w": 6.0, "l": 1.0, "m": 1},
    "M14": {"model": "pfet_01v8_lvt", "w": 6.0, "l": 1.0, "m": 1},
    "M15": {"model": "nfet_01v8_lvt", "w": 2.0, "l": 1.0, "m": 3},
    "M16": {"model": "nfet_01v8_lvt", "w": 2.0, "l": 1.0, "m": 3},
    "M17": {"model": "nfet_01v8_lvt", "w": 2.0, "l": 1.0, "m": 3},
    "M18": {"model": "pfet_01v8_lvt", "w": 2.0, "l": 4.0, "m": 2},
    "M19": {"model": "nfet_01v8_lvt", "w": 1.0, "l": 0.5, "m": 1},
    "M20": {"model": "pfet_01v8_lvt", "w": 2.0, "l": 4.0, "m": 2},
}

# Pairs that must be sized alike (a name, why): matched halves, and the replica the topology
# names (stage 4's M17 replicates M16, so it trips where stage 3 balances; the cross pair
# M11/M12 is the size of the diodes M9/M10 so that it cancels their differential conductance)
MATCHED = (("M1", "M2"), ("M3", "M4"), ("C1", "C2"), ("MS1N", "MS2N"), ("MS1P", "MS2P"), ("M5", "M6"),
           ("M7", "M8"), ("M9", "M10"), ("M11", "M12"), ("M9", "M11"), ("M13", "M14"),
           ("M15", "M16"), ("M17", "M16"))
# Devices whose gate is ibias: unit copies of MB1 (the current follows the reference)
MIRRORS_OF_MB1 = ("MBN", "MT1", "MFB", "M7", "M8", "MCM")
# Devices whose gate is pbias: unit copies of MBP (MBN's copy of the reference). Stage 4's source
# M18 has half of MT3's units: stage 3's half current, where stage 3 balances
MIRRORS_OF_MBP = ("MT3", "M18", "M20")
# The branches between vdda and vssa, each named by the current source that limits it (its
# units of the reference): what every branch can draw at most, whatever the input. Stage 2's
# pair carries its two loads and MCM's return; the stage-1 mirror and its follower, MT1's and
# MFB's; stage 3 and its mirror, MT3's; stage 4, M18's; stage 5, M20's.
BRANCHES: dict[str, tuple[str, ...]] = {
    "reference MB1": ("MB1",), "pbias MBN/MBP": ("MBN",), "stage 1 tail MT1": ("MT1",),
    "stage-1 follower MFB": ("MFB",), "stage 2 M7 M8 MCM": ("M7", "M8", "MCM"), "stage 3 tail MT3": ("MT3",),
    "stage 4 M18": ("M18",), "stage 5 M20": ("M20",),
}
NVT_DEVICES = ("M1", "M2", "MD1", "MF1")

# ---------------------------------------------------------------------------------------------
# The offset budget: shares of the limit (yokeshift ADC specification, section binding_rows,
# comparator_offset.max_abs_mv). Each mechanism's input-referred figure must stay within its
# share; the shares add up to at most 1 (the rest is margin for what no share names, e.g. the
# samples' spread of A1 and kc). Worst figures of the sizes below over the seven conditions (run
# of this module, nominal models) are given for each; the clock-coupling share is kept for
# the layout's wiring, which only an extracted netlist shows.
# ---------------------------------------------------------------------------------------------
SHARES: dict[str, float] = {
    "injection": 0.01,            # measured step difference store_a - store_b at release (< 1 uV)
    "injection_mismatch": 0.05,   # switch threshold mismatch, K_SIGMA sigma (48 uV, ff 70 C)
    "clock_coupling": 0.03,       # rst/rst_b wiring onto store_a/store_b (extracted; 0 on the schematic)
    "ktc": 0.23,                  # kT/C on C1 and C2, K_SIGMA sigma (220 uV, ff 70 C)
    "settling": 0.03,             # residual of the stored levels at the end of reset (30 uV, ff 70 C)
    "stage2": 0.26,               # stage 2's mismatch left after the storage, K_SIGMA sigma (255 uV, ff 70 C)
    "stage3": 0.30,               # stage 3's and stage 4's mismatch, K_SIGMA sigma (299 uV, ff 70 C)
    "memory": 0.06,               # offset after +2 LSB less offset after -2 LSB, nominal (64 uV, ss 70 C)
}
K_SIGMA = 3.0            # sigmas a random term is taken at (the row holds for all 40 samples)
UNACCOUNTED_MAX = 0.02   # the branch table may miss at most 2 % of the supply current (leakage)
SAT_VT = 3.0             # a sub-threshold device is in saturation above about 3 VT of Vds
PREV_LSB = 2             # the previous decision's input in the memory figure (timing brief)
KICK_TOP_PLATE_F = 0.3e-12   # ASSUMED DAC top-plate capacitance until the cdac cell exists: the
#                              MSB half of the split array with its bridge
KICK_MAX_LSB = 0.25      # kickback residual at the next decision: a quarter of the 1 LSB of the
#                          dnl/inl rows (section binding_rows), the rest left to the DAC

# Bench settings (counts and frequencies, not design figures)
F_LOW = 1.0              # Hz: "DC" of the ac runs
R_OPEN = 1e15            # ohm: the hold drivers' resistor while open (op deck)
T_STEP = 10e-9           # .tran step of the short decks (tran, settle, decide, kick)
T_STEP_MEMORY = 50e-9    # .tran step of the memory search (the offset bench's step)
T_EDGE = 10e-9           # clock and input edges (timing brief)
SEARCH_BOUND_V = 4e-3    # memory search window +-4 mV (3.4 x the offset limit)
SEARCH_ITERATIONS = 13   # 8 mV / 2**13 = 1 uV resolution
MIM_F_PER_UM2 = 2.0e-15  # cap_mim_m3_1: C = 2.0 fF/um^2 (W+0.15)(L+0.15) (model, toolchain notes)
MIM_DW_UM = 0.15
OP_NODES = ("out1", "vmir", "vload", "tail1", "out2a", "out2b", "store_a", "store_b", "out3", "out4", "out")
TRAN_NODES = ("out1", "store_a", "store_b", "dab", "out2a", "out2b")   # dab: store_a - store_b
CLOCK_NETS = ("rst", "rst_b", "eq", "eq_b")
STORE_NETS = ("store_a", "store_b")


class SizingError(RuntimeError):
    """A figure could not be measured, an input is garbled, or a size is refused before simulation."""


# ---------------------------------------------------------------------------------------------
# Spec-derived figures
# ---------------------------------------------------------------------------------------------
def bit_time_s() -> float:
    """One bit decision takes one clock (yokeshift ADC specification, section architecture)."""
    return 1.0 / spec.clock_hz()


def reset_time_s() -> float:
    """rst is high over clock 0 and clock 1 (the previous conversion's output clock and the
    sample clock): two clocks."""
    return 2.0 / spec.clock_hz()


def decision_budget_s() -> float:
    """The comparator's share of the bit cycle (section cell_budgets, comparator_decision)."""
    return float(spec.cell_budget("comparator_decision")["max_fraction_of_bit_cycle"]) * bit_time_s()


def offset_limit_v() -> float:
    """yokeshift ADC specification, section binding_rows, comparator_offset.max_abs_mv."""
    return float(spec.row("comparator_offset")["max_abs_mv"]) * 1e-3


def conditions() -> list[Condition]:
    """Every process corner x temperature pair, then typical and the power row's condition
    (section conditions)."""
    conds = spec.all_conditions()
    return conds + [c for c in (spec.typical(), spec.power_condition()) if c not in conds]


def power_share_w() -> float:
    """The comparator's share of the power row (section cell_budgets, power_share), in W."""
    return spec.power_shares()["comparator"] * 1e-6


def branch_power(branch_a: dict[str, float], ceiling_a: dict[str, float], conversion_a: list[float],
                 idd_a: float, vdda: float) -> dict[str, float]:
    """The power budget of one condition, in W: the branches' currents in reset (their sum must
    account for the supply's, or a branch is missing from the table), the ceilings the current
    sources allow, and the average over whole conversions (the larger of the runs)."""
    if set(branch_a) != set(ceiling_a) or not branch_a:
        raise SizingError(f"branch table {sorted(branch_a)} and ceilings {sorted(ceiling_a)} differ")
    vals = list(branch_a.values()) + list(ceiling_a.values()) + list(conversion_a) + [idd_a]
    if not conversion_a or not all(isinstance(x, (int, float)) and math.isfinite(x) and x >= 0 for x in vals):
        raise SizingError(f"branch currents must be finite and >= 0: {branch_a}, {ceiling_a}, {conversion_a}, {idd_a}")
    total = sum(branch_a.values())
    return {"branches_w": vdda * total, "ceiling_w": vdda * sum(ceiling_a.values()),
            "conversion_w": vdda * max(conversion_a), "reset_w": vdda * idd_a,
            "unaccounted_fraction": abs(idd_a - total) / idd_a if idd_a > 0 else math.inf}


def mim_cap_f(w: float, l: float, m: int = 1) -> float:
    return m * MIM_F_PER_UM2 * (w + MIM_DW_UM) * (l + MIM_DW_UM)


def thermal_v(temp_c: float) -> float:
    return K_B * (temp_c + 273.15) / Q_E


def mismatch_coefficient_v_um(model: str) -> float:
    """Pelgrom Vth coefficient of a device model (V*um), read from the kit's models_global.spice:
    sigma(Vth) = sw_mm_vth0 / sqrt(W L mult) in the mismatch sections (*_mm)."""
    text = paths.pdk_path("libs.tech", "combined", "continuous", "models_global.spice").read_text()
    name = "nfet_01v8_nat" if model == "nfet_03v3_nvt" else model
    m = re.search(rf"sw_mm_vth0_sky130_fd_pr__{name}\s*=\s*([0-9.eE+-]+)", text)
    if not m:
        raise SizingError(f"no mismatch coefficient for {model} in the kit's models_global.spice")
    return float(m.group(1))


def device_vth_sigma_v(size: dict) -> float:
    """One device's Vth sigma: A / sqrt(W L m)."""
    return mismatch_coefficient_v_um(size["model"]) / math.sqrt(size["w"] * size["l"] * size["m"])


def pair_offset_sigma_v(a_vt: float, w: float, l: float, m: int) -> float:
    """sigma of the Vth difference of a matched pair: sqrt(2) A / sqrt(W L m)."""
    return math.sqrt(2.0) * a_vt / math.sqrt(w * l * m)


# ---------------------------------------------------------------------------------------------
# Pure budget functions (the tests feed them known numbers)
# ---------------------------------------------------------------------------------------------
@dataclass
class Bound:
    name: str
    value: float
    low: float | None
    high: float | None
    unit: str
    why: str

    def __post_init__(self):
        for x in (self.value, self.low, self.high):
            if (x is None and x is self.value) or \
                    (x is not None and (not isinstance(x, (int, float)) or isinstance(x, bool) or math.isnan(x))):
                raise SizingError(f"bound {self.name}: not a number: {x!r}")

    @property
    def ok(self) -> bool:
        return (self.low is None or self.value >= self.low) and (self.high is None or self.value <= self.high)

    def text(self) -> str:
        lo = "-inf" if self.low is None else f"{self.low:.4g}"
        hi = "+inf" if self.high is None else f"{self.high:.4g}"
        return f"{self.name}: {self.value:.4g} {self.unit} in [{lo}, {hi}] ({self.why})"


def check_shares(shares: dict[str, float]) -> float:
    """Sum of the budget shares; a negative, non-finite or missing share, or a sum past 1, is an error."""
    if set(shares) != set(SHARES):
        raise SizingError(f"budget shares {sorted(shares)} are not the mechanisms {sorted(SHARES)}")
    for k, v in shares.items():
        if not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
            raise SizingError(f"budget share {k}: {v!r} is not a fraction >= 0")
    total = sum(shares.values())
    if total > 1.0 + 1e-12:
        raise SizingError(f"budget shares add up to {total:.3g} > 1 of the offset limit")
    return total


def ktc_sigma_v(temp_c: float, c_a: float, c_b: float) -> float:
    """Differential kT/C noise of the two storage nodes: sqrt(kT/C_a + kT/C_b)."""
    if c_a <= 0 or c_b <= 0:
        raise SizingError(f"storage capacitances must be > 0: {c_a}, {c_b}")
    kt = K_B * (temp_c + 273.15)
    return math.sqrt(kt / c_a + kt / c_b)


def to_input(v_store: float, a1: float, kc: float) -> float:
    """A differential error at the stage-2 gates (store_a - store_b), referred to the input:
    out1 must move it back through C1 (ratio kc), and the input moves out1 by A1."""
    if not (a1 > 0 and 0 < kc <= 1):
        raise SizingError(f"gain A1 {a1!r} and coupling ratio kc {kc!r}: A1 > 0 and 0 < kc <= 1 needed")
    return v_store / (a1 * kc)


def injection_offset_v(d_a: float, d_b: float, d_out1: float, a1: float, kc: float) -> float:
    """Input offset from the steps at release (store_a by d_a, store_b by d_b, out1 by d_out1).
    The trip is where store_a - store_b is back at its reset difference; store_a follows out1
    by kc, so out1 must move by -(d_a - d_b)/kc from where it is, i.e. the input by
    (d_out1 - (d_a - d_b)/kc) / A1."""
    to_input(1.0, a1, kc)                       # refuses an unphysical A1 or kc
    return (d_out1 - (d_a - d_b) / kc) / a1


def injection_mismatch_sigma_v(cgg_sigma: dict[str, list[tuple[float, float]]], c_side: dict[str, float]) -> float:
    """sigma of the difference of the switches' channel charge at release, store_a - store_b.
    Per side, each device's charge varies by Cgg sigma(Vth); half of it goes to the storage
    node (the other half to out2a/out2b, which stage 2 drives). cgg_sigma maps a side to
    [(Cgg, sigma Vth) of its devices], c_side to the side's total capacitance."""
    var = 0.0
    for side, devs in cgg_sigma.items():
        if c_side[side] <= 0:
            raise SizingError(f"capacitance of {side} must be > 0")
        var += sum((0.5 * c * s / c_side[side]) ** 2 for c, s in devs)
    return math.sqrt(var)


def clock_coupling_v(caps: dict[tuple[str, str], float], c_side: dict[str, float], vdda: float) -> float:
    """Differential step on store_a - store_b from the clock nets' coupling at rst release: rst
    falls by vdda, rst_b rises by vdda (eq and eq_b toggle back every clock: no lasting step).
    caps[(store, clock)] is the coupling capacitance in F."""
    step = {}
    for side in STORE_NETS:
        c_rst, c_rstb = caps.get((side, "rst"), 0.0), caps.get((side, "rst_b"), 0.0)
        step[side] = vdda * (c_rstb - c_rst) / c_side[side]
    return step["store_a"] - step["store_b"]


def settling_offset_v(start_a: float, end_a: float, start_b: float, end_b: float) -> float:
    """Residual of the stored differential: (store_a - out1) and store_b at the end of reset
    against their settled (op) values; arguments are those two quantities at the end and at op."""
    return (start_a - end_a) - (start_b - end_b)


def decision_time(t: np.ndarray, v: np.ndarray, sign: int, t_clk: float, t_edge: float,
                  vdda: float, from_input_step: bool = False) -> float | None:
    """Decision time of clock 4 (timing brief): from the release of the equalizer at 4T (or,
    for information, from the input step at 3.5T) to the last crossing of vdda/2 toward the
    correct side (sign +1: high); 0 if `out` is on the correct side over the whole window.
    None ("no decision") unless `out` was clean on the other side at 3.5T - 2tr and is clean
    on the right side at 4.5T - 2tr."""
    if t.ndim != 1 or t.shape != v.shape or len(t) < 10 or not np.all(np.isfinite(v)):
        raise SizingError("decision waveform garbled")
    t0 = (3.5 if from_input_step else 4.0) * t_clk
    t_read, t_prev = 4.5 * t_clk - 2 * t_edge, 3.5 * t_clk - 2 * t_edge
    if t[0] > t_prev or t[-1] < t_read:
        raise SizingError("decision waveform does not cover 3.5T..4.5T")
    v_prev = float(np.interp(t_prev, t, v))
    v_read = float(np.interp(t_read, t, v))
    prev_ok = v_prev < 0.1 * vdda if sign > 0 else v_prev > 0.9 * vdda
    read_ok = v_read > 0.9 * vdda if sign > 0 else v_read < 0.1 * vdda
    if not (prev_ok and read_ok):
        return None
    m = (t >= t0) & (t <= t_read)
    tw, vw = t[m], v[m]
    good = vw > vdda / 2 if sign > 0 else vw < vdda / 2
    bad = np.where(~good)[0]
    if len(bad) == 0:
        return 0.0
    i = bad[-1]                      # last sample on the wrong side: interpolate the crossing
    y0, y1 = vw[i] - vdda / 2, vw[i + 1] - vdda / 2
    return float(tw[i] + (tw[i + 1] - tw[i]) * (-y0) / (y1 - y0) - t0)


def extracted_clock_caps(path: Path) -> tuple[dict[tuple[str, str], float], dict[str, float]]:
    """From an extracted netlist (Magic PEX): coupling capacitance between each storage node and
    each clock net, and every parasitic capacitance on each storage node. A net is matched by its
    last path part (X1/store_a and store_a alike). A file that is missing, has no C line, names
    no storage node, or holds an unreadable C line is an error."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"extracted netlist not found: {path}")
    try:
        statements = extraction._statements(path)
    except extraction.ExtractionError as e:
        raise SizingError(str(e)) from None
    caps: dict[tuple[str, str], float] = {}
    total = {s: 0.0 for s in STORE_NETS}
    seen: set[str] = set()
    n_caps = 0
    for s in statements:
        w = s.split()
        for tok in w[1:]:
            seen.add(re.split(r"[/.]", tok)[-1])
        if not w[0][0] in "Cc":
            continue
        if len(w) < 4:
            raise SizingError(f"{path}: capacitor without two nets and a value: {s!r}")
        try:
            value = extraction.spice_value(w[3])
        except extraction.ExtractionError as e:
            raise SizingError(f"{path}: {e}") from None
        n_caps += 1
        a, b = (re.split(r"[/.]", x)[-1] for x in w[1:3])
        for x, y in ((a, b), (b, a)):
            if x in STORE_NETS:
                total[x] += value
                if y in CLOCK_NETS:
                    caps[(x, y)] = caps.get((x, y), 0.0) + value
    if not n_caps:
        raise SizingError(f"{path}: no capacitor line: not a parasitic extraction")
    missing = [n for n in STORE_NETS + ("rst", "rst_b") if n not in seen]
    if missing:
        raise SizingError(f"{path}: nets {missing} not found (labels missing in the layout?)")
    return caps, total


# ---------------------------------------------------------------------------------------------
# Sizes refused before any simulation
# ---------------------------------------------------------------------------------------------
def check_sizes(topology_file: Path = TOPOLOGY_FILE, sizes: dict | None = None) -> None:
    sizes = SIZES if sizes is None else sizes
    topo = yaml.safe_load(Path(topology_file).read_text())
    if not isinstance(topo, dict) or not isinstance(topo.get("devices"), dict):
        raise SizingError(f"topology {topology_file} is garbled")
    if set(topo["devices"]) != set(sizes):
        raise SizingError(f"SIZES and the topology {topology_file} name different devices: "
                          f"{sorted(set(topo['devices']) ^ set(sizes))}")
    for net in STORE_NETS + ("out1", "out2a", "out2b"):
        if not any(net in d.values() for d in topo["devices"].values()):
            raise SizingError(f"topology {topology_file} has no net {net}: not the arrangement this module budgets")
    allowed = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt", "nfet_03v3_nvt"}
    input_model = spec.load()["process"]["devices"]["comparator_input"].replace("sky130_fd_pr__", "")
    for name, d in sizes.items():
        if set(d) != {"model", "w", "l", "m"}:
            raise SizingError(f"{name}: size entry {d!r} needs exactly model, w, l, m")
        model, w, l, m = d["model"], d["w"], d["l"], d["m"]
        if not all(isinstance(x, (int, float)) and not isinstance(x, bool) and x > 0 for x in (w, l)) \
                or not isinstance(m, int) or isinstance(m, bool) or m < 1:
            raise SizingError(f"{name}: w, l must be numbers > 0 and m an integer >= 1, not {d!r}")
        if name in ("M1", "M2") and model != input_model:
            raise SizingError(f"{name}: the input pair must be the specification's comparator_input device")
        if name in ("C1", "C2"):
            if model != "cap_mim_m3_1" or not (2 <= w <= 30 and 2 <= l <= 30):
                raise SizingError(f"{name}: cap_mim_m3_1 with W, L in 2..30 um, not {model} {w} x {l}")
        elif model == "nfet_03v3_nvt":
            if name not in NVT_DEVICES:
                raise SizingError(f"{name}: nfet_03v3_nvt is for {NVT_DEVICES} only")
            if not 0.5 <= l <= 0.908 or w < 0.42:
                raise SizingError(f"{name}: nfet_03v3_nvt L {l} um outside its model bin 0.5..0.908 um (W >= 0.42)")
        elif model not in allowed:
            raise SizingError(f"{name}: model {model} not among {sorted(allowed)}")
        else:
            lmin = 0.35 if model == "pfet_01v8_lvt" else 0.15
            if not lmin <= l <= 20.2 or w < 0.42:
                raise SizingError(f"{name}: L {l} um outside the {model} bins ({lmin}..20.2) or W {w} < 0.42")
    for a, b in MATCHED:
        if sizes[a] != sizes[b]:
            raise SizingError(f"{a} and {b} are a matched pair (or a replica) and must be sized alike")
    for ref, copies, gate in (("MB1", MIRRORS_OF_MB1, "ibias"), ("MBP", MIRRORS_OF_MBP, "pbias")):
        unit = {k: sizes[ref][k] for k in ("model", "w", "l")}
        for name in copies:
            if {k: sizes[name][k] for k in ("model", "w", "l")} != unit:
                raise SizingError(f"{name} must be unit copies of {ref} (gate {gate})")
    if 2 * sizes["M18"]["m"] != sizes["MT3"]["m"]:
        raise SizingError("M18 must have half of MT3's units: stage 4 trips at stage 3's half current")


# ---------------------------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------------------------
def params_doc(sizing: dict | None = None) -> dict:
    doc = {"ibias_a": IBIAS_A, "vcm_v": VCM_V, "devices": {k: dict(v) for k, v in SIZES.items()}}
    if sizing is not None:
        doc["sizing"] = sizing
    return doc


def _body(cell: netlist.Cell) -> str:
    """The subcircuit's device lines at top level (net names unchanged)."""
    lines = netlist.spice_subckt(cell).splitlines()
    return "\n".join(lines[1:-1])


def _op_params(cell: netlist.Cell) -> list[tuple[str, str, str]]:
    gm = ("M2", "M5", "M7", "M9", "M11", "M13", "M14", "M15", "M16")
    out = [(n, cell.device(n).model, p) for n in gm for p in ("gm", "id")]
    # every branch's current in reset (the power budget's table)
    out += [(n, cell.device(n).model, "id") for names in BRANCHES.values() for n in names if n not in gm]
    out += [(n, cell.device(n).model, "cgg") for n in ("MS1N", "MS1P", "MS2N", "MS2P")]
    return out


def _frame(cell: netlist.Cell, cond: Condition) -> dict:
    return dict(lib_line=ngspice.lib_line(cond, False), temp_c=cond.temp_c, body=_body(cell),
                t_clk=bit_time_s(), t_edge=T_EDGE, vdda=spec.supply_v("vdda"), vcm=VCM_V, ibias=IBIAS_A)


def render_decks(cell: netlist.Cell, cond: Condition, workdir: Path) -> dict[str, Path]:
    """Every deck of one condition, each in its own folder."""
    f = _frame(cell, cond)
    lsb, vdda = spec.lsb_v(), spec.supply_v("vdda")
    big, od = spec.supply_v("vref") / 4, float(spec.cell_budget("comparator_decision")["overdrive_mv"]) * 1e-3
    d = {}

    def deck(key: str, **kw) -> None:
        d[key] = ngspice.render(TEMPLATE, workdir / cond.name / key / "sizing.spice", mode=kw.pop("mode"), **f, **kw)

    deck("op", mode="op", op_nodes=OP_NODES, op_params=_op_params(cell), f_low=F_LOW, r_open=R_OPEN)
    deck("tran", mode="tran", tran_nodes=TRAN_NODES, delta=lsb / 2, t_step=T_STEP)
    deck("settle", mode="settle", eq_pwl=_pwl(eq_points(10, vdda, 0.0)), eqb_pwl=_pwl(eq_points(10, 0.0, vdda)),
         in_pwl=[_pwl(conversion_inputs(s)) for s in (1, -1)], t_step=T_STEP)
    for tag, sign in (("plus", 1), ("minus", -1)):
        deck(f"memory_{tag}", mode="memory", prev=sign * PREV_LSB * lsb, bound=SEARCH_BOUND_V,
             iterations=SEARCH_ITERATIONS, t_step=T_STEP_MEMORY)
    deck("decide", mode="decide", big=big, od=od, t_step=T_STEP, wave_rise="rise.txt", wave_fall="fall.txt")
    deck("kick", mode="kick", big=big, od=od, c_top=KICK_TOP_PLATE_F, t_step=T_STEP)
    return d


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in points)


def eq_points(k_last: int, low: float, high: float) -> list[tuple[float, float]]:
    """eq's levels (low, then high over the second half of clocks 2..k_last), as PWL points."""
    t_clk, pts = bit_time_s(), [(0.0, low)]
    for k in range(2, k_last + 1):
        a, b = (k + 0.5) * t_clk, (k + 1) * t_clk
        pts += [(a, low), (a + T_EDGE, high), (b, high), (b + T_EDGE, low)]
    return pts


def conversion_inputs(sign: int) -> list[tuple[float, float]]:
    """A conversion's DAC inputs with wide swings: bit b's input sign (-1)**(b+1) vref/2**b,
    applied at (b + 1.5)T (the eq half before its decision), back to vcm at 10.5T."""
    t_clk, vref = bit_time_s(), spec.supply_v("vref")
    levels = [sign * (-1) ** (b + 1) * vref / 2 ** b for b in range(1, 9)] + [0.0]
    pts, prev = [(0.0, 0.0)], 0.0
    for i, v in enumerate(levels):
        t = (i + 2.5) * t_clk
        pts += [(t, prev), (t + T_EDGE, v)]
        prev = v
    return pts


def deck_errors(deck: Path) -> None:
    """ngspice goes on after an error in a .control block (an unknown vector, a failed meas):
    any such line in the run's output is a failure, never a figure."""
    log = deck.parent / (deck.stem + ".out.txt")
    if not log.is_file():
        raise SizingError(f"no ngspice output for {deck}")
    bad = [ln.strip() for ln in log.read_text(errors="replace").splitlines()
           if re.match(r"\s*Error\b", ln) or re.search(r"\bfailed!", ln)]
    if bad:
        raise SizingError(f"{deck}: ngspice reported: {bad[:3]}")


def _wave(path: Path) -> tuple[np.ndarray, np.ndarray]:
    try:
        a = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise SizingError(f"waveform {path} unreadable: {e}") from None
    if a.ndim != 2 or a.shape[1] < 2:
        raise SizingError(f"waveform {path} garbled")
    return a[:, 0], a[:, 1]


def collect(cond: Condition, decks: dict[str, Path], runs: dict[str, ngspice.Run]) -> dict:
    """The raw measured quantities of one condition (SI units)."""
    m: dict = {}
    op = runs["op"]
    for k in OP_NODES + ("idd", "a1", "a2", "a3", "hold_out2a", "hold_out2b"):
        m[k] = op.values(k)[0]
    for k in op.results:
        if re.match(r"^M\w+_(gm|id|cgg)$", k):
            m[k] = op.values(k)[0]
    tr = runs["tran"]
    for node in TRAN_NODES:
        for when in ("before", "after"):
            v = tr.values(f"{node}_{when}")
            if len(v) != 2:
                raise SizingError(f"{cond.name}: tran deck gave {len(v)} runs of {node}_{when}, expected 2")
            m[f"{node}_{when}"] = v
    for key in ("store_a_less_out1", "store_b", "idd_conversion"):
        v = runs["settle"].values(key)
        if len(v) != 2:
            raise SizingError(f"{cond.name}: settle deck gave {len(v)} runs of {key}, expected 2")
        m[f"settle_{key}"] = v
    for tag in ("plus", "minus"):
        m[f"offset_{tag}"] = runs[f"memory_{tag}"].values("offset")[0]
    k = runs["kick"]
    for key in ("kick_start", "kick_end", "kick_max", "kick_min"):
        v = k.values(key)
        if len(v) != 2:
            raise SizingError(f"{cond.name}: kick deck gave {len(v)} runs of {key}, expected 2")
        m[key] = v
    runs["decide"].values("done")
    m["wave_rise"] = _wave(decks["decide"].parent / "rise.txt")
    m["wave_fall"] = _wave(decks["decide"].parent / "fall.txt")
    return m


# ---------------------------------------------------------------------------------------------
# Figures and bounds at one condition
# ---------------------------------------------------------------------------------------------
def _r(x: float | None) -> float | None:
    """3 significant digits: re-runs write the same text."""
    return None if x is None else float(f"{x:.3g}")


def evaluate(m: dict, cond: Condition, extracted: tuple | None) -> tuple[dict, list[Bound]]:
    """Figures (for the yaml) and every bound at one condition."""
    lim, vdda, lsb, vt = offset_limit_v(), spec.supply_v("vdda"), spec.lsb_v(), thermal_v(cond.temp_c)
    t_clk = bit_time_s()
    c1 = mim_cap_f(SIZES["C1"]["w"], SIZES["C1"]["l"], SIZES["C1"]["m"])
    c2 = mim_cap_f(SIZES["C2"]["w"], SIZES["C2"]["l"], SIZES["C2"]["m"])
    a1, a2 = m["a1"], m["a2"]
    # coupling ratio and stage-1 gain over the first eq half: run 1 (input step) less run 0
    d_o1 = m["out1_after"][1] - m["out1_after"][0]
    d_st = (m["store_a_after"][1] - m["store_a_after"][0]) - (m["store_b_after"][1] - m["store_b_after"][0])
    if d_o1 <= 0:
        raise SizingError(f"{cond.name}: out1 did not rise with the input step ({d_o1:.3g} V)")
    kc = d_st / d_o1
    a1_tran = d_o1 / (spec.lsb_v() / 2)
    to_input(1.0, a1, kc)                       # refuses an unphysical kc or A1
    c_a = c1 / kc                               # store_a's total capacitance (C1 + parasitics)
    c_b = c2 + (c_a - c1)                       # store_b: C2 and the same parasitics (matched)
    c_side = {"store_a": c_a, "store_b": c_b}
    # injection: the step at release (run 0, inputs at vcm)
    d_a = m["store_a_after"][0] - m["store_a_before"][0]
    d_b = m["store_b_after"][0] - m["store_b_before"][0]
    d_ab = m["dab_after"][0] - m["dab_before"][0]           # d_a - d_b, at the deck's precision
    d_out1 = m["out1_after"][0] - m["out1_before"][0]
    inj = injection_offset_v(d_ab, 0.0, d_out1, a1, kc)
    sig = {n: device_vth_sigma_v(SIZES[n]) for n in ("MS1N", "MS1P", "MS2N", "MS2P")}
    inj_mm = injection_mismatch_sigma_v(
        {"store_a": [(m["MS1N_cgg"], sig["MS1N"]), (m["MS1P_cgg"], sig["MS1P"])],
         "store_b": [(m["MS2N_cgg"], sig["MS2N"]), (m["MS2P_cgg"], sig["MS2P"])]}, c_side)
    # clock coupling: the wiring's capacitances from an extracted netlist
    if extracted is None:
        clk_store, clk_note = 0.0, ("schematic: no wiring; the devices' overlap capacitances are in the models, "
                                    "so in the injection step (run with --extracted for the layout's coupling)")
        clk_caps = {}
    else:
        caps, par = extracted
        c_side_x = {s: c_side[s] + par[s] for s in STORE_NETS}
        clk_store = clock_coupling_v(caps, c_side_x, vdda)
        clk_note = "extracted"
        clk_caps = {f"{s}-{c}": _r(v) for (s, c), v in sorted(caps.items())}
    clk = to_input(clk_store, a1, kc)
    # what the layout may add: the differential rst/rst_b coupling (C_rst_b - C_rst on store_a,
    # less the same on store_b) whose step stays within the clock-coupling share
    clk_allowed_f = SHARES["clock_coupling"] * lim * a1 * kc * c_a / vdda
    ktc = to_input(ktc_sigma_v(cond.temp_c, c1, c2), a1, kc)
    # settling: the reset after a conversion of wide swings, worse of the two signs, against the op
    op_a, op_b = m["store_a"] - m["out1"], m["store_b"]
    settle = max(abs(settling_offset_v(ea, op_a, eb, op_b))
                 for ea, eb in zip(m["settle_store_a_less_out1"], m["settle_store_b"]))
    settle_in = to_input(settle, a1, kc)
    # stage 2 (stored: its mismatch is left at out2 as a difference of about Vos2, so it reaches
    # the gates divided by A2) and stages 3/4 (at out2 directly): both / (A1 kc A2)
    gm = lambda n: m[f"{n}_gm"]          # noqa: E731
    pel = lambda a, b: math.hypot(device_vth_sigma_v(SIZES[a]), device_vth_sigma_v(SIZES[b]))  # noqa: E731
    s2 = math.sqrt(pel("M5", "M6") ** 2 + (gm("M7") / gm("M5") * pel("M7", "M8")) ** 2
                   + (gm("M9") / gm("M5") * pel("M9", "M10")) ** 2 + (gm("M11") / gm("M5") * pel("M11", "M12")) ** 2)
    # stage 3 balances M14 (out2a) against M13 (out2b) through the mirror M15/M16; stage 4
    # (the source M18 against M17 on out3) trips there if M18 carries half of MT3 and M17 = M15:
    # M17's mismatch is a gate error at out3, M18's against MT3 a current error that M17 takes
    # up at out3 (the same gm/I in sub-threshold, so its gate mismatch counts alike); both reach
    # out2 divided by stage 3's gain A3
    s3 = math.sqrt(pel("M13", "M14") ** 2 + (gm("M15") / gm("M13") * pel("M15", "M16")) ** 2
                   + (pel("MT3", "M18") ** 2 + pel("M15", "M17") ** 2) / m["a3"] ** 2)
    st2 = K_SIGMA * to_input(s2 / a2, a1, kc)
    st3 = K_SIGMA * to_input(s3 / a2, a1, kc)
    memory = abs(m["offset_plus"] - m["offset_minus"])
    step = 2 * SEARCH_BOUND_V / 2 ** SEARCH_ITERATIONS
    for tag in ("plus", "minus"):
        if abs(m[f"offset_{tag}"]) >= SEARCH_BOUND_V - step:
            raise SizingError(f"{cond.name}: memory search after {tag} {PREV_LSB} LSB ran to its bound "
                              f"+-{SEARCH_BOUND_V * 1e3:g} mV: no trip found")
    figures = {"injection": abs(inj), "injection_mismatch": K_SIGMA * inj_mm / (a1 * kc), "clock_coupling": abs(clk),
               "ktc": K_SIGMA * ktc, "settling": settle_in, "stage2": st2, "stage3": st3, "memory": memory}
    # decision time and kickback
    tdec = {e: decision_time(*m[f"wave_{e}"], sign, t_clk, T_EDGE, vdda) for e, sign in (("rise", 1), ("fall", -1))}
    tdec_in = {e: decision_time(*m[f"wave_{e}"], sign, t_clk, T_EDGE, vdda, from_input_step=True)
               for e, sign in (("rise", 1), ("fall", -1))}
    kick_res = max(abs(e1 - e0) for e0, e1 in zip(m["kick_start"], m["kick_end"])) / lsb
    kick_peak = max(max(abs(hi - e0), abs(lo - e0)) for e0, hi, lo in zip(m["kick_start"], m["kick_max"], m["kick_min"])) / lsb

    sat = SAT_VT * vt
    margins = {"M2_vds": m["out1"] - m["tail1"], "M4_vsd": vdda - m["out1"], "M7_vds": m["out2a"],
               "M8_vds": m["out2b"], "M5_vsd": vdda - m["out2a"]}
    bl = [Bound(f"margin {k}", v, sat, None, "V", f"{SAT_VT:g} VT in saturation") for k, v in margins.items()]
    bl += [Bound(f"offset share {k}", v, None, SHARES[k] * lim, "V", f"{SHARES[k]:g} x {lim * 1e3:g} mV")
           for k, v in figures.items()]
    total = sum(figures.values())
    bl.append(Bound("offset sum", total, None, lim, "V", "all shares' figures added (random ones at "
                    f"{K_SIGMA:g} sigma) within the row's limit"))
    budget_s = decision_budget_s()
    for e, t in tdec.items():
        if t is None:
            bl.append(Bound(f"decision {e}", math.inf, None, budget_s, "s", "no decision (out not clean)"))
        else:
            bl.append(Bound(f"decision {e}", t, None, budget_s, "s", "from the eq release at 4T, half a bit cycle"))
    bl.append(Bound("kickback residual", kick_res, None, KICK_MAX_LSB, "LSB",
                    f"top plate {KICK_TOP_PLATE_F:g} F assumed; at the next decision's read"))
    # power, branch by branch: each branch's current in reset, and the ceiling its current
    # source sets (its units of the reference); the share binds at the power row's condition
    branch_a = {b: sum(abs(m[f"{n}_id"]) for n in names) for b, names in BRANCHES.items()}
    ceiling_a = {b: sum(SIZES[n]["m"] for n in names) / SIZES["MB1"]["m"] * IBIAS_A for b, names in BRANCHES.items()}
    power = branch_power(branch_a, ceiling_a, m["settle_idd_conversion"], m["idd"], vdda)
    bl.append(Bound("power branch table", power["unaccounted_fraction"], None, UNACCOUNTED_MAX, "",
                    "the branches' currents add up to the supply's in reset (no branch left out)"))
    if cond == spec.power_condition():
        share = power_share_w()
        for k, why in (("conversion_w", "averaged over whole conversions of wide swings"),
                       ("branches_w", "the branches' currents in reset, added"),
                       ("ceiling_w", "every branch at its current source's ceiling")):
            bl.append(Bound(f"power {k[:-2]}", power[k], None, share, "W",
                            f"the comparator's share, section cell_budgets.power_share ({why})"))

    fig = {
        "operating_point_v": {k: _r(m[k]) for k in ("out1", "vmir", "vload", "tail1", "out2a", "out2b", "store_a",
                                                    "store_b", "out3", "out4", "out")},
        "hold_out2_v": [_r(m["hold_out2a"]), _r(m["hold_out2b"])],
        "idd_reset_a": _r(m["idd"]),
        "margins_v": {k: _r(v) for k, v in margins.items()},
        "gains": {"a1": _r(a1), "a1_first_eq_half": _r(a1_tran), "kc": _r(kc), "a2": _r(a2), "a3": _r(m["a3"])},
        "storage_f": {"store_a": _r(c_a), "store_b": _r(c_b)},
        "injection_steps_v": {"store_a": _r(d_a), "store_b": _r(d_b), "difference": _r(d_ab), "out1": _r(d_out1)},
        "settling_residual_store_v": _r(settle),
        "injection_signed_v": _r(inj),
        "clock_coupling_caps_f": clk_caps,
        "clock_coupling_source": clk_note,
        "clock_coupling_allowed_differential_f": _r(clk_allowed_f),
        "stage2_sigma_v": _r(s2), "stage3_sigma_v": _r(s3),
        "offset_after_prev_v": {"plus": _r(m["offset_plus"]), "minus": _r(m["offset_minus"])},
        "offset_budget_v": {k: _r(v) for k, v in figures.items()},
        "offset_sum_v": _r(total),
        "decision_s": {e: _r(t) for e, t in tdec.items()},
        "decision_from_input_step_s": {e: _r(t) for e, t in tdec_in.items()},
        "kickback_lsb": {"residual": _r(kick_res), "peak": _r(kick_peak)},
        "branch_current_a": {b: _r(v) for b, v in branch_a.items()},
        "branch_ceiling_a": {b: _r(v) for b, v in ceiling_a.items()},
        "power_w": {k: _r(v) for k, v in power.items() if k.endswith("_w")},
        "conversion_current_a": [_r(x) for x in m["settle_idd_conversion"]],
        "bounds": {b.name: {"value": _r(b.value) if math.isfinite(b.value) else None, "min": _r(b.low),
                            "max": _r(b.high), "unit": b.unit, "ok": b.ok} for b in bl},
    }
    return fig, bl


def run(workdir: Path, extracted: Path | None = None, topology_file: Path = TOPOLOGY_FILE,
        conds: list[Condition] | None = None) -> tuple[dict, list[str]]:
    """Measure at every condition, check every bound; the params document and the violations."""
    check_sizes(topology_file)
    check_shares(SHARES)
    caps = None if extracted is None else extracted_clock_caps(extracted)
    tmp = workdir / "candidate_params.yaml"
    tmp.parent.mkdir(parents=True, exist_ok=True)
    tmp.write_text(yaml.safe_dump(params_doc(), sort_keys=False))
    cell = netlist.load_cell(CELL, params_file=tmp, topology_file=Path(topology_file))
    conds = conditions() if conds is None else conds
    decks = {c.name: render_decks(cell, c, workdir) for c in conds}
    # longest decks first, so that two workers finish together
    order = sorted(((c, k) for c in decks for k in decks[c]), key=lambda ck: not ck[1].startswith("memory"))
    results = ngspice.run_many([decks[c][k] for c, k in order])
    for r in results:
        deck_errors(r.deck)
    runs: dict[str, dict[str, ngspice.Run]] = {}
    for (c, k), r in zip(order, results):
        runs.setdefault(c, {})[k] = r
    violations: list[str] = []
    per_cond = {}
    for c in conds:
        m = collect(c, decks[c.name], runs[c.name])
        fig, bl = evaluate(m, c, caps)
        violations += [f"{c.name}: {b.text()}" for b in bl if not b.ok]
        per_cond[c.name] = fig
    c1 = SIZES["C1"]
    sizing = {
        "written_by": "comparator/comparator_sizing.py",
        "models": "nominal",
        "bit_cycle_s": _r(bit_time_s()),
        "bit_cycle_split_s": {"eq_half_dac_and_logic": _r(bit_time_s() - decision_budget_s()),
                              "decision_half_comparator": _r(decision_budget_s())},
        "reset_time_s": _r(reset_time_s()),
        "offset_limit_v": offset_limit_v(),
        "lsb_v": _r(spec.lsb_v()),
        "c1_f": _r(mim_cap_f(c1["w"], c1["l"], c1["m"])),
        "tail_current_a": _r(SIZES["MT1"]["m"] / SIZES["MB1"]["m"] * IBIAS_A),
        "k_sigma": K_SIGMA,
        "budget_shares": dict(SHARES),
        "budget_shares_sum": _r(sum(SHARES.values())),
        "kickback_top_plate_f_assumed": KICK_TOP_PLATE_F,
        "kickback_note": "own deck: a floating top plate of the assumed capacitance (the MSB half of the split "
                         "array with its bridge, until the cdac cell exists) driven by the DAC steps",
        "kickback_max_lsb": KICK_MAX_LSB,
        "clock_coupling": "extracted netlist" if extracted else "schematic estimate (no wiring)",
        # the layout's bound: differential rst/rst_b coupling onto store_a less store_b, at the
        # condition where it is smallest
        "clock_coupling_allowed_differential_f_min": min(c["clock_coupling_allowed_differential_f"]
                                                         for c in per_cond.values()),
        "conditions": per_cond,
        "violations": violations,
    }
    return params_doc(sizing), violations


HEADER = ("# Comparator sizes. Written by comparator_sizing.py from its SIZES (do not edit by hand: run\n"
          "# `python -m comparator.comparator_sizing`). Units: um for w and l (w is one finger's width, nf = 1),\n"
          "# m = parallel fingers; A, V, F, s elsewhere. The sizing section holds the figures and the offset\n"
          "# budget the sizes were checked against (nominal models, every condition of the specification).\n")


def dump(doc: dict) -> str:
    """The yaml text: one device a line (the format the project reads and diffs)."""
    def num(x: float) -> str:      # YAML's own float text (2.0e-08: '2e-08' would read as a string)
        return yaml.safe_dump(float(x)).splitlines()[0]
    lines = [HEADER.rstrip("\n"), f"ibias_a: {num(doc['ibias_a'])}", f"vcm_v: {num(doc['vcm_v'])}", "devices:"]
    for name, d in doc["devices"].items():
        lines.append(f"  {name}: {{model: {d['model']}, w: {num(d['w'])}, l: {num(d['l'])}, m: {int(d['m'])}}}")
    text = "\n".join(lines) + "\n"
    if "sizing" in doc:
        text += yaml.safe_dump({"sizing": doc["sizing"]}, sort_keys=False, default_flow_style=False)
    return text


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="fail if the params file differs from what is written")
    ap.add_argument("--out", type=Path, default=PARAMS_FILE, help="params file to write or check")
    ap.add_argument("--topology", type=Path, default=TOPOLOGY_FILE, help="topology file (a trial one)")
    ap.add_argument("--extracted", type=Path, default=None, help="extracted netlist: clock coupling from its capacitors")
    a = ap.parse_args(argv)
    try:
        work = paths.run_dir("sizing", CELL)
        doc, violations = run(work, a.extracted, a.topology)
    except (SizingError, ngspice.SimError, netlist.NetlistError, spec.SpecError) as e:
        print(f"comparator_sizing: FAIL: {e}", file=sys.stderr)
        return 1
    text = dump(doc)
    (work / "last_params.yaml").write_text(text)   # kept for inspection, pass or fail
    for cname, c in doc["sizing"]["conditions"].items():
        for bname, b in c["bounds"].items():
            print(f"{cname:8s} {bname:32s} {b['value']} {b['unit']} min {b['min']} max {b['max']} "
                  f"{'ok' if b['ok'] else 'VIOLATED'}")
    rc = 0
    if a.check:
        old = a.out.read_text() if a.out.is_file() else ""
        if old != text:
            print(f"comparator_sizing: FAIL: {a.out} differs from what the sizing writes "
                  f"(run `python -m comparator.comparator_sizing`; new text in {work / 'last_params.yaml'})",
                  file=sys.stderr)
            rc = 1
        else:
            print(f"comparator_sizing: {a.out} is up to date")
    else:
        a.out.write_text(text)
        print(f"comparator_sizing: wrote {a.out}")
    if violations:
        print("comparator_sizing: FAIL: bounds violated (listed under sizing.violations too):", file=sys.stderr)
        for v in violations:
            print("  " + v, file=sys.stderr)
        rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
