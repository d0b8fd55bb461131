v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=inp dir=in}
L 4 -80 -50 -60 -50 {}
T {inp} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inn dir=in}
L 4 -80 -30 -60 -30 {}
T {inn} -55 -36 0 0 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=out dir=out}
L 4 80 -50 60 -50 {}
T {out} 55 -56 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=outb dir=out}
L 4 80 -30 60 -30 {}
T {outb} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vdd dir=inout}
L 4 80 -10 60 -10 {}
T {vdd} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout}
L 4 80 10 60 10 {}
T {vss} 55 4 0 1 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
