"""Tests of model/run.py's spread-spectrum measurements on known answers: the DTC table's reader, its
delay and the gain a wrap span needs, the record's reader, the spread and the highest frequency, the
modulation rate, the tracking error against the ideal profile, the lock events, and the SSC keys'
merge. Inputs are written here (tests/cases/model_dtc_tt/ is the DTC's first cut at tt, measured)."""
import importlib.util
import math
import os
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DTC = os.path.join(ROOT, "tests", "cases", "model_dtc_tt", "dtc.csv")
PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_tt", "params.txt")
SPEC = importlib.util.spec_from_file_location("model_run", os.path.join(ROOT, "model", "run.py"))
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

F_REF = 50e6
T = 1 / F_REF


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def record_of(rows):
    """A record dict from (t, phase, f, dm, code, dfb) tuples."""
    keys = ("t", "phase", "f", "dm", "code", "dfb")
    return {k: [r[i] for r in rows] for i, k in enumerate(keys)}


def ideal_record(n, dms, extra=lambda t: 0.0, tau=0.0):
    """A ring that follows the ideal profile of the delta words dms (one a row, as the logic's
    register reads them), its phase shifted by extra(t) cycles; tau delays the whole profile (the
    term tracking_error fits out)."""
    rows, phase = [], 0.0
    for k, dm in enumerate(dms):
        t = k * T
        rows.append((t, phase + extra(t), n * F_REF, dm, 16, -1.0))
        governing = dms[k - 1] if k >= 1 else 0
        delta = governing * 2.0 ** -24
        phase += n / (1 + delta)
    # the profile delayed by tau: phase(t) -> phase(t) + tau N f_ref delta / (1 + delta)
    out = []
    for k, r in enumerate(rows):
        delta = (dms[k - 1] if k >= 1 else 0) * 2.0 ** -24
        out.append((r[0], r[1] + tau * n * F_REF * delta / (1 + delta), r[2], r[3], r[4], r[5]))
    return record_of(out)


def triangle(periods, up=800, step=105):
    """The logic's dm sequence: 0, step, .. up x step, .. step, 0, step, ..."""
    out, m, d = [], 0, 1
    for _ in range(periods):
        out.append(m * step)
        if m == up:
            d = -1
        elif m == 0:
            d = 1
        m += d
    return out


class DtcTable(unittest.TestCase):
    def linear(self, folder):
        """A linear table written here: 0.5 ns + 2.4 ps a code, a row every 64 codes and the last."""
        rows = ["code,rise_s,fall_s"] + [f"{c},{0.5e-9 + c * 2.4e-12:.6e},{0.5e-9 + c * 2.4e-12:.6e}"
                                         for c in list(range(0, 4095, 64)) + [4095]]
        return run.read_dtc(write(folder, "dtc.csv", "\n".join(rows) + "\n"))

    def test_reads_a_linear_table(self):
        with tempfile.TemporaryDirectory() as folder:
            table = self.linear(folder)
        self.assertEqual(table[0][0], 0)
        self.assertEqual(table[-1][0], 4095)
        self.assertAlmostEqual(run.dtc_delay(table, 100), 0.5e-9 + 100 * 2.4e-12, delta=1e-16)

    def test_gain_of_a_linear_table(self):
        with tempfile.TemporaryDirectory() as folder:
            table = self.linear(folder)
        # a span is 2 / (N f_ref): 2.5 ns at N = 16, 4 ns at N = 10, over 2.4 ps a code
        self.assertAlmostEqual(run.true_gain(table, 16, F_REF, 16), 2.5e-9 / 2.4e-12, places=3)
        self.assertAlmostEqual(run.true_gain(table, 10, F_REF, 500), 4e-9 / 2.4e-12, places=3)

    def test_the_committed_table_spans_a_wrap_at_each_n(self):
        table = run.read_dtc(DTC)
        self.assertEqual((table[0][0], table[-1][0]), (0, 4095))
        # the first cut at tt: 1.35 ps a code on the falling edge, so a span of some 1850 / 2970 codes
        self.assertAlmostEqual(run.true_gain(table, 16, F_REF, 16), 2.5e-9 / 1.35e-12, delta=60)
        self.assertAlmostEqual(run.true_gain(table, 10, F_REF, 16), 4e-9 / 1.35e-12, delta=100)

    def test_gain_of_a_kinked_table_and_its_edges(self):
        with tempfile.TemporaryDirectory() as folder:
            # 2 ps a code to code 1000, 3 ps above; rising and falling edges differ (the falling counts)
            path = write(folder, "dtc.csv", "code,rise_s,fall_s\n0,1e-9,1e-9\n1000,3e-9,3e-9\n"
                                            "3000,9e-9,9e-9\n4095,1.2285e-08,1.2285e-08\n")
            table = run.read_dtc(path)
            # from code 500: 1 ns to code 1000, then 1.5 ns at 3 ps a code: 500 + 500 codes
            self.assertAlmostEqual(run.true_gain(table, 16, F_REF, 500), 1000.0, places=3)
            self.assertAlmostEqual(run.dtc_delay(table, 2000), 6e-9, delta=1e-16)
            path = write(folder, "two.csv", "code,rise_s,fall_s\n0,1e-9,2e-9\n100,1.1e-9,2.2e-9\n")
            self.assertAlmostEqual(run.dtc_delay(run.read_dtc(path), 50, edge=1), 1.05e-9, delta=1e-18)
            self.assertAlmostEqual(run.dtc_delay(run.read_dtc(path), 50, edge=2), 2.1e-9, delta=1e-18)
            with self.assertRaises(run.ModelError):
                run.true_gain(run.read_dtc(path), 16, F_REF, 0)        # 0.2 ns of range: short of a span

    def test_single_column_table(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "dtc.csv", "code,delay_s\n0,1e-9\n10,1.02e-9\n")
            self.assertEqual(run.read_dtc(path)[1], (10, 1.02e-9, 1.02e-9))

    def test_bad_tables_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            for text in ("code,delay\n0,1e-9\n1,2e-9\n",              # header
                         "code,rise_s,fall_s\n1,1e-9,1e-9\n2,2e-9,2e-9\n",    # does not start at 0
                         "code,rise_s,fall_s\n0,1e-9,1e-9\n0,2e-9,2e-9\n",    # codes not rising
                         "code,rise_s,fall_s\n0,1e-9,1e-9\n5,x,2e-9\n",       # garbled
                         "code,rise_s,fall_s\n0,1e-9,1e-9\n5,-2e-9,2e-9\n",   # negative delay
                         "code,rise_s,fall_s\n0,1e-9,1e-9\n"):                # one row
                with self.assertRaises(run.ModelError, msg=text):
                    run.read_dtc(write(folder, "dtc.csv", text))
            with self.assertRaises(run.ModelError):
                run.read_dtc(os.path.join(folder, "missing.csv"))
            table = run.read_dtc(DTC)
            with self.assertRaises(run.ModelError):
                run.dtc_delay(table, 5000)


class Record(unittest.TestCase):
    def test_reads_and_refuses(self):
        with tempfile.TemporaryDirectory() as folder:
            good = "0 0.0 8e8 0 16 -1.7\n2e-8 16.0 8e8 105 16 -1.7\n4e-8 32.0 8e8 210 17 -1.7\n"
            rec = run.read_record(write(folder, "r", good))
            self.assertEqual(rec["dm"], [0.0, 105.0, 210.0])
            for text in ("0 0.0 8e8 0 16\n" * 3,                                       # short row
                         good.replace("4e-8", "1e-8"),                                 # times fall
                         good.replace("32.0", "nan"),                                  # not finite
                         "0 0.0 8e8 0 16 -1.7\n"):                                      # too short
                with self.assertRaises(run.ModelError, msg=text):
                    run.read_record(write(folder, "r", text))


class Spread(unittest.TestCase):
    def test_spread_and_fmax_both_orders(self):
        f0 = 16 * F_REF
        freqs = [f0 * (1 - 0.005), f0 * (1 + 12e-6), f0]
        for order in (freqs, list(reversed(freqs))):
            spread, high = run.spread_and_fmax(order, 16, F_REF)
            self.assertAlmostEqual(spread, 0.005, places=12)
            self.assertAlmostEqual(high, 12e-6, places=12)
        spread, high = run.spread_and_fmax([f0 * 0.999, f0 * 0.998], 16, F_REF)
        self.assertAlmostEqual(high, -1e-3, places=12)              # never above: negative, as it is
        with self.assertRaises(run.ModelError):
            run.spread_and_fmax([], 16, F_REF)

    def test_period_freqs(self):
        rec = record_of([(0.0, 0.0, 0, 0, 0, 0), (T, 16.0, 0, 0, 0, 0), (2 * T, 31.5, 0, 0, 0, 0)])
        self.assertEqual(run.period_freqs(rec, [0, 1, 2]), [16 * F_REF, 15.5 * F_REF])


class ModulationRate(unittest.TestCase):
    def test_triangle_at_fref_over_1600(self):
        dms = triangle(1600 * 4)
        freqs = [16 * F_REF / (1 + d * 2.0 ** -24) for d in dms]
        times = [k * T for k in range(len(dms))]
        self.assertAlmostEqual(run.modulation_rate(times, freqs), F_REF / 1600, delta=1.0)
        # twice as fast: a factor of two is caught
        dms2 = triangle(1600 * 4, up=400, step=210)
        freqs2 = [16 * F_REF / (1 + d * 2.0 ** -24) for d in dms2]
        self.assertAlmostEqual(run.modulation_rate(times, freqs2), F_REF / 800, delta=2.0)

    def test_blips_do_not_count_and_short_or_flat_fails(self):
        dms = triangle(1600 * 3 + 10)
        freqs = [16 * F_REF / (1 + d * 2.0 ** -24) for d in dms]
        for k in range(100, len(freqs), 37):               # wrap-like blips, 10 % of the swing
            freqs[k] += 0.1 * 16 * F_REF * 0.005
        times = [k * T for k in range(len(dms))]
        self.assertAlmostEqual(run.modulation_rate(times, freqs), F_REF / 1600, delta=2.0)
        with self.assertRaises(run.ModelError):
            run.modulation_rate(times[:2000], freqs[:2000])      # fewer than three passages
        with self.assertRaises(run.ModelError):
            run.modulation_rate(times, [16 * F_REF] * len(times))


    def test_single_period_excursions_near_the_middle_do_not_count(self):
        # a DTC's steps move single periods' frequencies by 10 to 25 % of the swing; on the raw record
        # (smooth=1) they count as extra passages, on the moving mean they do not
        dms = triangle(1600 * 4)
        swing = 16 * F_REF * 0.005
        freqs = [16 * F_REF / (1 + d * 2.0 ** -24) for d in dms]
        for k in range(3, len(freqs), 5):
            freqs[k] += (0.25 if (k // 5) % 2 else -0.25) * swing
        times = [k * T for k in range(len(dms))]
        self.assertAlmostEqual(run.modulation_rate(times, freqs), F_REF / 1600, delta=2.0)
        self.assertGreater(run.modulation_rate(times, freqs, smooth=1), 1.1 * F_REF / 1600)

    def test_moving_mean(self):
        t, v = run.moving_mean([0, 1, 2, 3], [1.0, 3.0, 5.0, 11.0], 2)
        self.assertEqual(t, [0.5, 1.5, 2.5])
        self.assertEqual(v, [2.0, 4.0, 8.0])
        with self.assertRaises(run.ModelError):
            run.moving_mean([0, 1], [1.0, 2.0], 3)
        with self.assertRaises(run.ModelError):
            run.moving_mean([0, 1, 2], [1.0, 2.0], 2)


class Tracking(unittest.TestCase):
    def test_ideal_ring_tracks_exactly_even_delayed(self):
        dms = triangle(3200)
        for tau in (0.0, 3e-9):
            rec = ideal_record(16, dms, tau=tau)
            err, got_tau = run.tracking_error(rec, list(range(len(dms))), 16, F_REF)
            self.assertLess(max(abs(e) for e in err), 1e-15)
            self.assertAlmostEqual(got_tau, tau, delta=1e-13)

    def test_a_profile_that_never_runs_has_no_tracking(self):
        # the logic's delta held at 0 (the mode stopped): a flat ring must not read a tracking of zero
        n, dms = 16, [0] * 3200
        rec = ideal_record(n, dms)
        with self.assertRaises(run.ModelError):
            run.tracking_error(rec, list(range(len(dms))), n, F_REF)
        # a profile stopped at a quarter of its depth: no tracking either
        dms = triangle(3200, up=200)
        rec = ideal_record(n, dms)
        with self.assertRaises(run.ModelError):
            run.tracking_error(rec, list(range(len(dms))), n, F_REF)

    def test_known_square_wave_error(self):
        # +-10 ps flipping at the triangle's corners (the loop's tracking error): peak 10 ps
        n, dms = 16, triangle(3200)
        up = {k: (1 if (k // 800) % 2 == 0 else -1) for k in range(len(dms))}
        rec = ideal_record(n, dms, extra=lambda t: 10e-12 * n * F_REF * up[round(t / T)])
        err, _ = run.tracking_error(rec, list(range(len(dms))), n, F_REF)
        self.assertAlmostEqual(max(abs(e) for e in err), 10e-12, delta=0.3e-12)

    def test_a_ring_one_period_late_is_a_delay_of_one_period(self):
        # the ring following the profile one period late: the fit's delay says so (20 ns), the error
        # that stays is second order
        n, dms = 10, triangle(3200)
        rec = ideal_record(n, [0] + dms[:-1])
        rec["dm"] = dms
        err, tau = run.tracking_error(rec, list(range(len(dms))), n, F_REF)
        self.assertAlmostEqual(abs(tau), T, delta=0.05 * T)
        self.assertLess(max(abs(e) for e in err), 0.5e-12)

    def test_a_spread_error_drifts(self):
        # a ring spread by 0.1 % more than the profile drifts: some 80 ps a modulation period
        n, dms = 16, triangle(3200)
        rec = ideal_record(n, [round(d * 1.001) for d in dms])
        rec["dm"] = dms
        err, _ = run.tracking_error(rec, list(range(len(dms))), n, F_REF)
        self.assertGreater(max(abs(e) for e in err), 30e-12)


class Events(unittest.TestCase):
    def test_lock_events_and_times(self):
        text = ("0 scenario ssc\n0 n 16\n0 t_ref 2.0e-08\n1e-6 lock 1\n2e-6 mark ssc_enable\n3e-6 ssc_on 1\n"
                "4e-6 helper_pulse 1\n5e-6 slip 1\n6e-6 lock 0\n6.5e-6 lock 1\n7e-6 afc_err 1\n8e-6 ssc_g 1041.5\n"
                "9e-6 mark ssc_disable\n1e-5 lock 0\n1e-5 false_locks 0\n1e-5 end failures=0\n")
        with tempfile.TemporaryDirectory() as folder:
            r = run.parse_events(write(folder, "e", text))
        self.assertEqual(run.lock_events(r, 2e-6, 9.5e-6),
                         {"lock_drops": 1, "helper_pulses": 1, "slips": 1, "afc_errors": 1})
        self.assertEqual(run.lock_events(r, 2e-6, 1.1e-5)["lock_drops"], 2)
        self.assertEqual(run.ssc_times(r), (2e-6, 3e-6, 9e-6, 1e-5))
        self.assertIn((8e-6, "ssc_g", 1041.5), r["events"])

    def test_no_enable_fails(self):
        text = "0 scenario ssc\n0 n 16\n0 t_ref 2.0e-08\n1e-5 false_locks 0\n1e-5 end failures=0\n"
        with tempfile.TemporaryDirectory() as folder:
            r = run.parse_events(write(folder, "e", text))
        with self.assertRaises(run.ModelError):
            run.ssc_times(r)


class SscParams(unittest.TestCase):
    def test_merge_from_the_dtc_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            path, values = run.ssc_params(PARAMS, DTC, folder)
            self.assertEqual(os.path.dirname(path), folder)
            self.assertEqual(values["dtc_lsb"], 1.34777e-12)
            self.assertEqual(values["cmp_offset"], 2.68225e-05)
            # a parameter file that holds the keys is used as it is
            again, _ = run.ssc_params(path, DTC, os.path.join(folder, "other"))
            self.assertEqual(again, path)

    def test_missing_keys_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            dtc = write(folder, "dtc.csv", "code,delay_s\n0,1e-9\n10,1.02e-9\n")
            write(folder, "params.txt", "dtc_lsb 2e-12\ndtc_d0 1e-9\n")     # three keys short
            with self.assertRaises(run.ModelError):
                run.ssc_params(PARAMS, dtc, os.path.join(folder, "run"))



class Held(unittest.TestCase):
    def test_the_mode_held_until_its_first_stop(self):
        ev = {"events": [(1e-6, "ssc_on", 1), (5e-6, "ssc_err", 0), (70e-6, "ssc_err", 1), (80e-6, "ssc_on", 0)]}
        self.assertAlmostEqual(run.ssc_held(ev, 1e-6, 200e-6), 69e-6)
        ev = {"events": [(1e-6, "ssc_on", 1), (40e-6, "ssc_on", 0), (90e-6, "ssc_err", 1)]}
        self.assertAlmostEqual(run.ssc_held(ev, 1e-6, 200e-6), 39e-6)

    def test_no_stop_runs_to_the_end_and_no_start_is_zero(self):
        ev = {"events": [(1e-6, "ssc_on", 1)]}
        self.assertAlmostEqual(run.ssc_held(ev, 1e-6, 200e-6), 199e-6)
        self.assertEqual(run.ssc_held(ev, None, 200e-6), 0.0)


if __name__ == "__main__":
    unittest.main()
