"""benches/vco.py tagged_tuning(): where the run between VL and VH takes its levels from, and when
it runs."""
import os
import sys
import threading
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import vco  # noqa: E402
from measure import MeasureError  # noqa: E402


class Between(unittest.TestCase):
    def setUp(self):
        self.saved = vco._held_runs, vco._source_run
        self.levels_seen, self.held_done = [], threading.Event()
        self.source_ran, self.wait_for_source, self.overlapped = threading.Event(), False, []

        def held(folder, vdd, plan):
            # the held runs report their measured window: VL 0.61 V, VH 1.19 V; with wait_for_source
            # the VL and VH runs wait (up to 2 s) for the run between, which only a run beside them
            # can give
            if self.wait_for_source and "vl" in plan:
                self.overlapped.append(self.source_ran.wait(2.0))
            out = {}
            for name, (hold, seq) in plan.items():
                mean = 0.61 if hold == "vl" else 1.19
                out[name] = ([1e8 * (k + 1) for k in range(len(seq))], [mean] * len(seq), mean)
            self.held_done.set()
            return out

        def source(folder, vdd, sequence, level, name):
            self.levels_seen.append((level, self.held_done.is_set()))
            self.source_ran.set()
            return [5e8] * len(sequence), [level] * len(sequence)
        vco._held_runs, vco._source_run = held, source

    def tearDown(self):
        vco._held_runs, vco._source_run = self.saved

    def test_given_levels_set_the_middle(self):
        self.wait_for_source = True
        rows = vco.tagged_tuning("x", 1.8, (0.0, 0.5, 1.0), (0.0, 1.0), {"vl": 0.6, "vh": 1.2})
        self.assertEqual(len(self.levels_seen), 1)
        self.assertAlmostEqual(self.levels_seen[0][0], 0.9)
        middle = [r for r in rows if r[0] == 0.5]
        self.assertEqual(len(middle), 32)
        for r in middle:
            self.assertAlmostEqual(r[3], 0.9)
        self.assertEqual(self.overlapped, [True])          # the run between beside those at VL, VH

    def test_without_levels_the_held_runs_set_it_after_them(self):
        vco.tagged_tuning("x", 1.8, (0.0, 0.5, 1.0), (0.0, 1.0))
        self.assertAlmostEqual(self.levels_seen[0][0], 0.9)       # (0.61 + 1.19) / 2
        self.assertTrue(self.levels_seen[0][1])                   # after the held runs
        vco.tagged_tuning("x", 1.8, (0.0, 0.25, 1.0), ())
        self.assertAlmostEqual(self.levels_seen[1][0], 0.61 + 0.25 * 0.58)

    def test_levels_that_are_no_window_fail(self):
        for bad in ({"vl": 1.2, "vh": 0.6}, {"vl": 0.0, "vh": 1.2}):
            with self.assertRaises(MeasureError):
                vco.tagged_tuning("x", 1.8, (0.0, 0.5, 1.0), (0.0, 1.0), bad)


    def test_dummy_rows_alone(self):
        rows = vco.dummy_tuning("x", 1.8, (0.0, 1.0))
        self.assertEqual(len(rows), 64)
        self.assertTrue(all(r[1] == 1 for r in rows))
        self.assertEqual(sorted({r[2] for r in rows}), [0.61, 1.19])     # held at VL and at VH
        self.assertEqual(self.levels_seen, [])                           # no run between
        for bad in ((), (0.5,), (0.0, 2.0)):
            with self.assertRaises(MeasureError):
                vco.dummy_tuning("x", 1.8, bad)

    def test_no_dummy_ends_asked_for(self):
        rows = vco.tagged_tuning("x", 1.8, (0.0, 0.5, 1.0), (), {"vl": 0.6, "vh": 1.2})
        self.assertEqual(len(rows), 96)
        self.assertTrue(all(r[2] == 0 for r in rows))

if __name__ == "__main__":
    unittest.main()
