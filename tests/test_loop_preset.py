"""benches/loop.py preset(): the secant on open-loop runs, and the band moves at a mismatch sample."""
import os
import sys
import tempfile
import unittest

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

    def test_moves_are_bounded(self):
        # two moves are not enough from band 10 (595 to 685 MHz; band 16 is the first to hold 800)
        with self.assertRaises(MeasureError):
            loop.preset("x", 1.8, self.measured([10]), 10, 0, band_moves=2)


if __name__ == "__main__":
    unittest.main()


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
        note = early.note(early.band, 0)
        self.assertIn("the presets' decks were these", note)
        self.assertEqual(early.band, 18)
        self.assertTrue(self.calls and all(f == os.path.join(self.run_dir, "early") and b == 18
                                           for f, b in self.calls))

    def test_another_band_or_dlsb_is_not(self):
        early = loop.EarlyPresets(self.run_dir, 1.8)
        early.start(self.rows(), {"vl": VL, "vh": VH})
        self.assertIn("were not used: the band search gave band 19, dlsb 0", early.note(19, 0))
        self.assertIn("were not used", early.note(early.band, 1))
        self.assertIn("the band search did not run", early.note(early.band, 0, searched=False))

    def test_no_window_holds_the_target(self):
        early = loop.EarlyPresets(self.run_dir, 1.8)
        early.start(self.rows(lift=2e9), {"vl": VL, "vh": VH})
        self.assertIn("not started early", early.note(5, 0))
        self.assertEqual(self.calls, [])

    def test_a_failed_early_run_is_said(self):
        self.broken = True
        early = loop.EarlyPresets(self.run_dir, 1.8)
        early.start(self.rows(), {"vl": VL, "vh": VH})
        self.assertIn("failed (MeasureError: made-up failure)", early.note(early.band, 0))
