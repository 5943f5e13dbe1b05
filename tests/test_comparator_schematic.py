"""The comparator's xschem views: up to date with the YAML files, netlisted by xschem into the
same circuit as yokeshift.netlist.spice_subckt (device by device, and by netgen), ports in
the topology's order; a wire that shorts two nets is caught both by the generator's own check
and by the netlist comparison; the drawing keeps its stages in order, its pairs mirrored and
its tails on their axes; the SVG picture is written and names every device. Nothing here
skips: a missing tool fails.
"""
from __future__ import annotations

import re
import shlex
import shutil
from pathlib import Path

import yaml

import pytest

from comparator import comparator_schematic
from yokeshift import lvs, xschem
from yokeshift.magic import subckt_ports
from yokeshift.netlist import load_cell, spice_subckt
from yokeshift.paths import ROOT, run_dir
from yokeshift.tools import ToolMissing

SCH = ROOT / "comparator" / "comparator.sch"
CELL = load_cell("comparator")


@pytest.fixture(scope="module")
def work() -> Path:
    """This file's run folder under runs/, emptied once; xschem's HOME lives in it too."""
    d = run_dir("test_comparator_schematic")
    shutil.rmtree(d)
    d.mkdir(parents=True)
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("HOME", str(d / "home"))  # xschem writes HOME/.xschem: keep it in runs/
        yield d


@pytest.fixture(scope="module")
def lvs_netlist(work: Path) -> Path:
    return xschem.netlist(SCH, work / "lvs", lvs=True)


@pytest.fixture(scope="module")
def sim_netlist(work: Path) -> Path:
    return xschem.netlist(SCH, work / "sim", lvs=False)


def devices(netlist_text: str) -> dict[str, tuple[str, tuple[str, ...], dict[str, str]]]:
    """X lines of a SPICE text: name -> (model, nets, params)."""
    out = {}
    for line in re.sub(r"\n\+", " ", netlist_text).splitlines():
        if not line.startswith("X"):
            continue
        words = shlex.split(line)  # keeps quoted expressions (ad='...') in one word
        i = next(k for k, w in enumerate(words) if w.startswith("sky130_fd_pr__"))
        params = dict(w.split("=", 1) for w in words[i + 1:])
        out[words[0]] = (words[i], tuple(words[1:i]), params)
    return out


def test_views_up_to_date(tmp_path: Path) -> None:
    sch, sym = comparator_schematic.write(tmp_path)
    for new in (sch, sym):
        old = ROOT / "comparator" / new.name
        assert old.is_file(), f"{old} missing: run python comparator/comparator_schematic.py"
        assert old.read_text() == new.read_text(), \
            f"{old.name} is stale: run python comparator/comparator_schematic.py"


def test_symbol_pins_in_port_order() -> None:
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=", (ROOT / "comparator" / "comparator.sym").read_text(), re.M)
    assert pins == list(CELL.ports)


def net_differences(netlist_text: str) -> list[str]:
    """Devices whose model or nets differ from the device table (empty: the same circuit)."""
    got, want = devices(netlist_text), devices(spice_subckt(CELL))
    out = [f"{n}: only in one of the two" for n in sorted(set(got) ^ set(want))]
    out += [f"{n}: {got[n][:2]} != table {want[n][:2]}" for n in sorted(set(got) & set(want))
            if got[n][:2] != want[n][:2]]
    return out


@pytest.mark.parametrize("kind", ["lvs", "sim"])
def test_netlist_matches_device_table(kind: str, lvs_netlist: Path, sim_netlist: Path) -> None:
    path = lvs_netlist if kind == "lvs" else sim_netlist
    assert subckt_ports(path, "comparator") == list(CELL.ports)
    assert net_differences(path.read_text()) == []
    got = devices(path.read_text())
    want = devices(spice_subckt(CELL))
    for name, (model, nets, p) in got.items():
        wmodel, wnets, wp = want[name]
        assert float(p["W"]) == float(wp["W"]) and float(p["L"]) == float(wp["L"]), name
        assert p["m"] == wp["m"], name
        if "nf" in wp:
            assert p["nf"] == "1", name
        if kind == "sim":  # the bench netlist keeps the mismatch multiplier
            assert p["mult" if "mult" in wp else "MF"] == wp["m"], name
        else:  # the LVS format of the kit's symbols drops it
            assert "mult" not in p and "MF" not in p, name


def test_netgen_matches_spice_subckt(lvs_netlist: Path, work: Path) -> None:
    ref = work / "spice_subckt.spice"
    ref.write_text(spice_subckt(CELL))
    report, js = lvs.run_netgen(lvs_netlist, ref, "comparator", work / "netgen")
    result = lvs.judge(report, js, "comparator")
    assert result.match, result.problems
    assert lvs.compare_ports(lvs_netlist, ref, "comparator") == []


def test_port_order_without_symbol(work: Path) -> None:
    """The .sch alone (no .sym next to it) keeps the order through its pins' sim_pinnumber."""
    alone = work / "alone"
    alone.mkdir()
    shutil.copy(SCH, alone)
    out = xschem.netlist(alone / SCH.name, work / "alone_out")
    assert subckt_ports(out, "comparator") == list(CELL.ports)


def test_missing_schematic_raises(work: Path) -> None:
    with pytest.raises(FileNotFoundError):
        xschem.netlist(work / "nothing.sch", work / "missing")


def test_xschem_not_on_path(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolMissing):
        xschem.netlist(SCH, tmp_path / "out")


# ---- the drawing ------------------------------------------------------------------------

def test_drawing_gives_the_device_table() -> None:
    """The generator's own reading of the wires and labels gives every terminal its net."""
    comparator_schematic.check_drawing(CELL)
    assert len(comparator_schematic.wires(CELL)) > 100  # drawn with wires, not labels alone


def test_generator_refuses_a_shorting_wire(monkeypatch: pytest.MonkeyPatch) -> None:
    routes = {**comparator_schematic.ROUTES, "vmir": comparator_schematic.ROUTES["vmir"] + [["M1.D", "M2.D"]]}
    monkeypatch.setattr(comparator_schematic, "ROUTES", routes)
    with pytest.raises(comparator_schematic.DrawingError, match="shorted.*out1.*vmir|shorted.*vmir.*out1"):
        comparator_schematic.check_drawing(CELL)


def test_generator_refuses_an_open_pin(monkeypatch: pytest.MonkeyPatch) -> None:
    routes = {**comparator_schematic.ROUTES, "tail1": comparator_schematic.ROUTES["tail1"][:1]}
    monkeypatch.setattr(comparator_schematic, "ROUTES", routes)  # MT1's drain left unwired
    with pytest.raises(comparator_schematic.DrawingError, match="MT1.D"):
        comparator_schematic.check_drawing(CELL)


def test_xschem_netlist_catches_a_shorting_wire(work: Path) -> None:
    """A wire added to the .sch from M1's drain (vmir) to M2's drain (out1): xschem.netlist
    refuses it (xschem exits 10 and names the short), and the netlist xschem still wrote no
    longer matches the device table either."""
    short = work / "short"
    short.mkdir()
    pts = comparator_schematic.pin_points(CELL)
    (x1, y1), (x2, y2) = pts["M1.D"], pts["M2.D"]
    text = SCH.read_text() + f"N {x1:g} {y1:g} {x2:g} {y2:g} {{lab=vmir}}\n"
    (short / SCH.name).write_text(text)
    shutil.copy(SCH.with_suffix(".sym"), short)
    with pytest.raises(xschem.XschemError, match="shorted: (vmir - out1|out1 - vmir)"):
        xschem.netlist(short / SCH.name, work / "short_out")
    diff = net_differences((work / "short_out" / "comparator.spice").read_text())
    assert any(d.startswith(("XM1:", "XM2:")) for d in diff), diff


def test_size_change_redraws_the_same_picture(tmp_path: Path) -> None:
    """Other sizes: the same wires and places, only the sizes in the attributes and texts."""
    params = yaml.safe_load((ROOT / "comparator" / "comparator_params.yaml").read_text())
    params["devices"]["M1"]["w"] = params["devices"]["M2"]["w"] = 7.5
    trial = tmp_path / "params.yaml"
    trial.write_text(yaml.safe_dump(params))
    other = load_cell("comparator", params_file=trial)
    sch, _ = comparator_schematic.write(tmp_path, other)
    wires = [l for l in sch.read_text().splitlines() if l.startswith("N ")]
    assert wires == [l for l in SCH.read_text().splitlines() if l.startswith("N ")]
    assert re.search(r"name=M1 model=\S+ W=7.5 ", sch.read_text())


def test_stages_left_to_right_and_pairs_mirrored() -> None:
    place, stages = comparator_schematic.PLACE, comparator_schematic.STAGES
    assert sorted(n for names in stages.values() for n in names) == sorted(d.name for d in CELL.devices)
    spans = [(min(place[n][0] for n in names), max(place[n][0] for n in names)) for names in stages.values()]
    assert all(a[1] < b[0] for a, b in zip(spans, spans[1:])), spans
    for stage, pairs in comparator_schematic.PAIRS.items():
        axes = set()
        for a, b in pairs:
            assert a in stages[stage] and b in stages[stage]
            (xa, ya, ra, fa), (xb, yb, rb, fb) = place[a], place[b]
            assert (ya, ra) == (yb, rb), (a, b)
            if not CELL.device(a).is_cap:  # a capacitor's symbol is its own mirror image
                assert fa != fb, (a, b)
            axes.add(xa + xb)
        assert len(axes) == 1, f"{stage}: pairs about different axes {sorted(x / 2 for x in axes)}"
        for n in comparator_schematic.ON_AXIS.get(stage, ()):  # a single device on the axis
            assert n in stages[stage] and 2 * place[n][0] in axes, (stage, n)
    assert set(comparator_schematic.ON_AXIS) <= set(comparator_schematic.PAIRS)
    # rails: vdda at the top, vssa at the bottom of every device
    ys = [y for x, y, *_ in place.values()]
    assert comparator_schematic.TOP < min(ys) and max(ys) < comparator_schematic.BOTTOM


def test_symbol_sides() -> None:
    text = (ROOT / "comparator" / "comparator.sym").read_text()
    pins = {m[2]: (float(m[0]), float(m[1])) for m in
            re.findall(r"^B 5 (\S+) (\S+) \S+ \S+ \{name=(\S+) dir=", text, re.M)}
    assert pins["vdda"][1] < min(y for p, (_, y) in pins.items() if p != "vdda")
    assert pins["vssa"][1] > max(y for p, (_, y) in pins.items() if p != "vssa")
    assert pins["out"][0] > 0
    assert all(pins[p][0] < 0 for p in ("inp", "inn", "ibias", "rst", "rst_b", "eq", "eq_b"))


# ---- the SVG picture -----------------------------------------------------------------------

def test_svg_written_with_every_device(work: Path) -> None:
    out = xschem.svg(SCH, work / "comparator_schematic.svg", work / "svg")
    text = out.read_text()
    assert text.lstrip().startswith("<svg")
    for d in CELL.devices:
        assert re.search(rf">{d.name} \S+<", text), f"{d.name} not named in the picture"
    for port in CELL.ports:
        assert f">{port}<" in text, port
    assert 'fill: #ffffff' in text  # light colours for a report


def test_svg_missing_schematic_raises(work: Path) -> None:
    with pytest.raises(FileNotFoundError):
        xschem.svg(work / "nothing.sch", work / "nothing.svg", work / "svg_missing")


@pytest.fixture
def fake_xschem(tmp_path: Path, monkeypatch: pytest.MonkeyPatch):
    """Put a stand-in xschem with the given shell body first on PATH."""
    def make(body: str) -> None:
        b = tmp_path / "fake_bin"
        b.mkdir(exist_ok=True)
        (b / "xschem").write_text(f"#!/bin/sh\n{body}\n")
        (b / "xschem").chmod(0o755)
        monkeypatch.setenv("PATH", f"{b}:{__import__('os').environ['PATH']}")
    return make


def test_svg_fails_when_xschem_writes_nothing(fake_xschem, tmp_path: Path) -> None:
    fake_xschem("exit 0")
    with pytest.raises(xschem.XschemError, match="no picture"):
        xschem.svg(SCH, tmp_path / "x.svg", tmp_path / "w")


def test_svg_fails_on_xschem_error(fake_xschem, tmp_path: Path) -> None:
    fake_xschem("exit 3")
    with pytest.raises(xschem.XschemError, match="exit 3"):
        xschem.svg(SCH, tmp_path / "x.svg", tmp_path / "w")


def test_svg_time_out_fails(fake_xschem, tmp_path: Path) -> None:
    fake_xschem("exec sleep 1000")
    with pytest.raises(xschem.XschemError, match="still running"):
        xschem.svg(SCH, tmp_path / "x.svg", tmp_path / "w", timeout=2)


def test_svg_xschem_not_on_path(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolMissing):
        xschem.svg(SCH, tmp_path / "x.svg", tmp_path / "w")
