"""Tests of the noise study (model/noise.py) and of model/ph_cmp.sv's noise option: the comparator's
share of wrong decisions on a held voltage a known distance above its offset (Icarus,
tests/cases/ph_cmp_noise_tb.sv), the study's figures of a run from a written events file, and its
summary over runs, with unequal values in both orders and missing or garbled input."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import noise  # noqa: E402
import run as model_run  # noqa: E402


def phi(x):
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


class ComparatorNoise(unittest.TestCase):
    """A held voltage DV = 10 mV above the offset: no noise reads 1 every time; with SIGMA = DV the
    share of zeros is Phi(-1) = 0.159 (a SIGMA twice or half as large gives 0.309 or 0.023)."""

    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.mkdtemp(prefix="ph_cmp_noise_")
        cls.vvp = os.path.join(cls.tmp, "t.vvp")
        got = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "ph_cmp_noise_tb", "-o", cls.vvp,
                              os.path.join(ROOT, "tests", "cases", "ph_cmp_noise_tb.sv"),
                              os.path.join(ROOT, "model", "ph_cmp.sv")],
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if got.returncode != 0:
            raise AssertionError(f"iverilog failed:\n{got.stdout}")

    def share(self, *plusargs):
        got = subprocess.run(["vvp", "-n", self.vvp] + list(plusargs), stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, timeout=120)
        self.assertEqual(got.returncode, 0, got.stdout)
        lines = dict(l.split(" = ") for l in got.stdout.splitlines() if " = " in l)
        self.assertIn("done", got.stdout)
        return int(lines["zeros"]) / int(lines["decisions"])

    def test_noiseless_reads_one(self):
        self.assertEqual(self.share(), 0.0)
        self.assertEqual(self.share("+cmp_noise_v=0"), 0.0)

    def test_sigma_equal_to_the_distance(self):
        self.assertAlmostEqual(self.share("+cmp_noise_v=0.01"), phi(-1.0), delta=0.02)

    def test_sigma_scale(self):
        # twice and half the sigma: the share moves well outside the tolerance above
        self.assertAlmostEqual(self.share("+cmp_noise_v=0.02"), phi(-0.5), delta=0.025)
        self.assertAlmostEqual(self.share("+cmp_noise_v=0.005"), phi(-2.0), delta=0.01)

    def test_the_sign_of_the_distance(self):
        # the voltage below the offset: the zeros are the majority, 1 - Phi(-1)
        self.assertAlmostEqual(self.share("+cmp_noise_v=0.01", "+dv=-0.01"), 1.0 - phi(-1.0), delta=0.02)

    def test_seeds_differ(self):
        self.assertNotEqual(self.share("+cmp_noise_v=0.01", "+cmp_noise_seed=1"),
                            self.share("+cmp_noise_v=0.01", "+cmp_noise_seed=2"))


EVENTS = """0 scenario coldstart
0 n 16
0 t_ref 2.000000000e-08
1.000000e-08 lock 0
1.000000e-08 afc_err 0
1.000000e-07 pgood 1
{lock1} lock 1
5.000000e-06 stby_req 1
5.100000e-06 lock 0
1.000000e-05 stby_req 0
{lock2} lock 1
1.200000e-05 false_locks {fl}
1.200000e-05 end failures={fails}
"""


def write_events(folder, lock1="4.600000e-06", lock2="1.120000e-05", fl=0, fails=0):
    path = os.path.join(folder, "run.events")
    with open(path, "w") as handle:
        handle.write(EVENTS.format(lock1=lock1, lock2=lock2, fl=fl, fails=fails))
    return path


class CaseFigures(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.mkdtemp(prefix="noise_case_")

    def test_known_run(self):
        got = noise.case_figures(model_run.parse_events(write_events(self.tmp)))
        self.assertAlmostEqual(got["cold"], 4.5, places=6)      # pgood at 0.1 us, lock at 4.6 us
        self.assertAlmostEqual(got["relock"], 1.2, places=6)    # exit at 10 us, lock at 11.2 us
        self.assertEqual((got["false_locks"], got["afc_err"], got["failures"]), (0, 0, 0))

    def test_worst_of_two_relocks(self):
        """A run with a second standby: its relock is the worse of the two, whichever it is."""
        def two(lock2, lock3):
            path = write_events(self.tmp, lock2=lock2)
            with open(path) as handle:
                text = handle.read()
            extra = (f"1.130000e-05 stby_req 1\n1.140000e-05 lock 0\n2.130000e-05 stby_req 0\n{lock3} lock 1\n")
            text = text.replace("1.200000e-05 false_locks", extra + "2.400000e-05 false_locks")
            text = text.replace("1.200000e-05 end", "2.400000e-05 end")
            with open(path, "w") as handle:
                handle.write(text)
            return noise.case_figures(model_run.parse_events(path))
        self.assertAlmostEqual(two("1.120000e-05", "2.270000e-05")["relock"], 1.4, places=6)
        self.assertAlmostEqual(two("1.125000e-05", "2.230000e-05")["relock"], 1.25, places=6)
        # both standbys lie under KEPT_MAX (run.py's first three): relock_kept is the same worst
        self.assertAlmostEqual(two("1.120000e-05", "2.270000e-05")["relock_kept"], 1.4, places=6)
        self.assertAlmostEqual(two("1.125000e-05", "2.230000e-05")["relock_kept"], 1.25, places=6)
        # the second relock never came: no worst can be given
        self.assertIsNone(two("1.120000e-05", "2.130000e-05")["relock"])
        self.assertIsNone(two("1.120000e-05", "2.130000e-05")["relock_kept"])

    def test_kept_leaves_out_the_standbys_over_kept_max(self):
        """relock_kept is the worst of the relocks after run.py's first STANDBYS_WITHIN standbys; the
        relock row's worst takes every one."""
        path = write_events(self.tmp)
        with open(path) as handle:
            text = handle.read()
        extra, t, tail = "", 11.3e-6, []
        for k, re_us in enumerate((0.9, 1.3, 2.6)):   # the standbys after the first: 2nd, 3rd (kept), 4th (over)
            extra += (f"{t:.6e} stby_req 1\n{t + 0.1e-6:.6e} lock 0\n{t + 5e-6:.6e} stby_req 0\n"
                      f"{t + 5e-6 + re_us * 1e-6:.6e} lock 1\n")
            t += 8e-6
        text = text.replace("1.200000e-05 false_locks", extra + f"{t:.6e} false_locks")
        text = text.replace("1.200000e-05 end", f"{t:.6e} end")
        with open(path, "w") as handle:
            handle.write(text)
        got = noise.case_figures(model_run.parse_events(path))
        self.assertEqual(model_run.STANDBYS_WITHIN, 3)
        self.assertAlmostEqual(got["relock"], 2.6, places=6)
        self.assertAlmostEqual(got["relock_kept"], 1.3, places=6)

    def test_false_locks_and_failures_carried(self):
        got = noise.case_figures(model_run.parse_events(write_events(self.tmp, fl=3, fails=1)))
        self.assertEqual((got["false_locks"], got["failures"]), (3, 1))
        # a run with a false lock never locked validly: no cold start, no relock (model/run.py's rule)
        self.assertEqual((got["cold"], got["relock"], got["relock_kept"]), (None, None, None))

    def test_garbled_events_fail(self):
        path = write_events(self.tmp)
        with open(path, "a") as handle:
            handle.write("garbage line here\n")
        with self.assertRaises(model_run.ModelError):
            noise.case_figures(model_run.parse_events(path))

    def test_missing_false_locks_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.case_figures({"events": [], "failures": 0})


def case(cold, relock, fl=0, afc=0, failures=0, kept="same"):
    return {"cold": cold, "relock": relock, "relock_kept": relock if kept == "same" else kept,
            "false_locks": fl, "afc_err": afc, "failures": failures}


class Summary(unittest.TestCase):
    def test_worst_in_both_orders(self):
        a, b = case(4.2, 1.6), case(5.3, 0.9)
        for cases in ([a, b], [b, a]):
            s = noise.summary(cases)
            self.assertEqual((s["cold_worst"], s["relock_worst"]), (5.3, 1.6))
            self.assertEqual((s["cold_miss"], s["relock_miss"]), (1, 1))
            self.assertEqual(s["runs"], 2)

    def test_kept_apart_in_both_orders(self):
        a, b = case(4.2, 2.6, kept=1.2), case(4.3, 1.4, kept=1.4)
        for cases in ([a, b], [b, a]):
            s = noise.summary(cases)
            self.assertEqual((s["relock_worst"], s["relock_miss"]), (2.6, 1))
            self.assertEqual((s["kept_worst"], s["kept_miss"]), (1.4, 0))
        s = noise.summary([case(4.2, 2.6, kept=1.6), case(4.3, 1.4, kept=None)])
        self.assertIsNone(s["kept_worst"])
        self.assertEqual(s["kept_miss"], 2)
        self.assertIn("under KEPT_MAX relock worst none", noise.line(10, s))

    def test_bounds_are_the_specification_rows(self):
        s = noise.summary([case(5.0, 1.5), case(5.01, 1.51)])
        self.assertEqual((s["cold_miss"], s["relock_miss"]), (1, 1))

    def test_no_lock_is_a_miss_and_has_no_worst(self):
        s = noise.summary([case(4.0, 1.0), case(None, None)])
        self.assertIsNone(s["cold_worst"])
        self.assertIsNone(s["relock_worst"])
        self.assertEqual((s["cold_miss"], s["relock_miss"]), (1, 1))
        self.assertIn("never locked", noise.line(10, s))

    def test_counts(self):
        s = noise.summary([case(4.0, 1.0, fl=2, afc=1, failures=1), case(4.1, 1.1, fl=1), case(4.1, 1.1)])
        self.assertEqual((s["false_locks"], s["afc_err"], s["failed"]), (3, 1, 1))

    def test_empty_or_short_input_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.summary([])
        with self.assertRaises(noise.NoiseError):
            noise.summary([{"cold": 4.0, "relock": 1.0}])

    def test_lists(self):
        self.assertEqual(noise.parse_list("0,5,10", float), [0.0, 5.0, 10.0])
        with self.assertRaises(noise.NoiseError):
            noise.parse_list("5,x", float)
        with self.assertRaises(noise.NoiseError):
            noise.parse_list("", int)


if __name__ == "__main__":
    unittest.main()
