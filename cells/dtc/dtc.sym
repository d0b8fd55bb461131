v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -150 60 -150 {}
L 4 -60 150 60 150 {}
L 4 -60 -150 -60 150 {}
L 4 60 -150 60 150 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=in dir=in}
L 4 -80 -130 -60 -130 {}
T {in} -55 -136 0 0 0.2 0.2 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=code11 dir=in}
L 4 -80 -110 -60 -110 {}
T {code11} -55 -116 0 0 0.2 0.2 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=code10 dir=in}
L 4 -80 -90 -60 -90 {}
T {code10} -55 -96 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=code9 dir=in}
L 4 -80 -70 -60 -70 {}
T {code9} -55 -76 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=code8 dir=in}
L 4 -80 -50 -60 -50 {}
T {code8} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=code7 dir=in}
L 4 -80 -30 -60 -30 {}
T {code7} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=code6 dir=in}
L 4 -80 -10 -60 -10 {}
T {code6} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=code5 dir=in}
L 4 -80 10 -60 10 {}
T {code5} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=code4 dir=in}
L 4 -80 30 -60 30 {}
T {code4} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=code3 dir=in}
L 4 -80 50 -60 50 {}
T {code3} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=code2 dir=in}
L 4 -80 70 -60 70 {}
T {code2} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=code1 dir=in}
L 4 -80 90 -60 90 {}
T {code1} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=code0 dir=in}
L 4 -80 110 -60 110 {}
T {code0} -55 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=en dir=in}
L 4 -80 130 -60 130 {}
T {en} -55 124 0 0 0.2 0.2 {}
B 5 77.5 -132.5 82.5 -127.5 {name=out dir=out}
L 4 80 -130 60 -130 {}
T {out} 55 -136 0 1 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=vdd dir=inout}
L 4 80 110 60 110 {}
T {vdd} 55 104 0 1 0.2 0.2 {}
B 5 77.5 127.5 82.5 132.5 {name=vss dir=inout}
L 4 80 130 60 130 {}
T {vss} 55 124 0 1 0.2 0.2 {}
T {@symname} 0 -170 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 155 0 0 0.2 0.2 {hcenter=true}
