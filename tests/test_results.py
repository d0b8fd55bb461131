"""Tests of docs/results.py: the worst figure of a row, and failures on a missing or garbled input."""
import importlib.util
import os
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("results", os.path.join(ROOT, "docs", "results.py"))
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)


class Worst(unittest.TestCase):
    def test_max_row_takes_the_largest_in_both_orders(self):
        row = {"max": 14}
        self.assertEqual(results.worst(row, [(9.0, "tt"), (12.0, "ss")]), (12.0, "ss"))
        self.assertEqual(results.worst(row, [(12.0, "ss"), (9.0, "tt")]), (12.0, "ss"))

    def test_min_row_takes_the_smallest_in_both_orders(self):
        row = {"min": 800}
        self.assertEqual(results.worst(row, [(1900.0, "tt"), (820.0, "ss")]), (820.0, "ss"))
        self.assertEqual(results.worst(row, [(820.0, "ss"), (1900.0, "tt")]), (820.0, "ss"))

    def test_negative_max_row(self):
        row = {"max": -35}
        self.assertEqual(results.worst(row, [(-50.0, "a"), (-38.0, "b")]), (-38.0, "b"))
        self.assertEqual(results.worst(row, [(-38.0, "b"), (-50.0, "a")]), (-38.0, "b"))

    def test_band_row_takes_the_figure_furthest_outside(self):
        row = {"min": 2, "max": 5}
        self.assertEqual(results.worst(row, [(1.0, "low"), (5.5, "high")]), (1.0, "low"))
        self.assertEqual(results.worst(row, [(5.5, "high"), (1.0, "low")]), (1.0, "low"))

    def test_no_values(self):
        self.assertIsNone(results.worst({"max": 1}, []))


class Inputs(unittest.TestCase):
    def test_missing_values_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                results.main(folder, "no run")

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "spec"))
            with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
                handle.write("row,where,value,unit,netlist\nrange_low,tt,abc,MHz,schematic\n")
            with self.assertRaises(ValueError):
                results.main(folder, "no run")


if __name__ == "__main__":
    unittest.main()
