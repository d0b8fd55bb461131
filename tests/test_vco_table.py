"""The vco bench's tuning table (measure/vco_table.py and benches/vco.py's table()): the fit of ln f
against vsn, the reader of the operating-point deck's log, the check against transients, and the
table's flow with its runs replaced by known answers."""
import math
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
sys.path.insert(0, os.path.dirname(HERE))
import vco  # noqa: E402
from measure import MeasureError, vco_table  # noqa: E402

CASE = os.path.join(HERE, "cases", "vco_table_op.txt")


def ring_f(vsn):
    """A ring whose ln f is a cubic in vsn: 300 MHz at 0.70 V, 1.1 GHz at 0.85 V, bent."""
    u = (np.asarray(vsn, float) - 0.775) / 0.075
    return np.exp(math.log(575e6) + 0.65 * u - 0.02 * u ** 2 + 0.01 * u ** 3)


class Fit(unittest.TestCase):
    X = np.linspace(0.69, 0.86, 8)

    def test_known_curve_is_reproduced_between_points(self):
        fit = vco_table.Fit(self.X, ring_f(self.X), 5)
        between = np.linspace(0.69, 0.86, 57)
        self.assertLess(np.max(np.abs(fit(between) / ring_f(between) - 1)), 1e-9)
        self.assertLess(max(abs(r) for r in fit.residual_pct), 1e-7)
        self.assertTrue(fit.rising())
        self.assertIn("degree-5", fit.note())

    def test_points_in_any_order(self):
        order = [3, 7, 0, 5, 1, 6, 2, 4]
        a = vco_table.Fit(self.X, ring_f(self.X))
        b = vco_table.Fit(self.X[order], ring_f(self.X)[order])
        self.assertAlmostEqual(float(a(0.777)), float(b(0.777)), delta=1e-3)

    def test_a_ring_twice_as_fast_reads_twice_the_frequency(self):
        a = vco_table.Fit(self.X, ring_f(self.X))
        b = vco_table.Fit(self.X, 2 * ring_f(self.X))
        self.assertAlmostEqual(float(b(0.8) / a(0.8)), 2.0, places=9)

    def test_outside_the_points_fails(self):
        fit = vco_table.Fit(self.X, ring_f(self.X))
        for x in (0.689, 0.861):
            with self.assertRaises(MeasureError):
                fit(x)
        with self.assertRaises(MeasureError):
            fit(float("nan"))

    def test_garbled_points_fail(self):
        f = ring_f(self.X)
        bad = [(self.X[:6], f[:6]),                                 # too few for degree 5
               (self.X, f[:-1]),                                    # unequal lengths
               (self.X, np.where(np.arange(8) == 3, np.nan, f)),   # not a number
               (self.X, -f),                                        # not positive
               (self.X, f[::-1]),                                   # falling with vsn
               (np.where(np.arange(8) == 4, self.X[3], self.X), f)]  # one vsn twice
        for x, y in bad:
            with self.assertRaises(MeasureError):
                vco_table.Fit(x, y)

    def test_a_fit_that_bends_back_is_not_rising(self):
        # rising at the points, but a degree-5 fit through a kinked curve overshoots between them
        y = ring_f(self.X)
        y[3] = y[4] * 0.9999
        fit = vco_table.Fit(self.X, y)
        self.assertFalse(fit.rising())


class Targets(unittest.TestCase):
    def test_chebyshev_ends_and_spacing(self):
        got = vco_table.chebyshev_targets(0.7, 0.86, 8)
        self.assertEqual(len(got), 8)
        self.assertAlmostEqual(got[0], 0.7)
        self.assertAlmostEqual(got[-1], 0.86)
        gaps = np.diff(got)
        self.assertTrue(np.all(gaps > 0))
        self.assertLess(gaps[0], gaps[3])            # denser at the ends than in the middle
        self.assertAlmostEqual(gaps[0], gaps[-1])    # symmetric
        with self.assertRaises(MeasureError):
            vco_table.chebyshev_targets(0.86, 0.7, 8)

    def test_pick_nearest_each_once(self):
        cand = {"a": 0.70, "b": 0.71, "c": 0.75, "d": 0.80}
        self.assertEqual(vco_table.pick_nearest(cand, [0.705, 0.72, 0.79]), ["a", "b", "d"])
        self.assertEqual(vco_table.pick_nearest(cand, [0.70, 0.70]), ["a", "b"])    # never twice
        with self.assertRaises(MeasureError):
            vco_table.pick_nearest({"a": 0.7}, [0.7, 0.8])


class OperatingPointReader(unittest.TestCase):
    """A rows file written here (tests/cases/vco_table_op.txt) in the form the deck writes: VL and VH,
    then a block a DC sweep of the band code."""
    KEYS = [(0, 0, "vl"), (1, 0, "vl"), (31, 0, "vh"), (16, 0, "f0.5000")]

    def text(self):
        with open(CASE) as handle:
            return handle.read()

    def test_known_rows_and_levels(self):
        rows, levels = vco_table.read_op_rows(self.text())
        self.assertAlmostEqual(levels["vl"], 0.60158388191)
        self.assertAlmostEqual(levels["vh"], 1.200791506)
        self.assertEqual(sorted(rows), sorted(self.KEYS))
        self.assertEqual(rows[(31, 0, "vh")], (0.85286301866, 0.72198913944, 1.2007908709))
        self.assertEqual(rows[(1, 0, "vl")][0], 0.6951327184)
        self.assertEqual(rows[(0, 0, "vl")][0], 0.69100508383)
        got, _ = vco_table.read_op_rows(self.text(), self.KEYS[::-1])
        self.assertEqual(got, rows)

    def test_garbled_or_missing_lines_fail(self):
        text = self.text()
        bad = {
            "a value that is no number": text.replace("8.5286301866e-01", "8.52863O1866e-01"),
            "a note of ngspice's inside a value": text.replace("8.5286301866e-01  7.2198913944e-01",
                                                                "8.5286Note: Starting dynamic gmin stepping"),
            "a missing code line": text.replace(" 1.0000000000e+00  6.9513271840e-01  9.2400164420e-01  6.0158386915e-01\n", ""),
            "a code line of another code": text.replace(" 1.0000000000e+00  6.95", " 2.0000000000e+00  6.95"),
            "a short code line": text.replace("  7.2198913944e-01  1.2007908709e+00", "  7.2198913944e-01"),
            "columns out of order": text.replace("v(xring.vsn)      v(xring.vsp)", "v(xring.vsp)      v(xring.vsn)", 1),
            "a garbled marker": text.replace("opgroup 0 vh 31 31", "opgroup 0 vh 31 x"),
            "a marker that sweeps nothing": text.replace("opgroup 0 vh 31 31", "opgroup 0 vh 31 30"),
            "no plot line": text.replace("opplot dc2\n", ""),
            "a failed sweep (the old plot again)": text.replace("opplot dc2", "opplot dc1"),
            "a row twice": text.replace("opgroup 0 f0.5000 16 16", "opgroup 0 vh 16 16").replace(
                " 1.6000000000e+01", " 3.1000000000e+01").replace("opgroup 0 vh 16 16", "opgroup 0 vh 31 31"),
            "no VH": text.replace("v(vh) = 1.2007915060e+00\n", ""),
            "VL above VH": text.replace("v(vl) = 6.0158388191e-01", "v(vl) = 1.3e+00"),
            "a value not finite": text.replace("6.9100508383e-01", "nan"),
            "a stray line": text.replace("opplot dc1\n", "opplot dc1\nDoing analysis at TEMP = -40\n"),
            "a cut file": text[:text.index(" 1.6000000000e+01")],
            "no row at all": text[:text.index("opgroup 0 vl")],
            "empty": "",
        }
        for what, garbled in bad.items():
            self.assertNotEqual(garbled, text, what)
            with self.assertRaises(MeasureError, msg=what):
                vco_table.read_op_rows(garbled)

    def test_rows_other_than_the_decks_fail(self):
        with self.assertRaises(MeasureError):
            vco_table.read_op_rows(self.text(), self.KEYS[:3])                    # one extra
        with self.assertRaises(MeasureError):
            vco_table.read_op_rows(self.text(), self.KEYS + [(17, 0, "vl")])      # one missing


class Check(unittest.TestCase):
    def points(self, miss_pct, at):
        pts = [("band 0 at VL", 300e6 * 1.0001, 300e6), ("band 31 at VH", 1.1e9, 1.1e9 * 1.0002),
               ("band 17 at VL", 745e6, 745e6), ("band 17 at VH", 832e6, 832e6)]
        label, _, sim = pts[at]
        pts[at] = (label, sim * (1 + miss_pct / 100), sim)
        return pts

    def test_a_miss_of_0_29_passes_and_0_31_fails_in_both_orders_and_signs(self):
        for at in (0, 3):
            for sign in (1, -1):
                worst, rows = vco_table.check(self.points(0.29 * sign, at), 0.3)
                self.assertAlmostEqual(worst, 0.29, places=6)
                self.assertEqual(len(rows), 4)
                self.assertAlmostEqual(rows[at][3], 0.29 * sign, places=6)
                with self.assertRaises(vco_table.CheckMiss) as caught:
                    vco_table.check(self.points(0.31 * sign, at), 0.3)
                self.assertIn(self.points(0, at)[at][0], str(caught.exception))
                self.assertEqual(len(caught.exception.rows), 4)       # every point, for the notes
                for pts in (self.points(0.31 * sign, at), self.points(0.31 * sign, at)[::-1]):
                    with self.assertRaises(MeasureError):
                        vco_table.check(pts, 0.3)

    def test_error_is_predicted_over_simulated(self):
        _, rows = vco_table.check([("x", 802e6, 800e6)], 1.0)
        self.assertAlmostEqual(rows[0][3], 0.25)
        _, rows = vco_table.check([("x", 800e6, 802e6)], 1.0)
        self.assertAlmostEqual(rows[0][3], (800 / 802 - 1) * 100)
        self.assertIn("miss +0.2500 %", vco_table.check_notes(vco_table.check([("x", 802e6, 800e6)], 1.0)[1])[0])

    def test_garbled_points_fail(self):
        for bad in ([], [("x", None, 800e6)], [("x", 800e6, float("nan"))], [("x", 0.0, 800e6)],
                    [("x", 800e6)], [("x", "800e6", 800e6)]):
            with self.assertRaises(MeasureError):
                vco_table.check(bad, 0.3)


class Decks(unittest.TestCase):
    def setUp(self):
        self.env = {k: os.environ.get(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_SEED")}
        os.environ["SIGNOFF_HEADER"] = "header.spice"
        # the run's netlist: a stand-in with the ring's two cells, from which the merged ring is written
        # into the run's folder (sim/ringnet.py); the decks are read as text, never simulated
        os.environ["SIGNOFF_NETLIST"] = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases",
                                                     "ring_cells_stub.spice")
        os.environ["SIGNOFF_DIR"] = tempfile.mkdtemp(prefix="vco-decks-")
        os.environ.pop("SIGNOFF_SEED", None)

    def tearDown(self):
        for k, v in self.env.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v

    @staticmethod
    def instances(lines):
        """The instance names of the kit's and the project's cells (X lines), in order."""
        return [line.split()[0] for line in lines if line[:1] in "Xx"]

    def test_every_deck_holds_the_same_instances_in_the_same_order(self):
        ref = vco.circuit(1.8)
        for args in ((31, 1, "vh"), (17, 0, "f0.5000", 0.9), (5, 1, "vl")):
            other = vco.circuit(1.8, *args)
            self.assertEqual(self.instances(other), self.instances(ref))
            # every line but the sources' values and the bench source's resistance is the same
            diff = [(a, b) for a, b in zip(ref, other) if a != b]
            for a, b in diff[1:]:          # the title line differs
                self.assertTrue(a.split()[0] == b.split()[0] and a.split()[0][:1] in "VR", (a, b))
        held = vco.circuit(1.8, 3, 0, "vl")
        fed = vco.circuit(1.8, 3, 0, "f0.5000", 0.9)
        self.assertIn(f"Rsrc vsrc vctrl {vco.ROPEN:g}", held)
        self.assertIn(f"Rsrc vsrc vctrl {vco.RSRC:g}", fed)
        self.assertIn("Vs_vtlo s_vtlo 0 DC 1.8", held)
        self.assertIn("Vs_vtlo s_vtlo 0 DC 0", fed)
        self.assertIn("Vcode code 0 DC 3", held)
        self.assertIn("Vs_dl s_dl 0 DC 0", held)
        self.assertIn("Vs_dl s_dl 0 DC 1.8", vco.circuit(1.8, 3, 1, "vl"))
        with self.assertRaises(MeasureError):
            vco.circuit(1.8, 32)

    def test_op_deck_rows_and_sweeps(self):
        rows = vco.op_rows()
        self.assertEqual(rows[0], (0, 0, "vl"))
        self.assertEqual(len(rows), 32 * 3 + 32 * 2 + 2)
        self.assertIn((0, 0, "f-0.0500"), rows)
        self.assertIn((31, 1, "f1.0500"), rows)
        groups = vco.op_groups(rows)
        self.assertEqual([(d, t, c[0], c[-1]) for d, t, c in groups],
                         [(0, "vl", 0, 31), (0, "vh", 0, 31), (0, "f0.5000", 0, 31), (1, "vl", 0, 31),
                          (1, "vh", 0, 31), (0, "f-0.0500", 0, 0), (1, "f1.0500", 31, 31)])
        self.assertEqual(vco.op_groups([(3, 0, "vl"), (4, 0, "vl"), (6, 0, "vl")]),
                         [(0, "vl", [3, 4]), (0, "vl", [6])])
        text = vco.op_deck(1.8, rows)
        sweeps = [line for line in text.splitlines() if line.startswith("dc vcode")]
        self.assertEqual(sweeps[0], "dc vcode 0 31 1")
        self.assertEqual(sweeps[-1], "dc vcode 31 31 1")
        marks = [line.split()[2:6] for line in text.splitlines() if line.startswith("echo opgroup")]
        self.assertEqual([(int(a), b, int(c), int(d)) for a, b, c, d in marks],
                         [(d, t, c[0], c[-1]) for d, t, c in groups])
        self.assertTrue(all(line.endswith(">> DATAFILE") for line in text.splitlines()
                            if line.startswith(("echo opgroup", "echo opplot"))))
        # the rows between take their level from the first operating point's VL and VH
        self.assertIn("let lv1 = wl + 0.5 * (wh - wl)", text)
        self.assertIn("alter vsrc dc = $lv1", text)
        with self.assertRaises(MeasureError):
            vco.op_rows((0.0, 0.5))                  # VL is not a level between

    def test_code_bits_from_the_swept_code(self):
        # the bit sources' expression, evaluated here for every code: the code's binary digits
        lines = vco.circuit(1.8, 0)
        exprs = [line.split("V = ", 1)[1] for line in lines if line.startswith("Bs_b")]
        self.assertEqual(len(exprs), 5)
        for code in range(32):
            bits = [eval(e.replace("v(code)", str(float(code))), {"floor": math.floor}) for e in exprs]
            self.assertEqual([round(b / 1.8) for b in bits], [(code >> k) & 1 for k in range(5)])
        self.assertIn("Vcode code 0 DC 21", vco.circuit(1.8, 21))

    def test_tags(self):
        for fr, tag in ((0.0, "vl"), (1.0, "vh"), (0.5, "f0.5000"), (-0.05, "f-0.0500")):
            self.assertEqual(vco.tag_of(fr), tag)
            self.assertAlmostEqual(vco.fraction_of(tag), fr)
        for bad in ("mid", "fx"):
            with self.assertRaises(MeasureError):
                vco.fraction_of(bad)

    def test_run_lengths(self):
        settle, stop = vco.run_lengths(1.1e9)
        self.assertAlmostEqual(settle, vco.RUN_MIN)                 # a fast ring: the least run
        settle, stop = vco.run_lengths(250e6)
        self.assertAlmostEqual(settle, vco.SETTLE_PERIODS / 250e6)  # a slow one: periods
        self.assertGreaterEqual(stop - settle, vco.MEASURE_PERIODS / 250e6)
        self.assertTrue(vco.long_enough(250e6, settle, stop))
        self.assertFalse(vco.long_enough(125e6, settle, stop))     # half as fast: too short
        with self.assertRaises(MeasureError):
            vco.run_lengths(0.0)

    def test_estimate_is_log_linear(self):
        ends = [(0.7, 300e6), (0.85, 1200e6)]
        self.assertAlmostEqual(vco.estimate(ends, 0.775) / 600e6, 1.0)
        self.assertAlmostEqual(vco.estimate(ends[::-1], 0.775) / 600e6, 1.0)
        with self.assertRaises(MeasureError):
            vco.estimate([(0.7, 300e6), (0.7, 1200e6)], 0.7)


def ring_waves(f, stop, vsn=0.8, start=0.0):
    """rop, ron of a ring at f from start to stop, and its starve line at vsn."""
    t = np.arange(start, stop, 5e-12)
    phase = 2 * np.pi * f * t + 0.3
    flat = np.full_like(t, vsn)
    return {"rop": (t, 0.9 + 0.8 * np.sin(phase)), "ron": (t, 0.9 - 0.8 * np.sin(phase)),
            "xring.vsn": (t, flat), "xring.vsp": (t, flat), "vctrl": (t, flat)}


class Transient(unittest.TestCase):
    def setUp(self):
        self.env = {k: os.environ.get(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_SEED")}
        os.environ["SIGNOFF_HEADER"] = "header.spice"
        # the run's netlist: a stand-in with the ring's two cells, from which the merged ring is written
        # into the run's folder (sim/ringnet.py); the decks are read as text, never simulated
        os.environ["SIGNOFF_NETLIST"] = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases",
                                                     "ring_cells_stub.spice")
        os.environ["SIGNOFF_DIR"] = tempfile.mkdtemp(prefix="vco-decks-")
        os.environ.pop("SIGNOFF_SEED", None)

    def tearDown(self):
        for k, v in self.env.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v

    def test_known_frequency_and_operating_point(self):
        f, vsn0 = vco.run_frequency(ring_waves(812.5e6, 12e-9, 0.777), 6e-9)
        self.assertAlmostEqual(f / 812.5e6, 1.0, places=6)
        self.assertEqual(vsn0, 0.777)
        f2, _ = vco.run_frequency(ring_waves(406.25e6, 14e-9), 6e-9)
        self.assertAlmostEqual(f / f2, 2.0, places=5)

    def test_no_operating_point_or_too_few_crossings_fail(self):
        with self.assertRaises(MeasureError):
            vco.run_frequency(ring_waves(812.5e6, 12e-9, start=1e-12), 6e-9)
        with self.assertRaises(MeasureError):
            vco.run_frequency(ring_waves(100e6, 12e-9), 6e-9)       # one crossing after settling

    def test_a_slower_ring_is_run_again_once_for_its_frequency(self):
        saved = vco.simulate
        stops = []

        def simulate(name, text, folder, names):
            stop = float(text.split(".tran ")[1].split()[1])
            stops.append(stop)
            return ring_waves(self.f, stop)
        vco.simulate = simulate
        try:
            self.f = 300e6                                   # cut for 600 MHz: too short, run again
            f, _, stop = vco.run_row("x", 1.8, (0, 0, "vl"), {}, 600e6)
            self.assertAlmostEqual(f / 300e6, 1.0, places=5)
            self.assertEqual(len(stops), 2)
            self.assertTrue(vco.long_enough(300e6, *vco.run_lengths(300e6 / 1.05)))
            self.assertGreater(stops[1], stops[0])
            stops.clear()
            self.f = 900e6                                   # cut for 900 MHz: once
            vco.run_row("x", 1.8, (31, 0, "vh"), {}, 900e6)
            self.assertEqual(len(stops), 1)
            stops.clear()
            self.f = 20e6                                    # far too slow even for the second cut
            with self.assertRaises(MeasureError):
                vco.run_row("x", 1.8, (0, 0, "vl"), {}, 600e6)
        finally:
            vco.simulate = saved


def fake_ops(keys, offset_pct=None):
    """Operating points of a made-up band array: the starve current in units, vsn its logarithm."""
    vl, vh = 0.6, 1.2
    ops = {}
    for code, dlsb, tag in keys:
        fr = vco.fraction_of(tag)
        units = 8 + code + dlsb + 12 * fr
        vsn = 0.62 + 0.07 * math.log(units)
        ops[(code, dlsb, tag)] = (vsn, 1.5 - vsn, vl + fr * (vh - vl))
    return ops, {"vl": vl, "vh": vh}


class TableFlow(unittest.TestCase):
    """table() with its ngspice runs replaced: the ring runs at ring_f(vsn) (times 1 + miss at one
    row), and each transient's own operating point is the op deck's vsn (plus shift at one row)."""

    def setUp(self):
        self.saved = vco.run_op, vco.run_row
        self.miss, self.shift, self.ran = {}, {}, []

        def run_op(folder, vdd, keys):
            return fake_ops(keys)

        def run_row(folder, vdd, key, levels, f_est, prefix="vco_table"):
            self.ran.append(key)
            vsn = fake_ops([key])[0][key][0]
            f = float(ring_f(vsn)) * (1 + self.miss.get(key, 0.0) / 100)
            return f, vsn + self.shift.get(key, 0.0), 15e-9
        vco.run_op, vco.run_row = run_op, run_row

    def tearDown(self):
        vco.run_op, vco.run_row = self.saved

    def test_rows_fit_and_check(self):
        got = vco.table("x", 1.8)
        self.assertEqual(len(got["rows"]), 32 * 3 + 32 * 2)
        self.assertEqual(len(got["check"]), 4)
        self.assertLess(got["worst"], 1e-3)
        checks = [(0, 0, "vl"), (31, 0, "vh"), (got["band_800"], 0, "vl"), (got["band_800"], 0, "vh")]
        fitted = [k for k in self.ran if k not in checks]
        self.assertEqual(len(fitted), vco.FIT_POINTS)
        self.assertFalse(set(fitted) & set(checks))         # no check row is a fit point
        for code, dlsb, v, f in got["rows"]:
            key = next(k for k in fake_ops(vco.op_rows())[0] if k[:2] == (code, dlsb)
                       and abs(fake_ops([k])[0][k][2] - v) < 1e-12)
            self.assertAlmostEqual(f / float(ring_f(fake_ops([key])[0][key][0])), 1.0, places=6)
        self.assertTrue(any(n.startswith("check band 0 at VL") for n in got["notes"]))
        self.assertTrue(any(n.startswith("fit: ") for n in got["notes"]))

    def test_a_check_miss_fails_with_its_notes(self):
        for key, pct, fails in (((31, 0, "vh"), 0.31, True), ((31, 0, "vh"), 0.29, False),
                                ((0, 0, "vl"), -0.31, True), ((0, 0, "vl"), -0.29, False)):
            self.miss = {key: -pct / (1 + pct / 100)}      # the transient low: the table reads pct high
            if fails:
                with self.assertRaises(vco_table.CheckMiss) as caught:
                    vco.table("x", 1.8)
                self.assertTrue(any(n.startswith("check ") for n in caught.exception.notes))
            else:
                self.assertAlmostEqual(vco.table("x", 1.8)["worst"], abs(pct), delta=0.002)

    def test_a_transient_on_other_devices_fails(self):
        self.shift = {(31, 0, "vh"): 2e-3}      # its own operating point 2 mV from the table's
        with self.assertRaises(MeasureError) as caught:
            vco.table("x", 1.8)
        self.assertIn("does not hold the table's devices", str(caught.exception))


if __name__ == "__main__":
    unittest.main()
