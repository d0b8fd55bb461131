* bands bench test input, written here: a stage with the ring_stage's starve devices (their gates on
* vsn and vsp), one device split over a continuation line, and other devices that are not loads.
.subckt ring_stage inp inn outp outn vsn vsp vdd vss
XMSPp vtp vsp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=32 nf=8 m=1
XMPp outp inp vtp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 m=1
XMSNp vbp vsn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=16
+ nf=4 m=1
XMSPn vtn vsp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=32 nf=8 m=1
XMSNn vbn vsn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=16 nf=4 m=1
XMSPL vtl vsp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=9.6 nf=2 m=1
XMSNL vbl vsn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=4.8 nf=1 m=1
XMNLn outn outp vbl vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=1
.ends
