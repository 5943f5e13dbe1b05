"""Planted faults on the comparator's figures (each applied to a copy by a patch).

A fault must make the comparator_offset row fail. The row is judged on the schematic and on
the extracted layout (yokeshift ADC specification, section signoff: figures met again on the
extracted netlist), so a faulty copy is drawn, laid out and extracted like the real cell,
and the row is judged at the typical condition on both views: one failing view and condition
is enough for the row to fail.
"""
from __future__ import annotations

import sys
from pathlib import Path

from comparator import comparator_benches as cb
from yokeshift import checks, netlist, paths, spec
from tests.comparator_faults import patched_params, read_patch

sys.path.insert(0, str(paths.ROOT / "comparator"))
import comparator_layout_check as clc  # noqa: E402

PARAMS = paths.ROOT / "comparator" / "comparator_params.yaml"


def test_patches_say_they_are_deliberate_bugs():
    for name in ("offset_capacitor_shrunk", "key_device_mis_sized"):
        text = (paths.ROOT / "tests" / "cases" / "comparator" / f"{name}.patch").read_text()
        assert text.startswith("# DELIBERATE TEST BUG"), name
    assert read_patch("offset_capacitor_shrunk") == {"C1": {"model": "cap_mim_m3_1", "w": 2.0, "l": 2.0, "m": 1}}
    assert read_patch("key_device_mis_sized")["MRN"]["w"] == 4 * netlist.load_cell("comparator").device("MRN").w


def offset_row_on_a_faulty_copy(patch: str) -> checks.Verdict:
    """Lay out and extract the patched copy, then judge the offset row at the typical condition
    on its schematic and extracted netlists (40 samples each)."""
    w = paths.run_dir("test", f"fault_{patch}")
    bad = patched_params(PARAMS, patch, w / "comparator_params.yaml")
    sch = w / "comparator.spice"
    sch.write_text(netlist.spice_subckt(netlist.load_cell("comparator", params_file=bad)))
    gates = clc.signoff_layout(w / "layout", params_file=bad)
    assert gates["drc"]["passed"] and gates["lvs"]["passed"], "the faulty copy must still be a clean layout"
    pex = Path(gates["extraction"]["netlist"])
    c = spec.typical()
    runs = {f"{view} {c.name}": cb.offset_mc(dut, c, w / view).offsets_mv for view, dut in (("schematic", sch),
                                                                                              ("extracted", pex))}
    row = spec.row("comparator_offset")
    return checks.judge_abs_max(runs, float(row["max_abs_mv"]), required_conditions=list(runs),
                                required_count=int(row["samples"]))


def test_offset_capacitor_shrunk_fails_the_offset_row():
    """Planted fault offset_capacitor_shrunk (specification, section planted_faults): C1 at 2x2 um."""
    v = offset_row_on_a_faulty_copy("offset_capacitor_shrunk")
    assert not v.passed, f"shrunk offset capacitor still meets the row: worst {v.worst} mV at {v.worst_condition}"


def test_key_device_mis_sized_fails_the_specification():
    """Planted fault key_device_mis_sized, first term (the specification): MRN 4x wide, its
    dummy unchanged. The second term (LVS) is tests/test_comparator_layout.py."""
    v = offset_row_on_a_faulty_copy("key_device_mis_sized")
    assert not v.passed, f"mis-sized MRN still meets the row: worst {v.worst} mV at {v.worst_condition}"
