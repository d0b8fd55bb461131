"""Device list of bias (beta-multiplier current reference) for gen.py (run gen.py, not this file)."""
from gen import fet, res, cap
# sizes: W and L in um, RL the length of the res_high_po_1p41 RS (um), K the mirror ratio of MN2,
# CPB the side of the MIM capacitor on pb (um); the reason for each is in the sheet text (txt_bias.txt)
P = dict(RL=37.0, WN=4, LN=2, K=4, WP=4, LP=2, CPB=20)
PORTS = [('en', 'in'), ('ib1', 'out'), ('ib2', 'out'), ('ib3', 'out'), ('vdd', 'inout'), ('vss', 'inout')]
N, PL = 'nfet_01v8', 'pfet_01v8_lvt'
DEVS = [
    fet('nfet', N, 'MN1', P['WN'], P['LN'], 'nb', 'nb', 'vss', 'vss'),
    fet('nfet', N, 'MN2', P['WN'], P['LN'], 'pb', 'nb', 'nr', 'vss', mult=P['K']),
    res('res_high_po_1p41', 'RS', P['RL'], 'nr', 'vss', 'vss'),
    fet('pfet', PL, 'MP3', P['WP'], P['LP'], 'pb', 'pb', 'vdd', 'vdd'),
    fet('pfet', PL, 'MP4', P['WP'], P['LP'], 'nb', 'pb', 'vdd', 'vdd'),
    fet('pfet', PL, 'MO1', P['WP'], P['LP'], 'ib1', 'pb', 'vdd', 'vdd', mult=2),
    fet('pfet', PL, 'MO2', P['WP'], P['LP'], 'ib2', 'pb', 'vdd', 'vdd', mult=2),
    fet('pfet', PL, 'MO3', P['WP'], P['LP'], 'ib3', 'pb', 'vdd', 'vdd', mult=2),
    cap('CPB', P['CPB'], P['CPB'], 'vdd', 'pb'),
    fet('pfet', 'pfet_01v8', 'MPU', 0.42, 16, 'st', 'enb', 'vdd', 'vdd'),
    fet('nfet', N, 'MSD', 1, 1, 'st', 'nb', 'vss', 'vss'),
    fet('nfet', N, 'MSO', 0.42, 0.15, 'st', 'enb', 'vss', 'vss'),
    fet('nfet', N, 'MST', 1, 0.5, 'pb', 'st', 'nb', 'vss'),
    fet('pfet', 'pfet_01v8', 'MPEN', 1, 0.15, 'pb', 'en', 'vdd', 'vdd'),
    fet('nfet', N, 'MNEN', 1, 0.15, 'nb', 'enb', 'vss', 'vss'),
    fet('pfet', 'pfet_01v8', 'MIP', 1, 0.15, 'enb', 'en', 'vdd', 'vdd'),
    fet('nfet', N, 'MIN', 0.5, 0.15, 'enb', 'en', 'vss', 'vss'),
]
