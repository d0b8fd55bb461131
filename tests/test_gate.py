"""Tests of the gate bench's measurement (benches/gate.py): clocks and gated clocks written here with
known pulse widths, planted runts in both orders, and missing or garbled inputs, which must fail."""
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import gate  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
T = 1.25e-9
SLEW = 40e-12          # 0 to 100 % edge time of the written waveforms
DT = 2e-12


def wave(highs, stop, vdd=VDD, top=None):
    """A waveform sampled every DT, low but for the high pulses [(rise, fall), ...] (times of the
    vdd/2 crossings), with straight edges SLEW long. top: a pulse's own top level, {index: volts}."""
    top = top or {}
    t = np.arange(0.0, stop, DT)
    pts_t, pts_y = [0.0], [0.0]
    for k, (a, b) in enumerate(highs):
        h = top.get(k, vdd)
        # a straight edge of SLEW from 0 to vdd crosses vdd/2 in its middle; a lower top keeps the
        # edge's slope and so its crossing moves: keep the edges centred on a and b anyway
        pts_t += [a - SLEW / 2, a + SLEW / 2, b - SLEW / 2, b + SLEW / 2]
        pts_y += [0.0, h, h, 0.0]
    pts_t.append(stop)
    pts_y.append(0.0)
    return t, np.interp(t, pts_t, pts_y)


def clock(n, duty=0.5, start=2e-9):
    return [(start + k * T, start + k * T + duty * T) for k in range(n)]


class PulseWidths(unittest.TestCase):
    def test_a_clean_clock_gives_half_a_period(self):
        t, y = wave(clock(20), 30e-9)
        pct, kind, _ = gate.narrowest(gate.pulse_widths(t, y, VDD), T)
        self.assertAlmostEqual(pct, 50.0, delta=0.05)

    def test_duty_picks_the_narrow_side(self):
        t, y = wave(clock(20, 0.4), 30e-9)
        pct, kind, _ = gate.narrowest(gate.pulse_widths(t, y, VDD), T)
        self.assertAlmostEqual(pct, 40.0, delta=0.05)
        self.assertEqual(kind, "high")
        t, y = wave(clock(20, 0.6), 30e-9)
        pct, kind, _ = gate.narrowest(gate.pulse_widths(t, y, VDD), T)
        self.assertAlmostEqual(pct, 40.0, delta=0.05)
        self.assertEqual(kind, "low")

    def test_the_period_scales_the_share(self):
        t, y = wave(clock(20), 30e-9)
        pulses = gate.pulse_widths(t, y, VDD)
        self.assertAlmostEqual(gate.narrowest(pulses, 2 * T)[0], 25.0, delta=0.05)

    def test_open_ends_are_not_pulses(self):
        # the low time before the first rise and after the last fall is not a whole pulse
        t, y = wave([(2e-9, 2e-9 + 0.5 * T)], 3e-9)
        pulses = gate.pulse_widths(t, y, VDD)
        self.assertEqual(len(pulses), 1)
        self.assertEqual(pulses[0][2], "high")

    def test_a_planted_high_runt_gives_its_width(self):
        highs = clock(12)
        a, _ = highs[5]
        highs[5] = (a, a + 0.3 * T)
        t, y = wave(highs, 20e-9)
        pct, kind, where = gate.narrowest(gate.pulse_widths(t, y, VDD), T)
        self.assertAlmostEqual(pct, 30.0, delta=0.05)
        self.assertEqual(kind, "high")
        self.assertAlmostEqual(where, a, delta=2e-12)

    def test_a_planted_low_runt_gives_its_width(self):
        highs = clock(12)
        a, b = highs[5]
        highs[5] = (a, a + 0.5 * T)
        highs[6] = (a + 0.7 * T, a + 1.5 * T)     # low for 0.2 T between them
        t, y = wave(highs, 20e-9)
        pct, kind, where = gate.narrowest(gate.pulse_widths(t, y, VDD), T)
        self.assertAlmostEqual(pct, 20.0, delta=0.05)
        self.assertEqual(kind, "low")
        self.assertAlmostEqual(where, a + 0.5 * T, delta=2e-12)

    def test_two_unequal_runts_in_both_orders(self):
        for first, second in ((0.3, 0.2), (0.2, 0.3)):
            highs = clock(12)
            highs[3] = (highs[3][0], highs[3][0] + first * T)
            highs[8] = (highs[8][0], highs[8][0] + second * T)
            t, y = wave(highs, 20e-9)
            pct, kind, where = gate.narrowest(gate.pulse_widths(t, y, VDD), T)
            self.assertAlmostEqual(pct, 20.0, delta=0.05, msg=(first, second))
            self.assertAlmostEqual(where, highs[3 if first < second else 8][0], delta=2e-12)

    def test_a_pulse_short_of_the_rail_is_a_runt(self):
        t, y = wave(clock(12), 20e-9, top={6: 0.75 * VDD})   # crosses vdd/2, never reaches 90 %
        pct, kind, _ = gate.narrowest(gate.pulse_widths(t, y, VDD), T)
        self.assertEqual(pct, 0.0)
        self.assertEqual(kind, "high")

    def test_a_dip_that_misses_the_middle_is_a_runt(self):
        # a high level held for 3 periods with a dip to 1.2 V (above vdd/2) 100 ps wide at 1.62 V
        t = np.arange(0.0, 10e-9, DT)
        pts = [(0, 0), (2e-9, 0), (2.04e-9, VDD), (4e-9, VDD), (4.02e-9, 1.2), (4.12e-9, 1.2),
               (4.14e-9, VDD), (6e-9, VDD), (6.04e-9, 0), (10e-9, 0)]
        y = np.interp(t, [p[0] for p in pts], [p[1] for p in pts])
        pulses = gate.pulse_widths(t, y, VDD)
        pct, kind, where = gate.narrowest(pulses, T)
        self.assertEqual(kind, "low")
        # the dip crosses 1.62 V 6 ps after 4.00 ns going down and 6 ps before 4.14 ns coming up
        self.assertAlmostEqual(pct, (4.14e-9 - 0.006e-9 - 4.006e-9) / T * 100, delta=0.3)
        self.assertAlmostEqual(where, 4.006e-9, delta=3e-12)

    def test_garbled_inputs_fail(self):
        t, y = wave(clock(5), 10e-9)
        bad = y.copy()
        bad[100] = np.nan
        with self.assertRaises(MeasureError):
            gate.pulse_widths(t, bad, VDD)
        with self.assertRaises(MeasureError):
            gate.pulse_widths(t, y[:-1], VDD)
        with self.assertRaises(MeasureError):
            gate.pulse_widths(t[::-1], y, VDD)
        with self.assertRaises(MeasureError):
            gate.pulse_widths([], [], VDD)
        with self.assertRaises(MeasureError):
            gate.pulse_widths(t, y, 0.0)
        with self.assertRaises(MeasureError):
            gate.narrowest(gate.pulse_widths(t, y, VDD), 0.0)

    def test_no_pulse_fails(self):
        t = np.arange(0.0, 10e-9, DT)
        for level in (0.0, VDD):
            with self.assertRaises(MeasureError):
                gate.narrowest(gate.pulse_widths(t, np.full_like(t, level), VDD), T)


class Bursts(unittest.TestCase):
    def test_windows_give_bursts_with_their_counts(self):
        highs = clock(5) + clock(3, start=2e-9 + 9 * T) + clock(4, start=2e-9 + 16 * T)
        t, y = wave(highs, 30e-9)
        got = gate.bursts(gate.pulse_widths(t, y, VDD), T)
        self.assertEqual([n for _, _, n in got], [5, 3, 4])
        self.assertAlmostEqual(got[1][0], 2e-9 + 9 * T, delta=2e-12)
        self.assertAlmostEqual(got[1][1], 2e-9 + 11 * T + 0.5 * T, delta=2e-12)

    def test_a_running_clock_is_one_burst(self):
        t, y = wave(clock(20), 30e-9)
        self.assertEqual(len(gate.bursts(gate.pulse_widths(t, y, VDD), T)), 1)


class PhaseSweep(unittest.TestCase):
    def test_known_gaps(self):
        rises = np.arange(0, 20) * T
        times = np.array([2.0, 5.25, 9.5, 12.75]) * T
        self.assertAlmostEqual(gate.phase_gap(times, rises, T), 0.25, places=9)
        times = np.array([3.1, 7.2]) * T
        self.assertAlmostEqual(gate.phase_gap(times, rises, T), 0.9, places=9)

    def test_the_bench_sweep_covers_the_period(self):
        edges = np.array(gate.toggles())
        rises = gate.START + np.arange(0, 800) * T
        for part in (edges[0::2], edges[1::2]):
            self.assertAlmostEqual(gate.phase_gap(part, rises, T), 1 / gate.PHASES, places=6)
        self.assertGreaterEqual(gate.PHASES, 16)

    def test_an_edge_before_the_clock_fails(self):
        with self.assertRaises(MeasureError):
            gate.phase_gap(np.array([0.5e-9, 3e-9]), np.array([1e-9, 2e-9]), T)


def synthetic_run(stuck=None, same_phase=False, power_up=0, runt=None):
    """ck, clk_out and gate_en of a well-behaved gate over the bench's own toggles: each window's
    burst starts at the first ck rise 1.5 periods after the enable edge and ends with the pulse of
    the last ck rise before 1.2 periods after the disable edge."""
    edges = gate.toggles()
    stop = edges[-1] + gate.TAIL * T
    n = int((stop - gate.START) / T)
    ck = [(gate.START + k * T, gate.START + (k + 0.5) * T) for k in range(n)]
    ons, offs = edges[0::2], edges[1::2]
    if same_phase:
        ons = [gate.START + round((x - gate.START) / T) * T + 0.3 * T for x in ons]
        offs = [gate.START + round((x - gate.START) / T) * T + 0.8 * T for x in offs]
    out = []
    for on, off in zip(ons, offs):
        out += [p for p in ck if on + 1.5 * T < p[0] < off + 1.2 * T]
    if runt is not None:
        a, _ = out[runt]
        out[runt] = (a, a + 0.25 * T)
    out = ck[:power_up] + out
    if stuck == "on":
        out = ck[4:]
    elif stuck == "off":
        out = []
    en = list(zip(ons, offs))
    (t, ck_w), (_, out_w), (_, en_w) = wave(ck, stop), wave(out, stop), wave(en, stop)
    return t, ck_w, out_w, en_w, edges


class Judge(unittest.TestCase):
    def test_a_good_gate_passes_with_whole_pulses(self):
        t, ck, out, en, edges = synthetic_run()
        got = gate.judge(t, ck, out, en, VDD, edges)
        self.assertAlmostEqual(got["min_pulse_pct"], 50.0, delta=0.05)
        self.assertEqual(got["bursts"], gate.PHASES)
        self.assertAlmostEqual(got["period"], T, delta=1e-15)
        self.assertTrue(1.5 <= got["lat_on"][0] <= got["lat_on"][1] <= 2.5)

    def test_power_up_pulses_are_left_out_but_a_later_runt_is_not(self):
        t, ck, out, en, edges = synthetic_run(power_up=2)
        got = gate.judge(t, ck, out, en, VDD, edges)
        self.assertEqual(got["early"], 2)
        self.assertAlmostEqual(got["min_pulse_pct"], 50.0, delta=0.05)
        for k in (0, 37, 150):
            t, ck, out, en, edges = synthetic_run(power_up=2, runt=k)
            got = gate.judge(t, ck, out, en, VDD, edges)
            self.assertAlmostEqual(got["min_pulse_pct"], 25.0, delta=0.05, msg=k)
            self.assertEqual(got["kind"], "high")

    def test_a_gate_stuck_open_or_shut_fails(self):
        for stuck in ("on", "off"):
            t, ck, out, en, edges = synthetic_run(stuck=stuck)
            with self.assertRaises(MeasureError, msg=stuck):
                gate.judge(t, ck, out, en, VDD, edges)

    def test_enable_edges_at_one_phase_fail(self):
        t, ck, out, en, edges = synthetic_run(same_phase=True)
        with self.assertRaises(MeasureError):
            gate.judge(t, ck, out, en, VDD, edges)


if __name__ == "__main__":
    unittest.main()
