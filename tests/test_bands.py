"""Tests of the bands bench's figures (benches/bands.py), on current tables and sweep data written here."""
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bands  # noqa: E402
from measure import MeasureError  # noqa: E402


def table(step=40e-6, span=100e-6, base=500e-6, dummy=None):
    """Bands 'step' apart, each 'span' wide; dlsb lands exactly on the next band unless dummy gives
    its own step."""
    t = {}
    for c in bands.CODES:
        t[(c, 0, "vl")] = base + c * step
        t[(c, 0, "vh")] = base + c * step + span
        t[(c, 1, "vl")] = base + c * step + (step if dummy is None else dummy)
    return t


class Overlap(unittest.TestCase):
    def test_known_overlap(self):
        value, band, dummy = bands.worst([table()])
        self.assertAlmostEqual(value, 60.0)                 # (100 - 40) / 100

    def test_a_narrow_gap_is_the_worst_in_either_place(self):
        for m in (3, 30):
            t = table()
            t[(m + 1, 0, "vl")] += 25e-6                    # band m + 1 starts 65 uA above band m
            t[(m + 1, 0, "vh")] += 25e-6
            t[(m + 1, 1, "vl")] += 25e-6
            value, band, dummy = bands.worst([t])
            self.assertAlmostEqual(value, 35.0)
            self.assertEqual((band, dummy), (m, 0))

    def test_the_dummy_step_is_judged(self):
        t = table(dummy=70e-6)                             # the dummy step 70 uA: 30 % left
        t[(20, 1, "vl")] = t[(20, 0, "vl")] + 90e-6          # and at band 20 only 10 %
        value, band, dummy = bands.worst([t])
        self.assertAlmostEqual(value, 10.0)
        self.assertEqual((band, dummy), (20, 1))

    def test_the_worse_side_wins_in_either_order(self):
        good, bad = table(), table(step=60e-6)              # 60 % and 40 %
        self.assertAlmostEqual(bands.worst([good, bad])[0], 40.0)
        self.assertAlmostEqual(bands.worst([bad, good])[0], 40.0)

    def test_swapped_levels_fail(self):
        t = table()
        swapped = {(c, d, {"vl": "vh", "vh": "vl"}[h]): v for (c, d, h), v in t.items() if d == 0}
        swapped.update({k: v for k, v in t.items() if k[1] == 1})
        with self.assertRaises(MeasureError):
            bands.overlaps(swapped)

    def test_a_missing_code_fails(self):
        for key in ((31, 0, "vh"), (0, 1, "vl"), (12, 0, "vl")):
            t = table()
            del t[key]
            with self.assertRaises(MeasureError):
                bands.overlaps(t)

    def test_a_value_that_is_not_a_number_fails(self):
        t = table()
        t[(5, 0, "vh")] = float("nan")
        with self.assertRaises(MeasureError):
            bands.overlaps(t)


def sweeps(vl=0.6, vh=1.2, off=0.0, codes=32, n_sign=-1.0):
    """Waves as the deck's wrdata gives them: three sweeps of seven vectors each."""
    waves = {}
    code = np.arange(codes, dtype=float)
    vectors = []
    for index, (plot, level) in enumerate((("dc1", vl), ("dc2", vh), ("dc3", vl))):
        names = [f"{plot}.vhn_x#branch", f"{plot}.vhp_x#branch", f"{plot}.vhn_s#branch",
                 f"{plot}.vhp_s#branch", f"{plot}.v(vctrl)", f"{plot}.v(vl)", f"{plot}.v(vh)"]
        vectors += names
        i = 500e-6 + 40e-6 * code + (100e-6 if index == 1 else 0.0) + (40e-6 if index == 2 else 0.0)
        for k, name in enumerate(names[:4]):
            waves[name] = (code, (n_sign if k % 2 == 0 else 1.0) * i * (1.0 if k < 2 else 0.98))
        waves[names[4]] = (code, np.full(codes, level + off))
        waves[names[5]] = (code, np.full(codes, vl))
        waves[names[6]] = (code, np.full(codes, vh))
    return waves, vectors


class Sweeps(unittest.TestCase):
    def test_known_figures(self):
        tabs, levels = bands.tables(*sweeps())
        got = bands.figures(tabs, levels)
        self.assertAlmostEqual(got["overlap_min_pct"], 60.0)
        self.assertAlmostEqual(got["overlap_min_pct_schematic"], 60.0)
        self.assertAlmostEqual(got["ratio_b0_vl"], 1 / 0.98)
        self.assertAlmostEqual(got["ratio_p_b31_vh"], 1 / 0.98)
        self.assertAlmostEqual(got["i_b0_vl_ua"], 500.0)
        self.assertAlmostEqual(got["i_b31_vh_ua"], 500 + 31 * 40 + 100.0)
        self.assertAlmostEqual(got["vl_v"], 0.6)
        self.assertAlmostEqual(got["vh_v"], 1.2)

    def test_vctrl_off_its_level_fails(self):
        with self.assertRaises(MeasureError):
            bands.tables(*sweeps(off=0.01))

    def test_a_short_sweep_fails(self):
        with self.assertRaises(MeasureError):
            bands.tables(*sweeps(codes=31))

    def test_a_current_of_the_wrong_sign_fails(self):
        with self.assertRaises(MeasureError):
            bands.tables(*sweeps(n_sign=1.0))

    def test_swapped_vref_levels_fail(self):
        with self.assertRaises(MeasureError):
            bands.tables(*sweeps(vl=1.2, vh=0.6))


class Loads(unittest.TestCase):
    def test_three_stages_of_starve_devices(self):
        path = os.path.join(os.path.dirname(__file__), "cases", "bands_ring_stage.spice")
        lines = bands.starve_loads(path, "vsn_x", "vsp_x", "hn_x", "hp_x", "x")
        self.assertEqual(len(lines), 18)
        self.assertEqual(sum(" hn_x vsn_x 0 0 " in line for line in lines), 9)
        self.assertEqual(sum(" hp_x vsp_x vdd vdd " in line for line in lines), 9)
        self.assertTrue(all("nf=" in line for line in lines))       # continuation lines joined

    def test_a_stage_without_its_starve_devices_fails(self):
        path = os.path.join(os.path.dirname(__file__), "cases", "bands_no_starve.spice")
        with self.assertRaises(MeasureError):
            bands.starve_loads(path, "vsn_x", "vsp_x", "hn_x", "hp_x", "x")


if __name__ == "__main__":
    unittest.main()
