"""The cell sign-off helpers every block shares (yokeshift/cellflow.py), and ngspice.run_many's
per-deck callback that counts runs as they finish. Fast: a temporary git repository, a
temporary runs folder, and two tiny ngspice decks."""
from __future__ import annotations

import math
import re
import subprocess
import threading
from collections import namedtuple
from pathlib import Path
from types import SimpleNamespace

import pytest
import yaml

from yokeshift import cellflow, checks, ngspice, paths, unmet


# --- run names -----------------------------------------------------------------------------------

def git(repo: Path, *args: str) -> str:
    return subprocess.run(["git", *args], cwd=repo, check=True, capture_output=True, text=True,
                          timeout=60).stdout.strip()


@pytest.fixture
def repo(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> Path:
    """A git repository with one cell folder `toy` of two design files, committed once."""
    r = tmp_path / "repo"
    (r / "toy").mkdir(parents=True)
    git(r, "init", "-q")
    git(r, "config", "user.email", "test@example.invalid")
    git(r, "config", "user.name", "test")
    (r / "toy" / "a.yaml").write_text("a: 1\n")
    (r / "toy" / "b.yaml").write_text("b: 1\n")
    (r / "toy" / "notes.md").write_text("not a design file\n")
    git(r, "add", ".")
    git(r, "commit", "-q", "-m", "first")
    monkeypatch.setattr(paths, "ROOT", r)
    return r


def test_design_commit_names_the_last_commit(repo: Path) -> None:
    head = git(repo, "log", "-1", "--format=%h")
    assert cellflow.design_commit("toy", ["a.yaml", "b.yaml"]) == head
    assert cellflow.run_id("toy", ["a.yaml", "b.yaml"], "ci") == f"ci@{head}"
    (repo / "toy" / "notes.md").write_text("changed, but not a design file\n")
    assert cellflow.design_commit("toy", ["a.yaml", "b.yaml"]) == head


def test_changed_design_file_is_a_new_design(repo: Path) -> None:
    head = git(repo, "log", "-1", "--format=%h")
    (repo / "toy" / "b.yaml").write_text("b: 2\n")
    assert cellflow.design_commit("toy", ["a.yaml", "b.yaml"]) == f"{head}+changes"
    assert cellflow.run_id("toy", ["a.yaml", "b.yaml"], "signoff") == f"signoff@{head}+changes"
    git(repo, "commit", "-q", "-am", "second")
    second = git(repo, "log", "-1", "--format=%h")
    assert second != head and cellflow.design_commit("toy", ["a.yaml", "b.yaml"]) == second
    assert cellflow.design_commit("toy", ["a.yaml"]) == head  # a.yaml last changed in the first


def test_run_cannot_be_named_without_a_commit(repo: Path) -> None:
    with pytest.raises(cellflow.SignoffError, match="no commit"):
        cellflow.design_commit("toy", ["never_committed.yaml"])
    with pytest.raises(cellflow.SignoffError, match="no design files"):
        cellflow.design_commit("toy", [])
    with pytest.raises(ValueError, match="unknown mode"):
        cellflow.run_id("toy", ["a.yaml"], "nomode")


def test_run_cannot_be_named_outside_git(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(paths, "ROOT", tmp_path)  # not a repository: git fails
    with pytest.raises(cellflow.SignoffError, match="git failed"):
        cellflow.design_commit("toy", ["a.yaml"])


# --- progress ------------------------------------------------------------------------------------

def test_counter_counts_to_its_total_from_many_threads(capsys: pytest.CaptureFixture) -> None:
    c = cellflow.Counter("toy", "offset, extracted ss_0C", 40, "samples").start()
    threads = [threading.Thread(target=lambda: [c.done() for _ in range(5)]) for _ in range(8)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    lines = capsys.readouterr().out.splitlines()
    assert c.count == 40
    assert lines[0] == "[toy sign-off] offset, extracted ss_0C: started (40 samples)"
    counts = [int(re.fullmatch(r"\[toy sign-off\] offset, extracted ss_0C: (\d+) of 40 samples", s).group(1))
              for s in lines[1:]]
    assert counts == list(range(1, 41))  # each count once, in order, up to the total


def test_counter_counts_several_at_once_and_not_past_its_total(capsys: pytest.CaptureFixture) -> None:
    c = cellflow.Counter("toy", "current", 3)
    c.done(2)
    assert capsys.readouterr().out == "[toy sign-off] current: 2 of 3 runs\n"
    with pytest.raises(cellflow.SignoffError, match="4 of 3 runs"):
        c.done(2)
    with pytest.raises(ValueError):
        cellflow.Counter("toy", "x", 2.5)


def test_step_says_start_end_and_failure(capsys: pytest.CaptureFixture) -> None:
    with cellflow.step("toy", "layout"):
        pass
    with pytest.raises(KeyError):
        with cellflow.step("toy", "benches"):
            raise KeyError("x")
    assert capsys.readouterr().out.splitlines() == [
        "[toy sign-off] layout: started", "[toy sign-off] layout: done",
        "[toy sign-off] benches: started", "[toy sign-off] benches: FAILED"]


# --- figures -------------------------------------------------------------------------------------

def test_rounded_never_passes_a_missing_value() -> None:
    assert cellflow.rounded(1.23456, 2) == 1.23
    for bad in (None, math.nan, math.inf, -math.inf):
        assert math.isnan(cellflow.rounded(bad, 3))


def test_relative_paths_and_layout_figures() -> None:
    inside = str(paths.ROOT / "runs" / "x.gds")
    assert cellflow.relative({"a": [inside, "/elsewhere/y"], "b": 3}) == {"a": ["runs/x.gds", "/elsewhere/y"], "b": 3}
    gates = {"drc": {"passed": True, "seconds": 3.2, "gds": inside, "magic": 0}}
    assert cellflow.layout_figures(gates) == {"drc": {"gds": "runs/x.gds", "magic": 0}}


def test_gates_section_needs_a_verdict_for_every_gate() -> None:
    assert cellflow.gates_section({"drc": {"passed": 1}, "lvs": {"passed": False}}, "ci@abc") == {
        "drc": {"passed": True, "run": "ci@abc drc"}, "lvs": {"passed": False, "run": "ci@abc lvs"}}
    with pytest.raises(cellflow.SignoffError):
        cellflow.gates_section({"drc": {"magic": 0}}, "ci@abc")
    with pytest.raises(cellflow.SignoffError):
        cellflow.gates_section({"drc": None}, "ci@abc")


def test_figures_met_again_fails_the_extraction_gate() -> None:
    g = cellflow.figures_met_again({"passed": True}, {"row": True, "budget": False})
    assert g == {"passed": False, "netlist_passed": True, "figures_met_again": "row met, budget not met"}
    assert cellflow.figures_met_again({"passed": True}, {"row": True})["passed"]
    assert not cellflow.figures_met_again({"passed": False}, {"row": True})["passed"]


def test_layout_detail_names_what_each_gate_found() -> None:
    rings = cellflow.layout_detail("layout_check", {"rings": {"A": "ok", "outer": "open"}}, extra=["own line"])
    assert rings == "; guard-ring check (yokeshift/guardring.py), rings: A ok, outer open; own line"
    cc = {"clock_coupling": {"bound_fF": 0.1, "clocks": {
        "rst": {"p": 0.07392, "q": 0.0739, "difference": 0.00002}, "eq": {"p": 0, "q": 2e-17, "difference": 0.02}}}}
    assert cellflow.layout_detail("extraction", cc, coupled_to="the top plates") == (
        "; clock coupling to the top plates (fF, p/q): rst 0.07392/0.0739, eq 0/0.02 (bound on the difference 0.1 fF)")
    drc = {"groups": {"magic": ["drc(full)"], "klayout": ["feol", "beol", "offgrid"]}}
    assert cellflow.layout_detail("drc", drc) == "; decks proven to run: magic drc(full), klayout feol beol offgrid"
    assert cellflow.layout_detail("lvs", {"passed": True}) == ""
    doc = {"gates": {"drc": {"passed": True}, "lvs": {"passed": False}},
           "figures": {"layout": {"drc": {"magic": 0, **drc}, "lvs": {"report": "r.out"}}}}
    assert cellflow.layout_report_lines(doc) == [
        "## Layout gates", "",
        "- drc: pass: magic 0; decks proven to run: magic drc(full), klayout feol beol offgrid",
        "- lvs: FAIL: report r.out"]


# --- writing -------------------------------------------------------------------------------------

@pytest.fixture
def project(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> Path:
    """A project root with a cell folder `toy` and its own runs folder."""
    (tmp_path / "toy").mkdir()
    monkeypatch.setattr(paths, "ROOT", tmp_path)
    monkeypatch.setattr(paths, "RUNS", tmp_path / "runs")
    return tmp_path


DOC = {"block": "toy", "rows": {"r": {"views": {"schematic": {"conditions": {"tt_27C": {"run": "x", "v": [1.5]}}}}}},
       "figures": {"mode": "ci", "run": "ci@abc"}}


def test_ci_outputs_stay_in_the_runs_folder(project: Path) -> None:
    root = cellflow.write_outputs("toy", "ci", DOC, "# toy\n")
    assert root == project / "runs" / "ci" / "toy"
    assert yaml.safe_load((root / "toy_figures.yaml").read_text()) == DOC
    assert (root / "toy_figures.yaml").read_text() == yaml.safe_dump(DOC, sort_keys=False, width=120,
                                                                     default_flow_style=None)
    assert (root / "toy_report.md").read_text() == "# toy\n"
    assert cellflow.figures_path("toy", "ci") == root / "toy_figures.yaml"
    assert not (project / "toy" / "toy_figures.yaml").exists()


def test_signoff_outputs_are_copied_to_the_cell(project: Path) -> None:
    root = cellflow.write_outputs("toy", "signoff", DOC, "# toy\n")
    for name in ("toy_figures.yaml", "toy_report.md"):
        assert (project / "toy" / name).read_text() == (root / name).read_text()


def test_nothing_to_write_fails(project: Path) -> None:
    with pytest.raises(ValueError, match="unknown mode"):
        cellflow.write_outputs("toy", "nomode", DOC, "# toy\n")
    with pytest.raises(cellflow.SignoffError):
        cellflow.write_outputs("toy", "ci", ["not", "a", "document"], "# toy\n")
    with pytest.raises(cellflow.SignoffError):
        cellflow.write_outputs("toy", "ci", DOC, "  \n")
    with pytest.raises(FileNotFoundError):  # sign-off of a cell with no folder
        cellflow.write_outputs("nocell", "signoff", DOC, "# x\n")


def test_main_runs_writes_views_and_prints_the_report(project: Path, capsys: pytest.CaptureFixture) -> None:
    modes, views = [], []

    def run(mode: str) -> dict:
        modes.append(mode)
        return cellflow.write_outputs("toy", mode, DOC, f"# toy report ({mode})\n")

    assert cellflow.main("toy", run, ["--mode", "ci"], views=views.append) == 0
    assert cellflow.main("toy", run, [], views=views.append) == 0
    assert modes == ["ci", "signoff"] and views == [project / "runs" / "signoff" / "toy"]
    out = capsys.readouterr().out
    assert "# toy report (ci)" in out and "# toy report (signoff)" in out
    with pytest.raises(SystemExit):
        cellflow.main("toy", run, ["--mode", "nomode"])


# --- runs counted as they finish -----------------------------------------------------------------

def tiny_deck(folder: Path, value: int) -> Path:
    deck = folder / f"d{value}" / "tiny.spice"
    deck.parent.mkdir(parents=True)
    deck.write_text(f"* tiny\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho RESULT v 0 {value}\n.endc\n.end\n")
    return deck


def test_run_many_counts_each_deck_as_it_finishes(tmp_path: Path, capsys: pytest.CaptureFixture) -> None:
    decks = [tiny_deck(tmp_path, v) for v in (1, 2, 3)]
    c = cellflow.Counter("toy", "tiny", 6, "samples")
    seen = []

    def on_done(r: ngspice.Run) -> None:
        seen.append((r.deck, threading.current_thread() is not threading.main_thread()))
        c.done(2)

    runs = ngspice.run_many(decks, expect=("v",), on_done=on_done)
    assert [r.values("v") for r in runs] == [[1.0], [2.0], [3.0]]
    assert sorted(d for d, _ in seen) == sorted(decks) and all(worker for _, worker in seen)
    assert c.count == 6
    assert capsys.readouterr().out.splitlines()[-1] == "[toy sign-off] tiny: 6 of 6 samples"


def test_run_many_does_not_swallow_an_error_of_on_done(tmp_path: Path) -> None:
    decks = [tiny_deck(tmp_path, v) for v in (1, 2)]
    c = cellflow.Counter("toy", "tiny", 1)
    with pytest.raises(cellflow.SignoffError, match="2 of 1 runs"):
        ngspice.run_many(decks, on_done=lambda r: c.done())


# --- a sizing module's params file ----------------------------------------------------------------

def test_write_or_check_params(tmp_path: Path, capsys: pytest.CaptureFixture) -> None:
    out, last = tmp_path / "toy_params.yaml", tmp_path / "last.yaml"
    assert cellflow.write_or_check("toy.toy_sizing", out, "a: 1\n", True, last) == 1  # no file yet
    assert "toy_sizing: FAIL" in capsys.readouterr().err
    assert cellflow.write_or_check("toy.toy_sizing", out, "a: 1\n", False, last) == 0
    assert out.read_text() == "a: 1\n"
    assert cellflow.write_or_check("toy.toy_sizing", out, "a: 1\n", True, last) == 0
    assert cellflow.write_or_check("toy.toy_sizing", out, "a: 2\n", True, last) == 1
    assert out.read_text() == "a: 1\n"  # a check never writes
    assert cellflow.write_or_check("toy.toy_sizing", out, "a: 1\n", True, last, ["unit: kT/C 0.2 > 0.1"]) == 1
    assert "  unit: kT/C 0.2 > 0.1" in capsys.readouterr().err.splitlines()


# --- CI's figures against the unmet list ---------------------------------------------------------

class AtMost:
    """A measure like unmet.Measure: every condition's `v` at most `limit`."""
    key, unit = "v", "mV"

    def __init__(self, limit: float):
        self.limit = limit

    def run(self, by_cond: dict, required: list) -> checks.Verdict:
        return checks.judge_abs_max({c: [v] for c, v in by_cond.items()}, self.limit, required_conditions=required,
                                    unit="mV")


def listed_as(names: list[str]):
    item = namedtuple("Item", "kind name line")
    return SimpleNamespace(unmet=[item("row (ci)", n, lambda n=n: n) for n in names])


def test_held_or_listed(monkeypatch: pytest.MonkeyPatch) -> None:
    by_view = {"schematic": {"tt_27C": {"v": 0.5}}, "extracted": {"tt_27C": {"v": 2.0}}}
    monkeypatch.setattr(unmet, "load_met_rows", lambda path: {})
    monkeypatch.setattr(unmet, "collect", lambda root: listed_as(["toy_row"]))
    assert cellflow.held_or_listed("toy_row", [AtMost(3.0)], by_view, ["tt_27C"]) == []  # held
    assert cellflow.held_or_listed("toy_row", [AtMost(1.0)], by_view, ["tt_27C"]) == []  # missed, listed
    monkeypatch.setattr(unmet, "collect", lambda root: listed_as(["other_row"]))
    (p,) = cellflow.held_or_listed("toy_row", [AtMost(1.0)], by_view, ["tt_27C"])
    assert "extracted v" in p and "not on the unmet list" in p
    monkeypatch.setattr(unmet, "load_met_rows", lambda path: {"toy_row": {}})
    monkeypatch.setattr(unmet, "collect", lambda root: listed_as(["toy_row"]))
    (p,) = cellflow.held_or_listed("toy_row", [AtMost(1.0)], by_view, ["tt_27C"])
    assert p.startswith("toy_row once met is missed in CI: extracted v")
    # a condition without a figure is never held
    assert cellflow.held_or_listed("toy_row", [AtMost(3.0)], {"schematic": {}}, ["tt_27C"])
