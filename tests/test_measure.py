"""Tests of the measurements (measure/): signals with known answers, worst-picking in both orders,
and missing or garbled inputs, which must fail."""
import os
import tempfile
import unittest

import numpy as np

from measure import (MeasureError, read_wrdata, crossings, mean_frequency, freq_error_ppm,
                     phase_spread, average_power, spur_dbc, settle_time)
from measure.loop_figures import loop_figures

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sine(f, t, phase=0.0, amp=1.0):
    return amp * np.sin(2 * np.pi * f * t + phase)


class Crossings(unittest.TestCase):
    def test_known_times_of_a_sine(self):
        t = np.linspace(0, 10e-9, 10001)
        rise = crossings(t, sine(1e9, t), 0.0, "rise")
        fall = crossings(t, sine(1e9, t), 0.0, "fall")
        # sin rises through 0 at k ns (k >= 1 inside the open run) and falls at k + 0.5 ns
        self.assertTrue(np.allclose(rise, np.arange(1, 10) * 1e-9, atol=1e-13))
        self.assertTrue(np.allclose(fall, (np.arange(0, 10) + 0.5) * 1e-9, atol=1e-13))

    def test_level_moves_the_crossing(self):
        t = np.linspace(0, 1, 1001)
        self.assertAlmostEqual(crossings(t, t, 0.25, "rise")[0], 0.25, places=9)
        self.assertEqual(crossings(t, t, 0.25, "fall").size, 0)

    def test_bad_inputs_fail(self):
        with self.assertRaises(MeasureError):
            crossings([0.0], [1.0])
        with self.assertRaises(MeasureError):
            crossings([0, 1, 2], [0, 1])
        with self.assertRaises(MeasureError):
            crossings([0, 1], [0, 1], 0.5, "up")


class Frequency(unittest.TestCase):
    def test_mean_frequency_of_800_mhz(self):
        t = np.linspace(0, 100e-9, 200001)
        rise = crossings(t, sine(800e6, t), 0.0, "rise")
        f = mean_frequency(rise, 10e-9, 90e-9)
        self.assertAlmostEqual(f / 800e6, 1.0, places=7)
        self.assertLess(freq_error_ppm(f, 800e6), 0.1)

    def test_ppm_of_a_known_offset_in_both_directions(self):
        self.assertAlmostEqual(freq_error_ppm(800.04e6, 800e6), 50.0, places=6)
        self.assertAlmostEqual(freq_error_ppm(799.96e6, 800e6), 50.0, places=6)

    def test_half_frequency_is_caught(self):
        t = np.linspace(0, 100e-9, 200001)
        f = mean_frequency(crossings(t, sine(400e6, t)), 10e-9, 90e-9)
        self.assertGreater(freq_error_ppm(f, 800e6), 4.9e5)

    def test_too_few_edges_fail(self):
        with self.assertRaises(MeasureError):
            mean_frequency([1e-9, 2e-9], 0, 3e-9)
        with self.assertRaises(MeasureError):
            freq_error_ppm(1e6, 0)


class Phase(unittest.TestCase):
    def ring(self, jitter):
        """Sampling edges every 20 ns; an 800 MHz ring whose falling crossings sit at each edge
        plus a known offset pattern."""
        edges = 20e-9 * np.arange(1, 22)
        rising, falling = [], []
        for k, e in enumerate(edges):
            d = jitter[k % len(jitter)]
            for n in range(-2, 3):
                falling.append(e + d + n * 1.25e-9)
                rising.append(e + d + (n + 0.5) * 1.25e-9)
        return edges, np.array(rising), np.array(falling)

    def test_spread_of_a_known_pattern(self):
        edges, rising, falling = self.ring([3e-12, -4e-12, 0.0])
        spread, offsets = phase_spread(edges, rising, falling)
        self.assertAlmostEqual(spread, 7e-12, delta=1e-15)
        self.assertAlmostEqual(offsets[0], 3e-12, delta=1e-15)   # sign: crossing after the edge

    def test_direction_swap_gives_the_same_spread(self):
        edges, rising, falling = self.ring([2e-12, -2e-12])
        a, _ = phase_spread(edges, rising, falling)
        b, _ = phase_spread(edges, falling, rising)
        self.assertAlmostEqual(a, 4e-12, delta=1e-15)
        self.assertAlmostEqual(b, 4e-12, delta=1e-15)

    def test_no_wrap_near_a_crossing(self):
        # offsets on both sides of zero must not wrap to a period apart
        edges, rising, falling = self.ring([-1e-12, 1e-12])
        spread, _ = phase_spread(edges, rising, falling)
        self.assertLess(spread, 3e-12)

    def test_missing_crossings_fail(self):
        with self.assertRaises(MeasureError):
            phase_spread([1e-9, 2e-9], [], [1.5e-9])
        with self.assertRaises(MeasureError):
            phase_spread([1e-9], [0.5e-9, 2e-9], [0.6e-9, 2e-9])
        with self.assertRaises(MeasureError):
            phase_spread([1e-9, 5e-9], [2e-9, 3e-9], [2.5e-9, 3.5e-9])


class Power(unittest.TestCase):
    def test_known_mean(self):
        t = np.linspace(0, 1e-6, 1001)
        i = 2e-3 + 1e-3 * np.sin(2 * np.pi * 50e6 * t)   # 2 mA mean over whole periods
        self.assertAlmostEqual(average_power(t, i, 1.8, 0.2e-6, 0.8e-6), 3.6e-3, delta=1e-6)

    def test_window_outside_fails(self):
        t = np.linspace(0, 1e-6, 11)
        with self.assertRaises(MeasureError):
            average_power(t, np.ones(11), 1.8, 0.5e-6, 2e-6)


class Spur(unittest.TestCase):
    def fm(self, lower, upper):
        """An 800 MHz carrier with sidebands at -50 MHz and +50 MHz of known levels (dBc)."""
        t = np.linspace(0, 400e-9, 400001)
        y = (sine(800e6, t) + 10 ** (lower / 20) * sine(750e6, t, 0.3)
             + 10 ** (upper / 20) * sine(850e6, t, 1.1))
        return t, y

    def test_larger_sideband_in_both_orders(self):
        t, y = self.fm(-40.0, -30.0)
        level, where = spur_dbc(t, y, 800e6, 50e6, 0, 400e-9)
        self.assertAlmostEqual(level, -30.0, delta=0.2)
        self.assertEqual(where, 50e6)
        t, y = self.fm(-30.0, -40.0)
        level, where = spur_dbc(t, y, 800e6, 50e6, 0, 400e-9)
        self.assertAlmostEqual(level, -30.0, delta=0.2)
        self.assertEqual(where, -50e6)

    def test_a_factor_of_two_in_amplitude_shows_6_db(self):
        t, y = self.fm(-36.0, -60.0)
        a, _ = spur_dbc(t, y, 800e6, 50e6, 0, 400e-9)
        t, y = self.fm(-30.0, -60.0)
        b, _ = spur_dbc(t, y, 800e6, 50e6, 0, 400e-9)
        self.assertAlmostEqual(b - a, 6.0, delta=0.3)

    def test_short_window_fails(self):
        t, y = self.fm(-40.0, -40.0)
        with self.assertRaises(MeasureError):
            spur_dbc(t, y, 800e6, 50e6, 0, 50e-9)
        with self.assertRaises(MeasureError):
            spur_dbc(t, y, 800e6, 50e6, 0, 800e-9)


class Settle(unittest.TestCase):
    def test_known_settling(self):
        t = np.linspace(0, 10, 10001)
        y = np.exp(-t)
        self.assertAlmostEqual(settle_time(t, y, 0.0, 0.02, 0.0), -np.log(0.02), delta=2e-3)

    def test_unsettled_fails(self):
        t = np.linspace(0, 1, 101)
        with self.assertRaises(MeasureError):
            settle_time(t, np.sin(20 * t), 0.0, 0.01, 0.0)


class Wrdata(unittest.TestCase):
    def test_reads_the_case_file(self):
        waves = read_wrdata(os.path.join(CASES, "wrdata_two.dat"), ["a", "b"])
        t, a = waves["a"]
        self.assertEqual(list(a), [0.0, 1.0, 2.0])
        self.assertEqual(list(waves["b"][1]), [5.0, 4.0, 3.0])

    def test_garbled_and_missing_fail(self):
        for name in ("wrdata_short_row.dat", "wrdata_text.dat", "wrdata_nan.dat"):
            with self.assertRaises(MeasureError, msg=name):
                read_wrdata(os.path.join(CASES, name), ["a", "b"])
        with self.assertRaises(MeasureError):
            read_wrdata(os.path.join(CASES, "no_such_file.dat"), ["a"])
        with self.assertRaises(MeasureError):
            read_wrdata(os.path.join(CASES, "wrdata_two.dat"), ["a"])


class LoopFigures(unittest.TestCase):
    def waves(self, f_ring, drift):
        """A locked loop written as waveforms: a 50 MHz sampling clock, an 800 MHz (or f_ring) ring
        whose falling crossings drift by `drift` a period from the sampling edges, a square clock out,
        and 5 mA from a 1.8 V supply."""
        t = np.arange(0, 1.2e-6, 5e-12)
        smp = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 50e6 * t + 1e-3))
        shift = drift * t / 20e-9
        phase = 2 * np.pi * f_ring * (t - shift)
        rop, ron = 0.9 - 0.5 * np.sin(phase), 0.9 + 0.5 * np.sin(phase)
        clk = 0.9 + 0.9 * np.tanh(5 * np.sin(phase))
        i = -5e-3 * np.ones_like(t)
        return {n: (t, y) for n, y in (("smp", smp), ("rop", rop), ("ron", ron), ("clk_out", clk), ("i(vdd)", i))}

    def test_a_locked_loop(self):
        got = loop_figures(self.waves(800e6, 0.0), 1.8, 16, 50e6)
        self.assertLess(got["freq_err_ppm"], 1.0)
        self.assertLess(got["phase_pp_ps"], 0.5)
        self.assertAlmostEqual(got["power_mw"], 9.0, delta=0.01)

    def test_a_drifting_loop(self):
        # 1 ps a period of drift over 20 periods: 20 ps of spread and 1/20 ns = 50 ppm
        got = loop_figures(self.waves(800e6, 1e-12), 1.8, 16, 50e6)
        self.assertAlmostEqual(got["phase_pp_ps"], 20.0, delta=0.5)
        self.assertAlmostEqual(got["freq_err_ppm"], 50.0, delta=1.0)

    def test_window_before_a_given_time(self):
        # steady until 0.7 us, then 5 ps a period of drift: the window before 0.7 us sees none of
        # it, the run's last periods see 100 ps
        waves = self.waves(800e6, 0.0)
        t = waves["rop"][0]
        shift = np.where(t > 0.7e-6, 5e-12 * (t - 0.7e-6) / 20e-9, 0.0)
        phase = 2 * np.pi * 800e6 * (t - shift)
        waves["rop"], waves["ron"] = (t, 0.9 - 0.5 * np.sin(phase)), (t, 0.9 + 0.5 * np.sin(phase))
        early = loop_figures(waves, 1.8, 16, 50e6, before=0.7e-6)
        late = loop_figures(waves, 1.8, 16, 50e6)
        self.assertLess(early["phase_pp_ps"], 0.5)
        self.assertLess(early["window"][1], 0.7e-6)
        self.assertAlmostEqual(late["phase_pp_ps"], 100.0, delta=3.0)

    def test_window_before_the_run_has_enough_periods_fails(self):
        with self.assertRaises(MeasureError):
            loop_figures(self.waves(800e6, 0.0), 1.8, 16, 50e6, before=0.3e-6)

    def test_missing_waveform_fails(self):
        waves = self.waves(800e6, 0.0)
        del waves["clk_out"]
        with self.assertRaises(MeasureError):
            loop_figures(waves, 1.8, 16, 50e6)


if __name__ == "__main__":
    unittest.main()
