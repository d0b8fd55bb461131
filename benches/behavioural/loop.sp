* coreclk loop on behavioural blocks, N = 16 (800 MHz from 50 MHz)
*
* The loop's numbers (typical corner, first cut) and where they come from.
* Reference thesis: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang, Lund
* University), section 3.1.2 (pump gain with the pulser, equation 22) and section 3.4 (the high-pass's
* added zero and pole, equations 38 to 40).
*
*   A     = 0.3 V       sampled amplitude a side (isobuf into the hold caps)
*   Kpd   = 2 A (Gm1 + Gm2 s RH CH / (1 + s RH CH)) tau / Tref                    [A/rad]  (eq. 38)
*   Gm1   = Gm2 = 20 uS pump transconductance, the same cell twice, ib = 20 uA each
*   tau   = 1 ns        pump window (pulser), Tref = 20 ns, so tau / Tref = 0.05
*                       low-frequency Kpd = 0.6 uA/rad; above f_PF, 1.2 uA/rad
*   Kvco  = 2 pi 150 MHz/V  ring gain through the band array's V-to-I
*   RH    = 400 kohm, CH = 100 fF: added pole f_PF = 1/(2 pi RH CH) = 4.0 MHz               (eq. 40)
*                       added zero f_ZF = f_PF Gm1/(Gm1 + Gm2) = 2.0 MHz                     (eq. 39)
*   R1    = 18 kohm, C1 = 5.08 pF: filter zero 1/(2 pi R1 C1) = 1.74 MHz
*   C2    = 0.33 pF: filter pole 1/(2 pi R1 C1 C2/(C1+C2)) = 28 MHz
*   loop delay 1.5 ns (sample to the middle of the pump window) as exp(-s td)
* Open loop L(s) = Kpd(s) Z(s) Kvco / s, Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2/(C1+C2))).
* With these numbers L crosses unity near 2.5 MHz with 68 degrees of phase margin, and the closed-loop
* reference-to-output bandwidth is 3.4 MHz; with every gain 0.7 or 1.4 times as large it stays at
* 2.5 to 4.8 MHz with at least 59 degrees, which leaves the corners room inside 2 to 5 MHz and 55 degrees.
* (a first-cut continuous-time calculation gave these figures; model/loop.py, the sampled-data
* equations on measured block figures, has replaced it.)
*
* Start: band 6 (00110), where the behavioural ring gives 800 MHz at vctrl = 0.9 V; vctrl is preset
* 10 mV high (1.5 MHz, 1900 ppm off), and the ring starts at a phase that the first reference edges
* sample away from the lock point. The helper loop is on, with its 1.5 ns dead zone.

.include pulser.sp
.include refbuf.sp
.include isobuf.sp
.include sampler.sp
.include sscp.sp
.include hpf.sp
.include lpf.sp
.include ring_stage.sp
.include band_array.sp
.include ringbuf.sp
.include pfd_dz.sp
.include fll_cp.sp
.include div2.sp
.include divn.sp
.include dtc.sp
.include ph_cmp.sp
.include bias.sp
.include vref.sp
.include vtsw.sp
.include clkgate.sp
.include outbuf.sp
.include ../../cells/ring.spice
.include ../../cells/core.spice

.param vdd=1.8
Vdd vdd 0 {vdd}
* the reference: 1.8 V CMOS, 100 ps edges, through 50 ohm
Vref refsrc 0 PULSE(0 {vdd} 20.3n 100p 100p 9.9n 20n)
Rref refsrc ref_in 50
* controls held by drivers with 1 kohm output resistance
Vhi hi 0 {vdd}
Rb4 hi_b4 0 1k
Rb3 hi_b3 0 1k
Rb2 hi hi_b2 1k
Rb1 hi hi_b1 1k
Rb0 hi_b0 0 1k
Rdl hi_dl 0 1k
Rn1 hi hi_n1 1k
Rn0 hi hi_n0 1k
Rvl hi_vl 0 1k
Rvh hi_vh 0 1k
Ren hi hi_en 1k
Vrst rstsrc 0 PWL(0 0 19n 0 19.1n {vdd})
Rrst rstsrc hi_rst 1k
Cl clk_out 0 0.2p

Xcore ref_in hi_b4 hi_b3 hi_b2 hi_b1 hi_b0 hi_dl hi_n1 hi_n0 hi_vl hi_vh
+ hi_en hi_en hi_en hi_en hi_rst hi_en hi_en hi_en
+ 0 0 0 0 0 0 0 0 0 0 0 0 hi_en 0 ref fb fll_up fll_dn cmp clk_out vdd 0 core

.ic v(xcore.vctrl)=0.905 v(xcore.xlpf.n1)=0.905 v(xcore.xring.r1p)=1.8 v(xcore.xring.r1n)=0
.options method=trap
.tran 10p 2u 0 10p uic
.control
set num_threads=1
run
wrdata loop.dat v(xcore.smp) v(xcore.rop) v(xcore.ron) v(xcore.vctrl) v(clk_out) i(vdd) v(ref) v(fb) v(fll_up) v(fll_dn)
.endc
.end
