* bands bench test input, written here: a stage whose starve devices are missing on vsn.
.subckt ring_stage inp inn outp outn vsn vsp vdd vss
XMSPp vtp vsp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=32 nf=8 m=1
XMSPn vtn vsp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=32 nf=8 m=1
XMSPL vtl vsp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=9.6 nf=2 m=1
XMPp outp inp vtp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 m=1
.ends
