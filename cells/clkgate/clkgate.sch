v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgate: glitch-free output clock gate: the asynchronous enable is retimed so each gck pulse is whole or absent.
Reference: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang), section 2.1.4 Dividers
and section 4.6 Divider for the static flip-flop style used here; the gate itself is a standard integrated
clock gate.
Topology: en -> inverter -> two transmission-gate flip-flops clocked on the falling edge of ck (metastability
filter: a full period to resolve) -> latch transparent while ck is low, opaque while ck is high -> enl ->
gck = not nand(ck, enl).  enl only changes in the ck low phase (about 0.2 ns after the falling edge),
so gck pulses are the ck high phases, never cut.  Latency: about 1.5 to 2.5 periods on, 1.1 to 2.1 off.
Sizes: synchronizer and latch at 0.42/0.84 um minimum (not speed-critical: about 0.4 ns of slack in the
0.625 ns half period at 800 MHz); nand 1 um and output inverter 0.84/1.68 um chosen so the rise and fall
delays from ck match (duty error about 1 % of the period) while driving the output buffer (5 fF).
Supply current at tt 27 C, 800 MHz, enable toggling: about 31 uA.  ck input about 3.4 fF, en 1.6 fF.} 0 -346 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -40 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} 120 -40 0 0 {name=p2 lab=en}
C {devices/opin.sym} 240 -40 0 0 {name=p3 lab=gck}
C {devices/iopin.sym} 360 -40 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 480 -40 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 120 0 0 {name=M1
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
C {devices/lab_pin.sym} 120 150 0 1 {name=l1 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 80 120 0 0 {name=l2 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 120 90 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 120 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 120 0 0 {name=M2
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
C {devices/lab_pin.sym} 440 90 0 1 {name=l5 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 400 120 0 0 {name=l6 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 440 150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 120 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 120 0 0 {name=M3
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
C {devices/lab_pin.sym} 760 150 0 1 {name=l9 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 720 120 0 0 {name=l10 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 760 90 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 120 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 120 0 0 {name=M4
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
C {devices/lab_pin.sym} 1080 90 0 1 {name=l13 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 1040 120 0 0 {name=l14 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1080 150 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 120 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 120 0 0 {name=M5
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
C {devices/lab_pin.sym} 1400 150 0 1 {name=l17 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1360 120 0 0 {name=l18 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1400 90 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 120 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 120 0 0 {name=M6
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
C {devices/lab_pin.sym} 1720 90 0 1 {name=l21 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 120 0 0 {name=M7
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
C {devices/lab_pin.sym} 2040 90 0 1 {name=l25 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2000 120 0 0 {name=l26 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 2040 150 0 1 {name=l27 sig_type=std_logic lab=f1_m}
C {devices/lab_pin.sym} 2040 120 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 120 0 0 {name=M8
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 150 0 1 {name=l29 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2320 120 0 0 {name=l30 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2360 90 0 1 {name=l31 sig_type=std_logic lab=f1_m}
C {devices/lab_pin.sym} 2360 120 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 340 0 0 {name=M9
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
C {devices/lab_pin.sym} 120 370 0 1 {name=l33 sig_type=std_logic lab=f1_mb}
C {devices/lab_pin.sym} 80 340 0 0 {name=l34 sig_type=std_logic lab=f1_m}
C {devices/lab_pin.sym} 120 310 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 340 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 340 0 0 {name=M10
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
C {devices/lab_pin.sym} 440 310 0 1 {name=l37 sig_type=std_logic lab=f1_mb}
C {devices/lab_pin.sym} 400 340 0 0 {name=l38 sig_type=std_logic lab=f1_m}
C {devices/lab_pin.sym} 440 370 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 340 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 340 0 0 {name=M11
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 370 0 1 {name=l41 sig_type=std_logic lab=f1_mk}
C {devices/lab_pin.sym} 720 340 0 0 {name=l42 sig_type=std_logic lab=f1_mb}
C {devices/lab_pin.sym} 760 310 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 340 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 340 0 0 {name=M12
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
C {devices/lab_pin.sym} 1080 310 0 1 {name=l45 sig_type=std_logic lab=f1_mk}
C {devices/lab_pin.sym} 1040 340 0 0 {name=l46 sig_type=std_logic lab=f1_mb}
C {devices/lab_pin.sym} 1080 370 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 340 0 1 {name=l48 sig_type=std_logic lab=vss}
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
C {devices/lab_pin.sym} 1400 310 0 1 {name=l49 sig_type=std_logic lab=f1_mk}
C {devices/lab_pin.sym} 1360 340 0 0 {name=l50 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l51 sig_type=std_logic lab=f1_m}
C {devices/lab_pin.sym} 1400 340 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 340 0 0 {name=M14
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l53 sig_type=std_logic lab=f1_mk}
C {devices/lab_pin.sym} 1680 340 0 0 {name=l54 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 1720 310 0 1 {name=l55 sig_type=std_logic lab=f1_m}
C {devices/lab_pin.sym} 1720 340 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 340 0 0 {name=M15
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
C {devices/lab_pin.sym} 2040 310 0 1 {name=l57 sig_type=std_logic lab=f1_mb}
C {devices/lab_pin.sym} 2000 340 0 0 {name=l58 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2040 370 0 1 {name=l59 sig_type=std_logic lab=f1_s}
C {devices/lab_pin.sym} 2040 340 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 340 0 0 {name=M16
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 370 0 1 {name=l61 sig_type=std_logic lab=f1_mb}
C {devices/lab_pin.sym} 2320 340 0 0 {name=l62 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 2360 310 0 1 {name=l63 sig_type=std_logic lab=f1_s}
C {devices/lab_pin.sym} 2360 340 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 560 0 0 {name=M17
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
C {devices/lab_pin.sym} 120 590 0 1 {name=l65 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 80 560 0 0 {name=l66 sig_type=std_logic lab=f1_s}
C {devices/lab_pin.sym} 120 530 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 560 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 560 0 0 {name=M18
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
C {devices/lab_pin.sym} 440 530 0 1 {name=l69 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 400 560 0 0 {name=l70 sig_type=std_logic lab=f1_s}
C {devices/lab_pin.sym} 440 590 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 560 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 560 0 0 {name=M19
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 590 0 1 {name=l73 sig_type=std_logic lab=e1b}
C {devices/lab_pin.sym} 720 560 0 0 {name=l74 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 760 530 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 560 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 560 0 0 {name=M20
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
C {devices/lab_pin.sym} 1080 530 0 1 {name=l77 sig_type=std_logic lab=e1b}
C {devices/lab_pin.sym} 1040 560 0 0 {name=l78 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1080 590 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 560 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 560 0 0 {name=M21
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
C {devices/lab_pin.sym} 1400 530 0 1 {name=l81 sig_type=std_logic lab=e1b}
C {devices/lab_pin.sym} 1360 560 0 0 {name=l82 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 1400 590 0 1 {name=l83 sig_type=std_logic lab=f1_s}
C {devices/lab_pin.sym} 1400 560 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 560 0 0 {name=M22
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 590 0 1 {name=l85 sig_type=std_logic lab=e1b}
C {devices/lab_pin.sym} 1680 560 0 0 {name=l86 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l87 sig_type=std_logic lab=f1_s}
C {devices/lab_pin.sym} 1720 560 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 560 0 0 {name=M23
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
C {devices/lab_pin.sym} 2040 530 0 1 {name=l89 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 2000 560 0 0 {name=l90 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 2040 590 0 1 {name=l91 sig_type=std_logic lab=f2_m}
C {devices/lab_pin.sym} 2040 560 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 560 0 0 {name=M24
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 590 0 1 {name=l93 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 2320 560 0 0 {name=l94 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2360 530 0 1 {name=l95 sig_type=std_logic lab=f2_m}
C {devices/lab_pin.sym} 2360 560 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 780 0 0 {name=M25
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
C {devices/lab_pin.sym} 120 810 0 1 {name=l97 sig_type=std_logic lab=f2_mb}
C {devices/lab_pin.sym} 80 780 0 0 {name=l98 sig_type=std_logic lab=f2_m}
C {devices/lab_pin.sym} 120 750 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 780 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 780 0 0 {name=M26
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
C {devices/lab_pin.sym} 440 750 0 1 {name=l101 sig_type=std_logic lab=f2_mb}
C {devices/lab_pin.sym} 400 780 0 0 {name=l102 sig_type=std_logic lab=f2_m}
C {devices/lab_pin.sym} 440 810 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 780 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 780 0 0 {name=M27
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 810 0 1 {name=l105 sig_type=std_logic lab=f2_mk}
C {devices/lab_pin.sym} 720 780 0 0 {name=l106 sig_type=std_logic lab=f2_mb}
C {devices/lab_pin.sym} 760 750 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 780 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 780 0 0 {name=M28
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
C {devices/lab_pin.sym} 1080 750 0 1 {name=l109 sig_type=std_logic lab=f2_mk}
C {devices/lab_pin.sym} 1040 780 0 0 {name=l110 sig_type=std_logic lab=f2_mb}
C {devices/lab_pin.sym} 1080 810 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 780 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 780 0 0 {name=M29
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
C {devices/lab_pin.sym} 1400 750 0 1 {name=l113 sig_type=std_logic lab=f2_mk}
C {devices/lab_pin.sym} 1360 780 0 0 {name=l114 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1400 810 0 1 {name=l115 sig_type=std_logic lab=f2_m}
C {devices/lab_pin.sym} 1400 780 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 780 0 0 {name=M30
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 810 0 1 {name=l117 sig_type=std_logic lab=f2_mk}
C {devices/lab_pin.sym} 1680 780 0 0 {name=l118 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l119 sig_type=std_logic lab=f2_m}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 780 0 0 {name=M31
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
C {devices/lab_pin.sym} 2040 750 0 1 {name=l121 sig_type=std_logic lab=f2_mb}
C {devices/lab_pin.sym} 2000 780 0 0 {name=l122 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2040 810 0 1 {name=l123 sig_type=std_logic lab=f2_s}
C {devices/lab_pin.sym} 2040 780 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 780 0 0 {name=M32
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 810 0 1 {name=l125 sig_type=std_logic lab=f2_mb}
C {devices/lab_pin.sym} 2320 780 0 0 {name=l126 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 2360 750 0 1 {name=l127 sig_type=std_logic lab=f2_s}
C {devices/lab_pin.sym} 2360 780 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=M33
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
C {devices/lab_pin.sym} 120 1030 0 1 {name=l129 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l130 sig_type=std_logic lab=f2_s}
C {devices/lab_pin.sym} 120 970 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 1000 0 0 {name=M34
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
C {devices/lab_pin.sym} 440 970 0 1 {name=l133 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l134 sig_type=std_logic lab=f2_s}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 1000 0 0 {name=M35
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 1030 0 1 {name=l137 sig_type=std_logic lab=e2b}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l138 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 760 970 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 1000 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1000 0 0 {name=M36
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
C {devices/lab_pin.sym} 1080 970 0 1 {name=l141 sig_type=std_logic lab=e2b}
C {devices/lab_pin.sym} 1040 1000 0 0 {name=l142 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1080 1030 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 1000 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1000 0 0 {name=M37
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
C {devices/lab_pin.sym} 1400 970 0 1 {name=l145 sig_type=std_logic lab=e2b}
C {devices/lab_pin.sym} 1360 1000 0 0 {name=l146 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 1400 1030 0 1 {name=l147 sig_type=std_logic lab=f2_s}
C {devices/lab_pin.sym} 1400 1000 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1000 0 0 {name=M38
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1030 0 1 {name=l149 sig_type=std_logic lab=e2b}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l150 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1720 970 0 1 {name=l151 sig_type=std_logic lab=f2_s}
C {devices/lab_pin.sym} 1720 1000 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1000 0 0 {name=M39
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
C {devices/lab_pin.sym} 2040 970 0 1 {name=l153 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2000 1000 0 0 {name=l154 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2040 1030 0 1 {name=l155 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 2040 1000 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1000 0 0 {name=M40
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 1030 0 1 {name=l157 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2320 1000 0 0 {name=l158 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 2360 970 0 1 {name=l159 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 2360 1000 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 1220 0 0 {name=M41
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
C {devices/lab_pin.sym} 120 1250 0 1 {name=l161 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 80 1220 0 0 {name=l162 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 120 1190 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1220 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 1220 0 0 {name=M42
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
C {devices/lab_pin.sym} 440 1190 0 1 {name=l165 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 400 1220 0 0 {name=l166 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 440 1250 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1220 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 1220 0 0 {name=M43
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 1250 0 1 {name=l169 sig_type=std_logic lab=lk}
C {devices/lab_pin.sym} 720 1220 0 0 {name=l170 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 760 1190 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 1220 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1220 0 0 {name=M44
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
C {devices/lab_pin.sym} 1080 1190 0 1 {name=l173 sig_type=std_logic lab=lk}
C {devices/lab_pin.sym} 1040 1220 0 0 {name=l174 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 1080 1250 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 1220 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1220 0 0 {name=M45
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
C {devices/lab_pin.sym} 1400 1190 0 1 {name=l177 sig_type=std_logic lab=lk}
C {devices/lab_pin.sym} 1360 1220 0 0 {name=l178 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 1400 1250 0 1 {name=l179 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 1400 1220 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1220 0 0 {name=M46
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1250 0 1 {name=l181 sig_type=std_logic lab=lk}
C {devices/lab_pin.sym} 1680 1220 0 0 {name=l182 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1720 1190 0 1 {name=l183 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 1720 1220 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1220 0 0 {name=M47
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 1250 0 1 {name=l185 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 2000 1220 0 0 {name=l186 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2040 1190 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 1220 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1220 0 0 {name=M48
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 1250 0 1 {name=l189 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 2320 1220 0 0 {name=l190 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 2360 1190 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2360 1220 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1440 0 0 {name=M49
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1410 0 1 {name=l193 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 80 1440 0 0 {name=l194 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 120 1470 0 1 {name=l195 sig_type=std_logic lab=nx1}
C {devices/lab_pin.sym} 120 1440 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1440 0 0 {name=M50
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 1410 0 1 {name=l197 sig_type=std_logic lab=nx1}
C {devices/lab_pin.sym} 400 1440 0 0 {name=l198 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 440 1470 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1440 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 1440 0 0 {name=M51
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
C {devices/lab_pin.sym} 760 1470 0 1 {name=l201 sig_type=std_logic lab=gck}
C {devices/lab_pin.sym} 720 1440 0 0 {name=l202 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 760 1410 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 1440 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1440 0 0 {name=M52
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
C {devices/lab_pin.sym} 1080 1410 0 1 {name=l205 sig_type=std_logic lab=gck}
C {devices/lab_pin.sym} 1040 1440 0 0 {name=l206 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1080 1470 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l208 sig_type=std_logic lab=vss}
