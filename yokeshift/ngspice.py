"""Render ngspice decks from jinja2 templates and run them: one run folder a worker,
one thread a run (.spiceinit), results read from tagged lines the deck prints.

A deck reports a figure by printing `RESULT <key> <index> <value>` from its .control block
(ngspice's `echo`), or from its driver (below). A run that exits non-zero, prints no RESULT line
where one is expected, or prints a value that does not parse, is an error: never a pass, a zero
or a skip.

How many run at once: every run holds one of jobs() slots while its process lives (SLOTS), over
the whole Python process, so that pools inside pools (conditions x decks) never run more
simulator processes than YOKESHIFT_JOBS (or the cores this process may use).

Drivers: a deck may be run by a Python module instead of `ngspice -b` (run(..., driver=...)): the
module loads the deck into ngspice's shared library (Shared, the same ngspice build as the
executable) and drives it from Python. What it adds is branching: a transient paused where runs
begin to differ, then fork()ed once a branch, each copy altering its sources and resuming from
the paused state. A search whose steps differ only after some instant then simulates the common
part once instead of once a step (comparator/comparator_search.py). A copy runs only while its
parent waits on it, so a driver is one running process and holds one slot.
"""
from __future__ import annotations

import ctypes
import json
import math
import os
import signal
import subprocess
import sys
import threading
import traceback
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any, Callable, Iterator

import jinja2

from . import paths
from .spec import Condition
from .tools import ToolMissing, require

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# a generous fixed time-out a run (the longest, a driver searching 20 samples after both
# previous-decision signs on the extracted netlist at ss 0 C, takes about a minute on one
# core): a hung run fails its gate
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


# --- how many simulator processes run at once --------------------------------------------------

def jobs() -> int:
    """Worker count: YOKESHIFT_JOBS, else the cores this process may run on (so that a run
    pinned with taskset to two cores runs two ngspice processes at a time)."""
    try:
        cores = len(os.sched_getaffinity(0))
    except AttributeError:  # not on Linux
        cores = os.cpu_count() or 2
    return max(1, int(os.environ.get("YOKESHIFT_JOBS", cores)))


class Slots:
    """At most jobs() simulator processes at once over the whole Python process, whatever pools
    ask: every run holds a slot while its process lives. The bound is read at each acquire, so a
    changed YOKESHIFT_JOBS counts from the next run on. `peak` is the most ever held at once."""

    def __init__(self) -> None:
        self._cond = threading.Condition()
        self.busy = 0
        self.peak = 0

    @contextmanager
    def held(self) -> Iterator[None]:
        with self._cond:
            while self.busy >= jobs():
                self._cond.wait()
            self.busy += 1
            self.peak = max(self.peak, self.busy)
        try:
            yield
        finally:
            with self._cond:
                self.busy -= 1
                self._cond.notify_all()


SLOTS = Slots()


def _kill_group(p: subprocess.Popen) -> None:
    """Kill a run's whole process group (a driver's forked copies with it)."""
    try:
        os.killpg(p.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def run(deck: Path, expect: tuple[str, ...] = (), timeout: float | None = None, driver: str | None = None) -> Run:
    """Run one deck in its own folder (which gets the .spiceinit), single-threaded, holding one
    of the SLOTS while it runs: `ngspice -b deck`, or with `driver` (a module name) `python -m
    driver deck` (the driver loads the deck into ngspice's shared library: Shared).

    A run still going after `timeout` seconds (default RUN_TIMEOUT_S) is killed with everything
    it started and raises SimError: a hung run is never a pass."""
    ng = require("ngspice")
    if not deck.is_file():
        raise SimError(f"deck not found: {deck}")
    if driver is None:
        cmd = [ng, "-b", deck.name]
    else:
        shared_lib()  # missing: ToolMissing now, not a failure inside the driver
        cmd = [sys.executable, "-m", driver, deck.name]
    (deck.parent / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, OMP_NUM_THREADS="1",
               PYTHONPATH=os.pathsep.join([str(paths.ROOT)] + [p for p in [os.environ.get("PYTHONPATH")] if p]))
    limit = RUN_TIMEOUT_S if timeout is None else timeout
    with SLOTS.held():
        # a session of its own: a time-out kills the run and every process it forked
        p = subprocess.Popen(cmd, cwd=deck.parent, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                             env=env, stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            out, err = p.communicate(timeout=limit)
        except subprocess.TimeoutExpired:
            _kill_group(p)
            p.communicate()
            raise SimError(f"ngspice still running after {limit:g} s on {deck}: killed, the run fails") from None
        except BaseException:
            _kill_group(p)
            p.communicate()
            raise
    (deck.parent / (deck.stem + ".out.txt")).write_text(out + "\n--- stderr ---\n" + err)
    if p.returncode != 0:
        raise SimError(f"{'ngspice' if driver is None else driver} exited {p.returncode} on {deck}: "
                       f"{err.strip()[-400:]}")
    r = Run(deck, out, parse_results(out, str(deck)))
    for key in expect:
        r.values(key)
    return r


def run_many(decks: list[Path], expect: tuple[str, ...] = (), timeout: float | None = None,
             on_done: Callable[[Run], None] | None = None, driver: str | None = None) -> list[Run]:
    """Run decks in parallel, one folder each (at most jobs() at once: SLOTS); any failure
    raises after all have ended.

    `on_done(run)` is called from the worker thread as each deck ends well (e.g. a progress
    counter's step); an exception it raises fails that deck like a failed run."""
    def one(deck: Path) -> Run:
        r = run(deck, expect, timeout, driver)
        if on_done is not None:
            on_done(r)
        return r

    with ThreadPoolExecutor(jobs()) as ex:
        futures = [ex.submit(one, d) for d in decks]
    return [f.result() for f in futures]


# --- ngspice's shared library, for drivers -----------------------------------------------------

def shared_lib() -> Path:
    """libngspice of the ngspice found on PATH (its ../lib, or the system's library folder), the
    build the executable runs; ToolMissing when there is none."""
    exe = Path(require("ngspice")).resolve()
    prefix = exe.parent.parent
    for d in (prefix / "lib", prefix / "lib" / "x86_64-linux-gnu", prefix / "lib64"):
        lib = d / "libngspice.so.0"
        if lib.is_file():
            return lib
    raise ToolMissing(f"libngspice.so.0 not found beside {exe} (under {prefix}/lib): the benches driven "
                      "through ngspice's shared library cannot run and fail")


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BGRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# A pause is asked as `stop when time = t`: ngspice sets a breakpoint at t and stops on it. With
# t an edge of the deck (the instant a source of it starts to move, the same double the deck's
# source computes), that point is one the uninterrupted run has anyway: its points stay the same,
# and a branch resumed from the pause gives that run's waveform bit for bit (tests/test_ngspice.py).
# Anywhere else the pause adds a point of its own and the branches are other runs (the same test
# shows it), so callers pause only on their decks' edges. A transient that never pauses there
# fails the run.
PAUSE_TOLERANCE = 1e-12    # relative: the pause must be on t


class Shared:
    """One ngspice (the shared library) in this process. ngspice's own output goes to this
    process's stdout and stderr, as the executable's would; an "Error" line it prints on stderr
    during a command fails that command."""

    def __init__(self, lib: Path | None = None) -> None:
        self._lib = ctypes.CDLL(str(lib or shared_lib()))
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._errors: list[str] = []
        # the callbacks stay referenced as long as the library may call them
        self._cb = (_SendChar(self._out), _SendStat(lambda *a: 0), _Exit(self._exit), _BGRunning(lambda *a: 0))
        self._lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], None, None, self._cb[3], None)
        for line in SPICEINIT.splitlines():
            self.command(line)

    def _out(self, text: bytes, _id: int, _user: Any) -> int:
        stream, _, msg = text.decode(errors="replace").partition(" ")
        if stream == "stderr" and msg.lstrip().lower().startswith("error"):
            self._errors.append(msg.strip())
        os.write(1 if stream == "stdout" else 2, (msg + "\n").encode())
        return 0

    @staticmethod
    def _exit(status: int, _unload: bool, _quit: bool, _id: int, _user: Any) -> int:
        # ngspice gave up (a fatal error or `quit`): this process ends, and fails
        os.write(2, f"ngspice exited ({status}) inside a driver\n".encode())
        os._exit(3)

    def command(self, text: str) -> None:
        """One ngspice command; its failure (or an Error line it printed) raises SimError."""
        self._errors.clear()
        rc = self._lib.ngSpice_Command(text.encode())
        if rc != 0 or self._errors:
            raise SimError(f"ngspice command {text!r} failed: {'; '.join(self._errors) or f'returned {rc}'}")

    def last(self, name: str) -> float:
        """The last value of vector `name` of the current plot."""
        p = self._lib.ngGet_Vec_Info(name.encode())
        if not p or not p.contents.v_realdata or p.contents.v_length < 1:
            raise SimError(f"ngspice has no vector {name!r} with data")
        v = p.contents
        x = float(v.v_realdata[v.v_length - 1])
        if not math.isfinite(x):
            raise SimError(f"non-finite {name} = {x}")
        return x

    def _paused_at(self, t_pause: float) -> float:
        self.command("delete all")  # the stop is spent: the next resume runs on
        t = self.last("time")
        if abs(t - t_pause) > PAUSE_TOLERANCE * t_pause:
            raise SimError(f"transient stopped at {t!r} s, not paused at {t_pause!r} s (it failed, or never "
                           "met that instant)")
        return t

    def tran(self, t_step: float, t_stop: float, pause_at: float) -> float:
        """Start `tran t_step t_stop` and pause it at pause_at (the instant of an edge of the deck:
        PAUSE_TOLERANCE's comment); returns the pause's time."""
        self.command(f"stop when time = {pause_at!r}")
        self.command(f"tran {t_step!r} {t_stop!r}")
        return self._paused_at(pause_at)

    def resume(self, pause_at: float | None = None, t_stop: float | None = None) -> float:
        """Resume the paused transient, to the next pause at pause_at, or to its end (t_stop,
        checked: a transient that stops short fails). Returns where it stopped."""
        if pause_at is not None:
            self.command(f"stop when time = {pause_at!r}")
            self.command("resume")
            return self._paused_at(pause_at)
        self.command("resume")
        t = self.last("time")
        if t_stop is None or abs(t - t_stop) > 1e-9 * t_stop:
            raise SimError(f"transient ended at {t!r} s, not at its end {t_stop!r} s")
        return t

    def branch(self, fn: Callable[[], Any]) -> Any:
        """fn() in a fork()ed copy of this process, the simulator's state with it; returns fn's
        value (JSON), and the copy ends: what fn altered or ran never reaches this process. A copy
        that fails, or returns nothing, raises SimError here."""
        r, w = os.pipe()
        sys.stdout.flush()
        sys.stderr.flush()
        pid = os.fork()
        if pid == 0:  # the copy
            code = 1
            try:
                os.close(r)
                data = json.dumps(fn()).encode()
                while data:
                    data = data[os.write(w, data):]
                code = 0
            except BaseException:
                traceback.print_exc()
            finally:
                sys.stdout.flush()
                sys.stderr.flush()
                os._exit(code)
        os.close(w)
        chunks = []
        with os.fdopen(r, "rb") as f:
            chunks.append(f.read())
        _, status = os.waitpid(pid, 0)
        if status != 0:
            raise SimError(f"a branch failed (wait status {status}); its error is above")
        try:
            return json.loads(b"".join(chunks))
        except ValueError:
            raise SimError("a branch returned nothing readable") from None


def drive(main: Callable[[Shared, dict], None], argv: list[str] | None = None) -> int:
    """A driver module's entry point: `python -m <module> <deck>` in the deck's folder loads the
    deck into a Shared ngspice and calls main(sim, job), job being the JSON beside the deck
    (<deck stem>.json). Any error: its traceback and exit status 1 (the run fails)."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1:
            raise SystemExit(f"usage: python -m <driver> <deck>; got {argv}")
        deck = Path(argv[0]).resolve()
        job = json.loads(deck.with_suffix(".json").read_text())
        sim = Shared()
        sim.command(f"source {deck}")
        main(sim, job)
        sys.stdout.flush()
        return 0
    except BaseException:
        traceback.print_exc()
        sys.stdout.flush()
        return 1


def result_line(key: str, index: int, value: float) -> None:
    """Print a RESULT line (parse_results) at once: forked copies share this stdout."""
    sys.stdout.flush()
    os.write(1, f"RESULT {key} {index} {value!r}\n".encode())


def cases(sim: Shared, job: dict) -> None:
    """The driver for decks whose runs differ only from one instant on (`python -m
    yokeshift.ngspice <deck>`, run(..., driver=CASES)): `tran t_step t_stop` paused at pause_at
    (an edge of the deck), then per case a copy that sends the case's "alter" commands, resumes
    to t_stop and sends its "after" commands (measure, write, echo RESULT). Each case is thus
    the run from t = 0 that its alters, sent before the transient, would give."""
    sim.tran(job["t_step"], job["t_stop"], pause_at=job["pause_at"])
    for case in job["cases"]:
        def one(case: dict = case) -> bool:
            for c in case["alter"]:
                sim.command(c)
            sim.resume(t_stop=job["t_stop"])
            for c in case["after"]:
                sim.command(c)
            return True
        sim.branch(one)


CASES = "yokeshift.ngspice"   # run(..., driver=CASES): the cases driver above


if __name__ == "__main__":
    raise SystemExit(drive(cases))
