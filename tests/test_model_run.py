"""Tests of model/run.py: its readers, its measurements of the scenarios' events, and the model's loop
(Icarus) on known answers. The parameter set is tests/cases/model_params_tt/."""
import importlib.util
import os
import re
import shutil
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "model_params_tt")
SPEC = importlib.util.spec_from_file_location("model_run", os.path.join(ROOT, "model", "run.py"))
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


HEAD = "0 scenario coldstart\n0 n 16\n0 t_ref 2.0e-08\n"


def most_margin(target):
    """The band (dlsb 0) whose window holds target with the most margin, read straight from the committed
    tuning.csv's lowest and highest vctrl of each code: the known answer of the preset's choice."""
    import csv
    ends = {}
    with open(os.path.join(CASE, "tuning.csv")) as handle:
        for row in csv.DictReader(handle):
            if int(row["dlsb"]) == 0:
                ends.setdefault(int(row["code"]), []).append((float(row["vctrl_v"]), float(row["f_hz"])))
    best = max(ends, key=lambda c: min(target - min(ends[c])[1], max(ends[c])[1] - target))
    return best


class Folder(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.dir)


class ParamsReader(Folder):
    def params_text(self, drop=None, change=None):
        with open(os.path.join(CASE, "params.txt")) as handle:
            lines = handle.read().splitlines()
        out = []
        for line in lines:
            key = line.split("#")[0].split()[:1]
            if key and key[0] == drop:
                continue
            if key and change and key[0] == change[0]:
                line = f"{key[0]} {change[1]}"
            out.append(line)
        return "\n".join(out) + "\n"

    def test_reads_the_committed_set(self):
        got = run.read_params(os.path.join(CASE, "params.txt"))
        self.assertEqual(got["corner"], "tt")
        self.assertAlmostEqual(got["f_ref"], 50e6)
        self.assertTrue(set(run.KEYS) <= set(got))

    def test_missing_key_fails(self):
        path = write(self.dir, "p.txt", self.params_text(drop="dz"))
        with self.assertRaisesRegex(run.ModelError, "missing.*dz"):
            run.read_params(path)

    def test_garbled_value_fails(self):
        path = write(self.dir, "p.txt", self.params_text(change=("tau", "1.0x")))
        with self.assertRaisesRegex(run.ModelError, "tau = .* is not a number"):
            run.read_params(path)

    def test_repeated_key_fails(self):
        path = write(self.dir, "p.txt", self.params_text() + "gm1 1e-6\n")
        with self.assertRaisesRegex(run.ModelError, "twice"):
            run.read_params(path)

    def test_extra_words_fail(self):
        path = write(self.dir, "p.txt", self.params_text(change=("r1", "18e3 ohm")))
        with self.assertRaisesRegex(run.ModelError, "name value"):
            run.read_params(path)

    def test_comment_and_extra_key_are_fine(self):
        path = write(self.dir, "p.txt", self.params_text() + "# a comment\nextra_key 3   # added by a writer\n")
        self.assertIn("dz", run.read_params(path))

    def test_missing_file_fails(self):
        with self.assertRaises(run.ModelError):
            run.read_params(os.path.join(self.dir, "none.txt"))


class TuningReader(Folder):
    def setUp(self):
        super().setUp()
        self.params = run.read_params(os.path.join(CASE, "params.txt"))
        with open(os.path.join(CASE, "tuning.csv")) as handle:
            self.lines = handle.read().splitlines()

    def test_reads_the_committed_table(self):
        table = run.read_tuning(os.path.join(CASE, "tuning.csv"), self.params)
        self.assertEqual(len(table), 64)
        self.assertEqual(len(table[(0, 0)]), 3)

    def test_wrong_header_fails(self):
        path = write(self.dir, "t.csv", "code,dlsb,end,f_hz\n" + "\n".join(self.lines[1:]) + "\n")
        with self.assertRaisesRegex(run.ModelError, "header"):
            run.read_tuning(path, self.params)

    def test_missing_code_fails(self):
        kept = [line for line in self.lines if not line.startswith("7,0,")]
        path = write(self.dir, "t.csv", "\n".join(kept) + "\n")
        with self.assertRaisesRegex(run.ModelError, "code 7 dlsb 0"):
            run.read_tuning(path, self.params)

    def test_garbled_row_fails(self):
        path = write(self.dir, "t.csv", "\n".join(self.lines) + "\n3,0,0.7,fast\n")
        with self.assertRaisesRegex(run.ModelError, "not code"):
            run.read_tuning(path, self.params)

    def test_interpolation_and_preset(self):
        points = [(0.6, 700e6), (0.9, 760e6), (1.2, 800e6)]
        self.assertAlmostEqual(run.row_f(points, 0.75), 730e6)
        self.assertAlmostEqual(run.row_f(points, 1.35), 800e6)     # held at the end point, not extended
        self.assertAlmostEqual(run.row_f(points, 0.45), 700e6)
        self.assertAlmostEqual(run.row_f(points, 1.2), 800e6)
        self.assertAlmostEqual(run.row_f(points, 1.05), 780e6)
        table = run.read_tuning(os.path.join(CASE, "tuning.csv"), self.params)
        band, v = run.preset(table, self.params, 800e6)
        self.assertEqual(band, most_margin(800e6))
        self.assertAlmostEqual(run.row_f(table[(band, 0)], v), 800e6, delta=1e3)


class Events(Folder):
    def test_parse(self):
        path = write(self.dir, "e.txt", HEAD + "1e-7 pgood 1\n2e-6 mark ref_stop\n3e-6 lock 1\n4e-6 false_locks 3\n"
                     "4e-6 end failures=2\n")
        got = run.parse_events(path)
        self.assertEqual(got["n"], 16)
        self.assertEqual(got["failures"], 2)
        self.assertEqual(got["false_locks"], 3)
        self.assertEqual(got["events"][0], (1e-7, "pgood", 1))

    def test_false_locks_line_missing_or_wrong_fails(self):
        path = write(self.dir, "e.txt", HEAD + "1e-7 pgood 1\n4e-6 end failures=0\n")
        with self.assertRaisesRegex(run.ModelError, "no false_locks"):
            run.parse_events(path)
        path = write(self.dir, "e.txt", HEAD + "4e-6 false_locks 1\n4e-6 end failures=0\n")
        with self.assertRaisesRegex(run.ModelError, "no failure"):
            run.parse_events(path)
        path = write(self.dir, "e.txt", HEAD + "4e-6 false_locks -1\n4e-6 end failures=1\n")
        with self.assertRaisesRegex(run.ModelError, "garbled"):
            run.parse_events(path)

    def test_no_end_fails(self):
        path = write(self.dir, "e.txt", HEAD + "1e-7 pgood 1\n")
        with self.assertRaisesRegex(run.ModelError, "no end line"):
            run.parse_events(path)

    def test_garbled_fails(self):
        for bad in ("1e-7 pgood one\n", "1e-7 pgood\n", "x pgood 1\n", "1e-7 pgood 1 2\n"):
            path = write(self.dir, "e.txt", HEAD + bad + "4e-6 false_locks 0\n4e-6 end failures=0\n")
            with self.assertRaisesRegex(run.ModelError, "garbled"):
                run.parse_events(path)

    def test_line_after_end_fails(self):
        path = write(self.dir, "e.txt", HEAD + "4e-6 false_locks 0\n4e-6 end failures=0\n5e-6 lock 1\n")
        with self.assertRaisesRegex(run.ModelError, "after the end"):
            run.parse_events(path)

    def test_missing_header_fails(self):
        path = write(self.dir, "e.txt", "0 n 16\n4e-6 false_locks 0\n4e-6 end failures=0\n")
        with self.assertRaisesRegex(run.ModelError, "no scenario"):
            run.parse_events(path)


def standbys(t0, relocks):
    """Event rows of the coldstart scenario's standbys in turn from t0 (s): each 5 us long, lock falling
    0.1 us into it and rising the relock's time after its exit, the next one 3 us after that exit."""
    rows, t = [], t0
    for t_re in relocks:
        rows += [(t, "stby_req", 1), (t + 0.1e-6, "lock", 0), (t + 5e-6, "stby_req", 0), (t + 5e-6 + t_re, "lock", 1)]
        t += 8e-6
    return rows


def events(*rows, t_ref=20e-9):
    return {"events": list(rows), "t_ref": t_ref, "n": 16, "failures": 0, "false_locks": 0}


class Measures(unittest.TestCase):
    def test_lock_time_known_answer(self):
        r = events((1e-8, "lock", 0), (1e-7, "pgood", 1), (5.1e-6, "lock", 1), (6e-6, "lock", 0), (7e-6, "lock", 1))
        self.assertAlmostEqual(run.lock_time(r, "pgood", 1), 5.0e-6)

    def test_lock_time_takes_the_rise_not_the_fall(self):
        # a lock that falls at 2 us and rises at 3 us: the rise counts, not the fall
        r = events((1e-7, "pgood", 1), (1e-6, "lock", 1), (1.5e-6, "stby_req", 0), (2e-6, "lock", 0), (3e-6, "lock", 1))
        self.assertAlmostEqual(run.lock_time(r, "stby_req", 0), 1.5e-6)

    def test_lock_time_without_lock_is_none_and_without_start_fails(self):
        r = events((1e-7, "pgood", 1), (1e-6, "lock", 0))
        self.assertIsNone(run.lock_time(r, "pgood", 1))
        with self.assertRaises(run.ModelError):
            run.lock_time(r, "stby_req", 0)

    def test_lor_periods_both_orders(self):
        # the later of (lock falls, lor rises) counts, whichever comes first
        a = events((1e-6, "lock", 1), (2e-6, "ref_missing", 1), (2.04e-6, "lor", 1), (2.06e-6, "lock", 0))
        b = events((1e-6, "lock", 1), (2e-6, "ref_missing", 1), (2.04e-6, "lock", 0), (2.06e-6, "lor", 1))
        self.assertAlmostEqual(run.lor_periods(a), 3.0)
        self.assertAlmostEqual(run.lor_periods(b), 3.0)
        c = events((1e-6, "lock", 1), (2e-6, "ref_missing", 1), (2.02e-6, "lock", 0), (2.02e-6, "lor", 1))
        self.assertAlmostEqual(run.lor_periods(c), 1.0)

    def test_lor_periods_never_and_unlocked(self):
        r = events((1e-6, "lock", 1), (2e-6, "ref_missing", 1), (2.04e-6, "lock", 0))
        self.assertIsNone(run.lor_periods(r))
        r = events((1e-6, "lock", 0), (2e-6, "ref_missing", 1), (2.04e-6, "lor", 1))
        with self.assertRaisesRegex(run.ModelError, "not locked"):
            run.lor_periods(r)

    def test_code_changes(self):
        rows = [(1e-6, "band", 3), (1e-6, "dlsb", 0), (2e-6, "band", 3), (3e-6, "band", 4), (3e-6, "dlsb", 0),
                (4e-6, "dlsb", 1), (6e-6, "band", 5)]
        self.assertEqual(run.code_changes(rows, 1.5e-6, 5e-6), 2)
        self.assertEqual(run.code_changes(rows, 1.5e-6), 3)
        self.assertEqual(run.code_changes(rows, 4.5e-6, 5e-6), 0)

    def test_rises(self):
        rows = [(1e-6, "vt_lo", 0), (2e-6, "vt_lo", 1), (3e-6, "vt_lo", 1), (4e-6, "vt_lo", 0), (5e-6, "vt_lo", 1)]
        self.assertEqual(run.rises(rows, "vt_lo"), [2e-6, 5e-6])
        self.assertEqual(run.rises(rows, "vt_lo", after=2.5e-6), [5e-6])

    def test_worst_both_orders(self):
        self.assertEqual(run.worst([1.0, 3.0, 2.0]), 3.0)
        self.assertEqual(run.worst([3.0, 1.0]), 3.0)
        self.assertEqual(run.worst([1.0, 3.0]), 3.0)
        self.assertIsNone(run.worst([1.0, None]))
        with self.assertRaises(run.ModelError):
            run.worst([])

    def test_standby_spans(self):
        rows = [(1e-6, "stby_req", 1), (2e-6, "lock", 1), (3e-6, "stby_req", 0), (4e-6, "stby_req", 0),
                (5e-6, "stby_req", 1), (6e-6, "stby_req", 0), (7e-6, "stby_req", 1)]
        self.assertEqual(run.standby_spans(rows), [(1e-6, 3e-6), (5e-6, 6e-6), (7e-6, None)])
        self.assertEqual(run.standby_spans([(1e-6, "lock", 1)]), [])

    def test_coldstart_case_two_standbys(self):
        """Each standby's relock is timed from its own exit; a lock that comes only after the next standby's
        entry is not that relock's."""
        r = events((1e-7, "pgood", 1), (3e-6, "lock", 1), (4e-6, "stby_req", 1), (4.1e-6, "lock", 0),
                   (9e-6, "stby_req", 0), (10e-6, "lock", 1), (11e-6, "stby_req", 1), (11.1e-6, "lock", 0),
                   (21e-6, "stby_req", 0), (22.5e-6, "lock", 1))
        got = run.coldstart_case(r)
        self.assertAlmostEqual(got["cold"], 2.9e-6)
        self.assertAlmostEqual(got["exit"], 9e-6)
        self.assertAlmostEqual(got["relock"], 1.0e-6)
        self.assertEqual(len(got["relocks"]), 2)
        self.assertAlmostEqual(got["relocks"][1], 1.5e-6)
        # no lock between the first exit and the second entry: the first relock never came
        r = events((1e-7, "pgood", 1), (3e-6, "lock", 1), (4e-6, "stby_req", 1), (4.1e-6, "lock", 0),
                   (9e-6, "stby_req", 0), (11e-6, "stby_req", 1), (21e-6, "stby_req", 0), (22e-6, "lock", 1))
        got = run.coldstart_case(r)
        self.assertIsNone(got["relocks"][0])
        self.assertAlmostEqual(got["relocks"][1], 1e-6)
        # a second standby still held at the run's end: its relock never came
        r = events((1e-7, "pgood", 1), (3e-6, "lock", 1), (4e-6, "stby_req", 1), (9e-6, "stby_req", 0),
                   (10e-6, "lock", 1), (11e-6, "stby_req", 1))
        self.assertIsNone(run.coldstart_case(r)["relocks"][1])

    def test_kept_max(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "a.sv")
        with open(path, "w") as handle:
            handle.write("  parameter int  KEPT_MAX   = 123,\n")
        self.assertEqual(run.read_kept_max(path), 123)
        with open(path, "w") as handle:
            handle.write("  parameter int  T_RING = 8,\n")
        with self.assertRaises(run.ModelError):
            run.read_kept_max(path)
        with self.assertRaises(run.ModelError):
            run.read_kept_max(os.path.join(folder, "none.sv"))

    def test_standby_lengths_clear_of_kept_max(self):
        # KEPT_MAX 1500 periods of 20 ns: 30 us
        run.check_standby((5000.0, 10000.0), (40000.0,), 1500, 20e-9)
        with self.assertRaises(run.ModelError):
            run.check_standby((28000.0,), (), 1500, 20e-9)        # within 10 % under it
        with self.assertRaises(run.ModelError):
            run.check_standby((), (32000.0,), 1500, 20e-9)        # within 10 % over it
        with self.assertRaises(run.ModelError):
            run.check_standby((40000.0,), (), 1500, 20e-9)        # on the wrong side
        with self.assertRaises(run.ModelError):
            run.check_standby((), (10000.0,), 1500, 20e-9)

    def test_standby_args(self):
        """The coldstart scenario's standbys become model_tb's plusargs in turn; none, more than four or a
        length of zero or less is an error."""
        self.assertEqual(run.standby_args((5000.0, 70000.0)), {"stby_ns": "5000", "stby2_ns": "70000"})
        got = run.standby_args()
        self.assertEqual(list(got), ["stby_ns", "stby2_ns", "stby3_ns", "stby4_ns"][:len(run.STANDBYS_NS)])
        self.assertEqual([float(v) for v in got.values()], list(run.STANDBYS_NS))
        for bad in ((), (1.0, 2.0, 3.0, 4.0, 5.0), (5000.0, 0.0), (-1.0,)):
            with self.assertRaises(run.ModelError):
                run.standby_args(bad)

    def test_figures_from_scenarios(self):
        def cold(t_lock, t_relock, t_relock2=0.3e-6, t_relock3=0.3e-6, t_relock4=0.3e-6):
            return events((1e-7, "pgood", 1), (2e-7, "band", 9), (2e-7, "dlsb", 0), (1e-6, "vt_lo", 1),
                          (2e-6, "vt_lo", 0), (t_lock, "lock", 1),
                          *standbys(8e-6, (t_relock, t_relock2, t_relock3, t_relock4)))
        results = {"coldstart_n10": cold(4.1e-6, 1.0e-6), "coldstart_n12": cold(3.1e-6, 1.2e-6),
                   "coldstart_n14": cold(2.1e-6, 0.5e-6), "coldstart_n16": cold(3.6e-6, 0.7e-6)}
        results["lor_n16"] = events((1e-6, "lock", 1), (2e-6, "ref_missing", 1), (2.04e-6, "lor", 1),
                                    (2.06e-6, "lock", 0), (2.5e-6, "band", 4), (3e-6, "ref_back", 1), (4e-6, "lock", 1))
        results["lor_n16"]["events"].insert(0, (1e-8, "band", 3))
        for name in run.OOR_NAMES:
            results[name] = events((1e-6, "afc_err", 1))
        results["oor_high"] = events((1e-6, "afc_err", 1), (2e-6, "lock", 1), (3e-6, "lock", 0))
        got, notes = run.figures(results)
        self.assertAlmostEqual(got["coldstart_us"], 4.0)
        self.assertAlmostEqual(got["relock_us"], 1.2)
        # the relock row takes the worst of the four standbys, whichever it is
        results["coldstart_n14"] = cold(2.1e-6, 0.5e-6, 1.4e-6)
        self.assertAlmostEqual(run.figures(results)[0]["relock_us"], 1.4)
        results["coldstart_n14"] = cold(2.1e-6, 1.3e-6, 0.5e-6)
        self.assertAlmostEqual(run.figures(results)[0]["relock_us"], 1.3)
        results["coldstart_n14"] = cold(2.1e-6, 0.5e-6, t_relock4=2.6e-6)
        got, notes = run.figures(results)
        self.assertAlmostEqual(got["relock_us"], 2.6)
        # the notes give the worst under KEPT_MAX (the first three) and over it (the last) apart, each
        # the worst over N, in both orders
        self.assertIn("relock_us after the standbys under the logic's KEPT_MAX (5, 10, 35 us): worst over N 1.200 us", notes)
        self.assertIn("relock_us after the standbys over the logic's KEPT_MAX (70 us): worst over N 2.600 us", notes)
        # the notes as the model bench logs them are what docs/results.py reads for its tables
        spec = importlib.util.spec_from_file_location("results", os.path.join(ROOT, "docs", "results.py"))
        results_py = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(results_py)
        with tempfile.TemporaryDirectory() as folder:
            log = os.path.join(folder, "command.log")
            with open(log, "w") as handle:
                handle.write("".join(f"* run.py: {note}\n" for note in notes))
            self.assertEqual(results_py.relock_notes(log), {"under": ("5, 10, 35", 1.2), "over": ("70", 2.6)})
        results["coldstart_n14"] = cold(2.1e-6, 0.5e-6, t_relock3=1.45e-6, t_relock4=0.9e-6)
        got, notes = run.figures(results)
        self.assertIn("relock_us after the standbys under the logic's KEPT_MAX (5, 10, 35 us): worst over N 1.450 us", notes)
        self.assertIn("relock_us after the standbys over the logic's KEPT_MAX (70 us): worst over N 0.900 us", notes)
        results["coldstart_n14"] = cold(2.1e-6, 0.5e-6)
        # a run with one standby where the scenario has four is an error, not a pass
        one = events((1e-7, "pgood", 1), (3e-6, "lock", 1), (8e-6, "stby_req", 1), (13e-6, "stby_req", 0),
                     (14e-6, "lock", 1))
        with self.assertRaisesRegex(run.ModelError, "1 standbys in the run"):
            run.figures(dict(results, coldstart_n12=one))
        # the last relock that never came fails the row as the time-out
        late = cold(3.1e-6, 1.2e-6)
        late["events"] = late["events"][:-1]
        got, _ = run.figures(dict(results, coldstart_n12=late))
        self.assertEqual(got["relock_us"], run.T_MAX_NS / 1e3)
        got, notes = run.figures(results)
        self.assertAlmostEqual(got["lor_periods"], 3.0)
        self.assertEqual(got["lor_band_changes"], 1)
        self.assertEqual(got["standby_search_steps"], 0)
        self.assertEqual(got["oor_afc_error"], 1)
        self.assertEqual(got["oor_false_locks"], 1)
        # afc_err missing in one of them: the flag figure fails; a lock just outside the range counts
        results["oor_low"] = events((1e-6, "afc_err", 0))
        got, _ = run.figures(results)
        self.assertEqual(got["oor_afc_error"], 0)
        results["oor_low"] = events((1e-6, "afc_err", 1))
        results["oor_high_p5"] = events((4e-6, "lock", 1), (5e-6, "lock", 0), (6e-6, "lock", 1))
        got, _ = run.figures(results)
        self.assertEqual(got["oor_afc_error"], 0)
        self.assertEqual(got["oor_false_locks"], 3)
        results["oor_high_p5"] = events((1e-6, "afc_err", 1))
        # a scenario missing from the results is an error, not a pass
        del results["oor_low_p10"]
        with self.assertRaisesRegex(run.ModelError, "no oor_low_p10"):
            run.figures(results)
        results["oor_low_p10"] = events((1e-6, "afc_err", 1))
        # a cold start that never locks prints the time-out, a lower bound that fails the row
        results["coldstart_n12"] = events((1e-7, "pgood", 1), (1e-6, "afc_err", 1))
        got, notes = run.figures(results)
        self.assertEqual(got["coldstart_us"], run.T_MAX_NS / 1e3)
        self.assertTrue(any("time-out" in note for note in notes))
        self.assertEqual(got["check_failures"], 0)

    def test_a_false_lock_is_a_failing_figure_and_no_error(self):
        """A run whose lock flag the checks found off N f_ref never locked validly: its cold start and
        relock print as the time-out; another kind of failure stays an error (check_failures)."""
        def cold(t_lock):
            return events((1e-7, "pgood", 1), (t_lock, "lock", 1), *standbys(8e-6, (1e-6, 0.5e-6, 0.5e-6, 0.5e-6)))
        results = {f"coldstart_n{n}": cold(3e-6) for n in run.N_ALL}
        results["lor_n16"] = events((1e-6, "lock", 1), (2e-6, "ref_missing", 1), (2.04e-6, "lor", 1),
                                    (2.06e-6, "lock", 0), (3e-6, "ref_back", 1), (4e-6, "lock", 1))
        for name in run.OOR_NAMES:
            results[name] = events((1e-6, "afc_err", 1))
        got, _ = run.figures(results)
        self.assertAlmostEqual(got["coldstart_us"], 2.9)
        self.assertAlmostEqual(got["relock_us"], 1.0)
        # N = 14 saw the lock flag off N f_ref: its figures fail their rows, and the run is no error
        results["coldstart_n14"].update(failures=1, false_locks=2)
        got, notes = run.figures(results)
        self.assertEqual(got["coldstart_us"], run.T_MAX_NS / 1e3)
        self.assertEqual(got["relock_us"], run.T_MAX_NS / 1e3)
        self.assertEqual(got["check_failures"], 0)
        self.assertTrue(any("off N f_ref" in note for note in notes))
        # a second kind of failure in the same run stays an error
        results["coldstart_n14"].update(failures=2)
        self.assertEqual(run.figures(results)[0]["check_failures"], 1)
        # the lor run with a false lock: lor_periods fails its row
        results["coldstart_n14"].update(failures=0, false_locks=0)
        results["lor_n16"].update(failures=1, false_locks=1)
        got, _ = run.figures(results)
        self.assertEqual(got["lor_periods"], run.T_MAX_NS * 1e-9 / 20e-9)
        self.assertEqual(got["check_failures"], 0)


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed")
class ModelLoop(Folder):
    """The model's preset loop (no logic) on known answers: at lock the held voltage is zero, so the
    sampling edge sits det_delay after the locking crossing (minus det_offset / det_slope); the
    reference phase step shows at once in the phase error."""

    def step(self, params, step_s=30e-12):
        return run.phase_step(params, os.path.join(CASE, "tuning.csv"), self.dir, n=16, step_s=step_s,
                              settle_s=2.0e-6, after_s=0.6e-6)

    @staticmethod
    def split(got):
        before = [e for t, e in zip(got["times"], got["errors"]) if t < got["t_step"]]
        after = [e for t, e in zip(got["times"], got["errors"]) if t > got["t_step"]]
        return before, after

    def test_lock_point_is_det_delay(self):
        got = self.step(os.path.join(CASE, "params.txt"))
        before, after = self.split(got)
        p = run.read_params(os.path.join(CASE, "params.txt"))
        lock = -(p["det_delay"] - p["det_offset"] / p["det_slope_800"])
        for err in before[-10:]:                      # crossing minus edge: det_delay before the edge
            self.assertAlmostEqual(err, lock, delta=1e-12)
        # the reference 30 ps later: the first moved edge sees the ring's crossing 30 ps earlier
        self.assertAlmostEqual(after[0] - before[-1], -30e-12, delta=2e-12)
        # and the loop pulls it back: the error returns within 2 ps of the lock point
        self.assertAlmostEqual(after[-1], lock, delta=2e-12)

    def test_offset_moves_the_lock_point_by_offset_over_slope(self):
        with open(os.path.join(CASE, "params.txt")) as handle:
            text = handle.read()
        text = re.sub(r"^det_offset .*$", "det_offset 0.026", text, flags=re.M)
        path = write(self.dir, "params.txt", text)
        p = run.read_params(path)
        before, _ = self.split(self.step(path))
        self.assertAlmostEqual(before[-1], -(p["det_delay"] - 0.026 / p["det_slope_800"]), delta=1e-12)

    def test_locks_at_n12_too(self):
        # a steady phase error over the last periods means the ring runs at exactly 12 x f_ref; the
        # divider's ratio (10 + 2 ndiv) and the lock point do not depend on N
        got = run.phase_step(os.path.join(CASE, "params.txt"), os.path.join(CASE, "tuning.csv"), self.dir, n=12,
                             step_s=30e-12, settle_s=2.0e-6, after_s=0.3e-6)
        before, _ = self.split(got)
        p = run.read_params(os.path.join(CASE, "params.txt"))
        self.assertEqual(got["band"], most_margin(600e6))
        slope = p["det_slope_500"] + (600e6 - 500e6) / 300e6 * (p["det_slope_800"] - p["det_slope_500"])
        for err in before[-10:]:
            self.assertAlmostEqual(err, -(p["det_delay"] - p["det_offset"] / slope), delta=1e-12)

    def test_negative_step(self):
        before, after = self.split(self.step(os.path.join(CASE, "params.txt"), step_s=-30e-12))
        self.assertAlmostEqual(after[0] - before[-1], 30e-12, delta=2e-12)

    def test_step_output_garbled_or_unfinished_fails(self):
        rows = "".join(f"{k * 2e-8:.6e} 1.7e-10 0.85 8e8\n" for k in range(30))
        path = write(self.dir, "s.txt", rows + "step 3.0e-07\nend failures=0\n")
        got = run.read_step(path)
        self.assertAlmostEqual(got["errors"][0], -1.7e-10)
        self.assertEqual(got["t_step"], 3.0e-7)
        for bad in (rows + "end failures=0\n", rows + "step 3.0e-07\n", rows + "x y\nstep 3e-7\nend failures=0\n",
                    rows + "step 3.0e-07\nend failures=1\n"):
            with self.assertRaises(run.ModelError):
                run.read_step(write(self.dir, "s.txt", bad))

    def test_model_refuses_a_missing_key(self):
        with open(os.path.join(CASE, "params.txt")) as handle:
            text = "".join(line for line in handle if not line.startswith("t_ring "))
        path = write(self.dir, "params.txt", text)
        vvp = run.build(self.dir, "step_tb")
        with self.assertRaisesRegex(run.ModelError, "missing key t_ring"):
            run.simulate(vvp, {"params": path, "tuning": os.path.join(CASE, "tuning.csv"), "n": 16, "band": 3,
                               "t_step_ns": 100, "t_end_ns": 200, "out": os.path.join(self.dir, "o.txt")},
                         self.dir, "missing key")


if __name__ == "__main__":
    unittest.main()
