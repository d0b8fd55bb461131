"""Tests of the loop-logic bench's measure (measure/loop_logic.py) on signals made here, with no
simulator: a known run (every event at a known time, the ring at a known frequency before and after
lock), a swapped edge (the sub-sampling loop's enable rising before the helper's), a lock that never
rose, and garbled or missing inputs, which must fail; and the bench's deck and top, which must name
every vector the measure reads, in its order."""
import os
import re
import tempfile
import unittest

import numpy as np

from measure import MeasureError, read_wrdata
from measure import loop_logic as L

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8
N = 16
F_REF = 50e6
STEP = 25e-12


def step_level(t, rises, falls=()):
    """High from each rise to the next fall (vdd / 2 crossed exactly at the given times)."""
    events = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    y = np.zeros(t.shape)
    for at, to in events:
        ramp = np.clip((t - at) / 50e-12 + 0.5, 0, 1)
        after = t >= at - 25e-12
        y = np.where(after, ramp * VDD if to else (1 - ramp) * VDD, y)
    return y


def known_run(f_lock_ppm=12.0, f_last_ppm=-3.0, t_lock=2.0e-6, stop=2.9e-6, ss_before_fll=False,
              lock=True, aside=True):
    """Waveforms of a run: pgood 70 ns, fll_en 1.0 us, ss_en 1.5 us, the helper aside 1.8 us, lock
    t_lock; the ring at N f_ref (1 + f_lock_ppm 1e-6) from lock's first reference edge for 16 periods,
    at N f_ref (1 + f_last_ppm 1e-6) over the run's last 16 periods, and 790 MHz elsewhere."""
    t = np.arange(0, stop, STEP)
    ref_rises = 10e-9 + np.arange(0, int(stop / 20e-9) + 1) * 20e-9 + 0.3e-9
    ref_rises = ref_rises[ref_rises < stop - 1e-9]
    ref = step_level(t, ref_rises, ref_rises + 10e-9)
    # the ring's phase: piecewise frequency
    target = N * F_REF
    after_lock = ref_rises[ref_rises > t_lock]
    w0, w1 = after_lock[0], after_lock[16]
    last0 = ref_rises[-17]
    f = np.full(t.shape, 790e6)
    f[(t >= w0) & (t < w1)] = target * (1 + f_lock_ppm * 1e-6)
    f[(t >= w1) & (t < last0)] = target
    f[t >= last0] = target * (1 + f_last_ppm * 1e-6)
    phase = np.concatenate([[0.0], np.cumsum(f[:-1] * STEP)])
    ck = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    ckb = 0.9 - 0.9 * np.sin(2 * np.pi * phase)
    fll_rise, ss_rise = (1.0e-6, 1.5e-6) if not ss_before_fll else (1.5e-6, 1.0e-6)
    waves = {name: np.zeros(t.shape) for name in L.WAVES}
    waves.update(ck=ck, ckb=ckb, ref=ref, pgood=step_level(t, [70e-9]),
                 fll_en=step_level(t, [fll_rise], [1.8e-6] if aside else []),
                 ss_en=step_level(t, [ss_rise]),
                 lock=step_level(t, [t_lock] if lock else []),
                 bias_en=step_level(t, [130e-9]), ring_en=step_level(t, [850e-9]))
    # the state: BIAS at 130 ns, RING 850, DIVREL 1010, FLL 1030, SS 1510, LOCKED at lock
    codes = [(130e-9, 1), (850e-9, 2), (1010e-9, 4), (1030e-9, 5), (1510e-9, 6)] + ([(t_lock, 7)] if lock else [])
    code = np.zeros(t.shape, int)
    for at, c in codes:
        code[t >= at] = c
    for bit, name in zip((3, 2, 1, 0), ("st3", "st2", "st1", "st0")):
        waves[name] = ((code >> bit) & 1) * VDD
    return {name: (t, y) for name, y in waves.items()}, {"w0": w0, "w1": w1, "last0": last0, "end": ref_rises[-1]}


def write_wrdata(path, waves, names):
    """An ngspice wrdata file: a time column and a value column a vector, side by side."""
    columns = []
    for name in names:
        columns += list(waves[name])
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


class KnownRun(unittest.TestCase):
    def test_times_and_frequencies(self):
        waves, marks = known_run()
        got = L.figures(waves, VDD, N, F_REF)
        self.assertAlmostEqual(got["pgood"], 70e-9, delta=1e-12)
        self.assertAlmostEqual(got["fll_en"], 1.0e-6, delta=1e-12)
        self.assertAlmostEqual(got["ss_en"], 1.5e-6, delta=1e-12)
        self.assertAlmostEqual(got["aside"], 1.8e-6, delta=1e-12)
        self.assertAlmostEqual(got["lock"], 2.0e-6, delta=1e-12)
        self.assertAlmostEqual(got["lock_window"][0], marks["w0"], delta=1e-12)
        self.assertAlmostEqual(got["lock_window"][1], marks["w1"], delta=1e-12)
        self.assertAlmostEqual(got["ppm_lock"], 12.0, delta=0.5)
        self.assertAlmostEqual(got["ppm_last"], -3.0, delta=0.5)
        self.assertEqual(got["why"], [])
        names = [L.STATE_NAMES[c] for _, c in got["states"]]
        self.assertEqual(names, ["OFF", "BIAS", "RING", "DIVREL", "FLL", "SS", "LOCKED"])

    def test_no_aside_is_none(self):
        waves, _ = known_run(aside=False)
        self.assertIsNone(L.figures(waves, VDD, N, F_REF)["aside"])

    def test_lock_never_rose_is_none_not_zero(self):
        waves, _ = known_run(lock=False)
        got = L.figures(waves, VDD, N, F_REF)
        self.assertIsNone(got["lock"])
        self.assertIsNone(got["ppm_lock"])
        self.assertIn("lock never rose after pgood", got["why"])
        self.assertIsNotNone(got["ppm_last"])

    def test_through_a_wrdata_file(self):
        waves, _ = known_run()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.dat")
            write_wrdata(path, waves, L.WAVES)
            back = read_wrdata(path, L.WAVES)
        got = L.figures(back, VDD, N, F_REF)
        self.assertAlmostEqual(got["ppm_lock"], 12.0, delta=0.5)


class MustFail(unittest.TestCase):
    def test_swapped_edge(self):
        # ss_en rising before fll_en: not the logic's order
        waves, _ = known_run(ss_before_fll=True)
        with self.assertRaises(MeasureError):
            L.figures(waves, VDD, N, F_REF)

    def test_pgood_inside_the_ramp(self):
        waves, _ = known_run()
        t, _ = waves["pgood"]
        waves["pgood"] = (t, step_level(t, [10e-9]))
        with self.assertRaises(MeasureError):
            L.figures(waves, VDD, N, F_REF)

    def test_missing_pgood(self):
        waves, _ = known_run()
        t, _ = waves["pgood"]
        waves["pgood"] = (t, np.zeros(t.shape))
        with self.assertRaises(MeasureError):
            L.figures(waves, VDD, N, F_REF)

    def test_missing_vector(self):
        waves, _ = known_run()
        del waves["ckb"]
        with self.assertRaises(MeasureError):
            L.figures(waves, VDD, N, F_REF)

    def test_ring_stopped_in_the_window(self):
        waves, _ = known_run()
        t, ck = waves["ck"]
        waves["ck"] = (t, np.where(t > 1.9e-6, 0.9, ck))
        waves["ckb"] = (t, np.where(t > 1.9e-6, 0.9, waves["ckb"][1]))
        with self.assertRaises(MeasureError):
            L.figures(waves, VDD, N, F_REF)

    def test_garbled_file(self):
        waves, _ = known_run()
        short = {name: (t[:400], y[:400]) for name, (t, y) in waves.items()}
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.dat")
            write_wrdata(path, short, L.WAVES)
            with open(path) as handle:
                rows = handle.readlines()
            good = list(rows)
            rows[100] = rows[100].replace("e", "x", 3)
            with open(path, "w") as handle:
                handle.writelines(rows)
            with self.assertRaises(MeasureError):
                read_wrdata(path, L.WAVES)
            good[200] = " ".join(good[200].split()[:-2]) + "\n"
            with open(path, "w") as handle:
                handle.writelines(good)
            with self.assertRaises(MeasureError):
                read_wrdata(path, L.WAVES)


class DeckAndTop(unittest.TestCase):
    def test_deck_writes_the_measured_vectors_in_order(self):
        with open(os.path.join(ROOT, "benches", "decks", "loop_logic.sp")) as handle:
            deck = handle.read()
        line = next(x for x in deck.splitlines() if x.startswith("wrdata DATAFILE "))
        vectors = line.split()[2:]
        names = [re.sub(r"^v\((xcore\.)?(.*)\)$", r"\2", v) for v in vectors]
        self.assertEqual(names, L.WAVES)
        for placeholder in re.findall(r"@[A-Z]+@", deck.split(".include ", 1)[1]):
            self.assertIn(placeholder, ("@HEADER@", "@NETLIST@", "@RING@", "@ROOT@", "@VDD@", "@HALF@", "@VVP@",
                                        "@STOP@"))

    def test_top_output_width_matches_the_deck(self):
        with open(os.path.join(ROOT, "benches", "decks", "loop_logic.sp")) as handle:
            deck = handle.read()
        joined = re.sub(r"\n\+", " ", deck)
        alogic = next(x for x in joined.splitlines() if x.startswith("Alogic "))
        outs = alogic.split("[")[2].split("]")[0].split()
        with open(os.path.join(ROOT, "benches", "logic", "loop_logic_top.sv")) as handle:
            top = handle.read()
        # the shim reads each port as one 32-bit word: none wider
        widths = [int(w) + 1 for w in re.findall(r"output\s+logic\s+\[(\d+):0\]\s+d_\w+", top)]
        self.assertTrue(widths and all(w <= 32 for w in widths))
        self.assertEqual(len(outs), sum(widths))
        ins = alogic.split("[")[1].split("]")[0].split()
        self.assertEqual(ins, ["d_ref", "d_fb", "d_fll_up", "d_fll_dn", "d_cmp"])


if __name__ == "__main__":
    unittest.main()
