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
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vl dir=in}
T {vl} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vh dir=in}
T {vh} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vt_lo dir=in}
T {vt_lo} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vt_hi dir=in}
T {vt_hi} -55 54 0 0 0.2 0.2 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=vctrl dir=inout}
T {vctrl} 55 74 0 1 0.2 0.2 {}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=vdd dir=inout}
T {vdd} 55 94 0 1 0.2 0.2 {}
L 4 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=vss dir=inout}
T {vss} 55 114 0 1 0.2 0.2 {}
T {@symname} 0 145 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -38 0 0 0.2 0.2 {hcenter=true}
