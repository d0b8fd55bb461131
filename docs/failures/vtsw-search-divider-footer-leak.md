# vtsw's search divider: a footer left the taps at vdd, and the tap gates leaked into vref

Seen: operating points of the first cut of vtsw's search divider (a footer NMOS under three
res_high_po_2p85 sections, its taps dl and dh joined to vl and vh by transmission gates sized as the
vctrl gates, pfet_01v8_lvt W = 30), with vref, at ss, 125 C, 1.71 V, both switches open: vl 0.5822 V
against 0.5718 V with the earlier vtsw, vh 1.1496 V against 1.1409 V. At tt and ff, -40 C the
difference was under 0.1 mV. The divider on read VL 8 mV below vref's own at ss, 125 C, which first
looked like the resistors' ratio; wider (5p73) and narrower (1p41, and 0p69 strips in parallel)
sections read the same.

Cause: with the footer off, no current flows in the divider and its taps float up to vdd through
RDT. The tap gates' lvt PMOS then stand with vdd on one side and vl or vh on the other, their gates at
vdd: subthreshold leakage that is negligible cold and some 0.4 uA at 125 C, into vref's 21.7 kohm
outputs. It raised vl and vh in every state, not only in the search, where the tuning table and the
high-pass's common mode are read.

Fix: a header PMOS (pfet_01v8 W = 60, nf = 6, gate srch_b) in place of the footer, the divider
hanging from vss: off, its taps sit at 0 V and the tap gates' off NMOS (standard Vt, gate at vss) see
vl and vh across them. Off, vl and vh equal the earlier vtsw's to 0.1 mV at all three corners
(0.6014 / 1.2007 V tt, 0.5718 / 1.1409 V ss 125 C, 0.6309 / 1.2605 V ff -40 C); on, they lie within
2.5 mV of those (RDT 0.57 um shorter than the others for the header's drop). The cell's sheet has the
table.
