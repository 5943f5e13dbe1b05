"""The cdac's xschem views: up to date with the YAML files, netlisted by xschem into the device
table's circuit (device for device, and by netgen), ports in the topology's order; the drawing
keeps the bits in order with one pin a bottom plate and one a side; a wire that shorts two nets
is refused by the generator and by xschem; the SVG picture names every device. A missing tool
fails, never skips (the tool's absence itself is tested with the comparator's views)."""
from __future__ import annotations

import dataclasses
import re
import shutil
from pathlib import Path

import pytest
import yaml

from cdac import cdac_schematic as G
from yokeshift import lvs, xschem
from yokeshift.magic import subckt_ports
from yokeshift.netlist import load_cell, spice_subckt
from yokeshift.paths import ROOT

SCH = ROOT / "cdac" / "cdac.sch"
SYM = ROOT / "cdac" / "cdac.sym"
CELL = load_cell("cdac")


@pytest.fixture(scope="module")
def work(tmp_path_factory: pytest.TempPathFactory) -> Path:
    """A fresh folder for this file's xschem and netgen runs, xschem's HOME inside it."""
    folder = tmp_path_factory.mktemp("cdac_schematic")
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("HOME", str(folder / "home"))
        yield folder


@pytest.fixture(scope="module")
def lvs_netlist(work: Path) -> Path:
    return xschem.netlist(SCH, work / "lvs", lvs=True)


def caps(text: str) -> dict[str, tuple[tuple[str, str], str, dict[str, str]]]:
    """The MIM instances of a SPICE text: name -> ((c0, c1), model, {W, L, m, ...})."""
    out = {}
    for line in text.splitlines():
        w = line.split()
        if w and w[0].startswith("X") and len(w) > 3 and w[3].startswith("sky130_fd_pr__cap_mim"):
            out[w[0]] = ((w[1], w[2]), w[3], dict(p.split("=", 1) for p in w[4:]))
    return out


def test_views_up_to_date(tmp_path: Path) -> None:
    for new in G.write(tmp_path):
        old = ROOT / "cdac" / new.name
        assert old.is_file(), f"{old} missing: run python cdac/cdac_schematic.py"
        assert old.read_text() == new.read_text(), f"{old.name} is stale: run python cdac/cdac_schematic.py"


def test_symbol_pins_in_port_order() -> None:
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=", SYM.read_text(), re.M)
    assert pins == list(CELL.ports) == ["top", "topl", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bterm", "vssa"]


@pytest.mark.parametrize("lvs_mode", [True, False])
def test_xschem_netlist_is_the_device_table(work: Path, lvs_netlist: Path, lvs_mode: bool) -> None:
    path = lvs_netlist if lvs_mode else xschem.netlist(SCH, work / "sim", lvs=False)
    assert subckt_ports(path, "cdac") == list(CELL.ports)
    got, want = caps(path.read_text()), caps(spice_subckt(CELL))
    assert set(got) == set(want) and len(got) == len(CELL.devices)
    for name, (nets, model, p) in got.items():
        wnets, wmodel, wp = want[name]
        assert (nets, model) == (wnets, wmodel), name
        assert float(p["W"]) == float(wp["W"]) and float(p["L"]) == float(wp["L"]) and p["m"] == wp["m"], name
        if not lvs_mode:
            assert p["MF"] == wp["MF"], name


def test_netgen_matches_spice_subckt(lvs_netlist: Path, work: Path) -> None:
    table = work / "table.spice"
    table.write_text(spice_subckt(CELL))
    verdict = lvs.judge(*lvs.run_netgen(lvs_netlist, table, "cdac", work / "netgen"), "cdac")
    assert verdict.match and lvs.compare_ports(lvs_netlist, table, "cdac") == [], verdict.problems


def test_port_order_without_symbol(work: Path) -> None:
    """The .sch alone keeps the order through its port pins' sim_pinnumber."""
    alone = work / "alone" / SCH.name
    alone.parent.mkdir()
    alone.write_text(SCH.read_text())
    assert subckt_ports(xschem.netlist(alone, work / "alone_out"), "cdac") == list(CELL.ports)


# ---- the drawing ------------------------------------------------------------------------------

def test_drawing_gives_the_device_table() -> None:
    G.check_drawing(CELL)
    assert len(G.wires(CELL)) >= 2 * 9 + 2      # each bit's plates wired, two top-plate wires


def test_bits_left_to_right_and_one_pin_each() -> None:
    x = {d.name: G.placement(d)[0] for d in CELL.devices}
    order = ["CB7", "CB6", "CB5", "CB4", "CBR", "CB3", "CB2", "CB1", "CB0", "CT", "CD"]
    assert sorted(x, key=x.get) == order
    places = G.port_places(CELL)
    # a bottom-plate pin under each bit; the top pins at the two ends of the top-plate wires
    for d in CELL.devices:
        if d.name not in ("CBR", "CD"):
            (px, py), _ = places[d.nets[1]]
            assert px == G.pins_of(d)["c1"][0] and py > G.pins_of(d)["c1"][1]
    assert places["top"][0][0] < x["CB7"] and places["topl"][0][0] > x["CT"] and x["CT"] < places["vssa"][0][0] < x["CD"]
    top_ys = {y for (_, y), _, net in G.wires(CELL) if net in ("top", "topl")}
    assert min(top_ys) == G.TOP_Y < min(G.pins_of(d)["c0"][1] for d in CELL.devices if d.name != "CBR")


def test_generator_refuses_a_shorting_wire(monkeypatch: pytest.MonkeyPatch) -> None:
    original = G.wires

    def shorted(c):
        return original(c) + [((G.TOP_SPAN[1], G.TOP_Y), (G.TOPL_SPAN[0], G.TOP_Y), "top")]   # across the bridge
    monkeypatch.setattr(G, "wires", shorted)
    with pytest.raises(G.DrawingError, match="shorted.*top.*topl"):
        G.check_drawing(CELL)


def test_generator_refuses_an_open_pin(monkeypatch: pytest.MonkeyPatch) -> None:
    original = G.wires
    c1 = G.pins_of(CELL.device("CB5"))["c1"]
    def gap(c):      # CB5's bottom-plate wire starts 10 below the pin: the pin is open
        return [((w[0][0], w[0][1] + 10), w[1], w[2]) if w[0] == c1 else w for w in original(c)]
    monkeypatch.setattr(G, "wires", gap)
    with pytest.raises(G.DrawingError, match="CB5.c1"):
        G.check_drawing(CELL)


def test_xschem_refuses_a_shorting_wire(work: Path) -> None:
    """A wire added to the .sch across the bridge (top to topl): xschem names the short."""
    short = work / "short"
    short.mkdir()
    (short / SCH.name).write_text(SCH.read_text() + f"N {G.TOP_SPAN[1]} {G.TOP_Y} {G.TOPL_SPAN[0]} {G.TOP_Y} {{lab=top}}\n")
    shutil.copy(SYM, short)
    with pytest.raises(xschem.XschemError, match="shorted: (top - topl|topl - top)"):
        xschem.netlist(short / SCH.name, work / "short_out")


def test_size_change_redraws_the_same_picture(tmp_path: Path) -> None:
    params = yaml.safe_load((ROOT / "cdac" / "cdac_params.yaml").read_text())
    params["devices"]["CBR"]["w"] = params["devices"]["CBR"]["l"] = 4.5
    trial = tmp_path / "params.yaml"
    trial.write_text(yaml.safe_dump(params))
    sch, _ = G.write(tmp_path, load_cell("cdac", params_file=trial))
    wires = lambda t: [l for l in t.splitlines() if l.startswith("N ")]   # noqa: E731
    assert wires(sch.read_text()) == wires(SCH.read_text())
    assert "name=CBR model=cap_mim_m3_1 W=4.5 L=4.5 MF=1" in sch.read_text()


def test_symbol_sides() -> None:
    pins = {m[2]: (float(m[0]), float(m[1])) for m in
            re.findall(r"^B 5 (\S+) (\S+) \S+ \S+ \{name=(\S+) dir=", SYM.read_text(), re.M)}
    assert all(pins[p][0] < 0 for p in ("b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bterm"))
    assert pins["top"][0] > 0 and pins["topl"][0] > 0
    assert pins["vssa"][1] > max(y for p, (_, y) in pins.items() if p != "vssa")
    ys = [pins[p][1] for p in ("b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bterm")]
    assert ys == sorted(ys)


# ---- the SVG picture ------------------------------------------------------------------------

def test_svg_written_with_every_device(work: Path) -> None:
    out = xschem.svg(SCH, work / "cdac_schematic.svg", work / "svg")
    text = out.read_text()
    assert text.lstrip().startswith("<svg") and "fill: #ffffff" in text
    for d in CELL.devices:
        assert f">{d.name}<" in text, f"{d.name} not named in the picture"
    for port in CELL.ports:
        assert f">{port}<" in text, port


def test_committed_svg_is_this_schematic() -> None:
    """cdac_schematic.svg (committed, written by `python -m cdac.cdac_schematic --svg`) names
    every device at its current size."""
    svg = ROOT / "cdac" / "cdac_schematic.svg"
    assert svg.is_file(), "cdac_schematic.svg missing: run python cdac/cdac_schematic.py --svg"
    text = svg.read_text()
    for d in CELL.devices:
        assert f">{d.name}<" in text, d.name
    d = CELL.device("CBR")
    assert f"{d.w:g} x {d.l:g} um" in text, "cdac_schematic.svg is stale: run python cdac/cdac_schematic.py --svg"


# ---- C_P: drawn as annotation, never netlisted ------------------------------------------------

def _netlist_body(path: Path) -> list[str]:
    """A netlist's lines without xschem's comment naming the .sch's path."""
    return [l for l in path.read_text().splitlines() if not l.startswith("** sch_path:")]


def test_c_p_is_drawn_as_annotation_only() -> None:
    text = SCH.read_text()
    notes = G.parasitic_annotation()
    assert all(l in text.splitlines() or l.startswith("T ") for l in notes)
    assert G.CP_LABEL in text and G.CP_LABEL == "C_P parasitic, not a device"
    lines = [l for l in notes if l.startswith("L ")]
    assert len(lines) >= 3 and all(l.endswith("{dash=4}") for l in lines)
    # graphics only: no wire, instance or pin of the annotation; one device per table entry
    assert all(l[0] in "LT" for l in notes)
    assert len(re.findall(r"^C \{sky130_fd_pr/", text, re.M)) == len(CELL.devices)
    assert not re.search(r"^[NC] .*C_P", text, re.M)
    # it hangs from the topl wire, between the bridge and bit 3
    x = G.CP_X
    assert G.TOPL_SPAN[0] < x < G.pins_of(CELL.device("CB3"))["c0"][0]
    assert f"L {G.ANNOTATION_LAYER} {x} {G.TOP_Y} {x} " in text


@pytest.mark.parametrize("lvs_mode", [True, False])
def test_c_p_annotation_leaves_both_netlists_unchanged(work: Path, lvs_mode: bool,
                                                       monkeypatch: pytest.MonkeyPatch) -> None:
    """The committed schematic (with C_P) and the same drawing without the annotation give the
    same xschem netlist, SPICE and LVS, line for line."""
    kind = "lvs" if lvs_mode else "spice"
    with_cp = xschem.netlist(SCH, work / f"cp_{kind}", lvs=lvs_mode)
    monkeypatch.setattr(G, "parasitic_annotation", lambda: [])
    bare = work / f"bare_{kind}"
    G.write(bare)
    assert G.CP_LABEL not in (bare / SCH.name).read_text()
    without = xschem.netlist(bare / SCH.name, work / f"bare_{kind}_out", lvs=lvs_mode)
    assert _netlist_body(with_cp) == _netlist_body(without)
    assert len(caps(with_cp.read_text())) == len(CELL.devices)


def test_the_note_gives_the_bridge_formula() -> None:
    text = SCH.read_text()
    assert "CBR/(CBR + C_L)" in text and "CBR = (C_L,total + C_P)/15" in text
    assert "CBR / C_L" not in text and "CBR / C_L" not in Path(G.__file__).read_text()


def test_the_bridge_follows_the_table_either_way_round() -> None:
    for nets in (("top", "topl"), ("topl", "top")):
        d = CELL.device("CBR")
        flipped = dataclasses.replace(d, nets=nets)
        p = G.pins_of(flipped)
        side = {n: p[pin][0] for pin, n in zip(("c0", "c1"), nets)}
        assert side["top"] == G.TOP_SPAN[1] and side["topl"] == G.TOPL_SPAN[0]
    with pytest.raises(G.DrawingError, match="CBR joins"):
        G.placement(dataclasses.replace(d, nets=("top", "vssa")))


def test_committed_svg_shows_c_p() -> None:
    text = (ROOT / "cdac" / "cdac_schematic.svg").read_text()
    assert ">C_P parasitic, not a device<" in text and ">C_P<" in text
    assert "CBR/(CBR + C_L)" in text
