# band_array: the V-to-I's mirror node settled in 20 ns

**Seen.** In a transient with vctrl stepped by 0.1 V through 10 kohm (band 12, tt), the ring's
frequency took about 20 ns to settle after each step, with the V-to-I's mirror made of the band
cells' lvt 4/2 units.

**Cause.** The diode MPV carries only Iv, 1 to 7 uA, so its transconductance is 30 to 200 uS, while
its node pv carried the gates of 13 units of 8 um2 (about 0.6 pF): a pole near 8 MHz at VL, inside
the reach of a loop bandwidth of 2 to 5 MHz.

**Fix.** The V-to-I's mirror (MPV, MT0, MT4, MT3) uses lvt 2/1 units, a quarter of the gate area:
the same step settled in about 8 ns (about 3 ns time constant). The band cells keep 4/2 units, whose
gate line pr does not move with vctrl.
