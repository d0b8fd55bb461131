"""Device list, sizes and sheet text of pfd_dz (tri-state phase-frequency detector with a dead zone),
for gen.py (run gen.py, not this file)."""
from gen import Sheet

# sizes; the reason for each is in the sheet text below
LDZ = 0.8     # dead-zone delay inverter length (um)
NDZ = 6       # dead-zone delay inverter count (even)
NRST = 4      # reset delay inverters (even)
PORTS = [('ref', 'in'), ('fb', 'in'), ('en', 'in'), ('up', 'out'), ('dn', 'out'),
         ('vdd', 'inout'), ('vss', 'inout')]

TEXT = r"""pfd_dz: tri-state phase-frequency detector with a dead zone, for the frequency-locked auxiliary loop.
Reference: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang), sections 3.3
(Frequency-Locked Loop), 4.4 (PFD with DZ) and 4.5 (CP in FLL): the dead zone keeps the auxiliary pump
silent once the phase error is inside it, so the sub-sampling loop alone holds the lock.

Topology. Two static master-slave flip-flops with D tied high (a PMOS from vdd is the D input),
clocked by the rising edges of ref (qa) and fb (qb). Each has its own two-inverter clock buffer,
so each input sees one minimum inverter (about 2 fF). Master: NAND2 with rstb plus a transmission-gate
keeper; slave: transmission gate plus NOR2 with rst and a keeper. All static: no dynamic node, so the
cell works at any duty cycle and at 125 C.
Reset: rst = NAND2( delayed NAND2(qa,qb), en ). The delay is %d minimum inverters: the reset pulse must
outlast the master's reset path (rstb -> mb -> mf -> m, three gates) before it is released, else a
flip-flop is left half reset. en low holds both flip-flops in reset.
Dead zone: up = qa AND qa_delayed AND en (NAND3 + inverter), dn likewise from qb. qa_delayed is a
chain of %d inverters with L = %.2f um (Wn 0.42 / Wp 0.84): its delay t_d sets the dead zone. A
pulse at qa shorter than t_d leaves no output; a longer one leaves (width - t_d). The qa pulse is
|dt| + t_r wide (t_r: reset loop time), so up is |dt| - (t_d - t_r) wide and the dead zone half-width is
t_d - t_r, designed for about 1.5 ns at tt 27 C (bench: t_r about 0.4 ns, t_d about 2 ns, output
width = |dt| - 1.58 ns at 27 C; 1.43 ns at -40 C, 1.78 ns at 125 C). Long L (not more stages) makes the delay, which keeps
the cell small; the delay tracks temperature like any gate delay (see the bench report).
Sizes: logic gates at minimum L = 0.15 um, NMOS 0.42 um, PMOS 0.84 um (stacks widened: NAND2 NMOS 0.84,
NAND3 NMOS 1.26, NOR2 PMOS 1.68) for roughly equal rise and fall. Output inverters Wn 1 / Wp 2 um drive
the auxiliary pump and the logic, 20 fF, in about 100 ps.
fb missing: qa stays set at the first ref edge and up stays high (frequency detection).
"""


def side(s, clk, q, t):
    """One D flip-flop (D tied high) clocked by clk, output q; t suffixes its internal nets."""
    ckb, ck = 'ckb_' + t, 'ck_' + t
    m, mb, mf, sl, sf = 'm_' + t, 'mb_' + t, 'mf_' + t, 's_' + t, 'sf_' + t
    # local clock buffer: one small inverter load on the input
    s.inv(clk, ckb)
    s.inv(ckb, ck)
    # master latch, D tied high: a PMOS from vdd is the D input while ck is low
    s.pmos(m, ck, 'vdd', 0.84, 0.15)
    s.nand2(m, 'rstb', mb)              # reset forces the master to 0 (mb = 1)
    s.inv(mb, mf)
    s.tg(mf, m, ck, ckb)                # master keeper while ck high
    # slave latch
    s.tg(mb, sl, ck, ckb)               # slave transparent while ck high
    s.nor2(sl, 'rst', q)                # reset forces Q = 0
    s.inv(q, sf)
    s.tg(sf, sl, ckb, ck)               # slave keeper while ck low


def make():
    """Writes cells/pfd_dz/pfd_dz.sch and .sym; returns the number of devices."""
    s = Sheet('pfd_dz')
    s.ports = PORTS
    side(s, 'ref', 'qa', 'a')
    side(s, 'fb', 'qb', 'b')

    # reset: rst = (qa.qb delayed) or not en
    s.nand2('qa', 'qb', 'r0')
    prev = 'r0'
    for i in range(NRST):
        s.inv(prev, 'r%d' % (i + 1))
        prev = 'r%d' % (i + 1)
    s.nand2(prev, 'en', 'rst')
    s.inv('rst', 'rstb', wn=0.84, wp=1.68)

    # dead zone: out = Q and Q delayed by t_d (pulses shorter than t_d vanish)
    for q, o in (('qa', 'up'), ('qb', 'dn')):
        prev = q
        for i in range(NDZ):
            n = '%sd%d' % (q, i + 1)
            s.inv(prev, n, wn=0.42, wp=0.84, L=LDZ)
            prev = n
        s.nand3(q, prev, 'en', o + 'b')
        s.inv(o + 'b', o, wn=1.0, wp=2.0)
    s.write(TEXT % (NRST, NDZ, LDZ))
    return len(s.devs)
