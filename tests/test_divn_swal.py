"""Tests of divn's swallow check (sim/divn_swal.py) on waveforms with known answers: the periods in ck
cycles, the edge that sampled swal, a swapped edge, a missing edge and a garbled input."""
import unittest

import numpy as np

from measure import MeasureError
from sim import divn_swal as ds

TCK = 2.5e-9
VDD = 1.8


def square(t, rises, width):
    """A 0/VDD wave high for width after each rise, with 40 ps linear edges."""
    y = np.zeros_like(t)
    for r in rises:
        y = np.maximum(y, np.clip((t - r) / 40e-12, 0, 1) * np.clip((r + width - t) / 40e-12 + 1, 0, 1))
    return VDD * y


def divider(n, swallow_after, count=6, delay=0.4e-9, first=3):
    """ck rising edges every TCK from 1 ns, and out rising edges `delay` after the ck edges that a
    divide-by-n with one cycle less after each edge in swallow_after gives."""
    k = [first]
    for j in range(count - 1):
        k.append(k[-1] + n - (1 if j in swallow_after else 0))
    ck = 1e-9 + TCK * np.arange(k[-1] + 3)
    return ck, ck[k] + delay


class Periods(unittest.TestCase):
    def test_known_periods_and_delay(self):
        ck, out = divider(6, {2})
        periods, delays = ds.out_periods(ck, out, TCK)
        self.assertEqual(periods, [6, 6, 5, 6, 6])
        self.assertTrue(all(abs(d - 0.4e-9) < 1e-15 for d in delays))

    def test_from_waveforms(self):
        t = np.arange(0, 80e-9, 5e-12)
        ck_r, out_r = divider(5, {1, 3}, count=5)
        ck = square(t, ck_r, TCK / 2)
        out = square(t, out_r, 3 * TCK)
        periods, _ = ds.out_periods(ds.crossings(t, ck, VDD / 2, "rise"), ds.crossings(t, out, VDD / 2, "rise"), TCK)
        self.assertEqual(periods, [5, 4, 5, 4])

    def test_swapped_ck_edge_shows_in_the_delay(self):
        # ck's falling edges taken for its rising ones: the periods still count, the delay is off by TCK/2
        ck, out = divider(8, set())
        _, delays = ds.out_periods(ck + TCK / 2, out, TCK)
        self.assertAlmostEqual(delays[0], 0.4e-9 + TCK / 2, delta=1e-15)

    def test_unclocked_out_fails(self):
        ck, out = divider(8, set())
        out = out.copy()
        out[3] += TCK / 2      # one edge half a ck period late: not clocked by ck's rising edge
        with self.assertRaises(MeasureError):
            ds.out_periods(ck, out, TCK)

    def test_garbled_fails(self):
        ck, out = divider(8, set())
        with self.assertRaises(MeasureError):
            ds.out_periods(ck, out[:1], TCK)
        with self.assertRaises(MeasureError):
            ds.out_periods(ck, out[::-1], TCK)
        with self.assertRaises(MeasureError):
            ds.out_periods(ck[5:], out, TCK)   # an out edge before the first ck edge


class Judge(unittest.TestCase):
    def test_known_answer_passes(self):
        self.assertEqual(ds.check_periods([7, 6, 7, 7], [False, True, False, False], 7, expect={1}),
                         [7, 6, 7, 7])
        # one swallow per sampled edge: two edges in a row under a long pulse
        ds.check_periods([8, 7, 7, 8], [False, True, True, False, False], 8, expect={1, 2})

    def test_swallow_on_the_wrong_period_fails(self):
        # the period before (or after) the sampling edge shortened instead of the one it starts
        for periods in ([6, 7, 7, 7], [7, 7, 6, 7]):
            with self.assertRaises(MeasureError):
                ds.check_periods(periods, [False, True, False, False], 7)

    def test_no_swallow_or_two_fail(self):
        with self.assertRaises(MeasureError):
            ds.check_periods([7, 7, 7, 7], [False, True, False, False], 7)
        with self.assertRaises(MeasureError):
            ds.check_periods([7, 6, 6, 7], [False, True, False, False], 7)
        with self.assertRaises(MeasureError):
            ds.check_periods([7, 7, 7], [False, False, False], 7)

    def test_missing_edge_fails(self):
        # an out pulse missing: one period of 2N where N - 1 or N was due
        ck, out = divider(5, {1})
        periods, _ = ds.out_periods(ck, np.delete(out, 3), TCK)
        self.assertEqual(periods, [5, 4, 10, 5])
        with self.assertRaises(MeasureError):
            ds.check_periods(periods, [False, True, False, False], 5, expect={1})

    def test_sampled_at_other_edges_fails(self):
        with self.assertRaises(MeasureError):
            ds.check_periods([7, 6, 7], [False, True, False], 7, expect={2})
        with self.assertRaises(MeasureError):
            ds.check_periods([7, 6, 7], [False, True], 7)   # flag count against the periods
        with self.assertRaises(MeasureError):
            ds.check_periods([4, 3], [False, True], 4)      # no such ratio


class Sampling(unittest.TestCase):
    def test_rising_edge_sees_swal(self):
        t = np.arange(0, 60e-9, 10e-12)
        out_r = np.array([5e-9, 20e-9, 35e-9, 50e-9])
        # swal high from 12 to 27 ns: only the edge at 20 ns sees it; out's falling edges (3 cycles
        # later, at 12.5, 27.5 ... ns) would have flagged the first edge instead
        swal = square(t, [12e-9], 15e-9)
        high, gap = ds.sampled_high(t, swal, out_r, VDD, margin=2e-9)
        self.assertEqual(high, [False, True, False, False])
        self.assertAlmostEqual(gap, 7e-9, delta=0.05e-9)
        high_f, _ = ds.sampled_high(t, swal, out_r + 3 * TCK, VDD, margin=0.1e-9)
        self.assertEqual(high_f, [True, False, False, False])

    def test_swal_edge_too_near_fails(self):
        t = np.arange(0, 60e-9, 10e-12)
        swal = square(t, [19e-9], 15e-9)
        with self.assertRaises(MeasureError):
            ds.sampled_high(t, swal, np.array([5e-9, 20e-9, 35e-9]), VDD, margin=2e-9)

    def test_edges_outside_the_wave_fail(self):
        t = np.arange(0, 30e-9, 10e-12)
        with self.assertRaises(MeasureError):
            ds.sampled_high(t, np.zeros_like(t), np.array([5e-9, 40e-9]), VDD)


class Schedule(unittest.TestCase):
    def test_edges_and_pulses(self):
        k = ds.out_edge_indices(5, edges=5, sampled=(2,))
        self.assertEqual(k, [6, 11, 16, 20, 25])
        (a, b), = ds.swal_times(5, 400e6, edges=5, pulses=((2,),))
        ref = [ds.ck_edge(x, 400e6) - ds.LEAD / 400e6 for x in k]
        self.assertAlmostEqual(a, (ref[1] + ref[2]) / 2, delta=1e-15)
        self.assertAlmostEqual(b, (ref[2] + ref[3]) / 2, delta=1e-15)
        self.assertTrue(a < ref[2] < b and not (a < ref[1] < b) and not (a < ref[3] < b))

    def test_pulse_outside_the_schedule_fails(self):
        with self.assertRaises(MeasureError):
            ds.swal_times(5, 400e6, edges=4, pulses=((3,),))


if __name__ == "__main__":
    unittest.main()
