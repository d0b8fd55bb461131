"""Tests of the block benches' figures (benches/blocks.py) on signals with known answers: a factor of 2,
a swapped edge or sign must show; a worst is found in both orders; a missing or garbled input fails;
the writer refuses a missing key."""
import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import blocks  # noqa: E402
from measure import MeasureError  # noqa: E402

T800 = 1 / 800e6


def held_sine(x, amp, delay, offset, period=T800, third=0.0):
    """A detector characteristic: a sine of the sampling offset, zero (of its AC part) at delay."""
    ph = 2 * np.pi * (np.asarray(x) - delay) / period
    return offset + amp * (np.sin(ph) + third * np.sin(3 * ph)) / (1 - third if third <= 0 else 1 + 0)


class Detector(unittest.TestCase):
    def sweep(self, n=20, step=1 / 18, start=-0.4):
        return (start + step * np.arange(n)) * T800

    def test_known_sine(self):
        x = self.sweep()
        v = held_sine(x, 0.3, 176e-12, 0.004)
        got = blocks.fit_detector(x, v, T800)
        self.assertAlmostEqual(got["amp"], 0.3, delta=0.003)
        self.assertAlmostEqual(got["delay"] * 1e12, 176, delta=1)
        self.assertAlmostEqual(got["offset"], 0.004, delta=1e-4)
        self.assertAlmostEqual(got["slope"] / (0.3 * 2 * np.pi / T800), 1.0, delta=0.01)

    def test_half_amplitude_and_swapped_sign_show(self):
        x = self.sweep()
        full = blocks.fit_detector(x, held_sine(x, 0.3, 100e-12, 0.0), T800)
        half = blocks.fit_detector(x, held_sine(x, 0.15, 100e-12, 0.0), T800)
        self.assertAlmostEqual(full["slope"] / half["slope"], 2.0, delta=0.02)
        # the inverted characteristic has its rising zero half a period away, not at 100 ps
        inv = blocks.fit_detector(x, -held_sine(x, 0.3, 100e-12, 0.0), T800)
        self.assertAlmostEqual(abs(blocks.wrap(inv["delay"] - 100e-12 - T800 / 2, T800)), 0, delta=2e-12)
        self.assertGreater(inv["slope"], 0)

    def test_slope_of_a_flattened_wave_is_local(self):
        # a trapezoid-like wave (with a third harmonic) is steeper at its zero than its amplitude says
        x = self.sweep(n=24, step=1 / 22)
        ph = 2 * np.pi * (x - 50e-12) / T800
        v = 0.3 * (np.sin(ph) + np.sin(3 * ph) / 6)
        got = blocks.fit_detector(x, v, T800)
        slope = 0.3 * (1 + 0.5) * 2 * np.pi / T800
        self.assertAlmostEqual(got["slope"] / slope, 1.0, delta=0.01)
        self.assertAlmostEqual(got["delay"] * 1e12, 50, delta=1)

    def test_delay_in_both_directions(self):
        x = self.sweep()
        for d in (-200e-12, 200e-12):
            got = blocks.fit_detector(x, held_sine(x, 0.3, d, 0.0), T800)
            self.assertAlmostEqual(got["delay"] * 1e12, d * 1e12, delta=1)

    def test_bad_inputs_fail(self):
        x = self.sweep()
        v = held_sine(x, 0.3, 0, 0)
        with self.assertRaises(MeasureError):
            blocks.fit_detector(x[:5], v[:5], T800)                 # too few samples
        with self.assertRaises(MeasureError):
            blocks.fit_detector(x / 3, v, T800)                     # a third of a period covered
        bad = v.copy()
        bad[3] = np.nan
        with self.assertRaises(MeasureError):
            blocks.fit_detector(x, bad, T800)
        with self.assertRaises(MeasureError):
            blocks.fit_detector(x, np.random.default_rng(1).normal(0, 0.3, x.size), T800)   # no sine


class Pumps(unittest.TestCase):
    def test_gm_and_its_sign(self):
        v = np.array([0, 0.01, -0.01, 0.02, -0.02, 0.04, -0.04, 0.4, -0.4])
        i = -20e-6 * np.tanh(v / 0.4) * 0.4 / 1 + 1e-8
        gm, off = blocks.fit_gm(v, i, 0.05)
        self.assertAlmostEqual(gm / 20e-6, 1.0, delta=0.01)
        self.assertAlmostEqual(off, 1e-8, delta=1e-9)
        gm, _ = blocks.fit_gm(v, -i, 0.05)
        self.assertLess(gm, 0)                                       # a pump of the wrong sign shows

    def test_gm_needs_both_signs(self):
        with self.assertRaises(MeasureError):
            blocks.fit_gm([0.01, 0.02, 0.03], [1, 2, 3], 0.05)

    def test_saturation_picks_the_smaller_in_both_orders(self):
        self.assertAlmostEqual(blocks.saturation_current([0.8, -0.8, 0], [-7e-6, 8e-6, 0]), 7e-6)
        self.assertAlmostEqual(blocks.saturation_current([0.8, -0.8, 0], [-8e-6, 7e-6, 0]), 7e-6)
        with self.assertRaises(MeasureError):
            blocks.saturation_current([0.8, -0.8], [7e-6, 8e-6])    # no sign change
        with self.assertRaises(MeasureError):
            blocks.saturation_current([0.8, 0.4], [-7e-6, -4e-6])

    def test_charge_of_a_pulse(self):
        t = np.linspace(0, 20e-9, 2001)
        i = np.where((t > 10e-9) & (t < 11e-9), 8e-6, 0.0)
        self.assertAlmostEqual(blocks.charge(t, i, 5e-9, 15e-9) / 8e-15, 1.0, delta=0.02)
        self.assertAlmostEqual(blocks.charge(t, -i, 5e-9, 15e-9) / -8e-15, 1.0, delta=0.02)
        with self.assertRaises(MeasureError):
            blocks.charge(t, i, 15e-9, 25e-9)

    def test_pulses_and_swapped_edges(self):
        t = np.linspace(0, 10e-9, 10001)
        y = np.where(((t > 2e-9) & (t < 3e-9)) | ((t > 5e-9) & (t < 7e-9)), 1.8, 0.0)
        got = blocks.pulses(t, y, 0.9)
        self.assertEqual(len(got), 2)
        self.assertAlmostEqual((got[0][1] - got[0][0]) * 1e9, 1.0, delta=0.01)
        self.assertAlmostEqual((got[1][1] - got[1][0]) * 1e9, 2.0, delta=0.01)
        inv = blocks.pulses(t, 1.8 - y, 0.9)                        # the inverted wave's one whole
        self.assertEqual(len(inv), 1)                               # high pulse: 3 to 5 ns
        self.assertAlmostEqual((inv[0][1] - inv[0][0]) * 1e9, 2.0, delta=0.01)
        self.assertAlmostEqual(inv[0][0] * 1e9, 3.0, delta=0.01)


class DeadZone(unittest.TestCase):
    def test_known_dead_zone(self):
        dt = np.array([0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0]) * 1e-9
        w = np.clip(dt - 1.58e-9, 0, None)
        self.assertAlmostEqual(blocks.dead_zone(dt, w) * 1e9, 1.58, delta=0.01)
        self.assertAlmostEqual(blocks.dead_zone(-dt, w) * 1e9, 1.58, delta=0.01)

    def test_double_slope_or_pulse_inside_fails(self):
        dt = np.array([0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0]) * 1e-9
        with self.assertRaises(MeasureError):
            blocks.dead_zone(dt, 2 * np.clip(dt - 1.58e-9, 0, None))
        w = np.clip(dt - 1.58e-9, 0, None)
        w[0] = 0.5e-9
        with self.assertRaises(MeasureError):
            blocks.dead_zone(dt, w)
        with self.assertRaises(MeasureError):
            blocks.dead_zone(dt, np.zeros_like(dt))


class Passives(unittest.TestCase):
    def test_exponential(self):
        t = np.linspace(0, 300e-9, 3001)
        y = 0.04 * np.exp(-t / 46e-9)
        a, tau = blocks.exp_decay(t, y, 1e-9, 120e-9)
        self.assertAlmostEqual(tau * 1e9, 46, delta=0.1)
        self.assertAlmostEqual(a / (0.04 * math.exp(-1 / 46)), 1.0, delta=0.001)
        a, tau = blocks.exp_decay(t, -y, 1e-9, 120e-9)
        self.assertLess(a, 0)
        with self.assertRaises(MeasureError):
            blocks.exp_decay(t, y - 0.02, 1e-9, 120e-9)               # crosses zero
        with self.assertRaises(MeasureError):
            blocks.exp_decay(t, 0.04 * np.exp(-t / 46e-9) + 0.02 * np.exp(-t / 5e-9), 1e-9, 120e-9)

    def test_rc_and_loop_filter(self):
        f = np.array([1e3, 1e5, 1e6, 10 ** 8.5])
        w = 2 * np.pi * f
        r, c = blocks.rc_parallel(f[:3], 1 / 400e3 + 1j * w[:3] * 100e-15)
        self.assertAlmostEqual(r / 400e3, 1, delta=1e-6)
        self.assertAlmostEqual(c / 100e-15, 1, delta=1e-6)
        y = 1j * w * 0.33e-12 + 1 / (18e3 + 1 / (1j * w * 5.1e-12))
        r1, c1, c2 = blocks.loop_filter(f, y, 10 ** 8.5, 1e6)
        self.assertAlmostEqual(r1 / 18e3, 1, delta=1e-3)
        self.assertAlmostEqual(c1 / 5.1e-12, 1, delta=1e-3)
        self.assertAlmostEqual(c2 / 0.33e-12, 1, delta=1e-3)
        # swapped capacitors (C2 the large one) are not the same network
        y2 = 1j * w * 5.1e-12 + 1 / (18e3 + 1 / (1j * w * 0.33e-12))
        r1b, c1b, c2b = blocks.loop_filter(f, y2, 10 ** 8.5, 1e6)
        self.assertAlmostEqual(c2b / 5.1e-12, 1, delta=1e-2)
        with self.assertRaises(MeasureError):
            blocks.loop_filter(f, y, 1e9 * 3, 1e6)                   # no point near the frequency
        with self.assertRaises(MeasureError):
            blocks.rc_parallel(f[:3], -(1 / 400e3) + 1j * w[:3] * 100e-15)


class Timing(unittest.TestCase):
    def test_settling_to_a_fraction(self):
        t = np.linspace(0, 4e-6, 4001)
        y = 20e-6 * (1 - np.exp(-np.clip(t - 1e-7, 0, None) / 100e-9))
        got, final = blocks.settled_within(t, y, 1e-7, 0.05, 200e-9)
        self.assertAlmostEqual(got / (100e-9 * math.log(20)), 1.0, delta=0.02)
        got1, _ = blocks.settled_within(t, y, 1e-7, 0.01, 200e-9)
        self.assertAlmostEqual(got1 / (100e-9 * math.log(100)), 1.0, delta=0.02)
        falling = 1.8 - y / 20e-6 * 1.2                              # from 1.8 V down to 0.6 V
        got2, final2 = blocks.settled_within(t, falling, 1e-7, 0.01, 200e-9)
        self.assertAlmostEqual(final2, 0.6, delta=1e-3)
        self.assertAlmostEqual(got2 / (100e-9 * math.log(200)), 1.0, delta=0.03)   # 1.2 V to 6 mV

    def test_unsettled_fails(self):
        t = np.linspace(0, 1e-6, 1001)
        with self.assertRaises(MeasureError):
            blocks.settled_within(t, 1 + t / 1e-6, 0, 0.01, 1e-7)    # still rising at the end

    def test_swing_start(self):
        t = np.linspace(0, 60e-9, 60001)
        env = np.clip((t - 10e-9) / 20e-9, 0, 1)
        d = 1.7 * env * np.sin(2 * np.pi * 8e8 * t)
        got, swing = blocks.swing_start(t, d, 1e-9)
        self.assertAlmostEqual(swing, 1.7, delta=0.01)
        self.assertAlmostEqual((got + 1e-9) * 1e9, 28, delta=0.7)    # 90 % of the ramp: 28 ns
        with self.assertRaises(MeasureError):
            blocks.swing_start(t, d, 59e-9)
        # a final swing given: 90 % of 1.7 V is the same 28 ns; of 1.5 V (90 %: 1.35 V) 26 ns
        got, swing = blocks.swing_start(t, d, 1e-9, final=1.7)
        self.assertAlmostEqual((got + 1e-9) * 1e9, 28, delta=0.7)
        got, swing = blocks.swing_start(t, d, 1e-9, final=1.5)
        self.assertEqual(swing, 1.5)
        self.assertAlmostEqual((got + 1e-9) * 1e9, 10 + 20 * 0.9 * 1.5 / 1.7, delta=0.7)
        with self.assertRaises(MeasureError):                       # never reaches 90 % of 2 V
            blocks.swing_start(t, d, 1e-9, final=2.0)
        with self.assertRaises(MeasureError):
            blocks.swing_start(t, d, 1e-9, final=float("nan"))

    def test_start_too_late_fails(self):
        t = np.linspace(0, 300e-9, 300001)
        env = np.clip((t - 220e-9) / 70e-9, 0, 1)
        d = 1.7 * env * np.sin(2 * np.pi * 8e8 * t)
        w = {"ring_en_l": (t, np.where(t > 0.1e-9, 1.8, 0.0)), "rop": (t, 0.9 + d / 2), "ron": (t, 0.9 - d / 2)}
        with self.assertRaises(MeasureError):                       # 90 % of the swing at 283 ns of 300
            blocks.start_figures(w, 1.8, 300e-9)
        env = np.clip((t - 50e-9) / 40e-9, 0, 1)
        d = 1.7 * env * np.sin(2 * np.pi * 8e8 * t)
        w["rop"], w["ron"] = (t, 0.9 + d / 2), (t, 0.9 - d / 2)
        got = blocks.start_figures(w, 1.8, 300e-9)
        self.assertAlmostEqual(got["t_ring"] * 1e9, 86 - 0.1, delta=0.7)

    def test_start_with_the_settled_swing(self):
        # a short run (110 ns) that ends below its settled swing: 90 % of the settled 1.7 V at 86 ns
        t = np.linspace(0, 110e-9, 110001)
        env = np.clip((t - 50e-9) / 40e-9, 0, 1) * 0.95
        d = 1.7 * env * np.sin(2 * np.pi * 8e8 * t)
        w = {"ring_en_l": (t, np.where(t > 0.1e-9, 1.8, 0.0)), "rop": (t, 0.9 + d / 2), "ron": (t, 0.9 - d / 2)}
        got = blocks.start_figures(w, 1.8, 110e-9, final=1.7)
        self.assertAlmostEqual(got["t_ring"] * 1e9, 50 + 40 * 0.9 / 0.95 - 0.1, delta=0.7)
        self.assertEqual(got["swing"], 1.7)
        with self.assertRaises(MeasureError):     # its own last peaks: 90 % at 84 ns, under 30 ns from the end
            blocks.start_figures(w, 1.8, 110e-9)
        with self.assertRaises(MeasureError):     # the ring never reaches 90 % of 1.85 V
            blocks.start_figures(w, 1.8, 110e-9, final=1.85)
        late = {**w, "ron": (t, 0.9 - np.where(t < 100e-9, d, d / 3) / 2), "rop": (t, 0.9 + np.where(t < 100e-9, d, d / 3) / 2)}
        with self.assertRaises(MeasureError):     # its last half cycles fall far under the settled swing
            blocks.start_figures(late, 1.8, 110e-9, final=1.7)

    def test_drift_both_signs(self):
        t = np.linspace(0, 20e-6, 2001)
        self.assertAlmostEqual(blocks.drift(t, 0.9 + 5.0 * t, 5e-6, 20e-6), 5.0, delta=1e-6)
        self.assertAlmostEqual(blocks.drift(t, 0.9 - 5.0 * t, 5e-6, 20e-6), -5.0, delta=1e-6)


class Standby(unittest.TestCase):
    """standby_drift: the held vctrl's current over the capacitance on it."""

    def case(self, i0=26e-12, cap=19.2e-12, g=1e-10, v_lock=0.87):
        v = np.array([v_lock - 0.01, v_lock, v_lock + 0.01])
        i = i0 + g * (v - v_lock)
        f = np.array([1e3, 2e3])
        y = g + 1j * 2 * np.pi * f * cap
        return v, i, f, y, v_lock

    def test_known_drift_both_signs(self):
        got = blocks.standby_drift(*self.case())
        self.assertAlmostEqual(got["leak_stby"], 26e-12 / 19.2e-12, delta=1e-6)
        self.assertAlmostEqual(got["stby_cap"] / 19.2e-12, 1.0, delta=1e-9)
        self.assertAlmostEqual(got["stby_leak_slope"], 1e-10, delta=1e-15)
        self.assertAlmostEqual(blocks.standby_drift(*self.case(i0=-26e-12))["leak_stby"],
                               -26e-12 / 19.2e-12, delta=1e-6)
        # twice the capacitance halves the drift
        self.assertAlmostEqual(blocks.standby_drift(*self.case(cap=38.4e-12))["leak_stby"],
                               13e-12 / 19.2e-12, delta=1e-6)

    def test_the_point_at_v_lock_is_read_in_either_order(self):
        v, i, f, y, v_lock = self.case(g=5e-9)
        got = blocks.standby_drift(v[::-1], i[::-1], f[::-1], y[::-1], v_lock)
        self.assertAlmostEqual(got["leak_stby"], 26e-12 / 19.2e-12, delta=1e-6)

    def test_bad_inputs_fail(self):
        v, i, f, y, v_lock = self.case()
        with self.assertRaises(MeasureError):                        # no point at v_lock
            blocks.standby_drift(v + 0.005, i, f, y, v_lock)
        with self.assertRaises(MeasureError):                        # not a capacitance
            blocks.standby_drift(v, i, f, np.conj(y), v_lock)
        with self.assertRaises(MeasureError):
            blocks.standby_drift(v, i * np.nan, f, y, v_lock)
        with self.assertRaises(MeasureError):
            blocks.standby_drift(v[:1], i[:1], f, y, v_lock)
        with self.assertRaises(MeasureError):
            blocks.standby_drift(v, i, f[:1], y, v_lock)


class EdgeGap(unittest.TestCase):
    """edge_gap: the narrowest pulse past the fitted dead zone that the detector gives."""

    def test_known_edge_in_either_order(self):
        excess = [0.02e-9, 0.05e-9, 0.08e-9, 0.11e-9, 0.14e-9]
        self.assertAlmostEqual(blocks.edge_gap(excess, [0, 0, 0, 1, 1]), 0.095e-9, delta=1e-15)
        self.assertAlmostEqual(blocks.edge_gap(excess[::-1], [1, 1, 0, 0, 0]), 0.095e-9, delta=1e-15)
        # one step earlier reads one step lower
        self.assertAlmostEqual(blocks.edge_gap(excess, [0, 0, 1, 1, 1]), 0.065e-9, delta=1e-15)

    def test_bad_inputs_fail(self):
        excess = [0.02e-9, 0.05e-9, 0.08e-9]
        with self.assertRaises(MeasureError):                        # every offset pulsed: edge below them
            blocks.edge_gap(excess, [1, 1, 1])
        with self.assertRaises(MeasureError):                        # none did: edge above them
            blocks.edge_gap(excess, [0, 0, 0])
        with self.assertRaises(MeasureError):                        # a pulse, then none further out
            blocks.edge_gap(excess, [0, 1, 0])
        with self.assertRaises(MeasureError):
            blocks.edge_gap(excess, [0, 1])
        with self.assertRaises(MeasureError):
            blocks.edge_gap([0.02e-9, float("nan"), 0.08e-9], [0, 1, 1])


class StopFigures(unittest.TestCase):
    """stop_figures: stopdly's fall (the logic's ring_en to the ring's enable) and the gate's last pulses."""

    VDD = 1.8

    def waves(self, t_fall=20e-9, t_dly=11e-9, stop_high=False, t_gate_close=23.5e-9):
        t = np.arange(0.0, 60e-9, 5e-12)
        en_l = np.where(t < t_fall, self.VDD, 0.0)
        en = np.where(t < t_fall + t_dly, self.VDD, 0.0)
        half = 1e-9                                    # a 500 MHz ring
        t_stop = t_fall + t_dly + (1.5e-9 if stop_high else 0.0)   # 32.5 ns: in a high phase
        ph = np.minimum(t, t_stop) / half
        ck = np.where(np.floor(ph) % 2 == 0, self.VDD, 0.0)
        gck = np.where(t < t_gate_close, ck, 0.0)
        if stop_high:                                  # the ring froze high with the gate open
            gck = ck.copy()
        return {"ring_en_l": (t, en_l), "ring_en": (t, en), "ck": (t, ck), "gck": (t, gck)}

    def test_known_delay_and_pulses(self):
        fig = blocks.stop_figures(self.waves(), self.VDD, at=20e-9)
        self.assertAlmostEqual(fig["t_stop"], 11e-9, delta=10e-12)
        self.assertAlmostEqual(fig["half_period"], 1e-9, delta=10e-12)
        self.assertTrue(fig["gck_low_at_end"])
        # the ring's pulses after the step: the one rising at 22 ns, then none (the gate closed at 23.5 ns)
        self.assertEqual(len(fig["gate_pulses"]), 1)
        self.assertAlmostEqual(fig["gate_pulses"][0][0], 2e-9, delta=10e-12)
        self.assertAlmostEqual(fig["gate_pulses"][0][1], 1e-9, delta=10e-12)
        # twice the delay reads twice
        fig2 = blocks.stop_figures(self.waves(t_dly=22e-9), self.VDD, at=20e-9)
        self.assertAlmostEqual(fig2["t_stop"], 22e-9, delta=10e-12)

    def test_a_clock_held_high_reads_so(self):
        fig = blocks.stop_figures(self.waves(stop_high=True), self.VDD, at=20e-9)
        self.assertFalse(fig["gck_low_at_end"])

    def test_missing_or_garbled_runs_fail(self):
        w = self.waves()
        for name in ("ring_en_l", "ring_en", "ck", "gck"):
            bad = dict(w)
            del bad[name]
            with self.assertRaises(MeasureError):
                blocks.stop_figures(bad, self.VDD, at=20e-9)
        t, _ = w["ring_en"]
        never = dict(w, ring_en=(t, np.full_like(t, self.VDD)))      # the enable never falls
        with self.assertRaises(MeasureError):
            blocks.stop_figures(never, self.VDD, at=20e-9)
        flat = dict(w, ck=(t, np.zeros_like(t)))                      # no ring before the step
        with self.assertRaises(MeasureError):
            blocks.stop_figures(flat, self.VDD, at=20e-9)


class SourceResistance(unittest.TestCase):
    """source_resistance: vtsw's hold, the slope of the held node against the current into it."""

    def test_known_slope(self):
        i = np.array([0.0, 10e-6])
        self.assertAlmostEqual(blocks.source_resistance(i, 0.6004 + 1350.0 * i), 1350.0, delta=1e-6)
        # twice the resistance reads twice; the points in either order read the same
        self.assertAlmostEqual(blocks.source_resistance(i, 0.6 + 2700.0 * i), 2700.0, delta=1e-6)
        self.assertAlmostEqual(blocks.source_resistance(i[::-1], (0.6 + 1350.0 * i)[::-1]), 1350.0,
                               delta=1e-6)

    def test_bad_inputs_fail(self):
        i = np.array([0.0, 10e-6])
        with self.assertRaises(MeasureError):                        # the node falls as current flows in
            blocks.source_resistance(i, 0.6 - 1350.0 * i)
        with self.assertRaises(MeasureError):                        # one operating point
            blocks.source_resistance(i[:1], np.array([0.6]))
        with self.assertRaises(MeasureError):                        # no change of current
            blocks.source_resistance(np.array([1e-5, 1e-5]), np.array([0.6, 0.61]))
        with self.assertRaises(MeasureError):
            blocks.source_resistance(i, np.array([0.6, np.nan]))
        with self.assertRaises(MeasureError):                        # lengths differ
            blocks.source_resistance(i, np.array([0.6, 0.61, 0.62]))


class RingSwing(unittest.TestCase):
    def test_peaks_of_a_coarse_sine(self):
        # 25 points a cycle at 800 MHz, the samples off the peaks: the refined peaks read the swing
        t = np.arange(0, 30e-9, 50e-12) + 25e-12
        d = 1.7 * np.sin(2 * np.pi * 8e8 * t)
        times, peaks = blocks.half_cycle_peaks(t, d, 0.0)
        self.assertTrue(np.allclose(peaks, 1.7, rtol=2e-4))
        self.assertLess(np.max(np.abs(d)), 1.7 * 0.999)               # the raw samples read low
        self.assertAlmostEqual(times[0] * 8e8 % 0.5, 0.25, delta=0.002)  # a quarter cycle: the peak

    def test_settled_swing_and_unsettled_fails(self):
        t = np.arange(0, 60e-9, 20e-12)
        d = 1.2 * np.sin(2 * np.pi * 5e8 * t)
        self.assertAlmostEqual(blocks.settled_swing(t, d, 10e-9) / 1.2, 1.0, delta=1e-3)
        self.assertAlmostEqual(blocks.settled_swing(t, 2 * d, 10e-9) / 2.4, 1.0, delta=1e-3)
        growing = d * (0.5 + t / 60e-9)
        with self.assertRaises(MeasureError):
            blocks.settled_swing(t, growing, 10e-9)
        with self.assertRaises(MeasureError):                         # fewer than ten half cycles
            blocks.settled_swing(t, d, 55e-9)


class RingWindow(unittest.TestCase):
    def test_frequency_over_the_window_only(self):
        t = np.arange(0, 45e-9, 2e-12)
        # 700 MHz until 20 ns, then 500 MHz, phase continuous
        phase = np.where(t < 20e-9, 700e6 * t, 700e6 * 20e-9 + 500e6 * (t - 20e-9))
        d = np.sin(2 * np.pi * phase)
        w = {"rop": (t, 0.9 + d / 2), "ron": (t, 0.9 - d / 2)}
        got = blocks.ring_figures(w, 1.8, [], 45e-9, 25e-9)
        self.assertAlmostEqual(got["f"] / 500e6, 1.0, delta=2e-4)
        whole = blocks.ring_figures(w, 1.8, [], 45e-9, 44e-9)
        self.assertGreater(whole["f"], 520e6)


class RingFrequency(unittest.TestCase):
    def rows(self, code=6):
        # ln f quadratic in vctrl: 740 MHz at 0.6 V, 795 at 0.9 V, 840 at 1.2 V
        return [(code, 0, 0.6, 740e6), (code, 0, 0.9, 795e6), (code, 0, 1.2, 840e6), (code, 1, 0.6, 780e6),
                (code + 1, 0, 0.6, 1e9), (code + 1, 0, 0.9, 1.1e9), (code + 1, 0, 1.2, 1.2e9)]

    def test_the_rows_and_between(self):
        rows = self.rows()
        for v, f in ((0.6, 740e6), (0.9, 795e6), (1.2, 840e6)):
            self.assertAlmostEqual(blocks.ring_frequency(rows, 6, v) / f, 1.0, delta=1e-9)
        f = blocks.ring_frequency(rows, 6, 1.05)
        self.assertTrue(795e6 < f < 840e6)
        # the quadratic bends where the straight line would not: above the chord at 1.05 V
        self.assertGreater(f, (795e6 + 840e6) / 2)
        self.assertGreater(blocks.ring_frequency(rows, 7, 0.9), 1.05e9)   # the band asked for, not another

    def test_outside_or_missing_rows_fail(self):
        rows = self.rows()
        with self.assertRaises(MeasureError):
            blocks.ring_frequency(rows, 6, 1.3)
        with self.assertRaises(MeasureError):
            blocks.ring_frequency(rows, 9, 0.9)
        with self.assertRaises(MeasureError):
            blocks.ring_frequency([r for r in rows if r[2] != 0.9], 6, 0.8)


class DetectorTiming(unittest.TestCase):
    def test_reference_period_stop_and_step(self):
        for f in (800e6, 500e6):
            t_ref, stop, step = blocks.detector_timing(f, 5e-9)
            turns = t_ref * f
            self.assertAlmostEqual(turns % 1, blocks.DET_STEP, delta=1e-9)
            self.assertLess(abs(t_ref - 20e-9), 0.5 / f)
            self.assertAlmostEqual(step / min(blocks.DET_MAX_STEP, 1 / (f * blocks.DET_POINTS)), 1.0, delta=1e-9)
            # the last judged edge: the reference's falling edge DET_SKIP + DET_SAMPLES - 1 periods on
            last_fall = 5e-9 + (blocks.DET_SKIP + blocks.DET_SAMPLES - 1) * t_ref + t_ref / 2
            self.assertAlmostEqual(stop - last_fall, blocks.DET_TAIL, delta=1e-15)
        with self.assertRaises(MeasureError):
            blocks.detector_timing(0.0)

    def test_divider_releases_walk_a_quarter_period(self):
        period = 1.25e-9
        rel = blocks.divider_releases(period)
        self.assertEqual(len(rel), 4)
        for (a, b), (c, d) in zip(rel[:-1], rel[1:]):
            self.assertAlmostEqual(b - a, blocks.RELEASE_HIGH, delta=1e-15)
            self.assertAlmostEqual(((c - a) / period) % 1, 0.25, delta=1e-6)
        self.assertLess(rel[-1][1] - rel[0][0], 70e-9)                  # ring_800's four releases in 70 ns
        with self.assertRaises(MeasureError):
            blocks.divider_releases(0.0)


def rows_table(step=40e6, span=100e6, base=500e6, vl=0.6, vh=1.2):
    rows = []
    for c in range(32):
        lo = base + c * step
        rows += [(c, 0, vl, lo), (c, 0, (vl + vh) / 2, lo + span * 0.55), (c, 0, vh, lo + span),
                 (c, 1, vl, lo + step), (c, 1, vh, lo + step + span)]
    return rows


class Tuning(unittest.TestCase):
    def test_band_for_a_target(self):
        rows = rows_table()
        band, v, slope = blocks.band_for(rows, 800e6)
        # bands 6 (740..840) and 7 (780..880) hold 800 MHz; band 6 with 40 MHz either side... band 6's
        # margin is min(60, 40) = 40, band 7's min(20, 80) = 20: band 6
        self.assertEqual(band, 6)
        # 800 MHz lies between its middle point (795 MHz at 0.9 V) and VH (840 MHz at 1.2 V)
        self.assertAlmostEqual(slope / (45e6 / 0.3), 1.0, delta=1e-9)
        self.assertAlmostEqual(v, 0.9 + 5e6 / (45e6 / 0.3), delta=1e-9)
        with self.assertRaises(MeasureError):
            blocks.band_for(rows, 3e9)

    def test_most_margin_in_both_orders(self):
        # 820 MHz: band 6 (740..840) has 20 MHz of margin, band 7 (780..880) 40 MHz: band 7;
        # 780 MHz: band 6 has 40, band 7 none (780 is its lower end), band 5 (700..800) 20: band 6
        self.assertEqual(blocks.band_for(rows_table(), 820e6)[0], 7)
        self.assertEqual(blocks.band_for(rows_table(), 780e6)[0], 6)

    def test_rows_rule(self):
        blocks.check_rows(rows_table())
        rows = [r for r in rows_table() if not (r[0] == 5 and r[1] == 0 and r[2] not in (0.6, 1.2))]
        with self.assertRaises(MeasureError):
            blocks.check_rows(rows)                                   # band 5 has no middle point
        rows = [r for r in rows_table() if not (r[0] == 31 and r[1] == 1 and r[2] == 1.2)]
        with self.assertRaises(MeasureError):
            blocks.check_rows(rows)


def params():
    p = {k: 1.0 for k in blocks.KEYS}
    p["corner"] = "tt"
    return p


class Writer(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            p = params()
            p["gm1"] = 1.65e-5
            p["extra_key"] = 3.0
            blocks.write(folder, p, rows_table(), ["a note"])
            back = blocks.read_params(os.path.join(folder, "params.txt"))
            self.assertEqual(back["corner"], "tt")
            self.assertAlmostEqual(back["gm1"], 1.65e-5)
            self.assertEqual(back["extra_key"], 3.0)
            with open(os.path.join(folder, "tuning.csv")) as handle:
                lines = handle.read().splitlines()
            self.assertEqual(lines[0], "code,dlsb,vctrl_v,f_hz")
            self.assertEqual(len(lines), 1 + 32 * 5)

    def test_missing_or_bad_key_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            for k in ("det_slope_500", "leak_stby", "corner"):
                p = params()
                del p[k]
                with self.assertRaises(MeasureError):
                    blocks.write(folder, p, rows_table())
            p = params()
            p["tau"] = float("nan")
            with self.assertRaises(MeasureError):
                blocks.write(folder, p, rows_table())
            p = params()
            p["corner"] = "two words"
            with self.assertRaises(MeasureError):
                blocks.write(folder, p, rows_table())
            self.assertFalse(os.path.exists(os.path.join(folder, "params.txt")))

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.txt")
            blocks.write(folder, params(), rows_table())
            with open(path) as handle:
                text = handle.read()
            with open(path, "w") as out:
                out.write(text.replace("gm1 1", "gm1 one"))
            with self.assertRaises(MeasureError):
                blocks.read_params(path)
            with open(path, "w") as out:
                out.write("\n".join(l for l in text.splitlines() if not l.startswith("dz ")))
            with self.assertRaises(MeasureError):
                blocks.read_params(path)
            with self.assertRaises(MeasureError):
                blocks.read_params(os.path.join(folder, "none.txt"))


def square(t, starts, width, high=1.8):
    """High from each start for width."""
    y = np.zeros_like(t)
    for s in starts:
        y[(t >= s) & (t < s + width)] = high
    return y


def pump_waves(levels, gm1=16e-6, gm2=16e-6, gain=0.9, i_sat=8e-6, sign=-1.0):
    """A pump run's waveforms with known answers: ref edges every 20 ns from 5 ns, smp falling 0.2 ns
    after ref falls, pul 0.4 ns after that for 1 ns, the held levels constant over each period."""
    t = np.arange(0, 5e-9 + len(levels) * 20e-9 + 1e-9, 10e-12)
    refs = 5e-9 + 20e-9 * np.arange(len(levels))
    ref = square(t, refs, 10e-9)
    smp = square(t, refs + 0.2e-9, 10e-9)
    pul = square(t, refs + 10.6e-9, 1e-9)
    k = np.clip(((t - 5e-9) // 20e-9).astype(int), 0, len(levels) - 1)
    v = np.array(levels)[k]
    on = pul > 0.9
    i1 = np.where(on, sign * i_sat * np.tanh(gm1 * v / i_sat), 0.0)
    i2 = np.where(on, sign * i_sat * np.tanh(gm2 * gain * v / i_sat), 0.0)
    return {"ref": (t, ref), "smp": (t, smp), "pul": (t, pul), "vsp": (t, 0.55 + v / 2),
            "vsn": (t, 0.55 - v / 2), "hpp": (t, 0.6 + gain * v / 2), "hpn": (t, 0.6 - gain * v / 2),
            "i(vm1)": (t, i1), "i(vm2)": (t, i2)}


class PumpRun(unittest.TestCase):
    def test_known_pump(self):
        w = pump_waves(blocks.PUMP_LEVELS)
        got = blocks.pump_figures(w, 1.8, len(blocks.PUMP_LEVELS), blocks.PUMP_SMALL)
        self.assertAlmostEqual(got["tau"] * 1e9, 1.0, delta=0.02)
        self.assertAlmostEqual(got["t_pul"] * 1e9, 0.4, delta=0.02)
        self.assertAlmostEqual(got["gm1"] / 16e-6, 1.0, delta=0.03)
        self.assertAlmostEqual(got["gm2_cell"] / 16e-6, 1.0, delta=0.03)
        self.assertAlmostEqual(got["i_sat"] / (8e-6 * math.tanh(16e-6 * 0.8 / 8e-6)), 1.0, delta=0.03)

    def test_half_gm_and_wrong_sign_show(self):
        got = blocks.pump_figures(pump_waves(blocks.PUMP_LEVELS, gm1=8e-6), 1.8, len(blocks.PUMP_LEVELS), blocks.PUMP_SMALL)
        self.assertAlmostEqual(got["gm1"] / 8e-6, 1.0, delta=0.03)
        got = blocks.pump_figures(pump_waves(blocks.PUMP_LEVELS, sign=1.0), 1.8, len(blocks.PUMP_LEVELS), blocks.PUMP_SMALL)
        self.assertLess(got["gm1"], 0)

    def test_charge_outside_the_window_and_after_large_levels_is_left_out(self):
        w = pump_waves(blocks.PUMP_LEVELS)
        t, i1 = w["i(vm1)"]
        refs = 5e-9 + 20e-9 * np.arange(len(blocks.PUMP_LEVELS))
        kick = square(t, refs + 16e-9, 0.5e-9, 1e-6)                 # 0.5 fC at each input step
        w["i(vm1)"] = (t, i1 + kick)
        _, i2 = w["i(vm2)"]
        late = np.where(t > refs[blocks.PUMP_SMALL], 3e-6, 0.0) * (square(t, refs + 10.6e-9, 1e-9) > 0)
        w["i(vm2)"] = (t, i2 + late)                                  # pump 2 off after the large levels
        got = blocks.pump_figures(w, 1.8, len(blocks.PUMP_LEVELS), blocks.PUMP_SMALL)
        self.assertAlmostEqual(got["gm1"] / 16e-6, 1.0, delta=0.03)
        self.assertAlmostEqual(got["gm2_cell"] / 16e-6, 1.0, delta=0.03)

    def test_missing_window_fails(self):
        w = pump_waves(blocks.PUMP_LEVELS)
        t, pul = w["pul"]
        w["pul"] = (t, np.zeros_like(pul))
        with self.assertRaises(MeasureError):
            blocks.pump_figures(w, 1.8, len(blocks.PUMP_LEVELS), blocks.PUMP_SMALL)
        w = pump_waves(blocks.PUMP_LEVELS)
        del w["i(vm2)"]
        with self.assertRaises((MeasureError, KeyError)):
            blocks.pump_figures(w, 1.8, len(blocks.PUMP_LEVELS), blocks.PUMP_SMALL)


def helper_waves(offsets, dz=1.5e-9, i_up=10e-6, i_dn=9e-6, swap=False):
    t = np.arange(0, 5e-9 + len(offsets) * 20e-9 + 1e-9, 10e-12)
    refs = 5e-9 + 20e-9 * np.arange(len(offsets))
    ref = square(t, refs, 10e-9)
    fb = square(t, refs + np.array(offsets) * 1e-9, 6e-9)
    up, dn, i3 = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    for r, dt in zip(refs, np.array(offsets) * 1e-9):
        width = abs(dt) - dz
        if width <= 0:
            continue
        start = min(r, r + dt) + 0.3e-9 + dz
        on = (t >= start) & (t < start + width)
        if (dt > 0) != swap:
            up[on] = 1.8
        else:
            dn[on] = 1.8
        i3[on] = i_up if dt > 0 else -i_dn
    return {"ref": (t, ref), "fb": (t, fb), "up": (t, up), "dn": (t, dn), "i(vm3)": (t, i3)}


class HelperRun(unittest.TestCase):
    def test_known_dead_zone_and_current(self):
        got = blocks.helper_figures(helper_waves(blocks.FLL_OFFSETS), 1.8, len(blocks.FLL_OFFSETS))
        self.assertAlmostEqual(got["dz"] * 1e9, 1.5, delta=0.02)
        self.assertAlmostEqual(got["i_fll_up"] / 10e-6, 1.0, delta=0.02)
        self.assertAlmostEqual(got["i_fll_dn"] / 9e-6, 1.0, delta=0.02)
        self.assertAlmostEqual(got["i_fll"] / 9.5e-6, 1.0, delta=0.02)

    def test_swapped_outputs_fail(self):
        with self.assertRaises(MeasureError):
            blocks.helper_figures(helper_waves(blocks.FLL_OFFSETS, swap=True), 1.8, len(blocks.FLL_OFFSETS))


class Divider(unittest.TestCase):
    def test_latency_in_ring_periods(self):
        t = np.arange(0, 100e-9, 5e-12)
        releases = [(10e-9, 20e-9), (24e-9, 34e-9), (38e-9, 48e-9)]
        rst = square(t, [a for a, b in releases], 10e-9)
        period = 1.25e-9
        fb = square(t, [a + (5 + 0.25 * k) * period for k, (a, b) in enumerate(releases)], 3e-9)
        lat = blocks.divider_latency(t, rst, fb, 1 / period, releases, 1.8)
        self.assertTrue(np.allclose(lat, [5.0, 5.25, 5.5], atol=0.01))
        with self.assertRaises(MeasureError):                        # no edge before the reset
            blocks.divider_latency(t, rst, np.zeros_like(t), 1 / period, releases, 1.8)


class DetectorRun(unittest.TestCase):
    def test_sampling_offsets_and_sign(self):
        f, delay, amp = 798e6, 190e-12, 0.3
        period = 1 / f
        t_ref = (16 + 1 / 15) * period
        t = np.arange(0, 5e-9 + 18 * t_ref + 2e-9, 5e-12)
        refs = 5e-9 + t_ref * np.arange(18)
        smp = square(t, refs + 0.2e-9, t_ref / 2)
        falls = refs + 0.2e-9 + t_ref / 2
        pul = square(t, falls + 0.4e-9, 1e-9)
        ring = np.sin(2 * np.pi * f * t)
        held = np.zeros_like(t)
        for k, e in enumerate(falls):
            nxt = falls[k + 1] if k + 1 < falls.size else t[-1] + 1
            held[(t >= e) & (t < nxt)] = amp * np.sin(2 * np.pi * f * (e - delay))
        w = {"smp": (t, smp), "pul": (t, pul), "rop": (t, 0.9 + ring / 2), "ron": (t, 0.9 - ring / 2),
             "vsp": (t, 0.55 + held / 2), "vsn": (t, 0.55 - held / 2)}
        x, v, p, cm = blocks.detector_points(w, 1.8, 1)
        got = blocks.fit_detector(x, v, p)
        self.assertAlmostEqual(got["delay"] * 1e12, 190, delta=2)
        self.assertAlmostEqual(got["amp"], 0.3, delta=0.005)
        self.assertGreater(got["slope"], 0)
        self.assertAlmostEqual(cm, 0.55, delta=1e-6)
        # vsp and vsn swapped: the characteristic turns over, its rising zero moves half a period
        w["vsp"], w["vsn"] = w["vsn"], w["vsp"]
        x, v, p, cm = blocks.detector_points(w, 1.8, 1)
        got = blocks.fit_detector(x, v, p)
        self.assertAlmostEqual(abs(blocks.wrap(got["delay"] - 190e-12 - p / 2, p)) * 1e12, 0, delta=2)


class CommittedCase(unittest.TestCase):
    """The parameter files committed in tests/cases/model_params_tt: every key, a table by the rule."""
    FOLDER = os.path.join(os.path.dirname(__file__), "cases", "model_params_tt")

    def test_every_key_and_the_table(self):
        p = blocks.read_params(os.path.join(self.FOLDER, "params.txt"))
        self.assertEqual(p["corner"], "tt")
        self.assertTrue(0 < p["vl"] < p["vh"] < p["vdd"])
        self.assertGreater(p["det_slope_800"], 0)
        self.assertGreater(p["gm1"], 0)
        rows = blocks.read_rows(os.path.join(self.FOLDER, "tuning.csv"))
        self.assertEqual(len({r[0] for r in rows}), 32)

    def test_garbled_table_fails(self):
        with open(os.path.join(self.FOLDER, "tuning.csv")) as handle:
            text = handle.read()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "tuning.csv")
            for bad in (text.replace("code,dlsb", "code,lsb"), text.replace(",", ";", 40),
                        "\n".join(text.splitlines()[:-20])):
                with open(path, "w") as out:
                    out.write(bad)
                with self.assertRaises(MeasureError):
                    blocks.read_rows(path)


class Command(unittest.TestCase):
    def test_without_the_environment_it_fails(self):
        import subprocess
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        script = os.path.join(os.path.dirname(__file__), "..", "benches", "blocks.py")
        got = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
        self.assertNotEqual(got.returncode, 0)
        self.assertIn("SIGNOFF_", got.stderr)



class PulserWindows(unittest.TestCase):
    """pulser_windows: the pump window of each pulse-width code, from pul's pulses."""

    def wave(self, widths, t0=5e-9, periods=blocks.PW_PERIODS, skip=None):
        t = [0.0]
        y = [0.0]
        for code, width in enumerate(widths):
            for k in range(periods):
                if skip == (code, k):
                    continue
                a = t0 + (code * periods + k) * 20e-9 + 10.4e-9
                t += [a, a + 1e-12, a + width, a + width + 1e-12]
                y += [0.0, 1.8, 1.8, 0.0]
        t.append(t0 + 4 * periods * 20e-9 + 2e-9)
        y.append(0.0)
        return {"pul": (np.array(t), np.array(y))}

    def test_each_code_its_own_width(self):
        widths = [0.64e-9, 0.77e-9, 0.89e-9, 1.03e-9]
        got = blocks.pulser_windows(self.wave(widths), 1.8, 5e-9)
        for code, width in enumerate(widths):
            self.assertAlmostEqual(got[f"tau_pw{code}"], width + 1e-12, delta=2e-12)

    def test_codes_not_swapped(self):
        got = blocks.pulser_windows(self.wave([2e-9, 1e-9, 0.5e-9, 0.25e-9]), 1.8, 5e-9)
        self.assertGreater(got["tau_pw0"], got["tau_pw1"])
        self.assertGreater(got["tau_pw2"], got["tau_pw3"])

    def test_a_missing_window_fails(self):
        with self.assertRaises(MeasureError):
            blocks.pulser_windows(self.wave([1e-9] * 4, skip=(2, blocks.PW_PERIODS - 1)), 1.8, 5e-9)
        with self.assertRaises(MeasureError):                       # no period left to judge
            blocks.pulser_windows(self.wave([1e-9] * 4, periods=2), 1.8, 5e-9, periods=2, skip=2)

    def test_three_periods_a_code_give_the_same_widths(self):
        widths = [0.64e-9, 0.77e-9, 0.89e-9, 1.03e-9]
        got = blocks.pulser_windows(self.wave(widths, periods=3), 1.8, 5e-9, periods=3)
        for code, width in enumerate(widths):
            self.assertAlmostEqual(got[f"tau_pw{code}"], width + 1e-12, delta=2e-12)
        # two periods a code, the first of each left out: its window (twice as wide here) is not read
        t, y = [0.0], [0.0]
        for code, width in enumerate(widths):
            for k in range(2):
                a = 5e-9 + (code * 2 + k) * 20e-9 + 10.4e-9
                w = width * (2 if k == 0 else 1)
                t += [a, a + 1e-12, a + w, a + w + 1e-12]
                y += [0.0, 1.8, 1.8, 0.0]
        t.append(5e-9 + 8 * 20e-9 + 2e-9)
        y.append(0.0)
        wave = {"pul": (np.array(t), np.array(y))}
        got = blocks.pulser_windows(wave, 1.8, 5e-9, periods=2, skip=1)
        for code, width in enumerate(widths):
            self.assertAlmostEqual(got[f"tau_pw{code}"], width + 1e-12, delta=2e-12)


class DetectorCoverage(unittest.TestCase):
    # the offsets (in ring periods) that mismatch sample 3's det_800 run gave in a whole run of CI:
    # 0.03 of a period a step, not 1/8, for a ring 0.5 % off the frequency its period was set from
    CLUSTER = [-0.042, -0.012, 0.018, 0.048, 0.077, 0.108, 0.138, 0.167, 0.198]

    def test_gap_known_answers(self):
        period = 1.25e-9
        self.assertAlmostEqual(blocks.sample_gap(np.array(self.CLUSTER) * period, period), 0.76, places=3)
        eighths = (np.arange(9) / 8 - 0.5) * period
        self.assertAlmostEqual(blocks.sample_gap(eighths, period), 0.125, places=6)
        self.assertAlmostEqual(blocks.sample_gap(eighths[::-1], period), 0.125, places=6)

    def test_gap_bad_inputs_fail(self):
        with self.assertRaises(blocks.MeasureError):
            blocks.sample_gap([], 1e-9)
        with self.assertRaises(blocks.MeasureError):
            blocks.sample_gap([1e-10], 0.0)

    def test_a_clustered_run_is_run_again_from_its_own_ring(self):
        period = 1 / 796.07e6
        calls = []
        saved = blocks.run, blocks.detector_points, blocks.fit_detector, blocks.settled_swing, blocks.deck_detector
        blocks.deck_detector = lambda vdd, code, vctrl, v_pump, t_ref, t0, stop, step: ([f"Vref {t_ref:.6e}"], [])

        def fake_run(name, lines, folder, probes):
            calls.append((name, [l for l in lines if l.startswith("Vref")][0]))
            return {"rop": (np.zeros(2), np.zeros(2)), "ron": (np.zeros(2), np.zeros(2))}

        def fake_points(w, vdd, skip):
            x = np.array(self.CLUSTER if len(calls) == 1 else (np.arange(9) / 8 - 0.5)) * period
            return x, np.zeros(9), period, 0.55
        blocks.run, blocks.detector_points = fake_run, fake_points
        blocks.fit_detector = lambda x, v, p: {"slope": 1.0, "amp": 1.0, "delay": 0.0, "offset": 0.0}
        blocks.settled_swing = lambda t, d, start: 1.7
        try:
            got = blocks.measure_detector("x", 1.8, 17, 0.85, 800e6, 0.85, "det_800")
        finally:
            (blocks.run, blocks.detector_points, blocks.fit_detector, blocks.settled_swing,
             blocks.deck_detector) = saved
        self.assertEqual([c[0] for c in calls], ["det_800", "det_800_again"])
        self.assertEqual(got["runs"], 2)
        # the second run's reference period: 16 of the run's own ring periods and an eighth
        self.assertAlmostEqual(got["t_ref"], (16 + blocks.DET_STEP) * period, delta=1e-15)



def stepped_ring(at, df, delay, tau, f0=800e6, stop=40e-9):
    """(held, stepped) rising crossings of a ring at f0 and of the same ring whose frequency steps by df
    at `at` through a delay and a pole: the stepped ring's phase f0 t + df lag_shape(t - at)."""
    held = np.arange(1, int(stop * f0)) / f0
    t = np.linspace(0, stop, 400001)
    phase = f0 * t + df * blocks.lag_shape(t - at, delay, tau)
    stepped = np.interp(np.arange(1, int(phase[-1])), phase, t)
    n = min(held.size, stepped.size)
    return held[:n], stepped[:n]


class Lag(unittest.TestCase):
    AT = 10e-9

    def test_shape_known_values(self):
        self.assertEqual(float(blocks.lag_shape(1e-9, 2e-9, 1e-9)), 0.0)
        self.assertAlmostEqual(float(blocks.lag_shape(5e-9, 2e-9, 0.0)), 3e-9, delta=1e-21)
        # far past it the phase lags an instant step by delay + tau
        self.assertAlmostEqual(float(blocks.lag_shape(100e-9, 1e-9, 2e-9)), 97e-9, delta=1e-18)
        # at one time constant after the delay: tau (1 - (1 - 1/e))
        self.assertAlmostEqual(float(blocks.lag_shape(3e-9, 1e-9, 2e-9)), 2e-9 * math.exp(-1), delta=1e-20)

    def test_known_delay_and_pole(self):
        # a pole of a few ns beside the delay, as the ring has, splits from it within 3 ps; a pole near
        # zero hides behind the crossings' 1.25 ns spacing (its sum with the delay still holds)
        for delay, tau, split in ((1.2e-9, 2.6e-9, 3), (2.4e-9, 2.6e-9, 3), (1.2e-9, 5.2e-9, 3), (0.0, 2.0e-9, 3),
                                  (1.5e-9, 0.0, 25)):
            held, stepped = stepped_ring(self.AT, 3.4e6, delay, tau)
            got = blocks.frequency_lag(held, stepped, self.AT, 0.02)
            self.assertAlmostEqual(got["lag_delay"] * 1e12, delay * 1e12, delta=split, msg=(delay, tau))
            self.assertAlmostEqual(got["lag_tau"] * 1e12, tau * 1e12, delta=split, msg=(delay, tau))
            self.assertAlmostEqual(got["lag"] * 1e12, (delay + tau) * 1e12, delta=3)
            self.assertAlmostEqual(got["lag_kvco"] / 170e6, 1, delta=2e-3)
            self.assertLess(got["lag_residual"], 1e-3)

    def test_a_downward_step_reads_the_same_lag(self):
        held, stepped = stepped_ring(self.AT, -3.4e6, 1.2e-9, 2.6e-9)
        got = blocks.frequency_lag(held, stepped, self.AT, -0.02)
        self.assertAlmostEqual(got["lag"] * 1e12, 3800, delta=4)
        self.assertAlmostEqual(got["lag_kvco"] / 170e6, 1, delta=2e-3)

    def test_a_frequency_that_falls_with_vctrl_fails(self):
        held, stepped = stepped_ring(self.AT, -3.4e6, 1.2e-9, 2.6e-9)
        with self.assertRaises(MeasureError):
            blocks.frequency_lag(held, stepped, self.AT, 0.02)

    def test_runs_that_differ_before_the_step_fail(self):
        held, stepped = stepped_ring(self.AT, 3.4e6, 1.2e-9, 2.6e-9)
        with self.assertRaises(MeasureError):
            blocks.frequency_lag(held, stepped + 1e-12, self.AT, 0.02)

    def test_missing_or_garbled_runs_fail(self):
        held, stepped = stepped_ring(self.AT, 3.4e6, 1.2e-9, 2.6e-9)
        for h, s in ((held[:5], stepped[:5]), (held[held > self.AT], stepped[held > self.AT]), (held, held)):
            with self.assertRaises(MeasureError):
                blocks.frequency_lag(h, s, self.AT, 0.02)
        bad = stepped.copy()
        bad[-3] = np.nan
        with self.assertRaises(MeasureError):
            blocks.frequency_lag(held, bad, self.AT, 0.02)
        with self.assertRaises(MeasureError):
            blocks.frequency_lag(held, stepped, self.AT, 0.0)

    def test_a_lead_that_is_no_delay_and_pole_fails(self):
        x = np.linspace(-2e-9, 30e-9, 40)
        advance = 3.4e6 * blocks.lag_shape(x, 1.2e-9, 2.6e-9) + 0.01 * np.sin(x / 2e-9)
        with self.assertRaises(MeasureError):
            blocks.fit_lag(x, advance)

    def test_a_lag_beyond_the_search_fails(self):
        held, stepped = stepped_ring(self.AT, 3.4e6, 7e-9, 1e-9, stop=60e-9)
        with self.assertRaises(MeasureError):
            blocks.frequency_lag(held, stepped, self.AT, 0.02)

    def test_the_held_and_stepped_decks_differ_in_the_step_alone(self):
        saved = blocks.head
        blocks.head = lambda title: ["* block bench"]
        try:
            held, probes = blocks.deck_lag(1.8, 15, 0.8463, 0.0, 10e-9, 40e-9, 15e-12)
            step, _ = blocks.deck_lag(1.8, 15, 0.8463, 0.02, 10e-9, 40e-9, 15e-12)
        finally:
            blocks.head = saved
        diff = [(a, b) for a, b in zip(held, step) if a != b]
        self.assertEqual(len(held), len(step))
        self.assertEqual(len(diff), 1)
        self.assertTrue(diff[0][0].startswith("Vlag") and diff[0][1].endswith("0.86630)"), diff)
        self.assertIn("Rlag lsrc vctrl 50", held)
        self.assertEqual(probes, ["v(rop)", "v(ron)"])


CORE_TEXT = """* a core
.subckt core a vctrl vss
Xring vctrl b rop ron vdd vss ring
Xcp1 vsp vsn
+ vctrl vdd vss sscp
* Xcp2 hpp hpn vctrl vdd vss sscp
Xlpf vctrl vss lpf
Xfcp up dn vctrl vdd vss fll_cp $ the helper
cw_vctrl vctrl vss 12fF
cw_more vss vctrl 0.008p
cw_other rop vss 3f
.ends core
"""


class VctrlLoad(unittest.TestCase):
    def write_core(self, folder, text=CORE_TEXT):
        path = os.path.join(folder, "core.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_spice_numbers(self):
        for word, want in (("20f", 20e-15), ("20fF", 20e-15), ("1.5p", 1.5e-12), ("3meg", 3e6), ("2m", 2e-3),
                           ("2M", 2e-3), ("1e-15", 1e-15), ("4.7k", 4.7e3), ("-3u", -3e-6), (".5n", 0.5e-9)):
            self.assertAlmostEqual(blocks.spice_number(word) / want, 1, places=12, msg=word)
        for word in ("f20", "abc", "", "1.2.3f"):
            with self.assertRaises(MeasureError, msg=word):
                blocks.spice_number(word)

    def test_the_committed_core(self):
        lines = blocks.subckt_lines(blocks.CORE, "core")
        self.assertEqual(blocks.vctrl_cells(lines), ["fll_cp", "lpf", "ring", "sscp", "sscp", "vtsw"])
        wire, names = blocks.wire_load(lines)
        self.assertEqual(names, ["cw_vctrl"])
        self.assertAlmostEqual(wire, 20e-15, delta=1e-21)
        # the deck's blocks are the core's on vctrl but the filter
        self.assertEqual(sorted(c for _, c, _ in blocks.VCTRL_PINS),
                         [c for c in blocks.vctrl_cells(lines) if c != blocks.FILTER_CELL])

    def test_a_core_file_read_as_spice_reads_it(self):
        with tempfile.TemporaryDirectory() as folder:
            lines = blocks.subckt_lines(self.write_core(folder), "core")
            self.assertEqual(blocks.vctrl_cells(lines), ["fll_cp", "lpf", "ring", "sscp"])
            wire, names = blocks.wire_load(lines)
            self.assertAlmostEqual(wire, 20e-15, delta=1e-21)
            self.assertEqual(names, ["cw_vctrl", "cw_more"])
            with self.assertRaises(MeasureError):
                blocks.wire_load(lines, "nowhere")
            with self.assertRaises(MeasureError):
                blocks.subckt_lines(self.write_core(folder, CORE_TEXT.replace(".ends core", "")), "core")
            with self.assertRaises(MeasureError):
                blocks.subckt_lines(os.path.join(folder, "none.spice"), "core")
            with self.assertRaises(MeasureError):
                blocks.subckt_lines(self.write_core(folder), "ring")

    def test_pin_capacitance(self):
        f = np.logspace(5, 9, 41)
        y = 0.2e-6 + 2j * np.pi * f * 168e-15
        self.assertAlmostEqual(blocks.pin_capacitance(f, y) / 168e-15, 1, places=9)
        self.assertAlmostEqual(blocks.pin_capacitance(f, y, 1e8) / 168e-15, 1, places=9)
        for bad in ((f, -y), (f, y * np.nan), (f[:10], y[:10]), (f, y[:5])):
            with self.assertRaises(MeasureError):
                blocks.pin_capacitance(*bad)

    def fake_ac(self, caps):
        def read(path, names):
            self.assertTrue(path.endswith("vctrl_load.dat.ac"))
            f = np.logspace(5, 9, 41)
            out = {}
            for name in names:
                pin, part = name[:-1], name[-1]
                y = 2j * np.pi * f * caps[pin]
                out[name] = (f, y.real if part == "r" else y.imag)
            return out
        return read

    def test_the_sum_of_the_pins_and_the_wire(self):
        caps = {"ring": 168e-15, "sscp1": 21e-15, "sscp2": 22e-15, "fll_cp": 1.4e-15, "vtsw": 33e-15}
        ran = []
        saved = blocks.run, blocks.read_wrdata, blocks.head
        blocks.run = lambda name, lines, folder, probes: ran.append((name, lines))
        blocks.read_wrdata = self.fake_ac(caps)
        blocks.head = lambda title: ["* block bench"]
        try:
            got = blocks.measure_vctrl_load("x", 1.8, 15, 0.8463)
        finally:
            blocks.run, blocks.read_wrdata, blocks.head = saved
        self.assertAlmostEqual(got["c_vctrl"] / (sum(caps.values()) + 20e-15), 1, places=9)
        self.assertAlmostEqual(got["c_vctrl_wire"], 20e-15, delta=1e-21)
        self.assertAlmostEqual(got["c_vctrl_sscp2"], 22e-15, delta=1e-21)
        name, lines = ran[0]
        self.assertEqual(name, "vctrl_load")
        for pin, _, line in blocks.VCTRL_PINS:
            self.assertIn(line, lines)
            self.assertIn(f"Vy_{pin} y_{pin} 0 DC 0.84630 AC 1", lines)
        self.assertFalse([l for l in lines if l.startswith("Xlpf")])

    def test_a_block_on_vctrl_that_the_deck_lacks_fails(self):
        saved = blocks.run
        blocks.run = lambda *a: self.fail("no deck may run")
        try:
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(MeasureError):
                    blocks.measure_vctrl_load(folder, 1.8, 15, 0.85, core=self.write_core(folder))
        finally:
            blocks.run = saved



class ReferencePath(unittest.TestCase):
    """The DTC between refbuf and the pulser and pfd_dz in every block deck that has them, at the logic's
    integer-mode code, as cells/core.spice wires it; the ring decks' divn with swal tied low."""

    def setUp(self):
        saved = blocks.head
        blocks.head = lambda title: ["* block bench"]
        self.addCleanup(setattr, blocks, "head", saved)

    def test_code_nets(self):
        self.assertEqual(blocks.CODE_INT, 16)
        self.assertEqual(blocks.code_nets(), ["lo"] * 7 + ["hi"] + ["lo"] * 4)             # code4 alone: 16
        self.assertEqual(blocks.code_nets(1, "a", "b"), ["b"] * 11 + ["a"])                 # code0 last
        self.assertEqual(blocks.code_nets(2048), ["hi"] + ["lo"] * 11)                      # code11 first
        self.assertEqual(blocks.code_nets(4095), ["hi"] * 12)
        for bad in (-1, 4096, 16.0, "16", None):
            with self.assertRaises(MeasureError, msg=repr(bad)):
                blocks.code_nets(bad)

    def test_the_path_as_the_core_wires_it(self):
        lines = blocks.reference_path()
        self.assertIn("Xd_dtc hi dtc_en vdd 0 drv", lines)
        self.assertIn("Xrefbuf ref_in ref_u vdd 0 refbuf", lines)
        self.assertIn("Xdtc ref_u lo lo lo lo lo lo lo hi lo lo lo lo dtc_en ref vdd 0 dtc", lines)
        core = [w for w in blocks.subckt_lines(blocks.CORE, "core") if w[0].lower() == "xdtc"]
        self.assertEqual(len(core), 1)
        self.assertEqual(core[0][14:], ["dtc_en", "ref_d", "vdd", "vss", "dtc"])
        self.assertEqual(core[0][1], "ref")

    def decks(self):
        det, _ = blocks.deck_detector(1.8, 15, 0.85, 0.85, 20.1e-9, 5e-9, 200e-9, 20e-12)
        pul, _ = blocks.deck_pulser(1.8, 0.55, 5e-9)
        pumps, _ = blocks.deck_pumps(1.8, 0.85, 0.55, 5e-9)
        edge, _, _ = blocks.deck_helper_edge(1.8, 0.85, 0.6e-9, 0.7e-9)
        return {"detector": det, "pulser": pul, "pumps": pumps, "helper_edge": edge}

    def test_every_reference_deck_has_the_dtc(self):
        for name, lines in self.decks().items():
            with self.subTest(deck=name):
                for line in blocks.reference_path():
                    self.assertEqual(lines.count(line), 1, line)
                # the pulser and the PFD take the DTC's output, nothing takes refbuf's but the DTC
                for line in lines:
                    words = line.split()
                    if words and words[-1] in ("pulser", "pfd_dz"):
                        self.assertEqual(words[1], "ref", line)
                    if words and words[0] not in ("Xrefbuf", "Xdtc", "cw_ref_u"):
                        self.assertNotIn("ref_u", words[1:], line)

    def test_dtc_delay_of_a_known_pair(self):
        """ref_u rising at 5 + 20 k ns, ref 0.8 ns after it (1.1 ns at the second edge): the mean, 0.95 ns;
        an edge that ref never follows, or a run without ref_u, fails."""
        t = np.arange(0, 60e-9, 5e-12)

        def square(rises, width=10e-9):
            return np.where(np.any([(t >= r) & (t < r + width) for r in rises], axis=0), 1.8, 0.0)
        w = {"ref_u": (t, square([5e-9, 25e-9])), "ref": (t, square([5.8e-9, 26.1e-9]))}
        self.assertAlmostEqual(blocks.dtc_delay(w, 1.8) * 1e9, 0.95, delta=0.01)
        # unequal delays the other way round (1.2 then 1.1 ns): the mean again, not the first or the last
        w_swapped = {"ref_u": w["ref"], "ref": (t, square([7e-9, 27.2e-9]))}
        self.assertAlmostEqual(blocks.dtc_delay(w_swapped, 1.8) * 1e9, 1.15, delta=0.01)
        with self.assertRaises(MeasureError):
            blocks.dtc_delay({"ref_u": w["ref_u"], "ref": (t, square([5.8e-9]))}, 1.8)
        # after: the first edge (the operating point's code) left out
        self.assertAlmostEqual(blocks.dtc_delay(w, 1.8, after=15e-9) * 1e9, 1.1, delta=0.01)
        with self.assertRaises(MeasureError):
            blocks.dtc_delay(w, 1.8, after=50e-9)
        with self.assertRaises(MeasureError):
            blocks.dtc_delay({"ref": w["ref"]}, 1.8)
        with self.assertRaises(MeasureError):
            blocks.dtc_delay({"ref_u": (t, 0 * t), "ref": w["ref"]}, 1.8)

    def test_helper_decks_place_fb_by_the_lead(self):
        """fb's source edges come `lead` later in the helper's edge deck and in the pumps deck."""
        import re

        def fb_times(lines):
            pwl = next(l for l in lines if l.startswith("Vs_fb"))
            values = [float(x) for x in re.findall(r"[-+]?\d[\d.e+-]*", pwl.split("PWL(", 1)[1].replace("{vdd}", "9"))]
            return np.array(values[0::2])
        a, _, _ = blocks.deck_helper_edge(1.8, 0.85, 0.6e-9, 0.7e-9)
        b, _, _ = blocks.deck_helper_edge(1.8, 0.85, 0.6e-9, 0.7e-9, lead=0.9e-9)
        self.assertTrue(np.allclose((fb_times(b) - fb_times(a))[1:], 0.9e-9, atol=1e-15))
        p0, _ = blocks.deck_pumps(1.8, 0.85, 0.55, 5e-9, lead=0.0)
        p1, _ = blocks.deck_pumps(1.8, 0.85, 0.55, 5e-9, lead=3.4e-9)
        self.assertTrue(np.allclose((fb_times(p1) - fb_times(p0))[1:], 3.4e-9, atol=1e-15))

    def test_the_lead_deck(self):
        lines, probes = blocks.deck_dtc_lead(1.8)
        for line in blocks.reference_path():
            self.assertIn(line, lines)
        self.assertIn("Xpul ref ss_en hi hi smp smpb pul pulb vdd 0 pulser", lines)
        self.assertIn("Xpfd ref lo lo up dn vdd 0 pfd_dz", lines)
        self.assertEqual(probes, ["v(ref_u)", "v(ref)"])
        self.assertTrue(any(l.startswith(".tran ") and l.split()[2] == f"{5e-9 + blocks.LEAD_STOP:.6g}" for l in lines))

    def test_ring_decks_divn_does_not_swallow(self):
        ring, _ = blocks.deck_ring(1.8, 15, 0.85, [], 10e-9, 15e-12)
        lag, _ = blocks.deck_lag(1.8, 15, 0.85, 0.0, 10e-9, 40e-9, 15e-12)
        for lines in (ring, lag):
            self.assertIn("Xdivn q2 n1 n0 rstb lo fb vdd 0 divn", lines)      # lo: head's 0 V rail


if __name__ == "__main__":
    unittest.main()
