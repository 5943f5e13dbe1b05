"""Comparator sizing: the chosen sizes (the design decisions, as constants) checked against the
equations that bound them, with every model-dependent quantity measured by small ngspice runs
at the specification's ci_conditions. Writes comparator/comparator_params.yaml.

    python -m comparator.comparator_sizing           measure, check every bound, write the yaml
    python -m comparator.comparator_sizing --check   measure, check, and fail if the committed
                                                     yaml differs from what would be written

A chosen size that violates a bound is an error (exit 1, the bound named), never a warning.

The circuit (comparator_topology.yaml) follows the offset-storage comparator of the
specification (yokeshift ADC specification, section architecture, key comparator): a
sub-threshold nfet_03v3_nvt pair with a PMOS mirror load (stage 1); its output offset is stored
on C1 (node vstore) in the reset phase, one clock long (clock 1 of the 11, section architecture);
stage 2 compares out1 with vstore, so the stored offset cancels. Two storage schemes are known
(read from the topology: where the reset switch MRN/MRP takes vstore):
  out1  vstore samples out1 (the thesis' scheme): stage 2's offset is not stored and reaches
        the input divided by A1 (a Pelgrom bound here); out1 must stay in its window.
  out2  the switch closes the loop vstore -> M8 -> out2: M8 is a diode in reset and C1 stores
        the gate voltage that balances stage 2 against out1 (stage-1 and stage-2 offsets
        together); the storage node is driven by about 1/gm8, not by rout1.

What is measured (nominal models, one ngspice deck per condition, comparator_sizing.spice.j2):
  A1       stage-1 gain vin -> out1 at low frequency (reset configuration)
  gm, ID   of the input device M2 at the reset operating point -> slope factor n = ID/(gm VT)
  rout1    out1's small-signal resistance (current into out1, decision configuration)
  C_out1   out1's capacitance (admittance at f_cap), C_vstore likewise (C1 + M8 gate + switches)
  Ron      the reset TG (MRN || MRP) at this condition's out1 voltage; the precharge TG at vmir
  BW       the reset-phase bandwidth vin -> vstore (a cross-check of the settling equation)
  noise    stage-1 output noise at vstore in the reset configuration (.noise, read with wrdata)
  dV_inj   the step of v(vstore) - v(out1) when the reset switch opens (charge injection)
  kick     the disturbance on a floating DAC top plate (kickback estimate)
and with the mismatch models (section conditions.monte_carlo: 40 samples, fixed seeds):
  e        the start error of the storage, out1 - vmir, per sample (what vstore must settle over)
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

from yokeshift import netlist, ngspice, paths, spec
from yokeshift.spec import Condition

HERE = Path(__file__).resolve().parent
CELL = "comparator"
PARAMS_FILE = HERE / "comparator_params.yaml"
TOPOLOGY_FILE = HERE / "comparator_topology.yaml"
TEMPLATE = HERE / "comparator_sizing.spice.j2"

K_B = 1.380649e-23
Q_E = 1.602176634e-19

# ---------------------------------------------------------------------------------------------
# Design decisions (the chosen sizes). Units: um; m = parallel fingers (w is one finger's width).
# ---------------------------------------------------------------------------------------------
IBIAS_A = 20e-9          # reference current into MB1 (from the bench / the ADC's bias)
VCM_V = 0.0              # input common mode: the ADC's analog ground is 0 V; the nvt pair
#                          conducts at Vgs = 0 (native device), so the pair works from 0 V inputs.
TAIL_MULT = 12           # MT1 = TAIL_MULT x MB1: stage-1 tail current = TAIL_MULT * IBIAS_A
SIZES: dict[str, dict] = {
    "MB1": {"model": "nfet_01v8", "w": 2.0, "l": 4.0, "m": 1},
    "MT1": {"model": "nfet_01v8", "w": 2.0, "l": 4.0, "m": TAIL_MULT},
    "M1": {"model": "nfet_03v3_nvt", "w": 5.0, "l": 0.9, "m": 8},
    "M2": {"model": "nfet_03v3_nvt", "w": 5.0, "l": 0.9, "m": 8},
    "MD1": {"model": "nfet_03v3_nvt", "w": 5.0, "l": 0.9, "m": 2},
    "M3": {"model": "pfet_01v8_lvt", "w": 8.0, "l": 2.0, "m": 4},
    "M4": {"model": "pfet_01v8_lvt", "w": 8.0, "l": 2.0, "m": 4},
    "C1": {"model": "cap_mim_m3_1", "w": 12.0, "l": 12.0, "m": 1},
    "MPN": {"model": "nfet_01v8_lvt", "w": 2.0, "l": 0.5, "m": 1},
    "MPP": {"model": "pfet_01v8_hvt", "w": 2.0, "l": 0.15, "m": 1},
    "MRN": {"model": "nfet_01v8_lvt", "w": 4.0, "l": 0.5, "m": 1},
    "MRP": {"model": "pfet_01v8_lvt", "w": 2.0, "l": 1.0, "m": 1},
    "MRD": {"model": "nfet_01v8_lvt", "w": 2.0, "l": 0.5, "m": 1},
    "M7": {"model": "pfet_01v8_lvt", "w": 8.0, "l": 2.0, "m": 2},
    "M8": {"model": "pfet_01v8_lvt", "w": 8.0, "l": 2.0, "m": 2},
    "M10": {"model": "nfet_01v8_lvt", "w": 2.0, "l": 2.0, "m": 2},
    "M11": {"model": "nfet_01v8_lvt", "w": 2.0, "l": 2.0, "m": 2},
    "M14": {"model": "pfet_01v8_lvt", "w": 4.0, "l": 2.0, "m": 1},
    "M15": {"model": "nfet_01v8", "w": 1.5, "l": 4.0, "m": 1},
    "M16": {"model": "nfet_01v8_lvt", "w": 1.0, "l": 0.5, "m": 1},
    "M17": {"model": "pfet_01v8_lvt", "w": 2.0, "l": 0.35, "m": 1},
}

# Budget of the corrected offset (yokeshift ADC specification, section binding_rows,
# comparator_offset.max_abs_mv), split among the mechanisms this module bounds. The rest
# (0.40) is left to the stage-2 mismatch divided by A1, which only the Monte Carlo bench
# (comparator_benches.offset_mc) measures; stage-1 noise is not in that bench at all.
SHARE_SETTLE = 0.10      # incomplete settling of vstore in the reset phase, worst of 40 samples
SHARE_KTC = 0.10         # kT/C on the storage node alone, K_SIGMA sigma, input-referred
SHARE_INJ = 0.15         # charge-injection step at reset release, input-referred
SHARE_NOISE = 0.35       # all stage-1 noise sampled on vstore (reset configuration, includes
#                          the kT/C above), K_SIGMA sigma, input-referred
K_SIGMA = 3.0            # sigmas a random term is taken at (40 samples: 3 sigma is not reached
#                          by chance more than about once in 10 sets)
SHARE_STAGE2 = 0.40      # stage-2 mismatch (M7/M8, M10/M11: not cancelled by the storage) / A1
# With the reset switch closing the stage-2 loop (vstore to out2) stage 2's offset is stored
# too: its share goes to charge injection (the reset switch's PMOS has no dummy) and settling.
SHARES_STAGE2_STORED = {"settle": 0.15, "ktc": SHARE_KTC, "inj": 0.35, "noise": SHARE_NOISE, "stage2": 0.0,
                        "other": 0.15}   # other: what no bound here covers (gain non-linearity)


def budget(stores_stage2: bool) -> dict[str, float]:
    """Shares of the offset limit per mechanism, by the storage scheme of the topology."""
    if stores_stage2:
        return dict(SHARES_STAGE2_STORED)
    return {"settle": SHARE_SETTLE, "ktc": SHARE_KTC, "inj": SHARE_INJ, "noise": SHARE_NOISE,
            "stage2": SHARE_STAGE2, "other": 0.0}


SAT_VT = 3.0            # a sub-threshold device is in saturation above about 3 VT of Vds
SHARE_DECIDE = 0.5       # fraction of the bit time stage 1 may use to cross over (stages 2, 3
#                          and the inverter get the rest)
KICK_TOP_PLATE_F = 0.3e-12   # assumed DAC top-plate capacitance: the MSB half of the split
#                          array (16 units of about 18 fF) with the bridge; replace by the
#                          extracted cdac figure when that cell exists
KICK_SWING_FRACTION = 0.25   # inn swings by +-vref/4 around vcm (as the decision-time bench)

# Bench settings (counts and frequencies, not design figures)
F_LOW = 1.0              # Hz: "DC" of the ac runs
F_HIGH = 1e8             # Hz: top of the ac / noise sweeps
F_CAP = 1e6              # Hz: frequency at which C(out1), C(vstore) are read from the admittance
DV_RON = 1e-3            # V across a switch for Ron
T_STEP = 10e-9
MIM_F_PER_UM2 = 2.0e-15  # cap_mim_m3_1: C = 2.0 fF/um^2 (W+0.15)(L+0.15) (model, toolchain notes)
MIM_DW_UM = 0.15


class SizingError(RuntimeError):
    """A chosen size violates a bound, or a measurement could not be made."""


# ---------------------------------------------------------------------------------------------
# Spec-derived figures
# ---------------------------------------------------------------------------------------------
def bit_time_s() -> float:
    """One bit decision takes one clock (yokeshift ADC specification, section architecture:
    clock_hz, clocks_per_conversion = n + 3 with one decision a clock)."""
    return 1.0 / spec.clock_hz()


def reset_time_s() -> float:
    """The offset is stored during one clock, the sample clock (section architecture)."""
    return 1.0 / spec.clock_hz()


def offset_limit_v() -> float:
    """yokeshift ADC specification, section binding_rows, comparator_offset.max_abs_mv."""
    return float(spec.row("comparator_offset")["max_abs_mv"]) * 1e-3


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


def pair_offset_sigma_v(a_vt: float, w: float, l: float, m: int) -> float:
    """sigma of the Vth difference of a matched pair: sqrt(2) A / sqrt(W L m)."""
    return math.sqrt(2.0) * a_vt / math.sqrt(w * l * m)


def stage2_offset_sigma_v(sizes: dict) -> float:
    """Stage-2 offset at the M7/M8 gates: the PMOS pair and the NMOS mirror M10/M11 (its current
    error referred to the PMOS gates by gm10/gm7 = n7/n10, about 1 in weak inversion)."""
    p, n = sizes["M7"], sizes["M10"]
    sp = pair_offset_sigma_v(mismatch_coefficient_v_um(p["model"]), p["w"], p["l"], p["m"])
    sn = pair_offset_sigma_v(mismatch_coefficient_v_um(n["model"]), n["w"], n["l"], n["m"])
    return math.hypot(sp, sn)


# ---------------------------------------------------------------------------------------------
# Bounds (pure functions of numbers: the tests feed them synthetic values)
# ---------------------------------------------------------------------------------------------
@dataclass
class Bound:
    name: str
    value: float
    low: float | None
    high: float | None
    unit: str
    why: str

    @property
    def ok(self) -> bool:
        return (self.low is None or self.value >= self.low) and (self.high is None or self.value <= self.high)

    def text(self) -> str:
        lo = "-inf" if self.low is None else f"{self.low:.4g}"
        hi = "+inf" if self.high is None else f"{self.high:.4g}"
        return f"{self.name}: {self.value:.4g} {self.unit} in [{lo}, {hi}] ({self.why})"


def c_max_settling(t_reset: float, start_error_v: float, a1: float, r_on: float, r_out1: float,
                   c_out1: float, allowed_in_v: float, r_drive: float | None = None) -> float:
    """Largest capacitance on vstore that settles in the reset phase.

    vstore starts at vmir, the final value is out1; the start error e = out1 - vmir is A1 times
    the stage-1 offset. One pole, BW = 1/((Rn||Rp + rout1) C) for the storage node plus
    rout1*C_out1 for out1 itself: tau = (Ron + rout1) C + rout1 C_out1 (r_drive replaces rout1
    in the first term when the switch closes onto another node, e.g. the M8 diode). The error left after
    t_reset, referred to the input through A1, must be below allowed_in_v:
        |e| exp(-t_reset/tau) / A1 <= allowed_in_v
    """
    ratio = abs(start_error_v) / (a1 * allowed_in_v)
    if ratio <= 1.0:
        return math.inf                 # the start error is already within the budget
    tau_max = t_reset / math.log(ratio)
    return (tau_max - r_out1 * c_out1) / (r_on + (r_out1 if r_drive is None else r_drive))


def c_min_ktc(temp_c: float, a1: float, allowed_in_v: float, k_sigma: float = K_SIGMA) -> float:
    """Smallest capacitance on vstore whose kT/C noise, referred to the input through A1 and
    taken at k_sigma, stays within allowed_in_v:  k sqrt(kT/C) / A1 <= allowed."""
    return K_B * (temp_c + 273.15) * (k_sigma / (a1 * allowed_in_v)) ** 2


def c_min_injection(q_inj_c: float, a1: float, allowed_in_v: float) -> float:
    """Smallest capacitance on vstore for which the injected charge (after the dummy's
    cancellation), referred to the input through A1, stays within allowed_in_v."""
    return abs(q_inj_c) / (a1 * allowed_in_v)


def tail_current_min(a1: float, c_out1: float, n: float, vt: float, t_bit: float, swing_v: float,
                     od_v: float, share: float = SHARE_DECIDE) -> float:
    """Smallest stage-1 tail current for a decision in the bit time.

    Stage 1 is one pole, tau1 = rout1 C_out1 = A1 C_out1 / gm with gm = ID/(n VT) in weak
    inversion. After a large input of the other sign out1 sits swing_v away; with an overdrive
    od_v it heads for A1*od_v on the right side and crosses the stored level after
    t = tau1 ln((swing + A1 od)/(A1 od)). That must take at most share * t_bit:
        gm >= A1 C_out1 ln(...) / (share t_bit),  I_tail = 2 ID = 2 n VT gm.
    """
    t_cross = share * t_bit
    gm_min = a1 * c_out1 * math.log((swing_v + a1 * od_v) / (a1 * od_v)) / t_cross
    return 2.0 * n * vt * gm_min


def tail_current_min_settle(a1: float, c_out1: float, c_vstore: float, r_on: float, n: float, vt: float,
                            tau_max: float) -> float:
    """Smallest tail current for the reset-phase settling: rout1 = A1/gm, so
    tau = (Ron + A1/gm) C_vs + (A1/gm) C_out1 <= tau_max  ->  gm >= A1 (C_vs + C_out1)/(tau_max - Ron C_vs)."""
    room = tau_max - r_on * c_vstore
    if room <= 0:
        return math.inf
    return 2.0 * n * vt * a1 * (c_vstore + c_out1) / room


def noise_rms(freq: np.ndarray, density: np.ndarray) -> float:
    """Integrated rms of a noise density (V/sqrt(Hz)) over the swept frequencies (trapezoids)."""
    return float(math.sqrt(np.trapezoid(density ** 2, freq)))


# ---------------------------------------------------------------------------------------------
# Measurements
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


def _switch_lines(cell: netlist.Cell) -> str:
    """Copies of the two on-state TGs between nodes ta_x/tb_x with gates tied on (vdda/vssa)."""
    out = []
    for tag, n_dev, p_dev in (("r", "MRN", "MRP"), ("p", "MPN", "MPP")):
        out.append(f"Vta_{tag} ta_{tag} 0 0")
        out.append(f"Vtb_{tag} tb_{tag} 0 0")
        for name, gate, bulk in ((n_dev, "vdda", "vssa"), (p_dev, "vssa", "vdda")):
            d = cell.device(name)
            out.append(f"XT{name} tb_{tag} {gate} ta_{tag} {bulk} sky130_fd_pr__{d.model} L={d.l:g} W={d.w:g} "
                       f"nf=1 mult={d.m} m={d.m}")
    return "\n".join(out)


def _frame(cell: netlist.Cell, cond: Condition, mismatch: bool) -> dict:
    return dict(lib_line=ngspice.lib_line(cond, mismatch), temp_c=cond.temp_c, body=_body(cell),
                t_clk=1.0 / spec.clock_hz(), t_edge=10e-9, vdda=spec.supply_v("vdda"),
                vcm=VCM_V, ibias=IBIAS_A)


def _seeds() -> tuple[int, list[int]]:
    from . import comparator_benches
    return comparator_benches.seeds()


def measure(cell: netlist.Cell, cond: Condition, workdir: Path, pre_node: str = "vmir") -> dict:
    """Run the three decks of one condition; return the measured quantities (SI units)."""
    f = dict(_frame(cell, cond, False), pre_node=pre_node)
    d_small = workdir / cond.name / "small" / "sizing.spice"
    noise_file = "noise.txt"
    ngspice.render(TEMPLATE, d_small, mode="small", **f, switch_lines=_switch_lines(cell), dv_ron=DV_RON,
                   f_low=F_LOW, f_high=F_HIGH, f_cap=F_CAP, noise_file=noise_file, t_step=T_STEP,
                   t_rel=2e-6, t_after=2e-6)
    swing = KICK_SWING_FRACTION * spec.supply_v("vref")
    d_kick = workdir / cond.name / "kick" / "sizing.spice"
    ngspice.render(TEMPLATE, d_kick, mode="kick", **f, c_top=KICK_TOP_PLATE_F, swing=swing, t_step=50e-9)
    per, seed_list = _seeds()
    decks_mc = []
    for seed in seed_list:
        d = workdir / cond.name / f"mc_s{seed}" / "sizing.spice"
        ngspice.render(TEMPLATE, d, mode="mc", **_frame(cell, cond, True), seed=seed, samples=per, f_low=F_LOW,
                       pre_node=pre_node)
        decks_mc.append(d)
    runs = ngspice.run_many([d_small, d_kick] + decks_mc)
    small, kick = runs[0], runs[1]
    m = {k: small.values(k)[0] for k in ("vout1", "vmir", "gm2", "id2", "idd", "ron_reset", "ron_pre", "a1",
                                         "bw_reset", "rout1", "c_out1", "c_vstore", "dv_inj", "onoise_total", "tail1",
                                         "vstore", "r_store", "a_store")}
    m["kick_peak"], m["kick_end"] = kick.values("kick_peak")[0], kick.values("kick_end")[0]
    e = [v for r in runs[2:] for v in r.values("start_error")]
    if len(e) != spec.mc_samples():
        raise SizingError(f"{cond.name}: start-error Monte Carlo gave {len(e)} samples, expected {spec.mc_samples()}")
    m["start_error_max"] = float(np.max(np.abs(e)))
    m["start_error_std"] = float(np.std(e))
    e1 = [v for r in runs[2:] for v in r.values("out1_error")]
    m["out1_error_max"] = float(np.max(np.abs(e1)))
    m["samples_e"] = [float(x) for x in e]
    m["samples_r_store"] = [v for r in runs[2:] for v in r.values("r_store")]
    nz = np.loadtxt(d_small.parent / noise_file)
    if nz.ndim != 2 or nz.shape[1] < 4:
        raise SizingError(f"{cond.name}: noise data garbled in {d_small.parent / noise_file}")
    m["noise_out_rms"] = noise_rms(nz[:, 0], nz[:, 1])
    for k, v in m.items():
        if not isinstance(v, list) and not math.isfinite(v):
            raise SizingError(f"{cond.name}: measured {k} is not finite")
    return m


# ---------------------------------------------------------------------------------------------
# Checks at one condition
# ---------------------------------------------------------------------------------------------
def bounds(m: dict, cond: Condition, c1_f: float, tail_a: float, stores_stage2: bool) -> list[Bound]:
    """Every bound at one condition. stores_stage2: the reset switch closes the loop around
    stage 2 (vstore to out2), so stage 2's offset is stored too; else it stores out1 only."""
    lim = offset_limit_v()
    a1, vt = m["a1"], thermal_v(cond.temp_c)
    n = m["id2"] / (m["gm2"] * vt)
    c_par_vs = m["c_vstore"] - c1_f              # M8 gate, switch junctions and overlaps on vstore
    # What the storage node sees with the switch closed, measured (r_store): Ron + rout1 when
    # it stores out1; about 1/gm8 when the switch closes the stage-2 loop (M8's gate current
    # answers vstore directly, Ron drops out). R_drive = r_store - Ron in the equation's form.
    r_drive = m["r_store"] - m["ron_reset"]
    shares = budget(stores_stage2)
    # settling of the storage node in the reset phase (one clock, section architecture):
    # BW = 1/((Rn||Rp + R_drive) C) (R_drive = rout1 when the offset is stored from out1)
    c_max = c_max_settling(reset_time_s(), m["start_error_max"], a1, m["ron_reset"], m["rout1"], m["c_out1"],
                           shares['settle'] * lim, r_drive=r_drive)
    tau_max = (reset_time_s() / math.log(m["start_error_max"] / (a1 * shares["settle"] * lim))
               if m["start_error_max"] > a1 * shares["settle"] * lim else math.inf)
    # the same per sample: each sample's own start error and storage-node resistance (a sample
    # whose stage-1 offset lifts out1 starves the tail-less stage 2, so 1/gm8 grows with it)
    resid = [abs(e) * math.exp(-reset_time_s() / (r * m["c_vstore"] + m["rout1"] * m["c_out1"])) / a1
             for e, r in zip(m["samples_e"], m["samples_r_store"])]
    worst = int(np.argmax(resid))
    # kT/C and charge injection on vstore, input-referred through A1 (the error sits at M8's
    # gate, which M7's gate at out1 faces: section binding_rows.comparator_offset)
    c_ktc = c_min_ktc(cond.temp_c, a1, shares['ktc'] * lim)
    q_inj = m["dv_inj"] * m["c_vstore"]
    c_inj = c_min_injection(q_inj, a1, shares['inj'] * lim)
    od = spec.lsb_v() / 2        # the decision-time bench's overdrive: half an LSB
    swing = spec.supply_v("vdda") - m["vmir"]
    i_dec = tail_current_min(a1, m["c_out1"], n, vt, bit_time_s(), swing, od)
    noise_in = m["noise_out_rms"] / m["a_store"]
    # stage-1 output window: out1 must stay in saturation for M2 (above tail1) and M4 (below
    # vdda) while it carries the worst sample's stage-1 offset times A1 (else A1 collapses on
    # that sample and the stored level is not reproduced in the compare phase)
    vdd = spec.supply_v("vdda")
    room_low = m["vout1"] - m["out1_error_max"] - m["tail1"]
    room_high = vdd - m["vout1"] - m["out1_error_max"]
    # With the stage-2 loop closed in reset, the trip point is where out1 returns to its reset
    # level whatever the local gain there, so the window only costs gain (noise, injection are
    # referred through it): a figure, not a gate. Storing out1 it is a gate.
    win_min = None if stores_stage2 else SAT_VT * vt
    # the bounds above hold for the whole storage node; C1 is that node less its parasitics
    # (M8's gate, the switches): C1 in [max(kT/C, injection) - C_par, settling - C_par]
    c1_min = max(c_ktc, c_inj) - c_par_vs
    c1_max = c_max - c_par_vs
    out = [
        Bound("C1 vs settling and kT/C, injection", c1_f, c1_min if c1_min > 0 else None, c1_max, "F",
              f"storage node = C1 + {c_par_vs:.3g} F of parasitics"),
        Bound("C(vstore) vs settling", m["c_vstore"], None, c_max, "F",
              f"R_store {m['r_store']:.3g} (Ron {m['ron_reset']:.3g}) x C + rout1 {m['rout1']:.3g} C_out1 settles |e| "
              f"{m['start_error_max'] * 1e3:.1f} mV to {shares['settle']:.2f} x limit x A1 in {reset_time_s() * 1e6:.3g} us"),
        Bound("settling residual, worst sample", resid[worst], None, shares["settle"] * lim, "V",
              f"sample {worst}: |e| {abs(m['samples_e'][worst]) * 1e3:.1f} mV, R_store "
              f"{m['samples_r_store'][worst]:.3g} ohm, C(vstore) {m['c_vstore']:.3g} F, input-referred"),
        Bound("C(vstore) vs kT/C", m["c_vstore"], c_ktc, None, "F",
              f"{K_SIGMA:g} sqrt(kT/C)/A1 <= {shares['ktc']:.2f} x {lim * 1e3:.2f} mV"),
        Bound("C(vstore) vs charge injection", m["c_vstore"], c_inj, None, "F",
              f"Q_inj {q_inj:.3g} C / (A1 C) <= {shares['inj']:.2f} x limit"),
        Bound("C1 within the MIM generator", c1_f, mim_cap_f(2, 2), mim_cap_f(30, 30), "F", "W, L in 2..30 um"),
        Bound("tail current vs decision time", tail_a, i_dec, None, "A",
              f"gm = ID/(n VT), n {n:.2f}: stage 1 crosses in {SHARE_DECIDE:g} x bit time "
              f"{bit_time_s() * 1e6:.3g} us with half-LSB overdrive"),
        Bound("out1 window, M2 Vds (low side)", room_low, win_min, None, "V",
              f"out1 {m['vout1']:.3f} - |A1 Vos1| {m['out1_error_max']:.3f} - tail1 {m['tail1']:.3f}"),
        Bound("out1 window, M4 Vsd (high side)", room_high, win_min, None, "V",
              f"vdda - out1 {m['vout1']:.3f} - |A1 Vos1| {m['out1_error_max']:.3f}"),
        Bound("stage-1 noise, input-referred", K_SIGMA * noise_in, None, shares['noise'] * lim, "V",
              f"{K_SIGMA:g} sigma of .noise at vstore (reset configuration) / gain vin->vstore"),
    ]
    if not stores_stage2:
        # out1 storage: rout1 = A1/gm is in the settling tau, and stage 2's offset is not
        # cancelled, it reaches the input divided by A1
        i_set = tail_current_min_settle(a1, m["c_out1"], m["c_vstore"], m["ron_reset"], n, vt, tau_max)
        s2 = stage2_offset_sigma_v(SIZES)
        out += [Bound("tail current vs reset settling", tail_a, i_set, None, "A", "rout1 = A1/gm in the settling tau"),
                Bound("stage-2 mismatch / A1", K_SIGMA * s2 / a1, None, shares['stage2'] * lim, "V",
                      f"{K_SIGMA:g} x Pelgrom sigma {s2 * 1e3:.2f} mV of M7/M8 and M10/M11 over A1 {a1:.1f}")]
    return out


def derived(m: dict, cond: Condition, bl: list[Bound]) -> dict:
    vt = thermal_v(cond.temp_c)
    r = lambda x: float(f"{x:.3g}")  # noqa: E731  (3 significant digits: re-runs agree)
    tau = m["r_store"] * m["c_vstore"] + m["rout1"] * m["c_out1"]
    out = {
        "a1": r(m["a1"]), "gm2_s": r(m["gm2"]), "id2_a": r(m["id2"]), "n": r(m["id2"] / (m["gm2"] * vt)),
        "rout1_ohm": r(m["rout1"]), "c_out1_f": r(m["c_out1"]), "c_vstore_f": r(m["c_vstore"]),
        "out1_v": r(m["vout1"]), "vmir_v": r(m["vmir"]),
        "ron_reset_ohm": r(m["ron_reset"]), "ron_precharge_ohm": r(m["ron_pre"]),
        "r_store_ohm": r(m["r_store"]), "vstore_reset_v": r(m["vstore"]), "a_store": r(m["a_store"]),
        "out1_error_max_v": r(m["out1_error_max"]),
        "tau_reset_s": r(tau), "bw_reset_hz_eq": r(1 / (2 * math.pi * tau)), "bw_reset_hz_ac": r(m["bw_reset"]),
        "start_error_max_v": r(m["start_error_max"]), "start_error_std_v": r(m["start_error_std"]),
        "settle_residual_in_v": r(m["start_error_max"] * math.exp(-reset_time_s() / tau) / m["a1"]),
        "dv_injection_v": r(m["dv_inj"]), "injection_in_v": r(m["dv_inj"] / m["a1"]),
        "ktc_in_v_rms": r(math.sqrt(K_B * (cond.temp_c + 273.15) / m["c_vstore"]) / m["a1"]),
        "noise_out_v_rms": r(m["noise_out_rms"]), "noise_out_v_rms_ngspice_total": r(m["onoise_total"]), "noise_in_v_rms": r(m["noise_out_rms"] / m["a_store"]),
        "kickback_peak_v": r(m["kick_peak"]), "kickback_end_v": r(m["kick_end"]),
        "idd_static_a": r(m["idd"]),
        "r_store_max_ohm": r(max(m["samples_r_store"])),
        "bounds": {b.name: {"value": r(b.value), "min": None if b.low is None else r(b.low),
                            "max": None if b.high is None or math.isinf(b.high) else r(b.high),
                            "unit": b.unit, "ok": b.ok} for b in bl},
    }
    return out


def precharge_node(topology_file: Path = TOPOLOGY_FILE) -> str:
    """The node the precharge switch MPN/MPP charges vstore to (vmir, as in the thesis, or out1)."""
    topo = yaml.safe_load(Path(topology_file).read_text())["devices"]
    ends = {d["s"] if d["d"] == "vstore" else d["d"] for d in (topo["MPN"], topo["MPP"])}
    if len(ends) != 1 or not ends <= {"vmir", "out1"}:
        raise SizingError(f"precharge switch of {topology_file} goes to {sorted(ends)}: vmir or out1 expected")
    return ends.pop()


def storage_node(topology_file: Path = TOPOLOGY_FILE) -> str:
    """The node the reset switch connects vstore to: out1 (stage-1 output offset stored) or out2
    (the loop around stage 2 is closed: stage 1's and stage 2's offsets stored together)."""
    topo = yaml.safe_load(Path(topology_file).read_text())["devices"]
    ends = []
    for name in ("MRN", "MRP"):
        d = topo[name]
        if "vstore" not in (d["d"], d["s"]):
            raise SizingError(f"{name} in {topology_file} does not switch vstore")
        ends.append(d["s"] if d["d"] == "vstore" else d["d"])
    if ends[0] != ends[1] or ends[0] not in ("out1", "out2"):
        raise SizingError(f"reset switch of {topology_file} goes to {ends}: this module knows out1 or out2 storage")
    return ends[0]


def check_sizes(topology_file: Path = TOPOLOGY_FILE) -> None:
    """Sizes the kit and the topology accept, before any simulation."""
    topo = yaml.safe_load(Path(topology_file).read_text())
    if set(topo["devices"]) != set(SIZES):
        raise SizingError(f"SIZES and the topology {topology_file} name different devices: "
                          f"{sorted(set(topo['devices']) ^ set(SIZES))}")
    storage_node(topology_file)
    allowed = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"}
    for name, d in SIZES.items():
        model, w, l = d["model"], d["w"], d["l"]
        if name in ("M1", "M2", "MD1"):
            # section process.devices.comparator_input; the native device's L bin is 0.5..0.908 um
            if model != spec.load()["process"]["devices"]["comparator_input"].replace("sky130_fd_pr__", ""):
                raise SizingError(f"{name}: the input pair must be the specification's comparator_input device")
            if not 0.5 <= l <= 0.908:
                raise SizingError(f"{name}: nfet_03v3_nvt L {l} um is outside its model bin 0.5..0.908 um")
        elif name == "C1":
            if model != "cap_mim_m3_1" or not (2 <= w <= 30 and 2 <= l <= 30):
                raise SizingError(f"C1: cap_mim_m3_1 with W, L in 2..30 um, not {model} {w} x {l}")
        else:
            if model not in allowed:
                raise SizingError(f"{name}: model {model} not among {sorted(allowed)}")
            lmin = 0.35 if model == "pfet_01v8_lvt" else 0.15
            if not lmin <= l <= 20.2:
                raise SizingError(f"{name}: L {l} um outside the {model} bins ({lmin}..20.2)")
    if SIZES["MRD"]["w"] * SIZES["MRD"]["m"] * 2 != SIZES["MRN"]["w"] * SIZES["MRN"]["m"] \
            or SIZES["MRD"]["l"] != SIZES["MRN"]["l"]:
        raise SizingError("MRD must be half of MRN (W/2, same L): it cancels MRN's channel charge")
    for a, b in (("M1", "M2"), ("M3", "M4"), ("M7", "M8"), ("M10", "M11")):
        if SIZES[a] != SIZES[b]:
            raise SizingError(f"{a} and {b} are a matched pair and must be sized alike")
    if SIZES["M7"]["l"] != SIZES["M3"]["l"] or SIZES["M7"]["model"] != SIZES["M3"]["model"]:
        raise SizingError("M7/M8 replicate the stage-1 load (same model and L as M3/M4)")
    if SIZES["MT1"]["m"] != TAIL_MULT or {k: SIZES["MT1"][k] for k in ("model", "w", "l")} != \
            {k: SIZES["MB1"][k] for k in ("model", "w", "l")}:
        raise SizingError("MT1 must be TAIL_MULT unit copies of MB1")


def run(workdir: Path, topology_file: Path = TOPOLOGY_FILE) -> tuple[dict, list[str]]:
    """Measure at every ci condition, check every bound; the params document and any failures."""
    check_sizes(topology_file)
    stores_stage2 = storage_node(topology_file) == "out2"
    tmp = workdir / "candidate_params.yaml"
    tmp.parent.mkdir(parents=True, exist_ok=True)
    tmp.write_text(yaml.safe_dump(params_doc(), sort_keys=False))
    if Path(topology_file) == TOPOLOGY_FILE:
        cell = netlist.load_cell(CELL, params_file=tmp)
    else:
        cell = netlist.load_cell(CELL, params_file=tmp, topology_file=Path(topology_file))
    c1 = SIZES["C1"]
    c1_f = mim_cap_f(c1["w"], c1["l"], c1["m"])
    tail_a = TAIL_MULT * IBIAS_A
    failures: list[str] = []
    per_cond = {}
    for cond in spec.ci_conditions():      # section conditions.ci_conditions
        m = measure(cell, cond, workdir, precharge_node(topology_file))
        bl = bounds(m, cond, c1_f, tail_a, stores_stage2)
        failures += [f"{cond.name}: {b.text()}" for b in bl if not b.ok]
        per_cond[cond.name] = derived(m, cond, bl)
    sizing = {
        "written_by": "comparator/comparator_sizing.py",
        "bit_time_s": float(f"{bit_time_s():.4g}"),
        "reset_time_s": float(f"{reset_time_s():.4g}"),
        "offset_limit_v": offset_limit_v(),
        "c1_f": float(f"{c1_f:.4g}"),
        "tail_current_a": tail_a,
        "reset_switch_to": "out2" if stores_stage2 else "out1",
        "precharge_to": precharge_node(topology_file),
        "kickback_top_plate_f_assumed": KICK_TOP_PLATE_F,
        "stage2_offset_sigma_v": float(f"{stage2_offset_sigma_v(SIZES):.3g}"),
        "budget_shares": {**budget(stores_stage2),
                          "k_sigma": K_SIGMA},
        "conditions": per_cond,
    }
    return params_doc(sizing), failures


HEADER = ("# Comparator sizes. Written by comparator_sizing.py (do not edit by hand: run `make sizing`).\n"
          "# Units: um for w and l (w is the width of one finger, nf = 1), m = parallel fingers;\n"
          "# amperes and volts elsewhere. The sizing section holds the figures the sizes were checked\n"
          "# against (measured at the specification's ci_conditions, nominal models).\n")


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
    ap.add_argument("--check", action="store_true", help="fail if the committed yaml differs")
    ap.add_argument("--out", type=Path, default=PARAMS_FILE, help="params file to write or check")
    ap.add_argument("--topology", type=Path, default=TOPOLOGY_FILE, help="topology file (a trial one)")
    a = ap.parse_args(argv)
    try:
        work = paths.run_dir("sizing", CELL)
        doc, failures = run(work, a.topology)
        (work / "last_params.yaml").write_text(dump(doc))   # kept for inspection, pass or fail
    except (SizingError, ngspice.SimError) as e:
        print(f"comparator_sizing: FAIL: {e}", file=sys.stderr)
        return 1
    for cname, c in doc["sizing"]["conditions"].items():
        for bname, b in c["bounds"].items():
            print(f"{cname:8s} {bname:34s} {b['value']:.4g} {b['unit']} min {b['min']} max {b['max']} "
                  f"{'ok' if b['ok'] else 'VIOLATED'}")
    if failures:
        print("comparator_sizing: FAIL: a chosen size violates its own bound:", file=sys.stderr)
        for f in failures:
            print("  " + f, file=sys.stderr)
        return 1
    text = dump(doc)
    if a.check:
        old = a.out.read_text() if a.out.is_file() else ""
        if old != text:
            print(f"comparator_sizing: FAIL: {a.out} differs from what the sizing writes "
                  f"(run `python -m comparator.comparator_sizing`)", file=sys.stderr)
            return 1
        print(f"comparator_sizing: {a.out} is up to date")
        return 0
    a.out.write_text(text)
    print(f"comparator_sizing: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
