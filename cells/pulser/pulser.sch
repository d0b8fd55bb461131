v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 100 0 0 {name=p_ref lab=ref}
C {devices/ipin.sym} -200 140 0 0 {name=p_en lab=en}
C {devices/ipin.sym} -200 180 0 0 {name=p_pw1 lab=pw1}
C {devices/ipin.sym} -200 220 0 0 {name=p_pw0 lab=pw0}
C {devices/opin.sym} -200 260 0 0 {name=p_smp lab=smp}
C {devices/opin.sym} -200 300 0 0 {name=p_smpb lab=smpb}
C {devices/opin.sym} -200 340 0 0 {name=p_pul lab=pul}
C {devices/opin.sym} -200 380 0 0 {name=p_pulb lab=pulb}
C {devices/iopin.sym} -200 420 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -200 460 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN0 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=MP0 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 130 0 1 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 480 70 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=MN1 W=1.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 1 {name=l9 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 740 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=MP1 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l13 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=MN2 W=5 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l17 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MP2 W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l21 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=MNT0 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 70 0 1 {name=l25 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 130 0 1 {name=l27 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1780 100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 100 0 0 {name=MPT0 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 130 0 1 {name=l29 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 70 0 1 {name=l31 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2040 100 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MN3 W=5 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l33 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 180 260 0 0 {name=l34 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 220 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 260 0 0 {name=MP3 W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 290 0 1 {name=l37 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 440 260 0 0 {name=l38 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 480 230 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=MNK0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 1 {name=l41 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 700 260 0 0 {name=l42 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 740 290 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 260 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 260 0 0 {name=MPK0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l45 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 960 260 0 0 {name=l46 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 260 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 260 0 0 {name=MNK1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l49 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l50 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=MPK1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l53 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l54 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 260 0 0 {name=MND1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 230 0 1 {name=l57 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1740 260 0 0 {name=l58 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1780 290 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 260 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 260 0 0 {name=MPD1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 290 0 1 {name=l61 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 2000 260 0 0 {name=l62 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2040 230 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 260 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 420 0 0 {name=C0 model=cap_mim_m3_1 W=1.6 L=1.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 390 0 0 {name=l65 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 200 450 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 420 0 0 {name=MND2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 390 0 1 {name=l67 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 440 420 0 0 {name=l68 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 480 450 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 420 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 420 0 0 {name=MPD2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 450 0 1 {name=l71 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 700 420 0 0 {name=l72 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 740 390 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 420 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 420 0 0 {name=MNU1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 390 0 1 {name=l75 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 960 420 0 0 {name=l76 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 420 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 420 0 0 {name=MPU1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l79 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l80 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 1260 390 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 420 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 420 0 0 {name=C1 model=cap_mim_m3_1 W=2.59 L=2.59 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 390 0 0 {name=l83 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 1500 450 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 420 0 0 {name=MNU2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 390 0 1 {name=l85 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 1740 420 0 0 {name=l86 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 1780 450 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 420 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 420 0 0 {name=MPU2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 450 0 1 {name=l89 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 2000 420 0 0 {name=l90 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 2040 390 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 420 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 580 0 0 {name=C2 model=cap_mim_m3_1 W=2.59 L=2.59 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 550 0 0 {name=l93 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 200 610 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 580 0 0 {name=MNU3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 550 0 1 {name=l95 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 440 580 0 0 {name=l96 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 480 610 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 580 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 580 0 0 {name=MPU3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 610 0 1 {name=l99 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 700 580 0 0 {name=l100 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 740 550 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 580 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 580 0 0 {name=C3 model=cap_mim_m3_1 W=2.59 L=2.59 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 550 0 0 {name=l103 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 980 610 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 580 0 0 {name=MNU4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 550 0 1 {name=l105 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 1220 580 0 0 {name=l106 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 1260 610 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 580 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 580 0 0 {name=MPU4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 610 0 1 {name=l109 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 1480 580 0 0 {name=l110 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 580 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 580 0 0 {name=MNU5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 550 0 1 {name=l113 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1740 580 0 0 {name=l114 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 1780 610 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 580 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 580 0 0 {name=MPU5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 610 0 1 {name=l117 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2000 580 0 0 {name=l118 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 2040 550 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 580 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=MNA1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 710 0 1 {name=l121 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 180 740 0 0 {name=l122 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 220 770 0 1 {name=l123 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 220 740 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 740 0 0 {name=MNA2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 710 0 1 {name=l125 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 440 740 0 0 {name=l126 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 480 770 0 1 {name=l127 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 480 740 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 740 0 0 {name=MNA3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 710 0 1 {name=l129 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 700 740 0 0 {name=l130 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 740 770 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 740 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 740 0 0 {name=MPA1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l133 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 960 740 0 0 {name=l134 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1000 710 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 740 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 740 0 0 {name=MPA2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 770 0 1 {name=l137 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1220 740 0 0 {name=l138 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 1260 710 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 740 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 740 0 0 {name=MPA3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l141 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1480 740 0 0 {name=l142 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 710 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 740 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 740 0 0 {name=MNX W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 710 0 1 {name=l145 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 1740 740 0 0 {name=l146 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1780 770 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 740 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 740 0 0 {name=MPX W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 770 0 1 {name=l149 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 2000 740 0 0 {name=l150 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2040 710 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 740 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MNP1 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 1 {name=l153 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 180 900 0 0 {name=l154 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 220 930 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 900 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 900 0 0 {name=MPP1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 930 0 1 {name=l157 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 440 900 0 0 {name=l158 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 480 870 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 900 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 900 0 0 {name=MNP2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 1 {name=l161 sig_type=std_logic lab=pul}
C {devices/lab_pin.sym} 700 900 0 0 {name=l162 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 740 930 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 900 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 900 0 0 {name=MPP2 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 930 0 1 {name=l165 sig_type=std_logic lab=pul}
C {devices/lab_pin.sym} 960 900 0 0 {name=l166 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 1000 870 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 900 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 900 0 0 {name=MNT1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 870 0 1 {name=l169 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 930 0 1 {name=l171 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 1260 900 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=MPT1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l173 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l175 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 900 0 0 {name=MNP3 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 870 0 1 {name=l177 sig_type=std_logic lab=pulb}
C {devices/lab_pin.sym} 1740 900 0 0 {name=l178 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1780 930 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 900 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 900 0 0 {name=MPP3 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 930 0 1 {name=l181 sig_type=std_logic lab=pulb}
C {devices/lab_pin.sym} 2000 900 0 0 {name=l182 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2040 870 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 900 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1060 0 0 {name=MNK2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l185 sig_type=std_logic lab=pulb}
C {devices/lab_pin.sym} 180 1060 0 0 {name=l186 sig_type=std_logic lab=pul}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1060 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 1060 0 0 {name=MPK2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1090 0 1 {name=l189 sig_type=std_logic lab=pulb}
C {devices/lab_pin.sym} 440 1060 0 0 {name=l190 sig_type=std_logic lab=pul}
C {devices/lab_pin.sym} 480 1030 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 1060 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1060 0 0 {name=MNK3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l193 sig_type=std_logic lab=pul}
C {devices/lab_pin.sym} 700 1060 0 0 {name=l194 sig_type=std_logic lab=pulb}
C {devices/lab_pin.sym} 740 1090 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1060 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 1060 0 0 {name=MPK3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1090 0 1 {name=l197 sig_type=std_logic lab=pul}
C {devices/lab_pin.sym} 960 1060 0 0 {name=l198 sig_type=std_logic lab=pulb}
C {devices/lab_pin.sym} 1000 1030 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 1060 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1220 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1190 0 1 {name=l201 sig_type=std_logic lab=pw1b}
C {devices/lab_pin.sym} 180 1220 0 0 {name=l202 sig_type=std_logic lab=pw1}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1220 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 1220 0 0 {name=MPI1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1250 0 1 {name=l205 sig_type=std_logic lab=pw1b}
C {devices/lab_pin.sym} 440 1220 0 0 {name=l206 sig_type=std_logic lab=pw1}
C {devices/lab_pin.sym} 480 1190 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 1220 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1220 0 0 {name=MNI0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1190 0 1 {name=l209 sig_type=std_logic lab=pw0b}
C {devices/lab_pin.sym} 700 1220 0 0 {name=l210 sig_type=std_logic lab=pw0}
C {devices/lab_pin.sym} 740 1250 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1220 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 1220 0 0 {name=MPI0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1250 0 1 {name=l213 sig_type=std_logic lab=pw0b}
C {devices/lab_pin.sym} 960 1220 0 0 {name=l214 sig_type=std_logic lab=pw0}
C {devices/lab_pin.sym} 1000 1190 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 1220 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1220 0 0 {name=MNSA1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1190 0 1 {name=l217 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l218 sig_type=std_logic lab=pw0}
C {devices/lab_pin.sym} 1260 1250 0 1 {name=l219 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 1260 1220 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1220 0 0 {name=MPSA1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1190 0 1 {name=l221 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 1480 1220 0 0 {name=l222 sig_type=std_logic lab=pw0b}
C {devices/lab_pin.sym} 1520 1250 0 1 {name=l223 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 1520 1220 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1220 0 0 {name=CA1 model=cap_mim_m3_1 W=1.34 L=1.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 1190 0 0 {name=l225 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 1760 1250 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1380 0 0 {name=MNSA3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1350 0 1 {name=l227 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 180 1380 0 0 {name=l228 sig_type=std_logic lab=pw0}
C {devices/lab_pin.sym} 220 1410 0 1 {name=l229 sig_type=std_logic lab=sa3}
C {devices/lab_pin.sym} 220 1380 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 1380 0 0 {name=MPSA3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1350 0 1 {name=l231 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 440 1380 0 0 {name=l232 sig_type=std_logic lab=pw0b}
C {devices/lab_pin.sym} 480 1410 0 1 {name=l233 sig_type=std_logic lab=sa3}
C {devices/lab_pin.sym} 480 1380 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1380 0 0 {name=CA3 model=cap_mim_m3_1 W=1.34 L=1.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1350 0 0 {name=l235 sig_type=std_logic lab=sa3}
C {devices/lab_pin.sym} 720 1410 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1380 0 0 {name=MNSB1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1350 0 1 {name=l237 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 960 1380 0 0 {name=l238 sig_type=std_logic lab=pw1}
C {devices/lab_pin.sym} 1000 1410 0 1 {name=l239 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 1000 1380 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1380 0 0 {name=MPSB1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1350 0 1 {name=l241 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 1220 1380 0 0 {name=l242 sig_type=std_logic lab=pw1b}
C {devices/lab_pin.sym} 1260 1410 0 1 {name=l243 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 1260 1380 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1380 0 0 {name=CB1 model=cap_mim_m3_1 W=1.55 L=1.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1350 0 0 {name=l245 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 1500 1410 0 0 {name=l246 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1380 0 0 {name=MNSB2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1350 0 1 {name=l247 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 1740 1380 0 0 {name=l248 sig_type=std_logic lab=pw1}
C {devices/lab_pin.sym} 1780 1410 0 1 {name=l249 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 1780 1380 0 1 {name=l250 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1380 0 0 {name=MPSB2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1350 0 1 {name=l251 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 2000 1380 0 0 {name=l252 sig_type=std_logic lab=pw1b}
C {devices/lab_pin.sym} 2040 1410 0 1 {name=l253 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 2040 1380 0 1 {name=l254 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1540 0 0 {name=CB2 model=cap_mim_m3_1 W=1.55 L=1.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1510 0 0 {name=l255 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1540 0 0 {name=MNSB3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1510 0 1 {name=l257 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 440 1540 0 0 {name=l258 sig_type=std_logic lab=pw1}
C {devices/lab_pin.sym} 480 1570 0 1 {name=l259 sig_type=std_logic lab=sb3}
C {devices/lab_pin.sym} 480 1540 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1540 0 0 {name=MPSB3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1510 0 1 {name=l261 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 700 1540 0 0 {name=l262 sig_type=std_logic lab=pw1b}
C {devices/lab_pin.sym} 740 1570 0 1 {name=l263 sig_type=std_logic lab=sb3}
C {devices/lab_pin.sym} 740 1540 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1540 0 0 {name=CB3 model=cap_mim_m3_1 W=1.55 L=1.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1510 0 0 {name=l265 sig_type=std_logic lab=sb3}
C {devices/lab_pin.sym} 980 1570 0 0 {name=l266 sig_type=std_logic lab=vss}
T {pulser: sampling clock smp/smpb and pump window pul/pulb of the sub-sampling phase detector
Reference: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang),
sections 3.1.2 SSPD Gain Control (pulse non-overlapping with the sampling clock, equation 22) and 4.2.1 Pulser.
Ports: ref en pw1 pw0 smp smpb pul pulb vdd vss. pw1..pw0 (the register's pw field; the logic drives pw = nsel)
select the pump window tau = (10 + 2 pw) / 16 of its code-3 value, so that tau goes as N = 10, 12, 14, 16:
the detector's gain in V/rad falls as 1/f (equation 22 with a fixed slope in V/s), and tau as N cancels it.
Topology
- Input inverter MN0/MP0 (1.5/3 um): ref to node a. Low ref input load, about 8 fF.
- smp/smpb: a -> MN1/MP1 -> MN2/MP2 -> smpb (two inverters); a -> always-on TG MNT0/MPT0 -> MN3/MP3 -> smp.
  The TG stands in for one inverter delay, so both outputs leave node a through the same number of
  driving stages. MN1/MP1 = 1.8/5 um is skewed so both edges match at the sampling (smp falling) edge.
  Drivers MN2, MN3 = 5 um in 2 fingers, MP2, MP3 = 12 um in 2 fingers, into the sampler's switch gates.
  The nfets are 5 um, not 6: a width over 5 and up to 7 um at L 0.15 takes the kit's nshort bin 16, whose
  ff model stops at -40 C (u0 negative); MN1 went from 1.4 to 1.8 um to restore the skew.
  Weak cross-coupled inverters MNK0..MPK1 (0.42/0.84 um) pull the two edges together.
- Pump window, as the thesis' Fig. 4.3 (two paths into an AND on the falling ref edge):
  lower path a -> MND1/MPD1 (0.42/1 um, L 0.5) loaded by C0 (MIM 1.6x1.6 um, 5 fF) -> MND2/MPD2 -> d0:
  ref inverted and delayed by t0, sets the guard from smp falling to pul rising (min 0.2 ns).
  upper path d0 -> U1..U3 (0.42/0.84 um, L 0.15) -> U4, U5 (restoring) -> d1 = d0 inverted and delayed by tau.
  Each of u1..u3 carries C1..C3 (MIM 2.59x2.59 um, 15 fF) and, through kit transmission gates (nfet 1 um, pfet
  2 um, L 0.15), switched MIM loads: CA1, CA3 (1.34x1.34 um, 4.4 fF) on u1 and u3 while pw0 = 1, CB1..CB3
  (1.55x1.55 um, 5.8 fF) on u1..u3 while pw1 = 1 (binary: pw1 adds twice pw0's step). Why the first cut's
  caps: the window sets the loop's gain with Kvco. With the band array's long output diodes (Kvco about
  20 % up) the caps had gone to 1.15 times this area (window 1.086 times: 2.81 to 4.59 MHz at tt, 3.11 to
  3.70 at ss_hot); with the ring's two cells a position and two band array slices (cells/ring.spice) the
  ring locks about three bands lower, where Kvco and the detector's slope are higher, and 1.15 times gave
  5.09 MHz at ff_cold, N = 16, over bandwidth_high's 5 MHz (the model bench at each corner on the
  working tree, 2026-12-21). These caps put the same block figures at 3.02 to 4.23 MHz at tt, 3.49 to
  3.98 at ss_hot and 2.94 to 4.58 at ff_cold over N = 10 to 16, margin 65 deg at least (model/loop.py,
  the windows scaled back by 1.086). 1.5 times the area (tried, window 1.285 times) gave 5.65 MHz at tt
  with the one-cell ring. Inverters MNI0/MPI0,
  MNI1/MPI1 (0.42/0.84 um) give pw0b, pw1b. The caps' sizes were set by simulation so that the four
  codes stand in the ratio 10 : 12 : 14 : 16; each cap is above capm.1's 1 um minimum width. An open
  gate leaves its cap floating and only its junctions on the stage. MIM caps dominate the stage load,
  and the mobility and threshold temperature drifts nearly cancel for these stages.
- NAND3 MNA1..MPA3 (2/2 um) of en, d0, d1 -> nb; MNX/MPX (1.5/3 um) -> pz (high during the window).
  pul = pz -> P1 (1/4 um, skewed to match) -> P2 (4/8 um); pulb = pz -> always-on TG MNT1/MPT1 -> P3 (4/8 um).
  keepers MNK2..MPK3.
- en low: pul held low, pulb high; smp/smpb keep running (the sampler keeps tracking).
Measured with the caps of 1.15 times this area (before; the block benches' pulser deck, benches/blocks.py
measure_pulser, on the whole sign-off run of commit 97b2762, 2026-12-21): tau at pw = 0, 1, 2, 3, ns:
  tt 27 C 0.700 0.837 0.972 1.117 | ss 1.71 V 125 C 1.083 1.314 1.523 1.762 | ff 1.89 V -40 C 0.467 0.556 0.647 0.739
  ratio to code 3: tt 0.627 0.750 0.871 1; ss 0.614 0.745 0.864; ff 0.631 0.752 0.875.
Measured on the first cut's caps (schematic; a short deck: the pulser driven by refbuf from a 50 ohm, 100 ps-edge reference, loaded
by the sampler, both pumps' pul/pulb inputs, the high-pass and the core's wire loads, 5 fF on ref for the PFD):
  tau at pw = 0, 1, 2, 3, ns:  tt 27 C  0.639 0.769 0.894 1.029 | tt -40 C 0.645 0.768 0.895 1.022 |
  tt 125 C 0.634 0.772 0.898 1.042 | ss 1.71 V 125 C 0.988 1.204 1.397 1.622 | ff 1.89 V -40 C 0.427 0.510 0.596 0.682
  ratio to code 3 at tt: 0.621 0.747 0.869 1 (aim 0.625 0.75 0.875 1); at ss 0.609 0.743 0.861; at ff 0.627 0.748 0.874.
  Over temperature at tt tau moves 2 %; over the corners it moves 0.66 to 1.58 times tt's (inverter current
  and the MIM's +-11 %), which the loop gain then carries.
  smp falling to pul rising: 0.43 ns tt, 0.39 (-40 C), 0.47 (125 C), 0.64 ss, 0.30 ff (min 0.2 ns).
  pul falls 8.3 to 9.2 ns before smp rises. Skew at the sampling edge (smpb rise - smp fall): 0.9 ps tt,
  -3.2 ps at -40 C, 1.9 ps at 125 C, 0.7 ps ss, 6.0 ps ff; at the track edge 11 to 16 ps.
  10-90 % smp fall: 67 ps tt, 61 to 78 ps over -40..125 C, 88 ps ss, 57 ps ff; pul rise 36 to 57 ps.
Timing (ref 50 % duty): smp high = track while ref high; pul after smp falls, for tau.
Supply current at 50 MHz, tt, with the sampler's and pumps' gate loads: 32, 34, 35, 36 uA at pw = 0..3.
Bodies: nfet to vss, pfet to vdd.} -200 -700 0 0 0.25 0.25 {}
