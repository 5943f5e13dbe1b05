"""Planted faults on the comparator's figures: each a patch applied with `git apply` to a copy
of the sizes, each judged beside the unpatched copy (the control) the same way.

A copy (patched or not) is laid out, signed off and extracted like the real cell, and the
comparator_offset row is judged at the typical condition, 40 samples, searched after a previous
decision on +2 LSB (FAULT_PREV_LSB), on its schematic (the
copy's device table as SPICE) and on its extracted netlist. A fault is caught in a view where
the patched copy fails the row and the control passes it. A view where it is not caught is a
listed miss (status.yaml, faults.<name>.misses, printed on the unmet list); this test holds
that list true.
"""
from __future__ import annotations

from pathlib import Path

import pytest
import yaml

from comparator import comparator_benches as cb
from yokeshift import checks, netlist, paths, spec
from tests.comparator_faults import CASES, git_apply, patch_file, patched_params

import comparator_layout_check as clc  # noqa: E402  (comparator/ is on sys.path: tests/conftest.py)

FAULTS = ("offset_capacitor_shrunk", "key_device_mis_sized")
# The row judges each sample on the worse of the searches after +2 LSB and after -2 LSB; a copy
# that fails after one sign fails the row. Faults and control are both judged after +2 LSB
# (half the bench time in CI); the unpatched design's row over both signs is the sign-off's.
FAULT_PREV_LSB = 2.0
VIEWS = ("schematic", "extracted")


def offset_row_on_a_copy(patch: str | None) -> dict[str, checks.Verdict]:
    """Lay out and extract a copy of the sizes (patched, or the control with patch None), then
    judge the offset row at the typical condition on each view: {view: verdict}."""
    w = paths.run_dir("test", f"fault_{patch or 'control'}")
    params = patched_params(patch, w)
    sch = w / "comparator.spice"
    sch.write_text(netlist.spice_subckt(netlist.load_cell("comparator", params_file=params)))
    gates = clc.signoff_layout(w / "layout", params_file=params)
    assert gates["drc"]["passed"] and gates["lvs"]["passed"], "a copy must still be a clean layout"
    duts = {"schematic": sch, "extracted": Path(gates["extraction"]["netlist"])}
    c = spec.typical()
    row = spec.row("comparator_offset")
    return {view: checks.judge_abs_max({c.name: cb.offset_mc(dut, c, w / view, prev_lsb=FAULT_PREV_LSB).offsets_mv},
                                       float(row["max_abs_mv"]), required_conditions=[c.name],
                                       required_count=int(row["samples"]), unit="mV")
            for view, dut in duts.items()}


@pytest.fixture(scope="module")
def control() -> dict[str, checks.Verdict]:
    """The unpatched copy, judged exactly as each patched copy is."""
    return offset_row_on_a_copy(None)


def listed_misses(fault: str) -> list[str]:
    status = yaml.safe_load((paths.ROOT / "status.yaml").read_text())
    return list((status["faults"][fault] or {}).get("misses") or [])


def test_every_patch_says_it_is_a_deliberate_bug_and_applies(tmp_path: Path):
    patches = sorted(CASES.glob("*.patch"))
    assert {p.stem for p in patches} >= set(FAULTS)
    for p in patches:
        patch_file(p.stem)                       # the header is there
        tree = tmp_path / p.stem / "tree"
        (tree / "comparator").mkdir(parents=True)
        (tree / "comparator" / "comparator_params.yaml").write_text(
            (paths.ROOT / "comparator" / "comparator_params.yaml").read_text())
        git_apply(p, tree, check=True)           # raises if `git apply --check` rejects it


def test_a_patch_that_does_not_apply_fails(tmp_path: Path):
    import subprocess
    tree = tmp_path / "tree"
    (tree / "comparator").mkdir(parents=True)
    (tree / "comparator" / "comparator_params.yaml").write_text("devices: {}\n")
    with pytest.raises(subprocess.CalledProcessError):
        git_apply(patch_file("offset_capacitor_shrunk"), tree, check=True)


def judge_fault(fault: str, control: dict[str, checks.Verdict]) -> None:
    bad = offset_row_on_a_copy(fault)
    for view in VIEWS:  # the control must pass where the fault is judged
        assert control[view].passed, f"control fails on the {view}: {control[view].reasons}"
    caught = [v for v in VIEWS if not bad[v].passed]
    assert caught, f"{fault} meets the row on every view: " + ", ".join(
        f"{v} worst {bad[v].worst} mV" for v in VIEWS)
    for v in VIEWS:
        if v not in caught:  # not caught here: it must stand on the list of misses
            assert any(m.startswith(f"{v} view") for m in listed_misses(fault)), (
                f"{fault} is not caught on the {v} (worst {bad[v].worst} mV) and status.yaml does not list it")


def test_offset_capacitor_shrunk_fails_the_offset_row(control):
    """Planted fault offset_capacitor_shrunk (specification, section planted_faults): C1 at 2x2 um."""
    judge_fault("offset_capacitor_shrunk", control)


def test_key_device_mis_sized_fails_the_specification(control):
    """Planted fault key_device_mis_sized, first term (the specification): the stage-1 load M4
    3x wide, its mirror twin M3 unchanged. The second term (LVS) is tests/test_comparator_layout.py."""
    judge_fault("key_device_mis_sized", control)
