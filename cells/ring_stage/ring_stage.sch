v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -1160 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -1120 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -1080 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -1040 0 0 {name=p5 lab=vsn}
C {devices/ipin.sym} -400 -1000 0 0 {name=p6 lab=vsp}
C {devices/iopin.sym} -400 -960 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -920 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1200 0 0 {name=MSPp
L=0.3
W=32
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l1000 sig_type=std_logic lab=vtp}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l1001 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 20 -1230 0 1 {name=l1002 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l1003 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1200 0 0 {name=MPp
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -1170 0 1 {name=l1004 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l1005 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l1006 sig_type=std_logic lab=vtp}
C {devices/lab_pin.sym} 220 -1200 0 1 {name=l1007 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1200 0 0 {name=MNp
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -1230 0 1 {name=l1008 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 -1200 0 0 {name=l1009 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 -1170 0 1 {name=l1010 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 -1200 0 1 {name=l1011 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1200 0 0 {name=MSNp
L=0.3
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1230 0 1 {name=l1012 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l1013 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 620 -1170 0 1 {name=l1014 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -1200 0 1 {name=l1015 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1200 0 0 {name=MPLp
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1170 0 1 {name=l1016 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 -1200 0 0 {name=l1017 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 -1230 0 1 {name=l1018 sig_type=std_logic lab=vtl}
C {devices/lab_pin.sym} 820 -1200 0 1 {name=l1019 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1200 0 0 {name=MNLp
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -1230 0 1 {name=l1020 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 980 -1200 0 0 {name=l1021 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1020 -1170 0 1 {name=l1022 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 1020 -1200 0 1 {name=l1023 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MSPn
L=0.3
W=32
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l1024 sig_type=std_logic lab=vtn}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l1025 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l1026 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l1027 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1000 0 0 {name=MPn
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l1028 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l1029 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l1030 sig_type=std_logic lab=vtn}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l1031 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1000 0 0 {name=MNn
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -1030 0 1 {name=l1032 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l1033 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 -970 0 1 {name=l1034 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 -1000 0 1 {name=l1035 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1000 0 0 {name=MSNn
L=0.3
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1030 0 1 {name=l1036 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l1037 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 620 -970 0 1 {name=l1038 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -1000 0 1 {name=l1039 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1000 0 0 {name=MPLn
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -970 0 1 {name=l1040 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 780 -1000 0 0 {name=l1041 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 -1030 0 1 {name=l1042 sig_type=std_logic lab=vtl}
C {devices/lab_pin.sym} 820 -1000 0 1 {name=l1043 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1000 0 0 {name=MNLn
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -1030 0 1 {name=l1044 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l1045 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 -970 0 1 {name=l1046 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 1020 -1000 0 1 {name=l1047 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MSPL
L=0.3
W=9.6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l1048 sig_type=std_logic lab=vtl}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l1049 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l1050 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l1051 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -800 0 0 {name=MSNL
L=0.3
W=4.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l1052 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l1053 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l1054 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l1055 sig_type=std_logic lab=vss}
T {ring_stage: pseudo-differential current-starved delay stage of the ring oscillator.
Reference: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang), section 4.3 VCO:
three-stage differential current-controlled ring, each cell with auxiliary cross-coupled inverters.

Topology. Each side is a current-starved inverter and inverts: inp -> outp (MPp, MNp), inn -> outn (MPn, MNn).
The stage is therefore inverting differentially; three stages connected straight (outp to the next inp,
outn to the next inn) close an odd ring on each side. Each side has its own starved rails: vtp/vtn under
MSPp/MSPn (gate vsp) and vbp/vbn over MSNp/MSNn (gate vsn). The auxiliary cross-coupled inverters
MPLp/MNLp (outn -> outp) and MPLn/MNLn (outp -> outn) share a third pair of starved rails vtl/vbl
(MSPL, MSNL, 0.3 of one side's starve width): the latch pulls the complementary nodes apart, sharpens
the zero crossing and holds outp/outn in anti-phase, and its current scales with the band current, so it
never overpowers the main inverter (0.7 of a side's current stays net during the fight).

Currents. vsn and vsp come from the band_array's output diodes (nfet 73.6/1.2, for their flicker).
The starve devices run in triode (their drains vbp, vtp about 0.1 V from the rail on average, touching it
each cycle), so the diodes set their gate drive, not a current ratio. Mean drain current of one side's
MSN, measured in the noise budget's ring deck (tt, 27 C, a 40 ns transient, commit 0fef8a3's cells):
23.7 uA at band 0, VL (373 MHz), 49 uA at band 11, vctrl 0.867 V (800 MHz), 83 uA at band 31, VH (1426 MHz).
Why the starve devices keep their size: the jitter budget puts their flicker at about a fifth of the free
ring's noise, but a larger gate, wider or longer, puts more capacitance on vbp and vtp (in triode the
channel charge sits on the drain), the edges draw from it instead of the starve current, and the ring
leaves starvation (twice W and L ran band 11 at 1441 MHz in place of 800, band 0 at 1293 MHz at a 1:2
copy; L 1.2 um ran band 0 at VL at 959 to 1037 MHz; L 0.6 um re-trimmed to 800 MHz left deep triode and
raised the stage's white noise: see the noise-* failure notes). The ring puts two of these cells side by
side at each position instead (cells/ring.spice): twice the width with the drawn cell unchanged.
Currents above are one cell's.

Sizes and what they serve.
MSN 16/0.3 (nf=4), MSP 32/0.3 (nf=8): these devices set the frequency, so they take twice the minimum
length against flicker and mirror error (no more: see Currents); the width lets 0.6 mA flow with 0.2 to 0.3 V of drain headroom,
which is what band 31 needs for 1.8 GHz; PMOS twice the NMOS width for equal rise and fall slopes.
MN 3/0.15, MP 6/0.15 (nf=2): minimum length because the switches set the intrinsic delay (about 40 ps a
stage) that bends f(I) at the top band; widths keep the switch drop small against the starve device at
0.6 mA while each node's gate load stays near 9 fF, below the 15 fF output load. PMOS twice NMOS.
MNL 1.5/0.15, MPL 3/0.15: half the switch, enough positive feedback for anti-phase and steep edges.
MSNL 4.8/0.3, MSPL 9.6/0.3 (nf=2): 0.3 of a side, so the latch current follows the band current.
Bodies: NMOS to vss, PMOS to vdd.} -400 -500 0 0 0.3 0.3 {}
