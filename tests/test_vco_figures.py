"""Tests of the vco bench's figures (benches/vco.py), on tables and waveforms written here."""
import csv
import os
import sys
import tempfile
import unittest

import numpy as np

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
        self.assertAlmostEqual(got["kvco_mhz_per_v"], 100 / 0.6)      # no slope given: the chord
        self.assertFalse(got["kvco_is_slope"])

    def test_the_gain_is_the_slope_when_given(self):
        got = vco.figures(table(), LEVELS, slope=123e6)
        self.assertAlmostEqual(got["kvco_mhz_per_v"], 123.0)
        self.assertTrue(got["kvco_is_slope"])
        self.assertAlmostEqual(got["kvco_chord_mhz_per_v"], 100 / 0.6)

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


def parabola(v):
    """A ring's f(vctrl) that bends: 800 MHz at 0.9 V with 200 MHz/V there, +600 MHz/V per volt."""
    return 800e6 + 200e6 * (v - 0.9) + 300e6 * (v - 0.9) ** 2


class LockPoint(unittest.TestCase):
    V = [0.82, 0.88, 0.94, 1.00, 1.06]

    def test_known_parabola(self):
        v0, slope = vco.lock_slope(self.V, [parabola(v) for v in self.V])
        self.assertAlmostEqual(v0, 0.9, delta=2e-3)        # linear between the two points around it
        # the parabola's slope at v0 (about 200 MHz/V), not the chord of the points (224 MHz/V)
        self.assertAlmostEqual(slope, 200e6 + 600e6 * (v0 - 0.9), delta=1e3)
        self.assertAlmostEqual(slope / 1e6, 200.0, delta=1.5)

    def test_order_of_points_does_not_matter(self):
        f = [parabola(v) for v in self.V]
        a = vco.lock_slope(self.V, f)
        b = vco.lock_slope(self.V[::-1], f[::-1])
        c = vco.lock_slope([self.V[k] for k in (3, 0, 4, 1, 2)], [f[k] for k in (3, 0, 4, 1, 2)])
        for other in (b, c):
            self.assertAlmostEqual(a[0], other[0], places=9)
            self.assertAlmostEqual(a[1], other[1], delta=1e-3)

    def test_a_steeper_ring_gives_twice_the_slope(self):
        f = [parabola(v) for v in self.V]
        g = [800e6 + 2 * (x - 800e6) for x in f]          # the same point, twice the gain
        self.assertAlmostEqual(vco.lock_slope(self.V, g)[1] / vco.lock_slope(self.V, f)[1], 2.0, places=3)

    def test_garbled_points_fail(self):
        f = [parabola(v) for v in self.V]
        for volts, freqs in ((self.V[:2], f[:2]),                       # too few
                             (self.V, f[:-1]),                          # unequal lengths
                             (self.V, f[:2] + [float("nan")] + f[3:]),  # not a number
                             (self.V, f[::-1]),                         # falling with vctrl
                             (self.V, [x + 300e6 for x in f])):         # does not bracket 800 MHz
            with self.assertRaises(MeasureError):
                vco.lock_slope(volts, freqs)


class Supply(unittest.TestCase):
    def test_known_sensitivity_and_sign(self):
        self.assertAlmostEqual(vco.supply_sensitivity(790e6, 810e6, 0.05) / 1e6, 200.0)
        self.assertAlmostEqual(vco.supply_sensitivity(810e6, 790e6, 0.05) / 1e6, -200.0)
        self.assertAlmostEqual(vco.supply_sensitivity(790e6, 810e6, 0.1) / 1e6, 100.0)

    def test_garbled_input_fails(self):
        for args in ((790e6, float("nan"), 0.05), (0.0, 810e6, 0.05), (790e6, 810e6, 0.0)):
            with self.assertRaises(MeasureError):
                vco.supply_sensitivity(*args)


def square(f, stop, vdd=1.8, points=40):
    t = np.arange(0, stop, 1 / f / points)
    return t, np.where((t * f) % 1 < 0.5, vdd, 0.0)


class Dividers(unittest.TestCase):
    TOP = 1.7e9

    FACTORS = (1.1, 1.25, 1.5, 2.0, 2.5, 3.0)

    def steps(self, fail_at=None, ratio_fail=16, wrong=None):
        out = []
        for k in self.FACTORS:
            f_in = k * self.TOP
            outs = {16: f_in / 16, 10: f_in / 10}
            if fail_at is not None and k >= fail_at:
                outs[ratio_fail] = 0.0 if wrong is None else f_in / wrong
            out.append((k, f_in, outs))
        return out

    def test_every_step_divides(self):
        self.assertAlmostEqual(vco.divider_margin(self.steps()), 200.0)

    def test_first_failure_sets_the_margin_in_any_order(self):
        steps = self.steps(fail_at=2.5)
        self.assertAlmostEqual(vco.divider_margin(steps), 100.0)
        self.assertAlmostEqual(vco.divider_margin(steps[::-1]), 100.0)
        # a step that divides again above a failure does not count
        steps[-1] = (steps[-1][0], steps[-1][1], {16: steps[-1][1] / 16, 10: steps[-1][1] / 10})
        self.assertAlmostEqual(vco.divider_margin(steps), 100.0)

    def test_either_ratio_and_a_wrong_ratio_fail(self):
        self.assertAlmostEqual(vco.divider_margin(self.steps(fail_at=1.5, ratio_fail=10)), 25.0)
        # a chain that divides by 8 where 16 is wanted (a skipped div2) is a failure
        self.assertAlmostEqual(vco.divider_margin(self.steps(fail_at=1.1, wrong=8)), 0.0)
        self.assertAlmostEqual(vco.divider_margin(self.steps(fail_at=2.0, wrong=32)), 50.0)

    def test_divides_tolerance(self):
        self.assertTrue(vco.divides(1.6e9, 100e6, 16))
        self.assertTrue(vco.divides(1.6e9, 100.5e6, 16))
        self.assertFalse(vco.divides(1.6e9, 102e6, 16))
        self.assertFalse(vco.divides(1.6e9, 200e6, 16))

    def test_garbled_steps_fail(self):
        with self.assertRaises(MeasureError):
            vco.divider_margin([])
        with self.assertRaises(MeasureError):
            vco.divider_margin([(1.0, 1.7e9, {16: 1.7e9 / 16})])     # a factor of 1 is no margin step
        with self.assertRaises(MeasureError):
            vco.divider_margin([(1.5, 2.55e9, {})])
        with self.assertRaises(MeasureError):
            vco.divider_margin([(1.5, 2.55e9, {16: float("nan")})])
        with self.assertRaises(MeasureError):
            vco.divides(0.0, 1e6, 16)

    def test_divided_frequency_of_a_known_clock(self):
        t, y = square(100e6, 200e-9)
        self.assertAlmostEqual(vco.divided_frequency(t, y, 0.9, 10e-9, 190e-9) / 1e6, 100.0, places=3)
        flat = np.zeros_like(t)
        self.assertEqual(vco.divided_frequency(t, flat, 0.9, 10e-9, 190e-9), 0.0)


def ring(freqs, segment):
    """rop, ron of a ring that runs at freqs[k] through segment k (vco.bounds), phase continuous."""
    spans = vco.bounds(len(freqs), segment)
    t = np.arange(0.0, spans[-1][1], 5e-12)
    f = np.full_like(t, freqs[0])
    for (a, b), fk in zip(spans, freqs):
        f[(t >= a) & (t < b)] = fk
    phase = 2 * np.pi * np.cumsum(f) * 5e-12
    return {"rop": (t, 0.9 + 0.8 * np.sin(phase)), "ron": (t, 0.9 - 0.8 * np.sin(phase))}


class Segments(unittest.TestCase):
    def test_known_frequencies_per_segment(self):
        seg = [vco.SEGMENT, vco.SEGMENT_FAST, vco.SEGMENT_FAST]
        got = vco.segment_frequencies(ring([400e6, 800e6, 1.2e9], seg), 3, seg)
        for g, want in zip(got, (400e6, 800e6, 1.2e9)):
            self.assertAlmostEqual(g / want, 1.0, places=3)

    def test_a_slow_segment_fails_or_is_marked(self):
        seg = [vco.SEGMENT, vco.SEGMENT_FAST, vco.SEGMENT_FAST]
        waves = ring([400e6, 150e6, 900e6], seg)        # 150 MHz: one crossing in 7 ns
        with self.assertRaises(MeasureError):
            vco.segment_frequencies(waves, 3, seg)
        got = vco.segment_frequencies(waves, 3, seg, partial=True)
        self.assertIsNone(got[1])
        self.assertAlmostEqual(got[0] / 400e6, 1.0, places=3)
        self.assertAlmostEqual(got[2] / 900e6, 1.0, places=3)
        # the slow run's segments hold it
        slow = vco.segment_frequencies(ring([150e6], vco.SEGMENT_SLOW), 1, vco.SEGMENT_SLOW)
        self.assertAlmostEqual(slow[0] / 150e6, 1.0, places=3)

    def test_whole_periods_of_both_crossings(self):
        # crossings of a 1 GHz ring whose rising-to-falling half is 0.4 ns and falling-to-rising 0.6 ns
        rising = np.arange(10) * 1e-9
        falling = rising + 0.4e-9
        self.assertAlmostEqual(vco.whole_period_frequency(rising, falling, 0.0, 9.5e-9) / 1e9, 1.0, places=9)
        # four crossings (an odd count of halves): only whole periods count, so the unequal halves
        # give no bias (1 / (1.5 halves...) would read 1.2 GHz)
        self.assertAlmostEqual(vco.whole_period_frequency(rising, falling, 0.0, 1.45e-9) / 1e9, 1.0, places=9)
        self.assertAlmostEqual(vco.whole_period_frequency(rising, falling, 0.3e-9, 1.45e-9) / 1e9, 1.0, places=9)
        # a factor of 2 in frequency is seen
        self.assertAlmostEqual(vco.whole_period_frequency(rising / 2, falling / 2, 0.0, 4e-9) / 1e9, 2.0, places=9)
        with self.assertRaises(MeasureError):
            vco.whole_period_frequency(rising, falling, 0.1e-9, 1.3e-9)   # two crossings
        with self.assertRaises(MeasureError):
            vco.whole_period_frequency([], [], 0.0, 1e-9)

    def test_netlist_kind(self):
        here = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
        self.assertEqual(vco.netlist_kind(os.path.join(here, "netlist_two_drawn.spice")),
                         "extracted layout of ring_stage, isobuf; schematic of the rest")
        self.assertEqual(vco.netlist_kind(os.path.join(here, "merge_fingers.spice")), "schematic")
        with self.assertRaises(MeasureError):
            vco.netlist_kind(os.path.join(here, "no_such_netlist.spice"))

    def test_whole_steps(self):
        self.assertAlmostEqual(vco.whole_steps(186.35e-9, 16e-12), 186.368e-9)
        self.assertAlmostEqual(vco.whole_steps(160e-12, 16e-12), 160e-12)     # already whole: kept
        self.assertAlmostEqual(vco.whole_steps(161e-12, 16e-12), 176e-12)     # up, never down
        self.assertGreaterEqual(vco.whole_steps(48.1e-9), 48.1e-9)

    def test_bounds(self):
        self.assertEqual(len(vco.bounds(3, 1e-9)), 3)
        a, b = vco.bounds(2, [2e-9, 3e-9])[1]
        self.assertAlmostEqual(a, vco.START + 2e-9)
        self.assertAlmostEqual(b, vco.START + 5e-9)
        with self.assertRaises(MeasureError):
            vco.bounds(3, [1e-9, 1e-9])
        with self.assertRaises(MeasureError):
            vco.bounds(1, [0.0])


class Decks(unittest.TestCase):
    def setUp(self):
        self.env = {k: os.environ.get(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_SEED")}
        os.environ["SIGNOFF_HEADER"] = "header.spice"
        # the run's netlist: a stand-in with the ring's two cells, from which the merged ring is written
        # into the run's folder (sim/ringnet.py); the decks are read as text, never simulated
        os.environ["SIGNOFF_NETLIST"] = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases",
                                                     "ring_cells_stub.spice")
        os.environ["SIGNOFF_DIR"] = tempfile.mkdtemp(prefix="vco-decks-")
        os.environ.pop("SIGNOFF_SEED", None)

    def tearDown(self):
        for k, v in self.env.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v

    def test_holds_and_source(self):
        seq = [(0, 0), (31, 1)]
        vl = vco.deck("vl", seq, 1.8, "d.dat")
        self.assertIn("Rd_vtlo hi vt_lo", vl)
        self.assertIn("Rd_vthi lo vt_hi", vl)
        self.assertNotIn("Rsrc", vl)
        vh = vco.deck("vh", seq, 1.8, "d.dat")
        self.assertIn("Rd_vtlo lo vt_lo", vh)
        self.assertIn("Rd_vthi hi vt_hi", vh)
        src = vco.deck("src", seq, 1.8, "d.dat", vctrl=[0.8, 1.0])
        self.assertIn("Rd_vtlo lo vt_lo", src)
        self.assertIn("Rd_vthi lo vt_hi", src)
        self.assertIn(f"Rsrc vsrc vctrl {vco.RSRC:g}", src)
        self.assertIn(" 0.8 ", src)
        self.assertTrue(src.split("Vsrc")[1].split("\n")[0].rstrip().endswith(" 1)"))

    def test_bad_decks_fail(self):
        with self.assertRaises(MeasureError):
            vco.deck("src", [(0, 0), (1, 0)], 1.8, "d.dat", vctrl=[0.8])
        with self.assertRaises(MeasureError):
            vco.deck("mid", [(0, 0)], 1.8, "d.dat")
        with self.assertRaises(MeasureError):
            vco.deck("vl", [(0, 0)], 1.8, "d.dat", supply=[1.75, 1.85])

    def test_fraction_outside_the_window_fails_before_any_run(self):
        with self.assertRaises(MeasureError):
            vco.table("no-such-folder", 1.8, levels=(0.5, 1.5))
        with self.assertRaises(MeasureError):
            vco.table("no-such-folder", 1.8, levels=(-0.1,))


class TuningFile(unittest.TestCase):
    def test_header_and_rows(self):
        rows = [(0, 0, 0.6, 400e6), (0, 1, 0.6, 430e6), (31, 0, 1.2, 1.25e9)]
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "tuning.csv")
            vco.write_tuning(path, rows)
            with open(path) as handle:
                got = list(csv.reader(handle))
        self.assertEqual(got[0], ["code", "dlsb", "vctrl_v", "f_hz"])
        back = [(int(a), int(b), float(c), float(e)) for a, b, c, e in got[1:]]
        self.assertEqual([r[:2] for r in back], [r[:2] for r in rows])
        for r, b in zip(rows, back):
            self.assertAlmostEqual(b[2], r[2], places=5)
            self.assertAlmostEqual(b[3] / r[3], 1.0, places=5)


if __name__ == "__main__":
    unittest.main()
