v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refbuf - reference input buffer, non-inverting, two tapered inverters
Reference: "A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz" (Wang and Liang), sections 3.1.2 and 4.2 (the pulser
and sampling clock that this buffer's edges time) and 4.4 (the phase-frequency detector it drives).
Input: 50 MHz 1.8 V CMOS with about 200 ps edges from a 100 ohm source. Load: pulser, PFD and logic, 40 fF.
- Stage 1 (nfet W = 1.2, pfet W = 3.0, L = 0.15): about 5 fF input; Wp/Wn = 2.5 sets the threshold near vdd/2 so the
  duty cycle is kept; it sharpens the 200 ps input edge for stage 2.
- Stage 2 (nfet W = 5, pfet W = 13, L = 0.15): fanout about 4 from stage 1; drives 40 fF with 64 / 55 ps rise / fall
  (10-90 %, target under 80 ps). Delay about 150 ps. Current 7 uA at 50 MHz (dynamic only).
} -40 -166 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN1 W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=MP1 W=3.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 130 0 1 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 480 70 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=MN2 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 740 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=MP2 W=13 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
