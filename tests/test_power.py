"""Tests of benches/power.py: the core's copy with a supply meter a block, and the power by block
from the meters' currents."""
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import power  # noqa: E402
from measure import MeasureError  # noqa: E402

CORE = """* a core
.subckt core a b
+ c vdd vss
Xring a b vdd vss ring
Xlpf b vss lpf
Xobuf b c vdd vss outbuf
cw_b b vss 2f
.ends
Xother a vdd vss thing
"""


class Metered(unittest.TestCase):
    def test_each_vdd_block_gets_a_meter(self):
        text, probes = power.metered_core(CORE)
        self.assertEqual(probes, {"ring": "i(v.xcore.vp_ring)", "obuf": "i(v.xcore.vp_obuf)"})
        self.assertIn(".subckt core_metered a b\n+ c vdd vss", text)
        self.assertIn("Vp_ring vdd_ring 0 {vdd}\nXring a b vdd_ring vss ring", text)
        self.assertIn("Xlpf b vss lpf", text)              # no supply: unchanged, unmetered
        self.assertIn("cw_b b vss 2f", text)
        self.assertNotIn("Xother", text)                   # outside the subcircuit: left out
        self.assertTrue(text.rstrip().endswith(".ends core_metered"))

    def test_the_real_core(self):
        text, probes = power.metered_core(power.core_text())
        for block in ("ring", "iso", "smp", "cp1", "cp2", "divn", "obuf", "dtc", "cmp"):
            self.assertIn(block, probes)
        self.assertNotIn("lpf", probes)
        self.assertNotIn("hpf", probes)
        # every instance of the core is kept, once
        self.assertEqual(text.count("\nX"), power.core_text().split(".subckt core")[1].split(".ends")[0].count("\nX"))

    def test_bad_netlists_fail(self):
        for bad in ("* nothing\n", ".subckt core a vdd\nXr a vdd r\n", ".subckt core a b\nR1 a b 1k\n.ends\n",
                    ".subckt core a vdd\nXr a vdd r\nXr a vdd r\n.ends\n"):
            with self.subTest(bad=bad):
                with self.assertRaises(MeasureError):
                    power.metered_core(bad)


class Power(unittest.TestCase):
    def test_known_currents(self):
        t = np.linspace(0, 10e-9, 101)
        # a supply source's current is negative while its block draws (ngspice's sign)
        waves = {"i(v.xcore.vp_ring)": (t, np.full_like(t, -2e-3)),
                 "i(v.xcore.vp_obuf)": (t, -1e-3 * (t > 5e-9))}
        got = power.block_power(waves, {"ring": "i(v.xcore.vp_ring)", "obuf": "i(v.xcore.vp_obuf)"},
                                1.8, 0.0, 10e-9)
        self.assertAlmostEqual(got["ring"], 3.6e-3, places=9)          # 2 mA at 1.8 V, sign kept
        self.assertAlmostEqual(got["obuf"], 0.9e-3, delta=0.02e-3)     # on for half the window
        with self.assertRaises(MeasureError):
            power.block_power(waves, {"iso": "i(v.xcore.vp_iso)"}, 1.8, 0.0, 10e-9)
        with self.assertRaises(MeasureError):                          # window not covered
            power.block_power(waves, {"ring": "i(v.xcore.vp_ring)"}, 1.8, 0.0, 20e-9)

    def test_core_current_is_the_sum(self):
        t = np.linspace(0, 10e-9, 101)
        waves = {"i(v.xcore.vp_ring)": (t, np.full_like(t, -2e-3)),
                 "i(v.xcore.vp_obuf)": (t, -1e-3 * (t > 5e-9))}
        probes = {"ring": "i(v.xcore.vp_ring)", "obuf": "i(v.xcore.vp_obuf)"}
        tt, i = power.core_current(waves, probes)
        self.assertEqual(tt.shape, t.shape)
        self.assertAlmostEqual(i[0], -2e-3)
        self.assertAlmostEqual(i[-1], -3e-3)
        self.assertEqual(waves["i(v.xcore.vp_ring)"][1][0], -2e-3)     # the block's own wave untouched
        with self.assertRaises(MeasureError):
            power.core_current({"i(v.xcore.vp_ring)": waves["i(v.xcore.vp_ring)"]}, probes)
        with self.assertRaises(MeasureError):
            power.core_current(dict(waves, **{"i(v.xcore.vp_obuf)": (t[:-1], t[:-1] * 0)}), probes)
        with self.assertRaises(MeasureError):
            power.core_current(waves, {})


if __name__ == "__main__":
    unittest.main()


class MeteredDeck(unittest.TestCase):
    def test_loop_deck_holds_and_uses_the_metered_core(self):
        import loop
        import tempfile
        from unittest import mock
        stub = os.path.join(ROOT, "tests", "cases", "ring_cells_stub.spice")
        environ = mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "/made/up/header.spice", "SIGNOFF_NETLIST": stub,
                                               "SIGNOFF_DIR": tempfile.mkdtemp(prefix="power-")})
        environ.start()
        self.addCleanup(environ.stop)
        os.environ.pop("SIGNOFF_SEED", None)
        metered, meters = power.metered_core(power.core_text())
        plain = loop.core_deck("t", 17, 0.9, "0", 1e-9, {}, "DATAFILE", ["i(vdd)"], 0)
        deck = loop.core_deck("t", 17, 0.9, "0", 1e-9, {}, "DATAFILE", ["i(vdd)"] + list(meters.values()), 0, metered)
        self.assertIn("+ ref fb fll_up fll_dn cmp clk_out vdd 0 core\n", plain)
        self.assertNotIn("core_metered", plain)
        self.assertIn("+ ref fb fll_up fll_dn cmp clk_out vdd 0 core_metered\n", deck)
        # the DTC and ph_cmp each on a supply source of their own, their nets as the core wires them
        self.assertIn("Vp_dtc vdd_dtc 0 {vdd}\nXdtc ref code11 code10 code9 code8 code7 code6 code5 code4 code3"
                      " code2 code1 code0 dtc_en ref_d vdd_dtc vss dtc\n", deck)
        self.assertIn("Vp_cmp vdd_cmp 0 {vdd}\nXcmp vsp vsn ref cmp vdd_cmp vss ph_cmp\n", deck)
        # the subcircuit comes before the analysis, once, and every meter is written out
        self.assertEqual(deck.count(".subckt core_metered"), 1)
        self.assertLess(deck.index(".ends core_metered"), deck.index(".tran"))
        self.assertIn("i(v.xcore.vp_ring)", deck.split("wrdata", 1)[1])
