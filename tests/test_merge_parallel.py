"""measure/merge_parallel.py: parallel MOS fingers merged into one device with m."""
import os
import subprocess
import sys
import tempfile
import unittest

from measure import MeasureError
from measure.merge_parallel import merge, number, parse_mos

CASE = os.path.join(os.path.dirname(__file__), "cases", "merge_fingers.spice")


def devices(text):
    return {d[0]: d for d in (parse_mos(line) for line in text.splitlines()) if d}


class Merge(unittest.TestCase):
    def setUp(self):
        with open(CASE) as handle:
            self.text, self.before, self.after = merge(handle.read())
        self.dev = devices(self.text)

    def test_counts(self):
        # X0, X1 (drawn the other way round), X2 (continued) are one; X3 (other L), X4 (other gate)
        # stay apart; X5, X6 (dummies on vdd) are one
        self.assertEqual(self.before, 7)
        self.assertEqual(self.after, 4)
        self.assertEqual(sorted(self.dev), ["X0", "X3", "X4", "X5"])
        self.assertEqual(self.dev["X0"][6]["m"], "3")
        self.assertEqual(self.dev["X3"][6]["m"], "1")

    def test_mult_written_equal_to_m(self):
        # the kit's mismatch scales with the subcircuit's mult: a group of 3 must say mult=3 (with m
        # alone it drew one finger's mismatch for all three)
        self.assertEqual(self.dev["X0"][6]["mult"], "3")
        self.assertEqual(self.dev["X3"][6]["mult"], "1")
        self.assertEqual(self.dev["X5"][6]["mult"], "2")

    def test_m_and_mult_count_once(self):
        # a line in the kit's convention (m and mult both, equal) counts its devices once, not m x mult
        text = (".subckt t a b g vss\n"
                "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15 mult=4 m=4\n"
                "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15\n"
                "X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15 mult=2\n.ends\n")
        p = devices(merge(text)[0])["X0"][6]
        self.assertEqual((p["m"], p["mult"]), ("7", "7"))
        with self.assertRaises(MeasureError):
            merge(text.replace("mult=4 m=4", "mult=2 m=4"))

    def test_junctions_stay_on_their_nodes(self):
        name, d, g, s, b, model, p = self.dev["X0"]
        self.assertEqual((d, g, s, b), ("a", "g", "b", "vss"))
        # on a: 0.58 (X0 drain) + 0.58 (X1 source) + 1.16 (X2 drain) = 2.32, over m = 3
        self.assertAlmostEqual(number(p["ad"]) * 3, 2.32, places=5)
        # on b: 1.16 (X0 source) + 0.58 (X1 drain) + 0.58 (X2 source) = 2.32
        self.assertAlmostEqual(number(p["as"]) * 3, 2.32, places=5)
        self.assertAlmostEqual(number(p["pd"]) * 3, 4.29 + 4.29 + 8.58, places=5)
        self.assertAlmostEqual(number(p["ps"]) * 3, 8.58 + 4.29 + 4.29, places=5)

    def test_unequal_sides_not_swapped(self):
        # one finger with a large drain, one with a large source, on different nodes
        text = (".subckt t a b g vss\n"
                "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=3 pd=1 as=1 ps=1 w=1 l=0.15\n"
                "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=3 pd=1 as=1 ps=1 w=1 l=0.15\n.ends\n")
        p = devices(merge(text)[0])["X0"][6]
        self.assertAlmostEqual(number(p["ad"]), 3.0)
        self.assertAlmostEqual(number(p["as"]), 1.0)
        text_b = text.replace("X0 a g b", "X0 b g a").replace("X1 a g b", "X1 b g a")
        name, d, g, s, b, model, p = devices(merge(text_b)[0])["X0"]
        self.assertEqual((d, s), ("a", "b"))      # the sorted node first, with the area that is on it
        self.assertAlmostEqual(number(p["ad"]), 1.0)
        self.assertAlmostEqual(number(p["as"]), 3.0)

    def test_suffix_and_shorted_dummies(self):
        p = self.dev["X5"][6]
        total = number(p["ad"]) * 2 + number(p["as"]) * 2
        self.assertAlmostEqual(total, 1.16 + 785.5 + 1.16 + 1.16, places=4)
        self.assertAlmostEqual(number("5.87164k"), 5871.64)
        self.assertAlmostEqual(number("2.5u"), 2.5e-6)
        self.assertAlmostEqual(number("1meg"), 1e6)

    def test_other_lines_kept(self):
        for line in ("X7 a b sky130_fd_pr__cap_mim_m3_1 l=16 w=16",
                     "X8 n1 b vss sky130_fd_pr__res_high_po_1p41 l=21.25", "Cw0 a b 4.5e-15",
                     ".subckt leaf a b g vdd vss", ".ends leaf"):
            self.assertIn(line, self.text.splitlines())

    def test_garbled_fails(self):
        with self.assertRaises(MeasureError):
            merge(".subckt t a g b vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 ad=x w=1 l=1\n.ends\n")
        with self.assertRaises(MeasureError):
            merge(".subckt t a g b vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=1\n.ends\n")
        with self.assertRaises(MeasureError):
            merge("+ w=1\n")
        with self.assertRaises(MeasureError):
            number("1.2.3")

    def test_command_fails_on_missing_or_empty(self):
        with tempfile.TemporaryDirectory() as tmp:
            out = os.path.join(tmp, "o.spice")
            run = [sys.executable, "-m", "measure.merge_parallel"]
            self.assertNotEqual(subprocess.run(run + [os.path.join(tmp, "none.spice"), out],
                                               capture_output=True).returncode, 0)
            empty = os.path.join(tmp, "e.spice")
            with open(empty, "w") as handle:
                handle.write(".subckt e a b\nC1 a b 1f\n.ends\n")
            self.assertNotEqual(subprocess.run(run + [empty, out], capture_output=True).returncode, 0)
            self.assertEqual(subprocess.run(run + [CASE, out], capture_output=True).returncode, 0)
            self.assertTrue(os.path.getsize(out) > 0)


if __name__ == "__main__":
    unittest.main()
