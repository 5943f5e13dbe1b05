"""Capacitor DAC sizing as code: the unit, the split, the bridge and the top-plate capacitance,
every figure derived here from the kit's model files and the specification. Writes
cdac/cdac_params.yaml (the device table's sizes and a `sizing:` section with the figures).

    python -m cdac.cdac_sizing                  derive, check every bound, write the yaml
    python -m cdac.cdac_sizing --check          the same, but fail if the yaml differs
    python -m cdac.cdac_sizing --extracted PEX  the parasitics (C_P, the plates' couplings) from a PEX netlist
    python -m cdac.cdac_sizing --estimate       forget extracted parasitics kept in the yaml

A bound missed is listed plainly (printed, and under sizing.violations in the yaml) and the run
exits 1; an input that cannot be read (kit file, netlist, garbled size) is a SizingError (exit 1,
no file written). No simulation: the array is a network of capacitors, solved in closed form.

The network (cdac_topology.yaml; c0 = the MIM's top plate). Two floating nodes: `top` (the
comparator's side) with bits 7..4, and `topl` (the bridged side) with bits 3..0 and the
termination unit, joined by the bridge CBR. With C_T and C_L the total capacitance on each
node (bridge included) and D = C_T C_L - CBR^2, a step dV on a bottom plate moves `top` by
    C_k C_L / D dV   (a bit on top)          C_k CBR / D dV   (a bit on topl)
so a unit on topl weighs CBR / C_L of a unit on top. Exact binary weighting (1/2^L) needs
    CBR = (C_L,total + C_P) / (2^L - 1)
with C_L,total the 2^L units on topl (bits and termination) and C_P topl's parasitic to
every fixed node. A parasitic between topl and top sits in parallel with the bridge and is
taken off the drawn bridge. The code edges of an ideal SAR loop are the DAC's levels
T(k) = sum_b bit_b(k) w_b; DNL and INL follow (end-point line), as in the benches' SAR model.

With the layout's extraction, each bottom plate's couplings to top and to topl enter the network
as they are (Array.to_top, to_topl): a plate with a_j to top and b_j to topl weighs
(a_j C_L + b_j CBR) / D, so a topl bit's coupling to top weighs about 16 times its coupling to topl
(its wiring's 0.55 fF to top cost about -0.24 LSB at every wrap before the model held it; issue
13). Then no bridge makes every weight binary: the bridge is chosen on the grid (derive_bridge) to
put the mid-code carry within CARRY_LIMIT_LSB at typical and, among those, to give the smallest
systematic |DNL| or |INL| over every condition, the capacitor corners included.

Mismatch: each unit draws its own error, sigma = A / sqrt(wc lc) with wc = W + dw, lc = L + dw
(the combined models' formula). A = 0.47 %um from the specification's models
(libs.tech/combined), and 2.8 %um from the kit's older per-device model (libs.ref), six times
more. DNL and INL sigmas per code come from the weights' sensitivity to each device (linear).
The sizing signs off on the specification's models; the libs.ref margin is stated beside it.
"""
from __future__ import annotations

import argparse
import dataclasses
import math
import re
import sys
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path
from statistics import NormalDist

import numpy as np
import yaml

from yokeshift import cellflow, extraction, paths, spec
from yokeshift.spec import Condition, Corner

HERE = Path(__file__).resolve().parent
CELL = "cdac"
PARAMS_FILE = HERE / "cdac_params.yaml"
TOPOLOGY_FILE = HERE / "cdac_topology.yaml"
K_B = 1.380649e-23

# ---------------------------------------------------------------------------------------------
# Design decisions (the lead's, cdac design brief): the unit, the split, the dummies.
# ---------------------------------------------------------------------------------------------
UNIT_UM = 4.0            # one unit MIM, W = L (34.4 fF nominal): see unit_figures() for why
L_BITS = 4               # bits on the bridged side (topl): split 4 + 4, see split_table()
DUMMIES = 28             # a ring of dummy units around the 4 x 8 active grid (6 x 10 slots)
MSB_DEVICES = ("CB7", "CB6", "CB5", "CB4")          # on top, bit 7 first
LSB_DEVICES = ("CB3", "CB2", "CB1", "CB0")          # on topl
GRID_UM = 0.01           # the kit's manufacturing grid: MIM W and L are multiples of it
MIM_RANGE_UM = (2.0, 30.0)   # Magic's generator's W and L (toolchain facts)

# ---------------------------------------------------------------------------------------------
# Budget of the LSB (yokeshift ADC specification, section binding_rows, dnl/inl max_abs_lsb)
# ---------------------------------------------------------------------------------------------
KTC_SHARE_LSB = 0.1      # sampled kT/C noise, input-referred, at most 0.1 LSB rms: with the
#                          quantization noise LSB/sqrt(12) it costs under 0.09 bit of ENOB (stretch
#                          row enob), and it blurs a code edge by a tenth of the 1 LSB of dnl/inl
SYSTEMATIC_SHARE_LSB = 0.25  # |DNL| and |INL| of the nominal weights (bridge rounding, C_P not
#                          tracking the MIM at hh/ll) at most a quarter of the limit: the rest is
#                          for mismatch and for what the transistor-level conversions add
YIELD_MISS = 0.01        # the chance that any of the 40 Monte Carlo samples misses dnl or inl
#                          at any code may be at most 1 % (union bound over samples and codes):
#                          this sets the sigmas a random term is taken at, k_sigma()

# ---------------------------------------------------------------------------------------------
# Parasitic estimates (replaced by the extracted netlist's values with --extracted)
# ---------------------------------------------------------------------------------------------
# MIM parasitics to substrate from Magic extraction of the generator's cell (toolchain facts,
# "Measured in the second review"): W = L in um -> (top plate capm, bottom plate met3) in F
MIM_PLATE_PAR_F = {2.0: (0.17e-15, 0.76e-15), 4.0: (0.38e-15, 1.36e-15), 10.0: (1.01e-15, 3.77e-15)}
ROUTE_F_PER_UM = 0.1e-15     # a met4 top-plate track between vssa shield tracks (order of Magic's
#                              met4 sidewall and fringe coefficients, sky130A.tech): ESTIMATE
PITCH_EXTRA_UM = 2 * 0.14 + 1.2  # unit pitch = W + met3 enclosure of capm on both sides + the
#                                  bottom-plate (met3) spacing (capm rules, toolchain facts)
ACTIVE_ROWS, ACTIVE_COLS = 4, 8
COMPARATOR_PARAMS = HERE.parent / "comparator" / "comparator_params.yaml"
COMPARATOR_INPUT_F = 50e-15  # ASSUMED comparator input on top (its sign-off PEX: about 25 fF of
#                              wiring at inp; the nvt pair's gates below 25 fF): only for the
#                              kT/C referral to the input (a larger value lowers the gain)


class SizingError(RuntimeError):
    """An input is missing or garbled, or a size is refused."""


# ---------------------------------------------------------------------------------------------
# The kit: capacitance and mismatch of cap_mim_m3_1
# ---------------------------------------------------------------------------------------------
def _kit_text(*parts: str) -> str:
    try:
        return paths.pdk_path(*parts).read_text()
    except FileNotFoundError as e:
        raise SizingError(str(e)) from None


def _param(text: str, name: str, where: str) -> str:
    m = re.search(rf"^\s*[.+]?\s*(?:param\s+)?{name}\s*=\s*(\S.*?)\s*$", text, flags=re.M)
    if not m:
        raise SizingError(f"{where}: no parameter {name}")
    return m.group(1)


@dataclass(frozen=True)
class Mim:
    """cap_mim_m3_1 at one model section: C = ca (W + dw)(L + dw), ca in F/um2, dw in um."""
    ca: float
    dw: float

    def cap(self, w: float, l: float | None = None, m: int = 1) -> float:
        return m * self.ca * (w + self.dw) * ((w if l is None else l) + self.dw)

    def side_for(self, c: float) -> float:
        """W = L (um, not rounded) of one MIM of capacitance c."""
        return math.sqrt(c / self.ca) - self.dw


def mim(corner: Corner) -> Mim:
    """ca and dw of the MIM at a model section, read from the kit: the section's `.lib` block of
    libs.tech/combined/sky130.lib.spice names its parameters_cap_*.spice, whose values are
    {nominal + corner_factor * shift} (process Monte Carlo off: MC_PR_SWITCH = 0)."""
    lib = _kit_text("libs.tech", "combined", "sky130.lib.spice")
    block = re.search(rf"^\.lib {corner.value}\s*$(.*?)^\.endl", lib, flags=re.M | re.S)
    if not block:
        raise SizingError(f"no section {corner.value} in the kit's sky130.lib.spice")
    body = block.group(1)
    inc = re.search(r"^\.include\s+(\S*parameters_cap_\w+\.spice)", body, flags=re.M)
    if not inc:
        raise SizingError(f"section {corner.value}: no parameters_cap_*.spice included")
    try:
        factor = float(_param(body, "corner_factor", f"section {corner.value}"))
        mc = float(_param(body, "MC_PR_SWITCH", f"section {corner.value}"))
    except ValueError:
        raise SizingError(f"section {corner.value}: corner_factor or MC_PR_SWITCH not a number") from None
    if mc != 0:
        raise SizingError(f"section {corner.value}: process Monte Carlo is on (MC_PR_SWITCH={mc:g})")
    text = _kit_text("libs.tech", "combined", *inc.group(1).split("/"))
    values = []
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        expr = _param(text, name, inc.group(1))
        m = re.match(r"\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}", expr)
        if not m:
            raise SizingError(f"{inc.group(1)}: {name} = {expr!r} is not {{nominal+corner_factor*shift}}")
        values.append(float(m.group(1)) + factor * float(m.group(2)))
    ca, dw = values[0], values[1] * 1e6     # the model: ca * wc * lc with wc = w + dw * 1e6 in um
    if not (0 < ca < 1e-13 and 0 <= dw < 1.0):
        raise SizingError(f"{corner.value}: unphysical MIM parameters ca {ca!r} F/um2, dw {dw!r} um")
    return Mim(ca, dw)


def mismatch_coefficients() -> dict[str, float]:
    """Relative sigma of one MIM times sqrt(wc lc / um2), per model family:
    'combined' (the specification's models: sw_mm_cmim of models_global.spice) and 'libs_ref'
    (the kit's older sky130_fd_pr__cap_mim_m3_1.model.spice: 0.01 * 2.8 / sqrt(wc lc mf))."""
    glob = _kit_text("libs.tech", "combined", "continuous", "models_global.spice")
    ref = _kit_text("libs.ref", "sky130_fd_pr", "spice", "sky130_fd_pr__cap_mim_m3_1.model.spice")
    m1 = re.search(r"sw_mm_cmim\s*=\s*([0-9.eE+-]+)", glob)
    m2 = re.search(r"AGAUSS\(0,1\.0,1\)\*0\.01\*([0-9.]+)\*", ref)
    if not (m1 and m2):
        raise SizingError("MIM mismatch coefficient not found in the kit's model files")
    return {"combined": float(m1.group(1)), "libs_ref": 0.01 * float(m2.group(1))}


SIGN_OFF_MODEL = "combined"   # the specification's models (section process: models)


def comparator_kickback_top_plate_f(path: Path = COMPARATOR_PARAMS) -> float:
    """The top-plate capacitance the comparator's kickback budget assumed (its sizing section):
    the DAC's own top plate must be at least that large for the comparator's figure to hold."""
    try:
        doc = yaml.safe_load(Path(path).read_text())
        value = float(doc["sizing"]["kickback_top_plate_f_assumed"])
    except (OSError, TypeError, KeyError, ValueError, yaml.YAMLError) as e:
        raise SizingError(f"{path}: no sizing.kickback_top_plate_f_assumed ({e})") from None
    if not value > 0:
        raise SizingError(f"{path}: kickback_top_plate_f_assumed {value!r} is not > 0")
    return value


# ---------------------------------------------------------------------------------------------
# Specification figures
# ---------------------------------------------------------------------------------------------
def n_bits() -> int:
    return int(spec.load()["architecture"]["resolution_bits"])


def lsb_v() -> float:
    return spec.lsb_v()


def row_limit_lsb(name: str) -> float:
    return float(spec.row(name)["max_abs_lsb"])


def conditions() -> list[Condition]:
    """Where dnl and inl hold (six process corner x temperature pairs and the capacitor
    corners), then typical (where the bridge is derived), each once."""
    conds = spec.row_conditions("dnl")
    for extra in spec.row_conditions("inl") + [spec.typical()]:
        if extra not in conds:
            conds.append(extra)
    return conds


def k_sigma(samples: int | None = None, codes: int | None = None, miss: float = YIELD_MISS) -> float:
    """Sigmas a random DNL/INL term is taken at: P(|z| > k) at one code of one sample, times
    the samples and the codes judged (DNL at 2^N - 2 codes, INL at 2^N - 1), at most `miss`."""
    samples = spec.mc_samples() if samples is None else samples
    codes = (2 ** n_bits() - 2) + (2 ** n_bits() - 1) if codes is None else codes
    if not (samples >= 1 and codes >= 1 and 0 < miss < 1):
        raise SizingError(f"k_sigma: samples {samples}, codes {codes}, miss {miss}")
    return NormalDist().inv_cdf(1 - miss / (2 * samples * codes))


# ---------------------------------------------------------------------------------------------
# The network: weights, code edges, DNL and INL
# ---------------------------------------------------------------------------------------------
PLATE_NAMES = tuple(f"b{k}" for k in range(8)) + ("bterm",)   # bottom plates, bit 0 first


@dataclass(frozen=True)
class Array:
    """Capacitances (F) of one array: bits[k] = bit k's total (k = 0..N-1), the termination,
    the bridge (drawn), and the parasitics: c_p (topl to fixed nodes other than the bottom
    plates), c_tl (topl to top, in parallel with the bridge), c_top (top to fixed nodes other than
    the bottom plates, the comparator's input included where wanted), and each bottom plate's
    (bits 0..N-1, then the termination's) parasitic coupling to top (to_top) and to topl
    (to_topl): the units' own fringe and the bottom-plate wiring's coupling, which add to that
    plate's weight through whichever node they reach (empty: none)."""
    bits: tuple[float, ...]
    term: float
    bridge: float
    c_p: float
    c_tl: float
    c_top: float
    to_top: tuple[float, ...] = ()
    to_topl: tuple[float, ...] = ()

    def _couplings(self) -> tuple[np.ndarray, np.ndarray]:
        n = len(self.bits) + 1
        out = []
        for c in (self.to_top, self.to_topl):
            c = np.zeros(n) if len(c) == 0 else np.asarray(c, dtype=float)
            if c.shape != (n,) or not np.all(np.isfinite(c)) or np.any(c < 0):
                raise SizingError(f"plate couplings {c!r}: need {n} finite values >= 0 (bits 0..{n - 2}, term)")
            out.append(c)
        return out[0], out[1]

    def totals(self) -> tuple[float, float, float]:
        """(C_T, C_L, effective bridge)."""
        to_top, to_topl = self._couplings()
        cb = self.bridge + self.c_tl
        c_t = sum(self.bits[L_BITS:]) + self.c_top + cb + float(to_top.sum())
        c_l = sum(self.bits[:L_BITS]) + self.term + self.c_p + cb + float(to_topl.sum())
        return c_t, c_l, cb

    def weights(self) -> tuple[np.ndarray, float]:
        """dV(top)/dV(bottom plate) of each bit (0..N-1) and of the termination unit: with a_j and
        b_j a plate's capacitance to top and to topl, w_j = (a_j C_L + b_j CBR) / (C_T C_L - CBR^2)."""
        c_t, c_l, cb = self.totals()
        d = c_t * c_l - cb * cb
        if not d > 0:
            raise SizingError(f"array network singular: C_T {c_t!r}, C_L {c_l!r}, bridge {cb!r}")
        to_top, to_topl = self._couplings()
        on_top = np.array([c if k >= L_BITS else 0.0 for k, c in enumerate(self.bits)] + [0.0]) + to_top
        on_topl = np.array([c if k < L_BITS else 0.0 for k, c in enumerate(self.bits)] + [self.term]) + to_topl
        w = (on_top * c_l + on_topl * cb) / d
        return w[:-1], float(w[-1])

    def seen_from_top(self) -> float:
        """Capacitance the top plate presents to a switch or the comparator: C_T - CBR^2 / C_L."""
        c_t, c_l, cb = self.totals()
        return c_t - cb * cb / c_l


def edges(w: np.ndarray) -> np.ndarray:
    """The DAC's level at each code k = 1 .. 2^N - 1: an ideal SAR loop's transition k-1 -> k."""
    codes = np.arange(1, 2 ** len(w))
    bits = (codes[:, None] >> np.arange(len(w))[None, :]) & 1
    return bits @ w


def dnl_inl(w: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """DNL of codes 1 .. 2^N - 2 (width over the average width, minus 1) and INL at the
    transitions 1 .. 2^N - 1 (end-point line through the first and the last), in LSB."""
    t = edges(w)
    lsb = (t[-1] - t[0]) / (len(t) - 1)
    if not lsb > 0:
        raise SizingError("DAC levels do not rise: no LSB")
    return np.diff(t) / lsb - 1.0, (t - t[0]) / lsb - np.arange(len(t))


def wrap_codes() -> list[int]:
    """Codes whose width spans a carry out of the bridged side (2^L m - 1), the mid-code
    carry 127 -> 128 among them."""
    return [k for k in range(1, 2 ** n_bits() - 1) if (k + 1) % 2 ** L_BITS == 0]


def wrap_dnl_linear(d: float, l_bits: int = L_BITS) -> float:
    """First-order DNL at each wrap of a bridge off by a relative d: -(2^L - 1)^2 / 2^L * d."""
    return -((2 ** l_bits - 1) ** 2) / 2 ** l_bits * d


DEVICE_NAMES = LSB_DEVICES[::-1] + MSB_DEVICES[::-1] + ("CT", "CBR")   # bit 0 first


def _with(a: Array, name: str, c: float) -> Array:
    """The array with one device's total capacitance replaced."""
    if name == "CT":
        return dataclasses.replace(a, term=c)
    if name == "CBR":
        return dataclasses.replace(a, bridge=c)
    bits = list(a.bits)
    bits[DEVICE_NAMES.index(name)] = c
    return dataclasses.replace(a, bits=tuple(bits))


def _device_caps(a: Array) -> dict[str, float]:
    return {**{n: a.bits[i] for i, n in enumerate(DEVICE_NAMES[:-2])}, "CT": a.term, "CBR": a.bridge}


def linearity_sigma(a: Array, sigma_of: dict[str, float]) -> tuple[np.ndarray, np.ndarray]:
    """sigma of DNL and INL at every code (LSB), from each device's absolute capacitance sigma
    sigma_of[name] (F), independent devices, to first order (central differences)."""
    var_d = var_i = 0.0
    for name, c in _device_caps(a).items():
        h = 1e-4 * c
        dp, ip = dnl_inl(_with(a, name, c + h).weights()[0])
        dm, im = dnl_inl(_with(a, name, c - h).weights()[0])
        var_d = var_d + ((dp - dm) / (2 * h) * sigma_of[name]) ** 2
        var_i = var_i + ((ip - im) / (2 * h) * sigma_of[name]) ** 2
    return np.sqrt(var_d), np.sqrt(var_i)


def device_sigmas(sizes: dict[str, dict], m: Mim, coefficient: float) -> dict[str, float]:
    """Absolute sigma (F) of each array device: m units of their own draw each,
    sigma(C_total) = sqrt(m) * C_unit * A / sqrt(wc lc)."""
    out = {}
    for name in DEVICE_NAMES:
        s = sizes[name]
        wc, lc = s["w"] + m.dw, s["l"] + m.dw
        out[name] = math.sqrt(s["m"]) * m.cap(s["w"], s["l"]) * coefficient / math.sqrt(wc * lc)
    return out


# ---------------------------------------------------------------------------------------------
# Sizes: the table, the bridge from C_P, the parasitic estimate
# ---------------------------------------------------------------------------------------------
def on_grid(x: float) -> float:
    """x (um) rounded to the kit's grid, half up (decimal: no binary float slip)."""
    q = Decimal(str(GRID_UM))
    return float((Decimal(repr(x)) / q).quantize(Decimal(1), rounding=ROUND_HALF_UP) * q)


def plate_parasitics(unit_um: float) -> tuple[float, float]:
    """(top-plate, bottom-plate) parasitic of one W = L MIM to substrate, interpolated in W
    between the toolchain facts' measured sizes (outside them: the nearest two, extended)."""
    sizes = sorted(MIM_PLATE_PAR_F)
    i = 0 if unit_um <= sizes[1] else 1
    x0, x1 = sizes[i], sizes[i + 1]
    f = (unit_um - x0) / (x1 - x0)
    return tuple(a + f * (b - a) for a, b in zip(MIM_PLATE_PAR_F[x0], MIM_PLATE_PAR_F[x1]))


def parasitic_estimate(unit_um: float = UNIT_UM) -> dict[str, float]:
    """topl's C_P and top's fixed parasitic before a layout exists: the top plates (capm) on each
    node times the facts' per-plate figure, the bridge's bottom plate (met3, on top) at a unit's
    figure, and a shielded met4 track through every active row (its length, and a spine
    across the rows, at the pitch of the unit) at ROUTE_F_PER_UM."""
    top_plate, bottom_plate = plate_parasitics(unit_um)
    pitch = unit_um + PITCH_EXTRA_UM
    route = (ACTIVE_ROWS * ACTIVE_COLS + ACTIVE_ROWS) * pitch * ROUTE_F_PER_UM
    plates_topl = 2 ** L_BITS + 1            # bits 3..0, the termination, the bridge's capm
    plates_top = 2 ** (n_bits() - L_BITS) - 1
    return {"c_p_f": plates_topl * top_plate + route, "c_tl_f": 0.0,
            "c_top_f": plates_top * top_plate + bottom_plate + route,
            "route_um": (ACTIVE_ROWS * ACTIVE_COLS + ACTIVE_ROWS) * pitch, "pitch_um": pitch,
            "top_plate_par_f": top_plate, "bottom_plate_par_f": bottom_plate}


def extracted_parasitics(pex: Path) -> dict:
    """From a PEX netlist of .subckt cdac (yokeshift.extraction's parser): every C element between
    topl and top (in parallel with the bridge, c_tl_f); from each bottom plate (b0..b7, bterm) to
    top and to topl (to_top_f, to_topl_f: the units' own fringe and the bottom-plate wiring's
    coupling, which weigh as part of that plate); and from topl and top to any other net (c_p_f,
    c_top_f: to fixed nodes). The MIM devices are X lines, not counted. A netlist that cannot be
    read, or that lacks topl or top, or has no C element at topl, is an error."""
    pex = Path(pex)
    try:
        pairs = extraction.coupling(pex, CELL)
        nets = extraction.nets_of(pex, CELL)
    except (FileNotFoundError, extraction.ExtractionError) as e:
        raise SizingError(f"extracted netlist: {e}") from None
    missing = [n for n in ("top", "topl") if n not in nets]
    if missing:
        raise SizingError(f"{pex}: nets {missing} not in .subckt {CELL}")
    out = {"c_p_f": 0.0, "c_tl_f": 0.0, "c_top_f": 0.0,
           "to_top_f": {p: 0.0 for p in PLATE_NAMES}, "to_topl_f": {p: 0.0 for p in PLATE_NAMES}}
    n_topl = 0
    for key, c in pairs.items():
        ends = sorted(key)
        if len(ends) != 2:          # a C element from a net to itself carries nothing
            continue
        plate = next((e for e in ends if e in PLATE_NAMES), None)
        if set(ends) == {"top", "topl"}:
            out["c_tl_f"] += c
        elif "topl" in ends:
            if plate:
                out["to_topl_f"][plate] += c
            else:
                out["c_p_f"] += c
        elif "top" in ends:
            if plate:
                out["to_top_f"][plate] += c
            else:
                out["c_top_f"] += c
        n_topl += "topl" in ends
    if not n_topl:
        raise SizingError(f"{pex}: no C element at topl: not a parasitic extraction of the DAC")
    return out


def plate_couplings(par: dict) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """(to_top, to_topl) of a parasitics mapping as tuples in PLATE_NAMES order (bit 0 first,
    then bterm); none given: empty (no couplings, the estimate's case). A mapping naming other
    plates, or missing one, is an error."""
    out = []
    for key in ("to_top_f", "to_topl_f"):
        d = par.get(key)
        if d is None:
            out.append(())
            continue
        if not isinstance(d, dict) or set(d) != set(PLATE_NAMES):
            raise SizingError(f"parasitics {key}: {d!r} must name exactly the plates {list(PLATE_NAMES)}")
        try:
            out.append(tuple(float(d[p]) for p in PLATE_NAMES))
        except (TypeError, ValueError):
            raise SizingError(f"parasitics {key}: {d!r} holds a value that is not a number") from None
    return out[0], out[1]


def bridge_ideal_f(c_unit: float, c_p: float, c_tl: float = 0.0) -> float:
    """CBR = (C_L,total + C_P)/(2^L - 1), C_L,total = 2^L units (bits and termination), less
    the parasitic already in parallel with it."""
    return (2 ** L_BITS * c_unit + c_p) / (2 ** L_BITS - 1) - c_tl


def sizes_for(unit_um: float, bridge_um: float | tuple[float, float]) -> dict[str, dict]:
    """The device table: binary bits of units on each side, one termination unit, one bridge,
    the dummies. Every device is cap_mim_m3_1."""
    u = {"model": "cap_mim_m3_1", "w": unit_um, "l": unit_um}
    out = {}
    for names in (MSB_DEVICES, LSB_DEVICES):
        for i, name in enumerate(names):
            out[name] = {**u, "m": 2 ** (len(names) - 1 - i)}
    out["CT"] = {**u, "m": 1}
    bw, bl = bridge_um if isinstance(bridge_um, tuple) else (bridge_um, bridge_um)
    out["CBR"] = {"model": "cap_mim_m3_1", "w": bw, "l": bl, "m": 1}
    out["CD"] = {**u, "m": DUMMIES}
    return out


def array_of(sizes: dict[str, dict], m: Mim, par: dict[str, float], c_top_extra: float = 0.0) -> Array:
    cap = lambda n: m.cap(sizes[n]["w"], sizes[n]["l"], sizes[n]["m"])   # noqa: E731
    to_top, to_topl = plate_couplings(par)
    return Array(tuple(cap(n) for n in DEVICE_NAMES[:-2]), cap("CT"), cap("CBR"),
                 par["c_p_f"], par["c_tl_f"], par["c_top_f"] + c_top_extra, to_top, to_topl)


def check_sizes(sizes: dict[str, dict], topology_file: Path = TOPOLOGY_FILE) -> None:
    """Refuse a table that is not this array: other devices, another model, a W/L off the grid
    or outside the generator, units of unequal size, weights that are not binary."""
    topo = yaml.safe_load(Path(topology_file).read_text()) if Path(topology_file).is_file() else None
    if not isinstance(topo, dict) or not isinstance(topo.get("devices"), dict):
        raise SizingError(f"topology {topology_file} missing or garbled")
    if set(topo["devices"]) != set(sizes):
        raise SizingError(f"sizes and the topology name different devices: {sorted(set(topo['devices']) ^ set(sizes))}")
    unit = None
    for name, s in sizes.items():
        if not isinstance(s, dict) or set(s) != {"model", "w", "l", "m"}:
            raise SizingError(f"{name}: size entry {s!r} needs exactly model, w, l, m")
        if s["model"] != "cap_mim_m3_1":
            raise SizingError(f"{name}: model {s['model']!r} is not the specification's dac_capacitor cap_mim_m3_1")
        w, l, mult = s["w"], s["l"], s["m"]
        if not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in (w, l)) \
                or not isinstance(mult, int) or isinstance(mult, bool) or mult < 1:
            raise SizingError(f"{name}: w, l must be numbers and m an integer >= 1, not {s!r}")
        for x in (w, l):
            if not MIM_RANGE_UM[0] <= x <= MIM_RANGE_UM[1] or abs(x / GRID_UM - round(x / GRID_UM)) > 1e-6:
                raise SizingError(f"{name}: {x} um outside the generator's {MIM_RANGE_UM} or off the {GRID_UM} um grid")
        if name != "CBR":
            unit = unit or (w, l)
            if (w, l) != unit:
                raise SizingError(f"{name}: {w} x {l} um is not the unit {unit[0]} x {unit[1]} um")
    for names in (MSB_DEVICES, LSB_DEVICES):
        for i, name in enumerate(names):
            if sizes[name]["m"] != 2 ** (len(names) - 1 - i):
                raise SizingError(f"{name}: m = {sizes[name]['m']} is not binary ({2 ** (len(names) - 1 - i)})")
    if sizes["CT"]["m"] != 1 or sizes["CBR"]["m"] != 1:
        raise SizingError("the termination CT and the bridge CBR are one device each (m = 1)")


# ---------------------------------------------------------------------------------------------
# Figures and bounds
# ---------------------------------------------------------------------------------------------
@dataclass
class Bound:
    name: str
    value: float
    high: float | None = None
    low: float | None = None
    unit: str = ""
    why: str = ""

    @property
    def ok(self) -> bool:
        if not isinstance(self.value, (int, float)) or math.isnan(self.value):
            return False
        return (self.high is None or self.value <= self.high) and (self.low is None or self.value >= self.low)

    def text(self) -> str:
        rng = f"<= {self.high:.4g}" if self.high is not None else f">= {self.low:.4g}"
        return f"{self.name} = {self.value:.4g} {self.unit} (must be {rng}: {self.why})"


def _r(x: float) -> float:
    """4 significant digits: re-runs write the same text."""
    return float(f"{x:.4g}")


def sigma_margin(nominal: np.ndarray, sigma: np.ndarray, limit: float) -> float:
    """Sigmas from the nominal value to the limit at the worst code (codes without a random
    part, the end points of INL, have no sigma and count only if the nominal misses)."""
    room = limit - np.abs(nominal)
    if np.any(room <= 0):
        return 0.0
    random = sigma > 0
    return float(np.min(room[random] / sigma[random])) if random.any() else math.inf


def ktc_input_lsb(a: Array, temp_c: float) -> float:
    """Sampled kT/C noise referred to the input, in LSB. Whether one switch resets top or two
    reset top and topl, the top plate's noise at release is kT [C^-1]_TT = kT / C_seen; the
    sampled input moves top by the sum of all weights G (bits and termination), so the
    input-referred sigma is sqrt(kT / C_seen) / G."""
    w, wt = a.weights()
    g = float(w.sum() + wt)
    return math.sqrt(K_B * (temp_c + 273.15) / a.seen_from_top()) / g / lsb_v()


def evaluate(sizes: dict[str, dict], cond: Condition, par: dict[str, float],
             coeffs: dict[str, float], k: float, kick_top_f: float) -> tuple[dict, list[Bound]]:
    """Every figure and bound of the array at one condition."""
    m = mim(cond.corner)
    dac = array_of(sizes, m, par)                               # the DAC alone on top
    loaded = array_of(sizes, m, par, COMPARATOR_INPUT_F)       # with the comparator's input
    w, wt = loaded.weights()
    dnl, inl = dnl_inl(w)
    carry = carry_code()                                         # code 127: the 127 -> 128 width
    wraps = [c for c in wrap_codes() if c != carry]              # the other 16-code wraps
    fig: dict = {
        "mim": {"ca_f_per_um2": _r(m.ca), "dw_um": _r(m.dw)},
        "unit_f": _r(m.cap(sizes["CB0"]["w"], sizes["CB0"]["l"])),
        "bridge_f": _r(dac.bridge),
        "bridge_ideal_f": _r(bridge_for_carry(sizes["CB0"]["w"], m, par)),
        "top_plate_f": _r(dac.seen_from_top()),
        "top_plate_with_comparator_f": _r(loaded.seen_from_top()),
        "gain": _r(float(w.sum() + wt)),
        "ktc_lsb": _r(ktc_input_lsb(loaded, cond.temp_c)),
        "systematic": {"dnl_max_abs_lsb": _r(float(np.abs(dnl).max())), "inl_max_abs_lsb": _r(float(np.abs(inl).max())),
                       "dnl_carry_127_128_lsb": _r(float(dnl[carry - 1])),
                       "dnl_other_wraps_max_abs_lsb": _r(float(max(abs(dnl[c - 1]) for c in wraps)))},
        "mismatch": {},
    }
    lim_d, lim_i = row_limit_lsb("dnl"), row_limit_lsb("inl")
    bl = [Bound("ktc", fig["ktc_lsb"], KTC_SHARE_LSB, None, "LSB", f"{KTC_SHARE_LSB:g} LSB of the input-referred noise"),
          Bound("systematic dnl", fig["systematic"]["dnl_max_abs_lsb"], SYSTEMATIC_SHARE_LSB * lim_d, None, "LSB",
                f"{SYSTEMATIC_SHARE_LSB:g} of the dnl row's {lim_d:g} LSB"),
          Bound("systematic inl", fig["systematic"]["inl_max_abs_lsb"], SYSTEMATIC_SHARE_LSB * lim_i, None, "LSB",
                f"{SYSTEMATIC_SHARE_LSB:g} of the inl row's {lim_i:g} LSB"),
          Bound("top plate", fig["top_plate_f"], None, kick_top_f, "F",
                "at least the top plate the comparator's kickback budget assumed")]
    if cond == spec.typical():
        bl.append(Bound("carry dnl", _r(abs(float(dnl[carry - 1]))), CARRY_LIMIT_LSB, None, "LSB",
                        "|DNL| at the mid-code carry at typical: the bridge re-centred on it"))
    for model, a in coeffs.items():
        s_d, s_i = linearity_sigma(loaded, device_sigmas(sizes, m, a))
        margin_d, margin_i = sigma_margin(dnl, s_d, lim_d), sigma_margin(inl, s_i, lim_i)
        fig["mismatch"][model] = {
            "unit_sigma_pct": _r(100 * a / math.sqrt((sizes["CB0"]["w"] + m.dw) * (sizes["CB0"]["l"] + m.dw))),
            "dnl_sigma_carry_127_128_lsb": _r(float(s_d[carry - 1])),
            "dnl_sigma_other_wraps_max_lsb": _r(float(max(s_d[c - 1] for c in wraps))),
            "dnl_sigma_max_lsb": _r(float(s_d.max())), "dnl_sigma_max_code": int(np.argmax(s_d)) + 1,
            "inl_sigma_max_lsb": _r(float(s_i.max())), "inl_sigma_max_code": int(np.argmax(s_i)) + 1,
            "dnl_margin_sigma": _r(margin_d), "inl_margin_sigma": _r(margin_i),
        }
        if model == SIGN_OFF_MODEL:
            why = f"sigmas to the row's limit after the systematic part, at least k_sigma (yield {1 - YIELD_MISS:g})"
            bl += [Bound("dnl margin", _r(margin_d), None, k, "sigma", why),
                   Bound("inl margin", _r(margin_i), None, k, "sigma", why)]
    fig["bounds"] = {b.name: {"value": b.value, "max": b.high, "min": None if b.low is None else _r(b.low),
                              "unit": b.unit, "ok": b.ok} for b in bl}
    return fig, bl


def carry_code() -> int:
    """The mid-code carry 127 -> 128: the width of code 2^(N-1) - 1, where every bit changes."""
    return 2 ** (n_bits() - 1) - 1


def carry_dnl(a: Array) -> float:
    """DNL at the mid-code carry (LSB) of an array's weights."""
    dnl, _ = dnl_inl(a.weights()[0])
    return float(dnl[carry_code() - 1])


def bridge_for_carry(unit_um: float, m: Mim, par: dict) -> float:
    """The drawn bridge capacitance (F) that puts the carry's DNL at 0 at MIM parameters m, with
    every parasitic of `par`, the plates' couplings to top and topl included (bisection; the
    carry's DNL falls as the bridge grows, which makes every bit on topl heavier). Without plate
    couplings this is the closed form bridge_ideal_f, whose exact binary weights give DNL 0 at
    every code."""
    base = array_of(sizes_for(unit_um, unit_um), m, par)
    guess = bridge_ideal_f(m.cap(unit_um), par["c_p_f"] + sum(base.to_topl), par["c_tl_f"])
    lo, hi = 0.5 * guess, 2.0 * guess
    f = lambda cb: carry_dnl(dataclasses.replace(base, bridge=cb))   # noqa: E731
    if not f(lo) > 0 > f(hi):
        raise SizingError(f"no bridge between {lo:.4g} and {hi:.4g} F puts the carry's DNL at 0 "
                          f"({f(lo):.3g} and {f(hi):.3g} LSB there)")
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if f(mid) > 0 else (lo, mid)
    return 0.5 * (lo + hi)


CARRY_LIMIT_LSB = 0.1    # |DNL| at the mid-code carry on the extracted view at typical (issue 13:
#                          the carry re-centred); the rest of the systematic share is for what the
#                          bridge cannot re-centre (bits made unequal by their neighbours' fringe,
#                          C_P not following the MIM at hh and ll)
BRIDGE_SEARCH_STEPS = 6  # grid steps either side of the ideal W = L searched for the bridge


def bridge_choices(w_exact: float) -> list[tuple[float, float]]:
    """(W, L) on the grid near a square of side w_exact: squares and W = L - one grid step, so that
    the bridge can move by half a grid step's capacitance (about 0.03 LSB at the wraps)."""
    base = math.floor(w_exact / GRID_UM + 1e-9)
    out = []
    for k in range(base - BRIDGE_SEARCH_STEPS, base + BRIDGE_SEARCH_STEPS + 1):
        w = on_grid(k * GRID_UM)
        out += [(w, w), (w, on_grid((k + 1) * GRID_UM))]
    for w, l in out:
        if not (MIM_RANGE_UM[0] <= w <= MIM_RANGE_UM[1] and MIM_RANGE_UM[0] <= l <= MIM_RANGE_UM[1]):
            raise SizingError(f"bridge {w} x {l} um outside the generator's {MIM_RANGE_UM}")
    return out


def systematic_worst(unit_um: float, bridge: tuple[float, float], par: dict, conds: list[Condition]) -> tuple[float, str]:
    """The largest nominal |DNL| or |INL| (LSB) over the conditions, and where, for a bridge."""
    worst, where = -1.0, ""
    for c in conds:
        dnl, inl = dnl_inl(array_of(sizes_for(unit_um, bridge), mim(c.corner), par).weights()[0])
        x = float(max(np.abs(dnl).max(), np.abs(inl).max()))
        if x > worst:
            worst, where = x, c.name
    return worst, where


def derive_bridge(unit_um: float, par: dict, conds: list[Condition] | None = None) -> dict:
    """The bridge: the capacitance that puts the carry's DNL at 0 at the nominal capacitor
    parameters (typical's section) with every parasitic given (bridge_for_carry, for the record),
    then the drawn (W, L) on the grid (bridge_choices) chosen by two rules in turn:
      1. the carry's DNL at typical within CARRY_LIMIT_LSB (if no choice has it: the smallest);
      2. among those, the smallest systematic |DNL| or |INL| over the conditions (hh and ll
         included): the carry at tt is not centred at the cost of the capacitor corners.
    Returns the choice's figures: the carry's DNL and the first wrap's at typical, the worst."""
    conds = conditions() if conds is None else conds
    m = mim(spec.typical().corner)
    ideal = bridge_for_carry(unit_um, m, par)
    w_exact = m.side_for(ideal)
    scored = []
    for bw, bl in bridge_choices(w_exact):
        carry = carry_dnl(array_of(sizes_for(unit_um, (bw, bl)), m, par))
        worst, where = systematic_worst(unit_um, (bw, bl), par, conds)
        scored.append({"w": bw, "l": bl, "carry": carry, "worst": worst, "where": where})
    inside = [x for x in scored if abs(x["carry"]) <= CARRY_LIMIT_LSB]
    pick = (min(inside, key=lambda x: (x["worst"], abs(x["carry"]))) if inside
            else min(scored, key=lambda x: abs(x["carry"])))
    drawn = m.cap(pick["w"], pick["l"])
    d = (drawn + par["c_tl_f"]) / (ideal + par["c_tl_f"]) - 1.0   # as the network sees it
    dnl, _ = dnl_inl(array_of(sizes_for(unit_um, (pick["w"], pick["l"])), m, par).weights()[0])
    return {"ideal_f": ideal,
            "closed_form_f": bridge_ideal_f(m.cap(unit_um), par["c_p_f"] + sum(plate_couplings(par)[1]), par["c_tl_f"]),
            "w_exact_um": w_exact, "w_um": pick["w"], "l_um": pick["l"], "drawn_f": drawn, "relative_error": d,
            "wrap_dnl_linear_lsb": wrap_dnl_linear(d), "carry_dnl_lsb": float(dnl[carry_code() - 1]),
            "carry_limit_lsb": CARRY_LIMIT_LSB, "carry_within_limit": bool(inside),
            "wrap_dnl_exact_lsb": float(dnl[wrap_codes()[0] - 1]),
            "systematic_worst_lsb": pick["worst"], "systematic_worst_at": pick["where"],
            "choices": len(scored), "choices_with_carry_within_limit": len(inside)}


def split_table(n: int | None = None) -> list[dict]:
    """Every split of N bits with L on the bridged side (1 .. N-1): the units it takes (MSB side
    2^(N-L) - 1, bridged side 2^L with its termination), the bridge's DNL sensitivity at the wraps
    per relative error ((2^L - 1)^2 / 2^L), and the wraps' count. Fewest units wins (area, top
    plate, switch drive); a tie goes to the smaller sensitivity."""
    n = n_bits() if n is None else n
    return [{"l_bits": l, "units": 2 ** (n - l) - 1 + 2 ** l, "bridge_sensitivity_lsb": _r((2 ** l - 1) ** 2 / 2 ** l),
             "wraps": 2 ** (n - l) - 1} for l in range(1, n)]


def best_split(n: int | None = None) -> int:
    return min(split_table(n), key=lambda r: (r["units"], r["bridge_sensitivity_lsb"]))["l_bits"]


def design_at(unit_um: float, par: dict[str, float] | None = None) -> tuple[dict[str, dict], dict]:
    """Sizes for a unit: the bridge derived from C_P (given, else estimated for that unit)."""
    par = parasitic_estimate(unit_um) if par is None else par
    br = derive_bridge(unit_um, par)
    return sizes_for(unit_um, (br["w_um"], br["l_um"])), br


def worst_over(unit_um: float, conds: list[Condition], coeffs: dict[str, float], k: float,
               kick_top_f: float) -> dict[str, float]:
    """Worst figures over the conditions for a unit (estimated parasitics): kT/C, systematic
    |DNL| and |INL|, the smallest top plate, and the smaller margin under each model."""
    sizes, _ = design_at(unit_um)
    out = {"ktc": 0.0, "systematic": 0.0, "top_plate": math.inf, **{m: math.inf for m in coeffs}}
    for c in conds:
        fig, _ = evaluate(sizes, c, parasitic_estimate(unit_um), coeffs, k, kick_top_f)
        out["ktc"] = max(out["ktc"], fig["ktc_lsb"])
        out["systematic"] = max(out["systematic"], fig["systematic"]["dnl_max_abs_lsb"],
                                fig["systematic"]["inl_max_abs_lsb"])
        out["top_plate"] = min(out["top_plate"], fig["top_plate_f"])
        for m in coeffs:
            mm = fig["mismatch"][m]
            out[m] = min(out[m], mm["dnl_margin_sigma"], mm["inl_margin_sigma"])
    return out


UNIT_SEARCH_MAX_UM = 28.0   # the bridge, a little larger than the unit, stays within the generator


def smallest_unit(ok, lo: float = MIM_RANGE_UM[0], hi: float = UNIT_SEARCH_MAX_UM) -> float | None:
    """The smallest W = L on the grid in [lo, hi] for which ok(W) holds (ok rises with W):
    bisection on the grid; None if even hi fails."""
    if ok(lo):
        return lo
    if not ok(hi):
        return None
    a, b = round(lo / GRID_UM), round(hi / GRID_UM)
    while b - a > 1:
        mid = (a + b) // 2
        a, b = (a, mid) if ok(mid * GRID_UM) else (mid, b)
    return on_grid(b * GRID_UM)


def unit_figures(conds: list[Condition], coeffs: dict[str, float], k: float, kick_top_f: float) -> dict:
    """The smallest W = L unit that meets each bound at every condition (estimated parasitics),
    beside the unit chosen: kT/C, the systematic share, the comparator's kickback top plate, and
    the dnl/inl margin under each mismatch model."""
    def worst(w: float, models: dict[str, float] | None = None) -> dict[str, float]:
        return worst_over(w, conds, {} if models is None else models, k, kick_top_f)
    lim = min(row_limit_lsb("dnl"), row_limit_lsb("inl"))
    smallest = {
        "ktc": smallest_unit(lambda w: worst(w)["ktc"] <= KTC_SHARE_LSB),
        "systematic": smallest_unit(lambda w: worst(w)["systematic"] <= SYSTEMATIC_SHARE_LSB * lim),
        "kickback_top_plate": smallest_unit(lambda w: worst(w)["top_plate"] >= kick_top_f),
        **{f"matching_{m}": smallest_unit(lambda w, m=m, a=a: worst(w, {m: a})[m] >= k) for m, a in coeffs.items()},
    }
    signed = [v for key, v in smallest.items() if not key.startswith("matching_") or key.endswith(SIGN_OFF_MODEL)]
    return {"unit_um": UNIT_UM, "smallest_um": smallest,
            "smallest_meeting_all_um": None if None in signed else max(signed),
            "why": f"{UNIT_UM:g} x {UNIT_UM:g} um (the lead's choice) meets every bound with margin at every "
                   "condition; the smallest unit for each bound is listed (None: not met up to "
                   f"{UNIT_SEARCH_MAX_UM:g} um). The margin above the smallest leaves room for a C_P larger "
                   "than estimated and a top plate for the kickback. Signed off on the specification's "
                   "models (combined); under libs.ref's 2.8 %um the margin is stated, not signed off."}


# ---------------------------------------------------------------------------------------------
# The run and the file
# ---------------------------------------------------------------------------------------------
PARASITIC_KEYS = ("c_p_f", "c_tl_f", "c_top_f", "to_top_f", "to_topl_f")


def _r6(x: float) -> float:
    """6 significant digits: the parasitics as kept, fine enough for the carry (4 digits of b7's
    15.9 fF coupling to top leave 4 aF, 0.0017 LSB at code 127)."""
    return float(f"{x:.6g}")


def rounded_parasitics(par: dict) -> dict:
    """The parasitics as the yaml keeps them (6 digits, the plates' couplings a mapping each):
    a re-run from the yaml gives the same text."""
    return {k: ({p: _r6(float(x)) for p, x in v.items()} if isinstance(v, dict) else _r6(float(v)))
            for k, v in par.items() if k != "netlist"}


def previous_extracted(params_file: Path) -> dict | None:
    """Extracted parasitics kept in an earlier params file (so a re-run keeps the layout's)."""
    if not Path(params_file).is_file():
        return None
    doc = yaml.safe_load(Path(params_file).read_text()) or {}
    ex = ((doc.get("sizing") or {}).get("parasitics") or {}).get("extracted")
    if ex is None:
        return None
    if not isinstance(ex, dict) or set(ex) != {*PARASITIC_KEYS, "netlist"}:
        raise SizingError(f"{params_file}: sizing.parasitics.extracted is garbled (needs {list(PARASITIC_KEYS)} "
                          "and netlist)")
    try:
        out = {k: float(ex[k]) for k in ("c_p_f", "c_tl_f", "c_top_f")}
        for k in ("to_top_f", "to_topl_f"):
            out[k] = dict(zip(PLATE_NAMES, plate_couplings({k: ex[k]})[0 if k == "to_top_f" else 1]))
        return out | {"netlist": str(ex["netlist"])}
    except (KeyError, TypeError, ValueError):
        raise SizingError(f"{params_file}: sizing.parasitics.extracted is garbled") from None


def run(extracted: dict | None = None, conds: list[Condition] | None = None,
        topology_file: Path = TOPOLOGY_FILE, with_unit_search: bool = True) -> tuple[dict, list[str]]:
    """Derive every figure; the params document and the bounds missed."""
    if best_split() != L_BITS:
        raise SizingError(f"the split with the fewest units is {best_split()} bits bridged, not L_BITS {L_BITS}")
    coeffs = mismatch_coefficients()
    k = k_sigma()
    kick_top_f = comparator_kickback_top_plate_f()
    estimate = parasitic_estimate(UNIT_UM)
    par = {kk: extracted[kk] for kk in PARASITIC_KEYS} if extracted else estimate
    sizes, bridge = design_at(UNIT_UM, par)
    check_sizes(sizes, topology_file)
    conds = conditions() if conds is None else conds
    violations: list[str] = []
    per_cond = {}
    for c in conds:
        fig, bl = evaluate(sizes, c, par, coeffs, k, kick_top_f)
        per_cond[c.name] = fig
        violations += [f"{c.name}: {b.text()}" for b in bl if not b.ok]
    sizing = {
        "written_by": "cdac/cdac_sizing.py",
        "lsb_v": _r(lsb_v()),
        "split": {"l_bits": L_BITS, "m_bits": n_bits() - L_BITS, "table": split_table()},
        "parasitics": {
            "used": "extracted" if extracted else "estimate",
            "estimate": {kk: _r(v) for kk, v in estimate.items()},
            "extracted": None if not extracted else {**rounded_parasitics(extracted),
                                                     "netlist": str(extracted["netlist"])},
            "comparator_input_f_assumed": COMPARATOR_INPUT_F,
        },
        "bridge": {kk: _r(v) if isinstance(v, float) else v for kk, v in bridge.items()},
        "budget": {"ktc_share_lsb": KTC_SHARE_LSB, "systematic_share_lsb": SYSTEMATIC_SHARE_LSB,
                   "yield_miss": YIELD_MISS, "k_sigma": _r(k), "sign_off_mismatch_model": SIGN_OFF_MODEL,
                   "mismatch_coefficients": {kk: _r(v) for kk, v in coeffs.items()},
                   "comparator_kickback_top_plate_f": kick_top_f,
                   "why": {"ktc": "input-referred kT/C at most 0.1 LSB rms: beside the quantization noise (0.29 LSB "
                                  "rms) it costs under 0.09 bit of ENOB and blurs a code edge by a tenth of dnl's 1 LSB",
                           "systematic": "the nominal weights' |DNL| and |INL| (grid rounding of the bridge, C_P not "
                                         "tracking the MIM at hh/ll) within a quarter of the rows' limit; the rest for "
                                         "mismatch and the transistor-level conversions",
                           "margin": "sigmas from the nominal to the limit at the worst code: at least k_sigma, so that "
                                     "all 40 Monte Carlo samples pass at every code with 99 % (union bound)",
                           "top_plate": "the DAC's own top plate at least the comparator's kickback assumption"}},
        "top_plate_f": {c: f["top_plate_f"] for c, f in per_cond.items()},
        "top_plate_note": "the DAC's own capacitance seen from top (array through the bridge, top's parasitics), "
                          "without the comparator: for its kickback budget and the sampling switch's settling",
        "conditions": per_cond,
        "violations": violations,
    }
    if with_unit_search:
        sizing["unit"] = unit_figures(conds, coeffs, k, kick_top_f)
    return {"devices": sizes, "sizing": sizing}, violations


HEADER = ("# Capacitor DAC sizes. Written by cdac_sizing.py (do not edit by hand: run\n"
          "# `python -m cdac.cdac_sizing`). Units: um for w and l of one MIM unit; m = units in parallel\n"
          "# (each unit drawn on its own in the layout). The sizing section holds the figures (F, LSB).\n")


def _yaml_float(x: float) -> str:
    """YAML's own text of a float (4.0, 4.24): reads back as a number."""
    return yaml.safe_dump(float(x)).splitlines()[0]


def dump(doc: dict) -> str:
    """The yaml text: one device a line (the form the project reads and its patches diff)."""
    devices = [f"  {n}: {{model: {d['model']}, w: {_yaml_float(d['w'])}, l: {_yaml_float(d['l'])}, m: {int(d['m'])}}}"
               for n, d in doc["devices"].items()]
    sizing = yaml.safe_dump({"sizing": doc["sizing"]}, sort_keys=False) if "sizing" in doc else ""
    return "\n".join([HEADER.rstrip("\n"), "devices:", *devices]) + "\n" + sizing


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="fail if the params file differs from what is written")
    ap.add_argument("--out", type=Path, default=PARAMS_FILE, help="params file to write or check")
    ap.add_argument("--extracted", type=Path, default=None, help="PEX netlist: C_P from its C elements at topl")
    ap.add_argument("--estimate", action="store_true", help="use the estimated parasitics, dropping extracted ones")
    a = ap.parse_args(argv)
    try:
        if a.extracted is not None:
            shown = a.extracted.resolve()
            shown = shown.relative_to(paths.ROOT) if shown.is_relative_to(paths.ROOT) else shown
            # the figures as the yaml keeps them (4 digits): a re-run from the yaml gives the same text
            extracted = {**rounded_parasitics(extracted_parasitics(a.extracted)), "netlist": str(shown)}
        else:
            extracted = None if a.estimate else previous_extracted(a.out)
        doc, violations = run(extracted)
    except (SizingError, spec.SpecError) as e:
        print(f"cdac_sizing: FAIL: {e}", file=sys.stderr)
        return 1
    text = dump(doc)
    work = paths.run_dir("sizing", CELL)
    (work / "last_params.yaml").write_text(text)
    for cname, c in doc["sizing"]["conditions"].items():
        for bname, b in c["bounds"].items():
            lim = f"max {b['max']}" if b["max"] is not None else f"min {b['min']}"
            print(f"{cname:8s} {bname:16s} {b['value']} {b['unit']} {lim} {'ok' if b['ok'] else 'MISSED'}")
    s = doc["sizing"]
    b = s["bridge"]
    print(f"bridge: carry at 0 with {b['ideal_f']:.4g} F; drawn W x L = {b['w_um']} x {b['l_um']} um: carry DNL "
          f"{b['carry_dnl_lsb']:.3g} LSB at typical, systematic worst {b['systematic_worst_lsb']:.3g} LSB "
          f"({b['systematic_worst_at']}); parasitics {s['parasitics']['used']}")
    return cellflow.write_or_check("cdac.cdac_sizing", a.out, text, a.check, work / "last_params.yaml", violations)


if __name__ == "__main__":
    sys.exit(main())
