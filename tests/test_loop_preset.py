"""benches/loop.py: preset() (rounds of open-loop runs, the band moves at a mismatch sample),
lock_offset() (where the
loop settles, from the block figures: known answers, a factor of 2, signs, missing figures)."""
import itertools
import math
import os
import re
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

VL, VH = 0.6, 1.2


def ring(band, v):
    """A made-up ring: 20 MHz a band, 150 MHz/V (90 MHz across the window), band 15 at VL 695 MHz."""
    return 695e6 + (band - 15) * 20e6 + 150e6 * (v - VL)


class Preset(unittest.TestCase):
    def setUp(self):
        self.calls = []
        self.saved = loop.open_run

        def fake(folder, k, band, dlsb, v, vdd):
            self.calls.append((band, v))
            return ring(band, v), {"k": k}
        loop.open_run = fake

    def tearDown(self):
        loop.open_run = self.saved

    def measured(self, bands):
        rows = [(b, 0, v, ring(b, v)) for b in bands for v in (VL, VH)]
        return {"rows": rows, "figures": {"vl": VL, "vh": VH}}

    def test_inside_the_window_no_move(self):
        v, waves, f, runs, slope, band = loop.preset("x", 1.8, self.measured([18]), 18, 0, band_moves=2)
        self.assertEqual(band, 18)
        self.assertAlmostEqual(f / 1e6, 800.0, delta=0.8e-4 * 800 * 3)
        self.assertAlmostEqual(v, VL + (800e6 - ring(18, VL)) / 150e6, places=4)

    def test_sample_moves_up_when_vh_is_too_low(self):
        # the sweep said band 15, but this ring's band 15 reaches only 785 MHz at VH: band 16 (715 to
        # 805 MHz) holds 800 MHz at 1.167 V
        v, waves, f, runs, slope, band = loop.preset("x", 1.8, self.measured([15]), 15, 0, band_moves=2)
        self.assertEqual(band, 16)
        self.assertTrue(VL <= v <= VH)
        self.assertAlmostEqual(f / 1e6, 800.0, delta=0.3)

    def test_sample_moves_down_when_vl_is_too_high(self):
        v, waves, f, runs, slope, band = loop.preset("x", 1.8, self.measured([21]), 21, 0, band_moves=2)
        self.assertEqual(band, 20)      # band 21 runs 815 MHz at VL; band 20 holds 800 MHz at 0.633 V
        self.assertAlmostEqual(f / 1e6, 800.0, delta=0.3)

    def test_corner_keeps_its_band_and_fails(self):
        with self.assertRaises(MeasureError):
            loop.preset("x", 1.8, self.measured([15]), 15, 0, band_moves=0)
        self.assertTrue(all(b == 15 for b, _ in self.calls))

    def test_one_step_by_the_rows_slope(self):
        # the ff_cold case: the table is 4 MHz off this ring and the open-loop frequency reads a few
        # ppm of its own; the first run at the rows' estimate, the second moved by the miss over the
        # rows' slope (150 MHz/V), and no third
        noise = {0: 0.0, 1: 5e-6}

        def noisy(folder, k, band, dlsb, v, vdd):
            self.calls.append((k, v))
            return ring(band, v) * (1 + noise.get(k, 0.0)) - 4e6, {"k": k}
        loop.open_run = noisy
        v, waves, f, runs, slope, band = loop.preset("x", 1.8, self.measured([18]), 18, 0)
        calls = dict(self.calls)
        v0 = VL + (800e6 - ring(18, VL)) / 150e6
        self.assertEqual(runs, 2)
        self.assertAlmostEqual(calls[0], v0, places=9)
        self.assertAlmostEqual(calls[1], v0 + 4e6 / 150e6, places=9)    # the miss over the slope, not twice it
        self.assertLess(abs(f - 800e6) / 800e6 * 1e6, loop.PRESET_PPM)
        self.assertEqual(waves, {"k": 1})
        self.assertAlmostEqual(slope / 1e6, 150.0, places=6)           # the rows' slope, kept
        self.assertAlmostEqual(v, v0 + 4e6 / 150e6, places=9)

    def test_one_run_where_the_rows_hit(self):
        v, waves, f, runs, slope, band = loop.preset("x", 1.8, self.measured([18]), 18, 0)
        self.assertEqual(runs, 1)
        self.assertEqual(waves, {"k": 0})

    def test_slack_taken_after_two_runs(self):
        # a ring whose frequency reads 20 ppm further off 800 MHz than it runs, on either side, and
        # 2 MHz off the rows: the second run reads 40 ppm, within PRESET_SLACK but not PRESET_PPM, and is taken
        def biased(folder, k, band, dlsb, v, vdd):
            self.calls.append((k, v))
            true = ring(band, v) - 2e6
            return true * (1 + 20e-6 * (1 if true >= 800e6 else -1)), {"k": k}
        loop.open_run = biased
        v, waves, f, runs, slope, band = loop.preset("x", 1.8, self.measured([18]), 18, 0)
        self.assertEqual(runs, loop.PRESET_RUNS)
        self.assertEqual(waves, {"k": 1})
        self.assertLess(abs(f - 800e6) / 800e6 * 1e6, loop.PRESET_SLACK)

    def test_a_ring_off_the_rows_slope_fails_after_two_runs(self):
        # gain 120 MHz/V against the rows' 150 and 20 MHz off them: one step leaves 4 MHz (5000 ppm)
        def flat(folder, k, band, dlsb, v, vdd):
            self.calls.append((band, v))
            return ring(band, VL) - 20e6 + 120e6 * (v - VL), {"k": k}
        loop.open_run = flat
        with self.assertRaises(MeasureError):
            loop.preset("x", 1.8, self.measured([18]), 18, 0)
        self.assertEqual(len(self.calls), loop.PRESET_RUNS)

    def off_the_rows(self, folder, k, band, dlsb, v, vdd):
        """A ring 9 MHz above the rows at their vctrl for 800 MHz, with 170 MHz/V against their 150."""
        self.calls.append((k, v))
        v0 = VL + (800e6 - ring(band, VL)) / 150e6
        return 809e6 + 170e6 * (v - v0), {"k": k}

    def test_a_sample_takes_a_third_run_on_its_own_slope(self):
        # the whole run of commit 02ba8ee, sample 2: the rows say 150 MHz/V here, the loop deck's ring
        # runs 9 MHz above them at their vctrl with 170 MHz/V: one step by the rows' slope leaves it
        # some 1000 ppm off; at a sample a third run on the line through the first two lands it
        loop.open_run = self.off_the_rows
        v, waves, f, runs, slope, band = loop.preset("x", 1.8, self.measured([18]), 18, 0, band_moves=2)
        self.assertEqual(runs, 3)                     # landed by the third: no fourth
        self.assertLessEqual(runs, loop.PRESET_RUNS_SAMPLE)
        self.assertEqual(waves, {"k": 2})
        self.assertLess(abs(f - 800e6) / 800e6 * 1e6, loop.PRESET_PPM)
        (_, v0), (_, v1), (_, v2) = self.calls
        self.assertAlmostEqual(v1 - v0, -9e6 / 150e6, places=9)      # the rows' slope first
        self.assertAlmostEqual(v2 - v0, -9e6 / 170e6, places=9)      # then the ring's own, not the rows'

    def test_close_runs_keep_the_last_slope(self):
        # sample 3 of the whole run of commit 8eb77a9: the ring's gain 166.4 MHz/V, the rows' a little
        # lower, so that the second run lands 0.7 mV from the root; the third reads 45 kHz high (the
        # open-loop frequency's own error): the line through runs 2 and 3, 0.7 mV apart, would read
        # some 100 MHz/V; the fourth run is moved by the slope of runs 1 and 2 (26 mV apart) instead
        vs = 0.8936          # the rows put 800 MHz at 0.9 V: the first run reads 801.06 MHz, the second 0.7 mV off
        err = {2: 45e3}

        def ring_166(folder, k, band, dlsb, v, vdd):
            self.calls.append((k, v))
            return 800e6 + 166.4e6 * (v - vs) + err.get(k, 0.0), {"k": k}
        loop.open_run = ring_166
        v0 = VL + (800e6 - ring(18, VL)) / 150e6
        self.assertGreater(abs(v0 - vs), 0.005)
        v, waves, f, runs, slope, band = loop.preset("x", 1.8, self.measured([18]), 18, 0, band_moves=2)
        calls = dict(self.calls)
        self.assertEqual(runs, 4)
        self.assertLess(abs(calls[2] - calls[1]), loop.SECANT_DV)
        f2 = 800e6 + 166.4e6 * (calls[2] - vs) + 45e3
        self.assertAlmostEqual(calls[3], calls[2] + (800e6 - f2) / 166.4e6, places=9)    # runs 1-2's slope
        # the third's 45 kHz reading error leaves no run inside PRESET_PPM: the closest, inside the slack
        self.assertLess(abs(f - 800e6) / 800e6 * 1e6, loop.PRESET_SLACK)

    def test_a_sample_stops_at_its_most_runs(self):
        # a ring whose gain halves past 800 MHz' root each time: the secants never land, and the runs
        # stop at PRESET_RUNS_SAMPLE, the closest then too far
        def bent(folder, k, band, dlsb, v, vdd):
            self.calls.append((k, v))
            return 790e6 + 10e6 * (1 - 0.5 ** (k + 1)), {"k": k}
        loop.open_run = bent
        with self.assertRaises(MeasureError):
            loop.preset("x", 1.8, self.measured([18]), 18, 0, band_moves=2)
        self.assertEqual(len(self.calls), loop.PRESET_RUNS_SAMPLE)

    def test_a_corner_keeps_to_two_runs(self):
        loop.open_run = self.off_the_rows
        with self.assertRaises(MeasureError):
            loop.preset("x", 1.8, self.measured([18]), 18, 0)
        self.assertEqual(len(self.calls), loop.PRESET_RUNS)

    def test_far_runs_with_a_falling_slope_fail(self):
        def falling(folder, k, band, dlsb, v, vdd):
            self.calls.append((band, v))
            return 900e6 - 150e6 * (v - VL), {"k": k}
        loop.open_run = falling
        with self.assertRaises(MeasureError):
            loop.preset("x", 1.8, self.measured([18]), 18, 0)

    def test_moves_are_bounded(self):
        # two moves are not enough from band 10 (595 to 685 MHz; band 16 is the first to hold 800)
        with self.assertRaises(MeasureError):
            loop.preset("x", 1.8, self.measured([10]), 10, 0, band_moves=2)



def figures(**changes):
    """Block figures whose lock offset is known by hand: det_delay 200 ps, det_offset 3 mV over
    3 V/ns (-1 ps); pump offsets -20 nA each over gm1 20 uS and gm2 16 uS times the high-pass's
    sampled DC share."""
    p = dict(det_delay=200e-12, det_offset=3e-3, det_slope_800=3e9, gm1=20e-6, gm2=16e-6,
             pump1_offset=-20e-9, pump2_offset=-20e-9, rh=400e3, ch=117e-15, tau=1.03e-9, t_pul=0.43e-9,
             f_ref=50e6)
    p.update(changes)
    return p


class LockOffset(unittest.TestCase):
    def share(self, p):
        # the sampled high-pass's DC share, written out apart from model/loop.py's hp_d
        th, tref = p["rh"] * p["ch"], 1 / p["f_ref"]
        w = math.exp(-p["t_pul"] / th) * th / p["tau"] * (1 - math.exp(-p["tau"] / th))
        qh = qt = math.exp(-0.5 * tref / th)
        return w * (1 - qt) / (1 - qh * qt)

    def test_known_answer(self):
        p = figures()
        got = loop.lock_offset(p)
        v_lock = -40e-9 / (20e-6 + 16e-6 * self.share(p))
        self.assertAlmostEqual(got["v_lock"], v_lock, delta=1e-9)
        self.assertAlmostEqual(got["from_offset"], -1e-12, delta=1e-16)
        self.assertAlmostEqual(got["x_lock"], 200e-12 - 1e-12 + v_lock / 3e9, delta=1e-16)
        # the high-pass's share lies between 0.3 and 0.7 here: a swapped or missing pump 2 is seen
        self.assertTrue(0.3 < self.share(p) < 0.7)

    def test_no_offsets_give_det_delay(self):
        got = loop.lock_offset(figures(det_offset=0.0, pump1_offset=0.0, pump2_offset=0.0))
        self.assertAlmostEqual(got["x_lock"], 200e-12, delta=1e-18)

    def test_factor_of_two_and_signs(self):
        base = loop.lock_offset(figures(pump1_offset=0.0, pump2_offset=0.0))
        steep = loop.lock_offset(figures(pump1_offset=0.0, pump2_offset=0.0, det_slope_800=6e9))
        self.assertAlmostEqual(steep["from_offset"] / base["from_offset"], 0.5, places=9)
        flipped = loop.lock_offset(figures(pump1_offset=0.0, pump2_offset=0.0, det_offset=-3e-3))
        self.assertAlmostEqual(flipped["x_lock"], 201e-12, delta=1e-16)
        # a pump that sources current at v = 0 is balanced at a positive held voltage: a later edge
        up = loop.lock_offset(figures(det_offset=0.0, pump1_offset=40e-9, pump2_offset=0.0))
        down = loop.lock_offset(figures(det_offset=0.0, pump1_offset=-40e-9, pump2_offset=0.0))
        self.assertGreater(up["x_lock"], 200e-12)
        self.assertLess(down["x_lock"], 200e-12)
        self.assertAlmostEqual(up["x_lock"] - 200e-12, 200e-12 - down["x_lock"], delta=1e-18)

    def test_missing_or_garbled_figures_fail(self):
        for key in ("det_delay", "pump2_offset", "gm1", "rh"):
            p = figures()
            del p[key]
            with self.assertRaises(MeasureError, msg=key):
                loop.lock_offset(p)
        for bad in (dict(det_slope_800=-3e9), dict(det_delay=float("nan")), dict(gm1=-40e-6, gm2=0.0)):
            with self.assertRaises(MeasureError, msg=bad):
                loop.lock_offset(figures(**bad))


class SpurGate(unittest.TestCase):
    """spur_gate: the spur is printed only where the lock window has locked (the lock rows' bars)."""

    def test_locked_window(self):
        self.assertEqual(loop.spur_gate({"freq_err_ppm": 0.5, "phase_pp_ps": 1.2}), (True, []))
        self.assertTrue(loop.spur_gate({"freq_err_ppm": -49.9, "phase_pp_ps": 9.9})[0])

    def test_each_bar_and_both_signs(self):
        for got in ({"freq_err_ppm": 57.0, "phase_pp_ps": 1.0}, {"freq_err_ppm": -57.0, "phase_pp_ps": 1.0},
                    {"freq_err_ppm": 1.0, "phase_pp_ps": 22.0}):
            ok, why = loop.spur_gate(got)
            self.assertFalse(ok, got)
            self.assertIn("50 ppm, 10 ps", why[0])
        # the two bars in either order of failing: each failing alone is caught
        self.assertFalse(loop.spur_gate({"freq_err_ppm": 20.0, "phase_pp_ps": 10.5})[0])
        self.assertFalse(loop.spur_gate({"freq_err_ppm": 50.5, "phase_pp_ps": 0.5})[0])

    def test_missing_or_garbled_fails(self):
        for got in ({"phase_pp_ps": 1.0}, {"freq_err_ppm": float("nan"), "phase_pp_ps": 1.0},
                    {"freq_err_ppm": "x", "phase_pp_ps": 1.0}):
            with self.assertRaises(MeasureError):
                loop.spur_gate(got)


if __name__ == "__main__":
    unittest.main()


class SamplingSplit(unittest.TestCase):
    """sampling_split: the sampling edges of reference_source's periods, each EDGE + HIGH + EDGE / 2 +
    delay after its rise, fall on the right side of the split at a short and at a long reference path."""

    def edges(self, t0, k_step, delay, shift):
        lag = loop.EDGE + loop.HIGH + loop.EDGE / 2 + delay
        t_step = t0 + k_step * loop.T_REF - loop.T_REF / 4
        text = loop.reference_source(t0, t0 + (k_step + 6) * loop.T_REF, t_step, shift)
        words = text[len("PWL("):-1].split()
        pairs = list(zip(words[0::2], words[1::2]))
        rises = [float(t) for (t, v), (_, w) in zip(pairs, pairs[1:]) if v == "0" and w == "{vdd}"]
        return np.array(rises[:k_step + 4]) + lag

    def test_the_first_moved_edge_follows_the_split(self):
        t0, k_step, shift = 3.1e-9, 6, 120e-12
        for delay in (0.6e-9, 5.3e-9, 9.0e-9):     # refbuf, the DTC and the pulser: 5.3 ns at ss_hot
            with self.subTest(delay=delay):
                held = self.edges(t0, k_step, delay, 0.0)
                moved = self.edges(t0, k_step, delay, shift)
                split = loop.sampling_split(t0, k_step, delay)
                after = moved - held > shift / 2
                self.assertEqual(np.count_nonzero(~after), k_step)
                self.assertTrue(np.all(moved[after] > split) and np.all(moved[~after] < split))
                self.assertAlmostEqual(moved[after][0] - split, loop.T_REF / 2 + shift, delta=1e-15)

    def test_a_split_at_the_source_step_is_a_period_early_on_a_long_path(self):
        t0, k_step, delay = 3.1e-9, 6, 5.3e-9
        held = self.edges(t0, k_step, delay, 0.0)
        t_step = t0 + k_step * loop.T_REF - loop.T_REF / 4
        self.assertEqual(np.count_nonzero(held < t_step), k_step - 1)
        self.assertEqual(np.count_nonzero(held < loop.sampling_split(t0, k_step, delay)), k_step)
