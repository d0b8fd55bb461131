"""Tests of the real-number model's blocks on known answers (Icarus): the ring's frequency outside its
measured window, the helper's up and down dead zones and currents apart, and the output path
(ringbuf, clkgate, outbuf) with the gate checks of model/checks.sv. Benches: tests/cases/*_tb.sv."""
import csv
import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
CASES = os.path.join(ROOT, "tests", "cases")
TUNING = os.path.join(CASES, "model_params_tt", "tuning.csv")
FAULT = os.path.join(ROOT, "tests", "faults", "model_gate_no_retiming.patch")


def build_and_run(folder, top, sources, *plusargs):
    """Compile top from sources and run it; returns its output. A build error or a run without its
    `done`/`failures` line fails the test."""
    vvp = os.path.join(folder, top + ".vvp")
    got = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", vvp] + sources,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if got.returncode != 0:
        raise AssertionError(f"iverilog failed:\n{got.stdout}")
    got = subprocess.run(["vvp", "-n", vvp] + list(plusargs), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                         text=True, timeout=300)
    return got.returncode, got.stdout


def figure(text, name, kind=int):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if not found:
        raise AssertionError(f"no `{name} = ...` line in:\n{text[-2000:]}")
    return kind(found[-1])


def table_rows(path):
    rows = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            rows.setdefault((int(row["code"]), int(row["dlsb"])), []).append((float(row["vctrl_v"]), float(row["f_hz"])))
    return {k: sorted(v) for k, v in rows.items()}


def held_f(points, v):
    """Piecewise linear through the points, the end points' f outside them (the expected law)."""
    if v <= points[0][0]:
        return points[0][1]
    if v >= points[-1][0]:
        return points[-1][1]
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v <= v1:
            return f0 + (v - v0) / (v1 - v0) * (f1 - f0)
    raise AssertionError("unreachable")


class Folder(unittest.TestCase):
    """A test folder. Icarus missing is an error of the test, never a skip: a check that can't run fails."""
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.dir)


class RingOutsideWindow(Folder):
    """f is held at the table's end points outside [VL, VH], never extended along the end segments."""

    def ring(self, tuning):
        return build_and_run(self.dir, "ring_hold_tb", [os.path.join(CASES, "ring_hold_tb.sv"),
                                                        os.path.join(MODEL, "ring.sv")], f"+tuning={tuning}")

    def test_held_at_the_end_points(self):
        code, out = self.ring(TUNING)
        self.assertEqual(code, 0, out)
        self.assertIn("done", out)
        rows = table_rows(TUNING)
        lines = re.findall(r"^f (\d+) (\d) (\S+) (\S+)$", out, re.M)
        self.assertEqual(len(lines), 48)
        for c, d, v, f in lines:
            c, d, v, f = int(c), int(d), float(v), float(f)
            base = held_f(rows[(c, 0)], v)
            if d == 0:
                want = base
            else:
                # the dlsb step at its measured points, interpolated between them, held outside
                steps = [(vv, ff - held_f(rows[(c, 0)], vv)) for vv, ff in rows[(c, 1)]]
                want = base + held_f(steps, v)
            self.assertAlmostEqual(f / want, 1.0, delta=1e-6, msg=f"code {c} dlsb {d} at {v} V")
        # the known answers typed from the table: band 11 at VH and 0.3 V above it, at VL and below
        got = {(int(c), int(d), float(v)): float(f) for c, d, v, f in lines}
        self.assertAlmostEqual(got[(11, 0, 1.5)], 8.589235e8, delta=1e3)
        self.assertAlmostEqual(got[(11, 0, 1.8)], 8.589235e8, delta=1e3)
        self.assertAlmostEqual(got[(11, 0, 0.3)], 7.551277e8, delta=1e3)
        self.assertAlmostEqual(got[(11, 1, 1.5)], 8.892971e8, delta=1e3)
        self.assertAlmostEqual(got[(0, 0, 0.0)], 3.738391e8, delta=1e3)
        # inside the window: the straight line between the two points around 0.75 V
        self.assertAlmostEqual(got[(0, 0, 0.75)], 3.738391e8 + (0.75 - 0.60138) / (0.90104 - 0.60138)
                               * (4.240628e8 - 3.738391e8), delta=1e3)

    def test_a_missing_code_fails(self):
        with open(TUNING) as handle:
            kept = [line for line in handle if not line.startswith("7,0,")]
        path = os.path.join(self.dir, "t.csv")
        with open(path, "w") as handle:
            handle.writelines(kept)
        code, out = self.ring(path)
        self.assertNotEqual(code, 0)
        self.assertIn("code 7 dlsb 0", out)


class HelperUpAndDown(Folder):
    """pfd_dz's up pulse is |dt| - dz_up wide and its dn pulse |dt| - dz_dn; fll_cp sources i_fll_up and
    sinks i_fll_dn: each in both orders of unequal values, so that a swap shows."""

    def helper(self, dz_up, dz_dn, i_up, i_dn, gap_up=0.0, gap_dn=0.0):
        code, out = build_and_run(self.dir, "helper_model_tb",
                                  [os.path.join(CASES, "helper_model_tb.sv"), os.path.join(MODEL, "pfd_dz.sv"),
                                   os.path.join(MODEL, "fll_cp.sv")],
                                  f"+dz_up_ns={dz_up}", f"+dz_dn_ns={dz_dn}", f"+i_up_ua={i_up}", f"+i_dn_ua={i_dn}",
                                  f"+gap_up_ns={gap_up}", f"+gap_dn_ns={gap_dn}")
        self.assertEqual(code, 0, out)
        self.assertIn("done", out)
        return {k: float(v) for k, v in
                re.findall(r"^(up_ns|dn_ns|i_up_a|i_dn_a|mid_up_ns|mid_dn_ns) (\S+)$", out, re.M)}

    def test_both_orders(self):
        for dz_up, dz_dn, i_up, i_dn in ((1.0, 1.6, 30.0, 45.0), (1.6, 1.0, 45.0, 30.0)):
            got = self.helper(dz_up, dz_dn, i_up, i_dn)
            self.assertAlmostEqual(got["up_ns"], 3.0 - dz_up, delta=0.002)
            self.assertAlmostEqual(got["dn_ns"], 3.0 - dz_dn, delta=0.002)
            self.assertAlmostEqual(got["i_up_a"], i_up * 1e-6, delta=1e-9)
            self.assertAlmostEqual(got["i_dn_a"], -i_dn * 1e-6, delta=1e-9)

    def test_the_gap_drops_narrow_pulses_and_keeps_wide_ones_whole(self):
        """A pulse of 0.2 ns (in the fit's measure) passes whole under a 0.1 ns gap and not under a
        0.3 ns one; the 3 ns offsets' pulses keep their widths; the two sides' gaps in both orders."""
        for gap_up, gap_dn in ((0.1, 0.3), (0.3, 0.1)):
            got = self.helper(1.2, 1.5, 40.0, 40.0, gap_up, gap_dn)
            self.assertAlmostEqual(got["up_ns"], 3.0 - 1.2, delta=0.002)
            self.assertAlmostEqual(got["dn_ns"], 3.0 - 1.5, delta=0.002)
            self.assertAlmostEqual(got["mid_up_ns"], 0.2 if gap_up < 0.2 else 0.0, delta=0.002)
            self.assertAlmostEqual(got["mid_dn_ns"], 0.2 if gap_dn < 0.2 else 0.0, delta=0.002)


class VtswHold(Folder):
    """vtsw's hold into the loop filter: C1 charges through R1 + r_sw, vctrl stands on the divider
    between the level and C1; r_lo and r_hi unequal, in both orders."""

    def hold(self, r_lo, r_hi):
        code, out = build_and_run(self.dir, "hold_model_tb",
                                  [os.path.join(CASES, "hold_model_tb.sv"), os.path.join(MODEL, "vtsw.sv"),
                                   os.path.join(MODEL, "lpf.sv")], f"+r_lo={r_lo}", f"+r_hi={r_hi}")
        self.assertEqual(code, 0, out)
        self.assertIn("done", out)
        return {k: float(v) for k, v in re.findall(r"^(v1_lo|vctrl_lo|vctrl_hi) (\S+)$", out, re.M)}

    def test_known_answers_both_orders(self):
        r1, c1 = 16e3, 18e-12
        for r_lo, r_hi in ((1000.0, 3000.0), (3000.0, 1000.0)):
            got = self.hold(r_lo, r_hi)
            v1 = 0.6 * (1 - math.exp(-300e-9 / ((r1 + r_lo) * c1)))
            self.assertAlmostEqual(got["v1_lo"], v1, delta=1e-5)
            self.assertAlmostEqual(got["vctrl_lo"], 0.6 + (v1 - 0.6) * r_lo / (r1 + r_lo), delta=1e-5)
            self.assertAlmostEqual(got["vctrl_hi"], 1.2 + (v1 - 1.2) * r_hi / (r1 + r_hi), delta=2e-4)


class ModelParamsKeys(Folder):
    """The model requires the helper's four keys: a set without one of them fails."""

    def test_missing_up_or_down_key_fails(self):
        with open(os.path.join(CASES, "model_params_tt", "params.txt")) as handle:
            text = handle.read()
        for key in ("dz_up", "dz_dn", "i_fll_up", "i_fll_dn", "r_vtsw_lo", "r_vtsw_hi", "fll_gap_up", "fll_gap_dn"):
            path = os.path.join(self.dir, "params.txt")
            with open(path, "w") as handle:
                handle.write(re.sub(rf"^{key} .*\n", "", text, flags=re.M))
            tb = os.path.join(self.dir, "params_tb.sv")
            with open(tb, "w") as handle:
                handle.write("`timescale 1ns/1ps\nmodule params_tb;\n  wire ready;\n"
                             "  model_params p (.ready(ready));\n"
                             "  initial begin wait (ready); $display(\"done\"); $finish; end\nendmodule\n")
            code, out = build_and_run(self.dir, "params_tb", [tb, os.path.join(MODEL, "model_params.sv")],
                                      f"+params={path}")
            self.assertNotEqual(code, 0, out)
            self.assertIn(f"missing key {key}", out)
            self.assertNotIn("done", out)


class LockWindow(Folder):
    """checks' lock flag frequency checks on a ring of the bench's own (tests/cases/lockwin_model_tb.sv):
    lock_win over the lock window (0.1 %) and lock_freq over each period (1 %), on known answers."""

    def run_mode(self, mode):
        sources = [os.path.join(CASES, "lockwin_model_tb.sv"), os.path.join(MODEL, "checks.sv")]
        code, out = build_and_run(self.dir, "lockwin_model_tb", sources, f"+mode={mode}")
        self.assertEqual(code, 0, out)
        return out

    def test_on_target_and_inside_the_window(self):
        for mode in ("on", "near", "ssc"):
            out = self.run_mode(mode)
            self.assertEqual(figure(out, "false_locks"), 0, f"{mode}: {out}")
            self.assertEqual(figure(out, "failures"), 0, f"{mode}: {out}")

    def test_off_by_more_than_the_window_either_way(self):
        # 0.15 % fast and slow: every checked edge of the locked second microsecond (1030 to 1990 ns, 49)
        for mode in ("fast", "slow"):
            out = self.run_mode(mode)
            self.assertEqual(figure(out, "lock_win_n"), 49, f"{mode}: {out}")
            self.assertEqual(figure(out, "lock_freq_n"), 0, f"{mode}: {out}")
            self.assertEqual(figure(out, "failures"), 1, f"{mode}: {out}")
        # a profile's delta read as integer mode: the same ring is 0.5 % off
        self.assertEqual(figure(self.run_mode("ssc_off"), "lock_win_n"), 49)

    def test_the_window_reaches_back_before_the_rise(self):
        # 0.3 % fast until 900 ns: the windows that end at 1030 .. 1110 ns hold more than a third of it
        out = self.run_mode("before")
        self.assertEqual(figure(out, "lock_win_n"), 5, out)
        self.assertEqual(figure(out, "first_win_ns", float), 1030.0, out)

    def test_far_off_counts_one_kind(self):
        out = self.run_mode("far")
        # lock_freq judges each period from the first locked edge (1010 ns: 50), lock_win from the next (49)
        self.assertEqual(figure(out, "lock_freq_n"), 50, out)
        self.assertEqual(figure(out, "lock_win_n"), 49, out)
        self.assertEqual(figure(out, "false_locks"), 99, out)
        self.assertEqual(figure(out, "failures"), 1, out)

    def test_no_mode_fails(self):
        sources = [os.path.join(CASES, "lockwin_model_tb.sv"), os.path.join(MODEL, "checks.sv")]
        code, out = build_and_run(self.dir, "lockwin_model_tb", sources)
        self.assertNotEqual(code, 0, out)


class OutputGate(Folder):
    """ringbuf, clkgate and outbuf with the gate checks: whole pulses from a right gate, the check's
    known answers on pulses the bench makes, and a gate without its retiming (a planted copy)."""

    def gate(self, mode, model=MODEL):
        sources = [os.path.join(CASES, "gate_model_tb.sv")] + [
            os.path.join(model, f) for f in ("ringbuf.sv", "clkgate.sv", "outbuf.sv", "checks.sv")]
        code, out = build_and_run(self.dir, "gate_model_tb", sources, f"+mode={mode}")
        self.assertEqual(code, 0, out)
        return out

    def test_right_gate_gives_whole_pulses(self):
        out = self.gate("gate")
        self.assertEqual(figure(out, "runts"), 0, out)
        # every pulse whole but the one that the ring's 7 ns stop holds high with the gate open: the
        # check counts a pulse still high when the ring stops as cut (held by a stopped clock)
        self.assertEqual(figure(out, "cuts"), 1, out)
        self.assertEqual(figure(out, "failures"), 1, out)
        self.assertGreater(figure(out, "gate_pulses"), 400)
        # 100 ns open at 650 MHz: 65 periods, give or take the gate's latency (on 1.5 to 2.5, off 1 to
        # 2 periods); half or twice that (a clock at the wrong rate, pulses on both phases) fails
        self.assertTrue(63 <= figure(out, "window_pulses") <= 66, out)
        # the ring stopped: ck holds (its phase holds) through the stop
        self.assertEqual(figure(out, "ck_edges_stopped"), 0)

    def test_runt_against_the_period_at_the_rise(self):
        # a pulse in which the ring slows is long and whole; one in which it speeds up to twice its
        # rate is a runt against the period it rose in (checks.sv gate_runt), though whole in phase
        out = self.gate("step")
        self.assertEqual(figure(out, "runts"), 1, out)
        self.assertEqual(figure(out, "cuts"), 0, out)

    def test_check_known_answers(self):
        out = self.gate("direct")
        self.assertEqual(figure(out, "gate_pulses"), 7)
        self.assertEqual(figure(out, "runts"), 1)          # (0, 0.3)
        self.assertEqual(figure(out, "cuts"), 4)           # (0, 0.3), (0, 0.47), (0.03, 0.5), (0, 1.5)
        self.assertEqual(figure(out, "failures"), 2)       # two kinds, each counted once in failures

    def test_gate_without_retiming_is_caught(self):
        copy = os.path.join(self.dir, "model")
        shutil.copytree(MODEL, copy)
        got = subprocess.run(["patch", "-p1", "-d", self.dir, "-i", FAULT], stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True)
        self.assertEqual(got.returncode, 0, got.stdout)
        out = self.gate("gate", model=copy)
        self.assertGreater(figure(out, "runts") + figure(out, "cuts"), 0, out)
        self.assertGreater(figure(out, "failures"), 0)


if __name__ == "__main__":
    unittest.main()
