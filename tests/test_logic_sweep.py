"""Tests of the logic bench's reading of its seeded scenario sweep (benches/logic.py: parse_case,
summarise, run_case, build and the sweep's settings), of the model's inputs it writes (inputs: the
parameter set with the DTC's keys merged in) and of its two deterministic parts (run_logic_tb).

Known outputs: tests/cases/logic_sweep/ holds two cases as benches/logic/sweep_tb.sv printed them in
the logic bench (seed 3 passing, seed 10 failing: a restart request lost after a reference gap), with
the one line that names the parameter file's folder shortened to the project's own path. The parser
must give their counts, seeds and first failures, and must refuse a missing, repeated or garbled
result line, a result of another seed, events that disagree with their count, and failures with no
failure line (or the reverse). The runs of tiny stand-in benches need Icarus on PATH: without it
those tests fail (a check that cannot run is no pass).
"""
import importlib.util
import os
import shutil
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "logic_sweep")
SPEC = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


PASS_TEXT = read("seed_3_pass.txt")
FAIL_TEXT = read("seed_10_fail.txt")
FAIL_FIRST = "at 12551.0 ns: restart: lock rose with the restart requested at 10441.0 ns not taken"


class KnownOutputs(unittest.TestCase):
    def test_a_passing_case(self):
        got = bench.parse_case(PASS_TEXT, 3)
        self.assertEqual(got["failures"], 0)
        self.assertIsNone(got["first"])
        self.assertEqual(got["n"], 16)
        self.assertEqual(got["kinds"], {})
        self.assertEqual(got["states"], ["locked", "pull-in", "standby", "standby", "standby"])

    def test_a_failing_case(self):
        got = bench.parse_case(FAIL_TEXT, 10)
        self.assertEqual(got["failures"], 3)
        self.assertEqual(got["n"], 14)
        self.assertEqual(got["first"], FAIL_FIRST)
        self.assertEqual(got["kinds"], {"restart": 2, "end": 1})
        self.assertEqual(got["states"], ["pull-in", "locked", "search", "pull-in", "pull-in"])

    def test_the_summary_in_both_orders(self):
        good, bad = bench.parse_case(PASS_TEXT, 3), bench.parse_case(FAIL_TEXT, 10)
        for cases in ([good, bad], [bad, good]):
            failed, notes = bench.summarise(cases)
            self.assertEqual(failed, 1)
            text = "\n".join(notes)
            self.assertIn("sweep: 2 cases (seeds 3 to 10), 10 events, 1 failed cases", text)
            self.assertIn("failed seeds: 10\n", text + "\n")
            self.assertIn(f"seed 10 (final N = 14, 3 failed checks; printed: end 1, restart 2): first {FAIL_FIRST}", text)
            self.assertIn("search 1, pull-in 4, locked 2, standby 3", text)
        failed, notes = bench.summarise([good])
        self.assertEqual(failed, 0)
        self.assertIn("failed seeds: none", "\n".join(notes))

    def test_two_failed_seeds_are_both_listed(self):
        bad = bench.parse_case(FAIL_TEXT, 10)
        other = dict(bad, seed=11)
        failed, notes = bench.summarise([other, bench.parse_case(PASS_TEXT, 3), bad])
        self.assertEqual(failed, 2)
        self.assertIn("failed seeds: 11 10", "\n".join(notes))

    def test_the_first_failure_is_the_earliest_line(self):
        fail = "  FAIL at 900.0 ns: standby: lock 1 gate_en 1 while a standby request is held (state 7)\n"
        error = ("ERROR: model/checks.sv:37: check lock_freq (lock flag off the target frequency) failed at 500.000 ns\n"
                 "       Time: 500000  Scope: sweep_tb.chk.fail\n")
        tail = "sweep_case seed=5 n=12 target_mhz=600.000 events=0 failures=2\n"
        got = bench.parse_case(error + fail + tail, 5)
        self.assertEqual(got["first"], "at 500.000 ns: checks.lock_freq: lock flag off the target frequency")
        got = bench.parse_case(fail + error + tail, 5)
        self.assertEqual(got["first"], "at 900.0 ns: standby: lock 1 gate_en 1 while a standby request is held (state 7)")
        self.assertEqual(got["kinds"], {"standby": 1, "checks.lock_freq": 1})


class BadOutputs(unittest.TestCase):
    RESULT = "sweep_case seed=3 n=16 target_mhz=800.000 events=5 failures=0"

    def refuse(self, text, seed=3):
        with self.assertRaises(bench.BenchError):
            bench.parse_case(text, seed)

    def test_the_known_output_has_the_line_replaced_below(self):
        self.assertEqual(PASS_TEXT.count(self.RESULT), 1)

    def test_no_result_line(self):
        self.refuse(PASS_TEXT.replace(self.RESULT + "\n", ""))
        self.refuse("")

    def test_two_result_lines(self):
        self.refuse(PASS_TEXT + self.RESULT + "\n")

    def test_garbled_result_lines(self):
        for bad in ("sweep_case seed=3 n=16 target_mhz=800.000 events=5 failures=",
                    "sweep_case seed=3 n=16 target_mhz=800.000 events=5 failures=two",
                    "sweep_case seed=3 n=15 target_mhz=800.000 events=5 failures=0",
                    "sweep_case seed=3 n=16 events=5 failures=0",
                    "sweep_case seed=3 n=16 target_mhz=800.000 events=5 failures=0 extra"):
            self.refuse(PASS_TEXT.replace(self.RESULT, bad))

    def test_another_seeds_result(self):
        self.refuse(PASS_TEXT, seed=4)

    def test_events_that_disagree_with_their_count(self):
        lines = PASS_TEXT.splitlines(keepends=True)
        dropped = [line for line in lines if not line.startswith("event 2 ")]
        self.refuse("".join(dropped))
        self.refuse(PASS_TEXT.replace("in locked (state 7)", "in nowhere (state 7)", 1))

    def test_failures_without_a_failure_line_and_the_reverse(self):
        self.refuse(PASS_TEXT.replace("failures=0", "failures=1"))
        self.refuse(FAIL_TEXT.replace("failures=3", "failures=0"))
        self.refuse(PASS_TEXT.replace(self.RESULT, "  FAIL at soon: end\n" + self.RESULT.replace("=0", "=1")))


class Runs(unittest.TestCase):
    """Tiny stand-ins for sweep_tb, compiled and run as the bench runs a case."""

    def setUp(self):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            self.fail("iverilog or vvp is not on PATH")
        self.dir = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.dir)

    def compile(self, body):
        src = os.path.join(self.dir, "stand_in.sv")
        with open(src, "w") as handle:
            handle.write("module stand_in;\n" + body + "\nendmodule\n")
        vvp = os.path.join(self.dir, "stand_in.vvp")
        code, out = bench.run(["iverilog", "-g2012", "-o", vvp, src], self.dir, "iverilog")
        self.assertEqual(code, 0, out)
        return vvp

    def test_a_case_with_a_result_line_is_read(self):
        vvp = self.compile('initial begin $display("sweep_case seed=9 n=10 target_mhz=500.000 events=0 failures=0");'
                           ' $finish; end')
        self.assertEqual(bench.run_case(vvp, self.dir, 9)["failures"], 0)
        self.assertTrue(os.path.isfile(os.path.join(self.dir, "sweep_9.log")))

    def test_a_case_with_no_result_line_fails(self):
        vvp = self.compile('initial begin $display("case: seed 9"); $finish; end')
        with self.assertRaisesRegex(bench.BenchError, "no sweep_case"):
            bench.run_case(vvp, self.dir, 9)

    def test_a_case_that_stops_fails(self):
        vvp = self.compile('initial $fatal(1, "model: no +tuning=FILE given");')
        with self.assertRaisesRegex(bench.BenchError, "stopped"):
            bench.run_case(vvp, self.dir, 9)

    def test_a_case_over_its_time_out_fails(self):
        vvp = self.compile("initial forever #1;")
        with mock.patch.object(bench, "CASE_TIMEOUT", 2):
            with self.assertRaisesRegex(bench.BenchError, "time-out"):
                bench.run_case(vvp, self.dir, 9)

    def test_a_build_error_fails(self):
        src = os.path.join(self.dir, "broken_tb.sv")
        with open(src, "w") as handle:
            handle.write("module broken_tb;\n  initial begin\nendmodule\n")
        with self.assertRaisesRegex(bench.BenchError, "iverilog failed"):
            bench.build(src, "broken_tb", self.dir)
        with self.assertRaisesRegex(bench.BenchError, "missing"):
            bench.build(os.path.join(self.dir, "nothing_tb.sv"), "nothing_tb", self.dir)


class Inputs(unittest.TestCase):
    """The model's inputs (benches/logic.py inputs): the committed parameter set with the DTC's table, the
    DTC's and the comparator's keys merged from the table's folder where the set lacks them."""

    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.dir)

    def folder(self, name, files):
        path = os.path.join(self.dir, name)
        os.makedirs(path)
        for file, text in files.items():
            with open(os.path.join(path, file), "w") as handle:
                handle.write(text)
        return path

    def test_the_committed_sets_merge(self):
        args = bench.inputs(self.dir)
        self.assertEqual([a.split("=", 1)[0] for a in args], ["+params", "+tuning", "+dtc"])
        merged = args[0].split("=", 1)[1]
        self.assertEqual(merged, os.path.join(self.dir, "params_dtc.txt"))
        keys = bench.read_keys(merged)
        main = bench.read_keys(os.path.join(bench.PARAMS, "params.txt"))
        self.assertEqual({k: keys[k] for k in main}, main)
        self.assertEqual(keys["dtc_lsb"], "1.34777e-12")
        self.assertEqual(keys["cmp_t"], "9.45205e-10")
        self.assertTrue(args[2].endswith(os.path.join("model_dtc_tt", "dtc.csv")))

    def test_each_run_merges_its_own_dtc(self):
        runs = bench.run_args(self.dir)
        self.assertEqual(sorted(runs), sorted(bench.PARTS))
        for name, _, dtc in bench.RUNS:
            merged = runs[name][0].split("=", 1)[1]
            self.assertEqual(merged, os.path.join(self.dir, f"params_{os.path.basename(dtc)}.txt"))
            self.assertTrue(runs[name][2].endswith(os.path.join(os.path.basename(dtc), "dtc.csv")))
        linear = bench.read_keys(runs["ssc_linear"][0].split("=", 1)[1])
        measured = bench.read_keys(runs["ssc"][0].split("=", 1)[1])
        self.assertEqual((linear["dtc_lsb"], linear["dtc_d0"]), ("1.35e-12", "5e-10"))
        self.assertEqual((measured["dtc_lsb"], measured["dtc_d0"]), ("1.34777e-12", "3.90046e-09"))
        self.assertEqual(runs["int"][0], runs["ssc"][0])          # one table, one merged file
        self.assertNotEqual(runs["ssc"][0], runs["ssc_linear"][0])

    def test_a_set_that_holds_the_keys_is_used_as_it_is(self):
        params = self.folder("p", {"params.txt": "f_ref 5e7\n" + "".join(f"{k} 1\n" for k in bench.SSC_KEYS),
                                   "tuning.csv": "x\n"})
        dtc = self.folder("d", {"dtc.csv": "code,delay_s\n"})
        args = bench.inputs(self.dir, params, dtc)
        self.assertEqual(args[0], "+params=" + os.path.join(params, "params.txt"))
        self.assertFalse(os.path.exists(os.path.join(self.dir, "params_dtc.txt")))

    def test_missing_keys_and_files_fail(self):
        params = self.folder("p", {"params.txt": "f_ref 5e7\n", "tuning.csv": "x\n"})
        short = self.folder("d", {"dtc.csv": "code,delay_s\n", "params.txt": "dtc_lsb 2e-12\ncmp_t 3e-10\n"})
        with self.assertRaisesRegex(bench.BenchError, "dtc_d0, dtc_codes, cmp_offset"):
            bench.inputs(self.dir, params, short)
        bare = self.folder("e", {"dtc.csv": "code,delay_s\n"})
        with self.assertRaisesRegex(bench.BenchError, "in neither"):
            bench.inputs(self.dir, params, bare)
        with self.assertRaisesRegex(bench.BenchError, "missing"):
            bench.inputs(self.dir, params, self.folder("f", {}))

    def test_a_garbled_line_fails(self):
        params = self.folder("p", {"params.txt": "f_ref 5e7 Hz\n", "tuning.csv": "x\n"})
        with self.assertRaisesRegex(bench.BenchError, "line 1"):
            bench.inputs(self.dir, params)


class DeterministicParts(unittest.TestCase):
    """The deterministic run's parts (run_logic_tb) with tiny stand-ins for logic_tb."""

    def setUp(self):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            self.fail("iverilog or vvp is not on PATH")
        self.dir = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.dir)

    def compile(self, body):
        src = os.path.join(self.dir, "stand_in.sv")
        with open(src, "w") as handle:
            handle.write("module stand_in;\n" + body + "\nendmodule\n")
        vvp = os.path.join(self.dir, "stand_in.vvp")
        code, out = bench.run(["iverilog", "-g2012", "-o", vvp, src], self.dir, "iverilog")
        self.assertEqual(code, 0, out)
        return vvp

    def test_a_part_is_read_with_its_plusarg(self):
        vvp = self.compile('string p; initial begin if (!$value$plusargs("part=%s", p)) p = "none";'
                           ' $display("case x_%s: FAIL (y)", p); $display("failures = %0d", p == "ssc" ? 3 : 1); $finish; end')
        failures, cases, _ = bench.run_logic_tb(vvp, self.dir, "ssc", [])
        self.assertEqual((failures, cases), (3, ["case x_ssc: FAIL (y)"]))
        self.assertTrue(os.path.isfile(os.path.join(self.dir, "logic_tb_ssc.log")))
        self.assertIn("vvp logic_tb ssc", bench.CPU)
        self.assertEqual(bench.run_logic_tb(vvp, self.dir, "int", [])[0], 1)

    def test_a_part_without_its_figure_or_that_stops_fails(self):
        vvp = self.compile('initial begin $display("case x: pass"); $finish; end')
        with self.assertRaisesRegex(bench.BenchError, "failures = N"):
            bench.run_logic_tb(vvp, self.dir, "int", [])
        vvp = self.compile('initial $fatal(1, "model: no +dtc");')
        with self.assertRaisesRegex(bench.BenchError, "stopped"):
            bench.run_logic_tb(vvp, self.dir, "ssc", [])


class Settings(unittest.TestCase):
    def test_the_width_and_the_count(self):
        with mock.patch.dict(os.environ, {}, clear=False):
            os.environ.pop("LOGIC_SWEEP_WIDTH", None)
            os.environ.pop("LOGIC_SWEEP_CASES", None)
            self.assertEqual(bench.width(), 4)
            self.assertEqual(bench.case_count(), bench.SWEEP_CASES)
        with mock.patch.dict(os.environ, {"LOGIC_SWEEP_WIDTH": "2", "LOGIC_SWEEP_CASES": "12"}):
            self.assertEqual((bench.width(), bench.case_count()), (2, 12))

    def test_garbled_settings_fail(self):
        for name, value in (("LOGIC_SWEEP_WIDTH", "5"), ("LOGIC_SWEEP_WIDTH", "0"), ("LOGIC_SWEEP_WIDTH", "two"),
                            ("LOGIC_SWEEP_CASES", "0"), ("LOGIC_SWEEP_CASES", "-3"), ("LOGIC_SWEEP_CASES", "")):
            with mock.patch.dict(os.environ, {name: value}):
                with self.assertRaises(bench.BenchError, msg=f"{name}={value!r}"):
                    bench.width() if name == "LOGIC_SWEEP_WIDTH" else bench.case_count()


if __name__ == "__main__":
    unittest.main()
