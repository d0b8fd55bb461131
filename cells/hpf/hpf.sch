v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hpf: RC high-pass ahead of the second sub-sampling pump (the dual path).
Topology, each side: inp -- CH -- outp -- RH -- vcm (and inn -- CH -- outn -- RH -- vcm).
outp/outn drive the PMOS pair of pump 2, whose gates add about 10 fF to outp/outn.
Its added pole is f_PF = 1 / (2 pi RH CH) and, with equal pump transconductances, its added zero is
f_ZF = f_PF Gm1 / (Gm1 + Gm2) = f_PF / 2 (reference thesis, A Low Power Dual-Path Sub-Sampling PLL
Covering 2GHz-4GHz, section 3.4, equations 38 to 40).
Sizes (first cut, typical corner):
- CH = 100 fF: cap_mim_m3_1 of 6.9 x 6.9 um. Equal to the sampler's hold capacitor: larger would let the
  high-pass's slow decay pull the held sample during the pump window; smaller would lose gain to pump 2's
  gate capacitance (100 / 110 passes).
- RH = 400 kohm: eight res_high_po 0.35 um wide, L = 49.3 um each (50 kohm each) in series, so f_PF = 4 MHz.
- vcm: VL from the reference divider (0.6 V), the common mode that pump 2's PMOS pair wants.
Top plates (c0) face outp/outn, bottom plates (c1) the driven inputs, whose substrate load the isolation
buffer drives. Resistor bodies to vss.} -600 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -560 -260 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -560 -220 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} -560 -180 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -560 -140 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -560 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=CH1 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l2 lab=inp}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=RH11 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l4 lab=outp_r1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 -200 0 0 {name=RH12 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 60 -230 0 1 {name=l6 lab=outp_r1}
C {devices/lab_pin.sym} 60 -170 0 1 {name=l7 lab=outp_r2}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 -200 0 0 {name=RH13 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l9 lab=outp_r2}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l10 lab=outp_r3}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 180 -200 0 0 {name=RH14 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -230 0 1 {name=l12 lab=outp_r3}
C {devices/lab_pin.sym} 180 -170 0 1 {name=l13 lab=outp_r4}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 -200 0 0 {name=RH15 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -230 0 1 {name=l15 lab=outp_r4}
C {devices/lab_pin.sym} 240 -170 0 1 {name=l16 lab=outp_r5}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -200 0 0 {name=RH16 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l18 lab=outp_r5}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l19 lab=outp_r6}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 -200 0 0 {name=RH17 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -230 0 1 {name=l21 lab=outp_r6}
C {devices/lab_pin.sym} 360 -170 0 1 {name=l22 lab=outp_r7}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 -200 0 0 {name=RH18 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l24 lab=outp_r7}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l25 lab=vcm}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=CH2 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l27 lab=outn}
C {devices/lab_pin.sym} 600 -370 0 1 {name=l28 lab=inn}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -200 0 0 {name=RH21 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l30 lab=outn_r1}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 -200 0 0 {name=RH22 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l32 lab=outn_r1}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l33 lab=outn_r2}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 -200 0 0 {name=RH23 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l35 lab=outn_r2}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l36 lab=outn_r3}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 -200 0 0 {name=RH24 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -230 0 1 {name=l38 lab=outn_r3}
C {devices/lab_pin.sym} 780 -170 0 1 {name=l39 lab=outn_r4}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 -200 0 0 {name=RH25 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -230 0 1 {name=l41 lab=outn_r4}
C {devices/lab_pin.sym} 840 -170 0 1 {name=l42 lab=outn_r5}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -200 0 0 {name=RH26 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l44 lab=outn_r5}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l45 lab=outn_r6}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 -200 0 0 {name=RH27 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -230 0 1 {name=l47 lab=outn_r6}
C {devices/lab_pin.sym} 960 -170 0 1 {name=l48 lab=outn_r7}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 -200 0 0 {name=RH28 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l50 lab=outn_r7}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l51 lab=vcm}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l52 lab=vss}
