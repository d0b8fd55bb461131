"""Tests of the ph_cmp block deck's measurements (sim/ph_cmp.py): signals with known answers, unequal
values in both orders where a worst is picked, and missing or garbled inputs, which must fail."""
import os
import unittest

import numpy as np

from measure import MeasureError
from sim import ph_cmp

VDD = 1.8
CASES = os.path.join(os.path.dirname(__file__), "cases")


def square_out(t, flips, start_level, vdd=VDD, edge=50e-12):
    """out: start_level (0 or 1), flipping at each time of flips with a linear edge of `edge`."""
    y = np.full_like(t, start_level * vdd, dtype=float)
    level = start_level
    for f in flips:
        level = 1 - level
        ramp = np.clip((t - f) / edge + 0.5, 0, 1)
        y = np.where(t >= f - edge / 2, (1 - level) * vdd + (2 * level - 1) * vdd * ramp, y)
    return y


class Decisions(unittest.TestCase):
    def setUp(self):
        self.t = np.linspace(0, 100e-9, 100001)
        self.edges = np.array([5e-9, 25e-9, 45e-9, 65e-9, 85e-9])

    def test_bits_follow_out(self):
        # out rises 0.7 ns after edge 1 and falls 0.4 ns after edge 3: bits 0 1 1 0 0
        out = square_out(self.t, [25.7e-9, 65.4e-9], 0)
        bits = ph_cmp.decisions(self.t, out, VDD, self.edges)
        self.assertEqual(bits.tolist(), [0, 1, 1, 0, 0])

    def test_late_bit_fails(self):
        # out crosses 2.5 ns after the edge: not valid at 2 ns
        out = square_out(self.t, [27.5e-9], 0)
        with self.assertRaises(MeasureError):
            ph_cmp.decisions(self.t, out, VDD, self.edges)

    def test_mid_rail_fails(self):
        out = np.full_like(self.t, VDD / 2)
        with self.assertRaises(MeasureError):
            ph_cmp.decisions(self.t, out, VDD, self.edges)

    def test_bit_that_moves_in_its_hold_fails(self):
        # out rises after edge 1 and falls back 8 ns later, in the middle of the period
        out = square_out(self.t, [25.7e-9, 33.7e-9], 0)
        with self.assertRaises(MeasureError):
            ph_cmp.decisions(self.t, out, VDD, self.edges)

    def test_ck_edges_counted(self):
        ck = square_out(self.t, [5e-9, 15e-9, 25e-9, 35e-9], 0)
        self.assertEqual(ph_cmp.ck_edges(self.t, ck, VDD, 2).size, 2)
        np.testing.assert_allclose(ph_cmp.ck_edges(self.t, ck, VDD, 2), [5e-9, 25e-9], atol=1e-12)
        with self.assertRaises(MeasureError):
            ph_cmp.ck_edges(self.t, ck, VDD, 3)


class Bracket(unittest.TestCase):
    def test_known_threshold(self):
        held = [1.0e-3, -2.0e-3, 0.5e-3, 0.2e-3, 0.3e-3]
        bits = [1, 0, 1, 0, 1]
        offset, half = ph_cmp.bracket(held, bits)
        self.assertAlmostEqual(offset, 0.25e-3, places=12)
        self.assertAlmostEqual(half, 0.05e-3, places=12)

    def test_sign(self):
        # a comparator that needs 3 mV to read 1 has a positive offset, one that reads 1 at -3 mV a negative one
        self.assertGreater(ph_cmp.bracket([2.9e-3, 3.1e-3], [0, 1])[0], 0)
        self.assertLess(ph_cmp.bracket([-3.1e-3, -2.9e-3], [0, 1])[0], 0)
        self.assertAlmostEqual(ph_cmp.bracket([3.1e-3, 2.9e-3], [1, 0])[0], 3.0e-3, places=12)

    def test_swapped_bits_fail(self):
        # the bits of an inverted output: every 0 above every 1
        with self.assertRaises(MeasureError):
            ph_cmp.bracket([1e-3, -1e-3], [0, 1])

    def test_overlap_within_tolerance(self):
        # a 0 read 5 uV above a 1 (the bisection's last levels, at the run's accuracy): their middle
        offset, half = ph_cmp.bracket([-12.0456e-3, -12.0476e-3, -10e-3, -14e-3], [0, 1, 1, 0], overlap=20e-6)
        self.assertAlmostEqual(offset, -12.0466e-3, places=9)
        self.assertAlmostEqual(half, 1.0e-6, places=9)
        with self.assertRaises(MeasureError):
            ph_cmp.bracket([-12.0e-3, -12.1e-3], [0, 1], overlap=20e-6)

    def test_one_sided_fails(self):
        with self.assertRaises(MeasureError):
            ph_cmp.bracket([1e-3, 2e-3], [1, 1])
        with self.assertRaises(MeasureError):
            ph_cmp.bracket([], [])

    def test_garbled_fails(self):
        with self.assertRaises(MeasureError):
            ph_cmp.bracket([1e-3, float("nan")], [1, 0])
        with self.assertRaises(MeasureError):
            ph_cmp.bracket([1e-3, 0], [1, 2])
        with self.assertRaises(MeasureError):
            ph_cmp.bracket([1e-3, 0], [1])


class Delays(unittest.TestCase):
    def test_rise_and_fall_apart(self):
        t = np.linspace(0, 100e-9, 200001)
        edges = np.array([5e-9, 25e-9, 45e-9, 65e-9])
        # bits 1 0 0 1 from a 0 before: rise 0.6 ns after edge 0, fall 0.9 ns after edge 1, rise 0.3 ns after edge 3
        out = square_out(t, [5.6e-9, 25.9e-9, 65.3e-9], 0)
        bits = ph_cmp.decisions(t, out, VDD, edges)
        rise, fall = ph_cmp.toggle_delays(t, out, VDD, edges, bits, 0)
        np.testing.assert_allclose(rise, [0.6e-9, 0.3e-9], atol=1e-12)
        np.testing.assert_allclose(fall, [0.9e-9], atol=1e-12)
        # and the mirror: the falls are the slow ones when the previous bit was 1
        out2 = square_out(t, [5.3e-9, 25.8e-9, 65.6e-9], 1)
        bits2 = ph_cmp.decisions(t, out2, VDD, edges)
        rise2, fall2 = ph_cmp.toggle_delays(t, out2, VDD, edges, bits2, 1)
        np.testing.assert_allclose(fall2, [0.3e-9, 0.6e-9], atol=1e-12)
        np.testing.assert_allclose(rise2, [0.8e-9], atol=1e-12)

    def test_missing_crossing_fails(self):
        t = np.linspace(0, 40e-9, 40001)
        out = np.zeros_like(t)
        with self.assertRaises(MeasureError):
            ph_cmp.toggle_delays(t, out, VDD, np.array([5e-9, 25e-9]), np.array([1, 1]), 0)


class Kickback(unittest.TestCase):
    def test_difference_of_copies(self):
        t = np.linspace(0, 10e-9, 1001)
        bp = 0.55 + 0.0 * t
        bn = 0.55 + 0.0 * t
        ap = bp + 0.3e-3 + 2e-3      # copy A: 0.6 mV differential and 2 mV common mode above copy B
        an = bn - 0.3e-3 + 2e-3
        d, c = ph_cmp.kickback(t, ap, an, bp, bn, [5e-9])
        self.assertAlmostEqual(float(d[0]), 0.6e-3, places=9)
        self.assertAlmostEqual(float(c[0]), 2e-3, places=9)
        d2, _ = ph_cmp.kickback(t, bp, bn, ap, an, [5e-9])
        self.assertAlmostEqual(float(d2[0]), -0.6e-3, places=9)

    def test_outside_fails(self):
        t = np.linspace(0, 10e-9, 11)
        with self.assertRaises(MeasureError):
            ph_cmp.kickback(t, t, t, t, t, [11e-9])

    def test_pump_mids(self):
        t = np.linspace(0, 40e-9, 40001)
        pul = square_out(t, [10.5e-9, 11.5e-9, 30.5e-9, 31.5e-9], 0)
        np.testing.assert_allclose(ph_cmp.pump_mids(t, pul, VDD), [11e-9, 31e-9], atol=1e-12)
        with self.assertRaises(MeasureError):
            ph_cmp.pump_mids(t, np.zeros_like(t), VDD)


class Current(unittest.TestCase):
    def test_mean(self):
        t = np.linspace(0, 20e-9, 2001)
        i = np.where((t > 5e-9) & (t < 6e-9), 40e-6, 0.0)    # 40 uA for 1 ns of 20: 2 uA mean
        self.assertAlmostEqual(ph_cmp.mean_current(t, i, 0, 20e-9), 2e-6, delta=5e-8)
        with self.assertRaises(MeasureError):
            ph_cmp.mean_current(t, i, 0, 30e-9)


class CommonMode(unittest.TestCase):
    def test_read(self):
        self.assertAlmostEqual(ph_cmp.read_cm(os.path.join(CASES, "ph_cmp_cm.txt")), 0.551062, places=6)

    def test_missing_and_garbled(self):
        for name in ("ph_cmp_cm_missing.txt", "ph_cmp_cm_garbled.txt"):
            with self.assertRaises(MeasureError):
                ph_cmp.read_cm(os.path.join(CASES, name))
        with self.assertRaises(MeasureError):
            ph_cmp.read_cm(os.path.join(CASES, "no_such_file.log"))


class Sources(unittest.TestCase):
    def test_pwl_time_goes_forward(self):
        _, amp, od = ph_cmp.source_times()
        for points in (amp, od):
            text = ph_cmp.pwl(points)
            times = [float(x) for x in text[4:-1].split()[::2]]
            self.assertTrue(all(b > a for a, b in zip(times, times[1:])))
        with self.assertRaises(MeasureError):
            ph_cmp.pwl([(1e-9, 0), (0.5e-9, 1)])

    def test_steps_and_overdrive(self):
        # the bisection's steps add up to the range it reaches, and each is at most the later ones' sum
        steps = ph_cmp.STEPS
        self.assertAlmostEqual(steps[0], 8e-3)
        for k in range(len(steps) - 1):
            self.assertLessEqual(steps[k], sum(steps[k + 1:]) + steps[-1])
        _, _, od = ph_cmp.source_times()
        levels = sorted({round(v, 9) for _, v in od})
        self.assertEqual(levels, [-ph_cmp.DISTURB, -ph_cmp.OD, 0.0, ph_cmp.OD, ph_cmp.DISTURB])


if __name__ == "__main__":
    unittest.main()
