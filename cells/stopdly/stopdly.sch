v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stopdly: the ring enable's slow fall. The logic's ring_en (a) reaches the ring and isobuf (y) at once when it
rises and some 8 to 18 ns late when it falls, so that when pgood falls with the output gate open (the logic clears
gate_en, ring_en and bias_en on the same instant, asynchronously) the gate's retiming (two flip-flops on ck's falling
edge, then its latch: closed within 2.5 ns at 500 MHz) has closed before the ring stops. With the ring stopped at once,
the ring froze with ck high and the gate's latch open (clk_out held high) or slowed through a pulse (a pulse stretched to
1.1 to 1.6 half periods) at tt, ss_hot and ff_cold (docs/failures/pgood-fall-with-the-gate-open.md). The logic cannot
hold ring_en itself: a register that pgood's fall does not clear powers up unknown for two clock edges.
Topology: a -> MP1 / MN1 inverter whose pull-up runs through R1 into C1 (n1): n1 falls through MN1 in about 0.2 ns
when a rises, and rises through R1 C1 (tau 14.5 ns at tt) when a falls -> MP2 / MN2 (n2, a minimum inverter: its slow
input edge crosses once a stop, some microamps for some nanoseconds) -> MP3 / MN3 and MP4 / MN4, a buffer that squares
the edge and drives the ring's two band_array enables and isobuf's (with the core's wire estimate).
Sizes: R1 res_high_po_0p35 L = 70 (70.6 kohm at tt, 27 C: 0.35 um wide, the kit's narrowest, for the fewest squares);
C1 cap_mim_m3_1 10 x 10 um (206 fF at tt: tau 14.5 ns); MN1 W = 1 discharges C1 in 0.2 ns (the rise: the ring's start, t_ring,
takes 0.1 to 0.2 us on top); MP1 W = 1 in series with R1 (its on-resistance a few percent of R1); MP2 / MN2 0.84 / 0.42;
MP3 / MN3 1.68 / 0.84 and MP4 / MN4 3.36 / 1.68 (a fanout of four).
Fall delay a to y, 60 fF load, by hand (ngspice on the corner headers that a model bench run wrote: the kit's models, vdd and temperature, 2026-12-22):
11.3 / 16.8 / 7.9 ns at tt / ss_hot / ff_cold (8.5 / 12.5 / 5.9 ns with R1 L = 50); rise delay 0.79 / 1.10 / 0.58 ns. In the ring's own
deck at 500 and 800 MHz with ring_en, gate_en and bias_en stepped down together at four phases of ck, every gck pulse
came whole and gck ended low at the three corners (24 runs). The block benches measure its fall delay with the ring's
load at each corner (t_stop, the ring stop deck). Static current: none but leakage (a at either rail).} 0 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -40 0 0 {name=p1 lab=a}
C {devices/opin.sym} 120 -40 0 0 {name=p2 lab=y}
C {devices/iopin.sym} 240 -40 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 360 -40 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MP1
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 130 0 1 {name=l1 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 120 70 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 220 0 0 {name=R1 L=70 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 190 0 1 {name=l5 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 120 250 0 1 {name=l6 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 100 220 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 340 0 0 {name=MN1
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 310 0 1 {name=l8 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 80 340 0 0 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 120 370 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 340 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 1 {name=l12 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 300 330 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MP2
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
C {devices/lab_pin.sym} 520 130 0 1 {name=l14 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 480 100 0 0 {name=l15 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 70 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 100 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MN2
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
C {devices/lab_pin.sym} 520 270 0 1 {name=l18 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 480 300 0 0 {name=l19 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 330 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 300 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MP3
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
C {devices/lab_pin.sym} 720 130 0 1 {name=l22 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 680 100 0 0 {name=l23 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 720 70 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 100 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MN3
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
C {devices/lab_pin.sym} 720 270 0 1 {name=l26 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 680 300 0 0 {name=l27 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 720 330 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 300 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MP4
L=0.15
W=3.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 130 0 1 {name=l30 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 880 100 0 0 {name=l31 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 920 70 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 100 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MN4
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 270 0 1 {name=l34 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 880 300 0 0 {name=l35 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 920 330 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l37 sig_type=std_logic lab=vss}
