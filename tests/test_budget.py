"""Tests of the noise budget (model/budget.py): integrals with known answers, a source doubled moving
the jitter by sqrt 2, folding of a known spectrum, the impulse sensitivity recovered from a waveform
with known phase jumps, the ring's white and flicker sums against hand values, and missing or
garbled inputs, which must fail."""
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from model import budget as B
from model import loop as L
from tests.test_loop import good_params, linear_tuning, write_case

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class Integrals(unittest.TestCase):
    def test_flat_profile(self):
        # L = -100 dBc/Hz flat from 10 kHz to 25 MHz: S_phi = 2e-10 rad^2/Hz,
        # sigma_phi^2 = 2e-10 (25e6 - 1e4), jitter = sigma_phi / (2 pi 800 MHz)
        f = np.logspace(4, math.log10(25e6), 400)
        s = np.full_like(f, 2e-10)
        want = math.sqrt(2e-10 * (25e6 - 1e4)) / (2 * math.pi * 800e6)
        self.assertAlmostEqual(B.jitter_s(f, s, 800e6) / want, 1, places=9)
        self.assertAlmostEqual(want * 1e12, 14.0646, places=3)   # sqrt(5e-3) rad at 800 MHz

    def test_falling_profile(self):
        # S = A / f^2: integral A (1/f1 - 1/f2); log-spaced trapezoids within 0.1 %
        f = np.logspace(4, math.log10(25e6), 400)
        a = 1e-3
        want = math.sqrt(a * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * 800e6)
        self.assertAlmostEqual(B.jitter_s(f, a / f ** 2, 800e6) / want, 1, delta=1e-3)

    def test_a_source_doubled_moves_the_jitter_by_sqrt2(self):
        f = np.logspace(4, math.log10(25e6), 400)
        out = {"ring": 1e-9 / (1 + (f / 1e6) ** 2), "pumps": np.full_like(f, 3e-12)}
        one = B.summary(f, out, 800e6)
        doubled = B.summary(f, {k: 2 * v for k, v in out.items()}, 800e6)
        self.assertAlmostEqual(doubled["jitter_s"] / one["jitter_s"], math.sqrt(2), places=9)
        ring2 = B.summary(f, dict(out, ring=2 * out["ring"]), 800e6)
        # the ring's share s: total variance goes from 1 to 1 + s
        s = one["share"]["ring"]
        self.assertAlmostEqual((ring2["jitter_s"] / one["jitter_s"]) ** 2, 1 + s, places=9)
        self.assertAlmostEqual(sum(one["share"].values()), 1, places=12)
        self.assertAlmostEqual(ring2["each_s"]["ring"] / one["each_s"]["ring"], math.sqrt(2), places=9)

    def test_bad_spectra_fail(self):
        f = np.logspace(4, 7, 10)
        with self.assertRaises(B.BudgetError):
            B.jitter_s(f, -np.ones(10), 800e6)
        with self.assertRaises(B.BudgetError):
            B.jitter_s(f, np.full(10, np.nan), 800e6)
        with self.assertRaises(B.BudgetError):
            B.summary(f, {"a": np.zeros(10)}, 800e6)

    def test_reference_profile(self):
        self.assertAlmostEqual(10 * math.log10(B.ref_profile([1e4])[0] / 2), -140, places=9)
        self.assertAlmostEqual(10 * math.log10(B.ref_profile([1e7])[0] / 2), -155, places=9)
        # log-interpolated halfway between 10 kHz and 100 kHz (in log f): -145
        self.assertAlmostEqual(10 * math.log10(B.ref_profile([math.sqrt(1e9)])[0] / 2), -145, places=9)


class Folding(unittest.TestCase):
    def test_white_kT_over_C_folds_to_2kT_over_C_fref(self):
        # an RC-filtered white noise of variance kT/C (corner 1 GHz) folds, at 50 MHz, to nearly
        # 2 kT / (C f_ref) at every offset below f_ref / 2 (equation 34's form)
        kt, c, r = 1.380649e-23 * 300, 100e-15, 1.0 / (2 * math.pi * 1e9 * 100e-15)
        freq = np.logspace(3, 12, 2000)
        spec = 4 * kt * r / (1 + (freq / 1e9) ** 2)
        got = B.fold(freq, spec, 50e6, np.array([1e4, 1e6, 1e7]))
        want = 2 * kt / (c * 50e6)
        # the corner at 1 GHz: the folded sum reads within 5 % of the flat-band value
        for g in got:
            self.assertAlmostEqual(g / want, 1, delta=0.05)

    def test_low_frequency_noise_is_kept_and_not_doubled(self):
        # a spectrum that ends below the first image: only S(f) itself remains
        freq = np.array([1e3, 1e5, 1e6, 2e6, 3e6, 2e9])
        spec = np.array([1.0, 1.0, 1.0, 1e-30, 1e-30, 1e-30])
        got = B.fold(freq, spec, 50e6, np.array([1e4, 5e5]))
        self.assertTrue(np.allclose(got, 1.0, rtol=1e-6))

    def test_short_or_bad_spectrum_fails(self):
        with self.assertRaises(B.BudgetError):
            B.fold([1e3, 1e6], [1.0, 1.0], 50e6, [1e4])
        with self.assertRaises(B.BudgetError):
            B.fold([1e3, 1e12, 1e11], [1.0, 1.0, 1.0], 50e6, [1e4])
        with self.assertRaises(B.BudgetError):
            B.fold([1e3, 1e12], [1.0, -1.0], 50e6, [1e4])


class ImpulseSensitivity(unittest.TestCase):
    T0 = 1.25e-9
    # kicks as the budget sizes them from measured line conductances (unequal on the two lines)
    CHARGES = B.kick_charges({"vsn": 4.7e-3, "vsp": 3.5e-3})

    def lateness(self, t, plan, sign, h_of_theta, bias):
        """How late the ring is at time t (s) after the kicks of one sign before t: a kick on outp at
        phase theta moves it at once by -h(theta) q T0 / 2 pi; a kick on a bias line by
        -h_dc q T0 / 2 pi (1 - exp(-dt / tau)) as the line recovers."""
        late = 0.0
        for node, tk in plan:
            if tk >= t:
                continue
            if node == "rop":
                theta = 2 * math.pi * ((tk - 0.3e-9) / self.T0 % 1.0)
                late -= sign * h_of_theta(theta) * B.KICK_Q * self.T0 / (2 * math.pi)
            else:
                h_dc, tau = bias[node]
                late -= sign * h_dc * self.CHARGES[node] * self.T0 / (2 * math.pi) * (1 - math.exp(-(t - tk) / tau))
        return late

    def make(self, h_of_theta, bias):
        """Rising crossings of the +q and the -q run, with the same start-up chirp and a slightly
        wrong period in both (which the pair must cancel)."""
        plan, stop = B.kick_plan(B.SETTLE + 10 * self.T0, self.T0)
        out = []
        for sign in (1, -1):
            cross = []
            for n in range(int(stop / self.T0) + 2):
                t = 0.3e-9 + n * self.T0
                chirp = 3e-12 * math.exp(-t / 3e-9) + 2e-16 * n
                cross.append(t + chirp + self.lateness(t, plan, sign, h_of_theta, bias))
            out.append(np.array(cross))
        return out[0], out[1], plan

    def test_known_isf_and_bias_lines_are_recovered(self):
        h = lambda th: 2e13 * math.sin(th) + 0.5e13   # rad/C
        bias = {"vsn": (9e13, 3e-9), "vsp": (-4e13, 8e-9)}
        pos, neg, plan = self.make(h, bias)
        t0 = B.free_period(pos, B.SETTLE, plan[0][1] - B.KICK_WIDTH)
        self.assertAlmostEqual(t0 / self.T0, 1, delta=1e-4)
        th, got = B.isf_from_pair(pos, neg, plan, self.T0)
        self.assertEqual(got.size, B.KICKS)
        want = np.array([h(x) for x in th])
        self.assertLess(np.max(np.abs(got - want)), 1e-3 * 2e13)
        self.assertGreater(np.ptp(th), 1.8 * math.pi)     # the kicks spread over the cycle
        lines = B.bias_from_pair(pos, neg, plan, self.T0, self.CHARGES)
        for node, (h_dc, tau) in bias.items():
            self.assertAlmostEqual(lines[node][0] / h_dc, 1, delta=0.01)
            self.assertAlmostEqual(lines[node][1] / tau, 1, delta=0.1)

    def test_sign_of_an_advance(self):
        pos, neg, plan = self.make(lambda th: 1e13, {"vsn": (1e13, 2e-9), "vsp": (-1e13, 2e-9)})
        th, h = B.isf_from_pair(pos, neg, plan, self.T0)
        self.assertTrue(np.all(h > 0))
        lines = B.bias_from_pair(pos, neg, plan, self.T0, self.CHARGES)
        self.assertGreater(lines["vsn"][0], 0)
        self.assertLess(lines["vsp"][0], 0)

    def test_a_bias_line_that_has_not_settled_fails(self):
        pos, neg, plan = self.make(lambda th: 1e13, {"vsn": (1e13, 100e-9), "vsp": (1e13, 2e-9)})
        with self.assertRaises(B.BudgetError):
            B.bias_from_pair(pos, neg, plan, self.T0, self.CHARGES)

    def test_a_settled_line_with_scattered_crossings_passes(self):
        # each crossing scattered by 0.1 ps, alternating in sign (the time step's interpolation), on
        # a vsp shift of some 4 ps: 5 % of it crossing to crossing, no drift; the line still settles
        h_dc = {"vsn": (9e13, 3e-9), "vsp": (-3.4e12, 2e-9)}
        pos, neg, plan = self.make(lambda th: 1e13, h_dc)
        scatter = 1e-13 * np.where(np.arange(pos.size) % 2 == 0, 1.0, -1.0)
        lines = B.bias_from_pair(pos + scatter, neg - scatter, plan, self.T0, self.CHARGES)
        for node, (want, tau) in h_dc.items():
            # the shift is taken from one crossing before the kick, whose own 0.1 ps is 2.5 % of vsp's
            self.assertAlmostEqual(lines[node][0] / want, 1, delta=0.03)

    def test_unmatched_runs_and_too_few_cycles_fail(self):
        pos, neg, plan = self.make(lambda th: 1e13, {"vsn": (1e13, 2e-9), "vsp": (1e13, 2e-9)})
        with self.assertRaises(B.BudgetError):
            B.isf_from_pair(pos, neg[:-5], plan, self.T0)
        with self.assertRaises(B.BudgetError):
            B.free_period(pos, B.SETTLE, B.SETTLE + 2 * self.T0)

    def test_periodic_interpolation_wraps(self):
        x = np.array([0.5, 2.0, 5.5])
        v = np.array([1.0, 3.0, 2.0])
        # between 5.5 and 0.5 + 2 pi the value goes from 2 to 1
        mid = (5.5 + 0.5 + 2 * math.pi) / 2
        self.assertAlmostEqual(B.periodic_interp(np.array([mid - 2 * math.pi]), x, v)[0], 1.5, places=9)
        self.assertAlmostEqual(B.periodic_interp(np.array([mid]), x, v)[0], 1.5, places=9)


class RingSum(unittest.TestCase):
    def test_white_and_flicker_by_hand(self):
        points = np.arange(B.POINTS) * 2 * math.pi / B.POINTS
        freq = np.array(B.NOISE_FREQS)
        fl = lambda a: np.outer(np.full(B.POINTS, a), B.NOISE_FREQS[0] / freq)   # a at 10 kHz, 1/f
        noise = {
            # white 3 at outp (two devices, 1 + 2), no flicker: M 6 x h^2 4 x 3 = 72
            "rop": (freq, {"d1": np.zeros((B.POINTS, 2)), "d2": np.zeros((B.POINTS, 2))},
                    {"d1": np.ones(B.POINTS), "d2": np.full(B.POINTS, 2.0)}),
            # flicker 5 (at 10 kHz) on vsn, 7 on vsp
            "vsn": (freq, {"d3": fl(5.0)}, {"d3": np.zeros(B.POINTS)}),
            "vsp": (freq, {"d4": fl(7.0)}, {"d4": np.zeros(B.POINTS)}),
        }
        f = np.array([1e4, 1e5])
        w = (2 * math.pi * f) ** 2
        # outp's h = 2 everywhere; vsn's h_dc 3 with no roll-off; vsp's 0
        white, flick = B.ring_phase_noise((points, np.full(B.POINTS, 2.0)),
                                          {"vsn": (3.0, 0.0), "vsp": (0.0, 0.0)}, points, noise, f)
        self.assertTrue(np.allclose(white * w, 72.0))
        self.assertTrue(np.allclose(flick * w, 9 * 5.0 * 1e4 / f))
        # a flicker source on outp under an ISF of zero mean upconverts nothing
        noise["rop"] = (freq, {"d1": fl(5.0)}, {"d1": np.zeros(B.POINTS)})
        white, flick = B.ring_phase_noise((points, np.cos(points)), {"vsn": (0.0, 0.0), "vsp": (0.0, 0.0)},
                                          points, noise, f)
        self.assertTrue(np.allclose(flick * w, 0.0, atol=1e-9))
        # a bias line's recovery rolls its share off: tau = 1 / (2 pi 1e5) halves it at 100 kHz
        white, flick = B.ring_phase_noise((points, np.zeros(B.POINTS)),
                                          {"vsn": (3.0, 1 / (2 * math.pi * 1e5)), "vsp": (0.0, 0.0)},
                                          points, noise, f)
        self.assertAlmostEqual(flick[1] * w[1] / (9 * 5.0 * 0.1), 0.5, places=9)


class Raw(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".raw", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    GOOD = ("Title: x\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 3\n"
            "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise.m.x1\tvoltage-density\n"
            "\t2\tonoise.m.x1.1overf\tvoltage-density\nValues:\n 0\t1e4\n\t3e-10\n\t2e-10\n 1\t1e6\n\t1e-10\n\t2e-11\n")

    def test_good_raw_and_its_devices(self):
        raw = B.read_raw(self.write(self.GOOD))
        self.assertTrue(np.allclose(raw["frequency"], [1e4, 1e6]))
        raw["onoise_spectrum"] = raw["onoise.m.x1"]
        freq, dev = B.device_spectra(raw)
        fl, white = dev["m.x1"]
        self.assertTrue(np.allclose(fl, [4e-20, 4e-22]))
        self.assertAlmostEqual(white, 1e-20 - 4e-22, delta=1e-30)

    def test_nan_in_an_unused_mechanism_is_read_and_in_a_used_vector_fails(self):
        text = self.GOOD.replace("No. Variables: 3", "No. Variables: 4").replace(
            "\t2\tonoise.m.x1.1overf\tvoltage-density\n",
            "\t2\tonoise.m.x1.1overf\tvoltage-density\n\t3\tonoise.m.x1.id\tvoltage-density\n")
        text = text.replace("\t2e-10\n", "\t2e-10\n\t-nan\n").replace("\t2e-11\n", "\t2e-11\n\t1e-11\n")
        with self.assertRaises(B.BudgetError):
            B.read_raw(self.write(text))                 # strict by default
        raw = B.read_raw(self.write(text), finite=False)
        raw["onoise_spectrum"] = raw["onoise.m.x1"]
        _, dev = B.device_spectra(raw)
        self.assertIn("m.x1", dev)
        bad = dict(raw)
        bad["onoise.m.x1.1overf"] = np.array([np.nan, 1e-11])
        with self.assertRaises(B.BudgetError):
            B.device_spectra(bad)
        bad = dict(raw, onoise_spectrum=np.array([np.nan, 1.0]))
        with self.assertRaises(B.BudgetError):
            B.device_spectra(bad)

    def test_garbled_raw_fails(self):
        for bad in (self.GOOD.replace("No. Points: 2", "No. Points: 3"),
                    self.GOOD.replace("3e-10", "abc"),
                    self.GOOD.replace("Values:", "Valuez:"),
                    self.GOOD.replace("2e-11", "nan"),
                    ""):
            with self.assertRaises(B.BudgetError):
                B.read_raw(self.write(bad))
        with self.assertRaises(B.BudgetError):
            B.read_raw(os.path.join(ROOT, "tests", "cases", "no_such.raw"))


class Inputs(unittest.TestCase):
    def test_sources_move_as_their_inputs(self):
        p, tuning = good_params(), None
        with tempfile.TemporaryDirectory() as folder:
            write_case(folder, dict(p, det_slope_500=2.6e9), linear_tuning())
            p, tuning = L.read_dir(folder)
        f = B.OFFSETS
        spectra = {"ring": 1e-8 / f ** 2, "ref": B.ref_profile(f), "vn1": np.full(f.size, 1e-14),
                   "vn2": np.full(f.size, 1e-14), "dtc": np.full(f.size, 4e-32)}
        one, info = B.sources_out(p, tuning, spectra)
        # the DTC's timing error reaches the output's phase through h_ref, in radians of 800 MHz
        want = (2 * math.pi * 800e6) ** 2 * 4e-32 * np.abs(info["h_ref"]) ** 2
        self.assertTrue(np.allclose(one["dtc"], want, rtol=1e-12))
        self.assertAlmostEqual(abs(info["h_ref"][0]), 1, delta=0.01)
        h2 = B.h_ref2_of(p, tuning)
        self.assertTrue(np.allclose(h2(f), np.abs(info["h_ref"]) ** 2, rtol=1e-12))
        two, _ = B.sources_out(p, tuning, dict(spectra, vn1=2 * spectra["vn1"], vn2=2 * spectra["vn2"]))
        self.assertTrue(np.allclose(two["sampler"], 2 * one["sampler"]))
        hot, _ = B.sources_out(dict(p, temp=327 - 273.15), tuning, spectra)
        # pumps and filter go as k T: 327 K against 300 K
        self.assertTrue(np.allclose(hot["pumps"] / one["pumps"], 327 / 300.15))
        self.assertTrue(np.allclose(hot["filter"] / one["filter"], 327 / 300.15))
        # the ring's noise is high-passed by the loop, the reference's low-passed
        self.assertLess(one["ring"][0] / spectra["ring"][0], 1e-2)
        self.assertAlmostEqual(one["reference"][0] / (256 * spectra["ref"][0]), 1, delta=0.01)

    def test_cli_without_the_simulator_inputs_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_case(folder, dict(good_params(), dtc_lsb=2.5e-12), linear_tuning())
            shutil.copy(os.path.join(CASES, "dtc_linear.csv"), os.path.join(folder, "dtc.csv"))
            env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
            got = subprocess.run([sys.executable, os.path.join(ROOT, "model", "budget.py"), folder],
                                 capture_output=True, text=True, env=env)
            self.assertNotEqual(got.returncode, 0)
            self.assertIn("SIGNOFF_HEADER", got.stderr)

    def test_cli_without_or_with_a_garbled_dtc_table_or_lsb_fails(self):
        # before any simulation: the SSC inputs are read first (the simulator's inputs are missing
        # here too, so a failure that names the DTC's input is the DTC's)
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        cases = [("no dtc.csv", True, None, "dtc.csv"), ("no dtc_lsb", False, "dtc_linear.csv", "dtc_lsb"),
                 ("garbled dtc.csv", True, "dtc_not_a_number.csv", "does not parse"),
                 ("dtc.csv short of the span", True, "dtc_short.csv", "short of the span")]
        for what, with_lsb, table, said in cases:
            with tempfile.TemporaryDirectory() as folder:
                params = dict(good_params(), dtc_lsb=2.5e-12) if with_lsb else good_params()
                write_case(folder, params, linear_tuning())
                if table:
                    shutil.copy(os.path.join(CASES, table), os.path.join(folder, "dtc.csv"))
                got = subprocess.run([sys.executable, os.path.join(ROOT, "model", "budget.py"), folder],
                                     capture_output=True, text=True, env=env)
                self.assertNotEqual(got.returncode, 0, what)
                self.assertIn(said, got.stderr, what)
        # a gain residual that is not a number is a usage error
        with tempfile.TemporaryDirectory() as folder:
            got = subprocess.run([sys.executable, os.path.join(ROOT, "model", "budget.py"), folder,
                                  "--ssc-cal-pct", "abc"], capture_output=True, text=True, env=env)
            self.assertEqual(got.returncode, 2)

    def test_cli_with_a_garbled_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_case(folder, good_params(), linear_tuning(), header="code,dlsb,f_hz,vctrl_v")
            got = subprocess.run([sys.executable, os.path.join(ROOT, "model", "budget.py"), folder],
                                 capture_output=True, text=True)
            self.assertNotEqual(got.returncode, 0)


class KickCharge(unittest.TestCase):
    def test_bias_kicks_follow_the_measured_conductance(self):
        got = B.kick_charges({"vsn": 4.0e-3, "vsp": 2.0e-3})
        self.assertEqual(got["rop"], B.KICK_Q)
        self.assertAlmostEqual(got["vsn"] / (4.0e-3 * B.BIAS_KICK_VS), 1, places=12)
        # a line twice as stiff takes twice the charge (the lasting shift stays the same)
        self.assertAlmostEqual(got["vsn"] / got["vsp"], 2.0, places=12)
        got = B.kick_charges({"vsn": 2.0e-3, "vsp": 4.0e-3})
        self.assertAlmostEqual(got["vsp"] / got["vsn"], 2.0, places=12)
        # the 8-slice band array at tt (vsn's measured 4.70 mS): the 8 fC of the fixed kick it replaces
        self.assertAlmostEqual(B.kick_charges({"vsn": 4.701e-3, "vsp": 3.507e-3})["vsn"] / 8e-15, 1, delta=0.01)

    def test_missing_or_bad_conductance_fails(self):
        for bad in ({"vsn": 4e-3}, {"vsn": 4e-3, "vsp": 0.0}, {"vsn": -1e-3, "vsp": 1e-3},
                    {"vsn": float("nan"), "vsp": 1e-3}):
            with self.assertRaises(B.BudgetError):
                B.kick_charges(bad)

    def test_conductance_from_the_line_deck_log(self):
        log = "Doing analysis\ng_vsn = 4.701106e-03\nNo. of Data Rows : 1\ng_vsp = 3.506849e-03\n"
        got = B.parse_conductance(log)
        self.assertAlmostEqual(got["vsn"], 4.701106e-3, places=12)
        self.assertAlmostEqual(got["vsp"], 3.506849e-3, places=12)
        for bad in (log.replace("g_vsp = 3.506849e-03\n", ""), log.replace("3.506849e-03", "abc"),
                    log + "g_vsn = 1e-3\n", log.replace("4.701106e-03", "-4.7e-03"), ""):
            with self.assertRaises(B.BudgetError):
                B.parse_conductance(bad)


class RingPower(unittest.TestCase):
    def test_mean_supply_power(self):
        # -1 mA for 1 ns then -3 mA for 1 ns (drawn): mean 2 mA, at 1.8 V 3.6 mW
        t = np.linspace(0, 2e-9, 2001)
        i = np.where(t < 1e-9, -1e-3, -3e-3)
        self.assertAlmostEqual(B.supply_power(t, i, 1.8, 0, 2e-9) / 3.6e-3, 1, delta=2e-3)
        # over the first half only: 1.8 mW
        self.assertAlmostEqual(B.supply_power(t, i, 1.8, 0, 0.9e-9) / 1.8e-3, 1, delta=1e-9)

    def test_a_source_that_draws_nothing_or_too_few_points_fails(self):
        t = np.linspace(0, 2e-9, 2001)
        with self.assertRaises(B.BudgetError):
            B.supply_power(t, np.full(t.size, 1e-3), 1.8, 0, 2e-9)     # the wrong sign
        with self.assertRaises(B.BudgetError):
            B.supply_power(t, np.full(t.size, -1e-3), 1.8, 1e-9, 1.001e-9)


class PhaseNoiseFigures(unittest.TestCase):
    def test_lf_at_the_four_offsets(self):
        # S_phi = 2e-8 (1 MHz / f)^2: L = -80 dBc/Hz at 1 MHz, 20 dB a decade
        f = B.OFFSETS
        s = 2e-8 * (1e6 / f) ** 2
        got = B.ring_lf(f, s)
        self.assertTrue(np.allclose(got, [-40.0, -60.0, -80.0, -100.0], atol=1e-6))
        # S_phi, not L: a spectrum twice as large reads 3 dB up
        self.assertAlmostEqual(B.ring_lf(f, 2 * s, [1e6])[0], -80 + 10 * math.log10(2), places=6)

    def test_lf_outside_the_spectrum_or_of_a_bad_one_fails(self):
        f = B.OFFSETS
        with self.assertRaises(B.BudgetError):
            B.ring_lf(f, np.ones(f.size), [1e3])
        with self.assertRaises(B.BudgetError):
            B.ring_lf(f, np.zeros(f.size))
        with self.assertRaises(B.BudgetError):
            B.ring_lf(f[::-1], np.ones(f.size))

    def test_fom_of_a_known_case(self):
        # -80 dBc/Hz at 1 MHz from 800 MHz at 2 mW: -80 - 58.062 + 3.010 = -135.052 dB
        self.assertAlmostEqual(B.fom_db(-80.0, 1e6, 800e6, 2e-3), -80 - 20 * math.log10(800) + 10 * math.log10(2),
                               places=9)
        self.assertAlmostEqual(B.fom_db(-80.0, 1e6, 800e6, 2e-3), -135.0515, places=3)
        # 1 mW: no power term; 10 MHz offset: 20 dB less of carrier ratio
        self.assertAlmostEqual(B.fom_db(-100.0, 1e7, 800e6, 1e-3), -100 - 20 * math.log10(80), places=9)
        with self.assertRaises(B.BudgetError):
            B.fom_db(-80.0, 1e6, 800e6, 0.0)


NETLIST = """* made-up cells in the netlist's two styles
.subckt ring_stage inp inn outp outn vsn vsp vdd vss
X0 vbl vsn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.3 m=2
X1 vdd vsp vtn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3
+ m=8
.ends ring_stage
.subckt band_array vctrl vsn vsp vdd vss
XMDN vsn vsn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=8
X12 pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=16
X14 vdd pr pr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=16
X15 pv pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=16
X809 vss x vss sky130_fd_pr__res_high_po_1p41 l=44.6
.ends band_array
"""
CELLS = {"xs1": "ring_stage", "xs2": "ring_stage", "xs3": "ring_stage", "xba": "band_array", "xd_en": "drv"}


class Contributors(unittest.TestCase):
    F = np.logspace(4, math.log10(25e6), 400)

    def groups(self, devices):
        return B.device_groups(devices, CELLS, B.netlist_devices(NETLIST))

    def test_grouping_by_device(self):
        devs = ["m.xs1.x0.msky130_fd_pr__nfet_01v8", "m.xs2.x0.msky130_fd_pr__nfet_01v8",
                "m.xs3.x0.msky130_fd_pr__nfet_01v8", "m.xs1.x1.msky130_fd_pr__pfet_01v8",
                "m.xba.xmdn.msky130_fd_pr__nfet_01v8", "m.xba.x12.msky130_fd_pr__pfet_01v8_lvt",
                "m.xba.x14.msky130_fd_pr__pfet_01v8_lvt", "m.xba.x15.msky130_fd_pr__pfet_01v8_lvt",
                "r.xba.x809.x0.rbody", "r.xba.x809.x0.rhead", "rh_vsn"]
        g = self.groups(devs)
        label = {d: g[d][1] for d in devs}
        # the three stages' copies: one group
        self.assertEqual(len({g[d][0] for d in devs[:3]}), 1)
        self.assertEqual(label[devs[0]], "ring_stage X0 (nfet_01v8 w=2.4 l=0.3 m=2) (3 stages)")
        self.assertEqual(label[devs[3]], "ring_stage X1 (pfet_01v8 w=4 l=0.3 m=8) (3 stages)")
        self.assertNotEqual(g[devs[0]][0], g[devs[3]][0])
        # a device the netlist names, and one drawn as two instances in parallel (drain and source
        # swapped), which is not the third instance of the same size on other nets
        self.assertEqual(label[devs[4]], "band_array MDN")
        self.assertEqual(g[devs[5]][0], g[devs[6]][0])
        self.assertNotEqual(g[devs[5]][0], g[devs[7]][0])
        self.assertEqual(label[devs[5]], "band_array X12 (pfet_01v8_lvt w=4 l=2 m=16) + X14 (pfet_01v8_lvt w=4 l=2 m=16)")
        # the kit's head and body resistors of one res_high_po: one device, named from its netlist line
        self.assertEqual(g[devs[8]][0], g[devs[9]][0])
        self.assertEqual(label[devs[8]], "band_array X809 (res_high_po_1p41 l=44.6)")
        self.assertEqual(label[devs[10]], "deck rh_vsn")

    def spectra(self, values):
        """{device: (white, flicker)}: white flat at `value` x 1e-12 / 2.5e7 (a variance of value x 1e-12
        over the band, to 0.04 %), no flicker, except the one named flick (all flicker)."""
        out = {}
        for dev, v in values:
            flat = np.full(self.F.size, v * 1e-12 / (self.F[-1] - self.F[0]))
            out[dev] = (np.zeros(self.F.size), flat) if dev.startswith("r.") else (flat, np.zeros(self.F.size))
        return out

    VALUES = [("m.xs1.x0.msky130_fd_pr__nfet_01v8", 1.0), ("m.xs2.x0.msky130_fd_pr__nfet_01v8", 1.0),
              ("m.xs3.x0.msky130_fd_pr__nfet_01v8", 1.0),            # 3 in all
              ("m.xs1.x1.msky130_fd_pr__pfet_01v8", 0.5),            # 0.5 (one stage only here)
              ("m.xba.xmdn.msky130_fd_pr__nfet_01v8", 7.0),          # 7
              ("m.xba.x12.msky130_fd_pr__pfet_01v8_lvt", 1.0),
              ("m.xba.x14.msky130_fd_pr__pfet_01v8_lvt", 1.5),       # 2.5 together
              ("m.xba.x15.msky130_fd_pr__pfet_01v8_lvt", 0.25),      # 0.25: the sixth, left off
              ("r.xba.x809.x0.rbody", 4.0)]                          # 4, flicker here

    def test_top_five_in_order_with_known_shares_in_both_orders(self):
        total = 20e-12
        want = [("band_array MDN", 7.0), ("band_array X809 (res_high_po_1p41 l=44.6)", 4.0),
                ("ring_stage X0 (nfet_01v8 w=2.4 l=0.3 m=2) (3 stages)", 3.0),
                ("band_array X12 (pfet_01v8_lvt w=4 l=2 m=16) + X14 (pfet_01v8_lvt w=4 l=2 m=16)", 2.5),
                ("ring_stage X1 (pfet_01v8 w=4 l=0.3 m=8) (3 stages)", 0.5)]
        for values in (self.VALUES, self.VALUES[::-1]):
            spec = self.spectra(values)
            top, ring = B.contributors(self.F, spec, np.ones(self.F.size), total, self.groups(spec))
            self.assertEqual([x[0] for x in top], [w[0] for w in want])
            for (label, share, flick), (_, v) in zip(top, want):
                self.assertAlmostEqual(share / (v / 20), 1, delta=1e-3)
                self.assertAlmostEqual(flick, 1.0 if "X809" in label else 0.0, places=12)
            # every device's share (the sixth too) adds up to the ring's: 17.25 of 20
            self.assertAlmostEqual(ring / (17.25 / 20), 1, delta=1e-3)
            self.assertAlmostEqual(ring, sum(B.integrate(self.F, w + x) for w, x in spec.values()) / total, places=12)

    def test_a_device_doubled_doubles_its_share(self):
        spec = self.spectra(self.VALUES)
        g = self.groups(spec)
        one, _ = B.contributors(self.F, spec, np.ones(self.F.size), 20e-12, g)
        mdn = "m.xba.xmdn.msky130_fd_pr__nfet_01v8"
        spec2 = dict(spec, **{mdn: (2 * spec[mdn][0], spec[mdn][1])})
        two, _ = B.contributors(self.F, spec2, np.ones(self.F.size), 20e-12, g)
        self.assertEqual(two[0][0], "band_array MDN")
        self.assertAlmostEqual(two[0][1] / one[0][1], 2.0, places=9)
        # the loop's weight multiplies: a weight of 0.5 halves every share
        half, _ = B.contributors(self.F, spec, np.full(self.F.size, 0.5), 20e-12, g)
        self.assertAlmostEqual(half[0][1] / one[0][1], 0.5, places=9)

    def test_missing_group_or_no_variance_fails(self):
        spec = self.spectra(self.VALUES)
        g = self.groups(spec)
        with self.assertRaises(B.BudgetError):
            B.contributors(self.F, spec, np.ones(self.F.size), 0.0, g)
        g.pop("r.xba.x809.x0.rbody")
        with self.assertRaises(B.BudgetError):
            B.contributors(self.F, spec, np.ones(self.F.size), 20e-12, g)


class ResistorNoise(unittest.TestCase):
    """The kit's res_high_po in ngspice-45's .noise: its two resistors (head and body, in series) each
    give onoise_r.<path>.x0.rbody / rhead with _1overf and _thermal parts; read as one device, they
    are its thermal current 4kT/R across the whole resistor through its transfer H to the held node."""

    def raw(self, r_body, r_head, h, temp_c, extra_total=0.0):
        kt = 1.380649e-23 * (temp_c + 273.15)
        r = r_body + r_head
        dens = {}
        for part, ri in (("rbody", r_body), ("rhead", r_head)):
            # a current 4kT/Ri across part i reaches the node as H Ri / R of the current across the whole
            v = math.sqrt(4 * kt / ri) * h * ri / r
            dens[f"onoise_r.xba.x809.x0.{part}"] = np.array([v, v])
            dens[f"onoise_r.xba.x809.x0.{part}_1overf"] = np.zeros(2)
            dens[f"onoise_r.xba.x809.x0.{part}_thermal"] = np.array([v, v])
        mos = np.array([3e-10, 1e-10])
        dens["onoise.m.xba.x9.msky130_fd_pr__nfet_01v8"] = mos
        dens["onoise.m.xba.x9.msky130_fd_pr__nfet_01v8.1overf"] = np.array([2e-10, 2e-11])
        dens["onoise.m.xba.x9.msky130_fd_pr__nfet_01v8.id"] = np.array([1e-11, 1e-11])
        total = np.sqrt(sum(v ** 2 for k, v in dens.items() if not k.endswith(("1overf", "thermal", ".id")))
                        + extra_total)
        return dict(dens, frequency=np.array(B.NOISE_FREQS), onoise_spectrum=total), 4 * kt / r * h * h

    def test_thermal_current_of_a_known_resistor_and_transfer(self):
        # RREF at tt: 10.344 k body and 221 ohm head, 7.59 A/A to vsn, 27 C: 4kT/R |H|^2 = 9.04e-23 A^2/Hz
        raw, want = self.raw(10344.4, 221.0, 7.592, 27.0)
        self.assertAlmostEqual(want / 9.04e-23, 1, delta=2e-3)
        _, dev = B.device_spectra(raw)
        got = dev["r.xba.x809.x0.rbody"][1] + dev["r.xba.x809.x0.rhead"][1]
        self.assertAlmostEqual(got / want, 1, places=9)
        self.assertFalse(np.any(dev["r.xba.x809.x0.rbody"][0]))        # no flicker
        # the corner's temperature: 125 C against 27 C
        raw_hot, want_hot = self.raw(10344.4, 221.0, 7.592, 125.0)
        _, hot = B.device_spectra(raw_hot)
        self.assertAlmostEqual((hot["r.xba.x809.x0.rbody"][1] + hot["r.xba.x809.x0.rhead"][1]) / got,
                               398.15 / 300.15, places=9)
        # the MOSFET beside it: its white part is its total less its 1/f part at 1 MHz
        self.assertAlmostEqual(dev["m.xba.x9.msky130_fd_pr__nfet_01v8"][1], 1e-20 - 4e-22, delta=1e-30)
        self.assertEqual(len(dev), 3)

    def test_noise_the_devices_do_not_account_for_fails(self):
        raw, _ = self.raw(10344.4, 221.0, 7.592, 27.0, extra_total=1e-22)
        with self.assertRaises(B.BudgetError):
            B.device_spectra(raw)
        # a reading that dropped the resistors (the budget's old one) is caught the same way
        raw, _ = self.raw(10344.4, 221.0, 7.592, 27.0)
        dropped = {k: v for k, v in raw.items() if not k.startswith("onoise_r.")}
        with self.assertRaises(B.BudgetError):
            B.device_spectra(dropped)

STAGE = """* a stage drawn as two sides (the extracted ring_stage's devices, a few)
.subckt ring_stage inp inn outp outn vsn vsp vdd vss
X0 vbl vsn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.3 mult=2 m=2
X2 vbp vsn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 mult=4 m=4
X13 vbn vsn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 mult=4 m=4
X29 outp inp vbp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X15 outn inn vbn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X9 outn outp vbl vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
X22 vbl outn outp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
X8 vdd vsp vtp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 mult=8 m=8
X1 vdd vsp vtn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 mult=8 m=8
X4 outp inp vtp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 mult=2 m=2
X5 outn inn vtn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 mult=2 m=2
Cw0 outp vss 1f
Cw1 outn vsn 0.3f
.ends ring_stage
"""


class Mirror(unittest.TestCase):
    """Outp's reading stands for both sides: each stage device's mirror is found and named."""

    def test_mirror_of_each_device(self):
        nl, ports = B.netlist_devices(STAGE), B.netlist_ports(STAGE)
        m = B.stage_mirror(nl["ring_stage"], ports["ring_stage"], B.SIDE_PORTS["ring_stage"])
        want = {"x0": "x0", "x2": "x13", "x29": "x15", "x9": "x22", "x8": "x1", "x4": "x5"}
        for a, b in want.items():
            self.assertEqual(m[a], b)
            self.assertEqual(m[b], a)
        self.assertEqual(len(m), 11)                 # the capacitors are left out
        names = B.stage_mirror_names(["m.xs3.x2.msky130_fd_pr__nfet_01v8", "m.xs3b.x9.msky130_fd_pr__nfet_01v8",
                                      "m.xs3.x0.msky130_fd_pr__nfet_01v8", "m.xba.x2.msky130_fd_pr__nfet_01v8"],
                                     {"xs3": "ring_stage", "xs3b": "ring_stage", "xba": "band_array"}, STAGE)
        self.assertEqual(names, {"m.xs3.x2.msky130_fd_pr__nfet_01v8": "m.xs3.x13.msky130_fd_pr__nfet_01v8",
                                 "m.xs3b.x9.msky130_fd_pr__nfet_01v8": "m.xs3b.x22.msky130_fd_pr__nfet_01v8",
                                 "m.xs3.x0.msky130_fd_pr__nfet_01v8": "m.xs3.x0.msky130_fd_pr__nfet_01v8"})

    def test_a_side_without_its_mirror_fails(self):
        text = STAGE.replace("X13 vbn vsn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 mult=4 m=4\n", "")
        nl, ports = B.netlist_devices(text), B.netlist_ports(text)
        with self.assertRaises(B.BudgetError):
            B.stage_mirror(nl["ring_stage"], ports["ring_stage"], B.SIDE_PORTS["ring_stage"])
        # a device of another size on the other side fails too
        text = STAGE.replace("X13 vbn vsn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 mult=4 m=4",
                             "X13 vbn vsn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 mult=2 m=2")
        nl = B.netlist_devices(text)
        with self.assertRaises(B.BudgetError):
            B.stage_mirror(nl["ring_stage"], ports["ring_stage"], B.SIDE_PORTS["ring_stage"])

    def test_the_split_keeps_the_total_and_names_both_sides(self):
        points = np.arange(B.POINTS) * 2 * math.pi / B.POINTS
        freq = np.array(B.NOISE_FREQS)
        fl = lambda a: np.outer(np.full(B.POINTS, a), B.NOISE_FREQS[0] / freq)
        d2, d13, d0 = ("m.xs3.x2.msky130_fd_pr__nfet_01v8", "m.xs3.x13.msky130_fd_pr__nfet_01v8",
                       "m.xs3.x0.msky130_fd_pr__nfet_01v8")
        # at outp: X2 white 3 and flicker 5, X13 white 1 (its part reaching outp), X0 (both sides') white 2
        noise = {"rop": (freq, {d2: fl(5.0), d13: np.zeros((B.POINTS, 2)), d0: np.zeros((B.POINTS, 2))},
                         {d2: np.full(B.POINTS, 3.0), d13: np.ones(B.POINTS), d0: np.full(B.POINTS, 2.0)}),
                 "vsn": (freq, {}, {}), "vsp": (freq, {}, {})}
        isf = (points, np.full(B.POINTS, 2.0))
        bias = {"vsn": (0.0, 0.0), "vsp": (0.0, 0.0)}
        f = np.array([1e4, 1e5])
        w = (2 * math.pi * f) ** 2
        mirror = {d2: d13, d13: d2, d0: d0}
        one = B.ring_device_noise(isf, bias, points, noise, f)
        split = B.ring_device_noise(isf, bias, points, noise, f, mirror)
        tot = lambda r: sum(a + b for a, b in r.values())
        self.assertTrue(np.allclose(tot(split), tot(one), rtol=1e-12))
        # the six copies: three to X2 and three to X13 from each of their readings at outp, h^2 = 4
        self.assertTrue(np.allclose(split[d2][0] * w, 3 * 4 * (3.0 + 1.0)))
        self.assertTrue(np.allclose(split[d13][0] * w, 3 * 4 * (3.0 + 1.0)))
        self.assertTrue(np.allclose(split[d2][1], split[d13][1]))
        self.assertTrue(np.allclose(split[d2][1] * w, 3 * 4 * 5.0 * 1e4 / f))
        # X0, shared by both sides, keeps its six
        self.assertTrue(np.allclose(split[d0][0] * w, 6 * 4 * 2.0))
        # without the mirror, X2's reading took all six copies and X13's its own six
        self.assertTrue(np.allclose(one[d2][0] * w, 6 * 4 * 3.0))



CASES = os.path.join(ROOT, "tests", "cases", "budget_ssc")


def unit(f):
    return np.ones(np.asarray(f, float).shape)


class SscTerms(unittest.TestCase):
    """The spread-spectrum mode's terms: the DTC's errors at the sampling instants through h_ref."""
    P = {"f_ref": 50e6}
    LSB = 2.5e-12

    def table(self, name):
        return B.read_dtc_table(os.path.join(CASES, name))

    def test_white_timing_error_through_a_unit_h_ref(self):
        # sigma^2 per sampling instant: its one-sided PSD 2 sigma^2 / f_ref, integrated over 10 kHz
        # to 25 MHz, is sigma^2 times the band's share of the Nyquist band, (25e6 - 1e4) / 25e6
        sigma = 1.3e-12
        got = B.integrate(B.OFFSETS, B.white_timing_psd(B.OFFSETS, sigma, 50e6) * unit(B.OFFSETS))
        self.assertAlmostEqual(got / (sigma ** 2 * (25e6 - 1e4) / 25e6), 1, places=9)

    def test_first_order_sigma_delta_closed_form(self):
        # one-sided 2 (LSB^2 / 12) / f_ref 4 sin^2(pi f / f_ref): over 0 .. f_ref / 2 it is LSB^2 / 6 (the
        # variance of a first difference of a white error of LSB^2 / 12: twice it); over the band,
        # (LSB^2 / 12)(8 / f_ref)[f / 2 - f_ref sin(2 pi f / f_ref) / (4 pi)] between its ends
        fr, lsb = 50e6, self.LSB
        f = np.linspace(0, fr / 2, 200001)
        self.assertAlmostEqual(B.integrate(f, B.sd1_timing_psd(f, lsb, fr)) / (lsb ** 2 / 6), 1, places=8)
        prim = lambda x: x / 2 - fr * math.sin(2 * math.pi * x / fr) / (4 * math.pi)
        want = lsb ** 2 / 12 * 8 / fr * (prim(25e6) - prim(1e4))
        fb = np.linspace(1e4, 25e6, 200001)
        self.assertAlmostEqual(B.integrate(fb, B.sd1_timing_psd(fb, lsb, fr)) / want, 1, places=8)
        # the log-spaced grid the budget integrates on agrees within 0.1 %
        got = B.integrate(B.OFFSETS, B.sd1_timing_psd(B.OFFSETS, lsb, fr))
        self.assertAlmostEqual(got / want, 1, delta=1e-3)
        # and through a unit h_ref, the term of ssc_terms is the same integral
        codes, _, fall = self.table("dtc_linear.csv")
        var, _ = B.ssc_terms(self.P, unit, codes, fall, lsb, 0.0)
        self.assertAlmostEqual(var["quantisation"] / got, 1, places=12)
        # doubling the LSB quadruples it (a factor of 2 in the step is caught)
        var2, _ = B.ssc_terms(self.P, unit, codes, fall, 2 * lsb, 0.0)
        self.assertAlmostEqual(var2["quantisation"] / var["quantisation"], 4, places=9)

    def test_a_linear_table_has_no_inl(self):
        codes, rise, fall = self.table("dtc_linear.csv")
        var, info = B.ssc_terms(self.P, unit, codes, fall, self.LSB, 0.0)
        # the span at N = 16: two ring periods, 2.5 ns, from code 16: 1000 codes of 2.5 ps
        self.assertAlmostEqual(info["t_wrap"], 2.5e-9, places=20)
        self.assertAlmostEqual(info["c_hi"], 1016, places=6)
        self.assertLess(info["inl_peak"], 1e-18)
        self.assertLess(var["inl"], 1e-36)
        self.assertEqual(var["calibration"], 0.0)
        # the rising edge is straight too (a steeper line: its span ends at code 1006.1)
        _, info_r = B.ssc_terms(self.P, unit, codes, rise, self.LSB, 0.0)
        self.assertAlmostEqual(info_r["c_hi"], 16 + 2.5e-9 / (1.01 * self.LSB), places=6)

    def test_a_bow_of_known_peak_gives_its_harmonics(self):
        # a bow 4 B x (1 - x) = B (2/3 - sum_n (4 / (pi n)^2) cos 2 pi n x): swept at a constant rate of
        # one span in 100 periods, its line at f_ref / 100 has the amplitude 4 B / pi^2
        b = 6e-12
        codes, _, fall = self.table("dtc_bow_fall.csv")
        c_hi, _ = B.dtc_span(codes, fall, 2.5e-9)
        self.assertAlmostEqual(c_hi, 1016, places=6)
        phase = (np.arange(100) / 100) % 1.0
        e = B.dtc_inl(codes, fall, phase, 16, c_hi)
        self.assertAlmostEqual(float(np.max(e)) / b, 1, places=9)
        freq, power = B.line_power(e, 50e6)
        self.assertAlmostEqual(freq[0], 0.5e6, places=6)
        amp = math.sqrt(2 * power[0])                  # one-sided power of a line A cos: A^2 / 2
        self.assertAlmostEqual(amp / (4 * b / math.pi ** 2), 1, delta=1e-3)
        self.assertAlmostEqual(math.sqrt(2 * power[1]) / (4 * b / (math.pi ** 2 * 4)), 1, delta=2e-3)
        # the lines add up to the sequence's variance about its mean
        self.assertAlmostEqual(float(np.sum(power)) / float(np.var(e)), 1, places=9)
        # through the profile and a unit h_ref, every line (31.25 kHz up) lies in the band: the
        # term is the variance of the INL along the profile's phase sequence
        var, info = B.ssc_terms(self.P, unit, codes, fall, self.LSB, 0.0)
        seq = B.dtc_inl(codes, fall, B.ssc_phase(2.5e-9, 50e6), 16, c_hi)
        self.assertAlmostEqual(var["inl"] / float(np.var(seq)), 1, places=9)
        self.assertAlmostEqual(info["inl_peak"] / b, 1, places=6)
        # a bow of twice the peak gives four times the variance
        var2, _ = B.ssc_terms(self.P, unit, codes, 1e-9 + 2 * (fall - 1e-9 - codes * self.LSB) + codes * self.LSB,
                              self.LSB, 0.0)
        self.assertAlmostEqual(var2["inl"] / var["inl"], 4, places=6)

    def test_the_falling_edge_is_the_one_read(self):
        # the bow is on the falling edge only: read as the table reads, the INL is there; with the
        # columns swapped, none
        codes, rise, fall = self.table("dtc_bow_fall.csv")
        var, _ = B.ssc_terms(self.P, unit, codes, fall, self.LSB, 0.0)
        swapped, _ = B.ssc_terms(self.P, unit, codes, rise, self.LSB, 0.0)
        self.assertGreater(var["inl"], 1e-25)
        self.assertLess(swapped["inl"], 1e-36)
        self.assertTrue(np.array_equal(fall, B.read_dtc_table(os.path.join(CASES, "dtc_bow_fall.csv"))[2]))

    def test_gain_residual_sawtooth(self):
        # a gain error eps: the delay error eps x span x phase, a sawtooth of peak-to-peak eps x 2.5 ns;
        # over a modulation period the profile's phase is roughly uniform (the slow spans near the
        # triangle's ends are not swept whole), so its variance is near (eps x span)^2 / 12 (10 % above
        # it here), and it grows as eps^2
        codes, _, fall = self.table("dtc_linear.csv")
        var, _ = B.ssc_terms(self.P, unit, codes, fall, self.LSB, 0.002)
        want = (0.002 * 2.5e-9) ** 2 / 12
        self.assertAlmostEqual(var["calibration"] / want, 1.1, delta=0.05)
        seq = 0.002 * 2.5e-9 * B.ssc_phase(2.5e-9, 50e6)
        self.assertAlmostEqual(var["calibration"] / float(np.var(seq)), 1, places=9)
        var2, _ = B.ssc_terms(self.P, unit, codes, fall, self.LSB, 0.004)
        self.assertAlmostEqual(var2["calibration"] / var["calibration"], 4, places=9)
        # through a weight below 1 at the lines, less
        half = lambda f: 0.5 * unit(f)
        var_h, _ = B.ssc_terms(self.P, half, codes, fall, self.LSB, 0.002)
        self.assertAlmostEqual(var_h["calibration"] / var["calibration"], 0.5, places=9)

    def test_profile_phase(self):
        phase = B.ssc_phase(2.5e-9, 50e6)
        self.assertEqual(phase.size, 1600)
        self.assertTrue(np.all((phase >= 0) & (phase < 1)))
        # period k moves the delay by 0.005 k / 800 x 20 ns (100 ps a period at the top, k = 800)
        steps = np.diff(phase)
        self.assertAlmostEqual(steps[0], 0.0, places=12)
        self.assertAlmostEqual(steps[1] * 2.5e-9, 0.005 / 800 * 20e-9, places=20)
        wraps = np.count_nonzero(steps < 0)
        self.assertIn(wraps, (31, 32))              # 80 ns a modulation period: 32 spans of 2.5 ns
        # a span that does not divide the period's delay fails
        with self.assertRaises(B.BudgetError):
            B.ssc_phase(2.6e-9, 50e6)

    def test_lines_in_the_band_only(self):
        freq = np.array([5e3, 1e4, 1e6, 25e6, 30e6])
        power = np.array([1.0, 2.0, 4.0, 8.0, 16.0])
        self.assertAlmostEqual(B.lines_variance(freq, power, unit), 14.0, places=12)
        self.assertAlmostEqual(B.lines_variance(freq, power, lambda f: np.asarray(f) / 1e6), 2e-2 + 4 + 200, places=9)

    def test_one_column_table(self):
        codes, rise, fall = self.table("dtc_one_column.csv")
        self.assertTrue(np.array_equal(rise, fall))
        c_hi, _ = B.dtc_span(codes, fall, 2.5e-9)
        self.assertAlmostEqual(c_hi, 16 + 1000, places=6)

    def test_missing_or_garbled_table_fails(self):
        for name in ("no_such.csv", "dtc_bad_header.csv", "dtc_not_a_number.csv", "dtc_codes_fall.csv",
                     "dtc_negative.csv", "dtc_one_row.csv", "dtc_fraction_code.csv"):
            with self.assertRaises(B.BudgetError, msg=name):
                B.read_dtc_table(os.path.join(CASES, name))
        # a table that does not reach the span above code 16, or does not hold code 16
        codes, _, fall = self.table("dtc_short.csv")
        with self.assertRaises(B.BudgetError):
            B.dtc_span(codes, fall, 2.5e-9)
        with self.assertRaises(B.BudgetError):
            B.dtc_span(np.array([20.0, 3000.0]), np.array([1e-9, 9e-9]), 2.5e-9)
        # a delay that falls inside the span
        with self.assertRaises(B.BudgetError):
            B.dtc_span(np.array([0.0, 16, 500, 600, 3000]), np.array([1e-9, 1.04e-9, 2.2e-9, 2.1e-9, 9e-9]), 2.5e-9)

    def test_dtc_lsb_from_params(self):
        self.assertEqual(B.dtc_lsb({"dtc_lsb": 2.5e-12}), 2.5e-12)
        for bad in ({}, {"dtc_lsb": 0.0}, {"dtc_lsb": -2.5e-12}, {"dtc_lsb": 2.5}, {"dtc_lsb": "x"}):
            with self.assertRaises(B.BudgetError, msg=repr(bad)):
                B.dtc_lsb(bad)

    def test_gain_residual_given_or_the_rows_bound(self):
        eps, said = B.gain_residual(0.12)
        self.assertAlmostEqual(eps, 0.0012, places=15)
        self.assertIn("ssc_cal_pct", said)
        eps, said = B.gain_residual()
        self.assertAlmostEqual(eps, B.limit_of("ssc_calibration") / 100, places=15)
        self.assertAlmostEqual(eps, 0.002, places=15)       # the locked row's 0.2 %
        self.assertIn("bound", said)
        for bad in (float("nan"), -0.1, 150.0):
            with self.assertRaises(B.BudgetError):
                B.gain_residual(bad)
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "limits.toml")
            with open(path, "w") as h:
                h.write('[[spec]]\nname = "other"\nmax = 1\n')
            with self.assertRaises(B.BudgetError):
                B.gain_residual(path=path)
            with open(path, "w") as h:
                h.write("[[spec\nname = ")
            with self.assertRaises(B.BudgetError):
                B.gain_residual(path=path)


    def test_gain_residual_read_from_the_standard_input(self):
        import io
        self.assertEqual(B.read_cal_line(io.StringIO("0.27\n")), 0.27)
        self.assertEqual(B.read_cal_line(io.StringIO("  0.008 \n")), 0.008)
        self.assertIsNone(B.read_cal_line(io.StringIO("none\n")))
        # the value read is the percentage itself, not a fraction: gain_residual takes it as given
        self.assertAlmostEqual(B.gain_residual(B.read_cal_line(io.StringIO("0.6\n")))[0], 0.006, places=15)
        for bad in ("", "\n", "abc\n", "0.2 %\n", "nan\n", "inf\n", "None\n"):
            with self.assertRaises(B.BudgetError, msg=repr(bad)):
                B.read_cal_line(io.StringIO(bad))

    def test_cli_takes_one_way_of_giving_the_residual(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        with tempfile.TemporaryDirectory() as folder:
            got = subprocess.run([sys.executable, os.path.join(ROOT, "model", "budget.py"), folder,
                                  "--ssc-cal-pct", "0.1", "--ssc-cal-pct-on-stdin"], capture_output=True, text=True,
                                 env=env, input="0.1\n")
            self.assertEqual(got.returncode, 2)
            self.assertIn("usage", got.stderr)

DTC_NET = """* a small DTC-shaped cell: an enable gate, a nested inverter cell, a switch held by the code
.subckt inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
.ends inv
.subckt dtc in code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 en out vdd vss
XMA a in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMB a in s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMC s0 en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
Xi1 a b vdd vss inv
XSW b code0 c vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
C1 c vss 10f
Xi2 b e vdd vss inv
Xi3 e out vdd vss inv
Xtap a t vdd vss inv
.ends dtc
"""


class DtcNoise(unittest.TestCase):
    def test_flatten_names_its_nets_and_devices(self):
        lines, nets, names = B.flatten_cell(DTC_NET, "dtc", B.dtc_ports())
        heads = [ln.split()[0] for ln in lines]
        self.assertEqual(heads[0], "Xdtc_XMA")
        self.assertIn("Xdtc_xi1_XMN", heads)
        self.assertIn("Cdtc_C1", heads)
        self.assertEqual(names["xdtc_xi1_xmn"], "Xi1.XMN")
        self.assertEqual(names["xdtc_xma"], "XMA")
        self.assertEqual(sorted(nets), ["dtc_a", "dtc_b", "dtc_c", "dtc_e", "dtc_s0", "dtc_t"])
        # the ports land on the deck's nets, the nested cell's ports on its instance's nets
        line = next(ln for ln in lines if ln.startswith("Xdtc_xi3_XMN"))
        self.assertEqual(line.split()[1:5], ["dout", "dtc_e", "0", "0"])
        line = next(ln for ln in lines if ln.startswith("Xdtc_XSW"))
        self.assertEqual(line.split()[1:4], ["dtc_b", "dc0", "dtc_c"])
        self.assertEqual(B.dtc_own(["m.xdtc_xi1_xmn.msky130_fd_pr__nfet_01v8", "m.xpul.x1.msky130_fd_pr__nfet_01v8"],
                                   names), {"m.xdtc_xi1_xmn.msky130_fd_pr__nfet_01v8": "dtc Xi1.XMN"})

    def test_missing_cell_or_wrong_ports_or_unknown_element_fails(self):
        with self.assertRaises(B.BudgetError):
            B.flatten_cell(DTC_NET.replace(".subckt dtc", ".subckt dtx"), "dtc", B.dtc_ports())
        with self.assertRaises(B.BudgetError):
            B.flatten_cell(DTC_NET.replace(" en out vdd vss\n", " out vdd vss\n"), "dtc", B.dtc_ports())
        with self.assertRaises(B.BudgetError):
            B.flatten_cell(DTC_NET.replace("C1 c vss 10f", "V1 c vss 0"), "dtc", B.dtc_ports())

    def test_the_path_back_from_the_output(self):
        lines, nets, _ = B.flatten_cell(DTC_NET, "dtc", B.dtc_ports())
        fets = B.fet_lines(lines)
        moving = {"din", "dtc_a", "dtc_b", "dtc_e", "dout", "dtc_t"}
        levels = {"den": 1.8, "dc0": 0.0, "dtc_s0": 0.0, "dtc_c": 0.0}
        path = B.dtc_path(fets, moving, levels, 1.8)
        # the tap (t) leads nowhere on the path; the enable's stack node does not swing
        self.assertEqual(path, {"dout", "dtc_e", "dtc_b", "dtc_a", "din"})
        # with the enable low, the stack's nfet is off but the pfet still passes the input: din stays
        path = B.dtc_path(fets, moving, dict(levels, den=0.0), 1.8)
        self.assertIn("din", path)

    def test_noise_of_one_net_by_hand(self):
        # one net, charging current 10 uA at its crossing, 300 ps from its rail to its crossing in
        # three frozen points; a device of white 4e-24 A^2/Hz throughout: var = (S / 2) W / I^2
        times = np.array([50e-12, 150e-12, 250e-12])
        swing = {"dout": (0.0, 300e-12, times)}
        frozen = {("dout", float(x)): {"dtc X1": (np.zeros(2), 4e-24)} for x in times}
        got = B.dtc_noise_combine(swing, {"dout"}, {"dout": -10e-6}, frozen, B.OFFSETS)
        var, fl = got["dtc X1"]
        self.assertAlmostEqual(var / (4e-24 / 2 * 300e-12 / 1e-10), 1, places=12)
        self.assertFalse(np.any(fl))
        # twice the current: a quarter of the variance; a flicker of 1e-20 A^2/Hz at 10 kHz, 1/f:
        # the charge's PSD (W sqrt(S))^2 / I^2 at 10 kHz, falling as 1/f
        frozen = {("dout", float(x)): {"dtc X1": (np.array([1e-20, 1e-22]), 0.0)} for x in times}
        got = B.dtc_noise_combine(swing, {"dout"}, {"dout": 20e-6}, frozen, B.OFFSETS)
        fl = got["dtc X1"][1]
        want = (300e-12 * 1e-10) ** 2 / (20e-6) ** 2
        self.assertAlmostEqual(fl[0] / want, 1, places=9)
        self.assertAlmostEqual(fl[-1] / fl[0], B.OFFSETS[0] / B.OFFSETS[-1], places=9)
        # as a timing PSD: white as 2 var / f_ref
        total, each = B.dtc_timing_psd({"a": (1e-24, np.zeros(B.OFFSETS.size))}, 50e6)
        self.assertTrue(np.allclose(total, 2e-24 / 50e6))
        with self.assertRaises(B.BudgetError):
            B.dtc_noise_combine(swing, {"dout"}, {"dout": 0.0}, frozen, B.OFFSETS)

    def test_edge_plan_from_waveforms(self):
        # din falls at 51 ns, dout 1 ns later with a 100 ps ramp; a still net and a half-swing one
        t = np.linspace(0, 61e-9, 61001)
        ramp = lambda t0, w, hi_to_lo=True: np.clip(((t - t0) / w) if not hi_to_lo else 1 - (t - t0) / w, 0, 1) * 1.8
        din = np.where(t < 41e-9, ramp(30.95e-9, 0.1e-9, False), ramp(50.95e-9, 0.1e-9))
        dout = np.where(t < 41e-9, ramp(31.95e-9, 0.1e-9, False), ramp(51.95e-9, 0.1e-9))
        waves = {"din": din, "dout": dout, "dtc_still": np.full(t.size, 0.7), "dtc_half": 0.5 * dout}
        t_in, t_out, swing = B.dtc_edge_plan(t, waves, 1.8, 50e6, ["dout", "dtc_still", "dtc_half"])
        self.assertAlmostEqual(t_in, 51e-9, delta=2e-12)
        self.assertAlmostEqual(t_out, 52e-9, delta=2e-12)
        self.assertEqual(set(swing), {"dout"})
        t_rail, t50, times = swing["dout"]
        self.assertAlmostEqual(t50, 52e-9, delta=2e-12)
        self.assertAlmostEqual(t_rail, 51.95e-9, delta=3e-12)
        self.assertEqual(len(times), B.DTC_PER_NODE)
        # an output that does not fall fails
        with self.assertRaises(B.BudgetError):
            B.dtc_edge_plan(t, dict(waves, dout=np.full(t.size, 1.8)), 1.8, 50e6, ["dout"])

    def test_hold_currents_from_the_log(self):
        text = "x\ni(vh_dout) = -1.500000e-05\nnoise\ni(vh_dtc_a) = 2e-06\n"
        got = B.parse_hold_currents(text, [["dout"], ["dtc_a"]])
        self.assertEqual(got, [{"dout": -1.5e-05}, {"dtc_a": 2e-06}])
        with self.assertRaises(B.BudgetError):
            B.parse_hold_currents(text, [["dout"], ["dtc_a"], ["dtc_b"]])
        with self.assertRaises(B.BudgetError):
            B.parse_hold_currents("i(vh_dout) = abc\n", [["dout"]])

    def test_a_note_on_the_value_line_is_not_the_value(self):
        # ngspice wrote its note on the value's line (seen at ff_cold): the value is the number before it
        text = "i(vh_dtc_xi) = -7.952145880e-05Note: Starting dynamic gmin stepping\ni(vh_dout) = 3e-06\n"
        self.assertEqual(B.parse_hold_currents(text, [["dtc_xi"], ["dout"]]),
                         [{"dtc_xi": -7.952145880e-05}, {"dout": 3e-06}])
        # anything else after the number is garbled
        for bad in ("i(vh_dout) = 3e-06x\n", "i(vh_dout) = 3e-06 7\n", "i(vh_dout) = \n", "i(vh_dout) = e-06\n"):
            with self.assertRaises(B.BudgetError):
                B.parse_hold_currents(bad, [["dout"]])

    def test_notes_inside_a_printed_line_are_taken_out(self):
        # ngspice's stderr notes fell inside a printed line, some notes before its rest (the lpf fault's
        # model bench at tt in the whole run of commit f91afba): the line is read whole
        text = ("i(vh_dtc_x) = 1.0e-05\nUsinNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping"
                " completed\ng SPARSE 1.3 as Direct Linear Solver\ni(vhNote: Starting dynamic gmin stepping\n"
                "Note: Dynamic gmin stepping completed\n_dtc_zo) = 1.4652818622e-05\nDoing analysis\n")
        self.assertEqual(B.parse_hold_currents(text, [["dtc_x", "dtc_zo"]]),
                         [{"dtc_x": 1.0e-05, "dtc_zo": 1.4652818622e-05}])
        # a note inside the number joins it again; a value split by other text stays garbled
        self.assertEqual(B.parse_hold_currents("i(vh_dout) = -2.5Note: x\n0e-06\n", [["dout"]]),
                         [{"dout": -2.50e-06}])
        with self.assertRaises(B.BudgetError):
            B.parse_hold_currents("i(vh_dout) = -2.5 Doing\n0e-06\n", [["dout"]])
        with self.assertRaises(B.BudgetError):
            B.parse_hold_currents("i(vhNote: x\n_dtc_zo) = 1e-05\n", [["dtc_x"]])

    def test_without_notes_keeps_the_rest(self):
        self.assertEqual(B.without_notes("a\nNote: b\nc Warning: d\ne\n"), "a\nc e\n")
        self.assertEqual(B.without_notes("g_vsn = 4.7e-03\n"), "g_vsn = 4.7e-03\n")


if __name__ == "__main__":
    unittest.main()
