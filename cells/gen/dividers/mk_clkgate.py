"""Device list and sheet text of the output clock gate clkgate, for gen.py (run gen.py, not this file)."""
from gen import Cell

TEXT = '''clkgate: glitch-free output clock gate: the asynchronous enable is retimed so each gck pulse is whole or absent.
Reference: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang), section 2.1.4 Dividers
and section 4.6 Divider for the static flip-flop style used here; the gate itself is a standard integrated
clock gate.
Topology: en -> inverter -> two transmission-gate flip-flops clocked on the falling edge of ck (metastability
filter: a full period to resolve) -> latch transparent while ck is low, opaque while ck is high -> enl ->
gck = not nand(ck, enl).  enl only changes in the ck low phase (about 0.2 ns after the falling edge),
so gck pulses are the ck high phases, never cut.  Latency: about 1.5 to 2.5 periods on, 1.1 to 2.1 off.
Sizes: synchronizer and latch at 0.42/0.84 um minimum (not speed-critical: about 0.4 ns of slack in the
0.625 ns half period at 800 MHz); nand 1 um and output inverter 0.84/1.68 um chosen so the rise and fall
delays from ck match (duty error about 1 % of the period) while driving the output buffer (5 fF).
Supply current at tt 27 C, 800 MHz, enable toggling: about 31 uA.  ck input about 3.4 fF, en 1.6 fF.'''


def make():
    """Writes cells/clkgate/clkgate.sch and .sym; returns the number of devices."""
    c = Cell('clkgate')
    # local clock phases for the synchronizer and the latch
    c.inv('ck', 'ckb', wn=0.42, wp=0.84)
    c.inv('ckb', 'cki', wn=0.42, wp=0.84)
    # enable input buffer (one small inverter load on en)
    c.inv('en', 'enb')
    # two flip-flops on the falling edge of ck (positive edge of ckb): metastability filter
    c.dff('enb', 'e1', 'e1b', 'ckb', 'cki', pre='f1')
    c.dff('e1', 'e2', 'e2b', 'ckb', 'cki', pre='f2')      # e2 = not en, retimed
    # latch transparent while ck low, opaque while ck high (holds through the high phase)
    c.tg('e2', 'lt', 'ckb', 'cki')
    c.inv('lt', 'enl', wn=0.42, wp=0.84)                 # enl = en, retimed
    c.inv('enl', 'lk', wn=0.42, wp=0.42)
    c.tg('lk', 'lt', 'cki', 'ckb')
    # gate: gck = ck and enl
    c.nand2('ck', 'enl', 'gb', wn=1.0, wp=1.0)
    c.inv('gb', 'gck', wn=0.84, wp=1.68)
    c.write([('ck','in'),('en','in'),('gck','out'),('vdd','inout'),('vss','inout')], TEXT)
    return len(c.devs)
