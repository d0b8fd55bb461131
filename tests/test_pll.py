"""Tests of benches/pll.py's reading of its parts' output (parse_figures, part_cpu) and of a part
started beside the others with its input to come (start_part, finish_part, stop_part)."""
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pll  # noqa: E402
from measure import MeasureError  # noqa: E402


class ParseFigures(unittest.TestCase):
    def test_figures_and_notes(self):
        text = "* a note = 3\nbw_min_mhz = 2.5\n\nbw_max_mhz = 4.75\npm_min_deg = 61\n"
        got = pll.parse_figures(text, ["bw_min_mhz", "bw_max_mhz", "pm_min_deg"], "part")
        self.assertEqual(got, {"bw_min_mhz": 2.5, "bw_max_mhz": 4.75, "pm_min_deg": 61.0})

    def test_a_missing_figure_fails(self):
        with self.assertRaises(MeasureError):
            pll.parse_figures("bw_min_mhz = 2.5\n", ["bw_min_mhz", "bw_max_mhz"], "part")

    def test_a_garbled_line_fails(self):
        with self.assertRaises(MeasureError):
            pll.parse_figures("bw_min_mhz = 2.5\nTraceback (most recent call last):\n", ["bw_min_mhz"], "part")

    def test_a_value_that_is_no_number_fails(self):
        for bad in ("bw_min_mhz = abc\n", "bw_min_mhz = nan\n", "bw_min_mhz = inf\n"):
            with self.assertRaises(MeasureError):
                pll.parse_figures(bad, ["bw_min_mhz"], "part")

    def test_a_figure_printed_twice_fails(self):
        with self.assertRaises(MeasureError):
            pll.parse_figures("jitter_ps = 9\njitter_ps = 11\n", ["jitter_ps"], "part")



class PartCpu(unittest.TestCase):
    NOTE = "* ngspice CPU of this budget: 12.5 s in 4 runs (wall time 30 s)"

    def test_reads_the_note(self):
        self.assertEqual(pll.part_cpu("* a note\n" + self.NOTE + "\njitter_ps = 1", "b"), (12.5, 4))
        # the runner's note with its niceness and width
        self.assertEqual(pll.part_cpu("* ngspice CPU of this budget: 7.25 s in 3 runs (wall time 30 s; nice +2, width 3)",
                                      "b"), (7.25, 3))

    def test_none_or_two_fail(self):
        with self.assertRaises(pll.MeasureError):
            pll.part_cpu("jitter_ps = 1\n", "b")
        with self.assertRaises(pll.MeasureError):
            pll.part_cpu(self.NOTE + "\n" + self.NOTE, "b")

    def test_garbled_fails(self):
        with self.assertRaises(pll.MeasureError):
            pll.part_cpu("* ngspice CPU of this budget: 12.5x s in 4 runs (wall time 30 s)", "b")


if __name__ == "__main__":
    unittest.main()


class StartedPart(unittest.TestCase):
    """A part started with a pipe on its standard input (the budget beside the model's scenarios):
    the line sent reaches it, a failing part fails, and a stopped one leaves no process."""

    def write_part(self, folder, body):
        path = os.path.join(folder, "part.py")
        with open(path, "w") as handle:
            handle.write(body)
        return path

    def test_the_line_reaches_the_part_and_its_output_comes_back(self):
        with tempfile.TemporaryDirectory() as folder:
            part = self.write_part(folder, "import sys\nline = sys.stdin.readline().strip()\n"
                                           "print('* got ' + line)\nprint('x = ' + str(2 * float(line)))\n")
            started = pll.start_part(part, [], folder)
            out, seconds = pll.finish_part(started, "0.27")
            self.assertEqual(pll.parse_figures(out, ["x"], "part"), {"x": 0.54})
            self.assertIn("* got 0.27", out)
            self.assertGreaterEqual(seconds, 0)
            with open(os.path.join(folder, "part.log")) as handle:
                self.assertEqual(handle.read(), out)

    def test_a_part_that_fails_or_refuses_its_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            part = self.write_part(folder, "import sys\nline = sys.stdin.readline().strip()\n"
                                           "sys.exit(0 if line == 'none' else 3)\n")
            with self.assertRaises(MeasureError) as caught:
                pll.finish_part(pll.start_part(part, [], folder), "abc")
            self.assertIn("exit 3", str(caught.exception))
            # the same part with the line it takes passes
            out, _ = pll.finish_part(pll.start_part(part, [], folder), "none")
            self.assertEqual(out, "")

    def test_a_part_that_ended_before_reading_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            part = self.write_part(folder, "import sys\nprint('budget: no deck ran')\nsys.exit(1)\n")
            started = pll.start_part(part, [], folder)
            started["proc"].wait()
            with self.assertRaises(MeasureError) as caught:
                pll.finish_part(started, "0.1")
            self.assertIn("no deck ran", str(caught.exception))

    def test_a_stopped_part_is_ended(self):
        with tempfile.TemporaryDirectory() as folder:
            part = self.write_part(folder, "import sys\nsys.stdin.readline()\n")
            started = pll.start_part(part, [], folder)
            pll.stop_part(started)
            self.assertIsNotNone(started["proc"].poll())
            self.assertNotEqual(started["proc"].returncode, 0)
