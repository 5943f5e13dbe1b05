"""The comparator's CI sign-off: layout gates, benches at the specification's ci_conditions
on the schematic and at tt on the extracted netlist; each step fails CI on a miss.

The offset row fails CI only once met (met_rows.yaml); until then it stands on the unmet
list with its best figure. The run is shared by every test here (one module fixture).
"""
from __future__ import annotations

import pytest
import yaml

from comparator import comparator_signoff as cs
from comparator.comparator_checks import decision_in_time, methods_agree
from yokeshift import paths, spec, unmet


@pytest.fixture(scope="module")
def doc() -> dict:
    return cs.run("ci")


def test_ci_conditions_are_the_specifications(doc):
    conds = doc["rows"]["comparator_offset"]["views"]
    assert list(conds["schematic"]["conditions"]) == [c.name for c in spec.ci_conditions()]
    assert list(conds["extracted"]["conditions"]) == [spec.typical().name]


def test_layout_gates_pass(doc):
    for gate in ("drc", "lvs", "layout_check"):
        assert doc["gates"][gate]["passed"], f"{gate} failed: {doc['figures']['layout'].get(gate)}"


def test_every_sample_measured_and_inside_the_search(doc):
    for view, v in doc["rows"]["comparator_offset"]["views"].items():
        for c, e in v["conditions"].items():
            assert len(e["offset_mv"]) == spec.mc_samples(), (view, c)
            assert all(abs(x) < cs.benches.SEARCH_BOUND_V * 1e3 * 0.999 for x in e["offset_mv"]), (view, c)


def test_second_method_agrees(doc):
    """Each reported offset against an independent search (on the other input)."""
    sch = doc["rows"]["comparator_offset"]["views"]["schematic"]["conditions"][spec.typical().name]["offset_mv"]
    second = doc["figures"]["schematic"][spec.typical().name]["offset_inn_mv"]
    assert methods_agree(sch, second)


def test_decision_within_one_bit_cycle(doc):
    for view in ("schematic", "extracted"):
        for c, f in doc["figures"][view].items():
            t = {"rise": f["decision_time_rise_s"], "fall": f["decision_time_fall_s"]}
            assert decision_in_time(t, doc["figures"]["bit_time_s"]), (view, c, t)


def test_offset_row_once_met_is_held_or_listed(doc):
    """Once met (met_rows.yaml), a miss fails CI; before that the row must be on the unmet list."""
    met = yaml.safe_load((paths.ROOT / "met_rows.yaml").read_text()) or {}
    if "comparator_offset" not in met:
        rep = unmet.collect(paths.ROOT)
        assert "comparator_offset" in {i.name for i in rep.unmet if i.kind == "row"}
        return
    for view, v in doc["rows"]["comparator_offset"]["views"].items():
        for c, e in v["conditions"].items():
            assert max(abs(x) for x in e["offset_mv"]) < spec.row("comparator_offset")["max_abs_mv"], (view, c)
