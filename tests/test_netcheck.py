"""Tests of the leaf netlist check (measure/netcheck.py), on netlists written here."""
import unittest

from measure.netcheck import check

GOOD = """** a leaf
.subckt lpf vctrl vss
XR1 n1 vctrl vss sky130_fd_pr__res_high_po_0p35 L=17.1 mult=1 m=1
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4
.ends
"""
FET = """.subckt refbuf in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
.ends
"""


class Netcheck(unittest.TestCase):
    def test_a_good_leaf_passes(self):
        self.assertEqual(check(GOOD, "lpf"), [])

    def test_wrong_port_order_fails(self):
        self.assertTrue(check(GOOD.replace("lpf vctrl vss", "lpf vss vctrl"), "lpf"))

    def test_ideal_elements_fail(self):
        for line in ("R1 a b 1k", "C9 a vss 1p", "V1 a 0 1", "S1 a b c d sw", "B1 a 0 V=1", "E1 a 0 b 0 10"):
            self.assertTrue(check(GOOD.replace(".ends", line + "\n.ends"), "lpf"), line)

    def test_a_fet_without_junctions_fails(self):
        faults = check(FET, "refbuf")
        self.assertEqual(len(faults), 1)
        self.assertIn("XM2", faults[0])

    def test_missing_or_double_subckt_fails(self):
        self.assertTrue(check("XR1 a b c sky130_fd_pr__res_high_po_0p35 L=1", "lpf"))
        self.assertTrue(check(GOOD + GOOD, "lpf"))
        self.assertTrue(check(".subckt lpf vctrl vss\n.ends\n", "lpf"))


if __name__ == "__main__":
    unittest.main()
