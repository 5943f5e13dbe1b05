"""The cdac's pictures (cdac/cdac_plots.py): the DNL/INL plot from a figures document, with the
conditions that include mismatch samples told from the nominal-only ones by their run strings,
the worst value marked, the limits drawn; the layout picture coloured by bit with its labels.
Bad input fails with a clear error and writes nothing."""
from __future__ import annotations

import copy
import math
import xml.dom.minidom
from pathlib import Path

import numpy as np
import pytest
import yaml

from cdac import cdac_plots as plots
from yokeshift.paths import ROOT

FIGURES = ROOT / "cdac" / "cdac_figures.yaml"
MC = ("tt_0C", "ss_70C")
NOMINAL = ("tt_27C", "hh_27C")


def doc(worst: float = 0.6, code: int = 127, cond: str = "ss_70C", view: str = "extracted") -> dict:
    """A figures document of two views and four conditions, small values but one DNL of `worst`
    at `code` of `cond` on `view`; MC conditions' run strings name their 40 samples."""
    rng = np.random.default_rng(3)
    rows = {}
    for row, n in (("dnl", 254), ("inl", 255)):
        views = {}
        for v in ("schematic", "extracted"):
            conds = {}
            for c in MC + NOMINAL:
                vals = [round(float(x), 4) for x in rng.normal(0, 0.05, n)]
                if row == "dnl" and (v, c) == (view, cond):
                    vals[code - 1] = worst
                run = f"signoff@abc1234 {v} {c}" + (" + 40 mismatch samples" if c in MC else "")
                conds[c] = {"run": run, f"{row}_lsb": vals}
            views[v] = {"conditions": conds}
        rows[row] = {"views": views}
    return {"block": "cdac", "rows": rows}


def svg_texts(path: Path) -> str:
    d = xml.dom.minidom.parse(str(path))
    return "\n".join(t.firstChild.data for t in d.getElementsByTagName("text") if t.firstChild)


# --- the DNL/INL plot ----------------------------------------------------------------------------

def test_series_tell_mismatch_from_nominal_by_the_run_strings():
    s = plots.linearity_series(doc())
    assert set(s) == {"dnl", "inl"} and set(s["dnl"]) == {"schematic", "extracted"}
    assert {c: x["samples"] for c, x in s["inl"]["schematic"].items()} == \
        {"tt_0C": 40, "ss_70C": 40, "tt_27C": 0, "hh_27C": 0}
    assert list(s["dnl"]["schematic"]["tt_0C"]["codes"][[0, -1]]) == [1, 254]
    assert list(s["inl"]["schematic"]["tt_0C"]["codes"][[0, -1]]) == [1, 255]


@pytest.mark.parametrize("worst, code, cond, view", [(0.6, 127, "ss_70C", "extracted"),
                                                     (-0.85, 64, "tt_27C", "schematic")])
def test_the_worst_is_found_with_its_code_and_condition(worst, code, cond, view):
    s = plots.linearity_series(doc(worst, code, cond, view))
    assert plots.worst_point(s["dnl"][view]) == (worst, code, cond)


def test_the_plot_marks_the_worst_and_says_which_conditions_have_samples(tmp_path):
    out = plots.plot_linearity(doc(0.6, 127, "ss_70C"), tmp_path / "lin.svg", "cdac <test> & plot")
    assert out.stat().st_size < plots.MAX_BYTES
    text = svg_texts(out)
    assert "cdac <test> & plot" in text
    assert "worst |DNL| 0.600 LSB" in text and "code 127, ss_70C (+ 40 mismatch samples)" in text
    assert "solid: worst per code over the nominal weights and the mismatch samples (tt_0C, ss_70C)" in text
    assert "dashed: nominal weights only, no mismatch samples (tt_27C, hh_27C)" in text
    for c in MC:
        assert f"{c}: worst of nominal + 40 mismatch samples" in text
    for c in NOMINAL:
        assert f"{c}: nominal weights only" in text
    for panel in ("DNL, schematic", "DNL, extracted", "INL, schematic", "INL, extracted"):
        assert panel in text
    assert text.count("limit |DNL| < 1 LSB") == 2 and text.count("limit |INL| < 1 LSB") == 2
    assert text.count("worst |") == 4                  # one mark a panel


def test_a_nominal_worst_is_said_to_be_nominal(tmp_path):
    text = svg_texts(plots.plot_linearity(doc(-0.85, 64, "hh_27C", "schematic"), tmp_path / "lin.svg"))
    assert "worst |DNL| 0.850 LSB" in text and "code 64, hh_27C (nominal only)" in text


def test_one_colour_and_style_a_condition_the_same_in_every_panel(tmp_path):
    d = xml.dom.minidom.parse(str(plots.plot_linearity(doc(), tmp_path / "lin.svg")))
    styles = []
    for p in d.getElementsByTagName("path"):
        st = p.getAttribute("style")
        if "stroke-width: 0.8" in st and "stroke: #" in st and "stroke: #000000" not in st:   # black: frames
            colour = st.split("stroke: ")[1].split(";")[0]
            styles.append((colour, "stroke-dasharray" in st))
    # four panels of four conditions, plus the legend's four samples
    assert len(styles) == 4 * 4 + 4
    assert len(set(styles)) == 4
    assert sum(dashed for _, dashed in set(styles)) == len(NOMINAL)


def test_the_plot_is_the_same_file_for_the_same_figures(tmp_path):
    a = plots.plot_linearity(doc(), tmp_path / "a.svg").read_bytes()
    b = plots.plot_linearity(doc(), tmp_path / "b.svg").read_bytes()
    assert a == b


def test_the_committed_plot_is_drawn_from_the_committed_figures(tmp_path):
    committed = ROOT / "cdac" / "cdac_linearity.svg"
    assert committed.is_file(), "cdac_linearity.svg missing"
    fresh = plots.plot_linearity(FIGURES, tmp_path / "cdac_linearity.svg")
    assert fresh.read_text() == committed.read_text(), \
        "cdac_linearity.svg is stale: cdac_plots.plot_linearity(cdac_figures.yaml, cdac_linearity.svg)"
    text = svg_texts(committed)
    figs = yaml.safe_load(FIGURES.read_text())
    for cond, entry in figs["rows"]["dnl"]["views"]["extracted"]["conditions"].items():
        kind = "worst of nominal + " if "mismatch samples" in entry["run"] else "nominal weights only"
        assert f"{cond}: {kind}" in text


def _set(d: dict, path: str, value) -> dict:
    d = copy.deepcopy(d)
    *keys, last = path.split("/")
    node = d
    for k in keys:
        node = node[k]
    node[last] = value
    return d


@pytest.mark.parametrize("change, why", [
    (lambda d: {"block": "cdac"}, "no `rows`"),
    (lambda d: _set(d, "rows/inl", {}), "rows.inl has no views"),
    (lambda d: _set(d, "rows/dnl/views/schematic/conditions", {}), "has no conditions"),
    (lambda d: _set(d, "rows/dnl/views/schematic/conditions/tt_0C/dnl_lsb", [0.1] * 253), "list of 254"),
    (lambda d: _set(d, "rows/inl/views/schematic/conditions/tt_0C/inl_lsb", [0.1] * 254 + [math.nan]),
     "non-finite"),
    (lambda d: _set(d, "rows/inl/views/schematic/conditions/tt_0C/inl_lsb", [0.1] * 254 + ["x"]), "non-number"),
    (lambda d: _set(d, "rows/dnl/views/schematic/conditions/tt_0C/run", "signoff@abc1234 schematic ss_0C"),
     "does not name schematic tt_0C"),
    (lambda d: _set(d, "rows/dnl/views/schematic/conditions/tt_0C/run", None), "does not name"),
    (lambda d: _set(d, "rows/dnl/views/schematic/conditions/tt_0C/run",
                    "signoff@abc1234 schematic tt_0C + 5 mismatch samples"), "mismatch samples in one panel"),
])
def test_bad_figures_fail_and_write_nothing(tmp_path, change, why):
    with pytest.raises(plots.FiguresError, match=why.replace("|", r"\|").replace(".", r"\.")):
        plots.plot_linearity(change(doc()), tmp_path / "a.svg")
    assert not (tmp_path / "a.svg").exists()


def test_a_missing_or_garbled_figures_file_fails(tmp_path):
    with pytest.raises(plots.FiguresError, match="not found"):
        plots.plot_linearity(tmp_path / "none.yaml", tmp_path / "a.svg")
    bad = tmp_path / "bad.yaml"
    bad.write_text("rows: {dnl: [1, 2}\n")
    with pytest.raises(plots.FiguresError, match="garbled"):
        plots.plot_linearity(bad, tmp_path / "a.svg")
    with pytest.raises(ValueError, match="SVG"):
        plots.plot_linearity(doc(), tmp_path / "a.png")
    assert not (tmp_path / "a.svg").exists()


def test_more_conditions_than_colours_is_refused(tmp_path):
    d = doc()
    for row in ("dnl", "inl"):
        for v in ("schematic", "extracted"):
            conds = d["rows"][row]["views"][v]["conditions"]
            for i in range(len(plots.PALETTE)):
                conds[f"c{i}_27C"] = {**conds["tt_27C"], "run": f"r {v} c{i}_27C"}
    with pytest.raises(ValueError, match="colours"):
        plots.plot_linearity(d, tmp_path / "a.svg")


# --- the layout picture --------------------------------------------------------------------------

def toy_units() -> list[dict]:
    """A 4 x 4 toy array: b7 at two opposite corners, b6 at the other two, the centre four single
    units (b5, b4 on top; bterm, the bridge), a ring of dummies left and right."""
    u = []
    grid = {(0, 0): ("b7", "top"), (3, 3): ("b7", "top"), (0, 3): ("b6", "top"), (3, 0): ("b6", "top"),
            (1, 1): ("b5", "top"), (2, 1): ("b4", "top"), (1, 2): ("bterm", "topl"), (2, 2): ("topl", "top")}
    for (i, j), (bottom, top) in grid.items():
        u.append({"x": 7.0 * i, "y": 10.0 * j, "w": 4.0, "h": 4.0, "top": top, "bottom": bottom})
    for j in range(4):
        for i in (-1, 4):
            u.append({"x": 7.0 * i, "y": 10.0 * j, "w": 4.0, "h": 4.0, "top": "vssa", "bottom": "vssa"})
    return u


def toy_meta() -> dict:
    return {"centre_um": [10.5, 15.0],
            "tracks": [{"channel": 1, "net": "top", "line": 1, "run": [-3.0, 4.75, 22.0, 5.25]},
                       {"channel": 1, "net": "topl", "line": 3, "run": [-2.0, 6.75, 22.0, 7.25]},
                       {"channel": "bus", "net": "top", "run": [-4.0, 4.75, -3.5, 30.0]}]}


def _pixels(png: Path) -> set[tuple[int, int, int]]:
    import matplotlib.image as mpimg
    a = mpimg.imread(str(png))
    rgb = (a[..., :3] * 255).round().astype(int).reshape(-1, 3)
    return {tuple(p) for p in np.unique(rgb, axis=0)}


def _rgb(hex_colour: str) -> tuple[int, int, int]:
    return tuple(int(hex_colour[i:i + 2], 16) for i in (1, 3, 5))


def test_units_are_told_apart_by_their_plates():
    kinds = [plots.unit_kind(u) for u in toy_units()]
    assert kinds.count("b7") == 2 and kinds.count("bridge") == 1 and kinds.count("dummy") == 8
    assert plots.unit_kind({"x": 0, "y": 0, "top": "topl", "bottom": "b3"}) == "b3"
    with pytest.raises(ValueError, match="not a bit, the bridge or a dummy"):
        plots.unit_kind({"x": 1, "y": 2, "top": None, "bottom": "b3"})
    with pytest.raises(ValueError, match="not a bit"):
        plots.unit_kind({"x": 1, "y": 2, "top": "top", "bottom": "vssa"})


def test_centroids_of_bits_of_two_or_more_units():
    c = plots.centroids(toy_units())
    assert c == {"b7": (10.5, 15.0), "b6": (10.5, 15.0)}


def test_the_layout_picture_colours_every_bit(tmp_path):
    png = plots.layout_picture(tmp_path / "cdac.gds", tmp_path / "pic.png", meta=toy_meta(), units=toy_units())
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and png.stat().st_size < plots.MAX_BYTES
    seen = _pixels(png)
    colours = dict(zip(plots.BIT_NETS, plots.BIT_COLOURS))
    for k in ("b7", "b6", "b5", "b4", "bterm"):
        assert _rgb(colours[k]) in seen, k
    for c in (plots.BRIDGE_COLOUR, plots.DUMMY_COLOUR, plots.TRACK_COLOURS["top"], plots.TRACK_COLOURS["topl"]):
        assert _rgb(c) in seen, c
    # a bit the layout lacks gets no colour (b3 here)
    assert _rgb(colours["b3"]) not in seen


def test_the_layout_picture_labels(tmp_path, monkeypatch):
    """Every label drawn, read from the figure before it is written."""
    import matplotlib.figure
    texts: list[str] = []
    original = matplotlib.figure.Figure.savefig

    def keep(fig, *a, **k):
        for ax in fig.axes:
            texts.extend(t.get_text() for t in ax.texts)
            texts.append(ax.get_title())
            texts.extend(t.get_text() for t in ax.get_legend().get_texts())
            texts.extend([ax.get_xlabel(), ax.get_ylabel()])
        return original(fig, *a, **k)
    monkeypatch.setattr(matplotlib.figure.Figure, "savefig", keep)
    plots.layout_picture(tmp_path / "cdac.gds", tmp_path / "pic.png", meta=toy_meta(), units=toy_units())
    joined = "\n".join(texts)
    for label in ("b7", "b6", "b5", "b4", "bterm", "CBR", "D", "top", "topl"):
        assert label in texts, label
    for entry in ("b7 (2 units)", "b4 (1 unit)", "bridge CBR (top - topl)", "dummies (both plates vssa)",
                  "top track", "topl track", "array centre"):
        assert entry in joined, entry
    assert "x (um)" in texts and "y (um)" in texts
    assert "centroids of b7, b6: within 0.000 um of the array centre" in joined


@pytest.mark.parametrize("meta, error, why", [
    (None, FileNotFoundError, "metadata not found"),
    ({"centre_um": [0, 0]}, ValueError, "no usable `tracks`"),
    ({"tracks": [{"net": "top", "run": [0, 0, 1, 1]}]}, ValueError, "do not cover top and topl"),
    ({"tracks": [{"net": "top", "run": [0, 0, 1]}, {"net": "topl", "run": [0, 0, 1, 1]}]}, ValueError, "as runs"),
])
def test_the_layout_picture_needs_its_metadata(tmp_path, meta, error, why):
    with pytest.raises(error, match=why):
        plots.layout_picture(tmp_path / "cdac.gds", tmp_path / "pic.png", meta=meta, units=toy_units())
    assert not (tmp_path / "pic.png").exists()


def test_the_layout_picture_refuses_bad_input(tmp_path):
    with pytest.raises(ValueError, match="PNG"):
        plots.layout_picture(tmp_path / "cdac.gds", tmp_path / "pic.svg", meta=toy_meta(), units=toy_units())
    with pytest.raises(FileNotFoundError, match="layout not found"):
        plots.layout_picture(tmp_path / "none.gds", tmp_path / "pic.png", meta=toy_meta())
    garbled = tmp_path / "cdac.json"
    garbled.write_text("{tracks: ")
    with pytest.raises(ValueError, match="garbled layout metadata"):
        plots.layout_picture(tmp_path / "cdac.gds", tmp_path / "pic.png", units=toy_units())
    odd = toy_units() + [{"x": 50.0, "y": 0.0, "w": 4, "h": 4, "top": "top", "bottom": "vssa"}]
    with pytest.raises(ValueError, match="not a bit"):
        plots.layout_picture(tmp_path / "cdac.gds", tmp_path / "pic.png", meta=toy_meta(), units=odd)
    assert not (tmp_path / "pic.png").exists()


def test_the_picture_of_the_built_layout(cdac_gds: Path, tmp_path: Path):
    """The real layout, read by cdac_layout_check.read_layout, its metadata the .json beside it."""
    png = plots.layout_picture(cdac_gds, tmp_path / "cdac_layout.png")
    seen = _pixels(png)
    for c in plots.BIT_COLOURS + (plots.BRIDGE_COLOUR, plots.DUMMY_COLOUR):
        assert _rgb(c) in seen, c
