v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fll_cp: the small charge pump of the frequency-locked auxiliary loop.
Reference: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang), sections 3.3
(Frequency-Locked Loop) and 4.5 (CP in FLL): a plain switched UP/DN pump behind the dead-zone PFD;
its gain only has to pull the ring into the sub-sampling loop's capture range, but it also sets how
fast the helper's phase loop settles outside its dead zone (see Helper current below).

Topology. ib: 20 uA from the bias block's PMOS mirror into the diode MNDIO (two units W 3.00 / L 2.00 um).
MNSNK (four units) sinks I_dn = 40 uA (ratio 4:2). MNPB (one unit) feeds 10 uA to the PMOS diode MPDIO,
and MPSRC (four units of MPDIO's size, W 8.00 / L 2.00 um) sources I_up = 40 uA. Each mirror's output
units run at the current density of its diode, so the overdrive and headroom are those of 10 uA. Switches MPSW (W 1.68 / L 0.3) and
MNSW (W 0.84 / L 0.3) sit between the mirrors and out; near the top (bottom) of the out range the
NMOS (PMOS) switch works as a cascode and holds its mirror's drain away from out, which keeps
I_up and I_dn within 10 percent over out = 0.5 to 1.3 V (tt; at ss, 1.71 V, 125 C I_up falls to
31 uA at out = 1.3 V, above that supply's VH).
Helper current. 40 uA, four times the first cut's 10 uA. Outside the dead zone the helper is a
charge-pump phase loop on the divided clock: wn = sqrt(I / Tref x Kvco / f / (C1 + C2)) and
zeta = wn R1 C1 / 2. With 10 uA (tt, 186.9 MHz/V at 800 MHz) zeta was 0.21 and its 2 % settling about
4 us, most of the cold start's 5 us; 40 uA doubles both wn and zeta (0.42), about 1 us. It also
shrinks the band just outside the dead zone where the helper's charge I x (|dt| - DZ) is smaller
than the sub-sampling pumps' 10 to 12 fC a period and a false lock can hold: from about 1 ns to 0.3 ns.
Current steering: while up is low, MPDM (gate upgb) steers I_up to vss; while dn is low, MNDM
(gate dnbi) steers I_dn from vdd. The mirrors never stop, so their gates are not kicked, and their
drain nodes rest near 1 V (a threshold from the dump rail) instead of at the rails: the charge
shared into out at each switch-on is only the drain-node capacitance times the small step.
The pump then draws 90 uA from vdd while enabled (PMOS diode branch, I_up, I_dn), whether it pumps
or not, besides the 20 uA of ib. Unit check at tt (5 ns pulses into out held at 0.5, 0.9, 1.3 V; ib 20 uA): I_up 38.4, 38.3, 36.3 uA,
I_dn 38.6, 39.6, 39.7 uA; ss, 1.71 V, 125 C: I_up 38.2, 37.8, 30.7 uA, I_dn 37.8, 39.3, 39.4 uA;
ff, 1.89 V, -40 C: I_up 38.6, 38.6, 38.1 uA, I_dn 38.7, 39.8, 39.9 uA.
Sizes. Mirrors: L = 2.00 um for output resistance (current matching over the out range) and for
mirror matching; W set for an overdrive near 0.25 V (bench, 27 C) so the mirrors stay saturated with
0.5 V of headroom. Switches: short and narrow, so the channel charge dumped into out at each edge is
a small fraction of the 40 fC of a 1 ns pulse; L 0.3 um instead of 0.15 um cuts the off-state
leakage at 125 C.
Logic. upg = NAND2(up, en) drives the PMOS switch, dng = NAND2(dn, en) inverted drives the NMOS
switch: en low opens both switches. en low also pulls the NMOS mirror gate (ib) to vss (MNEN) and
the PMOS mirror gate to vdd (MPEN), so no current flows whatever the bias does.} -1400 -1600 0 0 0.25 0.25 {}
C {devices/ipin.sym} -1600 -1600 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -1600 -1560 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -1600 -1520 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -1600 -1480 0 0 {name=p4 lab=ib}
C {devices/opin.sym} -1600 -1440 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -1600 -1400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -1600 -1360 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNDIO
L=2
W=3
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNSNK
L=2
W=3
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNPB
L=2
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
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPDIO
L=2
W=8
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
C {devices/lab_pin.sym} 800 30 0 1 {name=l13 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPSRC
L=2
W=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l17 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPSW
L=0.3
W=1.68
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
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=upg}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l23 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MNSW
L=0.3
W=0.84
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
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=dng}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l27 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=MPDM
L=0.3
W=1.68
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
C {devices/lab_pin.sym} 1840 30 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=upgb}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l31 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MNDM
L=0.3
W=0.84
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
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l34 sig_type=std_logic lab=dnbi}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l35 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 0 0 0 {name=MNEN
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2360 -30 0 1 {name=l37 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l38 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2360 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 0 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 180 0 0 {name=MPEN
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 20 210 0 1 {name=l41 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 180 0 0 {name=l42 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 150 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 180 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 180 0 0 {name=MP1
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 280 210 0 1 {name=l45 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 240 180 0 0 {name=l46 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 280 150 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 180 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 180 0 0 {name=MN2
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 540 150 0 1 {name=l49 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 500 180 0 0 {name=l50 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 540 210 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 180 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 180 0 0 {name=MP4
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 800 210 0 1 {name=l53 sig_type=std_logic lab=upg}
C {devices/lab_pin.sym} 760 180 0 0 {name=l54 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 800 150 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 180 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 180 0 0 {name=MP5
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1060 210 0 1 {name=l57 sig_type=std_logic lab=upg}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l58 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1060 150 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 180 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 180 0 0 {name=MN6
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1320 150 0 1 {name=l61 sig_type=std_logic lab=upg}
C {devices/lab_pin.sym} 1280 180 0 0 {name=l62 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1320 210 0 1 {name=l63 sig_type=std_logic lab=x_3_upg}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 180 0 0 {name=MN7
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1580 150 0 1 {name=l65 sig_type=std_logic lab=x_3_upg}
C {devices/lab_pin.sym} 1540 180 0 0 {name=l66 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1580 210 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 180 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 180 0 0 {name=MP8
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1840 210 0 1 {name=l69 sig_type=std_logic lab=upgb}
C {devices/lab_pin.sym} 1800 180 0 0 {name=l70 sig_type=std_logic lab=upg}
C {devices/lab_pin.sym} 1840 150 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 180 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 180 0 0 {name=MN9
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2100 150 0 1 {name=l73 sig_type=std_logic lab=upgb}
C {devices/lab_pin.sym} 2060 180 0 0 {name=l74 sig_type=std_logic lab=upg}
C {devices/lab_pin.sym} 2100 210 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 180 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 180 0 0 {name=MP11
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2360 210 0 1 {name=l77 sig_type=std_logic lab=dnbi}
C {devices/lab_pin.sym} 2320 180 0 0 {name=l78 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2360 150 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2360 180 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MP12
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 20 390 0 1 {name=l81 sig_type=std_logic lab=dnbi}
C {devices/lab_pin.sym} -20 360 0 0 {name=l82 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 330 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 360 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 360 0 0 {name=MN13
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 280 330 0 1 {name=l85 sig_type=std_logic lab=dnbi}
C {devices/lab_pin.sym} 240 360 0 0 {name=l86 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 280 390 0 1 {name=l87 sig_type=std_logic lab=x_10_dnbi}
C {devices/lab_pin.sym} 280 360 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 360 0 0 {name=MN14
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 540 330 0 1 {name=l89 sig_type=std_logic lab=x_10_dnbi}
C {devices/lab_pin.sym} 500 360 0 0 {name=l90 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 540 390 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 360 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 360 0 0 {name=MP15
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 800 390 0 1 {name=l93 sig_type=std_logic lab=dng}
C {devices/lab_pin.sym} 760 360 0 0 {name=l94 sig_type=std_logic lab=dnbi}
C {devices/lab_pin.sym} 800 330 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 360 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 360 0 0 {name=MN16
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1060 330 0 1 {name=l97 sig_type=std_logic lab=dng}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l98 sig_type=std_logic lab=dnbi}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l100 sig_type=std_logic lab=vss}
