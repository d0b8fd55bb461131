# vtsw: with the re-derived loop filter, vctrl reaches VL only late in the band search (fixed)

Seen: the model's cold start at tt (make coldstart-plot on the committed tt set, measured on the cells
of commit 9ff78ca; docs/plots/coldstart_tt.png) holds vt_lo from 1.37 us on, but vctrl climbs from 0 V
to about 0.57 V only by 2.9 us, short of VL = 0.60 V, and during the final step at VH it reaches about
0.93 V of VH's 1.20 V. The block benches measure t_vtsw (vctrl from VH to within 1 % of VL) at 2.50 us
at tt (1.18 us with the first-cut filter), and note that vl itself is pulled up by the filter's charge
after a VH-to-VL switch (docs/failures/blocks-vtsw-vl-pulled-by-the-filter.md).

Cause (reasoned from the figures): the filter's C1 grew from 5.1 to 18 pF (R1 16 kohm) to keep the
loop's margin at a bandwidth of 3 to 4.5 MHz. vtsw holds vctrl through its switches from vref, a
resistor divider of about 20 kohm Thevenin resistance, and C1 charges through R1 behind vctrl: the
search's binary steps then see vctrl below VL, and the final step sees it below VH.

What it does now: the search still ends in a band that holds the target (the model at tt locks at
vctrl 0.68 V in band 12 at N = 16, inside [VL, VH]), but its decisions are taken at the wrong tuning
voltage, which the overlap of the bands absorbs here and might not at every corner.

Not fixed in this change. Remedies to weigh: precharge the filter's inner node with the window's end
(a switch on lpf's n1, which would give lpf a port), a low-impedance VL and VH (a source follower or a
stiffer divider, against the standby current), or a search that waits t_vtsw per step at VL (which
the cold-start row cannot afford).

Fixed by the stiffer divider, switched: vtsw has a search divider of its own (three res_high_po_2p85
sections of about 1.2 kohm under a header PMOS), on only while vt_lo or vt_hi is high, that drives the
vl and vh nodes within 2.5 mV of vref's levels. vctrl is then held through 1.35 / 1.74 / 1.01 kohm at
VL (tt / ss_hot / ff_cold, the block benches' r_vtsw_lo) and stands within about 7 % of C1's distance
from the level; t_vtsw is 0.63 / 0.82 / 0.46 us (2.5 us at tt before). The standby current and the
locked power do not change (the divider is off outside the search); it draws 0.42 to 0.51 mA while
on. The model holds vctrl through that resistance now (model/vtsw.sv, model/lpf.sv).
