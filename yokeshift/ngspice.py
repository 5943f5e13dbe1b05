"""Render ngspice decks from jinja2 templates and run them: one run folder a worker,
one thread a run (.spiceinit), results read from tagged lines the deck prints.

A deck reports a figure by printing `RESULT <key> <index> <value>` from its .control block
(ngspice's `echo`). A run that exits non-zero, prints no RESULT line where one is expected,
or prints a value that does not parse, is an error: never a pass, a zero or a skip.
"""
from __future__ import annotations

import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import jinja2

from . import paths
from .spec import Condition
from .tools import require

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# a generous fixed time-out a run (the longest deck, 5 samples of a 12-step search on the
# extracted netlist at ss 0 C, takes a few minutes on one core): a hung run fails its gate
RUN_TIMEOUT_S = 3600.0


class SimError(RuntimeError):
    """An ngspice run failed or printed something the flow cannot read."""


@dataclass
class Run:
    deck: Path
    stdout: str
    results: dict[str, dict[int, float]] = field(default_factory=dict)

    def values(self, key: str) -> list[float]:
        if key not in self.results:
            raise SimError(f"{self.deck}: no RESULT {key} line in the ngspice output")
        d = self.results[key]
        return [d[i] for i in sorted(d)]


def model_lib() -> Path:
    return paths.pdk_path("libs.tech", "combined", "sky130.lib.spice")


def lib_line(cond: Condition, mismatch: bool) -> str:
    """`.lib` line for a condition; the mismatch section comes from the specification."""
    section = cond.corner.mc_section if mismatch else cond.corner.value
    return f".lib {model_lib()} {section}"


def render(template: Path, out: Path, **values) -> Path:
    """Render a jinja2 deck template; an undefined name is an error, not an empty string."""
    if not template.is_file():
        raise SimError(f"bench template not found: {template}")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(template.parent)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = env.get_template(template.name).render(**values)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def parse_results(text: str, source: str = "ngspice") -> dict[str, dict[int, float]]:
    res: dict[str, dict[int, float]] = {}
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        parts = line.split()
        if len(parts) != 4:
            raise SimError(f"{source}: garbled RESULT line: {line!r}")
        _, key, idx, val = parts
        try:
            v = float(val)
            i = int(idx)
        except ValueError:
            raise SimError(f"{source}: garbled RESULT line: {line!r}") from None
        if not math.isfinite(v):
            raise SimError(f"{source}: non-finite value in {line!r}")
        res.setdefault(key, {})[i] = v
    return res


def run(deck: Path, expect: tuple[str, ...] = (), timeout: float | None = None) -> Run:
    """Run one deck in its own folder (which gets the .spiceinit), single-threaded.

    A run still going after `timeout` seconds (default RUN_TIMEOUT_S) is killed and raises
    SimError: a hung run is never a pass."""
    ng = require("ngspice")
    if not deck.is_file():
        raise SimError(f"deck not found: {deck}")
    (deck.parent / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    limit = RUN_TIMEOUT_S if timeout is None else timeout
    try:
        p = subprocess.run([ng, "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, env=env,
                           stdin=subprocess.DEVNULL, timeout=limit)
    except subprocess.TimeoutExpired:
        raise SimError(f"ngspice still running after {limit:g} s on {deck}: killed, the run fails") from None
    (deck.parent / (deck.stem + ".out.txt")).write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0:
        raise SimError(f"ngspice exited {p.returncode} on {deck}: {p.stderr.strip()[-400:]}")
    r = Run(deck, p.stdout, parse_results(p.stdout, str(deck)))
    for key in expect:
        r.values(key)
    return r


def jobs() -> int:
    """Worker count: YOKESHIFT_JOBS, else the cores this process may run on (so that a run
    pinned with taskset to two cores runs two ngspice processes at a time)."""
    try:
        cores = len(os.sched_getaffinity(0))
    except AttributeError:  # not on Linux
        cores = os.cpu_count() or 2
    return max(1, int(os.environ.get("YOKESHIFT_JOBS", cores)))


def run_many(decks: list[Path], expect: tuple[str, ...] = (), timeout: float | None = None,
             on_done: Callable[[Run], None] | None = None) -> list[Run]:
    """Run decks in parallel, one folder each; any failure raises after all have ended.

    `on_done(run)` is called from the worker thread as each deck ends well (e.g. a progress
    counter's step); an exception it raises fails that deck like a failed run."""
    def one(deck: Path) -> Run:
        r = run(deck, expect, timeout)
        if on_done is not None:
            on_done(r)
        return r

    with ThreadPoolExecutor(jobs()) as ex:
        futures = [ex.submit(one, d) for d in decks]
    return [f.result() for f in futures]
