"""Device list of vref (resistor divider for the tuning window) for gen.py (run gen.py, not this file)."""
from gen import fet, res, cap
# sizes (um): RL the length of each res_high_po_0p69, CD the side of each MIM capacitor, WF the width
# of the enable switch MF; the reason for each is in the sheet text (txt_vref.txt)
RL = 68.0
CD = 50.0
WF = 8.0
PORTS = [('en', 'in'), ('vl', 'out'), ('vh', 'out'), ('vdd', 'inout'), ('vss', 'inout')]
DEVS = [
    res('res_high_po_0p69', 'RT', RL, 'vdd', 'vh', 'vss'),
    res('res_high_po_0p69', 'RM', RL, 'vh', 'vl', 'vss'),
    res('res_high_po_0p69', 'RB', RL, 'vl', 'bot', 'vss'),
    fet('nfet', 'nfet_01v8', 'MF', WF, 0.15, 'bot', 'en', 'vss', 'vss', nf=2),
    cap('CL', CD, CD, 'vl', 'vss'),
    cap('CH', CD, CD, 'vh', 'vss'),
]
