"""sim/ringnet.py: the ring's parallel cells as one at a corner.

The text rules on small netlists written here, and on the kit: the merged ring (one ring_stage_x2 a
position, one band_array_x2) against cells/ring.spice's pairs, on the drawn cells' extracted
netlists that `make extracted` builds (build/merged/; the test fails where they are not built), at
tt, 27 C: the operating point's node voltages and supply current equal to 9 digits, and the ring's
rising differential crossings over a 20 ns transient within 1e-4 ps.
"""
import os
import re
import subprocess
import tempfile
import unittest

import numpy as np

from sim import ringnet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SLICE = """* a slice
.subckt band_array vctrl band4 band3 band2 band1 band0 dlsb en vsn vsp vdd vss
X0 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 pd=8.58
+ as=1.16 ps=8.58 mult=3 m=3
X1 pr y x vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
X2 nv vr vss sky130_fd_pr__res_high_po_1p41 l=42.5
X3 vdd vsp sky130_fd_pr__cap_mim_m3_1 l=16 w=16
Cw0 band0 band1 7.5e-15
.ends
"""


class TextRules(unittest.TestCase):
    def test_slice_doubled(self):
        text = ringnet.doubled_band_array(SLICE)
        lines = text.splitlines()
        self.assertIn(".subckt band_array_x2 vctrl band4 band3 band2 band1 band0 dlsb en vsn vsp vdd vss", lines)
        x0 = next(x for x in lines if x.startswith("X0 "))
        self.assertIn("mult=6", x0.split())
        self.assertIn("m=6", x0.split())
        self.assertIn("as=1.16", x0.split())          # the continuation was joined, its values kept
        x1 = next(x for x in lines if x.startswith("X1 "))
        self.assertIn("m=2", x1.split())               # no multiplier written: one device, now two
        self.assertIn("mult=2", x1.split())
        self.assertEqual([x for x in lines if x.split()[0].startswith("X2")],
                         ["X2 nv vr vss sky130_fd_pr__res_high_po_1p41 l=42.5",
                          "X2_x2b nv vr vss sky130_fd_pr__res_high_po_1p41 l=42.5"])
        self.assertEqual(len([x for x in lines if x.split()[0].startswith("X3")]), 2)
        cw = next(x for x in lines if x.startswith("Cw0 "))
        self.assertAlmostEqual(float(cw.split()[3]), 15e-15, delta=1e-21)   # twice, not the same or four times
        self.assertTrue(lines[-1].startswith(".ends band_array_x2"))

    def test_unknown_element_fails(self):
        with self.assertRaises(ringnet.RingNetError):
            ringnet.doubled_band_array(SLICE.replace("Cw0 band0", "R9 band0"))

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(ringnet.RingNetError):
            ringnet.doubled_band_array("* nothing here\n")
        with self.assertRaises(ringnet.RingNetError):
            ringnet.doubled_band_array(SLICE.replace(".ends", ""))
        with self.assertRaises(ringnet.RingNetError):
            ringnet.doubled_band_array(SLICE.replace("7.5e-15", "7.5f"))   # a value it can't double exactly

    def test_ring_pairs_merged(self):
        with open(ringnet.RING) as handle:
            text = ringnet.merged_ring(handle.read())
        cells = [x for x in text.splitlines() if x.lower().startswith("x")]
        self.assertEqual(len(cells), 4)                 # three positions and one band array
        self.assertEqual(sum(x.split()[-1] == "ring_stage_x2" for x in cells), 3)
        self.assertEqual(sum(x.split()[-1] == "band_array_x2" for x in cells), 1)
        self.assertIn("cw_vsn vsn vss 20f", text)       # the wire loads are not doubled

    def test_ring_not_a_pair_fails(self):
        ring = ("* r\n.subckt ring a b vdd vss\nxs1 a b vdd vss ring_stage\nxs1b a b vdd vss ring_stage\n"
                "xs1c a b vdd vss ring_stage\n.ends ring\n")
        with self.assertRaises(ringnet.RingNetError):
            ringnet.merged_ring(ring)
        lone = "* r\n.subckt ring a b vdd vss\nxs1 a b vdd vss ring_stage\n.ends ring\n"
        with self.assertRaises(ringnet.RingNetError):
            ringnet.merged_ring(lone)

    def test_sample_keeps_cells_apart(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(ringnet.ring_file(folder, environ={"SIGNOFF_SEED": "3"}), ringnet.RING)
            self.assertFalse(os.listdir(folder))

    def test_corner_without_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ringnet.RingNetError):
                ringnet.ring_file(folder, environ={})
            with self.assertRaises(ringnet.RingNetError):
                ringnet.ring_file(folder, os.path.join(folder, "missing.spice"), environ={})


DECK = """* ring {kind}
.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{root}/build/merged/ring_stage.spice"
.include "{root}/build/merged/band_array.spice"
.include "{ring}"
.temp 27
.options klu
Vdd vdd 0 1.8
Vb4 b4 0 1.8
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vdl dl 0 0
Ven en 0 1.8
Vctrl vctrl 0 0.85
Xring vctrl b4 b3 b2 b1 b0 dl en rop ron vdd 0 ring
Cp rop 0 10f
Cn ron 0 10f
.ic v(xring.r1p)=1.8 v(xring.r1n)=0
.control
set num_threads=1
op
wrdata {folder}/op.dat v(rop) v(ron) v(xring.r1p) v(xring.r2n) v(xring.vsn) v(xring.vsp) i(vdd)
tran 25p 20n 0 25p
wrdata {folder}/tran.dat v(rop) v(ron)
.endc
.end
"""


def rising(t, y):
    k = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    return t[k] - y[k] * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


class OnTheKit(unittest.TestCase):
    """The merged ring against the pairs in ngspice (build/merged/ from make extracted)."""

    def run_ring(self, folder, kind, ring):
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, "ring.sp")
        with open(path, "w") as handle:
            handle.write(DECK.format(kind=kind, pdk=os.environ["PDK_ROOT"], root=ROOT, ring=ring, folder=folder))
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stdout[-2000:])
        bad = [x for x in done.stdout.splitlines() if x.lower().startswith(("error", "fatal"))
               or "timestep too small" in x.lower()]
        self.assertFalse(bad, bad[:3])
        op = np.loadtxt(os.path.join(folder, "op.dat")).ravel()[1::2]
        tran = np.loadtxt(os.path.join(folder, "tran.dat"))
        return op, rising(tran[:, 0], tran[:, 1] - tran[:, 3])

    def test_merged_equals_pairs(self):
        for need in ("build/merged/ring_stage.spice", "build/merged/band_array.spice"):
            self.assertTrue(os.path.isfile(os.path.join(ROOT, need)), f"{need} is not built (make extracted)")
        self.assertTrue(os.environ.get("PDK_ROOT"), "$PDK_ROOT is not set")
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "cells.spice")
            with open(os.path.join(ROOT, "build/merged/band_array.spice")) as handle:
                text = handle.read()
            with open(netlist, "w") as handle:
                handle.write(text)
            with open(os.path.join(ROOT, "build/merged/ring_stage.spice")) as handle:
                with open(netlist, "a") as out:
                    out.write(handle.read())
            merged = ringnet.ring_file(os.path.join(folder, "m"), netlist, environ={})
            op_pair, x_pair = self.run_ring(os.path.join(folder, "pair"), "pairs", ringnet.RING)
            op_one, x_one = self.run_ring(os.path.join(folder, "one"), "merged", merged)
        self.assertEqual(op_pair.size, 7)
        np.testing.assert_allclose(op_one, op_pair, rtol=1e-9, atol=1e-15)
        self.assertLess(abs(op_pair[-1]), 0.1)                   # a real current (A), not nothing
        self.assertGreater(abs(op_pair[-1]), 1e-4)
        self.assertGreaterEqual(x_pair.size, 10)                 # the ring ran: some 15 cycles
        self.assertEqual(x_one.size, x_pair.size)
        self.assertLess(float(np.max(np.abs(x_one - x_pair))), 1e-16)   # 1e-4 ps


if __name__ == "__main__":
    unittest.main()
