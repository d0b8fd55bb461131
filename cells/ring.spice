* ring: the current-starved ring oscillator of coreclk, three ring_stage cells and their band_array.
*
* Topology. Each ring_stage side is a current-starved inverter (inp -> outp, inn -> outn), so the stage
* inverts differentially; the three stages are connected straight, outp to the next inp and outn to the
* next inn, which closes an odd (three-inverter) loop on each side; the auxiliary cross-coupled inverters
* inside each stage hold the two loops in anti-phase. outp/outn are the last stage's outputs and drive the
* isolation buffer and the ring buffer. Reference: A Low Power Dual-Path Sub-Sampling PLL Covering
* 2GHz-4GHz (Wang and Liang), section 4.3 VCO, and section 3.5.2 for the dummy LSB cell.
*
* Bias. band_array sums a base current (9 units), the binary bands band4..band0 (16, 8, 4, 2, 1 units of
* 3.4 uA), the dummy LSB cell dlsb (1 unit, so band m with dlsb = 1 equals band m+1) and the degenerated
* V-to-I of vctrl (12.7 uS, gain trimmed by band4..band2 up to 2.4x to keep Kvco even) into the diodes
* that make vsn and vsp; each stage's starve devices run at 1:4 of that total, I_tot = 32 to 157 uA.
*
* Figures measured at tt, 27 C, schematic, 15 fF on outp and on outn (isobuf and ringbuf inputs plus wire):
* band 0 at VL = 0.6 V: 577 MHz; band 31 at VH = 1.2 V: 1830 MHz; Kvco 163 to 229 MHz/V over the bands;
* adjacent-band overlap 52 percent of a band's span or more (dummy step the same); 800 MHz in band 3 at
* vctrl = 1.0 V, Kvco there 196 MHz/V, supply current of ring and band array 0.52 mA. Output swing rail to
* rail (about 0.01 to 1.75 V a side, 3.5 V differential peak to peak), common mode 0.84 V.
* -40 C: 496 MHz (band 0, VL) to 1746 MHz (band 31, VH); 125 C: 657 to 1865 MHz.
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
