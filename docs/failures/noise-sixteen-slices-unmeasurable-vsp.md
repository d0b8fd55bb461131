# Ring noise: 16 slices of the band array leave the budget unable to read the vsp line

What was tried: the band array at 16 slices of its first cut in place of 8 (every current-carrying
device's mult twice that of commit 96c3b1c, MDN and MDM 64/0.3, MDP 128/0.3, RREF and RV
res_high_po_2p85 at L 45.1 and 43.0 um, 5.3 and 5.0 kOhm, CPR 40 x 40 um), a netlist edit of commit
96c3b1c's netlists, screened with the jitter budget at tt (`python3 model/budget.py DIR`, the same
inputs as the 8-slice figures). Expected from the 8-slice breakdown at 1 MHz: MDN -85.9 dBc/Hz, MDM
-92.9, MREF -96.6, the stages' MSN -88.2 unchanged, about -82.9 dBc/Hz in all, 2.3 dB below 8 slices,
near 10.5 ps; at about 1.1 mA more again from vdd.

Seen: the budget stopped with "the kick on vsp has not settled in 6e-08 s". Its bias-line kick is a
fixed 1 fC; with the vsp diode 16 times stiffer than the first cut's, the phase shift that kick
leaves is a few mrad, and the numerical ripple of the ring's crossings (a few tenths of a mrad at
the budget's time step) exceeds the 2 % settling test. A check that cannot run is a failure, so the
design that the budget cannot measure was not committed.

The same run through a local wrapper of the budget that reads the bias lines' settling at 10 % in
place of 2 % (a screening figure only, not the budget's): 10.96 ps, free ring -82.7 dBc/Hz at 1 MHz
(band 11, 803.2 MHz), vsn 5.98e12 rad/C with 1.69 ns recovery, vsp -2.64e12 rad/C with 2.99 ns.

What would let it through: the budget's kick on a bias line scaled to the line's stiffness (a larger
charge on vsn and vsp, still small against the line's swing), which is the budget's to change, not
the cell's. The 16-slice array was not run through the vco bench.
