# Ring noise: longer starve devices and diodes at the same width

What was tried, after the note on the scaled starve devices: the starve mirror lengthened at the
same widths, so that the gate area grows without the drains' capacitance (netlist edits of the
schematic netlists of commit 0fef8a3, tt, 27 C, the ring as the noise budget's deck holds it).

1. L 0.6 um for MSN, MSP, MSNL, MSPL and the diodes MDN 4/0.6, MDM 8/0.6, MDP 16/0.6 (the vsp branch
   at twice I_tot), CFN and CFP 4 x 4 um. The ring ran 17 to 20 percent faster (band 0 at VL 436.5
   MHz against 373.0; band 11 at vctrl 0.851 V 964 MHz against 800), so 800 MHz fell in band 7.
   Noise budget there (`python3 model/budget.py` through a local wrapper that forced the lock point
   to band 7, 0.865 V, and read the bias lines' settling at 10 % in place of 2 %, because the kick on
   vsp, now half as large, settled within 0.5 mrad of numerical ripple): free ring -75.0 dBc/Hz at
   1 MHz against -72.4, jitter 28.4 ps against 34.8 ps (same parameter set). MDN still gave 75 % of
   the ring's noise at 1 MHz (-76.3 dBc/Hz): twice its area bought 2.6 dB, as the line's
   sensitivity rose (1.21e14 rad/C against 9.3e13) with the longer devices' smaller gm.
2. L 1.2 um for the same devices (MDN 4/1.2, MDM 8/1.2, MDP 16/1.2): band 0 at VL 1037 MHz, band 31
   at VH 1993 MHz; with the diodes widened to bring the current back (MDN 10/1.2, MDM 20/1.2, MDP
   40/1.2) band 0 still ran at 959 MHz with a swing of 0.62..1.43 V. In triode the starve device's
   channel charge sits on its drain, so a longer gate adds capacitance to the virtual rails much as a
   wider one does (see the note on the scaled starve devices), and the ring left starvation again.

Dropped: the range (band 0 at VL at most 500 MHz, 415 MHz at ff, -40 C before) leaves no room for 20
percent more speed, and the gain in noise was a third of what the jitter row needs. What worked
instead is more current in the diodes with the stages unchanged (the band array in 8 slices).
