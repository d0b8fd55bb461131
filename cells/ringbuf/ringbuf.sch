v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ringbuf - ring outputs to rail-to-rail complementary clocks (out follows inp, outb follows inn)
Reference: "A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz" (Wang and Liang), section 4.7 (ISO-Buffer, buffering
the ring's outputs with inverters) and section 4.6 (the divider it drives).
Topology: two DC-coupled inverter chains, one per ring phase, with a cross-coupled inverter pair between the first-stage
outputs a1 and b1. No coupling capacitors: the ring swings near rail to rail around 0.9 V, so inverters switch directly.
The cross-coupled pair forces a1 and b1 to switch together at the differential crossing rather than at each inverter's
own threshold, so the duty cycle stays near 50 % and out and outb stay complementary when the ring's common mode moves.
- Stage 1 (MNA1/MPA1, MNB1/MPB1: nfet W = 0.6, pfet W = 1.8, L = 0.15): small for the input capacitance budget
  (about 3 fF large-signal, target 8 fF); Wp/Wn = 3 puts the threshold near 0.85 V, close to the ring's 0.9 V mid-swing.
- Cross-coupled keepers (MNXA1/MPXA1, MNXB1/MPXB1: nfet W = 0.42, pfet W = 1.0): about 0.6 of stage 1's strength, strong
  enough to align a1 and b1, weak enough not to add hysteresis that would delay the edges.
- Stage 2 (out: nfet W = 1.6, pfet W = 4.0; outb: 0.7 of that, nfet W = 1.12, pfet W = 2.8): 15 fF on out (div2 and
  clkgate) and 10 fF on outb; scaled with the load so both edges are about 68 / 54 ps rise / fall (target under 100 ps)
  and out and outb are skewed by under 10 ps.
Current 95 uA at 800 MHz, 200 uA at 1.8 GHz (dynamic only).
} -40 -264 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=out}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=outb}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNA1 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=MPA1 W=1.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 130 0 1 {name=l5 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 480 70 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=MNB1 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 1 {name=l9 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 740 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=MPB1 W=1.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l13 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=MNA2 W=1.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MPA2 W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MNB2 W=1.12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l25 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 180 320 0 0 {name=l26 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 220 350 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 320 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 320 0 0 {name=MPB2 W=2.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 350 0 1 {name=l29 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 440 320 0 0 {name=l30 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 480 290 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 320 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 320 0 0 {name=MNXA1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 290 0 1 {name=l33 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 700 320 0 0 {name=l34 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 740 350 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 320 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 320 0 0 {name=MPXA1 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l37 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 960 320 0 0 {name=l38 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 320 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 320 0 0 {name=MNXB1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l41 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l42 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1260 350 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 320 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 320 0 0 {name=MPXB1 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l45 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l46 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 320 0 1 {name=l48 sig_type=std_logic lab=vdd}
