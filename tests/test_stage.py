"""Tests of the stage bench's figure code (benches/stage.py): rings' outputs written here with
known periods, the bisection's steps and bracket, the ratio's order, and missing or garbled inputs,
which must fail."""
import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stage  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
DT = 2e-12


def ring(f, stop=15e-9, kind="sine", vdd=1.8, phase=0.3):
    """Two anti-phase ring outputs at f: sines about vdd/2, or squares with 40 ps edges."""
    t = np.arange(0.0, stop, DT)
    x = np.sin(2 * np.pi * f * t + phase)
    if kind == "square":
        x = np.clip(x / math.sin(2 * math.pi * f * 20e-12), -1.0, 1.0)
    return t, vdd / 2 * (1 + x), vdd / 2 * (1 - x)


class Frequency(unittest.TestCase):
    def test_sine_of_known_period(self):
        for f in (400e6, 800e6, 1.1e9):
            t, p, n = ring(f)
            self.assertAlmostEqual(stage.ring_frequency(t, p, n, 3e-9) / f, 1.0, places=4)

    def test_square_of_known_period(self):
        t, p, n = ring(650e6, kind="square")
        self.assertAlmostEqual(stage.ring_frequency(t, p, n, 3e-9) / 650e6, 1.0, places=4)

    def test_a_factor_of_two_is_seen(self):
        t, p, n = ring(800e6)
        t2, p2, n2 = ring(400e6)
        ratio = stage.ring_frequency(t, p, n, 3e-9) / stage.ring_frequency(t2, p2, n2, 3e-9)
        self.assertAlmostEqual(ratio, 2.0, places=3)

    def test_the_start_up_is_left_out(self):
        # 400 MHz for the first 3 ns, 800 MHz after: only the second counts
        t = np.arange(0.0, 15e-9, DT)
        phase = np.where(t < 3e-9, 2 * np.pi * 400e6 * t,
                         2 * np.pi * 400e6 * 3e-9 + 2 * np.pi * 800e6 * (t - 3e-9))
        x = np.sin(phase)
        f = stage.ring_frequency(t, 0.9 * (1 + x), 0.9 * (1 - x), 3e-9)
        self.assertAlmostEqual(f / 800e6, 1.0, places=3)

    def test_swapped_outputs_give_the_same_frequency(self):
        t, p, n = ring(700e6)
        self.assertAlmostEqual(stage.ring_frequency(t, n, p, 3e-9) / 700e6, 1.0, places=4)

    def test_a_ring_that_stops_fails(self):
        t, p, n = ring(800e6)
        p, n = p.copy(), n.copy()
        p[t > 4e-9], n[t > 4e-9] = 1.8, 0.0      # latched after 4 ns
        with self.assertRaises(MeasureError):
            stage.ring_frequency(t, p, n, 3e-9)

    def test_loops_that_run_apart_fail(self):
        # outp and outn each a clean ring output, but at different frequencies, in both orders
        t, p, _ = ring(800e6)
        _, _, n = ring(600e6)
        for a, b in ((p, n), (n, p)):
            with self.assertRaises(MeasureError):
                stage.ring_frequency(t, a, b, 3e-9)

    def test_loops_a_little_apart_within_the_tolerance_pass(self):
        t, p, _ = ring(800e6)
        _, _, n = ring(800e6 * 1.002)
        self.assertAlmostEqual(stage.ring_frequency(t, p, n, 3e-9) / 800e6, 1.0, places=2)

    def test_flat_outputs_fail(self):
        t = np.arange(0.0, 10e-9, DT)
        with self.assertRaises(MeasureError):
            stage.ring_frequency(t, np.full_like(t, 0.9), np.full_like(t, 0.9), 3e-9)

    def test_garbled_inputs_fail(self):
        t, p, n = ring(800e6)
        with self.assertRaises(MeasureError):
            stage.ring_frequency(t, p[:-5], n, 3e-9)           # unequal lengths
        bad = p.copy()
        bad[100] = np.nan
        with self.assertRaises(MeasureError):
            stage.ring_frequency(t, bad, n, 3e-9)
        with self.assertRaises(MeasureError):
            stage.ring_frequency([], [], [], 3e-9)


class Bisection(unittest.TestCase):
    def test_log_midpoint(self):
        self.assertAlmostEqual(stage.log_mid(100e-6, 400e-6), 200e-6)
        with self.assertRaises(MeasureError):
            stage.log_mid(400e-6, 100e-6)
        with self.assertRaises(MeasureError):
            stage.log_mid(0.0, 100e-6)

    def test_a_slow_midpoint_raises_the_low_end(self):
        self.assertEqual(stage.bisect(1.0, 4.0, 2.0, 700e6), (2.0, 4.0))

    def test_a_fast_midpoint_lowers_the_high_end(self):
        self.assertEqual(stage.bisect(1.0, 4.0, 2.0, 900e6), (1.0, 2.0))

    def test_a_midpoint_outside_or_no_frequency_fails(self):
        with self.assertRaises(MeasureError):
            stage.bisect(1.0, 4.0, 5.0, 700e6)
        with self.assertRaises(MeasureError):
            stage.bisect(1.0, 4.0, 2.0, float("nan"))
        with self.assertRaises(MeasureError):
            stage.bisect(1.0, 4.0, 2.0, 0.0)

    def test_the_bisection_converges_on_a_known_ring(self):
        # a ring whose frequency is 2 MHz per uA: 800 MHz at 400 uA
        lo, hi = 250e-6, 600e-6
        for _ in range(stage.STEPS):
            mid = stage.log_mid(lo, hi)
            lo, hi = stage.bisect(lo, hi, mid, 2e12 * mid)
        self.assertLess(hi / lo, 1.005)
        self.assertLessEqual(lo, 400e-6)
        self.assertGreaterEqual(hi, 400e-6)

    def test_the_bracket_must_hold_the_target(self):
        stage.check_bracket(500e6, 1100e6)
        for f_lo, f_hi in ((850e6, 1100e6), (500e6, 790e6), (1100e6, 500e6)):
            with self.assertRaises(MeasureError):
                stage.check_bracket(f_lo, f_hi)

    def test_too_few_steps_a_cycle_ask_for_a_finer_step(self):
        self.assertIsNone(stage.step_for([800e6, 1.2e9], 16e-12))
        finer = stage.step_for([800e6, 1.4e9], 16e-12)
        self.assertAlmostEqual(finer, 1 / (stage.POINTS_RERUN * 1.4e9))


class Ratio(unittest.TestCase):
    def test_extracted_over_schematic(self):
        self.assertAlmostEqual(stage.speed_pct(600e6, 800e6), 75.0)
        self.assertAlmostEqual(stage.speed_pct(800e6, 600e6), 400 / 3)

    def test_missing_or_bad_frequencies_fail(self):
        for bad in (None, float("nan"), 0.0, -1.0, "800"):
            with self.assertRaises(MeasureError):
                stage.speed_pct(bad, 800e6)
            with self.assertRaises(MeasureError):
                stage.speed_pct(800e6, bad)


class Netlists(unittest.TestCase):
    def test_the_schematic_is_renamed(self):
        with tempfile.TemporaryDirectory() as tmp:
            src, dst = os.path.join(tmp, "a.spice"), os.path.join(tmp, "b.spice")
            with open(src, "w") as handle:
                handle.write("* x\n.subckt ring_stage inp inn outp outn vsn vsp vdd vss\nR1 inp inn 1k\n.ends\n")
            stage.renamed_schematic(src, dst)
            with open(dst) as handle:
                text = handle.read()
            self.assertIn(".subckt ring_stage_sch inp inn", text)
            self.assertNotIn(".subckt ring_stage ", text)

    def test_a_schematic_without_the_cell_or_missing_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            src = os.path.join(tmp, "a.spice")
            with open(src, "w") as handle:
                handle.write("* x\n.subckt ring_stage2 a b\n.ends\n")
            with self.assertRaises(MeasureError):
                stage.renamed_schematic(src, os.path.join(tmp, "b.spice"))
            with self.assertRaises(MeasureError):
                stage.renamed_schematic(os.path.join(tmp, "none.spice"), os.path.join(tmp, "b.spice"))

    def test_the_mirror_is_copied_and_renamed(self):
        lines = stage.mirror_lines(os.path.join(CASES, "stage_band_array.spice"), "e")
        self.assertEqual(len(lines), 3)
        self.assertTrue(lines[0].startswith("XMDN_e vsn_e vsn_e 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=32 nf=8"))
        self.assertTrue(lines[1].startswith("XMDM_e vsp_e vsn_e 0 0 sky130_fd_pr__nfet_01v8"))
        self.assertTrue(lines[2].startswith("XMDP_e vsp_e vsp_e vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=64 nf=16"))
        self.assertIn("nrs='0.29 / W'", lines[2])         # the continuation line is kept

    def test_a_mirror_wired_otherwise_or_missing_fails(self):
        with open(os.path.join(CASES, "stage_band_array.spice")) as handle:
            text = handle.read()
        with tempfile.TemporaryDirectory() as tmp:
            path = os.path.join(tmp, "ba.spice")
            with open(path, "w") as handle:
                handle.write(text.replace("XMDM vsp vsn vss vss", "XMDM vsp vsp vss vss"))
            with self.assertRaises(MeasureError):
                stage.mirror_lines(path, "e")
            with open(path, "w") as handle:
                handle.write(text.replace("XMDP", "XMDQ"))
            with self.assertRaises(MeasureError):
                stage.mirror_lines(path, "e")
            with self.assertRaises(MeasureError):
                stage.mirror_lines(os.path.join(tmp, "none.spice"), "e")


if __name__ == "__main__":
    unittest.main()
