"""A behavioural SAR loop on the DAC's weights: code edges, DNL and INL, judged against the rows.

A model of the converter, not a signed-off block: the weights (cdac_benches.Weights), an ideal
comparator with a stated offset, ideal switches. The input is sampled on every bottom plate (the
eight bits and the termination unit, with the top plate at the common mode), so after sampling
the top plate sits at -vin * G with G = sum(w_0..w_7) + w_term. Bit k = 7..0 is tried by raising
its plate to vref: top = vref * sum(kept and tried w) - vin * G; the comparator (inp on top, inn
at the common mode) reads high when top > offset, and then the bit is dropped.

The conversion is monotone in vin for any positive weights (at the first bit where two inputs'
decisions differ, the larger input keeps it), so each transition k-1 -> k (k = 1..255) is found
by bisection on vin over [-vref, 2 vref] with a fixed count of halvings (ITERATIONS = 40:
3 vref / 2**40 = 1.6e-12 V, below 1e-9 LSB). A missing code has zero width (DNL = -1).

DNL per code 1..254: its width over the average width (last transition minus first, over 254),
minus 1. INL per transition code 1..255 against the end-point line through the first and last
transitions: (T_k - T_1) / average width - (k - 1), so INL is 0 at codes 1 and 255.

An offset moves every transition by -offset / G alike, so DNL and INL do not move (tested). The
offset used is the comparator's sign-off worst |offset|, 0.689 mV (comparator_report.md, run
signoff@56ff583, extracted, ff 70 C sample 32): OFFSET_V.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Mapping, Sequence

import numpy as np

from yokeshift import checks, spec

from .cdac_benches import BITS, DeadDut, Weights, check_alive

OFFSET_V = 0.69e-3            # the comparator's sign-off worst |offset| (0.689 mV), see above
ITERATIONS = 40               # halvings of the 3 vref search range: 1.6e-12 V resolution
CODES = 2 ** BITS             # 256
ROWS = ("dnl", "inl")


@dataclass
class Linearity:
    dnl: np.ndarray           # LSB, codes 1..254 (dnl_codes)
    inl: np.ndarray           # LSB, transition codes 1..255 (inl_codes), end-point line
    dnl_codes: np.ndarray
    inl_codes: np.ndarray
    label: str = ""

    def dnl_at(self, code: int) -> float:
        return float(self.dnl[_index(self.dnl_codes, code, "DNL")])

    def inl_at(self, code: int) -> float:
        return float(self.inl[_index(self.inl_codes, code, "INL")])


def _index(codes: np.ndarray, code: int, what: str) -> int:
    i = np.flatnonzero(codes == code)
    if i.size != 1:
        raise ValueError(f"{what} has no code {code} (codes {codes[0]}..{codes[-1]})")
    return int(i[0])


def convert(weights: Weights, vin: np.ndarray, offset_v: float = OFFSET_V) -> np.ndarray:
    """The SAR's output code for each input voltage (vectorized over vin)."""
    vref = spec.supply_v("vref")
    w = np.asarray(weights.bits, dtype=float)
    gain = float(w.sum() + weights.term)
    vin = np.asarray(vin, dtype=float)
    code = np.zeros(vin.shape, dtype=int)
    dac = np.zeros(vin.shape)
    for k in range(BITS - 1, -1, -1):
        trial = dac + vref * w[k]
        keep = trial - vin * gain <= offset_v     # comparator low: the DAC is not above the input
        dac = np.where(keep, trial, dac)
        code += keep.astype(int) << k
    return code


def edges(weights: Weights, offset_v: float = OFFSET_V, iterations: int = ITERATIONS) -> np.ndarray:
    """Input voltage of every transition k-1 -> k, k = 1..255 (array of 255), by bisection."""
    check_alive(weights)
    if iterations < 1:
        raise ValueError("iterations must be a positive count")
    vref = spec.supply_v("vref")
    k = np.arange(1, CODES)
    lo, hi = np.full(k.shape, -vref), np.full(k.shape, 2 * vref)
    if np.any(convert(weights, lo, offset_v) >= k) or np.any(convert(weights, hi, offset_v) < k):
        raise ValueError(f"{weights.label}: the transitions are not within [-vref, 2 vref] (offset {offset_v:g} V)")
    for _ in range(iterations):
        mid = (lo + hi) / 2
        up = convert(weights, mid, offset_v) >= k
        hi, lo = np.where(up, mid, hi), np.where(up, lo, mid)
    return (lo + hi) / 2


def dnl_inl(weights: Weights, offset_v: float = OFFSET_V, iterations: int = ITERATIONS) -> Linearity:
    """DNL (codes 1..254) and end-point INL (codes 1..255) in LSB from the code edges."""
    t = edges(weights, offset_v, iterations)
    avg = (t[-1] - t[0]) / (CODES - 2)
    if not (math.isfinite(avg) and avg > 0):
        raise DeadDut(f"{weights.label}: first and last transitions coincide: no codes")
    dnl = np.diff(t) / avg - 1.0
    inl = (t - t[0]) / avg - np.arange(CODES - 1)
    return Linearity(dnl, inl, np.arange(1, CODES - 1), np.arange(1, CODES), weights.label)


def worst(values: Sequence[Linearity]) -> Linearity:
    """Per code, the value of largest magnitude over `values`, sign kept (the first on a tie)."""
    if not values:
        raise ValueError("no linearity to take the worst of")
    first = values[0]
    for v in values[1:]:
        if not (np.array_equal(v.dnl_codes, first.dnl_codes) and np.array_equal(v.inl_codes, first.inl_codes)):
            raise ValueError(f"{v.label}: codes differ from {first.label}'s")

    def pick(arrays: list[np.ndarray]) -> np.ndarray:
        a = np.vstack(arrays)
        if not np.all(np.isfinite(a)):
            raise ValueError("a linearity holds a non-finite value")
        return a[np.argmax(np.abs(a), axis=0), np.arange(a.shape[1])]
    return Linearity(pick([v.dnl for v in values]), pick([v.inl for v in values]), first.dnl_codes.copy(),
                     first.inl_codes.copy(), "worst of " + ", ".join(v.label or "?" for v in values))


def limit(row: str) -> float:
    """max_abs_lsb of the specification's row dnl or inl."""
    if row not in ROWS:
        raise ValueError(f"row must be one of {ROWS}, not {row!r}")
    return float(spec.row(row)["max_abs_lsb"])


def failing_codes(lin: Linearity, row: str) -> list[int]:
    """Codes where |value| < the row's limit does not hold (NaN fails too)."""
    values, codes = (lin.dnl, lin.dnl_codes) if row == "dnl" else (lin.inl, lin.inl_codes)
    lim = limit(row)
    return [int(c) for c, x in zip(codes, values) if not abs(x) < lim]


def first_code(results: Mapping[str, Linearity], row: str) -> int:
    """The code of the first entry of `row` in every result; ValueError unless each result's codes
    run one by one from that code (the judge names an entry by first + its place in the list)."""
    firsts = set()
    for name, lin in results.items():
        codes = np.asarray(getattr(lin, f"{row}_codes"))
        values = getattr(lin, row)
        if codes.ndim != 1 or codes.size == 0 or len(values) != codes.size:
            raise ValueError(f"{name}: {row.upper()} has {len(values)} values for {codes.size} codes")
        if not np.array_equal(codes, np.arange(codes[0], codes[0] + codes.size)):
            raise ValueError(f"{name}: {row.upper()} codes are not consecutive: cannot name a code")
        firsts.add(int(codes[0]))
    if len(firsts) > 1:
        raise ValueError(f"{row.upper()} codes start at different codes {sorted(firsts)} across results")
    return firsts.pop() if firsts else 0


def judge(results: Mapping[str, Linearity], required_conditions: Sequence[str] | None = None) -> dict[str, checks.Verdict]:
    """Rows dnl and inl: |x| < max_abs_lsb at every code of every result (keyed by condition, or
    by any name such as 'tt_27C sample 3'); a missing required condition fails. Each failing
    result's reason names its failing codes; a non-finite value is named by its result and code
    ('tt_27C sample 3 code 127: not a finite number'), as is the worst value (Verdict.where)."""
    out = {}
    for row in ROWS:
        lim = limit(row)
        # the verdict names a list entry by its code (not its place in the list): "tt_27C code 127"
        v = checks.judge_abs_max({name: [float(x) for x in getattr(lin, row)] for name, lin in results.items()},
                                 lim, required_conditions=required_conditions, unit="LSB",
                                 item="code", first=first_code(results, row))
        for name, lin in results.items():
            bad = failing_codes(lin, row)
            if bad:
                v.reasons.append(f"{name}: |{row.upper()}| < {lim:g} LSB fails at code(s) "
                                 + ", ".join(map(str, bad[:20])) + (" ..." if len(bad) > 20 else ""))
        v.passed = not v.reasons
        out[row] = v
    return out
