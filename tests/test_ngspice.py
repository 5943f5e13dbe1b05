"""yokeshift/ngspice.py: how many simulator processes run at once over the whole Python process,
that a failed or hung run fails however it is run, and that a transient paused on an edge and
branched from there is the uninterrupted run, point for point.

The bound is watched with a stand-in `ngspice` on PATH that notes when it starts and ends;
the rest runs the real ngspice (the executable and its shared library)."""
from __future__ import annotations

import json
import os
import threading
import time
from pathlib import Path

import pytest

from yokeshift import ngspice

FAKE = """#!/bin/sh
# stand-in ngspice: note start and end (seconds, this host's clock), sleep, answer or fail
echo "start $(date +%s.%N) $$" >> "{log}"
sleep {sleep}
echo "end $(date +%s.%N) $$" >> "{log}"
case "$(cat "$2")" in *fail*) echo "deliberate failure" >&2; exit 1;; *hang*) exec sleep 1000;; esac
echo "RESULT x 0 1"
"""


@pytest.fixture
def fake_ngspice(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> Path:
    """A PATH whose ngspice is the stand-in; returns its log of starts and ends."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    log = tmp_path / "runs.log"
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE.format(log=log, sleep=0.3))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    return log


def _decks(folder: Path, n: int, text: str = "* a deck\n") -> list[Path]:
    out = []
    for i in range(n):
        d = folder / f"d{i}" / "deck.spice"
        d.parent.mkdir(parents=True)
        d.write_text(text)
        out.append(d)
    return out


def _most_at_once(log: Path) -> int:
    """The most stand-in processes alive at one instant, from their start and end notes."""
    events = []
    for line in log.read_text().splitlines():
        kind, t, _pid = line.split()
        events.append((float(t), 1 if kind == "start" else -1))
    assert sum(e for _, e in events) == 0, "a run started and never ended"
    alive = most = 0
    for _, e in sorted(events, key=lambda x: (x[0], x[1])):  # an end before a start at the same instant
        alive += e
        most = max(most, alive)
    return most


@pytest.mark.parametrize("limit", [1, 2, 3])
def test_nested_pools_never_run_more_than_jobs_at_once(fake_ngspice, tmp_path, monkeypatch, limit):
    """Three pools at once (as comparator_signoff.measure_view runs three conditions, each with
    run_many of its own), 12 runs: never more than YOKESHIFT_JOBS alive at once, and that many
    are (the bound, not a queue of one)."""
    monkeypatch.setenv("YOKESHIFT_JOBS", str(limit))
    results, errors = [], []

    def pool(i: int) -> None:
        try:
            results.extend(ngspice.run_many(_decks(tmp_path / f"pool{i}", 4), expect=("x",)))
        except Exception as e:  # noqa: BLE001 (reported below)
            errors.append(e)
    threads = [threading.Thread(target=pool, args=(i,)) for i in range(3)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert not errors, errors
    assert len(results) == 12
    assert _most_at_once(fake_ngspice) == limit
    assert ngspice.SLOTS.busy == 0


def test_a_failed_run_fails_and_frees_its_slot(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.setenv("YOKESHIFT_JOBS", "1")
    bad = _decks(tmp_path / "bad", 1, "* fail\n")
    with pytest.raises(ngspice.SimError, match="exited 1"):
        ngspice.run(bad[0])
    with pytest.raises(ngspice.SimError, match="exited 1"):   # among good ones, after all have ended
        ngspice.run_many(_decks(tmp_path / "good", 2) + bad)
    assert ngspice.SLOTS.busy == 0
    assert ngspice.run(_decks(tmp_path / "after", 1)[0], expect=("x",)).values("x") == [1.0]


def test_a_hung_run_is_killed_fails_and_frees_its_slot(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.setenv("YOKESHIFT_JOBS", "1")
    hung = _decks(tmp_path / "hung", 1, "* hang\n")
    t0 = time.monotonic()
    with pytest.raises(ngspice.SimError, match="still running"):
        ngspice.run(hung[0], timeout=2)
    assert time.monotonic() - t0 < 30
    assert ngspice.SLOTS.busy == 0
    assert ngspice.run(_decks(tmp_path / "after", 1)[0], expect=("x",)).values("x") == [1.0]


def test_a_missing_result_is_a_failure(fake_ngspice, tmp_path):
    with pytest.raises(ngspice.SimError, match="no RESULT y"):
        ngspice.run(_decks(tmp_path / "d", 1)[0], expect=("y",))


# --- the shared library and branching, on the real ngspice ---------------------------------------

T = 1e-6
# A node that tracks the input only while the clock is low and a 1 ns tracking constant, so that
# the time points just after the clock's edge at 3T decide what it holds: a branch whose points
# differ from the uninterrupted run's gives another answer.
DECK = f"""* branching: the input steps to a level at 3T, with the clock's edge
Vclk clk 0 pulse(0 1 {{3*{T}}} 10n 10n {T} {2 * T})
Vin in 0 pwl(0 0 {3 * T!r} 0 {3 * T + 10e-9!r} 0.5)
Bh 0 h I = (v(in) - v(h)) * (v(clk) < 0.02 ? 1e-3 : 1e-18)
Ch h 0 1e-12
R1 in o 1k
C1 o 0 1n
.end
"""


def _level(v: float) -> str:
    return f"alter @vin[pwl] = [ 0 0 {3 * T!r} 0 {3 * T + 10e-9!r} {v!r} ]"


AFTER = ["set numdgt=16", "let n = length(time)", "let vh = v(h)[n - 1]", "let vo = v(o)[n - 1]",
         "echo RESULT n {i} $&n", "print vh vo"]


def _branched(folder: Path, levels: list[float], pause_at: float) -> ngspice.Run:
    deck = folder / "deck.spice"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(DECK)
    cases = [{"alter": [_level(v)], "after": [a.format(i=i) for a in AFTER]} for i, v in enumerate(levels)]
    deck.with_suffix(".json").write_text(json.dumps({"t_step": 20e-9, "t_stop": 5 * T, "pause_at": pause_at,
                                                     "cases": cases}))
    return ngspice.run(deck, expect=("n",), driver=ngspice.CASES)


def _uninterrupted(folder: Path, level: float) -> ngspice.Run:
    deck = folder / "deck.spice"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(DECK.replace(".end\n", ".control\n" + _level(level) + f"\ntran 20e-9 {5 * T!r}\n"
                                 + "\n".join(a.format(i=0) for a in AFTER) + "\n.endc\n.end\n"))
    return ngspice.run(deck, expect=("n",))


def _printed(r: ngspice.Run) -> list[str]:
    return [line for line in r.stdout.splitlines() if line.startswith(("vh =", "vo ="))]


def test_a_branch_is_the_uninterrupted_run_point_for_point(tmp_path):
    """Paused on the edge at 3T and branched there, each level gives the uninterrupted run's
    time points and values to the last digit; two levels give two answers (the branches do not
    share what they did after the pause)."""
    levels = [0.2, 0.4]
    b = _branched(tmp_path / "branched", levels, 3 * T)
    printed = _printed(b)
    assert b.values("n") and len(printed) == 2 * len(levels)
    for i, v in enumerate(levels):
        u = _uninterrupted(tmp_path / f"whole{i}", v)
        assert b.values("n")[i] == u.values("n")[0]
        assert printed[2 * i:2 * i + 2] == _printed(u), (printed, _printed(u))
    assert printed[0:2] != printed[2:4]


def test_a_pause_off_the_edge_is_another_run(tmp_path):
    """Paused 1 ps before the edge, the branch has a point the uninterrupted run does not have, and
    the tracking node ends elsewhere: the equality above is not one any pause would pass."""
    b = _branched(tmp_path / "off", [0.2], 3 * T - 1e-12)
    u = _uninterrupted(tmp_path / "whole", 0.2)
    assert _printed(b) != _printed(u)


def test_a_transient_that_never_pauses_fails(tmp_path):
    with pytest.raises(ngspice.SimError, match="not paused"):
        _branched(tmp_path / "late", [0.2], 6 * T)   # after the transient's end


def test_a_failed_branch_fails_the_run(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text(DECK)
    deck.with_suffix(".json").write_text(json.dumps({"t_step": 20e-9, "t_stop": 5 * T, "pause_at": 3 * T, "cases": [
        {"alter": [_level(0.2)], "after": ["echo RESULT n 0 1"]},
        {"alter": ["alter @nosuchsource[pwl] = [ 0 0 1e-6 1 ]"], "after": ["echo RESULT n 1 1"]}]}))
    with pytest.raises(ngspice.SimError, match="exited 1"):
        ngspice.run(deck, expect=("n",), driver=ngspice.CASES)


def test_a_hung_driver_is_killed_with_its_branches(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text(DECK)
    # a case that does not end in any useful time: a second transient at a 1 fs step, in a branch
    deck.with_suffix(".json").write_text(json.dumps({"t_step": 20e-9, "t_stop": 5 * T, "pause_at": 3 * T, "cases": [
        {"alter": [_level(0.2)], "after": ["tran 1e-15 1 0 1e-15"]}]}))
    t0 = time.monotonic()
    with pytest.raises(ngspice.SimError, match="still running"):
        ngspice.run(deck, driver=ngspice.CASES, timeout=5)
    assert time.monotonic() - t0 < 60
    assert ngspice.SLOTS.busy == 0


def test_missing_shared_library_fails(tmp_path, monkeypatch):
    """An ngspice without its shared library beside it: the driven benches cannot run: ToolMissing."""
    bin_dir = tmp_path / "prefix" / "bin"
    bin_dir.mkdir(parents=True)
    (bin_dir / "ngspice").write_text("#!/bin/sh\nexit 0\n")
    (bin_dir / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    deck = tmp_path / "deck.spice"
    deck.write_text(DECK)
    with pytest.raises(ngspice.ToolMissing):
        ngspice.run(deck, driver=ngspice.CASES)
