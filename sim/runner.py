"""The benches' plain ngspice runner.

run_deck writes a deck into the bench's own run folder, runs `ngspice -b` on it there (every deck
sets `num_threads=1` itself), checks the log and returns the path of the wrdata file that the deck
wrote (its text says DATAFILE where that path goes). Nothing is kept between runs and nothing is
shared with another process: a bench measures its figures from its own runs.

The linear solver. A deck runs on KLU, ngspice's sparse LU for circuit matrices, unless its bench
asks for Sparse 1.3 (ngspice's default solver) by name: run() writes `.options klu` as the deck's
second line (after its title) and fails a run whose log does not name the solver asked for (an
ngspice built without KLU falls back to Sparse 1.3 and runs on in silence). The one deck that asks
for Sparse is the budget's .noise deck (model/budget.py ring_noise and the sampler's): ngspice-45
has no noise analysis on KLU ("Noise simulation is not (yet) supported with 'option KLU'"). A run
on KLU that fails fails its bench: there is no second attempt on another solver. Measured on this
machine (2026-12-21, tt, two decks each run on both solvers side by side): the block benches'
ring_800 (the ring with its loads and divider, 87 ns) 146 s of CPU on KLU against 197 s on Sparse,
the same 5890 time points, the ring's rising crossings within 0.03 ps of each other; the loop
bench's whole core from its preset, closed, its first 100 ns, 163 s against 251 s, its 86 rising
crossings within 3e-6 ps and vctrl within 0.4 nV.
KLU and the metered core: with a 0 V source in series with each block's supply (the metered core of
the loop bench before, benches/power.py) KLU stopped at the closed loop's first time point ("Timestep
too small; initial timepoint") at every corner, and at ss_hot fell to ngspice's transient operating
point, where Sparse 1.3 had run on, and the standby bench's 0 V ammeters stopped it the same way at
ss_hot; the core now takes each block's supply from a source of its own (benches/power.py,
benches/bias.py), which KLU solves from its operating point.

A bench may run its own independent decks side by side: run_all starts each job in a thread of its
own, and at most WIDTH ngspice runs of this process run at once (a gate of this process, so a
run_all inside another's job stays inside the same width). A job wrapped in ahead() takes a slot
that frees before the others' waiting runs: in the whole run of commit 02579ba the model bench's
DTC lead deck, on its block decks' longest path (det_800, the pumps, the helper's edge), waited
343 s at tt for a slot that shorter decks off that path took.

Its two streams. ngspice's standard output (what a deck prints: its print, echo and .meas lines, the
solver's name) goes to NAME.log, its standard error (its notes and warnings: "Note: Starting dynamic
gmin stepping", and the error lines) to NAME.err beside it. One file for both let a note fall inside a
printed line wherever ngspice's buffered output was cut (docs/failures/budget-note-inside-a-printed-line.md):
the budget's readers stopped on a hold current's name cut by a note in a whole run. check_log reads both
files for the error lines; a reader of printed lines reads the log alone.

Every run's CPU time (user and system, from the kernel's accounting of the finished ngspice
process) is added up; cpu_note() gives the sum as a note line for the bench's output.

Width. WIDTH = 3: a bench runs at most three ngspice runs of its own at once, whatever else the
machine runs (the sign-off runs its benches side by side, `signoff run -j` at the machine's core
count plus two: .ci/run). Nothing here depends on a process's priority.
"""
import concurrent.futures
import heapq
import itertools
import os
import subprocess
import threading
import time


WIDTH = 3                # ngspice runs of one bench process at once


class Gate:
    """At most `width` holders at once, as a semaphore; a slot that frees goes to the waiting run of
    the lowest rank (0 inside `ahead`, else 1), in order of arrival within a rank, so that a bench's
    longest path takes a free slot before its decks that can wait. Within this process only."""

    def __init__(self, width):
        self._cond = threading.Condition()
        self._free = width
        self._queue = []                 # heap of (rank, arrival)
        self._arrival = itertools.count()

    def acquire(self, blocking=True):
        with self._cond:
            if not blocking:
                if self._free > 0 and not self._queue:
                    self._free -= 1
                    return True
                return False
            me = (rank(), next(self._arrival))
            heapq.heappush(self._queue, me)
            while self._free == 0 or self._queue[0] != me:
                self._cond.wait()
            heapq.heappop(self._queue)
            self._free -= 1
            self._cond.notify_all()      # a second free slot goes to the next waiter
            return True

    def release(self):
        with self._cond:
            self._free += 1
            self._cond.notify_all()

    def __enter__(self):
        self.acquire()
        return self

    def __exit__(self, *exc):
        self.release()
        return False


_RANK = threading.local()


def rank():
    """The gate's rank of the calling thread's runs: 0 inside `ahead`, else 1."""
    return getattr(_RANK, "value", 1)


def _at_rank(value, job):
    """job wrapped so that it runs at the gate's rank `value`, the thread's own rank restored after."""
    def go():
        before = rank()
        _RANK.value = value
        try:
            return job()
        finally:
            _RANK.value = before
    return go


def ahead(job):
    """job wrapped so that its ngspice runs, and those of the run_all jobs it starts, take a free
    slot of the gate before runs of other jobs (a bench's longest path)."""
    return _at_rank(0, job)


_GATE = Gate(WIDTH)


def set_width(width):
    """A bench of its own width (benches/dtc.py, benches/loop_logic.py): WIDTH and a new gate of
    that width, set before the bench's first run."""
    global WIDTH, _GATE
    if not (isinstance(width, int) and width >= 1):
        raise ValueError(f"a width of whole runs, at least 1, not {width!r}")
    WIDTH = width
    _GATE = Gate(width)
_LOCK = threading.Lock()
_CPU = {"seconds": 0.0, "runs": 0}
_BEGAN = time.monotonic()   # this process's start (the import of this module), for the wall time


class RunError(Exception):
    """ngspice failed (a non-zero exit, an error line, a time step too small, a dropped instance
    line) or wrote no data."""


def err_path(log):
    """The standard error's file of the run whose standard output is `log`: NAME.err beside NAME.log."""
    root, _ = os.path.splitext(log)
    return root + ".err"


def streams(log):
    """The files of a run whose standard output is `log`: the log, and its .err file where there is one."""
    err = err_path(log)
    return [log, err] if os.path.exists(err) else [log]


def check_log(log):
    """The error lines of an ngspice run, from its log and, where there is one, its .err file (err_path):
    error, fatal, timestep too small, and an instance line that ngspice dropped ('... is not a valid
    ... instance line, ignored!'), after which it runs on without that device. Fails on a missing log."""
    lines = []
    for path in streams(log):
        with open(path, errors="replace") as handle:
            lines += handle.read().splitlines()
    return [line for line in lines
            if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
            or ("not a valid" in line.lower() and "ignored" in line.lower())]


def _ngspice(path, log, folder):
    """Run ngspice -b on path in folder, its standard output to log and its standard error to
    err_path(log); returns (exit code, CPU seconds)."""
    with _GATE, open(log, "w") as out, open(err_path(log), "w") as err:
        try:
            child = subprocess.Popen(["ngspice", "-b", path], stdout=out, stderr=err, cwd=folder)
        except OSError as error:
            raise RunError(f"ngspice can't be run: {error}") from None
        _, status, usage = os.wait4(child.pid, 0)
        code = child.returncode = os.waitstatus_to_exitcode(status)   # reaped here, not by Popen
    cpu = usage.ru_utime + usage.ru_stime
    with _LOCK:
        _CPU["seconds"] += cpu
        _CPU["runs"] += 1
    return code, cpu


KLU_LINE = ".options klu"
SOLVERS = {"klu": "Using KLU as Direct Linear Solver", "sparse": "Using SPARSE 1.3 as Direct Linear Solver"}


def with_solver(text, solver="klu"):
    """The deck's text as it is run: with KLU_LINE after its first line (ngspice reads the first line
    as the title) for 'klu', as it is for 'sparse'. Fails on an empty title or an unknown solver."""
    if solver not in SOLVERS:
        raise RunError(f"solver {solver!r}: 'klu' or 'sparse' only")
    lines = text.split("\n")
    if not lines[0].strip():
        raise RunError("a deck's first line is its title: this one is empty")
    if solver == "sparse":
        return text
    return "\n".join([lines[0], KLU_LINE] + lines[1:])


def solver_used(log, solver):
    """Whether the ngspice run says that it solved on `solver` ('klu' or 'sparse'), in its log or its
    .err file (err_path)."""
    for path in streams(log):
        with open(path, errors="replace") as handle:
            if any(line.strip() == SOLVERS[solver] for line in handle):
                return True
    return False


def run(name, text, folder, solver="klu"):
    """Write folder/NAME.sp (with_solver: the text with KLU_LINE after its title, unless solver is
    'sparse') and run it; returns the log's path. Fails on a non-zero exit, an error line of the log,
    or a log that does not name the solver it ran on. For decks that write their own files (raw
    files, say)."""
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(with_solver(text, solver))
    code, _ = _ngspice(path, log, folder)
    bad = check_log(log)
    if code != 0 or bad:
        raise RunError(f"ngspice failed on {path} ({solver}): {bad[:2] or f'exit {code}'}; see {log}")
    if not solver_used(log, solver):
        raise RunError(f"ngspice did not solve {path} on {solver} (its log has no {SOLVERS[solver]!r}); see {log}")
    return log


def outputs(data):
    """The files that a run wrote under its wrdata name: DATAFILE itself and DATAFILE.SUFFIX (a deck
    may write a second wrdata, of an AC analysis say, as DATAFILE.ac), as {suffix: path}."""
    found = {"": data}
    folder, base = os.path.split(data)
    for name in sorted(os.listdir(folder)):
        if name.startswith(base + ".") and name != base:
            found[name[len(base):]] = os.path.join(folder, name)
    return found


def run_deck(name, text, folder, names=None):
    """Write folder/NAME.sp from text, its DATAFILE replaced by folder/NAME.dat, and run it. Returns
    the path of the wrdata file. Raises RunError when ngspice fails or writes no data. (names, the
    vectors that the caller reads back, is accepted and not used here.)"""
    data = os.path.join(folder, f"{name}.dat")
    for stale in outputs(data).values():
        if os.path.exists(stale):
            os.remove(stale)
    run(name, text.replace("DATAFILE", data), folder)
    if not os.path.isfile(data) or os.path.getsize(data) == 0:
        raise RunError(f"ngspice wrote no data for {os.path.join(folder, name + '.sp')}")
    return data


def run_all(jobs):
    """Run the callables in jobs side by side (their ngspice runs WIDTH at most at once) and return
    their results in order. Every job runs to its end; then the first failure, if any, is raised."""
    jobs = list(jobs)
    if len(jobs) <= 1:
        return [job() for job in jobs]
    own = rank()                         # each job runs at the rank of the thread that started it
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(_at_rank(own, job)) for job in jobs]
        concurrent.futures.wait(futures)
    errors = [f.exception() for f in futures if f.exception() is not None]
    if errors:
        raise errors[0]
    return [f.result() for f in futures]


def cpu_seconds():
    """(CPU seconds, runs) of this process's ngspice runs so far."""
    with _LOCK:
        return _CPU["seconds"], _CPU["runs"]


def wall_seconds():
    """Seconds since this process began (the import of this module)."""
    return time.monotonic() - _BEGAN


def cpu_note(what="bench"):
    """The note line that a bench prints at its end: its ngspice CPU seconds and runs, and the
    process's wall time so far."""
    seconds, runs = cpu_seconds()
    return (f"* ngspice CPU of this {what}: {seconds:.1f} s in {runs} runs"
            f" (wall time {wall_seconds():.0f} s; width {WIDTH})")
