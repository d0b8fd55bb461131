"""Device lists of pulser and sampler for gen.py; sizes from params.json, sheet texts from
pulser_text.txt and sampler_text.txt (all in this folder). Run gen.py, not this file."""
import json
import os
from gen import Sch, sym, ROOT, GENERATED
HERE = os.path.dirname(os.path.abspath(__file__))
with open(os.path.join(HERE, 'params.json')) as f:
    P = json.load(f)


def sheet_text(cell):
    """The sheet text of a cell (CELL_text.txt), with the line that says the sheet is generated."""
    with open(os.path.join(HERE, cell + '_text.txt')) as f:
        return f.read().strip() + '\n' + GENERATED


def pulser():
    p = P['pulser']; s = Sch()
    ports = [('ref', 'in'), ('en', 'in'), ('smp', 'out'), ('smpb', 'out'), ('pul', 'out'), ('pulb', 'out'),
             ('vdd', 'inout'), ('vss', 'inout')]
    for i, (n, d) in enumerate(ports):
        s.port({'in': 'ipin', 'out': 'opin', 'inout': 'iopin'}[d], n, -200, 100 + 40 * i)
    b = p['buf']; o = p['out']; k = p['keep']; dl = p['dly']; c = p['cnd']
    # input inverter
    s.inv('0', 'ref', 'a', p['buf0']['wn'], p['buf0']['wp'])
    # smpb: two inverters; smp: always-on TG + one inverter (matches the first inverter's delay)
    s.inv('1', 'a', 'b', p['buf1']['wn'], p['buf1']['wp'])
    s.inv('2', 'b', 'smpb', o['wn'], o['wp'], nf=o['nf'])
    s.fet('n', 'MNT0', 'c', 'vdd', 'a', 'vss', p['tg']['wn'], 0.15, nf=p['tg']['nf'])
    s.fet('p', 'MPT0', 'c', 'vss', 'a', 'vdd', p['tg']['wp'], 0.15, nf=p['tg']['nf'])
    s.inv('3', 'c', 'smp', o['wn'], o['wp'], nf=o['nf'])
    s.inv('K0', 'smp', 'smpb', k['wn'], k['wp'])
    s.inv('K1', 'smpb', 'smp', k['wn'], k['wp'])
    # lower path: a (= ref inverted) delayed by t0 -> d0
    s.inv('D1', 'a', 'e1', dl['wn0'], dl['wp0'], L=dl['l0'])
    s.cap('C0', 'e1', 'vss', c['c0'], c['c0'])
    s.inv('D2', 'e1', 'd0', b['wn'], b['wp'])
    # upper path: five inverting stages, the first three loaded by MIM caps: d1 = d0 inverted, delayed by tau
    s.inv('U1', 'd0', 'u1', dl['wn'], dl['wp'], L=dl['l'])
    s.cap('C1', 'u1', 'vss', c['c1'], c['c1'])
    s.inv('U2', 'u1', 'u2', dl['wn'], dl['wp'], L=dl['l'])
    s.cap('C2', 'u2', 'vss', c['c1'], c['c1'])
    s.inv('U3', 'u2', 'u3', dl['wn'], dl['wp'], L=dl['l'])
    s.cap('C3', 'u3', 'vss', c['c1'], c['c1'])
    s.inv('U4', 'u3', 'u4', b['wn'], b['wp'])
    s.inv('U5', 'u4', 'd1', b['wn'], b['wp'])
    # NAND3 (en, d0, d1) -> nb
    nw = p['nand']
    s.fet('n', 'MNA1', 'nb', 'd1', 'x1', 'vss', nw['wn'], 0.15)
    s.fet('n', 'MNA2', 'x1', 'd0', 'x2', 'vss', nw['wn'], 0.15)
    s.fet('n', 'MNA3', 'x2', 'en', 'vss', 'vss', nw['wn'], 0.15)
    s.fet('p', 'MPA1', 'nb', 'd1', 'vdd', 'vdd', nw['wp'], 0.15)
    s.fet('p', 'MPA2', 'nb', 'd0', 'vdd', 'vdd', nw['wp'], 0.15)
    s.fet('p', 'MPA3', 'nb', 'en', 'vdd', 'vdd', nw['wp'], 0.15)
    # buffer the NAND, then pul: two inverters; pulb: always-on TG + one inverter (same as the smp pair)
    s.inv('X', 'nb', 'pz', p['x']['wn'], p['x']['wp'])
    s.inv('P1', 'pz', 'f', p['p1']['wn'], p['p1']['wp'])
    s.inv('P2', 'f', 'pul', p['pout']['wn'], p['pout']['wp'], nf=p['pout']['nf'])
    s.fet('n', 'MNT1', 'g', 'vdd', 'pz', 'vss', p['tgp']['wn'], 0.15)
    s.fet('p', 'MPT1', 'g', 'vss', 'pz', 'vdd', p['tgp']['wp'], 0.15)
    s.inv('P3', 'g', 'pulb', p['pout']['wn'], p['pout']['wp'], nf=p['pout']['nf'])
    s.inv('K2', 'pul', 'pulb', k['wn'], k['wp'])
    s.inv('K3', 'pulb', 'pul', k['wn'], k['wp'])
    s.text(sheet_text('pulser'), -200, -700)
    s.write(os.path.join(ROOT, 'pulser', 'pulser.sch'))
    sym(os.path.join(ROOT, 'pulser', 'pulser.sym'), ports, 'pulser')

def sampler():
    p = P['sampler']; s = Sch()
    ports = [('inp', 'in'), ('inn', 'in'), ('smp', 'in'), ('smpb', 'in'), ('vsp', 'out'), ('vsn', 'out'),
             ('vdd', 'inout'), ('vss', 'inout')]
    for i, (n, d) in enumerate(ports):
        s.port({'in': 'ipin', 'out': 'opin', 'inout': 'iopin'}[d], n, -200, 100 + 40 * i)
    m = p['main']; dm = p['dum']; x = p['cross']; dp = p['dpath']
    for side, inp, other, out, dn in (('P', 'inp', 'inn', 'vsp', 'dp'), ('N', 'inn', 'inp', 'vsn', 'dn')):
        # main TG: track while smp high
        s.fet('n', 'MNS' + side, out, 'smp', inp, 'vss', m['wn'], m['l'])
        s.fet('p', 'MPS' + side, out, 'smpb', inp, 'vdd', m['wp'], m['l'])
        # half-size charge-injection dummies, drain and source on the hold node, gates in antiphase
        s.fet('n', 'MNJ' + side, out, 'smpb', out, 'vss', dm['wn'], m['l'])
        s.fet('p', 'MPJ' + side, out, 'smp', out, 'vdd', dm['wp'], m['l'])
        # always-off TG from the opposite input: cancels hold-mode feedthrough
        s.fet('n', 'MNX' + side, out, 'vss', other, 'vss', x['wn'], m['l'])
        s.fet('p', 'MPX' + side, out, 'vdd', other, 'vdd', x['wp'], m['l'])
        # hold capacitor
        s.cap('CH' + side, out, 'vss', p['ch'], p['ch'])
        # dummy path: on while the main TG holds, so the input load is the same in track and hold
        s.fet('n', 'MND' + side, dn, 'smpb', inp, 'vss', dp['wn'], m['l'])
        s.fet('p', 'MPD' + side, dn, 'smp', inp, 'vdd', dp['wp'], m['l'])
        s.fet('n', 'MNE' + side, dn, 'smp', dn, 'vss', dm['wn'], m['l'])
        s.fet('p', 'MPE' + side, dn, 'smpb', dn, 'vdd', dm['wp'], m['l'])
        s.fet('n', 'MNY' + side, dn, 'vss', other, 'vss', x['wn'], m['l'])
        s.fet('p', 'MPY' + side, dn, 'vdd', other, 'vdd', x['wp'], m['l'])
        s.cap('CD' + side, dn, 'vss', p['cdw'], p['cdl'])
    s.text(sheet_text('sampler'), -200, -700)
    s.write(os.path.join(ROOT, 'sampler', 'sampler.sch'))
    sym(os.path.join(ROOT, 'sampler', 'sampler.sym'), ports, 'sampler')
