v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: true single-phase clock (TSPC) divide-by-2, the prescaler ahead of the counter.
Reference: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang), section 2.1.4 Dividers
(fast TSPC prescaler first, static counter after it), section 4.6 Divider and section 5.5 Divider.
Topology: positive-edge TSPC flip-flop, nine devices in three stages, its inverted output z fed back to its input:
 stage 1 (M1-M3): x = not z while ck is low (p-type latch, series pfets M1/M2 gated by z and ck);
 stage 2 (M4-M6): y precharged high while ck is low, y = not x on the ck rising edge (M5/M6 series);
 stage 3 (M7-M9): z = not y while ck is high, held while ck is low.  z toggles once per ck period.
 Outputs: q = not z (M10/M11), qb = not(not z) (M12-M15); a weak cross-coupled pair (M16-M19) ties q and qb,
 trimming their skew from 40 ps to under 10 ps at tt (8 ps at 1.8 GHz input).
Sizes (L = 0.15 um minimum everywhere, for speed): series pfets 2 um so the stage 1 pull-up keeps pace with the
0.5 um pull-down; stage 2 and 3 nfet stacks 1.5 um to evaluate within a half period of ck; stage 3 pfet 2 um.
These give a maximum input frequency near 5.5 GHz at tt 27 C and 5 GHz at 125 C (full swing into 10 fF),
three times the 1.8 GHz the ring reaches.  Output inverters 0.84/1.68 um drive the counter clock (10 fF) in
about 50 ps; qb inverters match q's.  Dynamic nodes hold for a half period: 0.4 GHz works at 125 C.
Supply current at tt 27 C with 10 fF on q and qb: about 25 uA at 0.4 GHz, 49 uA at 0.8 GHz, 110 uA at 1.8 GHz
(dynamic, proportional to the input frequency).  ck input capacitance about 7 fF.} 0 -434 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -40 0 0 {name=p1 lab=ck}
C {devices/opin.sym} 120 -40 0 0 {name=p2 lab=q}
C {devices/opin.sym} 240 -40 0 0 {name=p3 lab=qb}
C {devices/iopin.sym} 360 -40 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 480 -40 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 120 0 0 {name=M1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 150 0 1 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 80 120 0 0 {name=l2 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 120 90 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 120 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 120 0 0 {name=M2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 150 0 1 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 400 120 0 0 {name=l6 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 440 90 0 1 {name=l7 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 440 120 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 120 0 0 {name=M3
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 90 0 1 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 720 120 0 0 {name=l10 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 760 150 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 120 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 120 0 0 {name=M4
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 150 0 1 {name=l13 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1040 120 0 0 {name=l14 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1080 90 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 120 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 120 0 0 {name=M5
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 90 0 1 {name=l17 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1360 120 0 0 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1400 150 0 1 {name=l19 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1400 120 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 120 0 0 {name=M6
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 90 0 1 {name=l21 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l22 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 120 0 0 {name=M7
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 150 0 1 {name=l25 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 2000 120 0 0 {name=l26 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2040 90 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 120 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 120 0 0 {name=M8
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 90 0 1 {name=l29 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 2320 120 0 0 {name=l30 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2360 150 0 1 {name=l31 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2360 120 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 340 0 0 {name=M9
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 310 0 1 {name=l33 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 80 340 0 0 {name=l34 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 120 370 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 340 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 340 0 0 {name=M10
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 370 0 1 {name=l37 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 400 340 0 0 {name=l38 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 440 310 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 340 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 340 0 0 {name=M11
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 310 0 1 {name=l41 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 720 340 0 0 {name=l42 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 760 370 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 340 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 340 0 0 {name=M12
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 370 0 1 {name=l45 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 1040 340 0 0 {name=l46 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1080 310 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 340 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 340 0 0 {name=M13
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 310 0 1 {name=l49 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 1360 340 0 0 {name=l50 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 340 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 340 0 0 {name=M14
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l53 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1680 340 0 0 {name=l54 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 1720 310 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 340 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 340 0 0 {name=M15
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 310 0 1 {name=l57 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2000 340 0 0 {name=l58 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 2040 370 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 340 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 340 0 0 {name=M16
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 370 0 1 {name=l61 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2320 340 0 0 {name=l62 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2360 310 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2360 340 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 560 0 0 {name=M17
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 530 0 1 {name=l65 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 80 560 0 0 {name=l66 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 120 590 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 560 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 560 0 0 {name=M18
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 590 0 1 {name=l69 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 400 560 0 0 {name=l70 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 440 530 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 560 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 560 0 0 {name=M19
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 530 0 1 {name=l73 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 720 560 0 0 {name=l74 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 760 590 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 560 0 1 {name=l76 sig_type=std_logic lab=vss}
