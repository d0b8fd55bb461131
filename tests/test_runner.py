"""sim/runner.py, the plain ngspice runner: a deck with a known answer, a failing deck, a deck that
writes no data, the width of run_all, and the CPU accounting. Runs ngspice (on PATH)."""
import os
import subprocess
import sys
import tempfile
import threading
import time
import unittest

from measure import read_wrdata
from sim import runner

RC = """* runner test: an RC charged from 1 V, tau = 1 us
V1 in 0 DC 1
R1 in out 1k
C1 out 0 1n
.ic v(out)=0
.tran 10n 3u 0 10n uic
.control
set num_threads=1
run
wrdata DATAFILE v(out)
.endc
.end
"""


class RunDeck(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp(prefix="runner-")

    def test_rc_known_answer(self):
        data = runner.run_deck("rc", RC, self.dir, ["out"])
        self.assertEqual(data, os.path.join(self.dir, "rc.dat"))
        t, v = read_wrdata(data, ["out"])["out"]
        at = abs(t - 1e-6).argmin()
        # 1 - 1/e at one time constant: a factor of 2 in R or C gives 0.39 or 0.86
        self.assertAlmostEqual(v[at], 1 - 1 / 2.718281828, delta=0.01)
        with open(os.path.join(self.dir, "rc.sp")) as handle:
            self.assertNotIn("DATAFILE", handle.read())

    def test_solved_on_klu(self):
        runner.run_deck("rck", RC, self.dir, ["out"])
        with open(os.path.join(self.dir, "rck.sp")) as handle:
            lines = handle.read().splitlines()
        self.assertEqual(lines[0], RC.splitlines()[0])   # the title stays the first line
        self.assertEqual(lines[1], ".options klu")
        self.assertTrue(runner.solver_used(os.path.join(self.dir, "rck.log"), "klu"))
        self.assertFalse(runner.solver_used(os.path.join(self.dir, "rck.log"), "sparse"))

    def test_sparse_when_asked(self):
        log = runner.run("rcs", RC.replace("DATAFILE", os.path.join(self.dir, "rcs.dat")), self.dir, solver="sparse")
        with open(os.path.join(self.dir, "rcs.sp")) as handle:
            self.assertNotIn(".options klu", handle.read())
        self.assertTrue(runner.solver_used(log, "sparse"))
        t, v = read_wrdata(os.path.join(self.dir, "rcs.dat"), ["out"])["out"]
        self.assertAlmostEqual(v[abs(t - 1e-6).argmin()], 1 - 1 / 2.718281828, delta=0.01)

    def test_a_log_of_the_other_solver_fails(self):
        # a deck that asks for Sparse after the runner's line: ngspice takes the last, and the run fails
        with self.assertRaises(runner.RunError):
            runner.run_deck("sparse", RC.replace("V1 in 0", ".options sparse\nV1 in 0"), self.dir)
        # and a deck asked for Sparse that turns KLU on itself
        with self.assertRaises(runner.RunError):
            runner.run("klu2", RC.replace("V1 in 0", ".options klu\nV1 in 0").replace("DATAFILE", os.path.join(self.dir, "k.dat")),
                       self.dir, solver="sparse")

    def test_a_deck_without_title_or_an_unknown_solver_fails(self):
        with self.assertRaises(runner.RunError):
            runner.with_solver("\nV1 in 0 DC 1\n")
        with self.assertRaises(runner.RunError):
            runner.with_solver(RC, "umfpack")

    def test_streams_apart(self):
        # ngspice's standard error (here a warning for a missing vector) goes to NAME.err, not into the
        # printed lines of NAME.log
        deck = RC.replace("wrdata DATAFILE v(out)", "print v(nosuch)\nprint v(out)[0]\nwrdata DATAFILE v(out)")
        runner.run_deck("apart", deck, self.dir, ["out"])
        with open(os.path.join(self.dir, "apart.log")) as handle:
            log = handle.read()
        with open(os.path.join(self.dir, "apart.err")) as handle:
            err = handle.read()
        self.assertIn("nosuch", err)
        self.assertNotIn("nosuch", log)
        self.assertTrue(any(line.startswith("v(out)[0] = ") for line in log.splitlines()))

    def test_check_log_reads_the_err_file(self):
        log, err = os.path.join(self.dir, "x.log"), os.path.join(self.dir, "x.err")
        with open(log, "w") as handle:
            handle.write("v(out) = 1.0\n")
        self.assertEqual(runner.check_log(log), [])                 # no .err file: the log alone
        with open(err, "w") as handle:
            handle.write("Note: fine\nError: on line 3\n")
        self.assertEqual(runner.check_log(log), ["Error: on line 3"])
        self.assertEqual(runner.err_path(log), err)
        with self.assertRaises(OSError):
            runner.check_log(os.path.join(self.dir, "missing.log"))

    def test_error_fails(self):
        with self.assertRaises(runner.RunError):
            runner.run_deck("bad", RC.replace("R1 in out 1k", "R1 in out 1k\nXnone in out nosuchcell"), self.dir)

    def test_no_data_fails(self):
        with self.assertRaises(runner.RunError):
            runner.run_deck("nodata", RC.replace("wrdata DATAFILE v(out)", "print v(out)[0]"), self.dir)

    def test_stale_data_removed(self):
        stale = os.path.join(self.dir, "nodata.dat")
        with open(stale, "w") as handle:
            handle.write("0 1\n")
        with self.assertRaises(runner.RunError):
            runner.run_deck("nodata", RC.replace("wrdata DATAFILE v(out)", "print v(out)[0]"), self.dir)
        self.assertFalse(os.path.exists(stale))

    def test_cpu_counted(self):
        before, runs = runner.cpu_seconds()
        runner.run_deck("rc2", RC, self.dir)
        after, runs2 = runner.cpu_seconds()
        self.assertEqual(runs2, runs + 1)
        self.assertGreater(after, before)
        self.assertRegex(runner.cpu_note(), r"^\* ngspice CPU of this bench: [0-9.]+ s in [0-9]+ runs \(wall time [0-9]+ s; width 3\)$")


FAKE_NGSPICE = """#!/usr/bin/env python3
# a stand-in for ngspice in the runner's tests: a deck marked 'klu fails' fails on KLU at its first
# time point, as the metered core did; any other deck is solved on the solver that it names and
# writes its wrdata file
import re, sys
deck = open(sys.argv[-1]).read()
klu = ".options klu" in deck
print("Using KLU as Direct Linear Solver" if klu else "Using SPARSE 1.3 as Direct Linear Solver", flush=True)
if "* FAKE: klu fails" in deck and klu:
    print("doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.", flush=True)
    sys.exit(1)
out = re.search(r"wrdata (\\S+)", deck).group(1)
open(out, "w").write("0 0\\n1e-6 0.632\\n")
"""


class NoFallBack(unittest.TestCase):
    """A run that fails on KLU fails: it is not run again on Sparse 1.3 (a stand-in ngspice on PATH
    that counts its runs)."""
    def setUp(self):
        self.dir = tempfile.mkdtemp(prefix="runner-nofallback-")
        self.bin = os.path.join(self.dir, "bin")
        os.makedirs(self.bin)
        fake = os.path.join(self.bin, "ngspice")
        with open(fake, "w") as handle:
            handle.write(FAKE_NGSPICE)
        os.chmod(fake, 0o755)
        self.path = os.environ["PATH"]
        os.environ["PATH"] = self.bin + os.pathsep + self.path

    def tearDown(self):
        os.environ["PATH"] = self.path

    def test_a_failure_on_klu_fails_once(self):
        runs = runner.cpu_seconds()[1]
        with self.assertRaises(runner.RunError) as caught:
            runner.run_deck("kluerr", RC + "* FAKE: klu fails\n", self.dir, ["out"])
        self.assertIn("klu", str(caught.exception))
        self.assertEqual(runner.cpu_seconds()[1], runs + 1)          # one run, no second attempt
        with open(os.path.join(self.dir, "kluerr.sp")) as handle:
            self.assertIn(".options klu", handle.read())               # the deck kept is the one that failed
        self.assertFalse(os.path.exists(os.path.join(self.dir, "kluerr.klu.log")))

    def test_the_same_deck_asked_on_sparse_runs(self):
        data = os.path.join(self.dir, "p.dat")
        log = runner.run("plain", RC.replace("DATAFILE", data) + "* FAKE: klu fails\n", self.dir, solver="sparse")
        self.assertTrue(runner.solver_used(log, "sparse"))
        self.assertTrue(os.path.isfile(data))


class RunAll(unittest.TestCase):
    def test_order_and_first_error(self):
        self.assertEqual(runner.run_all([lambda: 1, lambda: 2, lambda: 3]), [1, 2, 3])
        done = []

        def bad():
            raise ValueError("no")

        def slow():
            time.sleep(0.2)
            done.append(1)
        with self.assertRaises(ValueError):
            runner.run_all([bad, slow])
        self.assertEqual(done, [1])      # every job ran to its end

    def test_width(self):
        """At most WIDTH ngspice processes alive at once, counted from their start to their reaping
        (both inside the runner's gate), with six jobs of a nested run_all."""
        folder = tempfile.mkdtemp(prefix="runner-")
        most, now, lock = [0], [0], threading.Lock()
        real_popen, real_wait = runner.subprocess.Popen, runner.os.wait4

        def counting(*args, **kw):
            with lock:
                now[0] += 1
                most[0] = max(most[0], now[0])
            return real_popen(*args, **kw)

        def reaping(pid, options):
            got = real_wait(pid, options)
            if got[0]:                   # a run reaped (a look with WNOHANG at a live one returns 0)
                with lock:
                    now[0] -= 1
            return got
        runner.subprocess.Popen, runner.os.wait4 = counting, reaping
        try:
            runner.run_all([lambda k=k: runner.run_all([lambda j=j: runner.run_deck(f"w{k}{j}", RC, folder)
                                                        for j in range(2)]) for k in range(3)])
        finally:
            runner.subprocess.Popen, runner.os.wait4 = real_popen, real_wait
        self.assertEqual(now[0], 0)
        self.assertGreaterEqual(most[0], 2)      # they did run side by side
        self.assertLessEqual(most[0], runner.WIDTH)


class GateOrder(unittest.TestCase):
    """The gate hands a freed slot to the waiter of the lowest rank (runner.ahead), in order of
    arrival within a rank, holds no more than its width, and run_all's jobs keep their starter's rank."""

    def take_in_order(self, ranks):
        """Waiters of the given ranks queue, in this order, on a gate of width 1 that is held; the
        slot is then freed: returns the order in which they took it."""
        gate = runner.Gate(1)
        gate.acquire()
        took, lock, queued = [], threading.Lock(), []

        def waiter(k, r):
            runner._RANK.value = r
            queued.append(k)
            with gate:
                with lock:
                    took.append(k)
        threads = []
        for k, r in enumerate(ranks):
            t = threading.Thread(target=waiter, args=(k, r))
            t.start()
            threads.append(t)
            while len(gate._queue) < k + 1:      # each is waiting before the next comes
                time.sleep(0.005)
        gate.release()
        for t in threads:
            t.join(5)
        self.assertFalse(any(t.is_alive() for t in threads))
        return took

    def test_the_lower_rank_first_then_arrival(self):
        self.assertEqual(self.take_in_order([1, 1, 0]), [2, 0, 1])
        self.assertEqual(self.take_in_order([0, 1, 0, 1]), [0, 2, 1, 3])
        self.assertEqual(self.take_in_order([1, 0]), [1, 0])
        self.assertEqual(self.take_in_order([0, 1]), [0, 1])

    def test_width_held(self):
        gate = runner.Gate(2)
        most, now, lock = [0], [0], threading.Lock()

        def hold():
            with gate:
                with lock:
                    now[0] += 1
                    most[0] = max(most[0], now[0])
                time.sleep(0.02)
                with lock:
                    now[0] -= 1
        threads = [threading.Thread(target=hold) for _ in range(6)]
        for t in threads:
            t.start()
        for t in threads:
            t.join(5)
        self.assertEqual(most[0], 2)
        self.assertTrue(gate.acquire(blocking=False) and gate.acquire(blocking=False))
        self.assertFalse(gate.acquire(blocking=False))

    def test_ahead_reaches_the_jobs_it_starts_and_ends_with_it(self):
        seen = runner.run_all([runner.ahead(lambda: runner.run_all([runner.rank, runner.rank])),
                               lambda: runner.run_all([runner.rank, runner.rank])])
        self.assertEqual(seen, [[0, 0], [1, 1]])
        self.assertEqual(runner.ahead(runner.rank)(), 0)
        self.assertEqual(runner.rank(), 1)


class SetWidth(unittest.TestCase):
    """A bench of its own width gets a gate of that width that still honours ahead (benches/dtc.py,
    benches/loop_logic.py); a width that is no whole number of runs fails."""

    def test_width_and_rank_kept(self):
        code = ("import os, sys; sys.path.insert(0, os.getcwd()); from sim import runner; runner.set_width(2);"
                " gate = runner._GATE; print(runner.WIDTH, type(gate).__name__,"
                " sum(gate.acquire(blocking=False) for _ in range(5)), runner.ahead(runner.rank)())")
        got = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
        self.assertEqual(got.returncode, 0, got.stderr)
        self.assertEqual(got.stdout.split(), ["2", "Gate", "2", "0"])
        for bad in (0, -1, 2.5, "2"):
            with self.assertRaises(ValueError, msg=repr(bad)):
                runner.set_width(bad)
        self.assertEqual(runner.WIDTH, 3)


class Width(unittest.TestCase):
    """WIDTH is 3 whatever the environment says ($SIM_WIDTH is gone), and the CPU note gives it."""

    def test_width_is_three(self):
        code = ("import os, sys; sys.path.insert(0, os.getcwd()); from sim import runner;"
                " gate = runner._GATE; print(runner.WIDTH, sum(gate.acquire(blocking=False) for _ in range(9)));"
                " print(runner.cpu_note())")
        env = dict(os.environ, SIM_WIDTH="1")
        got = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, env=env)
        self.assertEqual(got.returncode, 0, got.stderr)
        first, note = got.stdout.splitlines()
        self.assertEqual(first.split(), ["3", "3"])
        self.assertTrue(note.endswith("; width 3)"), note)


if __name__ == "__main__":
    unittest.main()
