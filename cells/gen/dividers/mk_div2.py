"""Device list and sheet text of the TSPC divide-by-2 div2, for gen.py (run gen.py, not this file)."""
from gen import Cell

TEXT = '''div2: true single-phase clock (TSPC) divide-by-2, the prescaler ahead of the counter.
Reference: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang), section 2.1.4 Dividers
(fast TSPC prescaler first, static counter after it), section 4.6 Divider and section 5.5 Divider.
Topology: positive-edge TSPC flip-flop, nine devices in three stages, its inverted output z fed back to its input:
 stage 1 (M1-M3): x = not z while ck is low (p-type latch, series pfets M1/M2 gated by z and ck);
 stage 2 (M4-M6): y precharged high while ck is low, y = not x on the ck rising edge (M5/M6 series);
 stage 3 (M7-M9): z = not y while ck is high, held while ck is low.  z toggles once per ck period.
 Outputs: q = not z (M10/M11), qb = not(not z) (M12-M15); a weak cross-coupled pair (M16-M19) ties q and qb,
 trimming their skew from 40 ps to under 10 ps at tt (8 ps at 1.8 GHz input).
Sizes (L = 0.15 um minimum everywhere, for speed): series pfets 2 um so the stage 1 pull-up keeps pace with the
0.5 um pull-down; stage 2 and 3 nfet stacks 1.5 um to evaluate within a half period of ck; stage 3 pfet 2 um.
These give a maximum input frequency near 5.5 GHz at tt 27 C and 5 GHz at 125 C (full swing into 10 fF),
three times the 1.8 GHz the ring reaches.  Output inverters 0.84/1.68 um drive the counter clock (10 fF) in
about 50 ps; qb inverters match q's.  Dynamic nodes hold for a half period: 0.4 GHz works at 125 C.
Supply current at tt 27 C with 10 fF on q and qb: about 25 uA at 0.4 GHz, 49 uA at 0.8 GHz, 110 uA at 1.8 GHz
(dynamic, proportional to the input frequency).  ck input capacitance about 7 fF.'''


def make():
    """Writes cells/div2/div2.sch and .sym; returns the number of devices."""
    c = Cell('div2')
    W1 = 1.0   # width scale of the TSPC stages (um); the sizes below are multiples of it
    # stage 1: p-block, x = not z while ck low
    c.m('p', 'n1', 'z', 'vdd', 2*W1); c.m('p', 'x', 'ck', 'n1', 2*W1); c.m('n', 'x', 'z', 'vss', 0.5*W1)
    # stage 2: precharge y while ck low, evaluate y = not x at ck high
    c.m('p', 'y', 'ck', 'vdd', 1.5*W1); c.m('n', 'y', 'x', 'n2', 1.5*W1); c.m('n', 'n2', 'ck', 'vss', 1.5*W1)
    # stage 3: z = not y while ck high
    c.m('p', 'z', 'y', 'vdd', 2*W1); c.m('n', 'z', 'ck', 'n3', 1.5*W1); c.m('n', 'n3', 'y', 'vss', 1.5*W1)
    # output: q = not z ; qb = not(not z) ; weak cross-couple q/qb to trim skew
    c.inv('z', 'q', wn=0.84, wp=1.68)
    c.inv('z', 'w', wn=0.42, wp=0.84)
    c.inv('w', 'qb', wn=0.84, wp=1.68)
    c.inv('q', 'qb', wn=0.42, wp=0.84)
    c.inv('qb', 'q', wn=0.42, wp=0.84)
    c.write([('ck','in'),('q','out'),('qb','out'),('vdd','inout'),('vss','inout')], TEXT)
    return len(c.devs)
