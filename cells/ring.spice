* ring: the current-starved ring oscillator of coreclk: three positions of two ring_stage cells each,
* and two band_array slices in parallel.
*
* Topology. Each ring_stage side is a current-starved inverter (inp -> outp, inn -> outn), so the stage
* inverts differentially; the three positions are connected straight, outp to the next inp and outn to
* the next inn, which closes an odd (three-inverter) loop on each side; the auxiliary cross-coupled
* inverters inside each stage hold the two loops in anti-phase. outp/outn are the last position's outputs
* and drive the isolation buffer and the ring buffer. Reference: A Low Power Dual-Path Sub-Sampling PLL
* Covering 2GHz-4GHz (Wang and Liang), section 4.3 VCO, and section 3.5.2 for the dummy LSB cell.
*
* Why two cells a position and two band array slices. The jitter budget (model/budget.py) puts 99.8 %
* of the integrated jitter in the ring, and the ring's noise in its flicker: the starve devices MSN,
* MSP of the stages and the band array's output diode MDN and reference MREF, about 35 to 45 % and 40
* to 50 % of it (the budget's contributors at tt, ss_hot and ff_cold, the whole run of commit 97b2762,
* 9.44 / 10.49 / 10.14 ps against the 9 ps stretch target). Two drawn cells side by side at each
* position are one stage of twice the width: every device and its load twice, the wire loads between
* positions not, so the ring runs about 13 % faster at the same vsn (903 against 800 MHz at band 17,
* vctrl 0.872 V, tt, with 4 fF on each node) and locks 800 MHz about three bands lower; its own
* devices' noise, against twice the current, halves. Two band array slices, each with its own
* reference, V-to-I and output diodes, on one vsn and one vsp: the same vsn and vsp at twice the
* current, and their noise, independent, halves against it; the lines' poles stay where one slice
* puts them (twice the diodes' gm against twice their gate and filter capacitance).
* Screened with the budget on the 97b2762 run's extracted cells and block figures (the tuning table
* scaled by the measured 1.129 where the ring has two cells a position): both changes 7.06 / 7.06 /
* 6.79 ps at tt / ss_hot / ff_cold, two cells a position alone 8.69 / 9.08 / 8.38 ps, two slices
* alone 8.16 / 8.91 / 8.96 ps. The model bench at each corner on this ring's own block figures, the
* pulser at its first cut's caps (signoff sim signoff/coreclk.toml model --corner C --samples 0 -j 1,
* the tree of commit c029198, 2026-12-21): 7.29 / 7.57 / 6.89 ps, the free ring -88.7 / -89.6 /
* -87.8 dBc/Hz at 1 MHz (-86.0 / -87.2 / -85.0 before). The cost: the ring and its arrays draw
* 7.93 / 6.62 / 9.72 mW there (4.11 / 3.46 / 5.00 mW before), most of it the second slice.
* Lengthening the starve devices instead raised their white noise and the switches' flicker
* (docs/failures/noise-starve-devices-retrimmed-at-0p6.md).
*
* Bias. Each band_array slice sums a base current (8 units), the binary bands band4..band0 (16, 8, 4,
* 2, 1 units), the dummy LSB cell dlsb (1 unit, so band m with dlsb = 1 equals band m+1) and the
* degenerated V-to-I of vctrl (gain trimmed by band4, band3 to keep Kvco even) into the diodes that make
* vsn and vsp; the unit comes from the slice's own Vgs/R reference, so it follows neither vdd nor, much,
* the temperature. Each stage side's starve device, gate on the diodes' line and in triode, carries
* 24 uA at band 0, VL to 83 uA at band 31, VH (tt, 27 C, one cell).
*
* Figures: the vco bench measures the tuning table at every corner and temperature (range, overlap,
* Kvco at the lock points); the datasheet gives them with their run. The figures measured on the
* earlier rings (one cell a position, one slice) are in docs/failures/vco-figures.md.
*
* Wire loads (estimates of routing, not devices): cw_r1p .. cw_outn 6 fF on each of the six ring nodes
* (a few tens of um of metal 1/2 between neighbouring positions, the strap between a position's two
* cells, plus the fanout to the two buffers at the last position); cw_vsn, cw_vsp 20 fF each for the
* bias lines that run along the six cells and join the two slices.
.subckt ring vctrl band4 band3 band2 band1 band0 dlsb en outp outn vdd vss
xba vctrl band4 band3 band2 band1 band0 dlsb en vsn vsp vdd vss band_array
xbb vctrl band4 band3 band2 band1 band0 dlsb en vsn vsp vdd vss band_array
xs1 outp outn r1p r1n vsn vsp vdd vss ring_stage
xs1b outp outn r1p r1n vsn vsp vdd vss ring_stage
xs2 r1p r1n r2p r2n vsn vsp vdd vss ring_stage
xs2b r1p r1n r2p r2n vsn vsp vdd vss ring_stage
xs3 r2p r2n outp outn vsn vsp vdd vss ring_stage
xs3b r2p r2n outp outn vsn vsp vdd vss ring_stage
cw_r1p r1p vss 6f
cw_r1n r1n vss 6f
cw_r2p r2p vss 6f
cw_r2n r2n vss 6f
cw_outp outp vss 6f
cw_outn outn vss 6f
cw_vsn vsn vss 20f
cw_vsp vsp vss 20f
.ends ring
