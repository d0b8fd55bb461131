"""Tests of the bias bench's measurements and of its rewrite of the core (benches/bias.py): signals
with known answers, shares that must add up, and missing or garbled inputs, which must fail."""
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bias  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")

CORE = """* a core for the tests
.subckt core a b vdd vss
+ c
Xone a b vdd vss one
Xtwo b vctrl vss two
Xthree c vdd vctrl vss three
cw_a a vss 1f
.ends core
"""


class ProbedCore(unittest.TestCase):
    def test_each_block_on_vdd_gets_an_ammeter(self):
        text, names, leaks = bias.probed_core(CORE)
        self.assertEqual(names, ["xone", "xthree"])
        self.assertEqual(leaks, ["xtwo", "xthree"])
        self.assertIn(".subckt core_probed a b vdd vss", text)
        self.assertIn("Xone a b vdd_xone vss one", text)
        self.assertIn("Xtwo b vctrl_xtwo vss two", text)
        self.assertIn("Xthree c vdd_xthree vctrl_xthree vss three", text)
        self.assertIn("vam_xone vdd_xone 0 {vdd}", text)        # a supply source of its own
        self.assertIn("vam_xthree vdd_xthree 0 {vdd}", text)
        self.assertIn("vlk_xtwo vctrl vctrl_xtwo 0", text)
        self.assertIn("vlk_xthree vctrl vctrl_xthree 0", text)
        self.assertNotIn("vam_xtwo", text)
        self.assertNotIn("vlk_xone", text)
        # the ammeters sit inside the subcircuit, before its end
        self.assertLess(text.index("vam_xthree"), text.index(".ends"))

    def test_the_project_core_has_bias_and_vref(self):
        with open(os.path.join(ROOT, "cells", "core.spice")) as handle:
            text, names, leaks = bias.probed_core(handle.read())
        for name in ("xbias", "xvref", "xcp1", "xcp2", "xpul", "xrefbuf", "xring", "xobuf", "xdtc", "xcmp"):
            self.assertIn(name, names)
        for name in ("xcp1", "xcp2", "xvtsw", "xfcp", "xlpf", "xring"):
            self.assertIn(name, leaks)
        self.assertEqual(text.count("vam_"), len(names))
        self.assertEqual(text.count("vlk_"), len(leaks))

    def test_a_core_it_cannot_read_fails(self):
        with self.assertRaises(MeasureError):
            bias.probed_core("* nothing here\n")
        with self.assertRaises(MeasureError):
            bias.probed_core(".subckt core a vdd vss\nXone a vdd vss one\n")           # no .ends
        with self.assertRaises(MeasureError):
            bias.probed_core(".subckt core a vdd vss\nXone a\n+ vdd vss one\n.ends\n")  # continued
        with self.assertRaises(MeasureError):
            bias.probed_core(".subckt core a vss\nXone a vss one\n.ends\n")           # no vdd
        with self.assertRaises(MeasureError):
            bias.probed_core(".subckt core a vdd vss\nR1 a vss 1k\n.ends\n")          # nothing on vdd
        with self.assertRaises(MeasureError):
            bias.probed_core(".subckt core a vdd vss\nXone a vdd vss one\n.ends\n")     # nothing on vctrl
        text, names, leaks = bias.probed_core(".subckt core a vdd vss\nXone a vdd vss one\n.ends\n", leak_net=None)
        self.assertEqual((names, leaks), (["xone"], []))


class Averages(unittest.TestCase):
    def test_mean_of_a_known_pulse_train(self):
        # 1 uA with a 10 uA, 2 ns pulse every 20 ns: mean 1 + 10 * 2 / 20 = 2 uA
        t = np.arange(0, 200e-9, 0.1e-9)
        y = 1e-6 + 10e-6 * (((t % 20e-9) >= 5e-9) & ((t % 20e-9) < 7e-9))
        self.assertAlmostEqual(bias.mean_over(t, y, 0, 200e-9 - 0.1e-9) / 1e-6, 2.0, delta=0.02)

    def test_uneven_points_weigh_by_time(self):
        # points crowded where y is high must not raise the mean: y = 1 on [0, 1], 3 on (1, 2]
        t = np.concatenate([np.linspace(0, 1, 3), np.linspace(1.001, 2, 1000)])
        y = np.where(t <= 1, 1.0, 3.0)
        self.assertAlmostEqual(bias.mean_over(t, y, 0, 2), 2.0, delta=0.01)

    def test_a_window_outside_the_run_fails(self):
        t = np.linspace(0, 1, 11)
        with self.assertRaises(MeasureError):
            bias.mean_over(t, t, 0.5, 1.5)
        with self.assertRaises(MeasureError):
            bias.mean_over(t, t, 0.6, 0.5)
        bad = t.copy()
        bad[3] = np.nan
        with self.assertRaises(MeasureError):
            bias.mean_over(t, bad, 0, 1)


class Drift(unittest.TestCase):
    def test_known_slopes_both_signs(self):
        t = np.linspace(0, 2e-6, 4001)
        for slope in (4e3, -2.5e3):        # 4 mV/us and -2.5 mV/us
            y = 0.9 + slope * t + 1e-4 * np.sin(2 * np.pi * 50e6 * t)
            self.assertAlmostEqual(bias.drift(t, y, 0.5e-6, 2e-6) / slope, 1.0, delta=0.01)

    def test_drift_ignores_crowded_points(self):
        # 3 mV/us with a 10 mV, 10 ns bump near the end where the solver would crowd its points:
        # the fit on crowded points agrees with the fit on even ones
        def signal(t):
            return 0.9 + 3e3 * t + 0.01 * ((t > 0.90e-6) & (t < 0.91e-6))
        even = np.linspace(0, 1e-6, 100001)
        crowded = np.sort(np.concatenate([np.linspace(0, 1e-6, 1001), np.linspace(0.9e-6, 0.91e-6, 20000)]))
        a = bias.drift(even, signal(even), 0, 1e-6)
        b = bias.drift(crowded, signal(crowded), 0, 1e-6)
        self.assertAlmostEqual(b / a, 1.0, delta=0.02)

    def test_garbled_input_fails(self):
        t = np.linspace(0, 1e-6, 11)
        with self.assertRaises(MeasureError):
            bias.drift(t, t[:-1], 0, 1e-6)
        with self.assertRaises(MeasureError):
            bias.drift(t, t, 0, 2e-6)


class WakeTime(unittest.TestCase):
    def test_known_exponential(self):
        # 1 - exp(-t / tau) after t0 reaches 99 % of 1 at t0 + tau ln 100
        tau, t0 = 0.2e-6, 1e-6
        t = np.linspace(0, 3e-6, 30001)
        y = np.where(t < t0, 0.0, 1 - np.exp(-(t - t0) / tau))
        self.assertAlmostEqual(bias.wake_time(t, y, 1.0, 0.01, t0) / (tau * np.log(100)), 1.0, delta=0.01)
        self.assertAlmostEqual(bias.wake_time(t, y, 1.0, 0.05, t0) / (tau * np.log(20)), 1.0, delta=0.01)

    def test_falling_and_overshooting_signals(self):
        t = np.linspace(0, 3e-6, 30001)
        down = 0.6 + 1.2 * np.exp(-t / 0.1e-6)                 # vl falling from 1.8 V to 0.6 V
        self.assertAlmostEqual(bias.wake_time(t, down, 0.6, 0.01, 0) / (0.1e-6 * np.log(200)), 1.0, delta=0.01)
        ring = 1 - np.exp(-t / 0.1e-6) * np.cos(2 * np.pi * t / 0.2e-6)   # overshoots past 1 first
        got = bias.wake_time(t, ring, 1.0, 0.05, 0)
        self.assertGreater(got, 0.1e-6 * np.log(20) * 0.5)
        self.assertTrue(np.all(np.abs(ring[t > got + 1e-9] - 1) <= 0.05))

    def test_never_settling_fails(self):
        t = np.linspace(0, 1e-6, 1001)
        with self.assertRaises(MeasureError):
            bias.wake_time(t, t * 1e6, 2.0, 0.01, 0)
        with self.assertRaises(MeasureError):
            bias.wake_time(t, t, 0.0, 0.01, 0)


class Leakage(unittest.TestCase):
    def test_the_sign_is_into_vctrl(self):
        t = np.linspace(0, 1e-6, 101)
        waves = {"i(vlk_xa)": (t, np.full_like(t, -11e-9)), "i(vlk_xb)": (t, np.full_like(t, 3e-9))}
        got = bias.leakage(waves, ["xa", "xb"], 0, 1e-6)
        self.assertAlmostEqual(got["xa"], 11e-9, delta=1e-15)
        self.assertAlmostEqual(got["xb"], -3e-9, delta=1e-15)

    def test_a_missing_pin_fails(self):
        t = np.linspace(0, 1e-6, 101)
        with self.assertRaises(MeasureError):
            bias.leakage({"i(vlk_xa)": (t, t)}, ["xa", "xb"], 0, 1e-6)


class Shares(unittest.TestCase):
    def waves(self, a, b, rest=0.0):
        """Blocks xa and xb drawing a and b from their own sources (ngspice's sign: negative), the
        deck's own supply carrying rest."""
        t = np.linspace(0, 1e-6, 101)
        return {"i(vdd)": (t, np.full_like(t, -rest)), "i(vam_xa)": (t, np.full_like(t, -a)),
                "i(vam_xb)": (t, np.full_like(t, -b))}

    def test_shares_add_up(self):
        total, each = bias.shares(self.waves(30e-6, 70e-6), ["xa", "xb"], 0, 1e-6)
        self.assertAlmostEqual(total, 100e-6, delta=1e-12)
        self.assertAlmostEqual(each["xa"], 30e-6, delta=1e-12)
        self.assertAlmostEqual(each["xb"], 70e-6, delta=1e-12)
        total, each = bias.shares(self.waves(70e-6, 30e-6), ["xa", "xb"], 0, 1e-6)   # the other order
        self.assertAlmostEqual(each["xa"], 70e-6, delta=1e-12)

    def test_a_block_off_its_own_source_fails(self):
        # 20 uA drawn from the deck's own supply: a block that is not on a source of its own
        with self.assertRaises(MeasureError):
            bias.shares(self.waves(30e-6, 50e-6, 20e-6), ["xa", "xb"], 0, 1e-6)
        with self.assertRaises(MeasureError):
            bias.shares(self.waves(30e-6, 70e-6), ["xa", "xc"], 0, 1e-6)

    def test_a_swapped_sign_fails(self):
        with self.assertRaises(MeasureError):
            bias.shares(self.waves(-30e-6, -70e-6), ["xa", "xb"], 0, 1e-6)


if __name__ == "__main__":
    unittest.main()
