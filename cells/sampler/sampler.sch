v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 100 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -200 140 0 0 {name=p_inn lab=inn}
C {devices/ipin.sym} -200 180 0 0 {name=p_smp lab=smp}
C {devices/ipin.sym} -200 220 0 0 {name=p_smpb lab=smpb}
C {devices/opin.sym} -200 260 0 0 {name=p_vsp lab=vsp}
C {devices/opin.sym} -200 300 0 0 {name=p_vsn lab=vsn}
C {devices/iopin.sym} -200 340 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -200 380 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNSP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=MPSP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 130 0 1 {name=l5 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 480 70 0 1 {name=l7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=MNJP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 1 {name=l9 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 740 130 0 1 {name=l11 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 740 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=MPJP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l13 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l15 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=MNXP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l17 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l19 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MPXP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l21 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l23 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 100 0 0 {name=CHP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 70 0 0 {name=l25 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 1760 130 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 100 0 0 {name=MNDP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 70 0 1 {name=l27 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l28 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 2040 130 0 1 {name=l29 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2040 100 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MPDP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l31 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 180 260 0 0 {name=l32 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 220 230 0 1 {name=l33 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 260 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 260 0 0 {name=MNEP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 230 0 1 {name=l35 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 440 260 0 0 {name=l36 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 480 290 0 1 {name=l37 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 480 260 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=MPEP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 290 0 1 {name=l39 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 700 260 0 0 {name=l40 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 740 230 0 1 {name=l41 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 740 260 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 260 0 0 {name=MNYP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l43 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 960 260 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l45 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1000 260 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 260 0 0 {name=MPYP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l47 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l49 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 260 0 0 {name=CDP model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l51 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 260 0 0 {name=MNSN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 230 0 1 {name=l53 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 1740 260 0 0 {name=l54 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 1780 290 0 1 {name=l55 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1780 260 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 260 0 0 {name=MPSN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 290 0 1 {name=l57 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 2000 260 0 0 {name=l58 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 2040 230 0 1 {name=l59 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2040 260 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=MNJN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 390 0 1 {name=l61 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 180 420 0 0 {name=l62 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 220 450 0 1 {name=l63 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 220 420 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 420 0 0 {name=MPJN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 450 0 1 {name=l65 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 440 420 0 0 {name=l66 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 480 390 0 1 {name=l67 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 480 420 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 420 0 0 {name=MNXN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 390 0 1 {name=l69 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 700 420 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 450 0 1 {name=l71 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 740 420 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 420 0 0 {name=MPXN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l73 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 960 420 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 390 0 1 {name=l75 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1000 420 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 420 0 0 {name=CHN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 390 0 0 {name=l77 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 1240 450 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 420 0 0 {name=MNDN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l79 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1480 420 0 0 {name=l80 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l81 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 420 0 0 {name=MPDN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 450 0 1 {name=l83 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1740 420 0 0 {name=l84 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 1780 390 0 1 {name=l85 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1780 420 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 420 0 0 {name=MNEN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 390 0 1 {name=l87 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2000 420 0 0 {name=l88 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 2040 450 0 1 {name=l89 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2040 420 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 580 0 0 {name=MPEN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 1 {name=l91 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 180 580 0 0 {name=l92 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 220 550 0 1 {name=l93 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 220 580 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 580 0 0 {name=MNYN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 550 0 1 {name=l95 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 440 580 0 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 610 0 1 {name=l97 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 480 580 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 580 0 0 {name=MPYN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 610 0 1 {name=l99 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 700 580 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 550 0 1 {name=l101 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 740 580 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 580 0 0 {name=CDN model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 550 0 0 {name=l103 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 980 610 0 0 {name=l104 sig_type=std_logic lab=vss}
T {sampler: differential transmission-gate sample-and-hold of the sub-sampling phase detector
Reference: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang),
sections 3.1.1 SSPD and SSCP, 3.1.2 SSPD Gain Control (single S/H stage, the pulser acts as the second stage)
and 4.1 SSPD (always-off cross-coupled TGs, dummy paths for a constant load on the oscillator side).
Per side (P: inp -> vsp, N: inn -> vsn), smp high = track, low = hold:
- Main TG MNSx/MPSx, 4/4 um, L 0.15: with the isolation buffer's 250 ohm source and about 125 fF on the
  hold node the track-mode RC is about 0.1 ns against the 1.25 ns period of 800 MHz: 0.90 of the
  amplitude is kept, with a 26 degree lag (a constant phase offset of the lock point). The NMOS carries
  the 0.2-0.9 V signal range; the PMOS adds conductance near the top and opposite-sign charge.
- Charge-injection dummies MNJx/MPJx, 2/2 um (half the main switch), drain and source on the hold node,
  gates in antiphase (NMOS on smpb, PMOS on smp): absorb the half of the channel charge released to the
  hold node. The remaining pedestal is common mode and cancels in vsp - vsn.
- Always-off cross-coupled TG MNXx/MPXx, 4/4 um (NMOS gate vss, PMOS gate vdd), from the opposite input
  to the hold node: in hold the off main switch couples the input through its drain-source capacitance;
  the same capacitance from the antiphase input cancels it.
- Hold capacitor CHx: MIM 7x7 um, about 98 fF, to vss. Held-value droop set by the following high-pass
  and by the off switches; kT/C noise about 0.2 mV rms per side.
- Dummy path MNDx/MPDx, 4/4 um, on in hold (NMOS on smpb, PMOS on smp), into CDx (MIM 7.75x7.75 um,
  120 fF, sized to the hold node's total load including the pump gate and the high-pass), with its own
  injection dummies MNEx/MPEx and cross TG MNYx/MPYx, so the input sees the same capacitance
  in track and hold: about 146 fF in track and 144 fF in hold per input at 800 MHz.
Outputs vsp/vsn drive pump 1 (PMOS pair gates, about 10 fF) and the high-pass (100 fF series cap into
400 kohm). Bodies: nfet to vss, pfet to vdd. No supply current (switches and capacitors only).} -200 -700 0 0 0.25 0.25 {}
