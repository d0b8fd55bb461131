"""Device list of vtsw (vctrl clamp switches) for gen.py (run gen.py, not this file)."""
from gen import fet
# sizes (um): WN, WP the widths of the nfet and the lvt pfet of each transmission gate;
# the reason for each is in the sheet text (txt_vtsw.txt)
WN = 6.0
WP = 30.0
PORTS = [('vl', 'in'), ('vh', 'in'), ('vt_lo', 'in'), ('vt_hi', 'in'), ('vctrl', 'inout'),
         ('vdd', 'inout'), ('vss', 'inout')]
N, P, PL = 'nfet_01v8', 'pfet_01v8', 'pfet_01v8_lvt'
DEVS = [
    fet('pfet', P, 'MILP', 0.84, 0.15, 'vt_lo_b', 'vt_lo', 'vdd', 'vdd'),
    fet('nfet', N, 'MILN', 0.42, 0.15, 'vt_lo_b', 'vt_lo', 'vss', 'vss'),
    fet('nfet', N, 'MLN', WN, 0.15, 'vctrl', 'vt_lo', 'vl', 'vss'),
    fet('pfet', PL, 'MLP', WP, 0.35, 'vctrl', 'vt_lo_b', 'vl', 'vdd'),
    fet('pfet', P, 'MIHP', 0.84, 0.15, 'vt_hi_b', 'vt_hi', 'vdd', 'vdd'),
    fet('nfet', N, 'MIHN', 0.42, 0.15, 'vt_hi_b', 'vt_hi', 'vss', 'vss'),
    fet('nfet', N, 'MHN', WN, 0.15, 'vctrl', 'vt_hi', 'vh', 'vss'),
    fet('pfet', PL, 'MHP', WP, 0.35, 'vctrl', 'vt_hi_b', 'vh', 'vdd'),
]
