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
        self.assertRegex(runner.cpu_note(), r"^\* ngspice CPU of this bench: [0-9.]+ s in [0-9]+ runs \(wall time [0-9]+ s\)$")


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


class Priority(unittest.TestCase):
    """set_priority: the role's increment, taken by the process and so by its ngspice runs."""

    def child(self, role):
        code = ("import os, sys; sys.path.insert(0, os.getcwd()); from sim import runner;"
                f" got = runner.set_priority({role!r}); print(got, os.nice(0)); print(runner.cpu_note())")
        return subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)

    def test_roles_lower_the_process_by_their_increment(self):
        base = os.nice(0)
        for role, step in (("loop", 0), ("loop_sample", 2), ("model", 2), ("short", 4), ("drawn", 0)):
            got = self.child(role)
            self.assertEqual(got.returncode, 0, got.stderr)
            first, note = got.stdout.splitlines()
            self.assertEqual(first.split(), [str(step), str(min(base + step, 19))], role)
            self.assertIn(f"priority {role}, nice +{step})", note)
        # the longest path keeps the default; the other benches of coreclk's sign-off step aside
        self.assertEqual(runner.PRIORITY["loop"], 0)
        self.assertTrue(all(runner.PRIORITY[k] > 0 for k in ("loop_sample", "model", "short")))

    def test_width_follows_the_role(self):
        code = ("import os, sys, threading; sys.path.insert(0, os.getcwd()); from sim import runner;"
                " runner.set_priority('short'); gate = runner._GATE; print(gate.acquire(blocking=False),"
                " gate.acquire(blocking=False))")
        got = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
        self.assertEqual(got.stdout.split(), ["True", "False"], got.stderr)

    def test_unknown_role_fails(self):
        got = self.child("fast")
        self.assertNotEqual(got.returncode, 0)
        self.assertIn("no priority for the role", got.stderr)


if __name__ == "__main__":
    unittest.main()
