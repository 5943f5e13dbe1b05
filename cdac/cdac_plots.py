"""DNL and INL against code as small SVG files, written by hand (no plotting package needed).

plot_linearity(results, out, title) draws every series of `results` (keyed by name: each
condition, the Monte Carlo worst, ...) on one set of axes a row, with the rows' limits from the
specification (dnl, inl: +-max_abs_lsb) as dashed lines. A file larger than MAX_BYTES is refused:
these plots are committed beside the report.
"""
from __future__ import annotations

import html
import math
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

from .cdac_sar import Linearity, limit

MAX_BYTES = 100_000
PALETTE = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#e377c2", "#17becf",
           "#7f7f7f", "#bcbd22")
DASHES = ("", "6,3", "2,2")
# geometry of one panel (px)
WIDTH, PLOT_W, PLOT_H, LEFT, TOP = 840, 765, 220, 55, 30
DX = PLOT_W / 255          # one code


def _series(codes: np.ndarray, values: np.ndarray, y_of) -> str:
    """An SVG path through (code, value): absolute points rounded to 0.1 px, written relative."""
    xs = [round(10 * (LEFT + DX * c)) for c in codes]
    ys = [round(10 * y_of(v)) for v in values]
    parts = [f"M{xs[0] / 10:g},{ys[0] / 10:g}l"]
    parts += [f"{(xs[i] - xs[i - 1]) / 10:g},{(ys[i] - ys[i - 1]) / 10:g}" for i in range(1, len(xs))]
    return parts[0] + " ".join(parts[1:])


def _panel(results: Mapping[str, Linearity], row: str, y0: float) -> list[str]:
    lim = limit(row)
    data = {name: (getattr(lin, f"{row}_codes"), np.asarray(getattr(lin, row), dtype=float))
            for name, lin in results.items()}
    for name, (_, v) in data.items():
        if not np.all(np.isfinite(v)):
            raise ValueError(f"{name}: {row.upper()} holds a non-finite value: nothing to plot")
    peak = max([lim] + [float(np.max(np.abs(v))) for _, v in data.values()])
    span = math.ceil(peak * 1.15 * 4) / 4            # symmetric y range, a multiple of 0.25 LSB

    def y_of(v: float) -> float:
        return y0 + TOP + PLOT_H / 2 - v / span * PLOT_H / 2
    out = [f'<text x="{LEFT}" y="{y0 + TOP - 8}" font-weight="bold">{row.upper()} (LSB)</text>',
           f'<rect x="{LEFT}" y="{y0 + TOP}" width="{PLOT_W}" height="{PLOT_H}" fill="none" stroke="#000"/>']
    for t in (-span, -span / 2, 0.0, span / 2, span):
        y = y_of(t)
        out.append(f'<line x1="{LEFT - 4}" y1="{y:.1f}" x2="{LEFT + PLOT_W}" y2="{y:.1f}" stroke="#ddd"/>'
                   f'<text x="{LEFT - 6}" y="{y + 4:.1f}" text-anchor="end">{t:+.2f}</text>')
    for c in (1, 64, 128, 192, 255):
        x = LEFT + DX * c
        out.append(f'<line x1="{x:.1f}" y1="{y0 + TOP}" x2="{x:.1f}" y2="{y0 + TOP + PLOT_H + 4}" stroke="#ddd"/>'
                   f'<text x="{x:.1f}" y="{y0 + TOP + PLOT_H + 16}" text-anchor="middle">{c}</text>')
    for v in (lim, -lim):
        out.append(f'<line x1="{LEFT}" y1="{y_of(v):.1f}" x2="{LEFT + PLOT_W}" y2="{y_of(v):.1f}" '
                   f'stroke="#000" stroke-dasharray="8,4"/>')
    out.append(f'<text x="{LEFT + PLOT_W - 4}" y="{y_of(lim) - 4:.1f}" text-anchor="end">limit |{row.upper()}| &lt; '
               f'{lim:g} LSB</text>')
    for i, (name, (codes, v)) in enumerate(data.items()):
        dash = DASHES[(i // len(PALETTE)) % len(DASHES)]
        out.append(f'<path d="{_series(codes, v, y_of)}" fill="none" stroke="{PALETTE[i % len(PALETTE)]}" '
                   f'stroke-width="1"{f" stroke-dasharray={chr(34)}{dash}{chr(34)}" if dash else ""}/>')
    out.append(f'<text x="{LEFT + PLOT_W / 2}" y="{y0 + TOP + PLOT_H + 30}" text-anchor="middle">code</text>')
    return out


def plot_linearity(results: Mapping[str, Linearity], out: Path, title: str,
                   rows: Sequence[str] = ("dnl", "inl")) -> Path:
    """Write `out` (.svg): one panel a row (DNL and INL by default; rows=("dnl",) for DNL alone),
    every series of `results` on each, a legend below. Returns `out`."""
    out = Path(out)
    if out.suffix.lower() != ".svg":
        raise ValueError(f"{out}: the plot is written as SVG")
    if not results:
        raise ValueError("no results to plot")
    if not rows or any(r not in ("dnl", "inl") for r in rows):
        raise ValueError(f"rows must be dnl and/or inl, not {rows!r}")
    panel_h = TOP + PLOT_H + 40
    per_line = 4
    legend_h = 18 * math.ceil(len(results) / per_line) + 10
    height = 30 + panel_h * len(rows) + legend_h
    body = [f'<text x="{WIDTH / 2}" y="20" text-anchor="middle" font-size="14" font-weight="bold">'
            f'{html.escape(title)}</text>']
    for k, row in enumerate(rows):
        body += _panel(results, row, 30 + k * panel_h)
    y = 30 + panel_h * len(rows) + 10
    for i, name in enumerate(results):
        x = LEFT + (i % per_line) * (PLOT_W / per_line)
        yy = y + 18 * (i // per_line)
        dash = DASHES[(i // len(PALETTE)) % len(DASHES)]
        body.append(f'<line x1="{x:.0f}" y1="{yy}" x2="{x + 24:.0f}" y2="{yy}" stroke="{PALETTE[i % len(PALETTE)]}" '
                    f'stroke-width="2"{f" stroke-dasharray={chr(34)}{dash}{chr(34)}" if dash else ""}/>'
                    f'<text x="{x + 30:.0f}" y="{yy + 4}">{html.escape(name)}</text>')
    svg = (f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{height}" '
           f'viewBox="0 0 {WIDTH} {height}" font-family="sans-serif" font-size="11">\n'
           f'<rect width="100%" height="100%" fill="#fff"/>\n' + "\n".join(body) + "\n</svg>\n")
    if len(svg.encode()) > MAX_BYTES:
        raise ValueError(f"{out}: the plot would be {len(svg.encode())} bytes, more than {MAX_BYTES}: "
                         "plot fewer series")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(svg)
    return out
