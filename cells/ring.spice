* ring: the current-starved ring oscillator of coreclk, three ring_stage cells and their band_array.
*
* Topology. Each ring_stage side is a current-starved inverter (inp -> outp, inn -> outn), so the stage
* inverts differentially; the three stages are connected straight, outp to the next inp and outn to the
* next inn, which closes an odd (three-inverter) loop on each side; the auxiliary cross-coupled inverters
* inside each stage hold the two loops in anti-phase. outp/outn are the last stage's outputs and drive the
* isolation buffer and the ring buffer. Reference: A Low Power Dual-Path Sub-Sampling PLL Covering
* 2GHz-4GHz (Wang and Liang), section 4.3 VCO, and section 3.5.2 for the dummy LSB cell.
*
* Bias. band_array sums a base current (8 units), the binary bands band4..band0 (16, 8, 4, 2, 1 units of
* 17.2 uA at tt, 27 C), the dummy LSB cell dlsb (1 unit, so band m with dlsb = 1 equals band m+1) and the
* degenerated V-to-I of vctrl (RV about 10 kohm, gain trimmed by band4, band3 up to 1.6x to keep Kvco even)
* into the diodes that make vsn and vsp; the unit comes from the array's own Vgs/R reference, so it follows
* neither vdd nor, much, the temperature. The array is 8 slices of its first cut, so that the diodes' flicker,
* the largest source of the ring's phase noise, is small against their current: I_tot = 0.15 to 0.76 mA at
* tt (8 times 19 to 94 uA), and each stage side's starve device, gate on the diode's line at 1:2 of its width
* and in triode, carries 24 uA at band 0, VL to 83 uA at band 31, VH (tt, 27 C).
*
* Figures with the 8-slice band array (vco bench, signoff sim signoff/coreclk.toml vco --corner C --at
* temp=-40,125 --samples 0 -j 1, commits 96c3b1c and dc88c59, 2026-12-19): band 0 at VL 318 to 435 MHz and the
* top band at VH 1181 to 1717 MHz over the corners and temperatures, overlap 54.9 % or more, 800 MHz in band
* 11 or 12 at tt (Kvco 171 to 172 MHz/V); the table is in the band array's sheet. Jitter budget at tt
* (model/budget.py): 13.8 ps, the free ring -80.7 dBc/Hz at 1 MHz (34.8 ps, -72.5 dBc/Hz before).
* Figures measured on the band array's first cut, before its 8 slices, with the vco bench (signoff sim
* signoff/coreclk.toml vco, schematic, commit fb421ee, 2026-12-19), ring loaded by isobuf and ringbuf and their next stages: band 0 at VL 374.5 / 343.0 MHz and
* the top band at VH 1431.4 / 1368.4 MHz at tt, -40 / 125 C; at every corner and temperature 332 to 416 MHz
* and 1207 to 1667 MHz; adjacent-band overlap 55 percent of a band's span or more (dummy step included);
* 800 MHz in band 11 or 12 at tt, the ring's gain at that lock point 172 to 173 MHz/V (134 at ss, 216 at ff),
* its supply sensitivity there +55 MHz/V (-40 C) to -191 MHz/V (125 C) at tt. The full table:
* docs/failures/vco-figures.md. The ring's supply current, swing and common mode were not measured again
* after the band array's repair.
*
* Wire loads (estimates of routing, not devices): cw_r1p .. cw_outn 4 fF on each of the six ring nodes
* (a few tens of um of metal 1/2 between neighbouring stages, plus the fanout to the two buffers at the
* last stage); cw_vsn, cw_vsp 10 fF each for the bias lines that run along the three stages.
.subckt ring vctrl band4 band3 band2 band1 band0 dlsb en outp outn vdd vss
xba vctrl band4 band3 band2 band1 band0 dlsb en vsn vsp vdd vss band_array
xs1 outp outn r1p r1n vsn vsp vdd vss ring_stage
xs2 r1p r1n r2p r2n vsn vsp vdd vss ring_stage
xs3 r2p r2n outp outn vsn vsp vdd vss ring_stage
cw_r1p r1p vss 4f
cw_r1n r1n vss 4f
cw_r2p r2p vss 4f
cw_r2n r2n vss 4f
cw_outp outp vss 4f
cw_outn outn vss 4f
cw_vsn vsn vss 10f
cw_vsp vsp vss 10f
.ends ring
