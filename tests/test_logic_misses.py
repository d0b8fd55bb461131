"""benches/logic.py listed_misses: the failed checks of listed cases, counted apart from failures."""
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402  (benches/logic.py)


class ListedMisses(unittest.TestCase):
    def test_only_listed_cases_count(self):
        lines = ["  FAIL at 36291.0 ns: ssc_lor: the ring -3820.7 ppm from N f_ref",
                 "  FAIL at 100.0 ns: ssc_entry: a helper pulse",
                 "case ssc_lor: FAIL (relock 1651.0 ns after the return)",
                 "  FAIL at 37911.0 ns: ssc_lor: 33 of the first 64 periods"]
        got = logic.listed_misses(lines)
        self.assertEqual(len(got), 2)
        self.assertTrue(all("ssc_lor:" in line for line in got))

    def test_a_case_named_alike_is_not_listed(self):
        self.assertEqual(logic.listed_misses(["  FAIL at 1.0 ns: ssc_lor2: x", "  FAIL at 1.0 ns: lor: x"]), [])

    def test_garbled_lines_are_not_misses(self):
        self.assertEqual(logic.listed_misses(["FAIL ssc_lor: x", "  FAIL at ns: ssc_lor: x", ""]), [])


if __name__ == "__main__":
    unittest.main()
