v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=vl}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vh}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=RT L=68.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l_RT_P sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l_RT_M sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} -20 0 0 1 {name=l_RT_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 0 0 0 {name=RM L=68.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l_RM_P sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 200 30 0 0 {name=l_RM_M sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 180 0 0 1 {name=l_RM_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 0 0 0 {name=RB L=68.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l_RB_P sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 400 30 0 0 {name=l_RB_M sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 380 0 0 1 {name=l_RB_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MF W=8.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l_MF_D sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 580 0 0 1 {name=l_MF_G sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 30 0 0 {name=l_MF_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_MF_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CL model=cap_mim_m3_1 W=50.0 L=50.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l_CL_c0 sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 800 30 0 0 {name=l_CL_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CH model=cap_mim_m3_1 W=50.0 L=50.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l_CH_c0 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l_CH_c1 sig_type=std_logic lab=vss}
T {vref: resistor divider for the tuning window of the band search, VH = 2 vdd/3, VL = vdd/3 (1.2 V and 0.6 V at 1.8 V).
Reference thesis: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang), sections 3.5 and 3.5.2
(the tuning voltage held at VL, and the band overlap f(m, VL) = f(m+1, VH)); VL is also the high-pass's common mode (3.4).

RT, RM, RB: three equal res_high_po_0p69 L = 68 sections (32.6 kohm each) from vdd to the footer. 97.7 kohm in all:
18.4 uA at 1.8 V and 27 C; 17.4 uA at 125 C, 18.9 uA at -40 C, 17.5 / 19.3 uA at 1.71 / 1.89 V (10 to 20 uA window).
Width 0.69 um, twice the narrowest, for the matching of the three sections that sets the ratio.
MF: nfet_01v8 W = 8 L = 0.15 nf = 2 footer, gate = en. On-resistance about 75 ohm, drop 1.4 mV: VL reads +1.5 mV,
VH +0.9 mV (0.25 and 0.07 percent). en low: no current, vl and vh rise to vdd through the resistors.
Output resistance 21.7 kohm at vl and at vh.
CL, CH: cap_mim_m3_1 50 x 50 (5.0 pF) on vl and on vh: connecting the 5.33 pF loop filter at 0.9 V lifts vl by 85 mV
(a 0.6 V step onto vh pulls it down 172 mV) instead of most of the step; they recover through the 21.7 kohm
within 5 mV in 1.0 us (vl) and 1.2 us (vh). The same caps keep the high-pass's common mode quiet.} -400 300 0 0 0.3 0.3 {}
