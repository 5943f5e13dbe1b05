"""The comparator's benches: the flow around them fails on bad input; two methods agree."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from comparator import comparator_benches as cb
from yokeshift import ngspice, netlist, paths, spec
from yokeshift.tools import ToolMissing


@pytest.fixture(scope="module")
def dut() -> Path:
    d = paths.run_dir("test", "comparator_benches")
    f = d / "comparator.spice"
    f.write_text(netlist.spice_subckt(netlist.load_cell("comparator")))
    return f


def test_missing_ngspice_fails(dut, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolMissing):
        cb.supply_current(dut, spec.typical(), tmp_path)


def test_missing_deck_and_template_fail(tmp_path):
    with pytest.raises(ngspice.SimError):
        ngspice.run(tmp_path / "nothing.spice")
    with pytest.raises(ngspice.SimError):
        ngspice.render(tmp_path / "nothing.j2", tmp_path / "x.spice")


def test_undefined_template_value_fails(tmp_path):
    t = tmp_path / "t.j2"
    t.write_text("* {{ undefined_value }}\n")
    with pytest.raises(Exception):
        ngspice.render(t, tmp_path / "x.spice")


@pytest.mark.parametrize("line", ["RESULT offset 0", "RESULT offset x 1e-3", "RESULT offset 0 nan",
                                  "RESULT offset 0 abc"])
def test_garbled_result_lines_fail(line):
    with pytest.raises(ngspice.SimError):
        ngspice.parse_results(line)


def test_missing_result_fails(tmp_path):
    deck = tmp_path / "d.spice"
    deck.write_text("* no result\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ngspice.SimError):
        ngspice.run(deck, expect=("offset",))


def test_wrong_corner_name_fails():
    with pytest.raises(spec.SpecError):
        spec.Condition.parse("xx_27C")


def test_seed_list_gives_the_spec_sample_count():
    per, seeds = cb.seeds()
    assert per * len(seeds) == spec.mc_samples() == 40
    assert len(set(seeds)) == len(seeds)


def test_crossing_finds_rising_and_falling_and_none():
    t = np.linspace(0, 10, 101)
    v = np.clip((t - 4) * 0.3, 0, 0.6)
    assert cb._crossing(t, v, 0.3, 0.0, rising=True) == pytest.approx(5.0, abs=1e-9)
    assert cb._crossing(t, 0.6 - v, 0.3, 0.0, rising=False) == pytest.approx(5.0, abs=1e-9)
    assert cb._crossing(t, v, 0.3, 0.0, rising=False) is None      # starts on the far side
    assert cb._crossing(t, 0.0 * t, 0.3, 0.0, rising=True) is None   # never crosses


def test_two_offset_methods_agree_and_are_repeatable(dut):
    """Bisection on inp and on inn, same seeds, 5 samples at tt: same circuit, same offset.

    Tight enough to catch a factor of 2 or a swapped sign on any sample above 0.1 mV.
    """
    w = paths.run_dir("test", "comparator_methods")
    a = cb.offset_mc(dut, spec.typical(), w, samples=5)
    b = cb.offset_mc(dut, spec.typical(), w, samples=5, drive="inn")
    again = cb.offset_mc(dut, spec.typical(), w / "again", samples=5)
    assert a.offsets_mv == again.offsets_mv          # fixed seeds: repeatable
    assert not a.at_bound and not b.at_bound
    from comparator.comparator_checks import methods_agree
    assert methods_agree(a.offsets_mv, b.offsets_mv), (a.offsets_mv, b.offsets_mv)
    assert not methods_agree(a.offsets_mv, [2 * x for x in b.offsets_mv]) or max(map(abs, a.offsets_mv)) < 0.1
    assert not methods_agree(a.offsets_mv, [-x for x in b.offsets_mv]) or max(map(abs, a.offsets_mv)) < 0.1
