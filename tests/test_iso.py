"""Tests of the iso bench's figures (benches/iso.py), on waveforms written here and in tests/cases/."""
import math
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import iso  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

F = 800e6
A = 0.3


def sine(f=F, amp=A, stop=20e-9, step=10e-12, phase=0.3, jitter=False):
    """A sine of known amplitude and frequency on a time grid like ngspice's (uneven if jitter)."""
    t = np.arange(0.0, stop, step)
    if jitter:
        rng = np.random.default_rng(1)
        t = np.sort(t + rng.uniform(-0.3, 0.3, t.size) * step)
    return t, amp * np.sin(2 * math.pi * f * t + phase)


class Slopes(unittest.TestCase):
    def test_sine_slope_is_2_pi_f_a_at_both_edges(self):
        t, y = sine(jitter=True)
        want = 2 * math.pi * F * A
        rise, fall, mean, _ = iso.mean_slope(t, y, 2e-9, 18e-9, iso.FIT_FRACTION / F)
        self.assertAlmostEqual(rise / want, 1.0, delta=2e-3)
        self.assertAlmostEqual(fall / want, 1.0, delta=2e-3)
        self.assertAlmostEqual(mean / want, 1.0, delta=2e-3)

    def test_a_factor_of_two_in_frequency_or_amplitude_is_seen(self):
        base = iso.mean_slope(*sine(), 2e-9, 18e-9, iso.FIT_FRACTION / F)[2]
        double_f = iso.mean_slope(*sine(f=2 * F), 2e-9, 18e-9, iso.FIT_FRACTION / F)[2]
        half_a = iso.mean_slope(*sine(amp=A / 2), 2e-9, 18e-9, iso.FIT_FRACTION / F)[2]
        self.assertAlmostEqual(double_f / base, 2.0, delta=0.02)
        self.assertAlmostEqual(half_a / base, 0.5, delta=1e-3)

    def test_rising_and_falling_are_found_apart(self):
        # a triangle wave rising at 2 V/ns and falling at 1 V/ns: each edge keeps its own slope
        period = 1.5e-9
        t = np.arange(0.0, 30e-9, 5e-12)
        ph = (t % period) / period
        up = 1.0 / 3.0                          # a third of the period rising, two thirds falling
        swing = 2e9 * up * period               # the rising edge's 2 V/ns
        y = np.where(ph < up, ph / up, (1 - ph) / (1 - up)) * swing - swing / 2
        rise, fall, mean, _ = iso.mean_slope(t, y, 3e-9, 27e-9, 0.05e-9)
        self.assertAlmostEqual(rise / 1e9, 2.0, delta=0.01)
        self.assertAlmostEqual(fall / 1e9, 1.0, delta=0.01)
        self.assertAlmostEqual(mean / 1e9, 1.5, delta=0.01)
        times, slopes = iso.crossing_slopes(t, y, "fall", 0.05e-9)
        self.assertTrue(np.all(slopes < 0))

    def test_kicks_at_the_clock_edges_are_left_out(self):
        # the sine with a fast kick (a 20 ps step of 0.4 V, a 0.2 ns decay) at each 10 ns clock edge,
        # where the sine crosses zero: a crossing inside the kick reads far off
        t, y = sine(stop=40e-9, step=5e-12, phase=-2 * math.pi * F * 10e-9)
        kick = np.zeros_like(t)
        for e in (10e-9, 20e-9, 30e-9):
            after = t - e
            kick += np.where(after > 0, 0.4 * np.exp(-np.clip(after, 0, None) / 0.2e-9) * (1 - np.exp(-np.clip(after, 0, None) / 20e-12)), 0)
        y = y + kick
        want = 2 * math.pi * F * A
        edges = np.arange(0.0, 40e-9, 10e-9)
        rise, fall, mean, counts = iso.mean_slope(t, y, 5e-9, 35e-9, iso.FIT_FRACTION / F, avoid=edges,
                                                  guard=iso.SAMPLE_GUARD)
        self.assertAlmostEqual(rise / want, 1.0, delta=5e-3)
        self.assertAlmostEqual(fall / want, 1.0, delta=5e-3)
        self.assertGreater(counts["rise"][1], 0)       # some were left out
        raw = iso.mean_slope(t, y, 5e-9, 35e-9, iso.FIT_FRACTION / F)[0]
        self.assertGreater(abs(raw / want - 1), 0.02)  # and they would have moved the figure

    def test_crossings_near_the_ends_are_left_out(self):
        t, y = sine(stop=5e-9, phase=0.0)        # a crossing right at t = 0
        times, _ = iso.crossing_slopes(t, y, "rise", 0.1e-9)
        self.assertTrue(np.all(times - 0.1e-9 >= t[0]))

    def test_too_few_crossings_fail(self):
        t, y = sine(stop=3e-9)
        with self.assertRaises(MeasureError):
            iso.mean_slope(t, y, 0.5e-9, 2.5e-9, iso.FIT_FRACTION / F)

    def test_a_flat_output_fails(self):
        t = np.arange(0.0, 20e-9, 10e-12)
        with self.assertRaises(MeasureError):
            iso.mean_slope(t, np.full(t.size, 0.1), 2e-9, 18e-9, 1e-10)

    def test_too_coarse_a_grid_fails(self):
        t, y = sine(step=100e-12)             # 12 points a cycle: too few inside the fit's window
        with self.assertRaises(MeasureError):
            iso.mean_slope(t, y, 2e-9, 18e-9, iso.FIT_FRACTION / F)


class Ratio(unittest.TestCase):
    def test_extracted_over_schematic_not_swapped(self):
        self.assertAlmostEqual(iso.slope_pct(0.9e9, 1.0e9), 90.0)
        self.assertAlmostEqual(iso.slope_pct(1.0e9, 0.9e9), 100 / 0.9)

    def test_bad_slopes_fail(self):
        for ext, sch in ((0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (float("nan"), 1.0), (1.0, float("inf"))):
            with self.assertRaises(MeasureError):
                iso.slope_pct(ext, sch)


class Tuning(unittest.TestCase):
    def test_sweep_finds_the_current_of_the_target(self):
        # a ring whose frequency is 200 MHz + 2 MHz/uA, its current ramped down from 600 to 100 uA
        def current(x):
            return float(np.interp(x, [0.0, 100e-9], [600e-6, 100e-6]))
        t = np.arange(0.0, 100e-9, 2e-12)
        f = 200e6 + 2e12 * np.array([current(x) for x in t])
        phase = 2 * math.pi * np.cumsum(f) * 2e-12
        i0, slope = iso.sweep_current(t, np.sin(phase), current, target=800e6)
        self.assertAlmostEqual(i0 * 1e6, 300.0, delta=3.0)
        self.assertAlmostEqual(slope / 2e12, 1.0, delta=0.03)

    def test_a_sweep_that_misses_the_target_fails(self):
        def current(x):
            return 1e-4
        t = np.arange(0.0, 20e-9, 5e-12)
        with self.assertRaises(MeasureError):
            iso.sweep_current(t, np.sin(2 * math.pi * 500e6 * t), current, target=800e6)

    def test_the_trim_moves_toward_the_target(self):
        self.assertAlmostEqual(iso.trimmed(300e-6, 780e6, 2e12), 310e-6)
        self.assertAlmostEqual(iso.trimmed(300e-6, 820e6, 2e12), 290e-6)
        with self.assertRaises(MeasureError):
            iso.trimmed(300e-6, 780e6, -2e12)


class Data(unittest.TestCase):
    def test_missing_and_garbled_data_fail(self):
        with self.assertRaises(MeasureError):
            read_wrdata(os.path.join(HERE, "cases", "iso_no_such_file.dat"), ["isop", "ison"])
        with self.assertRaises(MeasureError):
            read_wrdata(os.path.join(HERE, "cases", "iso_garbled.dat"), ["isop", "ison"])
        with self.assertRaises(MeasureError):
            read_wrdata(os.path.join(HERE, "cases", "iso_short_row.dat"), ["isop", "ison"])

    def test_unset_environment_fails(self):
        saved = os.environ.pop("SIGNOFF_DIR", None)
        try:
            with self.assertRaises(MeasureError):
                iso.need("SIGNOFF_DIR")
        finally:
            if saved is not None:
                os.environ["SIGNOFF_DIR"] = saved


if __name__ == "__main__":
    unittest.main()
