"""Tests of the vco bench's figures (benches/vco.py: figures), on tables written here."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import vco  # noqa: E402
from measure import MeasureError  # noqa: E402

LEVELS = {"vl": 0.6, "vh": 1.2}


def table(step=40e6, span=100e6, base=500e6):
    """Bands 'step' apart, each 'span' wide; dlsb lands exactly on the next band."""
    t = {}
    for c in vco.CODES:
        t[(c, 0, "vl")] = base + c * step
        t[(c, 0, "vh")] = base + c * step + span
        t[(c, 1, "vl")] = base + (c + 1) * step
    return t


class Figures(unittest.TestCase):
    def test_known_range_and_overlap(self):
        got = vco.figures(table(), LEVELS)
        self.assertAlmostEqual(got["f_min_mhz"], 500.0)
        self.assertAlmostEqual(got["f_max_mhz"], 500 + 31 * 40 + 100.0)
        self.assertAlmostEqual(got["overlap_min_pct"], 60.0)          # (100 - 40) / 100
        self.assertAlmostEqual(got["kvco_mhz_per_v"], 100 / 0.6)

    def test_worst_overlap_found_low_and_high(self):
        for m in (3, 28):
            t = table()
            t[(m + 1, 0, "vl")] += 30e6        # one pair overlaps by 30 % only
            t[(m + 1, 1, "vl")] += 0           # the dummy step stays
            got = vco.figures(t, LEVELS)
            self.assertAlmostEqual(got["overlap_min_pct"], 30.0, msg=m)
            self.assertIn(f"band {m} to {m + 1}", got["overlap_worst_at"])

    def test_the_dummy_step_counts(self):
        t = table()
        t[(7, 1, "vl")] = t[(7, 0, "vh")] - 10e6   # dlsb at band 7 overlaps 10 %
        got = vco.figures(t, LEVELS)
        self.assertAlmostEqual(got["overlap_min_pct"], 10.0)
        self.assertIn("dlsb", got["overlap_worst_at"])
        self.assertAlmostEqual(vco.figures(t, LEVELS, dummy=False)["overlap_min_pct"], 60.0)

    def test_band_for_800_mhz_has_most_margin(self):
        got = vco.figures(table(), LEVELS)
        # band c spans 500 + 40 c .. 600 + 40 c: 800 MHz is deepest inside c = 6 (740..840)
        self.assertEqual(got["band_800"], 6)

    def test_missing_or_inverted_entries_fail(self):
        t = table()
        del t[(5, 1, "vl")]
        with self.assertRaises(KeyError):
            vco.figures(t, LEVELS)
        t = table()
        t[(9, 0, "vh")] = t[(9, 0, "vl")]
        with self.assertRaises(MeasureError):
            vco.figures(t, LEVELS)
        with self.assertRaises(MeasureError):
            vco.figures(table(base=900e6), LEVELS)           # no band holds 800 MHz


if __name__ == "__main__":
    unittest.main()
