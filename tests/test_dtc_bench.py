"""benches/dtc.py run_kind: which figures a run of the dtc bench measures, from its run folder's name."""
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dtc as bench  # noqa: E402  (benches/dtc.py)


class RunKind(unittest.TestCase):
    def test_corner(self):
        self.assertEqual(bench.run_kind("/x/spec/dtc/tt"), "corner")
        self.assertEqual(bench.run_kind("/x/spec/dtc/ss_hot/"), "corner")

    def test_temperature(self):
        self.assertEqual(bench.run_kind("/x/spec/dtc/ff_cold_temp_125"), "temp")
        self.assertEqual(bench.run_kind("/x/spec/dtc/tt_temp_-40"), "temp")

    def test_sample(self):
        self.assertEqual(bench.run_kind("/x/spec/dtc/tt_sample_3"), "sample")

    def test_a_name_of_neither_runs_everything(self):
        self.assertEqual(bench.run_kind("/x/spec/dtc/tt_temperature"), "corner")


if __name__ == "__main__":
    unittest.main()
