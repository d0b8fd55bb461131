"""benches/loop.py at N = 10, 12, 14, 16 ($CORECLK_LOOP_N, which the sign-off never sets): the value's
check, the divider's and the pulser's codes that follow N, and the decks at N = 16, which must stay the
text of tests/cases/loop_n16_*.sp (the open-loop, reference-path and closed-loop decks of a run at tt,
with the run's paths put back in: the text that the bench wrote before N became a parameter, but for
the ring's include, which is now the run's merged ring, sim/ringnet.py from
tests/cases/ring_cells_stub.spice, and for the DTC in the reference path: tests/cases/loop_n16.md
says what changed). And the DTC's integer-mode code in every deck, and the reference placed for the
DTC's rising delay."""
import os
import re
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
HEADER, NETLIST = "/made/up/header.spice", os.path.join(CASES, "ring_cells_stub.spice")
RUN = tempfile.mkdtemp(prefix="loop-n-")     # the run folder, where the merged ring is written


def golden(name):
    with open(os.path.join(CASES, f"loop_n16_{name}.sp")) as handle:
        text = handle.read()
    return (text.replace("@HEADER@", HEADER).replace("@NETLIST@", NETLIST).replace("@ROOT@", os.getcwd())
            .replace("@RINGNET@", os.path.join(RUN, "ring_merged.spice")))


class Captured(Exception):
    pass


class LoopN(unittest.TestCase):
    def setUp(self):
        environ = mock.patch.dict(os.environ, {"SIGNOFF_HEADER": HEADER, "SIGNOFF_NETLIST": NETLIST,
                                               "SIGNOFF_DIR": RUN})
        os.environ.pop("SIGNOFF_SEED", None)
        environ.start()
        self.addCleanup(environ.stop)
        self.simulate = loop.simulate

    def tearDown(self):
        loop.simulate = self.simulate
        loop.set_n(16)

    def test_n_from_the_environment(self):
        self.assertEqual(loop.loop_n({}), 16)
        for n in (10, 12, 14, 16):
            self.assertEqual(loop.loop_n({loop.N_ENV: str(n)}), n)
        for bad in ("", "11", "8", "18", " 12", "12.0", "0x10", "sixteen", "-16"):
            with self.assertRaises(MeasureError, msg=bad):
                loop.loop_n({loop.N_ENV: bad})
        with self.assertRaises(MeasureError):
            loop.set_n(11)

    def test_nsel_codes(self):
        self.assertEqual([loop.nsel_bits(n) for n in (10, 12, 14, 16)], [(0, 0), (0, 1), (1, 0), (1, 1)])
        with self.assertRaises(MeasureError):
            loop.nsel_bits(15)

    def open_deck(self):
        text = golden("open0")
        vctrl = float(re.search(r"v\(xcore\.vctrl\)=(\S+)", text)[1])
        times = {"rstb": loop.RSTB, "ss": loop.T_EN, "gate": loop.T_GATE if loop.T_GATE < loop.OPEN_STOP else None}
        return loop.core_deck("open-loop run 0", 17, vctrl, "0", loop.OPEN_STOP, times, "DATAFILE",
                              loop.OPEN_PROBES, 0)

    def closed_deck(self):
        text = golden("closed")
        vctrl = float(re.search(r"v\(xcore\.vctrl\)=(\S+)", text)[1])
        ref = re.search(r"^Vref refsrc 0 (.*)$", text, re.M)[1]
        stop = float(re.search(r"^\.tran \S+ (\S+)", text, re.M)[1])
        times = {"rstb": loop.RSTB, "fll": loop.T_EN, "ss": loop.T_EN, "gate": loop.T_GATE}
        probes = ["v(xcore.smp)", "v(xcore.rop)", "v(xcore.ron)", "v(xcore.vctrl)", "v(clk_out)", "i(vdd)",
                  "v(ref)", "v(fb)", "v(fll_up)", "v(fll_dn)"]
        return loop.core_deck(f"closed loop at N = {loop.N_DIV}, started in the sequencer's order, with a"
                              " reference phase step", 17, vctrl, ref, stop, times, "DATAFILE", probes, 0)

    def refpath_deck(self):
        got = []

        def capture(name, text, folder, names=()):
            got.append(text)
            raise Captured()
        loop.simulate = capture
        with self.assertRaises(Captured):
            loop.sampling_delay("unused", 1.8)
        return got[0]

    def test_n16_decks_unchanged(self):
        for env in (None, "16"):
            if env is None:
                os.environ.pop(loop.N_ENV, None)
            else:
                os.environ[loop.N_ENV] = env
            loop.set_n(loop.loop_n())
            self.assertEqual(self.open_deck(), golden("open0"))
            self.assertEqual(self.closed_deck(), golden("closed"))
            self.assertEqual(self.refpath_deck(), golden("refpath"))

    def test_n12_drives_nsel_and_pw(self):
        loop.set_n(12)
        self.assertEqual(loop.TARGET, 600e6)
        deck = self.closed_deck()
        for pin, level in (("n1", "lo"), ("n0", "hi"), ("pw1", "lo"), ("pw0", "hi")):
            self.assertIn(f"Xd_{pin} {level} {pin} vdrv 0 drv\n", deck)
        self.assertTrue(deck.startswith("* loop bench: closed loop at N = 12,"))
        ref = self.refpath_deck()
        self.assertIn("Vlo lo 0 0\n", ref)
        self.assertIn("Xpul ref_d ss lo hi smp smpb", ref)
        loop.set_n(14)
        deck = self.open_deck()
        self.assertIn("Xd_n1 hi n1 vdrv 0 drv\n", deck)
        self.assertIn("Xd_n0 lo n0 vdrv 0 drv\n", deck)
        self.assertIn("Xpul ref_d ss hi lo smp smpb", self.refpath_deck())

    def test_the_dtc_at_its_integer_mode_code(self):
        """CODE_INT = 16: code4 alone high (code11 first on the core's pins), dtc_en high and swal low in the
        core's decks, through drivers; the reference path's DTC tied to the rails at the same code, between
        refbuf's ref and the pulser's and the PFD's ref_d."""
        self.assertEqual(loop.CODE_INT, 16)
        for deck in (self.open_deck(), self.closed_deck()):
            self.assertIn("\n+ dc0 dc0 dc0 dc0 dc0 dc0 dc0 dc1 dc0 dc0 dc0 dc0 dtc swal\n"
                          "+ ref fb fll_up fll_dn cmp clk_out vdd 0 core\n", deck)
            for line in ("Xd_dtc hi dtc vdrv 0 drv", "Xd_swal lo swal vdrv 0 drv", "Xd_dc1 hi dc1 vdrv 0 drv",
                         "Xd_dc0 lo dc0 vdrv 0 drv"):
                self.assertIn(line + "\n", deck)
        ref = self.refpath_deck()
        self.assertIn("Xdtc ref lo lo lo lo lo lo lo hi lo lo lo lo dtc ref_d vdd 0 dtc\n", ref)
        self.assertIn("Xpfd ref_d lo lo up dn vdd 0 pfd_dz\n", ref)
        self.assertIn("Xcmp vsp vsn ref cmp vdd 0 ph_cmp\n", ref)
        self.assertIn("wrdata DATAFILE v(smp) v(ref) v(ref_d)\n", ref)

    def test_reference_path_delays(self):
        """The reference path's run: smp falls 1.2 ns after the second period's falling edge (50 % at the
        source, 40.05 ns), ref_d rises 0.9 ns after ref (from 30.2 ns); the first period's edges (the code
        that the operating point left) are not taken; a DTC that never rises fails."""
        import numpy as np
        t = np.arange(0, 60e-9, 5e-12)

        def square(rises, width):
            return np.where(np.any([(t >= r) & (t < r + width) for r in rises], axis=0), 1.8, 0.0)
        waves = {"ref": (t, square([10.2e-9, 30.2e-9], 10e-9)), "ref_d": (t, square([11.6e-9, 31.1e-9], 10e-9)),
                 "smp": (t, 1.8 - square([21.0e-9, 41.35e-9], 5e-9))}

        def fake(name, text, folder, names=()):
            return {k: waves[k] for k in names}
        loop.simulate = fake
        delay, rise = loop.sampling_delay("unused", 1.8)
        self.assertAlmostEqual(delay * 1e9, 41.35 - 40.05, delta=0.01)
        self.assertAlmostEqual(rise * 1e9, 0.9, delta=0.01)
        waves["ref_d"] = (t, np.zeros_like(t))
        with self.assertRaises(MeasureError):
            loop.sampling_delay("unused", 1.8)

    def test_reference_placed_for_the_dtc(self):
        """The DTC's rising delay moves the placed reference that much earlier (ref_d where ref was)."""
        import numpy as np
        period = 1.25e-9
        t = np.arange(0, 100e-9, 5e-12)
        s = np.sin(2 * np.pi * (t - 0.3e-9) / period)
        fb = np.where(((t > 25e-9) & (t < 35e-9)) | ((t > 45e-9) & (t < 55e-9)) | (t > 65e-9) & (t < 75e-9), 1.8, 0.0)
        waves = {"rop": (t, 0.9 + 0.5 * s), "ron": (t, 0.9 - 0.5 * s), "fb": (t, fb)}
        delay = 0.4e-9
        t0, k0 = loop.place_reference(waves, delay, 1.8, 0.28e-9)
        # a DTC of two ring periods in both edges: the same sampling edge, the reference two periods earlier
        t1, k1 = loop.place_reference(waves, delay + 2 * period, 1.8, 0.28e-9, 2 * period)
        self.assertEqual(k0, k1)
        self.assertAlmostEqual((t0 - t1) / period, 2, delta=1e-6)
        # the rising delay alone moves the nominal edge: the placed edge follows it to the crossing there
        t2, _ = loop.place_reference(waves, delay, 1.8, 0.28e-9, 2 * period)
        self.assertAlmostEqual((t0 - t2) / period, 2, delta=1e-6)
        # half a ring period more is no longer within half a period of a crossing's placement: the edge
        # goes to the crossing nearer the moved nominal one, still within half a period of it
        t3, _ = loop.place_reference(waves, delay, 1.8, 0.28e-9, 2.4 * period)
        self.assertIn(round((t0 - t3) / period, 6), (2.0, 3.0))
        self.assertLessEqual(abs(t3 - (5e-9 - 2.4 * period)), period / 2 + 0.01e-9)   # the divided clock's edge at 25 ns

    def test_target_follows_n(self):
        loop.set_n(10)
        rows = [(6, 0, 0.6, 450e6), (6, 0, 1.2, 550e6)]
        v, slope = loop.tuning_point(rows, 6, 0)
        self.assertAlmostEqual(v, 0.9, places=9)          # 500 MHz, halfway
        self.assertAlmostEqual(slope, 100e6 / 0.6, delta=1)
        loop.set_n(16)
        with self.assertRaises(MeasureError):             # 800 MHz is outside that band
            loop.tuning_point(rows, 6, 0)

    def test_reference_placed_on_the_crossing_before(self):
        """The divided clock's first edges at 25 and 45 ns (nominal 5 ns), a sampling lag of 10.35 ns,
        so the first sampling edge with ss_en high is wanted at 75.35 ns; the ring's rising crossings
        at 76.25 ns + k 2 ns (N = 10, 500 MHz). The crossing nearest 75.35 ns (76.25) would put the
        reference edge 1.18 ns (0.59 of a period) from the divided clock's; the crossing 0.28 ns
        (x_first, the lock offset and the phase error) before the sampling edge is 74.25 ns:
        t0 = 74.25 + 0.28 - 10.35 - 60 ns."""
        import numpy as np
        loop.set_n(10)
        period = 2e-9
        t = np.arange(0, 100e-9, 5e-12)
        s = np.sin(2 * np.pi * (t - 76.25e-9) / period)
        fb = np.where(((t > 25e-9) & (t < 35e-9)) | ((t > 45e-9) & (t < 55e-9)) | (t > 65e-9) & (t < 75e-9), 1.8, 0.0)
        waves = {"rop": (t, 0.9 + 0.5 * s), "ron": (t, 0.9 - 0.5 * s), "fb": (t, fb)}
        delay = 10.35e-9 - (loop.EDGE + loop.HIGH + loop.EDGE / 2)
        t0, k_first = loop.place_reference(waves, delay, 1.8, 0.28e-9)
        self.assertEqual(k_first, 3)
        self.assertAlmostEqual(t0 * 1e9, 74.25 + 0.28 - 10.35 - 60, delta=0.01)
        # the same ring half a period later: the crossing nearest the wanted edge is now the right one
        s = np.sin(2 * np.pi * (t - 75.25e-9) / period)
        waves.update(rop=(t, 0.9 + 0.5 * s), ron=(t, 0.9 - 0.5 * s))
        t0, _ = loop.place_reference(waves, delay, 1.8, 0.28e-9)
        self.assertAlmostEqual(t0 * 1e9, 75.25 + 0.28 - 10.35 - 60, delta=0.01)
        # an offset twice as large moves the reference edge by the difference, 0.28 ns later
        t1, _ = loop.place_reference(waves, delay, 1.8, 0.56e-9)
        self.assertAlmostEqual((t1 - t0) * 1e9, 0.28, delta=0.01)
        # an offset outside one ring period fails
        for bad in (-0.1e-9, 2.1e-9):
            with self.assertRaises(MeasureError):
                loop.place_reference(waves, delay, 1.8, bad)


class Stage(unittest.TestCase):
    """stage: the bench's progress, printed and appended to progress.txt in the run's folder."""

    def test_printed_and_written(self):
        import io
        from contextlib import redirect_stdout
        with tempfile.TemporaryDirectory() as folder:
            out = io.StringIO()
            with redirect_stdout(out):
                loop.stage("block decks: started", folder)
                loop.stage("block decks: done", folder)
            with open(os.path.join(folder, "progress.txt")) as handle:
                lines = handle.read().splitlines()
        self.assertEqual(len(lines), 2)
        self.assertTrue(lines[0].startswith("* stage (") and lines[0].endswith("): block decks: started"), lines[0])
        self.assertEqual(out.getvalue().splitlines(), lines)       # notes, never figures


if __name__ == "__main__":
    unittest.main()
