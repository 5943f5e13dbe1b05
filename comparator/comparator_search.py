"""The comparator's offset searches, driven through ngspice's shared library (yokeshift.ngspice:
Shared, drive): `python -m comparator.comparator_search <deck>` in the deck's folder, the job
beside the deck (<deck stem>.json, written by comparator_benches). The deck holds the circuit
(comparator_offset.spice.j2 or comparator_offset_sweep.spice.j2); the search is here.

Per sample: `reset` draws it (after `setseed <seed>`, one reset a sample, as the one-process-
a-seed decks drew them), then one transient from t = 0 is paused at t_prev = 8.5T, where the
previous decision's input steps in: everything before is common to both previous-decision signs
and to every step of both searches. For each sign a fork()ed copy sets Vprev to the sign's input
and runs on to t_in = 9.5T, where the searched input steps in; for each step of the search a
copy of that sets the step's level and runs to t_read, where out is read. A step is thus the
very transient one run from t = 0 with that level is (the same points up to t_in, the same state
there), simulated from t_in only: the search's decisions, and so its figures, are those of one
transient a step (checked against that form on the committed design, sample by sample).

Output: `RESULT offset_<sign> <k> <V>` (method 1) and `SWEEP_<sign> <k> <stage> <index> <level V>
<v(out) V> <end s>` lines (method 2, comparator_benches.parse_sweep), k counting the samples of
this run from 0.
"""
from __future__ import annotations

import os

from yokeshift import ngspice


def _set_prev(sim: ngspice.Shared, job: dict, prev: float) -> None:
    """The previous decision's input (V) from t_prev over one clock, as the deck's Vprev."""
    tr = job["t_edge"]
    sim.command(f"alter @vprev[pulse] = [ 0 {prev!r} {job['t_prev']!r} {tr!r} {tr!r} {job['t_clk'] - tr!r} 1 ]")


def _level(sim: ngspice.Shared, job: dict, x: float) -> list[float]:
    """In a copy paused at t_in: the searched input at x (V) from t_in, run to t_read; returns
    [v(out), end time] there."""
    tr = job["t_edge"]
    sim.command(f"alter @{job['level_source']}[pulse] = [ 0 {x!r} {job['t_in']!r} {tr!r} {tr!r} 1 1 ]")
    t_end = sim.resume(t_stop=job["t_read"])
    return [sim.last("v(out)"), t_end]


def bisection(sim: ngspice.Shared, job: dict, prev: float) -> float:
    """Method 1 in a copy paused at t_prev: the trip (V) by bisection over +-bound, `iterations`
    halvings, one transient (a copy from t_in) a step; the bracket's middle is returned."""
    _set_prev(sim, job, prev)
    sim.resume(pause_at=job["t_in"])
    lo, hi = -job["bound"], job["bound"]
    for _ in range(job["iterations"]):
        mid = (lo + hi) / 2
        vo, _t = sim.branch(lambda: _level(sim, job, mid))
        if vo > job["half"]:
            hi = mid
        else:
            lo = mid
    return (lo + hi) / 2


def sweep(sim: ngspice.Shared, job: dict, prev: float, k: int, tag: str) -> bool:
    """Method 2 in a copy paused at t_prev: first_levels levels over +-bound, then stages - 1
    zooms into the pair whose outputs straddle half, zoom_levels new levels between its ends
    (the ends' readings reused); a stage without exactly one rising crossing ends the sample.
    Every reading is printed (SWEEP_<tag> line); comparator_benches.parse_sweep judges them."""
    _set_prev(sim, job, prev)
    sim.resume(pause_at=job["t_in"])
    half = job["half"]
    lo, hi = -job["bound"], job["bound"]
    ends: tuple = ()
    for stage in range(job["stages"]):
        n = job["first_levels"] if stage == 0 else job["zoom_levels"] + 2
        crossings, falling, bracket = 0, False, ()
        before: tuple = ()
        for j in range(n):
            x = lo + (hi - lo) * j / (n - 1)
            if stage > 0 and j in (0, n - 1):
                vo, t_end = ends[0 if j == 0 else 1]
            else:
                vo, t_end = sim.branch(lambda: _level(sim, job, x))
            os.write(1, f"SWEEP_{tag} {k} {stage} {j} {x!r} {vo!r} {t_end!r}\n".encode())
            if before and (vo > half) != (before[1] > half):
                crossings += 1
                if vo > half:
                    bracket = (before, (x, vo, t_end))
                else:
                    falling = True
            before = (x, vo, t_end)
        if crossings != 1 or falling:
            break
        (lo, vlo, tlo), (hi, vhi, thi) = bracket
        ends = ((vlo, tlo), (vhi, thi))
    return True


def main(sim: ngspice.Shared, job: dict) -> None:
    """Every sample of the job's seeds, after each of its previous-decision signs."""
    if job["kind"] not in ("bisection", "sweep"):
        raise ValueError(f"unknown search {job['kind']!r}")
    if job.get("noise_columns", 0) and len(job["seeds"]) != 1:
        raise ValueError("a noise file holds one seed's samples: one seed a run")
    k = 0
    for seed, count in job["seeds"]:
        sim.command(f"setseed {int(seed)}")
        for j in range(count):
            sim.command("reset")
            for i in range(job.get("noise_columns", 0)):  # the noise record of this sample only
                sim.command(f"alter vsel{i} dc = {1 if i == j else 0}")
            # out alone is read: storing no other vector saves about 8 % (extracted, tt 27 C)
            sim.command("save v(out)")
            sim.tran(job["t_step"], job["t_read"], pause_at=job["t_prev"])
            for tag, prev in job["signs"]:
                if job["kind"] == "bisection":
                    ngspice.result_line(f"offset_{tag}", k, sim.branch(lambda: bisection(sim, job, prev)))
                else:
                    sim.branch(lambda: sweep(sim, job, prev, k, tag))
            sim.command("destroy all")  # the paused run's plot: memory stays flat over the samples
            k += 1


if __name__ == "__main__":
    raise SystemExit(ngspice.drive(main))
