"""The tuning table as the block benches take it (benches/blocks.py tuning() and dummy_rows(), from
benches/vco.py table()): every row that tuning.csv and the model's reader need, with the table's
runs replaced by a made-up band array and ring."""
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
sys.path.insert(0, os.path.dirname(HERE))
import blocks  # noqa: E402
import vco  # noqa: E402
from measure import MeasureError  # noqa: E402
from tests.test_vco_table import fake_ops, ring_f  # noqa: E402


class BlockTable(unittest.TestCase):
    def setUp(self):
        self.saved = vco.run_op, vco.run_row
        self.levels = []

        def run_op(folder, vdd, keys):
            self.levels.append(sorted({vco.fraction_of(t) for _, _, t in keys}))
            return fake_ops(keys)

        def run_row(folder, vdd, key, levels, f_est, prefix="vco_table"):
            vsn = fake_ops([key])[0][key][0]
            return float(ring_f(vsn)), vsn, 15e-9
        vco.run_op, vco.run_row = run_op, run_row

    def tearDown(self):
        vco.run_op, vco.run_row = self.saved

    def test_rows_for_the_model(self):
        rows, notes = blocks.tuning("x", 1.8)
        self.assertEqual(self.levels, [[-vco.FIT_REACH, 0.0, 0.5, 1.0, 1 + vco.FIT_REACH]])
        self.assertEqual(len(rows), 32 * 3 + 32 * 2)
        blocks.check_rows(rows)                    # the tuning table's rule
        for code in range(32):
            volts = sorted(v for c, d, v, f in rows if c == code and d == 0)
            self.assertEqual(len(volts), 3)
            self.assertAlmostEqual(volts[0], 0.6)
            self.assertAlmostEqual(volts[1], 0.9)   # the window's middle
            self.assertAlmostEqual(volts[2], 1.2)
        # the band for 800 MHz from the rows, as the loop bench and the model take it
        band, v, slope = blocks.band_for(rows, 800e6)
        self.assertTrue(0.6 < v < 1.2 and slope > 0)
        self.assertTrue(any("check band" in n for n in notes))
        dummy = blocks.dummy_rows(rows)
        self.assertEqual(len(dummy), 64)
        self.assertTrue(all(r[1] == 1 for r in dummy))
        self.assertEqual(sorted({round(r[2], 6) for r in dummy}), [0.6, 1.2])   # at VL and VH

    def test_written_and_read_back(self):
        rows, _ = blocks.tuning("x", 1.8)
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "tuning.csv")
            vco.write_tuning(path, rows)
            back = blocks.read_rows(path)
        self.assertEqual([r[:2] for r in back], [r[:2] for r in sorted(rows)])

    def test_a_table_without_its_dummy_rows_fails(self):
        rows, _ = blocks.tuning("x", 1.8)
        with self.assertRaises(MeasureError):
            blocks.dummy_rows([r for r in rows if not (r[1] == 1 and r[0] == 7)])


class Curves(unittest.TestCase):
    """The levels that make vco-curves asks of the table."""

    def setUp(self):
        self.saved = vco.run_op, vco.run_row
        vco.run_op = lambda folder, vdd, keys: fake_ops(keys)
        vco.run_row = lambda folder, vdd, key, levels, f_est, prefix="vco_table": (
            float(ring_f(fake_ops([key])[0][key][0])), fake_ops([key])[0][key][0], 15e-9)

    def tearDown(self):
        vco.run_op, vco.run_row = self.saved

    def test_seven_levels(self):
        got = vco.table("x", 1.8, [k / 6 for k in range(1, 6)])
        for code in (0, 17, 31):
            self.assertEqual(len([r for r in got["rows"] if r[0] == code and r[1] == 0]), 7)
            self.assertEqual(len([r for r in got["rows"] if r[0] == code and r[1] == 1]), 2)


if __name__ == "__main__":
    unittest.main()
