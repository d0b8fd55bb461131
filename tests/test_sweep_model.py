"""Tests of model/sweep.py: what the model's sweep measures and judges in each case, its worst, its
limits and its record. The events files are tests/cases/sweep_model/ (its README gives their times)."""
import importlib.util
import math
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "sweep_model")
sys.path.insert(0, os.path.join(ROOT, "model"))
SPEC = importlib.util.spec_from_file_location("model_sweep", os.path.join(ROOT, "model", "sweep.py"))
sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep)

LIMITS = {"cold_start": 5.0, "relock": 1.5}
KEPT = 300


def case(name):
    return os.path.join(CASES, name)


class Folder(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.dir)

    def write(self, name, text):
        path = os.path.join(self.dir, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path


class KnownTimes(unittest.TestCase):
    def test_short_standby(self):
        got = sweep.judge(case("short_stby.events"), 5.0, LIMITS, KEPT)
        # pgood 0.100 us, lock 4.670 us; exit 10.671 us, relock 11.510 us
        self.assertAlmostEqual(got["cold_us"], 4.570, places=6)
        self.assertAlmostEqual(got["relock_us"], 0.839, places=6)
        self.assertIs(got["helper"], False)
        self.assertEqual(got["reasons"], [])
        self.assertTrue(sweep.passed(got))

    def test_long_standby_goes_through_the_helper(self):
        got = sweep.judge(case("long_stby.events"), 20.0, LIMITS, KEPT)
        self.assertAlmostEqual(got["cold_us"], 4.560, places=6)
        self.assertAlmostEqual(got["relock_us"], 1.199, places=6)   # exit 25.661 us, lock 26.860 us
        self.assertIs(got["helper"], True)
        self.assertTrue(sweep.passed(got))

    def test_wrong_wake_path_fails(self):
        # a KEPT_MAX of 2000 periods (40 us) makes the 20 us standby a short one: the helper is then wrong
        got = sweep.judge(case("long_stby.events"), 20.0, LIMITS, 2000)
        self.assertFalse(got["items"]["wake_path"])
        self.assertFalse(sweep.passed(got))
        got = sweep.judge(case("short_stby.events"), 5.0, LIMITS, 100)   # 5 us is then a long standby
        self.assertFalse(got["items"]["wake_path"])

    def test_limits_judged_as_max(self):
        got = sweep.judge(case("short_stby.events"), 5.0, {"cold_start": 4.5, "relock": 1.5}, KEPT)
        self.assertFalse(got["items"]["cold_start"])
        self.assertTrue(got["items"]["relock"])
        self.assertFalse(sweep.passed(got))
        got = sweep.judge(case("short_stby.events"), 5.0, {"cold_start": 5.0, "relock": 0.8}, KEPT)
        self.assertTrue(got["items"]["cold_start"])
        self.assertFalse(got["items"]["relock"])
        self.assertFalse(sweep.passed(got))

    def test_standby_not_as_asked_fails(self):
        got = sweep.judge(case("short_stby.events"), 0.5, LIMITS, KEPT)
        self.assertFalse(sweep.passed(got))


class Invariants(Folder):
    def edited(self, extra, drop=None):
        with open(case("short_stby.events")) as handle:
            lines = handle.read().splitlines()
        end = lines.pop()
        lines = [line for line in lines if line != drop]
        return self.write("edited.events", "\n".join(lines + extra + [end]) + "\n")

    def test_band_change_after_standby(self):
        got = sweep.judge(self.edited(["1.200000e-05 band 13"]), 5.0, LIMITS, KEPT)
        self.assertFalse(got["items"]["band_kept"])
        self.assertFalse(got["items"]["no_search"])
        self.assertFalse(sweep.passed(got))

    def test_search_step_after_exit(self):
        got = sweep.judge(self.edited(["1.200000e-05 vt_lo 1", "1.202000e-05 vt_lo 0"]), 5.0, LIMITS, KEPT)
        self.assertFalse(got["items"]["no_search"])
        self.assertTrue(got["items"]["band_kept"])

    def test_lock_falls_after_relock(self):
        got = sweep.judge(self.edited(["1.200000e-05 lock 0"]), 5.0, LIMITS, KEPT)
        self.assertFalse(got["items"]["lock_held"])

    def test_afc_err_and_lor(self):
        got = sweep.judge(self.edited(["1.200000e-05 afc_err 1"]), 5.0, LIMITS, KEPT)
        self.assertFalse(got["items"]["no_afc_err"])
        got = sweep.judge(self.edited(["1.200000e-05 lor 1"]), 5.0, LIMITS, KEPT)
        self.assertFalse(got["items"]["no_lor"])

    def test_failed_assertion(self):
        with open(case("short_stby.events")) as handle:
            text = handle.read().replace("end failures=0", "end failures=2")
        log = self.write("run.log", "ERROR: /x/model/checks.sv:52: check lock_freq (lock flag off the target"
                         " frequency) failed at 4700.000 ns\n")
        got = sweep.judge(self.write("f.events", text), 5.0, LIMITS, KEPT, log)
        self.assertFalse(got["items"]["checks"])
        self.assertIn("lock_freq", " ".join(got["reasons"]))
        self.assertFalse(sweep.passed(got))


class NeverAPass(Folder):
    def test_missing_events(self):
        got = sweep.judge(os.path.join(self.dir, "none.events"), 5.0, LIMITS, KEPT)
        self.assertFalse(sweep.passed(got))
        self.assertIsNone(got["cold_us"])
        self.assertEqual(sweep.show_time(got["cold_us"], got["cold_note"]), "not measured")

    def test_garbled_events(self):
        got = sweep.judge(case("garbled.events"), 5.0, LIMITS, KEPT)
        self.assertFalse(sweep.passed(got))
        self.assertIn("garbled", got["reasons"][0])

    def test_no_end_line(self):
        with open(case("short_stby.events")) as handle:
            text = handle.read().rsplit("\n", 2)[0] + "\n"
        got = sweep.judge(self.write("cut.events", text), 5.0, LIMITS, KEPT)
        self.assertFalse(sweep.passed(got))

    def test_never_locks(self):
        got = sweep.judge(case("no_lock.events"), 5.0, LIMITS, KEPT)
        self.assertFalse(sweep.passed(got))
        self.assertFalse(got["items"]["cold_start"])
        self.assertEqual(got["cold_note"], "time-out")
        self.assertEqual(sweep.show_time(got["cold_us"], got["cold_note"]), "> 20 (time-out)")
        self.assertIn("lower bound", " ".join(got["reasons"]))

    def test_meets_max(self):
        self.assertTrue(sweep.meets_max(1.5, 1.5))
        self.assertTrue(sweep.meets_max(1.49, 1.5))
        self.assertFalse(sweep.meets_max(1.51, 1.5))
        self.assertFalse(sweep.meets_max(None, 1.5))
        self.assertFalse(sweep.meets_max(math.nan, 1.5))


class Worst(unittest.TestCase):
    def test_both_orders(self):
        a, b = {"cold_us": 4.5, "k": 0}, {"cold_us": 4.9, "k": 1}
        self.assertEqual(sweep.pick_worst([a, b], "cold_us"), (4.9, b))
        self.assertEqual(sweep.pick_worst([b, a], "cold_us"), (4.9, b))

    def test_none_is_worst_in_both_orders(self):
        a, b = {"cold_us": 9.0, "k": 0}, {"cold_us": None, "k": 1}
        self.assertEqual(sweep.pick_worst([a, b], "cold_us"), (None, b))
        self.assertEqual(sweep.pick_worst([b, a], "cold_us"), (None, b))

    def test_tie_takes_the_first(self):
        a, b = {"cold_us": 4.0, "k": 0}, {"cold_us": 4.0, "k": 1}
        self.assertIs(sweep.pick_worst([a, b], "cold_us")[1], a)

    def test_empty_fails(self):
        with self.assertRaises(sweep.SweepError):
            sweep.pick_worst([], "cold_us")


class Inputs(Folder):
    def test_limits_read_not_typed(self):
        self.assertEqual(sweep.read_limits(case("limits.toml")), {"cold_start": 4.5, "relock": 1.0})

    def test_limits_missing_row_or_max(self):
        with open(case("limits.toml")) as handle:
            text = handle.read()
        with self.assertRaises(sweep.SweepError):
            sweep.read_limits(self.write("a.toml", text.replace("model.relock_us", "model.other_us")))
        with self.assertRaises(sweep.SweepError):
            sweep.read_limits(self.write("b.toml", text.replace("max = 1.0", "min = 1.0")))
        with self.assertRaises(sweep.SweepError):
            sweep.read_limits(self.write("c.toml", text + "\n[[spec\n"))
        with self.assertRaises(sweep.SweepError):
            sweep.read_limits(os.path.join(self.dir, "none.toml"))

    def test_standby_clear_of_kept_max(self):
        sweep.check_standby((0.5, 5.0, 20.0), 300, 20e-9)
        sweep.check_standby((0.5, 5.0, 20.0, 35.0), 1500, 20e-9)
        with self.assertRaises(sweep.SweepError):
            sweep.check_standby((6.2,), 300, 20e-9)
        with self.assertRaises(sweep.SweepError):
            sweep.check_standby((5.8,), 300, 20e-9)

    def test_cases(self):
        plan = sweep.cases()
        self.assertEqual(len(plan), len(sweep.CORNERS) * 4 * len(sweep.STANDBY_US) * sweep.PHASES)
        names = {(c["corner"], c["name"]) for c in plan}
        self.assertEqual(len(names), len(plan))
        first = [c for c in plan if c["k"] == 0 and c["n"] == 16][0]
        self.assertEqual(first["seed"], 14)
        self.assertEqual(first["phase"], 0.0)

    def test_parameter_set_of_another_corner_fails(self):
        sets = sweep.load_sets({"tt": os.path.join(ROOT, "tests", "cases", "model_params_tt"),
                                "ss_hot": os.path.join(ROOT, "tests", "cases", "model_params_tt")})
        self.assertIsNone(sets["tt"][4])
        self.assertIn("not ss_hot", sets["ss_hot"][4])
        self.assertIn("no parameter set", sets["ff_cold"][4])
        self.assertIsNone(sets["tt"][5])      # without --dtc no DTC table is read


class DtcSets(Folder):
    """--dtc: each set's dtc.csv and the DTC's keys in its params.txt, else the set can't be used."""
    def set_folder(self, with_keys=True, with_table=True, table_text=None):
        tt = os.path.join(ROOT, "tests", "cases", "model_params_tt")
        dtc = os.path.join(ROOT, "tests", "cases", "model_dtc_tt")
        with open(os.path.join(tt, "params.txt")) as handle:
            text = handle.read()
        if with_keys:
            with open(os.path.join(dtc, "params.txt")) as handle:
                text += "".join(line for line in handle if line.split()[:1]
                                and line.split()[0] in sweep.run.SSC_KEYS)
        self.write("params.txt", text)
        shutil.copy(os.path.join(tt, "tuning.csv"), os.path.join(self.dir, "tuning.csv"))
        if table_text is not None:
            self.write("dtc.csv", table_text)
        elif with_table:
            shutil.copy(os.path.join(dtc, "dtc.csv"), os.path.join(self.dir, "dtc.csv"))
        return self.dir

    def test_table_and_keys_read(self):
        sets = sweep.load_sets({"tt": self.set_folder()}, dtc=True)
        self.assertIsNone(sets["tt"][4])
        self.assertEqual(sets["tt"][5], os.path.join(self.dir, "dtc.csv"))

    def test_missing_table_fails_the_set(self):
        sets = sweep.load_sets({"tt": self.set_folder(with_table=False)}, dtc=True)
        self.assertIsNone(sets["tt"][2])
        self.assertIn("dtc.csv", sets["tt"][4])

    def test_garbled_table_fails_the_set(self):
        sets = sweep.load_sets({"tt": self.set_folder(table_text="code,rise_s,fall_s\n0,abc,1e-9\n")}, dtc=True)
        self.assertIsNone(sets["tt"][2])
        self.assertIn("parameter set", sets["tt"][4])

    def test_missing_keys_fail_the_set(self):
        sets = sweep.load_sets({"tt": self.set_folder(with_keys=False)}, dtc=True)
        self.assertIsNone(sets["tt"][2])
        self.assertIn("the DTC's keys", sets["tt"][4])

    def test_case_runs_with_the_table(self):
        """run_case hands the set's table to the scenario (+dtc), and none without --dtc."""
        seen = []

        def fake_simulate(vvp, args, folder, what):
            seen.append(dict(args))
            raise sweep.run.ModelError("no simulation in this test")
        plan = sweep.cases(corners=("tt",), phases=1, standby_us=(5.0,))[:1]
        saved = sweep.run.simulate
        sweep.run.simulate = fake_simulate
        try:
            for dtc in (True, False):
                sets = sweep.load_sets({"tt": self.set_folder()}, dtc=dtc)
                result = sweep.run_case("none.vvp", plan[0], sets, os.path.join(self.dir, "runs"), LIMITS, KEPT)
                self.assertFalse(sweep.passed(result))
                self.assertIn("simulation", result["reasons"][0])
        finally:
            sweep.run.simulate = saved
        self.assertEqual(seen[0].get("dtc"), os.path.join(self.dir, "dtc.csv"))
        self.assertNotIn("dtc", seen[1])


class Record(unittest.TestCase):
    def test_every_case_and_every_failure(self):
        good = dict(sweep.cases(corners=("tt",), phases=1, standby_us=(5.0,))[0])
        good.update(sweep.judge(case("short_stby.events"), 5.0, LIMITS, KEPT))
        bad = dict(sweep.cases(corners=("tt",), phases=2, standby_us=(5.0,))[1])
        bad.update(sweep.judge(case("no_lock.events"), 5.0, LIMITS, KEPT))
        missing = dict(bad, n=12, reasons=[f"parameter set: cannot read {ROOT}/x/params.txt"])
        meta = {"command": "make sweep-model", "commit": "abc1234", "tree": "", "date": "2026-12-20 00:00 UTC",
                "simulator": "vvp 13", "elapsed": "1 minute", "jobs": 3,
                "sources": {c: "test" for c in sweep.CORNERS}}
        text = sweep.report([good, bad, missing], meta, LIMITS, KEPT)
        self.assertIn("generated by model/sweep.py", text)
        self.assertIn("The DTC is left out", text)
        with_dtc = sweep.report([good, bad, missing], dict(meta, dtc=True, command="make sweep-model-dtc"), LIMITS, KEPT)
        self.assertIn("with the DTC in the reference path", with_dtc.splitlines()[0])
        self.assertIn("(make sweep-model-dtc)", with_dtc)
        self.assertNotIn("The DTC is left out", with_dtc)
        self.assertIn("abc1234", text)
        self.assertIn("1 of 3 cases passed", text)
        self.assertIn("> 20 (time-out)", text)
        every = text.split("## Every case")[1]
        self.assertEqual(every.count("| tt |"), 3)
        failed = text.split("## Failed cases")[1].split("## Every case")[0]
        self.assertEqual(failed.count("| tt, N ="), 2)
        self.assertNotIn(ROOT, text)


if __name__ == "__main__":
    unittest.main()
