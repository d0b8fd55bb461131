* ring_cells_stub.spice: a stand-in for the sign-off's netlist in the loop bench's deck tests: a
* ring_stage and a band_array of the real cells' ports with one device each, from which sim/ringnet.py
* writes the merged ring (the decks are compared as text and never simulated)
.subckt ring_stage inp inn outp outn vsn vsp vdd vss
X0 outp inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1
.ends ring_stage
.subckt band_array vctrl band4 band3 band2 band1 band0 dlsb en vsn vsp vdd vss
X0 vsn vctrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1
.ends band_array
