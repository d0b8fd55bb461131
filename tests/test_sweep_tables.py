"""benches/sweep_tables.py: a known log gives its known row, pass or fail picked right against a
minimum and a maximum, the worst picked right with unequal values in both orders, and a missing
figure, a garbled line, an error line, a run stopped mid-way and a missing log each give a failed or
not-run row (or an error), never a pass; no case is dropped from a table."""
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import sweep_tables as S  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return S.parse_log(os.path.join(CASES, name))


class SweepTables(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.limits = S.read_limits()

    def test_limits_read(self):
        self.assertEqual(self.limits["lock_freq"], ("max", 50.0, "ppm"))
        self.assertEqual(self.limits["band_overlap_mismatch"], ("min", 25.0, "%"))
        self.assertEqual(self.limits["ref_spur_mismatch"], ("max", -35.0, "dBc"))
        with self.assertRaises(S.SweepError):
            S.limit_of(self.limits, "nokit_row")
        with self.assertRaises(S.SweepError):
            S.read_limits(os.path.join(CASES, "no_such_limits.toml"))

    def test_known_log_known_row(self):
        got = S.judge_case(case("sweep_loop_n12.txt"), S.N_FIGURES, self.limits)
        self.assertEqual(got["band"], (9, 0))
        self.assertEqual(got["cells"], {"freq_err_ppm": "1.25 pass", "phase_pp_ps": "12.5 FAIL",
                                        "power_mw": "6.5 pass", "spur_dbc": "-60.25 pass",
                                        "settle_err_pct": "10.5 pass", "overshoot_err_pct": "30 FAIL"})
        self.assertEqual(got["state"], "fail")
        self.assertEqual(got["reason"], "fail: phase_pp_ps 12.5 against at most 10; overshoot_err_pct 30 against"
                         " at most 20")
        # the step's notes are notes, not figures
        self.assertNotIn("step_settle_ns", case("sweep_loop_n12.txt")["figures"])

    def test_min_and_max_limits(self):
        self.assertTrue(S.passes(25.0, "min", 25))
        self.assertFalse(S.passes(24.99, "min", 25))
        self.assertTrue(S.passes(-35.0, "max", -35))
        self.assertFalse(S.passes(-34.99, "max", -35))
        with self.assertRaises(S.SweepError):
            S.passes(1.0, "mean", 0)
        # through a row: overlap 24.5 % under its minimum 25, f_min 501 MHz over its maximum 500,
        # f_max 799.5 MHz under its minimum 800: all three fail
        got = S.judge_case(case("sweep_vco_sample.txt"), S.VCO_FIGURES, self.limits)
        self.assertEqual(got["cells"], {"overlap_min_pct": "24.5 FAIL", "f_min_mhz": "501 FAIL", "f_max_mhz": "799.5 FAIL"})
        self.assertEqual(got["state"], "fail")

    def test_worst_both_orders(self):
        for values in ([("a", 1.0), ("b", 3.0)], [("b", 3.0), ("a", 1.0)]):
            self.assertEqual(S.worst(values, "max"), ("b", 3.0))
            self.assertEqual(S.worst(values, "min"), ("a", 1.0))
        self.assertEqual(S.worst([("a", -60.0), ("b", -40.0)], "max"), ("b", -40.0))
        self.assertEqual(S.worst([("b", -40.0), ("a", -60.0)], "max"), ("b", -40.0))
        self.assertIsNone(S.worst([], "max"))
        judged = [("N = 10", S.judge_case(case("sweep_loop_n12.txt"), S.N_FIGURES, self.limits)),
                  ("N = 12", S.judge_case(case("sweep_loop_no_step.txt"), S.N_FIGURES, self.limits))]
        for order in (judged, judged[::-1]):
            w = S.worst_cells(order, S.N_FIGURES, self.limits)
            self.assertEqual(w["freq_err_ppm"], "2 (N = 12) pass")
            self.assertEqual(w["phase_pp_ps"], "12.5 (N = 10) FAIL")
            self.assertEqual(w["spur_dbc"], "-50 (N = 12) pass")
            self.assertEqual(w["settle_err_pct"], "10.5 (N = 10) pass")

    def test_missing_figure_not_measured(self):
        got = S.judge_case(case("sweep_loop_no_step.txt"), S.N_FIGURES, self.limits)
        self.assertEqual(got["state"], "fail")
        self.assertEqual(got["cells"]["settle_err_pct"], "not measured")
        self.assertEqual(got["cells"]["overshoot_err_pct"], "not measured")
        self.assertIn("the phase error still moved", got["reason"])
        self.assertEqual(got["cells"]["freq_err_ppm"], "2 pass")

    def test_garbled_lines_fail(self):
        log = case("sweep_loop_garbled.txt")
        self.assertEqual(log["figures"], {"freq_err_ppm": 2.0})
        self.assertEqual(set(log["garbled"]), {"phase_pp_ps", "spur_dbc", "power_mw"})
        got = S.judge_case(log, S.LOOP_FIGURES, self.limits)
        self.assertEqual(got["state"], "fail")
        self.assertEqual(got["cells"], {"freq_err_ppm": "2 pass", "phase_pp_ps": "garbled", "spur_dbc": "garbled"})

    def test_error_line_fails(self):
        got = S.judge_case(case("sweep_loop_error.txt"), S.N_FIGURES, self.limits)
        self.assertEqual(got["state"], "fail")
        self.assertEqual(got["reason"], "failed: pll bench: loop bench: the open-loop ring stayed 400 ppm off 700 MHz")

    def test_missing_log_and_stopped_run(self):
        self.assertIsNone(S.parse_log(os.path.join(CASES, "no_such_sweep.log")))
        got = S.judge_case(None, S.N_FIGURES, self.limits, where="x/command.log")
        self.assertEqual(got["state"], "not run")
        self.assertIn("x/command.log", got["reason"])
        stopped = S.judge_case(case("sweep_loop_stopped.txt"), S.N_FIGURES, self.limits)
        self.assertEqual(stopped["state"], "fail")
        self.assertIn("did not finish", stopped["reason"])
        said = S.judge_case(case("sweep_loop_stopped.txt"), S.N_FIGURES, self.limits, stopped="stopped at a limit")
        self.assertEqual(said["state"], "not run")
        self.assertEqual(said["reason"], "not run: stopped at a limit (its log stops mid-run)")

    def test_tables_keep_every_case(self):
        folder = tempfile.mkdtemp()
        try:
            target = os.path.join(folder, "n12", "spec", "loop", "tt")
            os.makedirs(target)
            shutil.copy(os.path.join(CASES, "sweep_loop_n12.txt"), os.path.join(target, "command.log"))
            text, ok = S.table_n(folder, self.limits)
            self.assertFalse(ok)
            rows = [line for line in text.splitlines() if line.startswith("| ")][1:]
            self.assertEqual([row.split(" | ")[0] for row in rows], ["| 10", "| 12", "| 14", "| 16", "| worst"])
            self.assertIn("not run: no log", rows[0])
            self.assertIn("| 12 | 600 | 9, 0 | 1.25 pass |", rows[1])
            self.assertIn("generated by benches/sweep_tables.py", text)
            target = os.path.join(folder, "vco", "spec", "vco", "tt_sample_2")
            os.makedirs(target)
            shutil.copy(os.path.join(CASES, "sweep_vco_sample.txt"), os.path.join(target, "command.log"))
            text, ok = S.table_mismatch(folder, self.limits, 3, stopped="stopped at a limit")
            self.assertFalse(ok)
            rows = [line for line in text.splitlines() if line.startswith("| ")][1:]
            self.assertEqual(len(rows), 4)
            self.assertIn("24.5 FAIL", rows[1])
            self.assertEqual(rows[0].count("not run: stopped at a limit"), 2)
            with self.assertRaises(S.SweepError):
                S.table_mismatch(folder, self.limits, 0)
        finally:
            shutil.rmtree(folder)

    def test_vco_table_with_worst_pairs(self):
        folder = tempfile.mkdtemp()
        try:
            for seed, pair in ((1, "band 15 to 16"), (3, "band 4 to 4 with dlsb")):
                target = os.path.join(folder, "vco", "spec", "vco", f"tt_sample_{seed}")
                os.makedirs(target)
                with open(os.path.join(CASES, "sweep_vco_sample.txt")) as handle:
                    text = handle.read()
                with open(os.path.join(target, "command.log"), "w") as handle:
                    handle.write(text.replace("band_800 = 16", f"* worst overlap: {pair}; VL = 0.6 V, VH = 1.2 V\nband_800 = 16"))
            text, ok = S.table_mismatch_vco(folder, self.limits, 3)
            self.assertFalse(ok)
            rows = [line for line in text.splitlines() if line.startswith("| ")][1:]
            self.assertEqual([row.split(" | ")[0] for row in rows], ["| 1", "| 2", "| 3", "| worst"])
            self.assertIn("| band 15 to 16 |", rows[0])
            self.assertIn("| band 4 to 4 with dlsb |", rows[2])
            self.assertIn("24.5 FAIL", rows[0])
            self.assertIn("not run: no log", rows[1])
            self.assertIn("make sweep-mismatch-vco", text)
            self.assertEqual(S.worst_pair(os.path.join(folder, "none.log")), "")
            with self.assertRaises(S.SweepError):
                S.table_mismatch_vco(folder, self.limits, 0)
        finally:
            shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main()
