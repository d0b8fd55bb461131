* merge_parallel test input: written here, a made-up leaf with fingers drawn both ways
.subckt leaf a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.3
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.3
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58
+ as=0.58 ps=4.29 w=4 l=0.3
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X4 a vdd b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.3
X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=785.5 ps=5.87164k w=4 l=2
X6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X7 a b sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X8 n1 b vss sky130_fd_pr__res_high_po_1p41 l=21.25
Cw0 a b 4.5e-15
.ends leaf
