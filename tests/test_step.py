"""Tests of the phase-step measurement (measure/step.py): second-order responses with known overshoot
and settling, a factor of 2 and a step of the other sign, and garbled or unsettled inputs, which
must fail."""
import math
import unittest
import unittest.mock

import numpy as np

from measure import MeasureError
from measure.step import agreement, paired_step, record_periods, step_response, transistor_errors

T = 20e-9            # one sample a reference period


def second_order(t, zeta, fn):
    """Unit step response of a second-order system, zeta < 1, at times t >= 0."""
    wn = 2 * math.pi * fn
    wd = wn * math.sqrt(1 - zeta ** 2)
    return 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))


def exact_settling(zeta, fn, band=0.02):
    """2 % settling time of that response, from a fine grid (the last time outside the band)."""
    t = np.linspace(0, 40 / (zeta * 2 * math.pi * fn), 2_000_001)
    outside = np.nonzero(np.abs(second_order(t, zeta, fn) - 1) > band)[0]
    return t[outside[-1]]


def record(step, zeta, fn, periods_before=10, periods_after=150, level=-37e-12):
    """A per-period phase error record: steady at `level` before the step; after it (the first
    moved edge at t = 0 of the response) the error is level - step (1 - r), r the response."""
    times = np.arange(-periods_before, periods_after) * T + 5e-9
    errors = np.full(times.size, level)
    after = times >= 0
    errors[after] = level - step * (1 - second_order(times[after] - times[after][0], zeta, fn))
    return times, errors


class KnownResponses(unittest.TestCase):
    def test_overshoot_and_settling_of_a_known_second_order(self):
        zeta, fn = 0.5, 1.0e6
        got = step_response(*record(30e-12, zeta, fn), t_step=0.0, step=30e-12)
        overshoot = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))      # 16.3 %
        # sampled once a period: the peak sample sits within a period of the true peak
        self.assertAlmostEqual(got["overshoot_pct"], overshoot, delta=0.3)
        # interpolated between periods: well inside one period of the exact figure
        self.assertAlmostEqual(got["settle_s"], exact_settling(zeta, fn), delta=0.3 * T)

    def test_a_better_damped_response(self):
        zeta, fn = 0.8, 1.5e6
        got = step_response(*record(30e-12, zeta, fn), t_step=0.0, step=30e-12)
        overshoot = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))      # 1.5 %
        self.assertAlmostEqual(got["overshoot_pct"], overshoot, delta=0.2)
        self.assertAlmostEqual(got["settle_s"], exact_settling(zeta, fn), delta=0.3 * T)

    def test_twice_the_bandwidth_halves_the_settling(self):
        slow = step_response(*record(30e-12, 0.5, 0.5e6, periods_after=300), t_step=0.0, step=30e-12)
        fast = step_response(*record(30e-12, 0.5, 1.0e6, periods_after=300), t_step=0.0, step=30e-12)
        self.assertAlmostEqual(slow["settle_s"] / fast["settle_s"], 2.0, delta=0.05)
        self.assertAlmostEqual(slow["overshoot_pct"], fast["overshoot_pct"], delta=0.3)

    def test_a_step_of_the_other_sign_gives_the_same_figures(self):
        up = step_response(*record(30e-12, 0.5, 1e6), t_step=0.0, step=30e-12)
        down = step_response(*record(-30e-12, 0.5, 1e6), t_step=0.0, step=-30e-12)
        self.assertAlmostEqual(up["settle_s"], down["settle_s"], delta=1e-12)
        self.assertAlmostEqual(up["overshoot_pct"], down["overshoot_pct"], delta=1e-9)

    def test_a_step_given_with_the_wrong_sign_fails(self):
        # the response then starts at 2, not at 0
        with self.assertRaises(MeasureError):
            step_response(*record(30e-12, 0.5, 1e6), t_step=0.0, step=-30e-12)

    def test_a_step_given_at_half_its_size_fails(self):
        # a factor of 2 in the step: the response starts at -1, not at 0
        with self.assertRaises(MeasureError):
            step_response(*record(30e-12, 0.5, 1e6), t_step=0.0, step=15e-12)

    def test_a_step_given_at_twice_its_size_fails(self):
        with self.assertRaises(MeasureError):
            step_response(*record(30e-12, 0.5, 1e6), t_step=0.0, step=60e-12)

    def test_no_overshoot(self):
        times = np.arange(-10, 100) * T
        errors = np.where(times < 0, 0.0, -30e-12 * np.exp(-np.clip(times, 0, None) / 100e-9))
        got = step_response(times, errors, 0.0, 30e-12)
        self.assertAlmostEqual(got["overshoot_pct"], 0.0, delta=1e-3)
        # exp(-t / 100 ns) = 0.02 at 391 ns
        self.assertAlmostEqual(got["settle_s"], 100e-9 * math.log(50), delta=0.15 * T)

    def test_the_final_value_is_the_lock_point_before_the_step(self):
        # the response settles onto 0.985 of the step (a lock point drifting by 0.45 ps): it is still
        # measured about the lock point before the step (r = 1), so its settling is later than the
        # second order's own, and a drift to 0.97 (outside the 2 % band) leaves it unsettled
        times, errors = record(30e-12, 0.5, 1e6)
        after = times >= 0
        drift = (1 - np.exp(-(times[after] - times[after][0]) / 200e-9))
        low = errors.copy()
        low[after] -= 0.015 * 30e-12 * drift
        got = step_response(times, low, 0.0, 30e-12)
        self.assertAlmostEqual(got["final"], 0.985, delta=0.001)
        self.assertGreater(got["settle_s"], exact_settling(0.5, 1e6) + 2 * T)
        lower = errors.copy()
        lower[after] -= 0.03 * 30e-12 * drift
        with self.assertRaises(MeasureError):
            step_response(times, lower, 0.0, 30e-12)

    def test_a_slow_tail_is_not_taken_for_the_final_value(self):
        # a second order with a slow tail (5 % of the step, 400 ns): over a record of 25 periods the
        # tail is still 2.3 % off the lock point, and the record fails as unsettled instead of being
        # measured about its own tail; over 90 periods it settles
        times, errors = record(30e-12, 0.5, 2e6, periods_after=90)
        after = times >= 0
        errors[after] += 0.05 * 30e-12 * np.exp(-(times[after] - times[after][0]) / 400e-9) * \
            (1 - np.exp(-(times[after] - times[after][0]) / 50e-9))
        with self.assertRaises(MeasureError):
            step_response(times, errors, 0.0, 30e-12, periods=25)
        got = step_response(times, errors, 0.0, 30e-12, periods=90)
        self.assertEqual(got["periods"], 90)
        self.assertLess(got["settle_s"], 60 * T)

    def test_records_cut_to_one_length(self):
        times, errors = record(30e-12, 0.5, 1e6, periods_after=150)
        whole = step_response(times, errors, 0.0, 30e-12)
        cut = step_response(times, errors, 0.0, 30e-12, periods=80)
        self.assertEqual((whole["periods"], cut["periods"]), (150, 80))
        self.assertAlmostEqual(whole["settle_s"], cut["settle_s"], delta=1e-15)
        self.assertAlmostEqual(whole["overshoot_pct"], cut["overshoot_pct"], delta=1e-9)
        # a record shorter than the length asked fails, as does a length that is not a whole number
        for periods in (151, 4, 80.0, -3):
            with self.assertRaises(MeasureError, msg=periods):
                step_response(times, errors, 0.0, 30e-12, periods=periods)

    def test_a_response_that_does_not_return_fails(self):
        times, errors = record(30e-12, 0.5, 1e6)
        errors[times >= 0] -= 0.3 * 30e-12 * np.clip(times[times >= 0] / 200e-9, 0, 1)
        with self.assertRaises(MeasureError):
            step_response(times, errors, 0.0, 30e-12)

    def test_level_before_the_step_is_taken_out(self):
        a = step_response(*record(30e-12, 0.5, 1e6, level=0.0), t_step=0.0, step=30e-12)
        b = step_response(*record(30e-12, 0.5, 1e6, level=-200e-12), t_step=0.0, step=30e-12)
        self.assertAlmostEqual(a["settle_s"], b["settle_s"], delta=1e-12)
        self.assertAlmostEqual(a["overshoot_pct"], b["overshoot_pct"], delta=1e-6)


class BadInputs(unittest.TestCase):
    def test_unsettled_response_fails(self):
        # lightly damped and cut short: still ringing outside the band at the end
        with self.assertRaises(MeasureError):
            step_response(*record(30e-12, 0.1, 1e6, periods_after=40), t_step=0.0, step=30e-12)

    def test_moving_before_the_step_fails(self):
        times, errors = record(30e-12, 0.5, 1e6)
        errors[times < 0] += np.linspace(0, 5e-12, np.count_nonzero(times < 0))
        with self.assertRaises(MeasureError):
            step_response(times, errors, 0.0, 30e-12)

    def test_garbled_inputs_fail(self):
        times, errors = record(30e-12, 0.5, 1e6)
        bad = errors.copy()
        bad[40] = np.nan
        for args in ((times, bad), (times[:-1], errors), (times[::-1], errors)):
            with self.assertRaises(MeasureError):
                step_response(*args, 0.0, 30e-12)
        with self.assertRaises(MeasureError):
            step_response(times, errors, 0.0, 0.0)
        with self.assertRaises(MeasureError):
            step_response(times, errors, times[-1], 30e-12)          # nothing after the step
        with self.assertRaises(MeasureError):
            step_response(times, errors, times[0], 30e-12)           # nothing before it


class FromWaveforms(unittest.TestCase):
    def waves(self, zeta, fn, step, tail=0.0):
        """A sampling clock at 50 MHz (falling edges at 10 ns + k T, moved by `step` from the step
        on) and an 800 MHz ring whose rising crossings follow the edges with a second-order lag;
        tail (s): a slow settling of the ring's phase from the start, the same with or without the
        step (a preset's own tail), tail exp(-t / 600 ns)."""
        t = np.arange(0, 3.2e-6, 5e-12)
        k_step = 40
        fall = 10e-9 + np.arange(160) * T
        fall[k_step:] += step
        t_step = fall[k_step] - T / 2
        corners = [(0.0, 1.8)]
        for f in fall:
            corners += [(f - 25e-12, 1.8), (f + 25e-12, 0.0), (f + T / 2 - 25e-12, 0.0), (f + T / 2 + 25e-12, 1.8)]
        smp = np.interp(t, *zip(*corners))
        # the ring's displacement: the step through the second-order response, sampled continuously
        shift = np.where(t >= fall[k_step], step * second_order(np.clip(t - fall[k_step], 0, None), zeta, fn), 0.0)
        offset = -40e-12              # the ring's rising crossing 40 ps before each sampling edge
        phase = 2 * np.pi * 800e6 * (t - 10e-9 - offset - shift - tail * np.exp(-t / 600e-9))
        return {"smp": (t, smp), "rop": (t, 0.9 + 0.3 * np.sin(phase)), "ron": (t, 0.9 - 0.3 * np.sin(phase))}, t_step

    def test_errors_need_crossings_around_the_edges(self):
        with self.assertRaises(MeasureError):
            transistor_errors([1e-9, 2e-9], [1.5e-9, 1.6e-9])


class RecordLength(unittest.TestCase):
    def test_known_lengths(self):
        # 736 ns of settling (the model at tt on the committed set): 36.8 periods, 25 % more is 46
        # periods, and the 3 that must lie settled at the end: 49
        self.assertEqual(record_periods(736e-9, 20e-9, 3), (49, False))
        # twice the settling: 92 + 3 = 95 periods, past the cap of 90
        self.assertEqual(record_periods(1472e-9, 20e-9, 3), (90, True))
        # a fast loop takes the floor
        self.assertEqual(record_periods(200e-9, 20e-9, 3), (25, False))
        self.assertEqual(record_periods(800e-9, 20e-9, 20, margin=0.0, floor=10), (60, False))

    def test_bad_inputs_fail(self):
        for args in ((float("nan"), 20e-9, 20), (-1e-9, 20e-9, 20), (700e-9, 0.0, 20), (700e-9, 20e-9, 0),
                     (700e-9, 20e-9, 20.0), (700e-9, 20e-9, 200), ("700e-9", 20e-9, 20)):
            with self.assertRaises(MeasureError, msg=args):
                record_periods(*args)


class PairedStep(FromWaveforms):
    """paired_step: the stepped run less the held run, with a tail common to both."""

    def pair(self, zeta=0.5, fn=1e6, step=30e-12, tail=4e-12):
        held, t_step = self.waves(zeta, fn, 0.0, tail)
        stepped, _ = self.waves(zeta, fn, step, tail)
        return held, stepped, t_step

    def test_known_response_under_a_common_tail(self):
        zeta, fn = 0.5, 1e6
        held, stepped, t_step = self.pair(zeta, fn)
        got = paired_step(held, stepped, 1.8, t_step, 30e-12)
        self.assertAlmostEqual(got["overshoot_pct"], 16.3, delta=0.5)
        self.assertAlmostEqual(got["settle_s"], exact_settling(zeta, fn), delta=0.5 * T)
        self.assertAlmostEqual(got["error_before"], 0.0, delta=1e-15)
        # the held run's own phase error moves over the record by more than the step's 2 % band
        # (0.6 ps): a single run, measured about its level before the step, would not settle
        self.assertGreater(got["held_moved"], 0.6e-12)

    def test_twice_as_fast_settles_in_half_the_time(self):
        slow = paired_step(*self.pair(0.5, 1e6)[:2], 1.8, self.pair()[2], 30e-12)
        fast = paired_step(*self.pair(0.5, 2e6)[:2], 1.8, self.pair()[2], 30e-12)
        self.assertAlmostEqual(fast["settle_s"] / slow["settle_s"], 0.5, delta=0.06)

    def test_swapped_runs_or_sign_fail(self):
        held, stepped, t_step = self.pair()
        with self.assertRaises(MeasureError):
            paired_step(stepped, held, 1.8, t_step, 30e-12)      # held and stepped swapped
        with self.assertRaises(MeasureError):
            paired_step(held, stepped, 1.8, t_step, -30e-12)     # a step of the other sign

    def test_runs_apart_before_the_step_fail(self):
        held, _, t_step = self.pair()
        _, other, _ = self.pair(tail=6e-12)                      # another preset's run
        with self.assertRaises(MeasureError):
            paired_step(held, other, 1.8, t_step, 30e-12)

    def test_either_crossing_direction_gives_the_same_difference(self):
        # the falling crossings sit half a ring period from the rising ones in both runs alike
        held, stepped, t_step = self.pair()
        rise = paired_step(held, stepped, 1.8, t_step, 30e-12)
        fall = paired_step(held, stepped, 1.8, t_step, 30e-12, lock_edge="fall")
        self.assertAlmostEqual(fall["settle_s"], rise["settle_s"], delta=0.1 * T)
        self.assertAlmostEqual(fall["overshoot_pct"], rise["overshoot_pct"], delta=0.5)

    def test_missing_or_short_input_fails(self):
        held, stepped, t_step = self.pair()
        del stepped["smp"]
        with self.assertRaises(MeasureError):
            paired_step(held, stepped, 1.8, t_step, 30e-12)
        held, stepped, t_step = self.pair()
        t, smp = stepped["smp"]
        stepped["smp"] = (t[t < 1.6e-6], smp[t < 1.6e-6])       # a stepped run cut short
        stepped["rop"] = (t[t < 1.6e-6], stepped["rop"][1][t < 1.6e-6])
        stepped["ron"] = (t[t < 1.6e-6], stepped["ron"][1][t < 1.6e-6])
        with self.assertRaises(MeasureError):
            paired_step(held, stepped, 1.8, t_step, 30e-12)
