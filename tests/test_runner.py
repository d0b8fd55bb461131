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
        self.assertRegex(runner.cpu_note(), r"^\* ngspice CPU of this bench: [0-9.]+ s in [0-9]+ runs \(wall time [0-9]+ s; nice \+[0-9]+, width [0-9]+(; [0-9]+ run\(s\) stopped or failed on KLU and run again on Sparse 1\.3)?\)$")


FAKE_NGSPICE = """#!/usr/bin/env python3
# a stand-in for ngspice in the runner's tests: on a deck with `.options klu` it says KLU, then
# that it has started the transient operating point, and hangs; on a deck without it, Sparse 1.3,
# and writes the deck's wrdata file
import re, sys, time
deck = open(sys.argv[-1]).read()
if "* FAKE: both fail" in deck or ("* FAKE: klu fails" in deck and ".options klu" in deck):
    print("Using KLU as Direct Linear Solver" if ".options klu" in deck else "Using SPARSE 1.3 as Direct Linear Solver", flush=True)
    print("doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.", flush=True)
    sys.exit(1)
if ".options klu" in deck and "* FAKE: klu fails" not in deck:
    print("Using KLU as Direct Linear Solver", flush=True)
    print("Warning: source stepping failed", flush=True)
    print("Note: Transient op started", flush=True)
    time.sleep(60)
    sys.exit(0)
print("Using SPARSE 1.3 as Direct Linear Solver", flush=True)
out = re.search(r"wrdata (\\S+)", deck).group(1)
open(out, "w").write("0 0\\n1e-6 0.632\\n")
"""


class FallBack(unittest.TestCase):
    """A run on KLU that reaches ngspice's transient operating point is stopped there and run again
    on Sparse 1.3 (a stand-in ngspice on PATH)."""
    def setUp(self):
        self.dir = tempfile.mkdtemp(prefix="runner-fallback-")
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

    def test_stopped_at_the_transient_op_and_run_on_sparse(self):
        back = runner.fell_back()
        began = time.monotonic()
        data = runner.run_deck("opfail", RC, self.dir, ["out"])
        self.assertLess(time.monotonic() - began, 20)          # stopped, not waited for (60 s)
        self.assertEqual(runner.fell_back(), back + 1)
        with open(os.path.join(self.dir, "opfail.sp")) as handle:
            self.assertNotIn(".options klu", handle.read())      # the deck kept is the Sparse run's
        self.assertTrue(runner.solver_used(os.path.join(self.dir, "opfail.log"), "sparse"))
        self.assertTrue(os.path.isfile(data))
        self.assertIn("run(s) stopped or failed on KLU", runner.cpu_note())
        self.assertTrue(os.path.isfile(os.path.join(self.dir, "opfail.klu.log")))

    def test_a_failure_on_klu_alone_is_run_on_sparse(self):
        back = runner.fell_back()
        data = runner.run_deck("kluerr", RC + "* FAKE: klu fails\n", self.dir, ["out"])
        self.assertEqual(runner.fell_back(), back + 1)
        self.assertTrue(os.path.isfile(data))
        with open(os.path.join(self.dir, "kluerr.klu.log")) as handle:
            self.assertIn("Timestep too small", handle.read())

    def test_a_failure_on_both_fails(self):
        with self.assertRaises(runner.RunError):
            runner.run_deck("botherr", RC + "* FAKE: both fail\n", self.dir, ["out"])

    def test_a_sparse_run_is_not_watched_or_repeated(self):
        back = runner.fell_back()
        runner.run("plain", RC.replace("DATAFILE", os.path.join(self.dir, "p.dat")), self.dir, solver="sparse")
        self.assertEqual(runner.fell_back(), back)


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


class Width(unittest.TestCase):
    """WIDTH from $SIM_WIDTH: 3 unset, the value where it is a whole number 1 to 8, else a failure; the
    CPU note gives the width and the process's niceness (which a `nice -n N` command sets)."""

    def child(self, width, nice=0):
        code = ("import os, sys; sys.path.insert(0, os.getcwd()); from sim import runner;"
                " gate = runner._GATE; print(runner.WIDTH, sum(gate.acquire(blocking=False) for _ in range(9)));"
                " print(runner.cpu_note())")
        env = dict(os.environ)
        env.pop("SIM_WIDTH", None)
        if width is not None:
            env["SIM_WIDTH"] = width
        argv = (["nice", "-n", str(nice)] if nice else []) + [sys.executable, "-c", code]
        return subprocess.run(argv, capture_output=True, text=True, env=env)

    def test_known_widths(self):
        base = os.nice(0)
        for width, want in ((None, 3), ("", 3), ("1", 1), ("8", 8)):
            got = self.child(width)
            self.assertEqual(got.returncode, 0, got.stderr)
            first, note = got.stdout.splitlines()
            self.assertEqual(first.split(), [str(want), str(want)], width)
            self.assertTrue(note.endswith(f"; nice +{base}, width {want})"), note)
        got = self.child("1", nice=4)
        self.assertIn(f"nice +{min(base + 4, 19)}, width 1)", got.stdout)

    def test_bad_widths_fail(self):
        for width in ("0", "9", "two", "-1", "1.5"):
            got = self.child(width)
            self.assertNotEqual(got.returncode, 0, width)
            self.assertIn("SIM_WIDTH", got.stderr)


if __name__ == "__main__":
    unittest.main()
