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
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MNRP1 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l_MNRP1_D sig_type=std_logic lab=nor_m}
C {devices/lab_pin.sym} -20 400 0 1 {name=l_MNRP1_G sig_type=std_logic lab=vt_lo}
C {devices/lab_pin.sym} 20 370 0 0 {name=l_MNRP1_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l_MNRP1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MNRP2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l_MNRP2_D sig_type=std_logic lab=srch_b}
C {devices/lab_pin.sym} 180 400 0 1 {name=l_MNRP2_G sig_type=std_logic lab=vt_hi}
C {devices/lab_pin.sym} 220 370 0 0 {name=l_MNRP2_S sig_type=std_logic lab=nor_m}
C {devices/lab_pin.sym} 220 400 0 0 {name=l_MNRP2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNRN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l_MNRN1_D sig_type=std_logic lab=srch_b}
C {devices/lab_pin.sym} 380 400 0 1 {name=l_MNRN1_G sig_type=std_logic lab=vt_lo}
C {devices/lab_pin.sym} 420 430 0 0 {name=l_MNRN1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l_MNRN1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNRN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l_MNRN2_D sig_type=std_logic lab=srch_b}
C {devices/lab_pin.sym} 580 400 0 1 {name=l_MNRN2_G sig_type=std_logic lab=vt_hi}
C {devices/lab_pin.sym} 620 430 0 0 {name=l_MNRN2_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l_MNRN2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MSIP W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l_MSIP_D sig_type=std_logic lab=srch}
C {devices/lab_pin.sym} 780 400 0 1 {name=l_MSIP_G sig_type=std_logic lab=srch_b}
C {devices/lab_pin.sym} 820 370 0 0 {name=l_MSIP_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 400 0 0 {name=l_MSIP_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MSIN W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l_MSIN_D sig_type=std_logic lab=srch}
C {devices/lab_pin.sym} 980 400 0 1 {name=l_MSIN_G sig_type=std_logic lab=srch_b}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l_MSIN_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l_MSIN_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 600 0 0 {name=RDT L=9.83 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l_RDT_P sig_type=std_logic lab=dtop}
C {devices/lab_pin.sym} 0 630 0 0 {name=l_RDT_M sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} -20 600 0 1 {name=l_RDT_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 600 0 0 {name=RDM L=10.4 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 570 0 0 {name=l_RDM_P sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 200 630 0 0 {name=l_RDM_M sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 180 600 0 1 {name=l_RDM_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 600 0 0 {name=RDB L=10.4 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l_RDB_P sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 400 630 0 0 {name=l_RDB_M sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 600 0 1 {name=l_RDB_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MDH W=60.0 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l_MDH_D sig_type=std_logic lab=dtop}
C {devices/lab_pin.sym} 580 600 0 1 {name=l_MDH_G sig_type=std_logic lab=srch_b}
C {devices/lab_pin.sym} 620 570 0 0 {name=l_MDH_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l_MDH_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MTLN W=6.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l_MTLN_D sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 780 600 0 1 {name=l_MTLN_G sig_type=std_logic lab=srch}
C {devices/lab_pin.sym} 820 630 0 0 {name=l_MTLN_S sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 820 600 0 0 {name=l_MTLN_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=MTLP W=30.0 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l_MTLP_D sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 980 600 0 1 {name=l_MTLP_G sig_type=std_logic lab=srch_b}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l_MTLP_S sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l_MTLP_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MTHN W=6.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l_MTHN_D sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l_MTHN_G sig_type=std_logic lab=srch}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l_MTHN_S sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l_MTHN_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 600 0 0 {name=MTHP W=30.0 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l_MTHP_D sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 1380 600 0 1 {name=l_MTHP_G sig_type=std_logic lab=srch_b}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l_MTHP_S sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l_MTHP_B sig_type=std_logic lab=vdd}
T {vtsw: two transmission gates that hold vctrl at vl while vt_lo is high and at vh while vt_hi is high; both low = open;
and, while either is high, a search divider of its own that drives the vl and vh nodes stiffly.
Reference thesis: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang), sections 3.5 and 3.5.2
(band search at Vtune = VL, final adjacent-band step at VH).

Why the search divider. vref alone is a 97.7 kohm divider (21.7 kohm at vl and at vh). Holding the loop filter through it, the
ring's node vctrl sat at vl - 21.7k / (21.7k + R1) of C1's distance from vl: half of it, so a step to VH began some 0.3 V
low and vctrl reached VL's 1 % band only 2.5 us (tt) to 2.7 us (ss_hot) after the switch; the search's races at VH ran on
a rising vctrl and the start-up waited 1.2 us for vref's recovery. With the search divider on, vctrl sits within
R_out / (R_out + R1) of C1's distance (about 7 %), and C1 itself charges through R1 with R1 C1 (0.29 to 0.38 us).

Search divider. RDT, RDM, RDB: res_high_po_2p85 L = 9.83, 10.4, 10.4 (about 1.2 kohm each; 2.85 um wide for matching, the
three of one width so that their ratio holds over temperature) from dtop to vss; MDH: pfet_01v8 W = 60 L = 0.15 nf = 6
header, gate srch_b, about 25 ohm: RDT is 0.57 um shorter than the others for its drop. The taps dh and dl join vh and vl
through MTHN / MTHP and MTLN / MTLP, sized as the vctrl gates (nfet W = 6, pfet_01v8_lvt W = 30 L = 0.35).
A header, not a footer: off, the divider hangs from vss, so the taps sit at 0 V and the off tap gates see vl and vh across
a standard nfet with its gate at vss (tens of nA at 125 C). With a footer the taps floated up to vdd and the lvt PMOS tap
gates leaked into vref's 21.7 kohm: vl 10 mV high at ss, 125 C (operating point), in every state, not only the search.
MNRP1, MNRP2, MNRN1, MNRN2 (NOR2 of vt_lo, vt_hi: pfet W = 1.68, nfet W = 0.42) and MSIP / MSIN (inverter, pfet 1.68,
nfet 0.84): srch_b = NOR(vt_lo, vt_hi) and srch; they drive the header and the tap gates (about 0.2 pF in all).
Operating points of vtsw with vref (vctrl sourced 0 and 10 uA), divider on against off (its vl and vh as the old vtsw's):
  tt 27 C 1.8 V:      VL 0.6004 V (off 0.6014), VH 1.2007 V (1.2007), 471 uA, 1.35 kohm at vctrl (vl side), 1.32 kohm (vh side)
  ss 125 C 1.71 V:    VL 0.5696 V (0.5718), VH 1.1391 V (1.1409), 424 uA, 1.62 kohm, 1.54 kohm
  ff -40 C 1.89 V:    VL 0.6315 V (0.6309), VH 1.2630 V (1.2605), 506 uA, 1.13 kohm, 1.18 kohm
(the netlisted cell, kit models at those corners; the off column equals the earlier vtsw's to 0.1 mV)
The search's VL and VH thus lie within 2.5 mV (0.4 MHz of the ring) of those vref gives the rest of the time; the tuning table
is read at vref's. The divider draws 0.4 to 0.5 mA only while vt_lo or vt_hi is high (from bias_en through the search,
about 2 to 3 us a start): nothing locked or in standby.

MILP / MILN and MIHP / MIHN: local inverters (pfet W = 0.84, nfet W = 0.42, L = 0.15) for the PMOS gate drive;
minimum sizes, each drives one TG gate of about 0.1 pF or less. Inputs vt_lo, vt_hi: about 12 fF each with the NOR2.
MLN, MHN: nfet_01v8 W = 6 L = 0.15: about 200 ohm at vl = 0.6 V (gate-source 1.2 V).
MLP, MHP: pfet_01v8_lvt W = 30 L = 0.35 (the lvt minimum length): the device that conducts at vh = 1.2 V, where the
NMOS has only 0.6 V of gate drive; the standard pfet would have about 0.1 V of overdrive there.
Off: NMOS gate at vss and PMOS gate at vdd, both reverse driven for 0.6 to 1.2 V on either side: leakage into vctrl
about 1 pA at 27 C and 50 pA at 125 C (target 1 nA). Opening at vh releases channel charge: a +2.7 mV step on vctrl.} -400 900 0 0 0.3 0.3 {}
