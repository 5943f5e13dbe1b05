"""The cdac's committed pictures, drawn with matplotlib (Agg: no display needed).

plot_linearity(figures, out) -> out (.svg)
    DNL and INL against code from the figures file (cdac_figures.yaml, or its document): one panel
    a row and a view (DNL and INL over schematic and extracted), one colour a condition, the same
    in every panel; solid where the row's figure is the worst per code over the nominal weights
    and the mismatch samples, dashed where it is the nominal weights alone. Which is which is read
    from each condition's run string ("... + 40 mismatch samples"), never guessed. Each panel
    marks its worst |value| with the value, the code and the condition, and the row's limits from
    the specification (+-max_abs_lsb) as dashed lines.

layout_picture(gds, png, meta=None) -> png (.png)
    The layout's MIM units as cdac_layout_check.read_layout(gds) reads them, coloured by bottom-
    plate net (b7..b0, bterm; the bridge; the dummies) and labelled, each bit's centroid and the
    array's centre marked (the common centroid), the top-plate tracks (top, topl) from the
    layout's metadata (`meta`, default the .json the layout script writes beside the gds), axes
    in um and a legend.

A file larger than MAX_BYTES is refused: these pictures are committed beside the report.
"""
from __future__ import annotations

import io
import math
import re
from pathlib import Path
from typing import Any, Mapping

import numpy as np

from .cdac_sar import limit

MAX_BYTES = 300_000
ROWS = ("dnl", "inl")
VIEWS = ("schematic", "extracted")
# one colour a condition (matplotlib's tab10 order); more conditions than colours is refused
PALETTE = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#e377c2", "#17becf",
           "#7f7f7f", "#bcbd22")
MC_RUN = re.compile(r"\+ (\d+) mismatch samples$")
SVG_SALT = "yokeshift"          # matplotlib's SVG ids from a fixed salt: the same figures, the same file

# the layout picture: a colour a bottom-plate net (bits MSB first), the bridge and the dummies
BIT_NETS = ("b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bterm")
BIT_COLOURS = ("#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b", "#e377c2", "#17becf",
               "#bcbd22")
BRIDGE_COLOUR, DUMMY_COLOUR = "#ffd700", "#d9d9d9"
TRACK_COLOURS = {"top": "#000000", "topl": "#6a3d9a"}


class FiguresError(ValueError):
    """The figures file cannot be read as the cdac's rows dnl and inl."""


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# --- DNL and INL ---------------------------------------------------------------------------------

def linearity_series(figures: Mapping[str, Any] | Path | str) -> dict[str, dict[str, dict[str, dict]]]:
    """{row: {view: {condition: {"codes", "values", "samples"}}}} from the figures document (or
    file): codes from 1 (DNL 254, INL 255 of them); samples = the mismatch samples the run string
    names (0: nominal weights only). FiguresError on a missing row or view, a garbled list or a
    run string that does not name its view and condition."""
    doc = figures
    if not isinstance(figures, Mapping):
        import yaml
        path = Path(figures)
        if not path.is_file():
            raise FiguresError(f"figures file not found: {path}")
        try:
            doc = yaml.safe_load(path.read_text())
        except yaml.YAMLError as e:
            raise FiguresError(f"{path}: garbled YAML: {e}") from None
    if not isinstance(doc, Mapping) or not isinstance(doc.get("rows"), Mapping):
        raise FiguresError("the figures document has no `rows` mapping")
    want = {"dnl": 254, "inl": 255}
    out: dict = {}
    for row in ROWS:
        views = (doc["rows"].get(row) or {}).get("views")
        if not isinstance(views, Mapping) or not views:
            raise FiguresError(f"rows.{row} has no views")
        for view, body in views.items():
            conds = (body or {}).get("conditions") if isinstance(body, Mapping) else None
            if not isinstance(conds, Mapping) or not conds:
                raise FiguresError(f"rows.{row}.views.{view} has no conditions")
            for cond, entry in conds.items():
                where = f"rows.{row}.views.{view}.conditions.{cond}"
                values = entry.get(f"{row}_lsb") if isinstance(entry, Mapping) else None
                run = entry.get("run") if isinstance(entry, Mapping) else None
                if not isinstance(values, list) or len(values) != want[row]:
                    raise FiguresError(f"{where}: {row}_lsb is not a list of {want[row]} values")
                try:
                    v = np.array([float(x) for x in values])
                except (TypeError, ValueError):
                    raise FiguresError(f"{where}: {row}_lsb holds a non-number") from None
                if not np.all(np.isfinite(v)):
                    raise FiguresError(f"{where}: {row}_lsb holds a non-finite value: nothing to plot")
                if not isinstance(run, str) or f" {view} {cond}" not in f" {run}":
                    raise FiguresError(f"{where}: run {run!r} does not name {view} {cond}")
                m = MC_RUN.search(run)
                out.setdefault(row, {}).setdefault(view, {})[cond] = {
                    "codes": np.arange(1, want[row] + 1), "values": v, "samples": int(m.group(1)) if m else 0}
    for row in ROWS:
        if set(out[row]) != set(out[ROWS[0]]):
            raise FiguresError(f"rows dnl and inl cover different views: {sorted(out['dnl'])}, {sorted(out['inl'])}")
    return out


def worst_point(series: Mapping[str, dict]) -> tuple[float, int, str]:
    """(signed value, code, condition) of the largest |value| over every condition (the first on a tie)."""
    best = None
    for cond, s in series.items():
        i = int(np.argmax(np.abs(s["values"])))
        v = float(s["values"][i])
        if best is None or abs(v) > abs(best[0]):
            best = (v, int(s["codes"][i]), cond)
    if best is None:
        raise FiguresError("no condition to take the worst of")
    return best


def condition_label(cond: str, samples: int) -> str:
    return f"{cond}: worst of nominal + {samples} mismatch samples" if samples else f"{cond}: nominal weights only"


def plot_linearity(figures: Mapping[str, Any] | Path | str, out: Path, title: str = "") -> Path:
    """Write `out` (.svg): a panel a row (DNL, INL) and a view, every condition on each (see the
    module's docstring). Returns `out`; FiguresError / ValueError on bad input, nothing written."""
    out = Path(out)
    if out.suffix.lower() != ".svg":
        raise ValueError(f"{out}: the plot is written as SVG")
    data = linearity_series(figures)
    views = [v for v in VIEWS if v in data["dnl"]] + [v for v in data["dnl"] if v not in VIEWS]
    conds: dict[str, int] = {}
    for row in ROWS:
        for view in views:
            for cond, s in data[row][view].items():
                if conds.setdefault(cond, s["samples"]) != s["samples"]:
                    # one legend entry a condition: its sample count must be the same in every panel
                    raise FiguresError(f"{cond}: {conds[cond]} mismatch samples in one panel, {s['samples']} in another")
    if len(conds) > len(PALETTE):
        raise ValueError(f"{len(conds)} conditions, more than the {len(PALETTE)} colours: one colour each is needed")
    colour = {c: PALETTE[i] for i, c in enumerate(conds)}
    plt = _pyplot()
    import matplotlib as mpl
    with mpl.rc_context({"svg.hashsalt": SVG_SALT, "svg.fonttype": "none", "font.size": 9}):
        fig, axes = plt.subplots(len(ROWS), len(views), figsize=(6.2 * len(views), 7.6), sharex=True,
                                 squeeze=False)
        for r, row in enumerate(ROWS):
            lim = limit(row)
            peak = max([lim] + [float(np.max(np.abs(s["values"]))) for v in views for s in data[row][v].values()])
            span = math.ceil(peak * 1.2 * 4) / 4          # symmetric, a multiple of 0.25 LSB, limits inside
            for k, view in enumerate(views):
                ax = axes[r][k]
                series = data[row][view]
                for cond, s in series.items():
                    ax.plot(s["codes"], s["values"], color=colour[cond], lw=0.8,
                            ls="-" if s["samples"] else (0, (4, 2)), label=condition_label(cond, s["samples"]))
                for y in (lim, -lim):
                    ax.axhline(y, color="k", ls=(0, (6, 3)), lw=1)
                ax.text(255, lim, f"limit |{row.upper()}| < {lim:g} LSB", ha="right", va="bottom", fontsize=8)
                v, code, cond = worst_point(series)
                ax.plot([code], [v], marker="o", ms=7, mfc="none", mec="k", mew=1.5, ls="none")
                kind = f"+ {series[cond]['samples']} mismatch samples" if series[cond]["samples"] else "nominal only"
                ax.annotate(f"worst |{row.upper()}| {abs(v):.3f} LSB\ncode {code}, {cond} ({kind})",
                            xy=(code, v), xytext=(0.03, 0.05 if v > 0 else 0.95), textcoords="axes fraction",
                            va="bottom" if v > 0 else "top", fontsize=8,
                            bbox={"boxstyle": "round", "fc": "white", "ec": colour[cond]},
                            arrowprops={"arrowstyle": "->", "color": "k", "lw": 0.8})
                ax.set_ylim(-span, span)
                ax.set_xlim(0, 256)
                ax.set_xticks([1, 32, 64, 96, 128, 160, 192, 224, 255])
                ax.grid(True, color="#e0e0e0", lw=0.5)
                ax.set_title(f"{row.upper()}, {view}", fontsize=10, fontweight="bold")
                if k == 0:
                    ax.set_ylabel(f"{row.upper()} (LSB)")
                if r == len(ROWS) - 1:
                    ax.set_xlabel("code")
        mc = [c for c, n in conds.items() if n]
        nominal = [c for c, n in conds.items() if not n]
        head = title or "cdac: DNL and INL from the DAC's weights (behavioural SAR loop, end-point INL)"
        sub = []
        if mc:
            sub.append("solid: worst per code over the nominal weights and the mismatch samples ("
                       + ", ".join(mc) + ")")
        if nominal:
            sub.append("dashed: nominal weights only, no mismatch samples (" + ", ".join(nominal) + ")")
        fig.suptitle(head + "\n" + "\n".join(sub), fontsize=10)
        handles, labels = axes[0][0].get_legend_handles_labels()
        fig.legend(handles, labels, loc="lower center", ncol=3, fontsize=8, frameon=False)
        fig.tight_layout(rect=(0, 0.03 + 0.03 * math.ceil(len(conds) / 3), 1, 0.93))
        buf = io.StringIO()
        fig.savefig(buf, format="svg", metadata={"Date": None, "Creator": None})
        plt.close(fig)
    svg = _round_svg(buf.getvalue())
    if len(svg.encode()) > MAX_BYTES:
        raise ValueError(f"{out}: the plot would be {len(svg.encode())} bytes, more than {MAX_BYTES}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(svg)
    return out


def _round_svg(svg: str) -> str:
    """Path coordinates to 0.1 pt (a tenth of a point is below what a reader sees): the file
    stays small enough to commit."""
    def fix(m: re.Match) -> str:
        return re.sub(r"-?\d+\.\d+", lambda n: f"{float(n.group()):.1f}".rstrip("0").rstrip("."), m.group())
    return re.sub(r'\bd="[^"]*"', fix, svg)


# --- the layout picture --------------------------------------------------------------------------

def unit_kind(u: Mapping[str, Any]) -> str:
    """'b7'..'b0', 'bterm', 'bridge' (plates on top and topl), 'dummy' (both on vssa); ValueError
    for a unit whose plates are none of these (the picture would hide it)."""
    top, bottom = u.get("top"), u.get("bottom")
    if bottom in BIT_NETS and top in ("top", "topl"):
        return bottom
    if {top, bottom} == {"top", "topl"}:
        return "bridge"
    if top == bottom == "vssa":
        return "dummy"
    raise ValueError(f"unit at ({u.get('x')}, {u.get('y')}) um has plates {top!r} / {bottom!r}: "
                     "not a bit, the bridge or a dummy")


def centroids(units: list[dict]) -> dict[str, tuple[float, float]]:
    """Bit (bottom-plate net) -> the mean (x, y) of its units, for bits of two or more units."""
    out = {}
    for k in BIT_NETS:
        pts = [(float(u["x"]), float(u["y"])) for u in units if unit_kind(u) == k]
        if len(pts) > 1:
            out[k] = (sum(x for x, _ in pts) / len(pts), sum(y for _, y in pts) / len(pts))
    return out


def _load_meta(gds: Path, meta: Mapping | Path | str | None) -> Mapping:
    import json
    if isinstance(meta, Mapping):
        return meta
    path = Path(meta) if meta is not None else gds.with_suffix(".json")
    if not path.is_file():
        raise FileNotFoundError(f"layout metadata not found: {path} (the layout script writes it beside the gds)")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise ValueError(f"{path}: garbled layout metadata: {e}") from None


def top_plate_tracks(meta: Mapping) -> list[dict]:
    """The top-plate tracks of the metadata: [{"net", "run": [x1, y1, x2, y2], "channel"}];
    ValueError if it has none for top or topl."""
    try:
        tracks = [{"net": t["net"], "run": [float(v) for v in t["run"]], "channel": t.get("channel")}
                  for t in meta["tracks"]]
    except (KeyError, TypeError, ValueError) as e:
        raise ValueError(f"layout metadata has no usable `tracks`: {e!r}") from None
    nets = {t["net"] for t in tracks}
    if not {"top", "topl"} <= nets or any(len(t["run"]) != 4 for t in tracks):
        raise ValueError(f"layout metadata's tracks do not cover top and topl as runs: {sorted(nets)}")
    return tracks


def layout_picture(gds: Path, png: Path, meta: Mapping | Path | str | None = None,
                   units: list[dict] | None = None, width_px: int = 1400) -> Path:
    """Write `png`: the cdac's units coloured by bit (see the module's docstring). `units` (as
    read_layout gives them) skips reading the gds again. Returns `png`; raises on a missing or
    unreadable layout or metadata, nothing written then."""
    gds, png = Path(gds), Path(png)
    if png.suffix.lower() != ".png":
        raise ValueError(f"{png}: the picture is written as PNG")
    if units is None:
        from . import cdac_layout_check
        if not gds.is_file():
            raise FileNotFoundError(f"layout not found: {gds}")
        units = cdac_layout_check.read_layout(gds)["units"]
    if not units:
        raise ValueError(f"{gds}: no MIM units to draw")
    kinds = [unit_kind(u) for u in units]
    info = _load_meta(gds, meta)
    tracks = top_plate_tracks(info)
    order = [k for k in BIT_NETS if k in kinds] + [k for k in ("bridge", "dummy") if k in kinds]
    colour = {**dict(zip(BIT_NETS, BIT_COLOURS)), "bridge": BRIDGE_COLOUR, "dummy": DUMMY_COLOUR}
    count = {k: kinds.count(k) for k in order}
    plt = _pyplot()
    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch, Rectangle
    xs = [u["x"] for u in units] + [c for t in tracks for c in t["run"][::2]]
    ys = [u["y"] for u in units] + [c for t in tracks for c in t["run"][1::2]]
    x0, x1, y0, y1 = min(xs) - 6, max(xs) + 6, min(ys) - 6, max(ys) + 6
    fig_w = width_px / 100
    fig, ax = plt.subplots(figsize=(fig_w, fig_w * (y1 - y0) / (x1 - x0) * 0.82 + 1.2), dpi=100)
    for u, k in zip(units, kinds):
        w, h = float(u["w"]), float(u["h"])
        ax.add_patch(Rectangle((u["x"] - w / 2, u["y"] - h / 2), w, h, fc=colour[k], ec="k",
                               lw=2.0 if k == "bridge" else 0.6))
        label = {"bridge": "CBR", "dummy": "D"}.get(k, k)
        ax.text(u["x"], u["y"], label, ha="center", va="center", fontsize=8 if k != "dummy" else 6,
                color="#555555" if k == "dummy" else "k", fontweight="bold" if k != "dummy" else "normal")
    for t in tracks:
        a, b, c, d = t["run"]
        ax.add_patch(Rectangle((a, b), c - a, d - b, fc=TRACK_COLOURS.get(t["net"], "#999999"), ec="none"))
        if isinstance(t["channel"], int):              # a track in a channel between rows
            ax.text(c + 0.4, (b + d) / 2, t["net"], ha="left", va="center", fontsize=7,
                    color=TRACK_COLOURS.get(t["net"], "#999999"))
        elif t["channel"] == "bus":
            ax.text((a + c) / 2, d + 0.5, t["net"], ha="center", va="bottom", fontsize=7, rotation=90,
                    color=TRACK_COLOURS.get(t["net"], "#999999"))
    # the centroid of each bit of two or more units (a single unit is its own centroid): a common-
    # centroid array puts them on the array's centre, so they are drawn small and named in a note
    cents = centroids(units)
    for k, (cx, cy) in cents.items():
        ax.plot([cx], [cy], marker="D", ms=5, mfc=colour[k], mec="k", mew=0.6, ls="none", zorder=5)
    centre = info.get("centre_um")
    note = ""
    if isinstance(centre, (list, tuple)) and len(centre) == 2:
        ax.plot([centre[0]], [centre[1]], marker="+", ms=16, mew=1.5, color="k", ls="none", zorder=6)
        far = max((math.dist(c, centre) for c in cents.values()), default=0.0)
        note = f"\ncentroids of {', '.join(cents)}: within {far:.3f} um of the array centre (+)"
    handles = [Patch(fc=colour[k], ec="k", lw=2.0 if k == "bridge" else 0.6,
                     label={"bridge": "bridge CBR (top - topl)", "dummy": "dummies (both plates vssa)"}.get(
                         k, f"{k} ({count[k]} unit{'s' if count[k] > 1 else ''})")) for k in order]
    handles += [Patch(fc=TRACK_COLOURS[n], ec="none", label=f"{n} track (met4; bus at the left)") for n in ("top", "topl")]
    handles += [Line2D([], [], marker="D", ms=5, mfc="w", mec="k", ls="none", label="centroid of a bit of 2+ units"),
                Line2D([], [], marker="+", ms=12, mew=1.5, color="k", ls="none", label="array centre")]
    ax.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"cdac layout: MIM units by bottom-plate net ({gds.name}), top-plate tracks{note}", fontsize=10)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    png.unlink(missing_ok=True)
    fig.savefig(png, format="png", metadata={"Software": None}, bbox_inches="tight", pad_inches=0.15)
    plt.close(fig)
    if png.stat().st_size > MAX_BYTES:
        size = png.stat().st_size
        png.unlink()
        raise ValueError(f"{png}: the picture would be {size} bytes, more than {MAX_BYTES}")
    return png
