* drivers: what the benches feed the IP's control and clock inputs through. Not part of the IP.
* drv: two kit inverters (non-inverting), the size of a small logic gate's output, so that a bench's
* control levels and clocks arrive with real edges and a real output resistance (about 1.5 kohm up,
* 1 kohm down) rather than from an ideal source.
.subckt drv in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends drv
