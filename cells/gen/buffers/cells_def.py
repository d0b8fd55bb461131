"""Device lists of isobuf, ringbuf, refbuf and outbuf for gen.py; sizes from params.json, sheet texts
from text_NAME.txt (all in this folder)."""
from gen import mos, res, cap, write
import json, os
HERE = os.path.dirname(os.path.abspath(__file__))
with open(os.path.join(HERE, 'params.json')) as f:
    P = json.load(f)


def text(cell):
    """The sheet text of a cell, text_CELL.txt."""
    with open(os.path.join(HERE, 'text_%s.txt' % cell)) as f:
        return f.read()


def isobuf():
    p = P['isobuf']
    devs = [
        cap('C1', 'ga', 'inp', p['cw'], p['cw']),
        cap('C2', 'gb', 'inn', p['cw'], p['cw']),
        res('R1', 'ga', 'vss', 'vss', p['rb_l']),
        res('R2', 'gb', 'vss', 'vss', p['rb_l']),
        mos('pfet', 'M1', 'outn', 'ga', 'tail', p['pair_b'], p['wpair'], p['lpair']),
        mos('pfet', 'M2', 'outp', 'gb', 'tail', p['pair_b'], p['wpair'], p['lpair']),
        mos('pfet', 'M3', 'tail', 'pb', 'vdd', 'vdd', p['wm'], p['lm'], p['mt'], model=p['mmodel']),
        mos('pfet', 'M4', 'pb', 'pb', 'vdd', 'vdd', p['wm'], p['lm'], 1, model=p['mmodel']),
        res('R3', 'pb', 'nr', 'vss', p['rref_l'], model=p['rmodel']),
        mos('nfet', 'M5', 'nr', 'en', 'vss', 'vss', p['wen'], 0.15),
        mos('pfet', 'M6', 'pb', 'en', 'vdd', 'vdd', 0.42, 0.15),
        res('R4', 'outp', 'vss', 'vss', p['rl_l'], model=p['rmodel']),
        res('R5', 'outn', 'vss', 'vss', p['rl_l'], model=p['rmodel']),
    ]
    ports = [('inp', 'in'), ('inn', 'in'), ('outp', 'out'), ('outn', 'out'), ('en', 'in'), ('vdd', 'inout'), ('vss', 'inout')]
    write('isobuf', ports, devs, text('isobuf'))

def inv(n, a, y, wn, wp, ln=0.15, lp=0.15):
    return [mos('nfet', 'MN' + n, y, a, 'vss', 'vss', wn, ln), mos('pfet', 'MP' + n, y, a, 'vdd', 'vdd', wp, lp)]

def ringbuf():
    p = P['ringbuf']
    devs = []
    st = p['stages']   # list of [wn, wp]
    na = ['inp'] + ['a%d' % i for i in range(1, len(st))] + ['out']
    nb = ['inn'] + ['b%d' % i for i in range(1, len(st))] + ['outb']
    for i, (wn, wp) in enumerate(st):
        devs += inv('A%d' % (i + 1), na[i], na[i + 1], wn, wp)
        k = p.get('bscale', 1.0) if i == len(st) - 1 else 1.0
        devs += inv('B%d' % (i + 1), nb[i], nb[i + 1], round(wn * k, 2), round(wp * k, 2))
    for (k, wn, wp) in p['xc']:   # cross-coupled keepers between a_k and b_k
        devs += inv('XA%d' % k, na[k], nb[k], wn, wp)
        devs += inv('XB%d' % k, nb[k], na[k], wn, wp)
    ports = [('inp', 'in'), ('inn', 'in'), ('out', 'out'), ('outb', 'out'), ('vdd', 'inout'), ('vss', 'inout')]
    write('ringbuf', ports, devs, text('ringbuf'))

def chain(cell):
    p = P[cell]
    devs = []
    st = p['stages']
    nets = ['in'] + ['n%d' % i for i in range(1, len(st))] + ['out']
    for i, (wn, wp) in enumerate(st):
        devs += inv(str(i + 1), nets[i], nets[i + 1], wn, wp)
    ports = [('in', 'in'), ('out', 'out'), ('vdd', 'inout'), ('vss', 'inout')]
    write(cell, ports, devs, text(cell))

def refbuf(): chain('refbuf')
def outbuf(): chain('outbuf')
