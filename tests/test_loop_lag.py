"""Tests of the loop's equations (model/loop.py) with the ring's vctrl-to-frequency lag (a delay and a
pole) and the capacitance on vctrl beside the filter's C2: the closed-form sampled pulse response
against two independent numeric answers (the alias sum of its continuous transfer, and an exact
state-space run of the filter, the lag and the ring in time), the margin that a delay and a pole cost
a loop of known crossover (a factor of 2 or a swapped sign is caught), c_vctrl as capacitance in
parallel with C2, and the keys' rules."""
import math
import os
import tempfile
import unittest

import numpy as np

from model import loop as L
from tests.test_loop import good_params, hand_loop, linear_tuning, write_case


def expm(a):
    """exp(a) of a small square matrix: Taylor series after scaling by a power of 2, then squaring."""
    a = np.asarray(a, float)
    k = max(0, int(math.ceil(math.log2(max(np.abs(a).sum(axis=1).max(), 1e-300)))) + 2)
    b = a / 2 ** k
    term, out = np.eye(a.shape[0]), np.eye(a.shape[0])
    for j in range(1, 30):
        term = term @ b / j
        out = out + term
    for _ in range(k):
        out = out @ out
    return out


def pulse_samples(p, kvco, periods):
    """Output phase (rad) at n Tref, n = 1..periods, for a 1 A pulse of width tau that starts
    t0 + lag_delay after the sampling edge at 0, by an exact run of the state space in time: states
    v1 (C1), vctrl (C2 and c_vctrl), the ring's lagged vctrl (lag_tau) and the phase."""
    r1, c1, c2 = p["r1"], p["c1"], p["c2"] + p["c_vctrl"]
    tl, tref, tau = p["lag_tau"], 1 / p["f_ref"], p["tau"]
    start = L.t0(p) + p["lag_delay"]
    a = np.zeros((5, 5))                     # the fifth state is the input current, held
    a[0, 0], a[0, 1] = -1 / (r1 * c1), 1 / (r1 * c1)
    a[1, 0], a[1, 1], a[1, 4] = 1 / (r1 * c2), -1 / (r1 * c2), 1 / c2
    a[2, 1], a[2, 2] = 1 / tl, -1 / tl
    a[3, 2] = 2 * math.pi * kvco
    x = np.zeros(5)
    x[4] = 1.0
    x = expm(a * tau) @ x                    # the pulse (nothing moves before it starts)
    x[4] = 0.0
    x = expm(a * (tref - start - tau)) @ x   # to the first sampling edge after it
    step = expm(a * tref)
    out = []
    for _ in range(periods):
        out.append(x[3])
        x = step @ x
    return np.array(out)


class ClosedFormWithTheLag(unittest.TestCase):
    def setUp(self):
        self.p = dict(f_ref=50e6, tau=1e-9, t_pul=0.4e-9, det_delay=0.2e-9, rh=400e3, ch=100e-15,
                      r1=18e3, c1=5e-12, c2=0.33e-12, gm1=20e-6, gm2=20e-6, lag_delay=1.2e-9,
                      lag_tau=2.6e-9, c_vctrl=0.26e-12)
        self.kvco = 200e6

    def test_against_an_exact_run_in_time(self):
        samples = pulse_samples(self.p, self.kvco, 400)
        n = np.arange(1, 401)
        for z in (1.25, 1.25j, -1.3, 1.2 * np.exp(0.3j)):
            numeric = np.sum(samples * z ** (-n.astype(float)))
            closed = L.gp_d(self.p, z, self.kvco)
            self.assertLess(abs(numeric - closed) / abs(closed), 1e-9, z)

    def test_against_the_alias_sum(self):
        k = np.arange(-20000, 20001)
        for f in (0.3e6, 3e6, 20e6):
            s = 2j * math.pi * f
            z = np.exp(s / self.p["f_ref"])
            alias = np.sum(L.gc(self.p, s + 2j * math.pi * k * self.p["f_ref"], self.kvco)) * self.p["f_ref"]
            closed = L.gp_d(self.p, z, self.kvco)
            self.assertLess(abs(alias - closed) / abs(closed), 1e-4, f)

    def test_a_vanishing_pole_gives_the_form_without_it(self):
        z = 1.1 * np.exp(0.7j)
        none = L.gp_d(dict(self.p, lag_tau=0.0), z, self.kvco)
        tiny = L.gp_d(dict(self.p, lag_tau=1e-15), z, self.kvco)
        self.assertLess(abs(tiny - none) / abs(none), 1e-6)
        # and the delay alone is the pulse's start moved: the same as t_pul longer by lag_delay
        moved = L.gp_d(dict(self.p, lag_tau=0.0, lag_delay=0.0, t_pul=self.p["t_pul"] + 1.2e-9), z, self.kvco)
        self.assertLess(abs(moved - none) / abs(none), 1e-12)

    def test_the_lag_is_felt_by_the_pulse_response(self):
        z = 1.1 * np.exp(0.7j)
        self.assertGreater(abs(L.gp_d(self.p, z, self.kvco) - L.gp_d(dict(self.p, lag_tau=0.0), z, self.kvco))
                           / abs(L.gp_d(self.p, z, self.kvco)), 1e-3)

    def test_a_lag_that_leaves_the_period_fails(self):
        with self.assertRaises(L.LoopError):
            L.gp_d(dict(self.p, lag_delay=18.5e-9), 1.5, self.kvco)

    def test_a_negative_pole_fails(self):
        with self.assertRaises(L.LoopError):
            L.gp_d(dict(self.p, lag_tau=-1e-9), 1.5, self.kvco)


class WhatTheLagCosts(unittest.TestCase):
    """In the sampled loop a delay of the pump's effect moves the ramp that each pulse starts by the
    delay, and leaves the proportional path's phase step whole (it ends before the next sampling edge
    either way): Gp gains -K0 tau td / (z - 1), K0 = 2 pi Kvco / (C1 + C2). A pole that settles inside
    the period costs what a delay of its time constant does. In continuous time a delay costs
    360 f_c td degrees and a pole atan(2 pi f_c tau) at an unmoved crossover."""

    def test_a_delay_is_a_later_ramp(self):
        p, kvco = hand_loop(), 2.66e6       # C2 tiny: the filter's own pole term vanishes
        k0 = 2 * math.pi * kvco / (p["c1"] + p["c2"])
        for z in (1.5, 1.1 * np.exp(0.2j), np.exp(0.05j)):
            got = L.gp_d(dict(p, lag_delay=3e-9), z, kvco) - L.gp_d(p, z, kvco)
            want = -k0 * p["tau"] * 3e-9 / (z - 1)
            self.assertLess(abs(got - want) / abs(want), 1e-9, z)

    def test_a_settled_pole_costs_its_delay(self):
        # the hand loop (C2 tiny, no filter pole of its own): the pole's tail at the next sampling
        # edge is exp(-18.5 ns / 0.5 ns) of it
        p, z = hand_loop(), 1.1 * np.exp(0.7j)
        pole = L.gp_d(dict(p, lag_tau=0.5e-9), z, 2.66e6)
        delay = L.gp_d(dict(p, lag_delay=0.5e-9), z, 2.66e6)
        none = L.gp_d(p, z, 2.66e6)
        self.assertLess(abs(pole - delay) / abs(delay - none), 1e-6)
        # a pole that does not settle inside the period is not its delay
        pole = L.gp_d(dict(p, lag_tau=8e-9), z, 2.66e6)
        delay = L.gp_d(dict(p, lag_delay=8e-9), z, 2.66e6)
        self.assertGreater(abs(pole - delay) / abs(delay - none), 0.01)

    def test_the_sampled_margin_falls_less_than_continuous_time_says(self):
        base = L.margin_and_bandwidth(hand_loop(), 0.2, 2.66e6, hold=1.0)
        got = L.margin_and_bandwidth(dict(hand_loop(), lag_delay=10e-9), 0.2, 2.66e6, hold=1.0)
        drop = base["pm_deg"] - got["pm_deg"]
        self.assertTrue(0 < drop < 360 * base["crossover_hz"] * 10e-9, drop)

    def test_continuous_time(self):
        base = L.margin_and_bandwidth(hand_loop(), 0.2, 2.66e6, hold=1.0, sampled=False)
        fc = base["crossover_hz"]
        for extra, want in (({"lag_delay": 10e-9}, 360 * fc * 10e-9),
                            ({"lag_tau": 10e-9}, math.degrees(math.atan(2 * math.pi * fc * 10e-9))),
                            ({"lag_delay": 10e-9, "lag_tau": 5e-9},
                             360 * fc * 10e-9 + math.degrees(math.atan(2 * math.pi * fc * 5e-9)))):
            got = L.margin_and_bandwidth(dict(hand_loop(), **extra), 0.2, 2.66e6, hold=1.0, sampled=False)
            self.assertAlmostEqual(got["crossover_hz"] / fc, 1, delta=1e-3, msg=extra)
            self.assertAlmostEqual((base["pm_deg"] - got["pm_deg"]) / want, 1, delta=0.02, msg=extra)


class CapacitanceOnVctrl(unittest.TestCase):
    def test_it_is_capacitance_beside_c2(self):
        p = dict(good_params(), c2=0.33e-12, c_vctrl=0.26e-12)
        same = dict(p, c2=0.59e-12, c_vctrl=0.0)
        for s in (2j * math.pi * 1e5, 2j * math.pi * 3e6, 2j * math.pi * 1e9):
            self.assertAlmostEqual(abs(L.z_lf(p, s) / L.z_lf(same, s)), 1, places=12)
        # far above the zero the filter is its capacitance across vctrl: C2 and c_vctrl
        s = 2j * math.pi * 1e9
        self.assertAlmostEqual(abs(L.z_lf(p, s) * s * 0.59e-12), 1, delta=0.01)
        one = L.margin_and_bandwidth(p, 0.5, 170e6)
        two = L.margin_and_bandwidth(same, 0.5, 170e6)
        self.assertAlmostEqual(one["pm_deg"], two["pm_deg"], places=9)
        self.assertAlmostEqual(one["bw_hz"], two["bw_hz"], delta=1e-3)
        # more capacitance across vctrl lowers the filter's second pole: less margin
        less = L.margin_and_bandwidth(dict(p, c_vctrl=0.0), 0.5, 170e6)
        self.assertGreater(less["pm_deg"], one["pm_deg"])


class Keys(unittest.TestCase):
    def read(self, **change):
        params = dict(good_params(), **change)
        for k in [k for k, v in change.items() if v is None]:
            del params[k]
        with tempfile.TemporaryDirectory() as folder:
            write_case(folder, params, linear_tuning())
            return L.read_dir(folder)

    def test_each_new_key_is_required(self):
        for key in ("lag_delay", "lag_tau", "c_vctrl"):
            with self.assertRaises(L.LoopError, msg=key):
                self.read(**{key: None})

    def test_negative_fails_zero_does_not(self):
        for key in ("lag_delay", "lag_tau", "c_vctrl"):
            with self.assertRaises(L.LoopError, msg=key):
                self.read(**{key: -1e-12})
            p, _ = self.read(**{key: 0.0})
            self.assertEqual(p[key], 0.0)

    def test_the_committed_set_holds_them(self):
        folder = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model_params_tt")
        p, tuning = L.read_dir(folder)
        self.assertTrue(0.5e-9 < p["lag_delay"] < 3e-9 and 1e-9 < p["lag_tau"] < 6e-9)
        self.assertTrue(0.1e-12 < p["c_vctrl"] < 0.5e-12)
        # the lag costs margin at N = 16 (2.6 degrees on this set)
        with_lag = L.analyse_one(p, tuning, 16)
        without = L.analyse_one(dict(p, lag_delay=0.0, lag_tau=0.0), tuning, 16)
        self.assertTrue(1.0 < without["pm_deg"] - with_lag["pm_deg"] < 5.0)


if __name__ == "__main__":
    unittest.main()
