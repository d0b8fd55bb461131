v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=in dir=in}
L 4 -80 -30 -60 -30 {}
T {in} -55 -36 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=out dir=out}
L 4 80 -30 60 -30 {}
T {out} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vdd dir=inout}
L 4 80 -10 60 -10 {}
T {vdd} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout}
L 4 80 10 60 10 {}
T {vss} 55 4 0 1 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
