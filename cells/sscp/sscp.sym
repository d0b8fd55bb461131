v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -120 80 -120 80 120 -80 120 -80 -120 {}
T {@symname} -40 -140 0 0 0.3 0.3 {}
T {@name} -40 125 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vsp dir=in}
T {vsp} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -67 -80 -67 {}
B 5 -102.5 -69.5 -97.5 -64.5 {name=vsn dir=in}
T {vsn} -75 -73 0 0 0.2 0.2 {}
L 4 -100 -34 -80 -34 {}
B 5 -102.5 -36.5 -97.5 -31.5 {name=pul dir=in}
T {pul} -75 -40 0 0 0.2 0.2 {}
L 4 -100 -1 -80 -1 {}
B 5 -102.5 -3.5 -97.5 1.5 {name=pulb dir=in}
T {pulb} -75 -7 0 0 0.2 0.2 {}
L 4 -100 32 -80 32 {}
B 5 -102.5 29.5 -97.5 34.5 {name=en dir=in}
T {en} -75 26 0 0 0.2 0.2 {}
L 4 -100 65 -80 65 {}
B 5 -102.5 62.5 -97.5 67.5 {name=ib dir=in}
T {ib} -75 59 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
T {out} 75 -6 0 1 0.2 0.2 {}
L 4 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
T {vdd} 5 -115 0 0 0.2 0.2 {}
L 4 0 140 0 120 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {vss} 5 100 0 0 0.2 0.2 {}
