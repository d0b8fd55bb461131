"""Device lists of ring_stage and band_array for gen.py: ports in subcircuit order, devices, sizes."""
from gen import fet, res
# sizes: W and L in um, n* are finger or unit counts; the reason for each is in the sheet text (texts.py)
S = dict(wn=3, wp=6, lg=0.15, wsn=16, nsn=4, wsp=32, nsp=8, ls=0.3, wnl=1.5, wpl=3, wsnl=4.8, wspl=9.6)
B = dict(wu=2, lu=1, nref=4, rref=42, nbase=9, wdn=4, wdp=8, ld=0.3, wv=4, lv=0.5, rv=50,
         wpv=2, lpv=1, npv=5, nt0=5, nt4=4, nt3=2, nt2=1, wc=16)
from texts import TEXT_STAGE, TEXT_ARRAY

def ring_stage():
    s = S
    ports = [('inp', 'in'), ('inn', 'in'), ('outp', 'out'), ('outn', 'out'), ('vsn', 'in'), ('vsp', 'in'),
             ('vdd', 'inout'), ('vss', 'inout')]
    P, N = 'pfet_01v8', 'nfet_01v8'
    d = []
    for side, i, o, ob in (('p', 'inp', 'outp', 'outn'), ('n', 'inn', 'outn', 'outp')):
        d.append(fet(P, 'MSP' + side, 'vt' + side, 'vsp', 'vdd', 'vdd', s['wsp'], s['ls'], s['nsp']))
        d.append(fet(P, 'MP' + side, o, i, 'vt' + side, 'vdd', s['wp'], s['lg'], 2))
        d.append(fet(N, 'MN' + side, o, i, 'vb' + side, 'vss', s['wn'], s['lg'], 1))
        d.append(fet(N, 'MSN' + side, 'vb' + side, 'vsn', 'vss', 'vss', s['wsn'], s['ls'], s['nsn']))
        d.append(fet(P, 'MPL' + side, o, ob, 'vtl', 'vdd', s['wpl'], s['lg'], 1))
        d.append(fet(N, 'MNL' + side, o, ob, 'vbl', 'vss', s['wnl'], s['lg'], 1))
    d.append(fet(P, 'MSPL', 'vtl', 'vsp', 'vdd', 'vdd', s['wspl'], s['ls'], 2))
    d.append(fet(N, 'MSNL', 'vbl', 'vsn', 'vss', 'vss', s['wsnl'], s['ls'], 1))
    return ports, d, TEXT_STAGE

def band_array():
    b = B
    ports = [('vctrl', 'in'), ('band4', 'in'), ('band3', 'in'), ('band2', 'in'), ('band1', 'in'), ('band0', 'in'),
             ('dlsb', 'in'), ('en', 'in'), ('vsn', 'out'), ('vsp', 'out'), ('vdd', 'inout'), ('vss', 'inout')]
    P, N = 'pfet_01v8', 'nfet_01v8'
    d = []
    # enable inverter
    d.append(fet(P, 'MIP', 'enb', 'en', 'vdd', 'vdd', 1, 0.15))
    d.append(fet(N, 'MIN', 'enb', 'en', 'vss', 'vss', 0.5, 0.15))
    # unit reference: res_high_po from a PMOS diode to vss
    d.append(fet(P, 'MREF', 'pr', 'pr', 'vdd', 'vdd', b['wu'], b['lu'], 1, b['nref']))
    d.append(res('res_high_po_0p35', 'RREF', 'pr', 'nr', 'vss', b['rref']))
    d.append(fet(N, 'MREN', 'nr', 'en', 'vss', 'vss', 1, 0.15))
    d.append(fet(P, 'MRPU', 'pr', 'en', 'vdd', 'vdd', 0.5, 0.15))
    # base current and binary band cells (PMOS mirrors, NMOS switches into vsn)
    d.append(fet(P, 'MBASE', 'vsn', 'pr', 'vdd', 'vdd', b['wu'], b['lu'], 1, b['nbase']))
    for nm, bit, k in (('B4', 'band4', 16), ('B3', 'band3', 8), ('B2', 'band2', 4), ('B1', 'band1', 2),
                       ('B0', 'band0', 1), ('BD', 'dlsb', 1)):
        d.append(fet(P, 'MC' + nm, 'd' + nm.lower(), 'pr', 'vdd', 'vdd', b['wu'], b['lu'], 1, k))
        d.append(fet('nfet_01v8_lvt', 'MS' + nm, 'd' + nm.lower(), bit, 'vsn', 'vss', max(1, k // 4), 0.15))
    # V-to-I of vctrl, source-degenerated, into a PMOS diode pv
    d.append(fet(N, 'MV', 'pv', 'vctrl', 'vr', 'vss', b['wv'], b['lv']))
    d.append(res('res_high_po_0p35', 'RV', 'vr', 'nv', 'vss', b['rv']))
    d.append(fet(N, 'MVEN', 'nv', 'en', 'vss', 'vss', 4, 0.15))
    d.append(fet(P, 'MPV', 'pv', 'pv', 'vdd', 'vdd', b['wpv'], b['lpv'], 1, b['npv']))
    d.append(fet(P, 'MPVPU', 'pv', 'en', 'vdd', 'vdd', 0.5, 0.15))
    # V-to-I copies into vsn: fixed part and gain trim from band4..band2
    d.append(fet(P, 'MT0', 'vsn', 'pv', 'vdd', 'vdd', b['wpv'], b['lpv'], 1, b['nt0']))
    for nm, bit, k in (('4', 'band4', b['nt4']), ('3', 'band3', b['nt3']), ('2', 'band2', b['nt2'])):
        d.append(fet(P, 'MT' + nm, 't' + nm, 'pv', 'vdd', 'vdd', b['wpv'], b['lpv'], 1, k))
        d.append(fet('nfet_01v8_lvt', 'MTS' + nm, 't' + nm, bit, 'vsn', 'vss', 1, 0.15))
    # output diodes: vsn (NMOS), copy to the vsp PMOS diode; disable pulls
    d.append(fet(N, 'MDN', 'vsn', 'vsn', 'vss', 'vss', b['wdn'], b['ld']))
    d.append(fet(N, 'MDM', 'vsp', 'vsn', 'vss', 'vss', b['wdn'], b['ld']))
    d.append(fet(P, 'MDP', 'vsp', 'vsp', 'vdd', 'vdd', b['wdp'], b['ld'], 2))
    d.append(('cap_mim_m3_1', 'CFN', {'c0': 'vsn', 'c1': 'vss'}, dict(W=B['wc'], L=B['wc'], MF=1)))
    d.append(('cap_mim_m3_1', 'CFP', {'c0': 'vdd', 'c1': 'vsp'}, dict(W=B['wc'], L=B['wc'], MF=1)))
    d.append(fet(N, 'MVSNPD', 'vsn', 'enb', 'vss', 'vss', 1, 0.15))
    d.append(fet(P, 'MVSPPU', 'vsp', 'en', 'vdd', 'vdd', 1, 0.15))
    return ports, d, TEXT_ARRAY

CELLS = {'ring_stage': ring_stage, 'band_array': band_array}
