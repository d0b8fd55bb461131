# pulser: the pump window moves 0.66 to 1.58 times over the corners, and the loop gain with it

**Seen.** With the pump window scaled with N (pw1 pw0), the pulser's timing deck gives tau at code 3 of
1.029 ns at tt, 1.022 ns at tt -40 C and 1.042 ns at tt 125 C, but 1.622 ns at ss_hot (1.71 V, 125 C) and
0.682 ns at ff_cold (1.89 V, -40 C); the ratio between codes holds within 1.5 % at every corner. The loop
equations (model/loop.py) with the re-derived filter, the provisional set of each corner and that
corner's own tau and filter values give 7.9 to 8.7 MHz and 51.6 degrees at ss_hot and 2.7 to 2.9 MHz at
ff_cold, against 3.0 to 3.8 MHz and 67 degrees with the measured set at tt (the figures are
`loop.analyse_one` on those sets with tau, r1, c1 and c2 replaced by the simulated values).

**Cause.** tau is the delay of three minimum inverters into MIM loads, so it goes as C / I of the
inverters. Code 0 at 27 C: tt 1.8 V 0.639 ns; tt 1.71 V 0.697 (supply, +9 %); ss 1.8 V 0.920 (process,
+44 %, of which the MIM's +11.5 %); ff 1.8 V 0.457 (-28 %, of which the MIM's -11 %); ss 1.71 V 1.014.
Temperature moves it 2 %. The filter's R1 (res_high_po) moves the same way at the same corners (+16 % at
ss_hot, -14 % at ff_cold), so their product spreads 2.8 times, more than the row's window (2 to 5 MHz,
2.5 times) holds before Kvco's own spread over N.

**Fix.** None in this cell yet: the row is met at tt (measured set) only. What would: a pump window
whose corner drift cancels R1's and the pump's (for example a delay whose current comes from the bias
block's resistor-set current, so that tau goes as R C and R1 / R_bias cancels to first order, with the
pump's Gm checked against the same resistor), or a trim of the loop gain by corner (a wider pw field
than nsel, set by the logic from a measured figure). The corner block sets (block benches at ss_hot and
ff_cold) will show whether the pump's Gm and the detector's slope add to this spread or take from it.
