v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 160 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vctrl dir=in}
L 4 -100 0 -80 0 {}
T {vctrl} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=band4 dir=in}
L 4 -100 20 -80 20 {}
T {band4} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=band3 dir=in}
L 4 -100 40 -80 40 {}
T {band3} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=band2 dir=in}
L 4 -100 60 -80 60 {}
T {band2} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=band1 dir=in}
L 4 -100 80 -80 80 {}
T {band1} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=band0 dir=in}
L 4 -100 100 -80 100 {}
T {band0} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=dlsb dir=in}
L 4 -100 120 -80 120 {}
T {dlsb} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=en dir=in}
L 4 -100 140 -80 140 {}
T {en} -75 134 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vsn dir=out}
L 4 80 0 100 0 {}
T {vsn} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vsp dir=out}
L 4 80 20 100 20 {}
T {vsp} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 4 80 40 100 40 {}
T {vdd} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 4 80 60 100 60 {}
T {vss} 75 54 0 1 0.2 0.2 {}
T {@symname} 0 170 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}
