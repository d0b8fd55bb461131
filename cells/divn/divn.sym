v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 70 80 70 {}
L 4 -80 -50 -80 70 {}
L 4 80 -50 80 70 {}
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 75 0 0 0.25 0.25 {hcenter=true}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ck dir=in}
L 7 -100 -30 -80 -30 {}
T {ck} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ndiv1 dir=in}
L 7 -100 -10 -80 -10 {}
T {ndiv1} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ndiv0 dir=in}
L 7 -100 10 -80 10 {}
T {ndiv0} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=rstb dir=in}
L 7 -100 30 -80 30 {}
T {rstb} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=swal dir=in}
L 7 -100 50 -80 50 {}
T {swal} -75 44 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=out dir=out}
L 7 80 -30 100 -30 {}
T {out} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vdd dir=inout}
L 7 80 -10 100 -10 {}
T {vdd} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vss dir=inout}
L 7 80 10 100 10 {}
T {vss} 75 4 0 1 0.2 0.2 {}
