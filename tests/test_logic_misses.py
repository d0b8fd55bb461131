"""benches/logic.py listed_misses: the failed checks of listed cases, counted apart from failures."""
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402  (benches/logic.py)


class ListedMisses(unittest.TestCase):
    def test_only_listed_cases_count(self):
        lines = ["  FAIL at 36291.0 ns: ssc_new_n: the ring +2889.0 ppm from N f_ref",
                 "  FAIL at 100.0 ns: ssc_entry: a helper pulse",
                 "case ssc_new_n: FAIL (lock at N = 10 3231.0 ns after the write)",
                 "  FAIL at 37911.0 ns: ssc_new_n: 7 helper pulses"]
        got = logic.listed_misses(lines, "ssc")
        self.assertEqual(len(got), 2)
        self.assertTrue(all("ssc_new_n:" in line for line in got))
        # the linear DTC's run lists none: the same lines count in its failures
        self.assertEqual(logic.listed_misses(lines, "ssc_linear"), [])

    def test_each_run_has_its_own_list(self):
        lines = ["  FAIL at 100.0 ns: ssc_ovr_keep: a period 146 ppm over", "  FAIL at 5.0 ns: one_gap: lock still high"]
        self.assertEqual(logic.listed_misses(lines, "ssc"), lines[:1])
        self.assertEqual(logic.listed_misses(lines, "int"), lines[1:])
        self.assertEqual(logic.listed_misses(lines, "ssc_linear"), [])
        with self.assertRaises(KeyError):
            logic.listed_misses(lines, "no_such_run")

    def test_a_case_named_alike_is_not_listed(self):
        self.assertEqual(logic.listed_misses(["  FAIL at 1.0 ns: ssc_new_n2: x", "  FAIL at 1.0 ns: new_n: x"], "ssc"), [])

    def test_a_line_of_the_model_checks_counts_them_too(self):
        lines = ["  FAIL at 140262.1 ns: top_in_range: lock fell within 100 reference periods of rising",
                 "  FAIL at 140262.1 ns: top_in_range: 1 failed checks of the model's checks",
                 "  FAIL at 9.0 ns: top_in_range: 3 failed checks of the model's checks"]
        self.assertEqual(logic.miss_count(lines), 1 + 2 + 4)
        self.assertEqual(logic.miss_count(lines[:1]), 1)
        self.assertEqual(logic.miss_count(["  FAIL at 9.0 ns: x: 3 failed checks of the model's checks, more"]), 1)
        self.assertEqual(logic.miss_count([]), 0)

    def test_garbled_lines_are_not_misses(self):
        self.assertEqual(logic.listed_misses(["FAIL ssc_lor: x", "  FAIL at ns: ssc_lor: x", ""], "ssc"), [])


if __name__ == "__main__":
    unittest.main()
