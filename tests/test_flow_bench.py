"""Tests of the flow bench's readings (benches/flow.py): the per-corner slack report that
flow/corners.tcl writes, the worst slack over corners and path groups, and the flow's metrics.
Inputs: tests/cases/flow/ (written here, in the shape of the flow's own files)."""
import json
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import flow  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Corners(unittest.TestCase):
    def test_known_report(self):
        got = flow.parse_corners(case("corners.rpt"))
        self.assertEqual(set(got), {"slow", "fast"})
        self.assertEqual(got["slow"]["setup"]["path delay"], 5.8497)
        self.assertEqual(got["fast"]["hold"]["asynchronous"], 0.0706)
        # setup is worst at slow (fb), hold at fast (asynchronous): the two kinds are not swapped
        self.assertEqual(flow.worst_slack(got, "setup"), (1.1842, "slow", "fb"))
        self.assertEqual(flow.worst_slack(got, "hold"), (0.0706, "fast", "asynchronous"))

    def test_worst_in_both_orders(self):
        text = case("corners.rpt")
        # the slow corner's hold made the worst: it is found whichever corner comes first
        worse = text.replace("asynchronous                            0.2248",
                             "asynchronous                           -0.3000")
        self.assertEqual(flow.worst_slack(flow.parse_corners(worse), "hold"), (-0.3, "slow", "asynchronous"))
        slow, fast = worse.split("corner: fast")
        swapped = "corner: fast" + fast + "\n" + slow
        self.assertEqual(flow.worst_slack(flow.parse_corners(swapped), "hold"), (-0.3, "slow", "asynchronous"))
        # a negative setup slack is kept negative (no sign lost)
        neg = text.replace("fb                                      5.1291", "fb                                     -2.5000")
        self.assertEqual(flow.worst_slack(flow.parse_corners(neg), "setup"), (-2.5, "fast", "fb"))

    def test_missing_corner_fails(self):
        slow = case("corners.rpt").split("corner: fast")[0]
        with self.assertRaises(MeasureError):
            flow.parse_corners(slow)

    def test_missing_hold_fails(self):
        text = case("corners.rpt")
        head, tail = text.split("corner: fast")
        cut = head.split("hold:")[0]
        with self.assertRaises(MeasureError):
            flow.parse_corners(cut + "corner: fast" + tail)

    def test_empty_table_fails(self):
        text = case("corners.rpt").replace("fb                                      0.5126\n", "") \
            .replace("asynchronous                            0.2248\n", "") \
            .replace("ref                                     0.5928\n", "")
        with self.assertRaises(MeasureError):
            flow.parse_corners(text)

    def test_garbled_line_fails(self):
        text = case("corners.rpt").replace("fb                                      1.1842", "fb    one point one")
        with self.assertRaises(MeasureError):
            flow.parse_corners(text)

    def test_unknown_corner_fails(self):
        with self.assertRaises(MeasureError):
            flow.parse_corners(case("corners.rpt") + "corner: typical\nsetup:\nref 1.0\nhold:\nref 0.1\n")

    def test_empty_report_fails(self):
        with self.assertRaises(MeasureError):
            flow.parse_corners("")


class Metrics(unittest.TestCase):
    def test_known_values(self):
        self.assertEqual(flow.read_metric(os.path.join(CASES, "route.json"), "detailedroute__route__drc_errors",
                                          whole=True), 3)
        self.assertEqual(flow.read_metric(os.path.join(CASES, "final.json"),
                                          "finish__design__instance__area__stdcell"), 14222.4)

    def test_missing_file_key_or_garbled_fails(self):
        with self.assertRaises(MeasureError):
            flow.read_metric(os.path.join(CASES, "no_such.json"), "x")
        with self.assertRaises(MeasureError):
            flow.read_metric(os.path.join(CASES, "route.json"), "detailedroute__route__wirelength")
        folder = tempfile.mkdtemp()
        try:
            bad = os.path.join(folder, "bad.json")
            with open(bad, "w") as handle:
                handle.write('{"detailedroute__route__drc_errors": ')
            with self.assertRaises(MeasureError):
                flow.read_metric(bad, "detailedroute__route__drc_errors")
            for value in ("null", '"0"', "2.5", "true"):
                with open(bad, "w") as handle:
                    handle.write('{"k": %s}' % value)
                with self.assertRaises(MeasureError):
                    flow.read_metric(bad, "k", whole=True)
        finally:
            shutil.rmtree(folder)


class Figures(unittest.TestCase):
    def work(self, skip=()):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        logs = os.path.join(folder, "logs", "sky130hd", "pll_ctrl", "base")
        reports = os.path.join(folder, "reports", "sky130hd", "pll_ctrl", "base")
        os.makedirs(logs)
        os.makedirs(reports)
        for source, target in (("corners.rpt", os.path.join(reports, "6_corners.rpt")),
                               ("route.json", os.path.join(logs, "5_2_route.json")),
                               ("final.json", os.path.join(logs, "6_report.json"))):
            if source not in skip:
                shutil.copy(os.path.join(CASES, source), target)
        return folder

    def test_whole_folder(self):
        got = flow.figures(self.work())
        self.assertEqual(got["route_violations"], 3)
        self.assertEqual(got["setup"][0], 1.1842)
        self.assertEqual(got["hold"][0], 0.0706)
        self.assertEqual(got["cells"], 1708)
        self.assertEqual(got["die_area_um2"], 34117.8)

    def test_each_missing_file_fails(self):
        for name in ("corners.rpt", "route.json", "final.json"):
            with self.subTest(missing=name):
                with self.assertRaises(MeasureError):
                    flow.figures(self.work(skip=(name,)))


if __name__ == "__main__":
    unittest.main()
