v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=ib1}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=ib2}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ib3}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MN1_D sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -20 0 0 1 {name=l_MN1_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MN1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MN1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2 W=4 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l_MN2_D sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 180 0 0 1 {name=l_MN2_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 30 0 0 {name=l_MN2_S sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 220 0 0 0 {name=l_MN2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=RS L=37.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l_RS_P sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 400 30 0 0 {name=l_RS_M sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 0 0 1 {name=l_RS_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l_MP3_D sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 0 0 1 {name=l_MP3_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l_MP3_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_MP3_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MP4 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l_MP4_D sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 780 0 0 1 {name=l_MP4_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l_MP4_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l_MP4_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MO1 W=4 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l_MO1_D sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 980 0 0 1 {name=l_MO1_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l_MO1_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_MO1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MO2 W=4 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l_MO2_D sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} -20 200 0 1 {name=l_MO2_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 170 0 0 {name=l_MO2_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l_MO2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MO3 W=4 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l_MO3_D sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 180 200 0 1 {name=l_MO3_G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 170 0 0 {name=l_MO3_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 200 0 0 {name=l_MO3_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CPB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 0 {name=l_CPB_c0 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 230 0 0 {name=l_CPB_c1 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPU W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l_MPU_D sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 580 200 0 1 {name=l_MPU_G sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 170 0 0 {name=l_MPU_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 200 0 0 {name=l_MPU_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MSD W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l_MSD_D sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 780 200 0 1 {name=l_MSD_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 230 0 0 {name=l_MSD_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l_MSD_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MSO W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l_MSO_D sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 980 200 0 1 {name=l_MSO_G sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l_MSO_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l_MSO_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MST W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l_MST_D sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 400 0 1 {name=l_MST_G sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 20 430 0 0 {name=l_MST_S sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 400 0 0 {name=l_MST_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPEN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l_MPEN_D sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 180 400 0 1 {name=l_MPEN_G sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 370 0 0 {name=l_MPEN_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 400 0 0 {name=l_MPEN_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNEN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l_MNEN_D sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 380 400 0 1 {name=l_MNEN_G sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 420 430 0 0 {name=l_MNEN_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l_MNEN_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 0 {name=l_MIP_D sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 580 400 0 1 {name=l_MIP_G sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 370 0 0 {name=l_MIP_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 400 0 0 {name=l_MIP_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l_MIN_D sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 780 400 0 1 {name=l_MIN_G sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 430 0 0 {name=l_MIN_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l_MIN_B sig_type=std_logic lab=vss}
T {bias: beta-multiplier (constant-gm) current reference with start-up, three PMOS mirror outputs of 20 uA.
Reference thesis: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang), section 4.2 (SSCP:
the pump currents are mirrored from a reference) and section 3.1.2 (the pump gain scales with the bias current).

Core, 10 uA a branch: MN1 (diode) and MN2 = 4 x MN1 (K = 4) with RS in MN2's source; PMOS mirror MP3 (diode) / MP4.
I = 2 / (un Cox (W/L) RS^2) * (1 - 1/sqrt K)^2: gm of MN1 is set by 1/RS. RS = res_high_po_1p41 L = 37 (about 8.8 kohm),
its length trimmed in simulation for 20.0 uA an output at tt, 27 C, 1.8 V.
MN1, MN2: nfet_01v8 W = 4 L = 2, long for matching and output resistance; gate-source 0.76 V at 10 uA.
MP3, MP4, MO1..MO3: pfet_01v8_lvt W = 4 L = 2. Lvt because the standard pfet needs 1.2 to 1.45 V source-gate at 10 uA
(-40 to 125 C), which leaves no room for MN2 and RS at vdd = 1.71 V; the lvt device needs 0.90 to 0.96 V.
L = 2 for the outputs' resistance: an output moves 1.7 percent from a 0.5 V to a 1.0 V load.
MO1, MO2, MO3: 2 x the unit (m = 2) = 20 uA each into ib1 (pump 1), ib2 (pump 2), ib3 (helper pump). Their drain sits
at the load diode (0.87 V for nfet W = 2 L = 1) while MP3's drain is at vdd - 0.89 V: the ratio is near exact at 1.8 V.
CPB: cap_mim_m3_1 20 x 20 (0.8 pF) from vdd to the mirror gate pb: holds pb against the pumps' switching kicks and
filters the core's noise; it sets most of the start-up time (0.4 to 0.6 us).
Start-up: MPU (pfet_01v8 W = 0.42 L = 16, about 0.7 uA) pulls st high while en is high; MST (nfet W = 1 L = 0.5)
then injects current from pb into nb; once nb rises MSD (nfet W = 1 L = 1) pulls st low and MST turns off
(source at nb = 0.76 V, gate near 0). The zero-current state therefore cannot hold.
Enable: en low: MPEN (pfet W = 1 L = 0.15) pulls pb to vdd so every PMOS is off, MNEN (nfet W = 1 L = 0.15) holds nb at
vss, MPU is off and MSO (nfet W = 0.42 L = 0.15) clamps st low: no path from vdd to vss, outputs source nothing.
MIP / MIN (W = 1 / 0.5, L = 0.15): the inverter that makes enb, minimum sizes, it drives only three small gates.
Supply current 81 uA at tt, 27 C, 1.8 V (60 uA of it delivered to the pumps); standby 0.1 nA at 27 C.} -400 700 0 0 0.3 0.3 {}
