v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=vl}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=vh}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vt_lo}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vt_hi}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vctrl}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MILP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MILP_D sig_type=std_logic lab=vt_lo_b}
C {devices/lab_pin.sym} -20 0 0 1 {name=l_MILP_G sig_type=std_logic lab=vt_lo}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MILP_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MILP_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MILN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l_MILN_D sig_type=std_logic lab=vt_lo_b}
C {devices/lab_pin.sym} 180 0 0 1 {name=l_MILN_G sig_type=std_logic lab=vt_lo}
C {devices/lab_pin.sym} 220 30 0 0 {name=l_MILN_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l_MILN_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MLN W=6.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l_MLN_D sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 380 0 0 1 {name=l_MLN_G sig_type=std_logic lab=vt_lo}
C {devices/lab_pin.sym} 420 30 0 0 {name=l_MLN_S sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 420 0 0 0 {name=l_MLN_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MLP W=30.0 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l_MLP_D sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 580 0 0 1 {name=l_MLP_G sig_type=std_logic lab=vt_lo_b}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l_MLP_S sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_MLP_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MIHP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l_MIHP_D sig_type=std_logic lab=vt_hi_b}
C {devices/lab_pin.sym} 780 0 0 1 {name=l_MIHP_G sig_type=std_logic lab=vt_hi}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l_MIHP_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l_MIHP_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MIHN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l_MIHN_D sig_type=std_logic lab=vt_hi_b}
C {devices/lab_pin.sym} 980 0 0 1 {name=l_MIHN_G sig_type=std_logic lab=vt_hi}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l_MIHN_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_MIHN_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MHN W=6.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l_MHN_D sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -20 200 0 1 {name=l_MHN_G sig_type=std_logic lab=vt_hi}
C {devices/lab_pin.sym} 20 230 0 0 {name=l_MHN_S sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 20 200 0 0 {name=l_MHN_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MHP W=30.0 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l_MHP_D sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 180 200 0 1 {name=l_MHP_G sig_type=std_logic lab=vt_hi_b}
C {devices/lab_pin.sym} 220 170 0 0 {name=l_MHP_S sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 220 200 0 0 {name=l_MHP_B sig_type=std_logic lab=vdd}
T {vtsw: two transmission gates that hold vctrl at vl while vt_lo is high and at vh while vt_hi is high; both low = open.
Reference thesis: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang), sections 3.5 and 3.5.2
(band search at Vtune = VL, final adjacent-band step at VH).

MILP / MILN and MIHP / MIHN: local inverters (pfet W = 0.84, nfet W = 0.42, L = 0.15) for the PMOS gate drive;
minimum sizes, each drives one TG gate of about 0.1 pF or less. Inputs vt_lo, vt_hi: 7 to 10 fF each.
MLN, MHN: nfet_01v8 W = 6 L = 0.15: about 200 ohm at vl = 0.6 V (gate-source 1.2 V).
MLP, MHP: pfet_01v8_lvt W = 30 L = 0.35 (the lvt minimum length): the device that conducts at vh = 1.2 V, where the
NMOS has only 0.6 V of gate drive; the standard pfet would have about 0.1 V of overdrive there.
Sizes from settling: vctrl (5.33 pF loop filter, R1 = 18 kohm) tracks the vl node within 5 mV in 1 ns and the vh node
within 32 to 42 ns after a 0.6 V step (target 60 ns), with vref's 21.7 kohm and 5 pF decoupling.
Off: NMOS gate at vss and PMOS gate at vdd, both reverse driven for 0.6 to 1.2 V on either side: leakage into vctrl
about 1 pA at 27 C and 50 pA at 125 C (target 1 nA). Opening at vh releases channel charge: a +2.7 mV step on vctrl.} -400 500 0 0 0.3 0.3 {}
