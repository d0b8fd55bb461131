"""The benches' one ngspice runner: a deck runs in batch, one thread, under a cap of runs at once
shared by every bench on the machine, and a deck that this build tree has already simulated on the
same inputs is not simulated again.

The cap. A run holds one of slots() lock files (fcntl.flock, in the system's temporary folder) while
ngspice runs; slots() is the number of cores that this process may use. A bench may run its
independent decks side by side (run_all), and however many bench runs the sign-off starts at once,
no more ngspice runs than cores run together. A lock held by a process that dies is let go with it.
Runs wait for a slot in the order of their priority (set_priority: the benches on the sign-off's
longest path, the model and loop benches at the corners, go first), then of their arrival; a run
that other runs wait for (the same deck, below) takes the first of their priorities. Inside
`with ahead():` a bench's runs queue one step before its own priority: the decks on its longest
path (at a corner, the tuning sweeps at VL, VH and between, the 800 MHz chain of the block benches,
the loop's presets and its closed loop), so that a deck that the rest waits for is not queued
behind one that can wait.
A bench on the longest path holds its place in the queue from its start (hold_place) until it
queues its first run: the sign-off starts every bench at once, and the model and loop benches take
some 30 s to write their first decks, in which a bench of a later priority would otherwise take
every core for its first runs; and the sign-off starts the gate bench, whose cells are few, some
30 s before them, so a bench of a later priority waits at its start (wait_for_first) until a
ticket or place of an earlier priority is in the queue, or FIRST_WAIT seconds have passed. A run
of priority 0 (a corner's longest path) that ends keeps its slot for up to GRACE seconds for the
next run of the same process: the next deck of a chain is written after its predecessor's
waveforms are read, and the slot would otherwise go to a waiter that arrived while it ran.

The reuse. The key of a deck is the SHA-256 of: its top-level statements, each file that it
includes read in its place (its own includes in turn; files of the kit under $PDK_ROOT are named by
their path), with continuation lines joined and comment lines dropped; the text of every subcircuit
that those statements reach through instance lines (every word of an X line that names a
subcircuit counts, and theirs in turn); the names of the vectors kept; and ngspice's version. The
run's own folder is left out, so the same deck in another bench's folder has the same key: the
model bench and the loop bench run the same block benches at a corner, a loop bench's mismatch
sample sweeps the ring as the vco bench's sample of the same seed does, and the vco bench's sweeps at
ss_hot, 125 C and ff_cold, -40 C are the block benches' tuning there. A fault that changes a cell
changes the key of every deck that reaches that cell, and of no other: under the loop filter's fault
the tuning sweeps (no loop filter in them) are taken from the spec's runs. A finished run's wrdata
files (DATAFILE and any DATAFILE.SUFFIX) and log are kept under build/simcache/KEY; a run that fails
is not kept. Two runs of one key at once: the second waits on the key's lock and takes the first's
results.
"""
import concurrent.futures
import contextlib
import fcntl
import hashlib
import os
import random
import re
import shutil
import subprocess
import tempfile
import threading
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CACHE = os.path.join(ROOT, "build", "simcache")
INCLUDE = re.compile(r'^\s*\.(include|inc|lib)\s+"?([^"\s]+)"?', re.IGNORECASE | re.MULTILINE)
SCHEMA = "2"         # bump when what a kept run holds, or the key, changes
POLL = 0.2           # seconds between tries for a free slot
PRIORITY_ENV = "CORECLK_RUN_PRIORITY"   # set_priority puts it here too, for the bench's own subprocesses
PRIORITY = 5         # a bench sets its runs' priority (0 first ... 9 last) with set_priority; a
                     # process started by a bench (model/budget.py, say) takes its bench's from the
                     # environment
SLOT_FOLDER = None   # the slots' folder; None: the machine's (a test gives its own)
_LOCAL = threading.local()   # .ahead: this thread's runs are on its bench's longest path
_PLACE = []          # the queue ticket that hold_place wrote for this process, until its first run
FIRST_WAIT = 90      # seconds that wait_for_first waits at most for an earlier priority to queue
GRACE = 3.0          # seconds that an ended run of priority 0 keeps its slot for its process's next
_KEPT = []           # [handle, folder] of slots so kept, until taken or GRACE is over
_KEPT_LOCK = threading.Lock()


def set_priority(value):
    """The priority of this process's runs, and of the processes that it starts, in the queue for
    slots: 0 goes first."""
    global PRIORITY
    if not (isinstance(value, int) and 0 <= value <= 9):
        raise RunError(f"a run's priority is a whole number from 0 to 9, not {value!r}")
    PRIORITY = value
    os.environ[PRIORITY_ENV] = str(value)


@contextlib.contextmanager
def ahead(on=True):
    """Runs started inside (in this thread, and in the jobs of a run_all called from it) queue one
    priority step before the bench's own (0 stays 0); with on=False, at the bench's own again (a
    deck inside an ahead() block that is not on the longest path)."""
    before = getattr(_LOCAL, "ahead", False)
    _LOCAL.ahead = bool(on)
    try:
        yield
    finally:
        _LOCAL.ahead = before


def current_priority():
    """The priority of a run started now in this thread: the bench's, one step less inside ahead()."""
    return max(0, PRIORITY - 1) if getattr(_LOCAL, "ahead", False) else PRIORITY


def _folder(folder=None):
    return folder or SLOT_FOLDER or os.path.join(tempfile.gettempdir(), f"coreclk-ngspice-{os.getuid()}")


def hold_place(folder=None):
    """Write a ticket of this process's priority in the queue (PRIORITY-TIME-PID-place) that no run
    holds: runs of a later priority wait behind it, as behind any ticket, and it goes when this
    process queues its first run (drop_place), or with the process. Returns its path."""
    queue = os.path.join(_folder(folder), "queue")
    os.makedirs(queue, exist_ok=True)
    drop_place()
    path = os.path.join(queue, f"{current_priority()}-{time.time():017.6f}-{os.getpid()}-place")
    open(path, "w").close()
    _PLACE.append(path)
    return path


def earlier_queued(folder=None):
    """Whether a live ticket or place of a priority before this process's is in the queue."""
    queue = os.path.join(_folder(folder), "queue")
    if not os.path.isdir(queue):
        return False
    mine = current_priority()
    return any(int(name.split("-")[0]) < mine for name in os.listdir(queue) if _alive(queue, name, 2))


def wait_for_first(folder=None, limit=None):
    """At a bench's start: wait until earlier_queued() or `limit` seconds (FIRST_WAIT) have passed;
    the bench's runs then queue behind the earlier ones. Returns the seconds waited."""
    began = time.monotonic()
    limit = FIRST_WAIT if limit is None else limit
    while not earlier_queued(folder) and time.monotonic() - began < limit:
        time.sleep(POLL)
    return time.monotonic() - began


def drop_place():
    """Take away the ticket that hold_place wrote, if any."""
    while _PLACE:
        with contextlib.suppress(OSError):
            os.remove(_PLACE.pop())


def _inherited():
    text = os.environ.get(PRIORITY_ENV)
    if text is None:
        return
    if not (text.isdigit() and len(text) == 1):
        raise RunError(f"${PRIORITY_ENV} is a whole number from 0 to 9, not {text!r}")
    set_priority(int(text))


class RunError(Exception):
    """ngspice failed (a non-zero exit, an error line, a time step too small, a dropped instance
    line) or wrote no data."""


def slots():
    """How many ngspice runs may run at once on this machine: the cores this process may use."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def _alive(folder, words, at, name=None):
    """Whether a ticket or marker (PRIORITY-...-PID-...: words, the pid its at-th field, '-'
    between) names a process that is still running; the file (folder/name, name defaulting to
    words) of a process that has died is removed. A garbled name is not alive."""
    fields = words.split("-")
    try:
        int(fields[0])
        pid = int(fields[at])
    except (IndexError, ValueError):
        return False
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        with contextlib.suppress(OSError):
            os.remove(os.path.join(folder, name or words))
        return False
    except PermissionError:
        pass
    return True


class Slot:
    """One of `count` machine-wide run slots, held from enter to exit (a blocking wait for one).

    Waiters queue by priority, then by arrival: each writes a ticket (PRIORITY-TIME-PID-THREAD) in
    the queue folder, and only the first live ticket in that order tries for a free slot (every
    POLL seconds), so a slot that comes free goes to the waiter of the lowest priority number, the
    earliest of them. Tickets of processes that have died are dropped. raise_to: a callable giving
    a priority number (or None), asked at every try; the ticket moves up to it while it is lower
    than the run's own (a run that others wait for takes their priority: run_deck)."""

    def __init__(self, folder=None, count=None, priority=None, raise_to=None):
        self.folder = _folder(folder)
        self.count = count or slots()
        self.priority = current_priority() if priority is None else priority
        if not (isinstance(self.priority, int) and 0 <= self.priority <= 9):
            raise RunError(f"a run's priority is a whole number from 0 to 9, not {self.priority!r}")
        self.raise_to = raise_to
        self.handle = None

    def _now(self):
        other = self.raise_to() if self.raise_to is not None else None
        return self.priority if other is None else min(self.priority, other)

    def _rank(self, queue, mine):
        live = sorted(name for name in os.listdir(queue) if _alive(queue, name, 2))
        return live.index(mine) if mine in live else 0

    def _try(self):
        order = list(range(self.count))
        random.shuffle(order)
        for k in order:
            handle = open(os.path.join(self.folder, f"slot{k}"), "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            self.handle = handle
            return True
        return False

    def _take_kept(self):
        """A slot that an ended run of this process kept (priority 0 only), if this run is of
        priority 0 too."""
        if self.priority != 0 or (self.raise_to is not None and self.raise_to() not in (None, 0)):
            return False
        with _KEPT_LOCK:
            for entry in _KEPT:
                if entry[1] == self.folder:
                    _KEPT[:] = [e for e in _KEPT if e is not entry]
                    self.handle = entry[0]
                    return True
        return False

    def __enter__(self):
        queue = os.path.join(self.folder, "queue")
        os.makedirs(queue, exist_ok=True)
        if self._take_kept():
            drop_place()
            return self
        stamp = f"{time.time():017.6f}-{os.getpid()}-{threading.get_ident()}"
        shown = self._now()
        mine = f"{shown}-{stamp}"
        ticket = os.path.join(queue, mine)
        open(ticket, "w").close()
        drop_place()
        try:
            while True:
                now = self._now()
                if now != shown:
                    moved = os.path.join(queue, f"{now}-{stamp}")
                    os.rename(ticket, moved)
                    ticket, mine, shown = moved, f"{now}-{stamp}", now
                if self._rank(queue, mine) == 0 and self._try():
                    return self
                time.sleep(POLL)
        finally:
            with contextlib.suppress(OSError):
                os.remove(ticket)

    def __exit__(self, *exc):
        handle, self.handle = self.handle, None
        if self._now() == 0 and GRACE > 0:
            entry = [handle, self.folder]
            with _KEPT_LOCK:
                _KEPT.append(entry)
            timer = threading.Timer(GRACE, _let_go, args=(entry,))
            timer.daemon = True
            timer.start()
        else:
            _unlock(handle)
        return False


def _unlock(handle):
    fcntl.flock(handle, fcntl.LOCK_UN)
    handle.close()


def _let_go(entry):
    """The end of a kept slot's grace: let it go unless a run of its process took it."""
    with _KEPT_LOCK:
        # by identity: a slot taken and kept again is a new entry with the same handle
        if not any(e is entry for e in _KEPT):
            return
        _KEPT[:] = [e for e in _KEPT if e is not entry]
    _unlock(entry[0])


_VERSION = None


def ngspice_version():
    global _VERSION
    if _VERSION is None:
        try:
            out = subprocess.run(["ngspice", "-v"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                 text=True, timeout=60).stdout
        except (OSError, subprocess.TimeoutExpired) as error:
            raise RunError(f"ngspice can't be run: {error}") from None
        lines = [x for x in out.splitlines() if "ngspice" in x.lower()]
        if not lines:
            raise RunError("ngspice -v printed no version")
        _VERSION = lines[0].strip()
    return _VERSION


def _logical_lines(text):
    """The statements of a SPICE text: '+' continuations joined to their line, blank lines and
    full-line comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


class _Reading:
    """What a deck reads: its top-level statements in order, each non-kit include read in its place,
    and every subcircuit defined in them, by lower-case name (a name defined twice keeps both)."""

    def __init__(self):
        self.top = []
        self.subckts = {}
        kit = os.environ.get("PDK_ROOT")
        self.kit = os.path.abspath(kit) + os.sep if kit else None

    def read(self, text, base, seen):
        body, name, depth = None, None, 0
        for line in _logical_lines(text):
            low = line.lower()
            if low.startswith(".subckt"):
                if depth == 0:
                    words = low.split()
                    if len(words) < 2:
                        raise RunError(f"a .subckt line with no name: {line!r}")
                    name, body = words[1], []
                body.append(line)
                depth += 1
                continue
            if depth > 0:
                if INCLUDE.match(line):
                    raise RunError(f"an include inside subcircuit {name} (not read by the key): {line!r}")
                body.append(line)
                if low.startswith(".ends"):
                    depth -= 1
                    if depth == 0:
                        self.subckts.setdefault(name, []).append("\n".join(body))
                continue
            match = INCLUDE.match(line)
            if match:
                target = match.group(2)
                path = os.path.abspath(target if os.path.isabs(target) else os.path.join(base, target))
                if self.kit and path.startswith(self.kit):
                    self.top.append(line)
                else:
                    self.include(path, seen)
                continue
            self.top.append(line)
        if depth:
            raise RunError(f"subcircuit {name} has no .ends")

    def include(self, path, seen):
        if path in seen:
            raise RunError(f"{path} includes itself")
        try:
            with open(path, errors="replace") as handle:
                text = handle.read()
        except OSError as error:
            raise RunError(f"an included file can't be read: {error}") from None
        self.top.append(f".include <{os.path.basename(path)}>")
        self.read(text, os.path.dirname(path), seen | {path})

    def reached(self):
        """The subcircuits that the top level's instances use, and theirs in turn: every word of an
        instance line (X...) that names a subcircuit defined here counts, so that no use is missed."""
        def uses(lines):
            return {word.lower() for line in lines if line[:1] in "xX" for word in line.split()[1:]} & set(self.subckts)
        found, todo = set(), uses(self.top)
        while todo:
            name = todo.pop()
            if name in found:
                continue
            found.add(name)
            for text in self.subckts[name]:
                todo |= uses(text.splitlines()[1:])
        return sorted(found)


def deck_key(text, folder, names):
    """The key of a deck written in folder (see the head): the same statements, the same subcircuits
    that they reach, kept vectors and ngspice give the same key."""
    folder = os.path.abspath(folder)
    reading = _Reading()
    reading.read(text, folder, frozenset())
    parts = [SCHEMA, ngspice_version(), " ".join(names), "\n".join(reading.top).replace(folder, "<folder>")]
    for name in reading.reached():
        parts += [name] + reading.subckts[name]
    return hashlib.sha256("\0".join(parts).encode()).hexdigest()


def check_log(log):
    """The error lines of an ngspice log: error, fatal, timestep too small, and an instance line
    that ngspice dropped ('... is not a valid ... instance line, ignored!'), after which it runs on
    without that device."""
    with open(log, errors="replace") as handle:
        lines = handle.read().splitlines()
    return [line for line in lines
            if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
            or ("not a valid" in line.lower() and "ignored" in line.lower())]


def wanted(entry):
    """The lowest priority number among the live runs that wait for this key's lock (their marker
    files ENTRY.want-PRIORITY-PID-THREAD), or None."""
    folder, base = os.path.split(entry)
    found = [name[len(base) + 6:] for name in os.listdir(folder)
             if name.startswith(base + ".want-") and _alive(folder, name[len(base) + 6:], 1, name)]
    return min((int(words.split("-")[0]) for words in found), default=None)


def _run_ngspice(path, log, folder, entry):
    with Slot(raise_to=lambda: wanted(entry)):
        with open(log, "w") as out:
            return subprocess.run(["ngspice", "-b", path], stdout=out, stderr=subprocess.STDOUT,
                                  cwd=folder).returncode


def outputs(data):
    """The files that a run wrote under its wrdata name: DATAFILE itself and DATAFILE.SUFFIX (a deck
    may write a second wrdata, of an AC analysis say, as DATAFILE.ac), as {suffix: path}."""
    found = {"": data}
    folder, base = os.path.split(data)
    for name in sorted(os.listdir(folder)):
        if name.startswith(base + ".") and name != base:
            found[name[len(base):]] = os.path.join(folder, name)
    return found


def run_deck(name, text, folder, names, cache=None):
    """Write folder/NAME.sp from text (its DATAFILE is folder/NAME.dat), and run it, or take a kept
    run of the same key. Returns the path of the wrdata file. Raises RunError when ngspice fails or
    writes no data."""
    cache = CACHE if cache is None else cache
    path = os.path.join(folder, f"{name}.sp")
    data = os.path.join(folder, f"{name}.dat")
    log = os.path.join(folder, f"{name}.log")
    for stale in outputs(data).values():
        if os.path.exists(stale):
            os.remove(stale)
    with open(path, "w") as handle:
        handle.write(text.replace("DATAFILE", data))
    key = deck_key(text, folder, names)
    entry = os.path.join(cache, key[:2], key)
    os.makedirs(os.path.dirname(entry), exist_ok=True)
    # while this run waits for the key's lock, its marker tells the holder its priority, which the
    # holder's run takes if it is first (a vco run holding a sweep that the loop bench waits for)
    marker = f"{entry}.want-{current_priority()}-{os.getpid()}-{threading.get_ident()}"
    with open(entry + ".lock", "a") as lock:
        open(marker, "w").close()
        try:
            fcntl.flock(lock, fcntl.LOCK_EX)
        finally:
            os.remove(marker)
        try:
            kept = _kept(entry)
            if kept is not None:
                drop_place()      # a run of this bench is served: its place is no longer held
                for suffix in kept:
                    shutil.copyfile(os.path.join(entry, "run.dat" + suffix), data + suffix)
                shutil.copyfile(os.path.join(entry, "run.log"), log)
                with open(log, "a") as handle:
                    handle.write(f"\n* coreclk runner: this run's results kept from an earlier run of the same"
                                 f" deck and inputs (key {key})\n")
                return data
            code = _run_ngspice(path, log, folder, entry)
            bad = check_log(log)
            if code != 0 or bad:
                raise RunError(f"ngspice failed on {path}: {bad[:2] or code}; see {log}")
            if not os.path.isfile(data) or os.path.getsize(data) == 0:
                raise RunError(f"ngspice wrote no data for {path}; see {log}")
            _keep(entry, outputs(data), log)
            return data
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def _kept(entry):
    """The suffixes of a complete kept run (its wrdata files, each of the size that its 'done' file
    gives, and its log), or None."""
    try:
        with open(os.path.join(entry, "done")) as handle:
            rows = [line.split() for line in handle if line.strip()]
        sizes = {}
        for row in rows:
            if len(row) != 2 or not (row[0] == "-" or row[0].startswith(".")):
                return None
            sizes["" if row[0] == "-" else row[0]] = int(row[1])
        if "" not in sizes or not os.path.isfile(os.path.join(entry, "run.log")):
            return None
        for suffix, size in sizes.items():
            if os.path.getsize(os.path.join(entry, "run.dat" + suffix)) != size:
                return None
        return sorted(sizes)
    except (OSError, ValueError):
        return None


def _keep(entry, files, log):
    if os.path.isdir(entry):
        shutil.rmtree(entry)
    os.makedirs(entry)
    for suffix, path in files.items():
        shutil.copyfile(path, os.path.join(entry, "run.dat" + suffix))
    shutil.copyfile(log, os.path.join(entry, "run.log"))
    with open(os.path.join(entry, "done"), "w") as handle:
        for suffix, path in files.items():
            handle.write(f"{suffix or '-'} {os.path.getsize(path)}\n")


def run_all(jobs):
    """Run the callables in jobs side by side (each takes its own slot when it runs ngspice) and
    return their results in order. Every job runs to its end; then the first failure, if any, is
    raised. A run_all inside ahead() runs its jobs inside ahead() too."""
    jobs = list(jobs)
    if len(jobs) <= 1:
        return [job() for job in jobs]
    first = getattr(_LOCAL, "ahead", False)

    def within(job):
        _LOCAL.ahead = first
        return job()

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(within, job) for job in jobs]
        concurrent.futures.wait(futures)
    errors = [f.exception() for f in futures if f.exception() is not None]
    if errors:
        raise errors[0]
    return [f.result() for f in futures]


_inherited()
