"""Planted fault bridge_capacitor_mis_sized (yokeshift ADC specification, section planted_faults:
must fail dnl at the mid-code carry).

tests/cases/cdac/bridge_capacitor_mis_sized.patch draws the bridge CBR as two units instead of
one. The test copies the cdac folder out of the repository, applies the patch there with
`git apply`, builds the copy's schematic-side netlist (its device table as SPICE: the copy's own
sizes) with the layout's parasitics that the bridge was sized for (the copy's
cdac_params.yaml, sizing.parasitics: C_P from topl to vssa, top's own to vssa, and the coupling
across the bridge, as ideal capacitors), measures its weights at the typical condition with the
comparator's extracted netlist on the top plate, and runs the SAR loop. (Without C_P the bridge,
sized for the extracted C_P, is too large for the bare device table: that netlist misses codes at
every 16-code wrap whether patched or not, so it cannot tell the fault from the design.) The patched copy must have |DNL| >= 1 LSB at code 127 or
128; the unpatched copy (the control), judged the same way beside it, must pass at every code.
A patch that no longer applies to the current sizes fails loudly (regenerate it: its context is
the CBR line and its two neighbours)."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from cdac import cdac_benches as cb
from cdac import cdac_sar as sar
from yokeshift import netlist, paths, spec

PATCH = paths.ROOT / "tests" / "cases" / "cdac" / "bridge_capacitor_mis_sized.patch"
MID_CODES = (127, 128)


def git_apply(patch: Path, tree: Path, check: bool = False) -> None:
    """`git apply [--check]` in `tree`, kept out of any git work tree; raises on failure."""
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(Path(tree).resolve().parent))
    p = subprocess.run(["git", "apply", *(["--check"] if check else []), str(patch.resolve())], cwd=tree, env=env,
                       capture_output=True, text=True, timeout=60)
    if p.returncode != 0:
        raise AssertionError(f"{patch.name} does not apply to {tree}/cdac/cdac_params.yaml (regenerate it against "
                             f"the current sizes): {p.stderr.strip()}")


def copy_of_cdac(tree: Path, patch: Path | None) -> Path:
    """The cdac folder copied to tree/cdac (patched if asked); returns the copy's SPICE netlist."""
    shutil.copytree(paths.ROOT / "cdac", tree / "cdac", ignore=shutil.ignore_patterns("__pycache__", "runs"))
    params = tree / "cdac" / "cdac_params.yaml"
    before = params.read_text()
    if patch is not None:
        git_apply(patch, tree)
        assert params.read_text() != before, "the patch applied but changed nothing"
    cell = netlist.load_cell("cdac", params_file=params, topology_file=tree / "cdac" / "cdac_topology.yaml")
    out = tree / "cdac.spice"
    text = netlist.spice_subckt(cell)
    assert text.count(".ends") == 1
    out.write_text(cb.with_sized_parasitics(text, params))
    return out


def test_the_patch_says_it_is_a_deliberate_bug_and_applies_to_the_current_sizes(tmp_path):
    text = PATCH.read_text()
    assert text.startswith("# DELIBERATE TEST BUG"), "a planted fault must say first that it is a deliberate test bug"
    assert "bridge_capacitor_mis_sized" in text.splitlines()[0]
    (tmp_path / "cdac").mkdir()
    shutil.copy(paths.ROOT / "cdac" / "cdac_params.yaml", tmp_path / "cdac" / "cdac_params.yaml")
    git_apply(PATCH, tmp_path, check=True)
    # one line changes, and only CBR's m (1 -> 2)
    minus = [l for l in text.splitlines() if l.startswith("-") and not l.startswith("---")]
    plus = [l for l in text.splitlines() if l.startswith("+") and not l.startswith("+++")]
    assert len(minus) == len(plus) == 1 and "CBR:" in minus[0]
    assert minus[0].replace("m: 1}", "m: 2}")[1:] == plus[0][1:]


def test_a_patch_that_does_not_apply_fails(tmp_path):
    (tmp_path / "cdac").mkdir()
    (tmp_path / "cdac" / "cdac_params.yaml").write_text("devices:\n  CBR: {model: cap_mim_m3_1, w: 9, l: 9, m: 1}\n")
    with pytest.raises(AssertionError, match="does not apply"):
        git_apply(PATCH, tmp_path, check=True)


@pytest.fixture(scope="module")
def comparator_pex(comparator_signoff) -> Path:
    return Path(comparator_signoff["extraction"]["netlist"])


def test_bridge_one_unit_too_many_fails_dnl_at_the_mid_code_carry(tmp_path, comparator_pex):
    c = spec.typical()
    work = paths.run_dir("test", "cdac_fault_bridge")
    lin = {}
    for name, patch in (("control", None), ("bridge_capacitor_mis_sized", PATCH)):
        dut = copy_of_cdac(tmp_path / name, patch)
        w = cb.nominal_weights(dut, comparator_pex, [c], work / name)[c.name]
        lin[name] = sar.dnl_inl(w)
    control = sar.judge({c.name: lin["control"]}, required_conditions=[c.name])
    assert control["dnl"].passed, f"the unpatched copy must pass dnl at every code: {control['dnl'].reasons}"
    fault = lin["bridge_capacitor_mis_sized"]
    mid = {code: fault.dnl_at(code) for code in MID_CODES}
    assert any(abs(v) >= sar.limit("dnl") for v in mid.values()), f"DNL at the mid-code carry: {mid}"
    assert not sar.judge({c.name: fault})["dnl"].passed
