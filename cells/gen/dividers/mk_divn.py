"""Device list and sheet text of the programmable 5-to-8 counter divn, for gen.py (run gen.py, not this file)."""
from gen import Cell

TEXT = '''divn: programmable 5-to-8 counter, static CMOS, clocked by div2's q (200 to 450 MHz).
Reference: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang), section 2.1.4 Dividers
(low-speed programmable CMOS counter after the prescaler), section 4.6 Divider, section 5.5 Divider;
the preset giving a known output phase follows the O-Div3 preset of section 4.8.
Topology: a 3-bit synchronous up-counter s2 s1 s0 with a load on terminal count: next = s + 1, and at s = 7
next = L = 3 - code, so it counts L ... 7, that is N = 5 + code states (code = ndiv1 ndiv0: 00/01/10/11 give
5/6/7/8).  L2 = 0, L1 = not ndiv1, L0 = not ndiv0.  Logic: t0/t1 = nand4(s2 s1 s0 not ndivX),
d0 = nand(s0, t0), d1 = nand(s1 xnor s0, t1) (aoi22 + nand), bit 2 stored inverted: d2b = s2b xor (s1 s0).
Output flip-flop: out is registered, high for states 5, 6, 7: 3 ck cycles high, N - 3 (2 to 5) low, one
rising edge per count period, glitch-free because it comes straight from a flip-flop, then an inverter
(1/2 um) for the 25 fF load (PFD, logic, wire).
Flip-flops: transmission-gate master-slave, positive edge, with nand-based asynchronous reset (active low).
Reset: rstb low clears the two-flip-flop reset synchronizer at once (asynchronous assert), which holds
the counter at s = 100 with out low; the release is synchronous to ck.  The first out rising edge comes
2 ck periods plus 0.38 ns after the ck rising edge that first samples rstb high (the 3rd ck rising edge
counting that one), then every N ck periods.
Sizes: minimum 0.42 um devices in the flip-flops (the 2.2 ns period leaves about 1.5 ns of slack at 450 MHz,
so speed is not the limit and minimum size keeps power low); nand4 stacks 1.26 um, aoi/nor pfets 1.68 um to
balance the stacked pull-ups.  Clock buffer: one 0.84/1.68 um inverter on the ck port (about 3 fF), a second
one forms the two phases for all six flip-flops.
Supply current at tt 27 C, 400 MHz input: about 50 uA.'''


def make():
    """Writes cells/divn/divn.sch and .sym; returns the number of devices."""
    c = Cell('divn')
    # clock buffer: one inverter load on the ck port, then the two phases for all flip-flops
    c.inv('ck', 'ckb', wn=0.84, wp=1.68)
    c.inv('ckb', 'cki', wn=0.84, wp=1.68)
    # reset synchronizer: asynchronous assert, release on the ck edge (two flip-flops)
    c.dff('vdd', 'r1', 'r1b', 'cki', 'ckb', rb='rstb', pre='r1')
    c.dff('r1', 'ri', 'rib', 'cki', 'ckb', rb='rstb', pre='r2')
    # code inverters: load value L = 3 - code  ->  L1 = not ndiv1, L0 = not ndiv0
    c.inv('ndiv0', 'nd0b'); c.inv('ndiv1', 'nd1b')
    # next-state logic: next = s + 1, and on terminal count (s = 7) next = L
    c.nand4(['s2', 's1', 's0', 'nd0b'], 't0')
    c.nand2('s0', 't0', 'd0', wn=0.84, wp=0.84)
    c.aoi22('s1', 's0b', 's1b', 's0', 'x1')            # x1 = s1 xnor s0
    c.nand4(['s2', 's1', 's0', 'nd1b'], 't1')
    c.nand2('x1', 't1', 'd1', wn=0.84, wp=0.84)
    c.nand2('s1', 's0', 'ab', wn=0.84, wp=0.84)          # ab = not(s1 and s0)
    c.inv('ab', 'a')
    c.aoi22('s2b', 'a', 's2', 'ab', 'd2b')              # next s2b = s2b xor a
    c.nor2('s2b', 'a', 'dout')                           # out next = state in 4,5,6
    # state flip-flops (reset: s = 100, out = 0); bit 2 is stored inverted
    c.dff('d0', 's0', 's0b', 'cki', 'ckb', rb='ri', pre='b0')
    c.dff('d1', 's1', 's1b', 'cki', 'ckb', rb='ri', pre='b1')
    c.dff('d2b', 's2b', 's2', 'cki', 'ckb', rb='ri', pre='b2')
    c.dff('dout', 'o', 'ob', 'cki', 'ckb', rb='ri', pre='bo')
    # output driver for 25 fF
    c.inv('ob', 'out', wn=1.0, wp=2.0)
    c.write([('ck','in'),('ndiv1','in'),('ndiv0','in'),('rstb','in'),('out','out'),('vdd','inout'),('vss','inout')], TEXT)
    return len(c.devs)
