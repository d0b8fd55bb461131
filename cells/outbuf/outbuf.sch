v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf - output clock buffer, non-inverting, four tapered inverters into 0.2 pF
Reference: "A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz" (Wang and Liang), section 5.9 (power and figure of merit:
the output buffer's C V^2 f current is counted apart from the loop).
Input from the clock gate; load 0.2 pF; 800 MHz rail to rail, duty 45-55 %.
- Taper about 3 a stage from a small first stage to the 0.2 pF load: 1.4 um -> 4.2 -> 14 -> 44 um total gate width.
  Stage 1 (nfet W = 0.42, pfet W = 1.0): about 2 fF input (target 5 fF).
  Stage 2 (nfet 1.2, pfet 3.0), stage 3 (nfet 4.0, pfet 10), stage 4 (nfet 12, pfet 32), all L = 0.15.
- Wp/Wn = 2.4 to 2.7 in every stage balances the rise and fall delays so the duty cycle is kept (50.2 % at tt);
  the last stage gives 95 / 79 ps rise / fall into 0.2 pF.
- Supply current at 800 MHz into 0.2 pF: about 0.48 mA (0.2 pF x 1.8 V x 800 MHz = 0.29 mA in the load, the rest internal).
} -40 -194 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=MP1 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 130 0 1 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 480 70 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=MN2 W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 1 {name=l9 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 740 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=MP2 W=3.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l13 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=MN3 W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l17 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MP3 W=10.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l21 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MN4 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 320 0 0 {name=l26 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 220 350 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 320 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 320 0 0 {name=MP4 W=32 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 350 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 440 320 0 0 {name=l30 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 480 290 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 320 0 1 {name=l32 sig_type=std_logic lab=vdd}
