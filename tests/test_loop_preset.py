"""benches/loop.py: preset() (the secant on open-loop runs, the band moves at a mismatch sample),
EarlyPresets (their results used directly where the band search agrees), lock_offset() (where the
loop settles, from the block figures: known answers, a factor of 2, signs, missing figures) and the
mismatch sample's detector deck."""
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

    def test_close_runs_keep_the_slope(self):
        # the ff_cold case: the open-loop frequency reads tens of ppm of noise; the table is 4 MHz off
        # this ring, so the secant takes steps, the second of them 0.13 mV, over which the noise reads
        # a falling slope; that slope must not stop the secant (the first one stands)
        noise = itertools.chain([0.0, -25e-6, -60e-6, 10e-6], itertools.repeat(0.0))

        def noisy(folder, k, band, dlsb, v, vdd):
            self.calls.append((band, v))
            return ring(band, v) * (1 + next(noise)) - 4e6, {"k": k}
        loop.open_run = noisy
        v, waves, f, runs, slope, band = loop.preset("x", 1.8, self.measured([18]), 18, 0)
        self.assertEqual(runs, 5)
        self.assertLess(abs(f - 800e6) / 800e6 * 1e6, loop.PRESET_PPM)
        self.assertAlmostEqual(slope / 1e6, 150.0, delta=1.5)
        self.assertLess(abs(self.calls[2][1] - self.calls[1][1]), loop.SECANT_DV)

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



class EarlyPresets(unittest.TestCase):
    """EarlyPresets: the presets started after the tuning runs, in the tuning rows' band."""

    def setUp(self):
        self.calls = []
        self.saved = loop.open_run, loop.sampling_delay

        def fake(folder, k, band, dlsb, v, vdd):
            self.calls.append((folder, band))
            if self.broken:
                raise MeasureError("made-up failure")
            return ring(band, v), {"k": k}
        loop.open_run = fake
        loop.sampling_delay = lambda folder, vdd: 250e-12
        self.broken = False
        self.tmp = tempfile.TemporaryDirectory()
        self.run_dir = self.tmp.name

    def tearDown(self):
        loop.open_run, loop.sampling_delay = self.saved
        self.tmp.cleanup()

    def rows(self, lift=0.0):
        # every band at VL, the middle and VH; band 18's window (755 to 845 MHz) holds 800 MHz with
        # the most margin (45 MHz each way; bands 17 and 19 leave 25 on one side)
        return [(b, 0, v, ring(b, v) + lift) for b in range(32) for v in (VL, (VL + VH) / 2, VH)]

    def test_the_same_band_is_taken(self):
        early = loop.EarlyPresets(self.run_dir, 1.8)
        early.start(self.rows(), {"vl": VL, "vh": VH})
        got, delay, note = early.take(early.band, 0)
        self.assertIn("that chain's results are the presets", note)
        self.assertEqual(early.band, 18)
        self.assertEqual(early.bands, [18, 19])
        self.assertEqual({b for _, b in self.calls}, {18, 19})
        for folder, b in self.calls:
            self.assertEqual(folder, os.path.join(self.run_dir, "early", f"band{b}"))
        v, waves, f, runs, slope, band = got
        self.assertEqual(band, 18)
        self.assertAlmostEqual(f / 1e6, 800.0, delta=800 * loop.PRESET_PPM * 1e-6)
        self.assertEqual(delay, 250e-12)

    def test_the_band_above_is_taken(self):
        early = loop.EarlyPresets(self.run_dir, 1.8)
        early.start(self.rows(), {"vl": VL, "vh": VH})
        got, delay, note = early.take(19, 0)
        self.assertIn("the band search gave band 19, and that chain's results are the presets", note)
        self.assertEqual(got[5], 19)
        self.assertAlmostEqual(got[2] / 1e6, 800.0, delta=800 * loop.PRESET_PPM * 1e-6)

    def test_another_band_or_dlsb_is_not(self):
        early = loop.EarlyPresets(self.run_dir, 1.8)
        early.start(self.rows(), {"vl": VL, "vh": VH})
        got, delay, note = early.take(17, 0)
        self.assertIsNone(got)
        self.assertEqual(delay, 250e-12)         # the reference path does not depend on the band
        self.assertIn("were not used: the band search gave band 17, dlsb 0", note)
        got, _, note = early.take(early.band, 1)
        self.assertIsNone(got)
        self.assertIn("were not used", note)

    def test_no_window_holds_the_target(self):
        early = loop.EarlyPresets(self.run_dir, 1.8)
        early.start(self.rows(lift=2e9), {"vl": VL, "vh": VH})
        got, delay, note = early.take(5, 0)
        self.assertEqual((got, delay), (None, None))
        self.assertIn("not started early", note)
        self.assertEqual(self.calls, [])

    def test_a_failed_early_run_is_said(self):
        self.broken = True
        early = loop.EarlyPresets(self.run_dir, 1.8)
        early.start(self.rows(), {"vl": VL, "vh": VH})
        got, delay, note = early.take(early.band, 0)
        self.assertIsNone(got)
        self.assertEqual(delay, 250e-12)
        self.assertIn("failed (MeasureError: made-up failure)", note)

    def test_a_failed_reference_path_is_said(self):
        loop.sampling_delay = lambda folder, vdd: (_ for _ in ()).throw(MeasureError("no smp"))
        early = loop.EarlyPresets(self.run_dir, 1.8)
        early.start(self.rows(), {"vl": VL, "vh": VH})
        got, delay, note = early.take(early.band, 0)
        self.assertEqual((got, delay), (None, None))
        self.assertIn("failed (MeasureError: no smp)", note)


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


class SampleDetectorDeck(unittest.TestCase):
    def test_reference_sweeps_the_ring(self):
        got = []

        class Captured(Exception):
            pass

        def capture(name, text, folder, names=()):
            got.append(text)
            raise Captured()
        saved = loop.simulate
        loop.simulate = capture
        environ = {"SIGNOFF_HEADER": "/made/up/h.spice", "SIGNOFF_NETLIST": "/made/up/c.spice"}
        old = {k: os.environ.get(k) for k in environ}
        os.environ.update(environ)
        try:
            with self.assertRaises(Captured):
                loop.sample_detector("unused", 1.8, 17, 0, 0.86)
        finally:
            loop.simulate = saved
            for k, v in old.items():
                if v is None:
                    os.environ.pop(k, None)
                else:
                    os.environ[k] = v
        text = got[0]
        ref = re.search(r"^Vref refsrc 0 PWL\((.*)\)$", text, re.M)[1].split()
        pairs = [(float(t), v) for t, v in zip(ref[::2], ref[1::2])]
        rises = [t for (t, v), (_, w) in zip(pairs, pairs[1:]) if v == "0" and w == "{vdd}"]
        periods = np.diff(rises)
        # N + 1/8 ring periods of 800 MHz: 20.15625 ns, so each edge comes 1/8 of a ring period later
        self.assertTrue(np.allclose(periods, (16 + 1 / 8) / 800e6, atol=1e-15), periods)
        self.assertGreaterEqual(len(rises), loop.DET_EDGES)
        # helper off and divider held; ss_en stepped; the core's vsp and vsn probed
        self.assertIn("Vs_fll s_fll 0 0\n", text)
        self.assertIn("Vs_rstb s_rstb 0 0\n", text)
        self.assertIn("v(xcore.vsp) v(xcore.vsn)", text)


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
