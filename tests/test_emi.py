"""Tests of the EMI peak reduction (measure/emi.py): signals with known answers, the spread-spectrum
study's synthetic triangle, worst-picking in both orders, and inputs that must fail."""
import cmath
import math
import unittest

import numpy as np

from measure import MeasureError
from measure import emi

FREF = 50e6          # one excess-phase point a reference period
FM = 31.25e3         # the profile's modulation rate, f_ref / 1600
SPREAD = 0.005       # 0.5 % down-spread


def bessel_j(n, x, terms=40):
    """J_n(x) by its power series: sum_m (-1)^m (x/2)^(2m+n) / (m! (m+n)!); J_-n = (-1)^n J_n."""
    if n < 0:
        return (-1) ** n * bessel_j(-n, x, terms)
    return sum((-1) ** m * (x / 2) ** (2 * m + n) / (math.factorial(m) * math.factorial(m + n)) for m in range(terms))


def enbw(rbw3):
    """Equivalent noise bandwidth of the power response 2^(-(2f/w3)^2) = exp(-4 ln2 f^2 / w3^2):
    the integral of a Gaussian, sqrt(pi w3^2 / (4 ln 2)) = 1.0645 w3."""
    return rbw3 / 2 * math.sqrt(math.pi / math.log(2))


def triangle_phase(f0, fs=FREF, periods=4, spread=SPREAD, fm=FM):
    """Excess phase of an ideal (no loop) triangular down-spread: the frequency falls linearly from f0 to
    (1 - spread) f0 and back each modulation period, from the top. Closed form of its integral; over a
    period the phase falls by spread f0 / (2 fm) cycles (64 at 800 MHz: a whole number, the record closes)."""
    u = np.arange(round(periods / fm * fs)) / fs * fm
    whole, r = np.floor(u), u - np.floor(u)
    area = 0.5 * whole + np.where(r < 0.5, r ** 2, 2 * r - r ** 2 - 0.5)
    return -2 * np.pi * spread * f0 / fm * area


def sweep_phase(fs, period, knots_t, knots_f):
    """Excess phase over one period of a piecewise-linear frequency profile through (knots_t, knots_f):
    the trapezoidal integral of the frequency at fs."""
    t = np.arange(round(period * fs)) / fs
    f = np.interp(t, knots_t, knots_f)
    return 2 * np.pi * np.concatenate([[0.0], np.cumsum((f[1:] + f[:-1]) / 2) / fs])


class Unmodulated(unittest.TestCase):
    def test_a_carrier_reads_zero(self):
        n = 6400
        for phase in (np.zeros(n), np.full(n, 1.3), 2 * np.pi * 7 * np.arange(n) / n):   # the last: 7 bins off
            for rbw, width in ((120e3, "-3dB"), (120e3, "-6dB"), (1e6, "-3dB")):
                self.assertAlmostEqual(emi.peak_reduction_db(phase, FREF, rbw, width=width), 0.0, places=9)
            self.assertAlmostEqual(emi.peak_reduction_db(phase, FREF, 120e3, harmonic=3), 0.0, places=9)

    def test_quasi_peak_of_a_carrier_reads_zero(self):
        self.assertAlmostEqual(emi.quasi_peak_reduction_db(np.zeros(6400), FREF), 0.0, places=6)


class BesselLines(unittest.TestCase):
    """Sinusoidal FM with fm = 2 MHz, far wider than the RBW: the filter holds one line, J_n(beta)^2."""

    def phase(self, beta):
        t = np.arange(2500) / FREF             # 50 us: 100 periods of 2 MHz
        return beta * np.sin(2 * np.pi * 2e6 * t)

    def test_the_largest_line(self):
        for beta in (2.405, 0.3, 1.0):
            expect = -10 * math.log10(max(bessel_j(n, beta) ** 2 for n in range(-20, 21)))
            for rbw, width in ((120e3, "-3dB"), (120e3, "-6dB"), (200e3, "-3dB")):
                self.assertAlmostEqual(emi.peak_reduction_db(self.phase(beta), FREF, rbw, width=width), expect, places=4)
        # at beta = 2.405 the carrier is gone (J0 = 0): J1^2 = 0.2695 is the largest, 5.69 dB
        self.assertAlmostEqual(emi.peak_reduction_db(self.phase(2.405), FREF, 120e3), 5.694, places=2)

    def test_unequal_lines_in_both_orders(self):
        # beta sin(wt) + gamma sin(2wt + pi/4): line n is c_n = sum_k J_(n-2k)(beta) J_k(gamma) e^(j k pi/4),
        # unequal on the two sides (beta 1.5, gamma 0.6: |c_-1|^2 = 0.412, |c_1|^2 = 0.158); -phase mirrors it.
        # The power reading and the quasi-peak (one steady line in the filter) both read the largest.
        t = np.arange(2500) / FREF
        for beta, gamma in ((1.5, 0.6), (2.0, 0.5)):
            lines = [sum(bessel_j(n - 2 * k, beta) * bessel_j(k, gamma) * cmath.exp(1j * k * math.pi / 4)
                         for k in range(-15, 16)) for n in range(-14, 15)]
            expect = -10 * math.log10(max(abs(c) ** 2 for c in lines))
            phase = beta * np.sin(2 * np.pi * 2e6 * t) + gamma * np.sin(4 * np.pi * 2e6 * t + math.pi / 4)
            for sign in (1, -1):
                self.assertAlmostEqual(emi.peak_reduction_db(sign * phase, FREF, 120e3), expect, places=6)
                self.assertAlmostEqual(emi.quasi_peak_reduction_db(sign * phase, FREF), expect, places=6)

    def test_the_harmonic_scales_the_phase(self):
        # the third harmonic of beta / 3 is the fundamental of beta, line for line
        for beta in (2.405, 1.0):
            self.assertAlmostEqual(emi.peak_reduction_db(self.phase(beta / 3), FREF, 120e3, harmonic=3),
                                   emi.peak_reduction_db(self.phase(beta), FREF, 120e3), places=9)


class QuasiStatic(unittest.TestCase):
    """A sweep slow against the RBW (rate R << w3^2): the spectrum is the density of the instantaneous
    frequency, and a filter well inside the sweep holds ENBW x that density."""

    FS = 8e6

    def test_a_slow_triangle(self):
        deviation, period = 4e6, 1 / 200           # -2 .. +2 MHz and back in 5 ms: R = 1.6e9 Hz/s
        phase = sweep_phase(self.FS, period, [0, period / 2, period], [-deviation / 2, deviation / 2, -deviation / 2])
        for rbw, width in ((120e3, "-3dB"), (120e3, "-6dB"), (240e3, "-3dB")):
            rbw3 = rbw * emi.WIDTHS[width]
            expect = 10 * math.log10(deviation / enbw(rbw3))        # 14.96, 16.46, 11.95 dB
            self.assertAlmostEqual(emi.peak_reduction_db(phase, self.FS, rbw, width=width), expect, delta=0.05)

    def test_the_denser_half_in_both_orders(self):
        # 75 % of the period over one 2 MHz half, 25 % over the other, then a jump back: the denser half
        # holds 0.75 / 2 MHz; the lower one first, then the upper one first, and each mirrored (-phase).
        # Either way the phase closes by a whole number of cycles (+-2500) over the 5 ms.
        period, half = 1 / 200, 2e6
        for slow in (0.75, 0.25):
            phase = sweep_phase(self.FS, period, [0, slow * period, period * (1 - 1e-9), period], [-half, 0, half, -half])
            for sign in (1, -1):
                for width in ("-3dB", "-6dB"):
                    expect = 10 * math.log10(half / (0.75 * enbw(120e3 * emi.WIDTHS[width])))
                    got = emi.peak_reduction_db(sign * phase, self.FS, 120e3, width=width)
                    self.assertAlmostEqual(got, expect, delta=0.05)


class StudyTriangle(unittest.TestCase):
    """The spread-spectrum architecture study's synthetic case (section 3, "EMI figure"): a 0.5 % triangle
    at 31.25 kHz, 800 MHz, four modulation periods. The study read its loop's output phase (13.27 dB at
    120 kHz -3 dB, 14.22 at -6 dB, 5.74 at 1 MHz, 7.56 quasi-peak) and says the loop moves these by
    0.1 dB; here the clock is ideal (13.16, 14.27, 5.75, 7.45)."""

    @classmethod
    def setUpClass(cls):
        cls.phase = triangle_phase(800e6)

    def test_the_study_figures(self):
        for rbw, width, study in ((120e3, "-3dB", 13.27), (120e3, "-6dB", 14.22), (1e6, "-3dB", 5.74)):
            self.assertAlmostEqual(emi.peak_reduction_db(self.phase, FREF, rbw, width=width), study, delta=0.15)

    def test_wider_filter_reads_less(self):
        r120 = emi.peak_reduction_db(self.phase, FREF, 120e3)
        r1m = emi.peak_reduction_db(self.phase, FREF, 1e6)
        self.assertGreater(r120 - r1m, 6.0)
        # the CISPR -6 dB width is the narrower filter: about 1.1 dB more reduction at 120 kHz
        self.assertAlmostEqual(emi.peak_reduction_db(self.phase, FREF, 120e3, width="-6dB") - r120, 1.1, delta=0.1)

    def test_the_third_harmonic_falls_more(self):
        for rbw in (120e3, 1e6):
            h1 = emi.peak_reduction_db(self.phase, FREF, rbw)
            h3 = emi.peak_reduction_db(self.phase, FREF, rbw, harmonic=3)
            self.assertGreater(h3 - h1, 3.5)     # the study: 17.16 against 13.27, 10.44 against 5.74

    def test_the_grid_and_the_record_do_not_move_it(self):
        for rbw, width in ((120e3, "-6dB"), (120e3, "-3dB"), (1e6, "-3dB")):
            base = emi.peak_reduction_db(self.phase, FREF, rbw, width=width)
            self.assertAlmostEqual(emi.peak_reduction_db(self.phase, FREF, rbw, width=width, grid=4 * emi.GRID), base, delta=0.01)
            # eight periods instead of four (one periodic signal, on another centre grid), and the same
            # clock sampled at 100 MHz
            self.assertAlmostEqual(emi.peak_reduction_db(triangle_phase(800e6, periods=8), FREF, rbw, width=width), base, delta=0.005)
            self.assertAlmostEqual(emi.peak_reduction_db(triangle_phase(800e6, fs=100e6), 100e6, rbw, width=width), base, delta=1e-4)

    def test_quasi_peak_lies_below_the_power_reading(self):
        qp = emi.quasi_peak_reduction_db(self.phase, FREF)
        rms = emi.peak_reduction_db(self.phase, FREF, 120e3, width="-6dB")
        self.assertLess(qp, rms - 5.0)
        self.assertAlmostEqual(qp, 7.56, delta=0.2)
        self.assertGreater(emi.quasi_peak_reduction_db(self.phase, FREF, harmonic=3), qp + 3.0)


class QuasiPeakDetector(unittest.TestCase):
    share = emi.TAU_DISCHARGE / (emi.TAU_CHARGE + emi.TAU_DISCHARGE)

    def test_a_steady_envelope(self):
        got = emi._qp_equilibrium(np.full((2, 100), [[1.0], [0.25]]), 1e-6)
        self.assertTrue(np.allclose(got, [self.share, 0.25 * self.share], rtol=1e-12))

    def test_a_pulse_train(self):
        # pulses of 1 for t_on every period T: the equilibrium in closed form, V_s at each pulse's start:
        # V_e = s + (V_s - s) E1, V_s = V_e E2, E1 = exp(-k t_on), k = 1/tau_c + 1/tau_d, E2 = exp(-t_off / tau_d);
        # the mean of V over the period, from the two exponentials' integrals
        s, k, tau_d = self.share, 1 / emi.TAU_CHARGE + 1 / emi.TAU_DISCHARGE, emi.TAU_DISCHARGE
        for period, duty in ((10e-3, 0.05), (1e-3, 0.3), (128e-6, 0.1)):
            t_on, t_off = duty * period, (1 - duty) * period
            e1, e2 = math.exp(-k * t_on), math.exp(-t_off / tau_d)
            v_s = s * (1 - e1) * e2 / (1 - e1 * e2)
            v_e = s + (v_s - s) * e1
            mean = (s * t_on + (v_s - s) * (1 - e1) / k + v_e * tau_d * (1 - e2)) / period
            steps = 20000
            envelope = (np.arange(steps) < duty * steps).astype(float)
            got = float(emi._qp_equilibrium(envelope, period / steps)[0])
            self.assertAlmostEqual(got / mean, 1.0, delta=2e-4)


class ExcessPhase(unittest.TestCase):
    def test_a_frequency_offset_on_uneven_times(self):
        rng = np.random.default_rng(7)
        t0, span, f0, offset = 1e-3, 20e-6, 800e6, -1.5e6
        t = np.sort(np.concatenate([[t0, t0 + span], t0 + span * rng.random(300)]))
        got = emi.excess_phase(t, (f0 + offset) * t + 0.3, f0, FREF)
        self.assertEqual(got.size, 1000)
        self.assertTrue(np.allclose(got, 2 * np.pi * offset * np.arange(1000) / FREF, atol=1e-6))

    def test_the_study_triangle_from_a_coarser_record(self):
        # the ideal clock's phase in cycles at every fourth reference edge and at one closing edge
        f0, fs = 800e6, FREF / 4
        phase = triangle_phase(f0, fs=fs)
        t = np.arange(phase.size + 1) / fs + 5e-6
        cycles = f0 * t + np.append(phase, phase[0] - 2 * np.pi * 256) / (2 * np.pi)
        uniform = emi.excess_phase(t, cycles, f0, FREF)
        self.assertEqual(uniform.size, 6400)
        for rbw in (120e3, 1e6):
            self.assertAlmostEqual(emi.peak_reduction_db(uniform, FREF, rbw),
                                   emi.peak_reduction_db(triangle_phase(f0), FREF, rbw), delta=0.01)


class BadInputs(unittest.TestCase):
    def test_a_record_too_short_for_the_filter(self):
        phase = np.zeros(round(40e-6 * FREF))          # 40 us: 4.8 bins of 120 kHz, 3.4 at its -6 dB width
        self.assertAlmostEqual(emi.peak_reduction_db(phase, FREF, 120e3), 0.0, places=9)
        for call in (lambda: emi.peak_reduction_db(phase, FREF, 120e3, width="-6dB"),
                     lambda: emi.quasi_peak_reduction_db(phase, FREF),
                     lambda: emi.peak_reduction_db(phase[:1000], FREF, 120e3)):
            with self.assertRaisesRegex(MeasureError, "too short.*fewer than 4"):
                call()

    def test_non_finite_or_empty_phase(self):
        for phase in ([], np.array([np.nan] * 6400), np.append(np.zeros(6399), np.inf), np.zeros((2, 6400)), "0", ["a", "b"], None):
            with self.assertRaises(MeasureError):
                emi.peak_reduction_db(phase, FREF, 1e6)
            with self.assertRaises(MeasureError):
                emi.quasi_peak_reduction_db(phase, FREF)

    def test_bad_parameters(self):
        phase = np.zeros(6400)
        for kwargs in ({"width": "-3 dB"}, {"width": "3dB"}, {"harmonic": 0}, {"harmonic": 1.5}, {"harmonic": True},
                       {"rbw_hz": 0.0}, {"rbw_hz": -1e6}, {"rbw_hz": math.nan}, {"fs_hz": math.inf}, {"grid": 0}):
            args = {"phase_rad": phase, "fs_hz": FREF, "rbw_hz": 1e6, **kwargs}
            with self.assertRaises(MeasureError):
                emi.peak_reduction_db(**args)
        with self.assertRaises(MeasureError):
            emi.quasi_peak_reduction_db(phase, FREF, harmonic=0)
        with self.assertRaises(MeasureError):                       # fs must hold the filter
            emi.peak_reduction_db(np.zeros(1000), 8e6, 2e6)

    def test_a_sampling_rate_too_low(self):
        # a line at 0.45 fs, and the study's third harmonic at 800 MHz sampled at 12.5 MHz (its 12 MHz
        # spread folds back): both fail
        n = 6400
        with self.assertRaisesRegex(MeasureError, "too low"):
            emi.peak_reduction_db(2 * np.pi * 0.45 * np.arange(n), FREF, 120e3)
        with self.assertRaisesRegex(MeasureError, "too low"):
            emi.peak_reduction_db(triangle_phase(800e6, fs=12.5e6), 12.5e6, 1e6, harmonic=3)

    def test_bad_phase_records(self):
        t = np.arange(101) * 20e-9
        good = 800e6 * t
        self.assertEqual(emi.excess_phase(t, good, 800e6, FREF).size, 100)
        cases = [
            (t[::-1], good),                                        # times falling
            (np.append(t[:50], t[49:100]), good),                   # a time repeated
            (np.where(t == t[10], np.nan, t), good),                # a time not finite
            (t, np.where(t == t[10], np.inf, good)),                # a phase not finite
            (t, good[:-1]),                                         # lengths differ
            ([], []),                                               # empty
            (t[:1], good[:1]),                                      # one point
            (t[:3], good[:3]),                                      # two sampling periods only
            (t * 1.003, good),                                      # not a whole number of samples
        ]
        for times, cycles in cases:
            with self.assertRaises(MeasureError):
                emi.excess_phase(times, cycles, 800e6, FREF)
        for f0, fs in ((0.0, FREF), (800e6, -FREF), (math.nan, FREF)):
            with self.assertRaises(MeasureError):
                emi.excess_phase(t, good, f0, fs)


class Spectrum(unittest.TestCase):
    def test_a_carrier_shows_the_filter_itself(self):
        fs, n = 50e6, 6400
        f, db = emi.rbw_spectrum(np.zeros(n), fs, 120e3)
        self.assertAlmostEqual(f[np.argmax(db)], 0.0, delta=fs / n / 8)
        self.assertAlmostEqual(db.max(), 0.0, places=6)
        # -3 dB at +-rbw/2 (the -3 dB width), -12 dB at +-rbw (the Gaussian's square law), both sides
        for offset, want in ((60e3, -3.0103), (-60e3, -3.0103), (120e3, -12.041), (-120e3, -12.041)):
            self.assertAlmostEqual(np.interp(offset, f, db), want, delta=0.05)

    def test_its_peak_is_the_reduction(self):
        fs, n = 50e6, 6400
        t = np.arange(n) / fs
        phase = 2.405 * np.sin(2 * np.pi * 2e6 * t)
        f, db = emi.rbw_spectrum(phase, fs, 120e3)
        self.assertAlmostEqual(-db.max(), emi.peak_reduction_db(phase, fs, 120e3), delta=0.01)

    def test_a_short_record_fails(self):
        with self.assertRaises(MeasureError):
            emi.rbw_spectrum(np.zeros(100), 50e6, 120e3)


if __name__ == "__main__":
    unittest.main()
