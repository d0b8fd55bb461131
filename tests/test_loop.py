"""Tests of the loop's equations (model/loop.py): loops whose margin and bandwidth are known by hand,
a factor of 2 in a pump's gm moving them as the equations say, the sampled high-pass and pulse
response against independent sums, the lock point's choice in both orders, and missing or garbled
inputs, which must fail."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from model import loop as L

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def hand_loop(gm1=20e-6):
    """A loop that reads as a textbook type-II loop: pump 2 off, C2 tiny (its pole far out), the
    crossover near 100 kHz (0.2 % of the reference, so sampling and delays cost under half a degree).
    L(s) = K (1 + s / wz) / s^2, K = Kd gm1 tau f_ref 2 pi Kvco / (C1 + C2), wz = 1 / (R1 C1)."""
    p = dict(f_ref=50e6, vl=0.6, vh=1.2, det_slope_500=1e9, det_slope_800=1e9, det_delay=0.1e-9,
             gm1=gm1, gm2=1e-30, tau=1e-9, t_pul=0.4e-9, rh=400e3, ch=100e-15,
             r1=170.6e3, c1=20e-12, c2=1e-16, lag_delay=0.0, lag_tau=0.0, c_vctrl=0.0)
    return p


def hand_figures(p, k_d, kvco):
    """Crossover, margin and -3 dB bandwidth of K (1 + s/wz) / s^2, solved by hand."""
    ct = p["c1"] + p["c2"]
    k = k_d * p["gm1"] * p["tau"] * p["f_ref"] * 2 * math.pi * kvco / ct
    wz = 1 / (p["r1"] * p["c1"])
    # |L| = 1: w^4 = K^2 (1 + w^2 / wz^2): a quadratic in w^2
    a = k * k / (wz * wz)
    w2 = (a + math.sqrt(a * a + 4 * k * k)) / 2
    wc = math.sqrt(w2)
    pm = math.degrees(math.atan(wc / wz))
    # closed loop (wn^2 + 2 zeta wn s) / (s^2 + 2 zeta wn s + wn^2), wn^2 = K, 2 zeta wn = K / wz
    wn = math.sqrt(k)
    zeta = k / wz / (2 * wn)
    b = 1 + 2 * zeta * zeta
    w3 = wn * math.sqrt(b + math.sqrt(b * b + 1))
    return wc / (2 * math.pi), pm, w3 / (2 * math.pi)


def write_case(folder, params, tuning_rows, header="code,dlsb,vctrl_v,f_hz"):
    with open(os.path.join(folder, "params.txt"), "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} {value}\n")
    with open(os.path.join(folder, "tuning.csv"), "w") as handle:
        handle.write(header + "\n")
        for row in tuning_rows:
            handle.write(",".join(str(x) for x in row) + "\n")


def linear_tuning(f0=400e6, step=40e6, kvco=200e6, vl=0.6, vh=1.2):
    """Every code: f = f0 + code step + kvco (v - vl), at VL, the middle and VH; dlsb adds a step."""
    rows = []
    for code in range(32):
        for v in (vl, (vl + vh) / 2, vh):
            rows.append((code, 0, v, f0 + code * step + kvco * (v - vl)))
        for v in (vl, vh):
            rows.append((code, 1, v, f0 + (code + 1) * step + kvco * (v - vl)))
    return rows


class HandLoop(unittest.TestCase):
    def test_margin_and_bandwidth_by_hand(self):
        p = hand_loop()
        k_d, kvco = 0.2, 2.66e6
        fc, pm, bw = hand_figures(p, k_d, kvco)
        got = L.margin_and_bandwidth(p, k_d, kvco, hold=1.0)
        self.assertAlmostEqual(got["crossover_hz"] / fc, 1, delta=0.01)
        self.assertAlmostEqual(got["pm_deg"], pm, delta=0.7)
        self.assertAlmostEqual(got["bw_hz"] / bw, 1, delta=0.01)
        # the hand loop is between 50 and 80 degrees: the test would see a swapped zero or sign
        self.assertTrue(50 < pm < 80, pm)

    def test_gm_doubled_moves_them_as_the_equations_say(self):
        k_d, kvco = 0.2, 2.66e6
        one = L.margin_and_bandwidth(hand_loop(), k_d, kvco, hold=1.0)
        two = L.margin_and_bandwidth(hand_loop(gm1=40e-6), k_d, kvco, hold=1.0)
        fc, pm, bw = hand_figures(hand_loop(gm1=40e-6), k_d, kvco)
        self.assertAlmostEqual(two["crossover_hz"] / fc, 1, delta=0.01)
        self.assertAlmostEqual(two["pm_deg"], pm, delta=0.7)
        self.assertAlmostEqual(two["bw_hz"] / bw, 1, delta=0.01)
        self.assertGreater(two["bw_hz"] / one["bw_hz"], 1.4)
        self.assertGreater(two["pm_deg"], one["pm_deg"] + 5)

    def test_kvco_and_kd_enter_as_gm_does(self):
        base = L.margin_and_bandwidth(hand_loop(gm1=40e-6), 0.2, 2.66e6, hold=1.0)
        for k_d, kvco in ((0.4, 2.66e6), (0.2, 5.32e6)):
            got = L.margin_and_bandwidth(hand_loop(), k_d, kvco, hold=1.0)
            self.assertAlmostEqual(got["bw_hz"] / base["bw_hz"], 1, delta=1e-6)

    def test_continuous_time_agrees_at_low_crossover(self):
        p = hand_loop()
        s = L.margin_and_bandwidth(p, 0.2, 2.66e6, hold=1.0)
        c = L.margin_and_bandwidth(p, 0.2, 2.66e6, hold=1.0, sampled=False)
        self.assertAlmostEqual(s["pm_deg"], c["pm_deg"], delta=0.5)

    def test_no_crossover_fails(self):
        with self.assertRaises(L.LoopError):
            L.margin_and_bandwidth(hand_loop(gm1=1e-12), 0.2, 2.66e6)


class SampledParts(unittest.TestCase):
    def setUp(self):
        self.p = dict(f_ref=50e6, tau=1e-9, t_pul=0.4e-9, det_delay=0.2e-9, rh=400e3, ch=100e-15,
                      r1=18e3, c1=5e-12, c2=0.33e-12, gm1=20e-6, gm2=20e-6, lag_delay=0.0, lag_tau=0.0,
                      c_vctrl=0.0)

    def test_pulse_response_closed_form_against_the_alias_sum(self):
        kvco = 200e6
        k = np.arange(-20000, 20001)
        for f in (0.3e6, 3e6, 20e6):
            s = 2j * math.pi * f
            z = np.exp(s / self.p["f_ref"])
            alias = np.sum(L.gc(self.p, s + 2j * math.pi * k * self.p["f_ref"], kvco)) * self.p["f_ref"]
            closed = L.gp_d(self.p, z, kvco)
            self.assertLess(abs(alias - closed) / abs(closed), 1e-4, f)

    def test_sampled_high_pass_against_a_time_step(self):
        """y[n] from the recursion of the head against a direct Euler run of the RC with the input
        held in hold and zero in track, for a pseudo-random sequence of held values."""
        p, tref = self.p, 1 / self.p["f_ref"]
        th = p["rh"] * p["ch"]
        values = [1.0, -0.5, 0.25, 0.8, -1.0, 0.0, 0.3, 0.3, -0.2, 0.6] * 3
        dt = 2e-12
        steps = int(round(tref / dt))
        x, got = 0.0, []
        for v in values:
            acc, count = 0.0, 0
            for j in range(steps):
                t = j * dt
                u = v if t < L.HOLD * tref else 0.0
                if p["t_pul"] <= t + dt / 2 < p["t_pul"] + p["tau"]:
                    acc += u - x
                    count += 1
                x += dt * (u - x) / th
            got.append(acc / count)
        # the same sequence through HPd(z) = w (z - qt) / (z - a), run as its difference equation
        w = math.exp(-p["t_pul"] / th) * th / p["tau"] * (1 - math.exp(-p["tau"] / th))
        qh = math.exp(-L.HOLD * tref / th)
        qt = math.exp(-(1 - L.HOLD) * tref / th)
        xs, want = 0.0, []
        for v in values:
            want.append(w * (v - xs))
            xs = qh * qt * xs + qt * (1 - qh) * v
        self.assertLess(max(abs(a - b) for a, b in zip(got, want)), 2e-3)
        # and the transfer at DC and at half the reference
        self.assertAlmostEqual(abs(L.hp_d(p, 1.0)), w * (1 - qt) / (1 - qh * qt), places=12)
        self.assertAlmostEqual(abs(L.hp_d(p, 1.0, hold=1.0)), 0.0, places=12)

    def test_track_half_leaves_the_second_path_a_dc_gain(self):
        # RH CH = 2 Tref: qt = exp(-1/4), a = exp(-1/2): DC gain w (1 - qt) / (1 - a) = 0.55 to 0.57
        self.assertTrue(0.54 < abs(L.hp_d(self.p, 1.0)) < 0.57)

    def test_zero_and_pole_of_equations_39_40(self):
        fz, fp = L.zero_pole(self.p)
        self.assertAlmostEqual(fp, 1 / (2 * math.pi * 400e3 * 100e-15), places=3)
        self.assertAlmostEqual(fz, fp / 2, places=3)
        fz, _ = L.zero_pole(dict(self.p, gm2=60e-6))
        self.assertAlmostEqual(fz, fp / 4, places=3)

    def test_pulse_outside_the_period_fails(self):
        with self.assertRaises(L.LoopError):
            L.gp_d(dict(self.p, tau=19.8e-9), 1.5, 200e6)


class LockPoint(unittest.TestCase):
    def tuning(self, rows):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "tuning.csv")
            with open(path, "w") as handle:
                handle.write("code,dlsb,vctrl_v,f_hz\n")
                for row in rows:
                    handle.write(",".join(str(x) for x in row) + "\n")
            return L.read_tuning(path, 0.6, 1.2)

    def test_band_with_most_margin_in_both_orders(self):
        # bands 10 and 11 both hold 800 MHz: one spans 740..860 MHz (margin 60 MHz), the other
        # 700..820 MHz (margin 20 MHz); the file is written with the better one first, then second
        for best, other in ((10, 11), (11, 10)):
            rows = []
            for code in range(32):
                lo = {best: 740e6, other: 700e6}.get(code, 100e6 + code * 3e6)
                for v in (0.6, 0.9, 1.2):
                    rows.append((code, 0, v, lo + 200e6 * (v - 0.6)))
                rows += [(code, 1, 0.6, lo + 1e6), (code, 1, 1.2, lo + 1e6 + 120e6)]
            code, v, kvco, margin = L.lock_point(self.tuning(rows), 800e6, 0.6, 1.2)
            self.assertEqual(code, best)
            self.assertAlmostEqual(v, 0.9, places=6)
            self.assertAlmostEqual(kvco / 200e6, 1, places=6)
            self.assertAlmostEqual(margin, 60e6, delta=1)

    def test_kvco_is_the_local_slope_of_a_curved_band(self):
        a, b, c = 300e6, 400e6, -100e6   # f = a + b v + c v^2 (Hz, V)
        rows = []
        for code in range(32):
            off = code * 50e6
            for v in (0.6, 0.8, 1.0, 1.2):
                rows.append((code, 0, v, a + off + b * v + c * v * v))
            rows += [(code, 1, 0.6, a + off + 1e6 + b * 0.6 + c * 0.36), (code, 1, 1.2, a + off + 1e6 + b * 1.2 + c * 1.44)]
        tuning = self.tuning(rows)
        code, v, kvco, _ = L.lock_point(tuning, 800e6, 0.6, 1.2)
        self.assertAlmostEqual(kvco, b + 2 * c * v, delta=1e3)
        self.assertNotAlmostEqual(kvco, b + 2 * c * 0.9, delta=1e6)

    def test_target_outside_every_band_fails(self):
        with self.assertRaises(L.LoopError):
            L.lock_point(self.tuning(linear_tuning()), 100e6, 0.6, 1.2)

    def test_detector_slope_interpolates_in_f(self):
        p = dict(det_slope_500=3e9, det_slope_800=2e9)
        self.assertAlmostEqual(L.det_slope(p, 650e6), 2.5e9)
        self.assertAlmostEqual(L.kd(p, 500e6), 3e9 / (2 * math.pi * 500e6))
        self.assertAlmostEqual(L.kd(p, 800e6), 2e9 / (2 * math.pi * 800e6))


def good_params():
    return dict(corner="tt", vdd=1.8, temp=27, f_ref=50e6, vl=0.6, vh=1.2, det_slope_500=2.4e9,
                det_slope_800=2.6e9, det_delay=176e-12, gm1=20e-6, gm2=18e-6, tau=1.02e-9, t_pul=0.4e-9,
                rh=400e3, ch=100e-15, r1=18e3, c1=5.08e-12, c2=0.33e-12,
                tau_pw0=0.6375e-9, tau_pw1=0.765e-9, tau_pw2=0.8925e-9, tau_pw3=1.02e-9,
                lag_delay=1.2e-9, lag_tau=2.6e-9, c_vctrl=0.26e-12)


class Inputs(unittest.TestCase):
    def run_cli(self, folder):
        return subprocess.run([sys.executable, os.path.join(ROOT, "model", "loop.py"), folder],
                              capture_output=True, text=True, cwd=ROOT)

    def test_a_good_folder_prints_the_three_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write_case(folder, good_params(), linear_tuning())
            got = self.run_cli(folder)
            self.assertEqual(got.returncode, 0, got.stderr)
            names = [line.split(" = ")[0] for line in got.stdout.splitlines() if " = " in line
                     and not line.startswith("*")]
            self.assertEqual(names, ["bw_min_mhz", "bw_max_mhz", "pm_min_deg"])

    def test_missing_key_fails(self):
        for key in ("gm1", "det_slope_500", "c2", "t_pul"):
            with tempfile.TemporaryDirectory() as folder:
                params = good_params()
                del params[key]
                write_case(folder, params, linear_tuning())
                with self.assertRaises(L.LoopError):
                    L.read_dir(folder)
                got = self.run_cli(folder)
                self.assertNotEqual(got.returncode, 0)
                self.assertIn(key, got.stderr)

    def test_garbled_params_fail(self):
        for bad in ("gm1 20e-6 extra", "gm1 twenty", "gm1 nan", "gm1 -2e-5", "gm1"):
            with tempfile.TemporaryDirectory() as folder:
                write_case(folder, good_params(), linear_tuning())
                with open(os.path.join(folder, "params.txt"), "a") as handle:
                    handle.write(bad + "\n")
                with self.assertRaises(L.LoopError):
                    L.read_dir(folder)

    def test_garbled_tuning_fails(self):
        rows = linear_tuning()
        cases = {
            "header": (rows, "code,dlsb,vctrl,f"),
            "no middle point": ([r for r in rows if not (r[0] == 7 and r[1] == 0 and abs(r[2] - 0.9) < 1e-9)], None),
            "no dlsb VH": ([r for r in rows if not (r[0] == 3 and r[1] == 1 and r[2] == 1.2)], None),
            "code 32": (rows + [(32, 0, 0.9, 1e9)], None),
            "text": (rows + [(5, 0, "x", 1e9)], None),
            "falling": ([(c, d, v, (2e9 - f) if c == 4 and d == 0 else f) for c, d, v, f in rows], None),
        }
        for name, (case_rows, header) in cases.items():
            with tempfile.TemporaryDirectory() as folder:
                if header:
                    write_case(folder, good_params(), case_rows, header)
                else:
                    write_case(folder, good_params(), case_rows)
                with self.assertRaises(L.LoopError, msg=name):
                    L.read_dir(folder)

    def test_missing_folder_fails(self):
        got = self.run_cli(os.path.join(CASES, "no_such_folder"))
        self.assertNotEqual(got.returncode, 0)


if __name__ == "__main__":
    unittest.main()


class PulseWidthByN(unittest.TestCase):
    """The pump window at N is the pulser's at the code the logic drives (pw = nsel)."""

    def test_each_n_takes_its_own_window(self):
        p = good_params()
        for n, key in ((10, "tau_pw0"), (12, "tau_pw1"), (14, "tau_pw2"), (16, "tau_pw3")):
            self.assertEqual(L.at_n(p, n)["tau"], p[key])

    def test_unequal_windows_are_not_swapped(self):
        p = dict(good_params(), tau_pw0=0.5e-9, tau_pw3=2e-9)
        self.assertEqual(L.at_n(p, 10)["tau"], 0.5e-9)
        self.assertEqual(L.at_n(p, 16)["tau"], 2e-9)

    def test_a_missing_window_fails(self):
        p = good_params()
        del p["tau_pw2"]
        with self.assertRaises(KeyError):
            L.at_n(p, 14)


class SampledStep(unittest.TestCase):
    """model/loop.py's sampled_step and step_figures: the agreement rows' step on the equations."""

    def test_first_order_loop_known_answer(self):
        # L(z) = k / (z - 1): r[n] = 1 - (1 - k)^n, r[0] = 0 (the loop has not answered at the first edge)
        for k in (0.5, 0.25):
            r = L.sampled_step(lambda z, k=k: k / (z - 1), 12)
            want = 1 - (1 - k) ** np.arange(12)
            self.assertTrue(np.allclose(r, want, atol=1e-6), (k, r, want))
        # a loop twice as fast is told apart
        self.assertGreater(abs(L.sampled_step(lambda z: 0.5 / (z - 1), 3)[1]
                               - L.sampled_step(lambda z: 0.25 / (z - 1), 3)[1]), 0.2)

    def test_bad_record_or_gain_fails(self):
        with self.assertRaises(L.LoopError):
            L.sampled_step(lambda z: 0.5 / (z - 1), 0)
        with self.assertRaises(L.LoopError):
            L.sampled_step(lambda z: float("nan"), 10)

    def test_committed_set_tail(self):
        # on the committed tt set the step has a slow tail: over a short record the final value is
        # taken on it, so the settling and overshoot read smaller than over a long one
        folder = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tests", "cases",
                              "model_params_tt")
        p, tuning = L.read_dir(folder)
        got = L.step_figures(p, tuning, 16, records=(25, 75))
        self.assertIsInstance(got[75], tuple)
        if isinstance(got[25], tuple):
            self.assertLess(got[25][0], got[75][0])
            self.assertLess(got[25][1], got[75][1])
        self.assertGreater(got[75][1], 0.0)
