v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {isobuf - differential isolation buffer between the ring and the sampler
Reference: "A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz" (Wang and Liang), sections 4.1 (SSPD: an isolation
buffer keeps the sampler's charge sharing and kick-back off the ring) and 4.7 (ISO-Buffer: output common mode made
independent of the ring's common mode, amplitude set because it sets the detector gain and the loop bandwidth).
Topology: AC-coupled PMOS differential pair, res_high_po loads to vss, PMOS tail mirrored from a resistor-set reference.
- C1, C2 (MIM 4.2 x 4.2 um, about 38 fF) and R1, R2 (res_high_po_0p35, L = 50 um, about 51 kohm to vss): the pair's gates
  sit at 0 V DC whatever the ring's common mode. pfet_01v8 has |Vth| near 0.85 V, so a DC-coupled pair at the ring's 0.9 V
  common mode would need its tail above vdd; at 0 V gate bias the tail node sits near 1.4 V (0.4 V left for the tail).
  High-pass corner 1/(2 pi 51k 45f) = 70 MHz, far below the 500 MHz lowest ring frequency; gate swing is about +-0.7 V.
  Series C1 with the gate keeps the input capacitance near 4.5 fF small-signal, about 8 fF large-signal (target 10 fF).
- M1, M2 (pfet_01v8 W = 5 L = 0.15, body to the tail node to remove body effect and gain headroom): small gate for the
  input-capacitance budget; the +-0.7 V gate swing steers the whole tail from side to side each half period.
  The pair's gate-drain capacitance is the only path from the sampler back to the ring: that is the isolation.
- R4, R5 (res_high_po_1p41, L = 6 um, 1.66 kohm) with the 250 fF load per side (hold cap, high-pass cap, dummy):
  common mode = R I_tail / 2 = 1.66k x 0.69 mA / 2 = 0.57 V; omega R C = 2.1 at 800 MHz gives about 0.3 V amplitude per
  side; the RC rounds the steered current into a smooth, monotonic slope at the differential zero crossing,
  about 2.9 mV/ps differential = 0.57 V/rad at 800 MHz (slope near I_tail / C, so V/rad scales as 1/f).
- M4 (pfet_01v8_lvt W = 10 L = 0.5, diode) with R3 (res_high_po_1p41, L = 40 um, 9.5 kohm) sets I_ref = (vdd - Vsg) / R3
  = 86 uA; the low-Vth device keeps 0.8 V across R3 so the current is set by the resistor, not by Vth.
  M3 = 8 x M4 (W = 80 L = 0.5): I_tail = 0.69 mA; L = 0.5 for mirror accuracy; wide so it stays saturated with 0.4 V.
  Swing and common mode scale with R4 / R3, a ratio of the same resistor type, so they track the resistor's spread.
- M5 (nfet W = 2) in the reference branch and M6 (pfet W = 0.42) pulling the mirror gate to vdd: en low leaves no current
  (a few nA) and R4, R5 pull both outputs to vss. Total 0.78 mA from 1.8 V = 1.4 mW at 800 MHz (budget 2.5 mW).
} -40 -376 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C1 model=cap_mim_m3_1 W=4.2 L=4.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=l1 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 200 130 0 0 {name=l2 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 100 0 0 {name=C2 model=cap_mim_m3_1 W=4.2 L=4.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 70 0 0 {name=l3 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 460 130 0 0 {name=l4 sig_type=std_logic lab=inn}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 100 0 0 {name=R1 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 720 130 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 100 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 100 0 0 {name=R2 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 70 0 0 {name=l8 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 980 130 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 100 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=M1 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l11 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l12 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l14 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=M2 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l15 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l16 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l18 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 320 0 0 {name=M3 W=10 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 350 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 320 0 0 {name=l20 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 290 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 320 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 320 0 0 {name=M4 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 350 0 1 {name=l23 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 440 320 0 0 {name=l24 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 480 290 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 320 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 320 0 0 {name=R3 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 290 0 0 {name=l27 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 720 350 0 0 {name=l28 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 700 320 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 320 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l30 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 960 320 0 0 {name=l31 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 320 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 320 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 350 0 1 {name=l34 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l35 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 320 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 320 0 0 {name=R4 L=6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l38 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1500 350 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 540 0 0 {name=R5 L=6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 510 0 0 {name=l41 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 200 570 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 540 0 0 {name=l43 sig_type=std_logic lab=vss}
