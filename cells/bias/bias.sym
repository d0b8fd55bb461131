v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
T {en} -55 -6 0 0 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=ib1 dir=out}
T {ib1} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=ib2 dir=out}
T {ib2} 55 34 0 1 0.2 0.2 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=ib3 dir=out}
T {ib3} 55 54 0 1 0.2 0.2 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=vdd dir=inout}
T {vdd} 55 74 0 1 0.2 0.2 {}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=vss dir=inout}
T {vss} 55 94 0 1 0.2 0.2 {}
T {@symname} 0 125 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -38 0 0 0.2 0.2 {hcenter=true}
