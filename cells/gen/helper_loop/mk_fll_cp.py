"""Device list, sizes and sheet text of fll_cp (charge pump of the frequency-locked auxiliary loop),
for gen.py (run gen.py, not this file)."""
from gen import Sheet

# sizes (um); the reason for each is in the sheet text below
WN = 3.0      # unit NMOS mirror width
WP = 8.0      # unit PMOS mirror width
LM = 2.0      # mirror length
LS = 0.3      # switch length
PORTS = [('up', 'in'), ('dn', 'in'), ('en', 'in'), ('ib', 'in'), ('out', 'out'),
         ('vdd', 'inout'), ('vss', 'inout')]

TEXT = r"""fll_cp: the small charge pump of the frequency-locked auxiliary loop.
Reference: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang), sections 3.3
(Frequency-Locked Loop) and 4.5 (CP in FLL): a plain switched UP/DN pump behind the dead-zone PFD;
its gain only has to pull the ring into the sub-sampling loop's capture range.

Topology. ib: 20 uA from the bias block's PMOS mirror into the diode MNDIO (two units W %.2f / L %.2f um).
MNSNK (one unit) sinks I_dn = 10 uA (ratio 1:2). MNPB (one unit) feeds 10 uA to the PMOS diode MPDIO,
and MPSRC (same size, W %.2f / L %.2f um) sources I_up = 10 uA. Switches MPSW (W 0.84 / L 0.3) and
MNSW (W 0.42 / L 0.3) sit between the mirrors and out; near the top (bottom) of the out range the
NMOS (PMOS) switch works as a cascode and holds its mirror's drain away from out, which keeps
I_up and I_dn within 10 percent over out = 0.5 to 1.3 V.
Current steering: while up is low, MPDM (gate upgb) steers I_up to vss; while dn is low, MNDM
(gate dnbi) steers I_dn from vdd. The mirrors never stop, so their gates are not kicked, and their
drain nodes rest near 1 V (a threshold from the dump rail) instead of at the rails: the charge
shared into out at each switch-on is only the drain-node capacitance times the small step.
The pump then draws 30 uA from vdd while enabled (PMOS diode branch, I_up, I_dn), whether it pumps
or not, besides the 20 uA of ib. Bench: net charge offset per pulse within +-1.6 fC at out 0.6 to 1.2 V.
Sizes. Mirrors: L = %.2f um for output resistance (current matching over the out range) and for
mirror matching; W set for an overdrive near 0.25 V (bench, 27 C) so the mirrors stay saturated with
0.5 V of headroom. Switches: short and narrow, so the channel charge dumped into out at each edge is
a small fraction of the 10 fC of a 1 ns pulse; L 0.3 um instead of 0.15 um cuts the off-state
leakage at 125 C.
Logic. upg = NAND2(up, en) drives the PMOS switch, dng = NAND2(dn, en) inverted drives the NMOS
switch: en low opens both switches. en low also pulls the NMOS mirror gate (ib) to vss (MNEN) and
the PMOS mirror gate to vdd (MPEN), so no current flows whatever the bias does.
"""


def make():
    """Writes cells/fll_cp/fll_cp.sch and .sym; returns the number of devices."""
    s = Sheet('fll_cp')
    s.ports = PORTS
    # bias: 20 uA into the diode (two units), one unit sinks 10 uA, one unit feeds the PMOS diode
    s.nmos('ib', 'ib', 'vss', WN, LM, m=2, name='MNDIO')
    s.nmos('nd', 'ib', 'vss', WN, LM, m=1, name='MNSNK')
    s.nmos('pb', 'ib', 'vss', WN, LM, m=1, name='MNPB')
    s.pmos('pb', 'pb', 'vdd', WP, LM, m=1, name='MPDIO')
    s.pmos('pd', 'pb', 'vdd', WP, LM, m=1, name='MPSRC')
    # switches at the drain side: they also act as cascodes near the rails of the out range
    s.pmos('out', 'upg', 'pd', 0.84, LS, name='MPSW')
    s.nmos('out', 'dng', 'nd', 0.42, LS, name='MNSW')
    # dump switches: while a side is off its current is steered to the other rail, so the mirror keeps
    # conducting and its drain node rests near 1 V, in the middle of the out range
    s.pmos('vss', 'upgb', 'pd', 0.84, LS, name='MPDM')
    s.nmos('vdd', 'dnbi', 'nd', 0.42, LS, name='MNDM')
    # enable: off pulls the mirror gates to their rails, and gates the switches
    s.nmos('ib', 'enb', 'vss', 0.42, 0.15, name='MNEN')
    s.pmos('pb', 'en', 'vdd', 0.42, 0.15, name='MPEN')
    s.inv('en', 'enb')
    s.nand2('up', 'en', 'upg')
    s.inv('upg', 'upgb')
    s.nand2('dn', 'en', 'dnbi')
    s.inv('dnbi', 'dng')
    s.write(TEXT % (WN, LM, WP, LM, LM))
    return len(s.devs)
