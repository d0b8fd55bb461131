# Loop bandwidth over 5 MHz: the pulser widened on old block figures

Seen: the model bench at each corner (`signoff sim signoff/coreclk.toml model --corner C --samples 0
-j 1`, the working tree of commit a6b7a56 with the band array's four-times reference, 2026-12-21) gave
bw_max_mhz 5.65 at tt and 5.05 at ff_cold (N = 16), over bandwidth_high's 5 MHz; ss_hot 3.89 to 4.54 MHz.

Cause: the pulser's delay caps had been set to 1.5 times their area (the pump window 1.285 times) from a
calculation on the block figures of the whole run of a9c7e34, which predicted 4.47 MHz at most. The band
array's long output diodes, drawn after it, raised Kvco by about 20 % (tt 143 to 171 MHz/V at the lock
point, ff_cold to 194 MHz/V): a long channel's square law puts vsn further per unit of current than the
short diode's near-linear law, so each band tunes wider (the vco sweep's f_min moved from about 300 to
240 MHz, f_max from about 1150 to 1200 MHz at tt). The loop's gain rose by both.

Fix: the caps at 1.15 times the first cut's area (window 1.086 times): on the same runs' block figures
with the pulser deck's measured windows, 2.81 to 4.59 MHz at tt, 3.11 to 3.70 at ss_hot, 2.67 to 4.09
at ff_cold, margin 64 deg at least (model/loop.py), and the budget 9.48 / 10.47 / 10.21 ps.

Also met on the same runs: the model bench at tt stopped on "the ring reached its swing only 180.3 ns
after ring_en": ring_start's deck was 200 ns, and with the four-times reference the ring holds about
1.35 V from 70 ns and reaches its full 1.73 V only near 190 ns at tt (the reference's x still settling).
The deck is 300 ns now (benches/blocks.py START_STOP). The slower start (t_ring 81 ns at ss_hot, 123 ns at
ff_cold, 180 ns at tt, against 59 to 74 ns with the 1x reference) adds to the cold start; a start-up
device sized for the stronger loop (MSU, MSP and MSN together: MSP alone 4 times stronger held st high
and MSU on) is left open.
