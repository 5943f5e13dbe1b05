"""Planted faults on the comparator's figures (each applied to a copy by a patch)."""
from __future__ import annotations

from pathlib import Path

import pytest

from comparator import comparator_benches as cb
from yokeshift import checks, netlist, paths, spec
from tests.comparator_faults import patched_params, read_patch

PARAMS = paths.ROOT / "comparator" / "comparator_params.yaml"


def test_patch_says_it_is_a_deliberate_bug():
    text = (paths.ROOT / "tests" / "cases" / "comparator" / "offset_capacitor_shrunk.patch").read_text()
    assert text.startswith("# DELIBERATE TEST BUG")
    assert read_patch("offset_capacitor_shrunk") == {"C1": {"model": "cap_mim_m3_1", "w": 2.0, "l": 2.0, "m": 1}}


def test_offset_capacitor_shrunk_fails_the_offset_row():
    """Planted fault offset_capacitor_shrunk (specification, section planted_faults): C1 at 2x2 um
    on a copy of the sizes; the 40-sample Monte Carlo at the specification's ci_conditions must
    fail the row (the same judgement as the row itself: every sample at every condition)."""
    w = paths.run_dir("test", "fault_offset_capacitor_shrunk")
    bad = patched_params(PARAMS, "offset_capacitor_shrunk", w / "comparator_params.yaml")
    dut = w / "comparator.spice"
    dut.write_text(netlist.spice_subckt(netlist.load_cell("comparator", params_file=bad)))
    runs = [cb.offset_mc(dut, c, w / c.name) for c in spec.ci_conditions()]
    row = spec.row("comparator_offset")
    v = checks.judge_abs_max({r.condition: r.offsets_mv for r in runs}, float(row["max_abs_mv"]),
                             required_conditions=[c.name for c in spec.ci_conditions()],
                             required_count=int(row["samples"]))
    assert not v.passed, f"shrunk offset capacitor still meets the row: worst {v.worst} mV at {v.worst_condition}"


def test_key_device_mis_sized_fails_the_specification():
    """Planted fault key_device_mis_sized, first term: the specification. MRN 4x wide on a copy
    of the sizes; the offset row (40 samples) fails at the typical condition already."""
    w = paths.run_dir("test", "fault_key_device_mis_sized")
    bad = patched_params(PARAMS, "key_device_mis_sized", w / "comparator_params.yaml")
    assert read_patch("key_device_mis_sized")["MRN"]["w"] == 4 * netlist.load_cell("comparator").device("MRN").w
    dut = w / "comparator.spice"
    dut.write_text(netlist.spice_subckt(netlist.load_cell("comparator", params_file=bad)))
    r = cb.offset_mc(dut, spec.typical(), w)
    row = spec.row("comparator_offset")
    v = checks.judge_abs_max({r.condition: r.offsets_mv}, float(row["max_abs_mv"]),
                             required_conditions=[r.condition], required_count=int(row["samples"]))
    assert not v.passed, f"mis-sized MRN still meets the row: worst {v.worst} mV"
