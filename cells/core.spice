* core: every analog block of coreclk, wired as the loop of the specification's blocks page.
* Hand-written level above the leaves. It holds the estimated wire loads (cw_*), which are routing
* estimates, not devices: a drawn block loses the ones that its extraction then gives.
*
* Ports: the reference in, the controls that the logic drives, the signals that go back to the
* logic, the gated clock out, supplies last.
*   ref_in                      50 MHz reference from outside
*   band4..band0 dlsb           band code and the dummy LSB cell
*   ndiv1 ndiv0                 divn's ratio: 5, 6, 7, 8 (N = 10, 12, 14, 16 with div2)
*   vt_lo vt_hi                 hold vctrl at VL or VH (band search)
*   fll_en ss_en ring_en bias_en div_rstb gate_en
*   (ring_en reaches the ring and isobuf through stopdly, ring_en_d: at once when it rises, 8 to 17 ns
*   late when it falls, so that the output gate's retiming closes before the ring stops when pgood falls
*   with the gate open, which clears gate_en and ring_en together: cells/stopdly's sheet;
*   isobuf is enabled with the ring, ring_en, not with the sub-sampling loop: its input pair loads
*   the ring less while off, and the ring ran 1.9 % faster with it off, so the band search and the
*   helper would have tuned a ring that changed when ss_en rose; ss_en enables the pulser's window
*   and the two pumps)
*   pw1 pw0                     the pulser's pump-window code, tau = (10 + 2 pw) / 16 of its
*                               code-3 value: the logic drives pw = nsel, so that tau goes as N
*   code11..code0               the DTC's 12-bit delay code, code11 the MSB (the logic's dcode11..0):
*                               in integer mode held at the logic's integer-mode code (CODE_INT, 16);
*                               in spread-spectrum mode it steps on ref's rising edges and the DTC
*                               loads it after its own output's falling edge
*   dtc_en                      the DTC delays while high (high whenever ring_en is); low: ref_d held
*                               low and the DTC draws only leakage (standby)
*   swal                        divn's swallow: high at an fb rising edge, the count period that
*                               starts there ends one ck cycle early, once (the spread's wrap)
*   ref fb fll_up fll_dn        to the logic
*   cmp                         to the logic: ph_cmp's sign of vsp - vsn, decided on ref's rising edge
*                               (the hold of the sampling edge before it), held until the next one
*   clk_out                     gated core clock, into 0.2 pF outside
*
* Signal path (reference thesis, A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz, sections 3.1
* and 3.4): refbuf -> ref -> dtc (the digital-to-time converter, at its code) -> ref_d; ring -> isobuf
* -> sampler (smp from the pulser, on ref_d) -> vsp/vsn; pump 1 from vsp/vsn, pump 2 from the
* high-pass of vsp/vsn (common mode VL); both pumps and the helper pump feed vctrl on the loop filter;
* vtsw holds vctrl at VL/VH for the band search. ring -> ringbuf -> div2 -> divn (swal) -> fb ->
* pfd_dz (dead zone, fb against ref_d) -> fll_cp; ringbuf -> clkgate -> outbuf -> clk_out. The logic
* takes ref undelayed. ph_cmp compares vsp against vsn on ref's rising edge, while the sampler still
* holds (it tracks again only at ref_d's rising edge, the DTC's delay later) -> cmp. The specification's
* spread-spectrum page: the DTC in the reference path ahead of both the pulser and the helper's PFD, so
* that the sub-sampling loop and the helper both lock to the delayed edges; in integer mode the DTC
* stays there at a fixed code.
*
* Wire-load estimates (metal 2/3 at about 0.1 fF/um, lengths from a floorplan with the ring and the
* detector side by side, the filter beside the pumps, dividers and gate by the ring buffer):
*   ring outputs to isobuf and ringbuf 30 um: 3 fF each; isobuf to sampler 20 um: 2 fF each;
*   ref from refbuf to the DTC, ph_cmp and the logic 200 um: 20 fF (the DTC beside refbuf, ph_cmp at
*   the sampler, the logic's run as before); ref_d from the DTC to the pulser and the PFD 150 um: 15 fF;
*   smp/smpb 40 um: 4 fF; pul/pulb to both pumps 80 um: 8 fF; vsp/vsn to pump 1, the high-pass and
*   ph_cmp 40 um: 4 fF (ph_cmp beside the sampler, on that run); high-pass to pump 2 20 um: 2 fF;
*   vctrl over pumps, filter, vtsw and ring 200 um: 20 fF; ck to div2 and clkgate 60 um: 6 fF;
*   div2 to divn 20 um: 2 fF; fb to PFD and logic 200 um: 20 fF; gck to outbuf 20 um: 2 fF;
*   VL, VH to vtsw and the high-pass 150 um: 15 fF; ring_en_d from stopdly to the ring's two band array
*   slices and isobuf 60 um: 6 fF; the code bus code11..code0 from the logic to the DTC 200 um (the
*   logic as far from the DTC as from refbuf): 20 fF each bit; cmp from ph_cmp to the logic 200 um:
*   20 fF; swal from the logic to divn 200 um (as fb's run back): 20 fF.

.subckt core ref_in band4 band3 band2 band1 band0 dlsb ndiv1 ndiv0 vt_lo vt_hi
+ fll_en ss_en ring_en bias_en div_rstb gate_en pw1 pw0
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 dtc_en swal
+ ref fb fll_up fll_dn cmp clk_out vdd vss

Xrefbuf ref_in ref vdd vss refbuf
Xdtc ref code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 dtc_en ref_d vdd vss dtc
Xbias bias_en ib1 ib2 ib3 vdd vss bias
Xvref bias_en vl vh vdd vss vref
Xvtsw vl vh vt_lo vt_hi vctrl vdd vss vtsw

Xdly ring_en ring_en_d vdd vss stopdly
Xring vctrl band4 band3 band2 band1 band0 dlsb ring_en_d rop ron vdd vss ring
Xiso rop ron isop ison ring_en_d vdd vss isobuf
Xpul ref_d ss_en pw1 pw0 smp smpb pul pulb vdd vss pulser
Xsmp isop ison smp smpb vsp vsn vdd vss sampler
Xcmp vsp vsn ref cmp vdd vss ph_cmp
Xcp1 vsp vsn pul pulb ss_en ib1 vctrl vdd vss sscp
Xhpf vsp vsn vl hpp hpn vss hpf
Xcp2 hpp hpn pul pulb ss_en ib2 vctrl vdd vss sscp
Xlpf vctrl vss lpf

Xrbuf rop ron ck ckb vdd vss ringbuf
Xdiv2 ck q2 q2b vdd vss div2
Xdivn q2 ndiv1 ndiv0 div_rstb swal fb vdd vss divn
Xpfd ref_d fb fll_en fll_up fll_dn vdd vss pfd_dz
Xfcp fll_up fll_dn fll_en ib3 vctrl vdd vss fll_cp

Xgate ck gate_en gck vdd vss clkgate
Xobuf gck clk_out vdd vss outbuf

cw_rop rop vss 3f
cw_ron ron vss 3f
cw_isop isop vss 2f
cw_ison ison vss 2f
cw_ref ref vss 20f
cw_ref_d ref_d vss 15f
cw_smp smp vss 4f
cw_smpb smpb vss 4f
cw_pul pul vss 8f
cw_pulb pulb vss 8f
cw_vsp vsp vss 4f
cw_vsn vsn vss 4f
cw_hpp hpp vss 2f
cw_hpn hpn vss 2f
cw_vctrl vctrl vss 20f
cw_ck ck vss 6f
cw_ckb ckb vss 2f
cw_q2 q2 vss 2f
cw_fb fb vss 20f
cw_gck gck vss 2f
cw_ring_en_d ring_en_d vss 6f
cw_vl vl vss 15f
cw_vh vh vss 15f
cw_code11 code11 vss 20f
cw_code10 code10 vss 20f
cw_code9 code9 vss 20f
cw_code8 code8 vss 20f
cw_code7 code7 vss 20f
cw_code6 code6 vss 20f
cw_code5 code5 vss 20f
cw_code4 code4 vss 20f
cw_code3 code3 vss 20f
cw_code2 code2 vss 20f
cw_code1 code1 vss 20f
cw_code0 code0 vss 20f
cw_cmp cmp vss 20f
cw_swal swal vss 20f
.ends core
