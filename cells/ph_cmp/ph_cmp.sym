v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 60 80 60 {}
L 4 -80 -40 -80 60 {}
L 4 80 -40 80 60 {}
T {@symname} 0 -70 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 65 0 0 0.25 0.25 {hcenter=true}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
L 7 -100 -20 -80 -20 {}
T {inp} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
L 7 -100 0 -80 0 {}
T {inn} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ck dir=in}
L 7 -100 20 -80 20 {}
T {ck} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=out}
L 7 80 -20 100 -20 {}
T {out} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
L 7 80 0 100 0 {}
T {vdd} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 7 80 20 100 20 {}
T {vss} 75 14 0 1 0.2 0.2 {}
