v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=in}
L 4 -80 -60 -60 -60 {}
T {inp} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=in}
L 4 -80 -40 -60 -40 {}
T {inn} -55 -46 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=outp dir=out}
L 4 80 -60 60 -60 {}
T {outp} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=outn dir=out}
L 4 80 -40 60 -40 {}
T {outn} 55 -46 0 1 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=en dir=in}
L 4 -80 -20 -60 -20 {}
T {en} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vdd dir=inout}
L 4 80 -20 60 -20 {}
T {vdd} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vss dir=inout}
L 4 80 0 60 0 {}
T {vss} 55 -6 0 1 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
