"""Tests of the DTC's figures (measure/dtc_figures.py) and the sweep's table reader and writer (sim/dtc.py):
delay tables written here with known range, slope, steps and bows, the edges swapped, worst cases in both
orders, and missing or garbled tables, which must fail."""
import csv
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import MeasureError  # noqa: E402
from measure import dtc_figures as F  # noqa: E402
from sim import dtc  # noqa: E402

LSB = 1.25e-12          # s per code of the written tables
D0 = 3.0e-9
CASES = os.path.join(os.path.dirname(__file__), "cases")


def linear(codes, lsb=LSB, d0=D0, rise_scale=0.5):
    """Falling edge exactly linear; the rising edge at half the slope (so a swapped edge shows)."""
    return [(c, d0 - 0.5e-9 + rise_scale * lsb * c, d0 + lsb * c) for c in codes]


GRID = [0, 1, 2, 511, 512, 513, 1023, 1024, 1025, 2047, 2048, 3071, 3072, 3199, 3200, 4095]


class Range(unittest.TestCase):
    def test_range_and_slope(self):
        t = linear(GRID)
        self.assertAlmostEqual(F.delay_range(t, "fall"), 4095 * LSB, delta=1e-18)
        self.assertAlmostEqual(F.delay_range(t, "rise"), 0.5 * 4095 * LSB, delta=1e-18)   # a swapped edge halves it
        self.assertAlmostEqual(F.in_use(t, "fall"), 3200.0, places=6)                      # 4.0 ns / 1.25 ps
        self.assertAlmostEqual(F.endpoint_slope(t, "fall"), LSB, delta=1e-18)

    def test_factor_two(self):
        t = linear(GRID, lsb=2 * LSB)
        self.assertAlmostEqual(F.in_use(t), 1600.0, places=6)
        self.assertAlmostEqual(F.endpoint_slope(t), 2 * LSB, delta=1e-18)

    def test_short_range_fails(self):
        t = linear(GRID, lsb=0.9e-12)          # 3.69 ns over all codes: short of 4.0 ns
        with self.assertRaises(MeasureError):
            F.in_use(t)
        with self.assertRaises(MeasureError):
            F.endpoint_inl(t)
        self.assertAlmostEqual(F.delay_range(t), 4095 * 0.9e-12, delta=1e-18)


class Inl(unittest.TestCase):
    def test_linear_has_no_inl(self):
        inl, _ = F.endpoint_inl(linear(GRID))
        self.assertLess(inl, 1e-18)

    def test_bow(self):
        # a parabola of 5 ps at the middle of the range in use (code 1600), zero at its ends
        t = [(c, r, f + 5e-12 * 4 * (c / 3200) * (1 - c / 3200) * (c <= 3200)) for c, r, f in linear(GRID + [1600])]
        t.sort()
        inl, code = F.endpoint_inl(t)
        self.assertAlmostEqual(inl, 5e-12, delta=1e-16)
        self.assertEqual(code, 1600)

    def test_worst_in_both_orders(self):
        a = dict((c, f) for c, _, f in linear(GRID))
        up = [(c, 1e-9, a[c] + (3e-12 if c == 1024 else 0) - (4e-12 if c == 2048 else 0)) for c in GRID]
        down = [(c, 1e-9, a[c] + (4e-12 if c == 1024 else 0) - (3e-12 if c == 2048 else 0)) for c in GRID]
        self.assertEqual(F.endpoint_inl(up)[1], 2048)
        self.assertEqual(F.endpoint_inl(down)[1], 1024)
        self.assertAlmostEqual(F.endpoint_inl(up)[0], 4e-12, delta=1e-17)

    def test_outside_range_in_use_is_not_judged(self):
        t = [(c, r, f + (50e-12 if c == 4095 else 0)) for c, r, f in linear(GRID)]
        inl, _ = F.endpoint_inl(t)
        self.assertLess(inl, 1e-18)


class Step(unittest.TestCase):
    def test_step_is_one_lsb(self):
        step, code = F.largest_step(linear(GRID))
        self.assertAlmostEqual(step, LSB, delta=1e-18)

    def test_seam_step_both_orders(self):
        base = linear(GRID)
        one = [(c, r, f + (3e-12 if c >= 1024 else 0) + (5e-12 if c >= 2048 else 0)) for c, r, f in base]
        two = [(c, r, f + (5e-12 if c >= 1024 else 0) + (3e-12 if c >= 2048 else 0)) for c, r, f in base]
        s1, c1 = F.largest_step(one)
        s2, c2 = F.largest_step(two)
        self.assertAlmostEqual(s1, LSB + 5e-12, delta=1e-16)
        self.assertEqual(c1, 2047)
        self.assertAlmostEqual(s2, LSB + 5e-12, delta=1e-16)
        self.assertEqual(c2, 1023)

    def test_negative_step_counts(self):
        t = [(c, r, f - (6e-12 if c >= 1024 else 0)) for c, r, f in linear(GRID)]
        step, code = F.largest_step(t)
        self.assertAlmostEqual(step, 6e-12 - LSB, delta=1e-16)
        self.assertEqual(code, 1023)

    def test_no_adjacent_pair_fails(self):
        with self.assertRaises(MeasureError):
            F.largest_step(linear([0, 100, 2000, 3300, 4095]))


class Supply(unittest.TestCase):
    def test_worse_side_both_orders(self):
        self.assertAlmostEqual(F.supply_sensitivity(5e-9, 5.02e-9, 4.99e-9, 0.05), 0.4e-9, delta=1e-15)
        self.assertAlmostEqual(F.supply_sensitivity(5e-9, 4.99e-9, 5.02e-9, 0.05), 0.4e-9, delta=1e-15)

    def test_garbled_fails(self):
        for args in ((5e-9, float("nan"), 5e-9, 0.05), (5e-9, 5e-9, -1.0, 0.05), (5e-9, 5e-9, 5e-9, 0.0)):
            with self.assertRaises(MeasureError):
                F.supply_sensitivity(*args)


class Garbled(unittest.TestCase):
    def test_bad_tables_fail(self):
        bad = [None, [], [(0, 1e-9, 1e-9)], [(0, 1e-9, 1e-9), (0, 1e-9, 1.1e-9)],
               [(5, 1e-9, 1e-9), (3, 1e-9, 1.1e-9)], [(0, 1e-9, float("nan")), (1, 1e-9, 1e-9)],
               [(0, 1e-9, 1e-9), (1, "x", 1e-9)], [(0, 1e-9), (1, 1e-9)], [(0, 1e-9, -1e-9), (1, 1e-9, 1e-9)],
               [(0.5, 1e-9, 1e-9), (1, 1e-9, 1e-9)]]
        for t in bad:
            with self.assertRaises(MeasureError, msg=repr(t)):
                F.figures(t)

    def test_unknown_edge_fails(self):
        with self.assertRaises(MeasureError):
            F.delay_range(linear(GRID), "both")

    def test_table_not_from_zero_fails(self):
        with self.assertRaises(MeasureError):
            F.in_use(linear(GRID[1:]))


class Csv(unittest.TestCase):
    def test_written_and_params(self):
        t = linear(GRID)
        with tempfile.TemporaryDirectory() as d:
            path = dtc.write_csv(os.path.join(d, "dtc.csv"), t)
            with open(path) as h:
                rows = list(csv.reader(h))
        self.assertEqual(rows[0], ["code", "rise_s", "fall_s"])
        self.assertEqual([int(r[0]) for r in rows[1:]], GRID)
        self.assertAlmostEqual(float(rows[-1][2]), D0 + 4095 * LSB, delta=1e-14)
        p = dtc.params(t)
        self.assertAlmostEqual(p["dtc_lsb"], LSB, delta=1e-18)
        self.assertAlmostEqual(p["dtc_d0"], D0, delta=1e-18)
        self.assertEqual(p["dtc_codes"], 3201)

    def test_garbled_case_file_fails(self):
        with open(os.path.join(CASES, "dtc_garbled_table.csv")) as h:
            rows = [r for r in csv.reader(h)][1:]
        with self.assertRaises(MeasureError):
            F.figures([tuple(r) for r in rows])


class Delays(unittest.TestCase):
    """sim/dtc.delays on written waveforms: a reference and an output delayed by a known amount."""

    def wave(self, edges, stop, dt=5e-12, vdd=1.8):
        t = np.arange(0, stop, dt)
        y = np.zeros_like(t)
        level = 0.0
        for k, e in enumerate(edges):
            level = vdd if k % 2 == 0 else 0.0
            y[t >= e] = level
        return t, y

    def test_known_delays(self):
        codes = [0, 7, 9]
        n = len(codes) + 2
        ref = [dtc.T0 + k * dtc.T_REF + h * dtc.T_REF / 2 for k in range(n + 1) for h in (0, 1)]
        rise = {2: 3.0e-9, 3: 3.5e-9, 4: 4.0e-9}
        fall = {2: 3.2e-9, 3: 3.7e-9, 4: 4.4e-9}
        out = []
        for k in range(n + 1):
            out += [ref[2 * k] + rise.get(k, 3.0e-9), ref[2 * k + 1] + fall.get(k, 3.2e-9)]
        stop = ref[-1] + 6e-9
        t, r = self.wave(ref, stop)
        _, o = self.wave(out, stop)
        rows = dtc.delays(t, r, o, codes, 1.8)
        self.assertEqual([c for c, _, _ in rows], codes)
        for (c, ri, fa), k in zip(rows, (2, 3, 4)):
            self.assertAlmostEqual(ri, rise[k], delta=6e-12)
            self.assertAlmostEqual(fa, fall[k], delta=6e-12)

    def test_missing_output_edge_fails(self):
        codes = [0, 1]
        n = len(codes) + 2
        ref = [dtc.T0 + k * dtc.T_REF + h * dtc.T_REF / 2 for k in range(n + 1) for h in (0, 1)]
        t, r = self.wave(ref, ref[-1] + 5e-9)
        o = np.zeros_like(t)
        with self.assertRaises(MeasureError):
            dtc.delays(t, r, o, codes, 1.8)


if __name__ == "__main__":
    unittest.main()
