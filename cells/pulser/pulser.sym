v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 120 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ref dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=pw1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=pw0 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=smp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=smpb dir=out}
B 5 97.5 37.5 102.5 42.5 {name=pul dir=out}
B 5 97.5 57.5 102.5 62.5 {name=pulb dir=out}
B 5 97.5 77.5 102.5 82.5 {name=vdd dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
L 4 -100 0 -80 0 {}
T {ref} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {en} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {pw1} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {pw0} -75 54 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {smp} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {smpb} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {pul} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {pulb} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {vdd} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
T {vss} 75 94 0 1 0.2 0.2 {}
T {pulser} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
