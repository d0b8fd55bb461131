v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1200 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -400 -1160 0 0 {name=p2 lab=band4}
C {devices/ipin.sym} -400 -1120 0 0 {name=p3 lab=band3}
C {devices/ipin.sym} -400 -1080 0 0 {name=p4 lab=band2}
C {devices/ipin.sym} -400 -1040 0 0 {name=p5 lab=band1}
C {devices/ipin.sym} -400 -1000 0 0 {name=p6 lab=band0}
C {devices/ipin.sym} -400 -960 0 0 {name=p7 lab=dlsb}
C {devices/ipin.sym} -400 -920 0 0 {name=p8 lab=en}
C {devices/opin.sym} -400 -880 0 0 {name=p9 lab=vsn}
C {devices/opin.sym} -400 -840 0 0 {name=p10 lab=vsp}
C {devices/iopin.sym} -400 -800 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 -760 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1200 0 0 {name=MIP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l1000 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l1001 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -1230 0 1 {name=l1002 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l1003 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1200 0 0 {name=MIN
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l1004 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l1005 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -1170 0 1 {name=l1006 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -1200 0 1 {name=l1007 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -1200 0 0 {name=MR1
L=2
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -1230 0 1 {name=l1008 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 380 -1200 0 0 {name=l1009 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 -1170 0 1 {name=l1010 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -1200 0 1 {name=l1011 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -1200 0 0 {name=MR2
L=0.5
W=20
nf=4
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1230 0 1 {name=l1012 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l1013 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 620 -1170 0 1 {name=l1014 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 -1200 0 1 {name=l1015 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 -1200 0 0 {name=RREF
L=44.6
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 800 -1230 0 0 {name=l1016 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 800 -1170 0 0 {name=l1017 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -1200 0 0 {name=l1018 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1200 0 0 {name=MREF
L=2
W=4
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -1170 0 1 {name=l1019 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 980 -1200 0 0 {name=l1020 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 1020 -1230 0 1 {name=l1021 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -1200 0 1 {name=l1022 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1000 0 0 {name=MR4
L=2
W=4
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l1023 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l1024 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l1025 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l1026 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1000 0 0 {name=CPR model=cap_mim_m3_1 W=28.3 L=28.3 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 200 -1030 0 0 {name=l1027 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -970 0 0 {name=l1028 sig_type=std_logic lab=pr}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1000 0 0 {name=MRPU
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -970 0 1 {name=l1029 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l1030 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 -1030 0 1 {name=l1031 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -1000 0 1 {name=l1032 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1000 0 0 {name=MXD
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1030 0 1 {name=l1033 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l1034 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 -970 0 1 {name=l1035 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -1000 0 1 {name=l1036 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1000 0 0 {name=MYD
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1030 0 1 {name=l1037 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 780 -1000 0 0 {name=l1038 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 820 -970 0 1 {name=l1039 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -1000 0 1 {name=l1040 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1000 0 0 {name=MSU
L=4
W=0.42
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -1030 0 1 {name=l1041 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l1042 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1020 -970 0 1 {name=l1043 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -1000 0 1 {name=l1044 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MSP
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l1045 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l1046 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l1047 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l1048 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -800 0 0 {name=MSN
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l1049 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l1050 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l1051 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l1052 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -800 0 0 {name=MSD
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l1053 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l1054 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l1055 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l1056 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -800 0 0 {name=MBASE
L=2
W=4
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l1057 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l1058 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l1059 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l1060 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -800 0 0 {name=MDN
L=1.2
W=73.6
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -830 0 1 {name=l1061 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l1062 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 820 -770 0 1 {name=l1063 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -800 0 1 {name=l1064 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -800 0 0 {name=MDM
L=1.2
W=73.6
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -830 0 1 {name=l1065 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l1066 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 1020 -770 0 1 {name=l1067 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -800 0 1 {name=l1068 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MDP
L=0.3
W=64
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l1069 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l1070 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1071 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l1072 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -600 0 0 {name=CFN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l1073 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 200 -570 0 0 {name=l1074 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -600 0 0 {name=CFP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l1075 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l1076 sig_type=std_logic lab=vsp}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=MVSNPD
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l1077 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l1078 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l1079 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l1080 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MVSPPU
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l1081 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l1082 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l1083 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l1084 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -600 0 0 {name=MV
L=0.5
W=8
nf=2
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l1085 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l1086 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l1087 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l1088 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -400 0 0 {name=RV
L=42.5
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1089 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l1090 sig_type=std_logic lab=nv}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1091 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MVEN
L=0.15
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l1092 sig_type=std_logic lab=nv}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l1093 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l1094 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l1095 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MPV
L=1
W=2
nf=1
mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l1096 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l1097 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l1098 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l1099 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPVPU
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l1100 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l1101 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l1102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l1103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MT0
L=1
W=2
nf=1
mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l1104 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l1105 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l1106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l1107 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MT4
L=1
W=2
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1108 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1109 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l1111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MTS4
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l1112 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l1113 sig_type=std_logic lab=nb4}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1114 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l1115 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MTD4
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l1116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l1117 sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l1118 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l1119 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MT3
L=1
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l1120 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l1121 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l1122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l1123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MTS3
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l1124 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l1125 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l1126 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l1127 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MTD3
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l1128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l1129 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l1130 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l1131 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI4P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1132 sig_type=std_logic lab=nb4}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1133 sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1135 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MI4N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1136 sig_type=std_logic lab=nb4}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1137 sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l1139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MCB4
L=2
W=4
nf=1
mult=128
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l1140 sig_type=std_logic lab=db4}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1141 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l1142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l1143 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MSB4
L=0.15
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l1144 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l1145 sig_type=std_logic lab=nb4}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l1146 sig_type=std_logic lab=db4}
C {devices/lab_pin.sym} 620 0 0 1 {name=l1147 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MDB4
L=0.15
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 1 {name=l1148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l1149 sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l1150 sig_type=std_logic lab=db4}
C {devices/lab_pin.sym} 820 0 0 1 {name=l1151 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MI3P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1152 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1153 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l1155 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MI3N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1156 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 180 200 0 0 {name=l1157 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 220 230 0 1 {name=l1158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l1159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MCB3
L=2
W=4
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 230 0 1 {name=l1160 sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 380 200 0 0 {name=l1161 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 420 170 0 1 {name=l1162 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 200 0 1 {name=l1163 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MSB3
L=0.15
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 230 0 1 {name=l1164 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 580 200 0 0 {name=l1165 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 620 170 0 1 {name=l1166 sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 620 200 0 1 {name=l1167 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MDB3
L=0.15
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 230 0 1 {name=l1168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 200 0 0 {name=l1169 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 820 170 0 1 {name=l1170 sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 820 200 0 1 {name=l1171 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MI2P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 1 {name=l1172 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1173 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1174 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l1175 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MI2N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 1 {name=l1176 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 180 400 0 0 {name=l1177 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 220 430 0 1 {name=l1178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=l1179 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MCB2
L=2
W=4
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 430 0 1 {name=l1180 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l1181 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 420 370 0 1 {name=l1182 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 400 0 1 {name=l1183 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MSB2
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 430 0 1 {name=l1184 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 580 400 0 0 {name=l1185 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 620 370 0 1 {name=l1186 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 620 400 0 1 {name=l1187 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MDB2
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 430 0 1 {name=l1188 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 400 0 0 {name=l1189 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 820 370 0 1 {name=l1190 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 820 400 0 1 {name=l1191 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MI1P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 0 1 {name=l1192 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l1193 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l1194 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l1195 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MI1N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 570 0 1 {name=l1196 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l1197 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 220 630 0 1 {name=l1198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 600 0 1 {name=l1199 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MCB1
L=2
W=4
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 630 0 1 {name=l1200 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l1201 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 420 570 0 1 {name=l1202 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 600 0 1 {name=l1203 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MSB1
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 630 0 1 {name=l1204 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 580 600 0 0 {name=l1205 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 620 570 0 1 {name=l1206 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 620 600 0 1 {name=l1207 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MDB1
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 630 0 1 {name=l1208 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 600 0 0 {name=l1209 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 820 570 0 1 {name=l1210 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 820 600 0 1 {name=l1211 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MI0P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 830 0 1 {name=l1212 sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} -20 800 0 0 {name=l1213 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l1214 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l1215 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MI0N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 770 0 1 {name=l1216 sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} 180 800 0 0 {name=l1217 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 220 830 0 1 {name=l1218 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 800 0 1 {name=l1219 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MCB0
L=2
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 830 0 1 {name=l1220 sig_type=std_logic lab=db0}
C {devices/lab_pin.sym} 380 800 0 0 {name=l1221 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 420 770 0 1 {name=l1222 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 800 0 1 {name=l1223 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MSB0
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 830 0 1 {name=l1224 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 580 800 0 0 {name=l1225 sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} 620 770 0 1 {name=l1226 sig_type=std_logic lab=db0}
C {devices/lab_pin.sym} 620 800 0 1 {name=l1227 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MDB0
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 830 0 1 {name=l1228 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 800 0 0 {name=l1229 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 820 770 0 1 {name=l1230 sig_type=std_logic lab=db0}
C {devices/lab_pin.sym} 820 800 0 1 {name=l1231 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MIDP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l1232 sig_type=std_logic lab=ndl}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l1233 sig_type=std_logic lab=dlsb}
C {devices/lab_pin.sym} 20 970 0 1 {name=l1234 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l1235 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MIDN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 970 0 1 {name=l1236 sig_type=std_logic lab=ndl}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l1237 sig_type=std_logic lab=dlsb}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l1238 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l1239 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MCBD
L=2
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l1240 sig_type=std_logic lab=dbd}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l1241 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 420 970 0 1 {name=l1242 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l1243 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MSBD
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l1244 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l1245 sig_type=std_logic lab=ndl}
C {devices/lab_pin.sym} 620 970 0 1 {name=l1246 sig_type=std_logic lab=dbd}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l1247 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MDBD
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l1248 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l1249 sig_type=std_logic lab=dlsb}
C {devices/lab_pin.sym} 820 970 0 1 {name=l1250 sig_type=std_logic lab=dbd}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l1251 sig_type=std_logic lab=vdd}
T {band_array: 5-bit binary band current array, dummy LSB cell, base current, the source-degenerated V-to-I
of vctrl and the array's own supply-independent reference; the total current sets vsn and vsp for the three
ring stages. Reference: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang), section
4.3 VCO (band currents, V2I with a degeneration resistor, gain trim from the coarse code) and section 3.5.2
Proposed AFC Architecture (the dummy LSB cell: band m with dlsb = 1 equals band m+1 without a carry).

Scale, for the ring's flicker noise. Every device that carries the array's current is 8 slices of the
first cut's device, at the first cut's current density: mult 8 times (MR1, MR2, MREF, MR4, MSU, MBASE,
the band cells, their switches, MV, MVEN, MPV, MT0, MT3, MT4 and the trim switches), the output diodes
8 times as wide (MDN and MDM 32/0.3 then, long since: see Output diodes; MDP 64/0.3), RREF and RV 1/8 of their resistance (res_high_po_1p41,
L = 44.6 and 42.5 um, 10.6 and 10.1 kOhm at tt), CPR 8 times its area. The ring's starve devices are not
scaled, so the diodes run 8 times the current and the copy to each stage side was 1:2 (MDN : MSN 32 : 16)
instead of 1:4, with the same starve current: the flicker of MDN and MDM, which set the jitter budget
(74 and 14 percent of the free ring's noise at 1 MHz before), is 8 times smaller relative to the
current (8 times the gate area at the same density), and vsn's and vsp's poles are 8 times the diodes'
gm faster. The array's current is 8 times: at the 800 MHz lock point about 0.36 mA in MDN and again in
MDP, about 1.1 mA more from vdd than the first cut (2 mW; the power row leaves about 9 mW). Unit currents
and the sizes below are per slice (the first cut's), unless a line says otherwise.

Reference, a self-biased Vgs/R source, no ib pin. MR1 (nfet_lvt 2/2) holds its own gate x at its Vgs; the
follower MR2 (nfet_lvt 20/0.5, gate y = MR1's drain) drives x into RREF (res_high_po_0p35, L = 84 um, about
83 kOhm), so I_R = Vgs(MR1) / RREF = 8.4 uA at tt, 27 C. MR2's current comes through the PMOS diode MREF
(4 units) whose gate line pr feeds every mirror; MR4 (4 units) feeds MR1. The loop is negative: x up, MR1
sinks more, y falls, MR2 passes less. No current of the loop is set by vdd: the supply reaches it only
through the mirrors' output conductance (L = 2 um units). MR1 runs near its zero-temperature-coefficient
point (4 uA/um of width): Vgs 0.725 V at -40 C, 0.684 V at 125 C, which with RREF's positive coefficient
keeps the unit current within 2.21 to 2.00 uA from -40 to 125 C at tt (the ring at a fixed current runs 3 to 9
percent faster hot, so its frequency moves little). Over the resistor corners the current goes as 1/R,
like the V-to-I's: unit 1.80 uA (ss, 125 C) to 2.52 uA (ff, -40 C). RREF is the V-to-I's resistor type so
that the overlap of adjacent bands, the band step (through 1/RREF) against the band span (through 1/RV),
holds over the resistor corner.
Why lvt PMOS mirrors: the loop needs vdd above Vsg(MREF) + Vds(MR2) + Vgs(MR1); a standard 4/2 pfet needs
1.28 V of Vsg at 2 uA at ss, -40 C, which leaves no room in 1.71 V; the lvt device needs 0.83 V. At ss,
1.71 V, -40 C the loop sits at pr = 0.88 V, x = 0.74 V, y = 1.42 V, MR4 still saturated.
Start-up. With en high MSP (pfet 0.42/8, weak) pulls st up; MSU (nfet 0.42/4) then draws a few uA from pr,
which starts the loop; once x rises MSN (nfet_lvt 1/1) pulls st to 20 to 45 mV and MSU is off. The
zero-current state is no solution with en high. x reaches 0.6 V 45 to 100 ns after en rises (tt 27 C,
ss and ff at -40 and 125 C), and the loop starts on a 20 us supply ramp with en high. CPR (MIM 10 x 10 um, about 0.2 pF) holds pr against the
switches' kicks.
Band cells. PMOS lvt mirrors of MREF, unit 4/2 (L = 2 um for matching of the binary weights, low flicker and
output resistance), weights 16, 8, 4, 2, 1 (band4..band0) and the dummy 1 (dlsb), and the base MBASE (8
units). Each cell's current is steered, not switched off: MSBk (pfet, gate = the inverted bit nbk from the
local inverter MIkP/MIkN) passes it into vsn while the bit is high, MDBk (pfet, gate = the bit) dumps it
into vss while the bit is low. The mirror never turns off, so the shared gate line pr (about 2.5 pF of
gates) takes no charge when a bit moves, and the current settles with the vsn and vsp lines. A PMOS switch
has its source on the mirror's drain, which rises until the switch passes the cell's current, so no gate
drive fixed by vsn can starve it (the NMOS switches with sources on vsn did, at ss, 1.71 V, -40 C): the 16
cell's drain sits at 0.77 to 1.22 V, its Vsd 0.34 V or more above its saturation voltage (least at ss,
-40 C), and its current moves 0.6 percent between dumped and passed. Switch widths by weight 4, 2, 1, 1,
1, 1 um at L = 0.15 um.
V-to-I. MV (nfet_lvt 8/0.5, nf = 2) degenerated by RV (res_high_po_0p35, L = 80 um, about 75 kOhm):
Iv = (vctrl - Vgs) / RV, 1.6 to 7.2 uA over VL..VH at tt (0.7 to 9.2 uA over the corners); lvt so that MV
conducts at VL at every corner (a standard device was near off at 0.57 V at ss, -40 C, and the gain near VL
halved). The V-to-I's mirror takes 2/1 units, a quarter of the band units' gate area, so its node pv
settles in a few ns (4/2 units took about 20 ns, a pole inside the loop's reach). Iv flows into the PMOS
diode MPV (5 units of lvt 2/1) and is copied into vsn by MT0 (5 units, gain 1) plus the Kvco trim MT4
(2 units, band4) and MT3 (1 unit, band3), steered like the band cells: gain 1, 1.2, 1.4, 1.6 for codes 0-7, 8-15,
16-23, 24-31, as the ring's df/dI falls about 1.6 times from 20 to 95 uA (the thesis's coarse-code to
Kvco-code lookup in fixed form).
Output diodes. I_tot = base + bands + V-to-I copies, per slice 19.0 to 94.4 uA at tt (16.1 to 111.7 uA over
the corners; 8 times that in all), into the NMOS diode MDN 73.6/1.2 (16 fingers of 4.6/1.2; vsn, to the
ring's MSN 16/0.3), copied 1:1 by MDM 73.6/1.2 into the PMOS diode MDP 64/0.3 (vsp, 2:1 to MSP 32/0.3).
Why MDN and MDM are long. Their flicker set the jitter budget (MDN 66 %, MDM 11 % of the ring's share at
tt with 32/0.3, the whole run of commit a9c7e34): a diode's flicker, referred to vsn, goes as 1 / (W L), and
the ring's starve devices copy vsn. At L = 1.2 the gate area is 9.2 times; W = 73.6 puts vsn back at its
level near the 800 MHz lock point: a DC sweep of one diode at the array's currents (0.15 to 0.89 mA, the
seven corner points) gives vsn within -6 mV (tt 27 C), +3 mV (125 C) and -15 mV (-40 C) of the 32/0.3
diode's at 0.36 mA, and -22 to -35 mV at band 0, VL (0.15 mA) and +8 to +43 mV at the top band, VH (0.89
mA): a long channel's square law against the short one's velocity saturation, so the tuning range widens a
little at both ends (f_min lower, f_max higher) and the band gain rises a few percent. The pole of vsn,
gm(MDN) over MDN's gate (about 0.7 pF), CFN and the starve gates, stays some hundreds of MHz, far above
the loop's 2 to 5 MHz. MDM is MDN's twin, so the copy into MDP stays 1:1 and vsp keeps its level; MDP's
own flicker was 0.6 % of the budget and it stays short. The noise budget (model/budget.py) with this
schematic array in place of the drawn 32/0.3 one, on the last whole run's block figures and tuning tables
(2026-12-21): 12.08 ps at tt, 14.41 ps at ss_hot, 12.27 ps at ff_cold, against 16.93, 17.82 and 18.96 ps;
what is left there is MREF's white noise on pr (27, 34, 15 %), the ring's starve MSN (30, 27, 41 %) and MDN
(25, 20, 29 %). The starve devices sit in triode (their drains about 0.1 V from the rail), so the ratio
is of gate drive, not of current: a stage side carries about 1.25 / 8 of I_tot at band 0. CFN, CFP (MIM
16 x 16 um, about 0.5 pF) hold vsn and vsp against the kick of the twelve starve gates.
Enable. MIP, MIN make enb. en low: MRPU pulls pr to vdd (every mirror off), MXD, MYD pull x and y to vss,
MSD holds st low (MSP off), MVEN opens RV, MPVPU pulls pv to vdd, MVSNPD pulls vsn to vss and MVSPPU pulls
vsp to vdd: ring stopped; the first cut then drew 0.1 nA (ss, -40 C) to 0.65 uA (ff, 125 C, lvt leakage);
not measured again after the 8 slices, whose leaking widths are 8 times (about 5 uA expected at ff, 125 C).
Bodies: NMOS to vss, PMOS to vdd, resistor bodies to vss.
Measured on the 8 slices, schematic, vco bench (signoff sim signoff/coreclk.toml vco --corner C --at
temp=-40,125 --samples 0 -j 1 on commits 96c3b1c (ss) and dc88c59 (ff, tt), whose devices are equal, 2026-12-19): band 0 at VL /
top band at VH / smallest overlap / Kvco at the 800 MHz lock point / supply sensitivity there:
  tt 1.8 V      -40 C: 374.4 / 1433.1 MHz / 59.7 % / 171 MHz/V / +54 MHz/V;  125 C: 342.4 / 1372.6 / 56.6 / 172 / -193
  ss 1.71 V     -40 C: 318.5 / 1202.1 MHz / 57.5 % / 138 MHz/V / +173 MHz/V; 125 C: 318.4 / 1181.4 / 54.9 / 138 / -46
  ff 1.89 V     -40 C: 435.4 / 1716.5 MHz / 60.8 % / 187 MHz/V / -101 MHz/V; 125 C: 378.4 / 1620.4 / 57.6 / 223 / -329
  tt 27 C: 373.5 / 1423.6 MHz / 58.3 % / 172 MHz/V / -53 MHz/V; 5 mismatch samples (--corner tt --at temp=27
  --samples 5 -j 1, commit dc88c59): overlap 57.1 to 59.8 %, band 0 at VL 356.5 to 393.0 MHz, top band at VH
  1396.5 to 1445.3 MHz, Kvco 170.6 to 178.8 MHz/V, band_800 10 or 11
  (the wider resistors follow the resistor corners a little more than the first cut's: ss 4 % slower, ff
  5 % faster at band 0). Jitter budget at tt (model/budget.py, the measured tt set, a tuning.csv of the
  first cut's vco curves, whose frequencies these match within 0.5 %): 13.8 ps against 34.8 ps before;
  free ring -80.7 against -72.5 dBc/Hz at 1 MHz.
Measured on the first cut (before the 8-slice scale), schematic, vco bench (signoff sim signoff/coreclk.toml
vco --corner C --samples 0 -j 2, commit fb421ee, 2026-12-19): band 0 at VL / top band at VH / smallest overlap / Kvco at the 800 MHz lock point /
supply sensitivity there:
  tt 1.8 V      -40 C: 374.5 / 1431.4 MHz / 60.0 % / 172 MHz/V / +55 MHz/V;  125 C: 343.0 / 1368.4 / 60.4 / 173 / -191
  ss 1.71 V     -40 C: 332.3 / 1231.6 MHz / 57.7 % / 134 MHz/V / +179 MHz/V; 125 C: 332.7 / 1206.5 / 55.0 / 137 / -42
  ff 1.89 V     -40 C: 415.5 / 1666.5 MHz / 61.8 % / 213 MHz/V / -101 MHz/V; 125 C: 361.3 / 1570.2 / 59.6 / 216 / -327
  tt, 27 C, 5 mismatch samples (--corner tt --at temp=27 --samples 5, commit fe6ade8): overlap 56.2 to
  61.3 %, band 0 at VL 322 to 423 MHz, top band at VH 1343 to 1480 MHz, Kvco 164 to 187 MHz/V.
  tt, 27 C, every band at 7 levels across the window (make vco-curves, commit fe6ade8): Kvco 155 to 188
  MHz/V over the 32 bands (chord across the window), 134 to 197 MHz/V between neighbouring levels.
DC of the first cut (ngspice op, the seven corner points): unit 2.15 uA at tt, 27 C; 2.21 / 2.00 uA at tt,
-40 / 125 C; 2.00 / 1.81 uA at ss; 2.52 / 2.30 uA at ff. Band current against vdd at a fixed vctrl: 8.8 %/V
at tt, 14.8 %/V at ss, -40 C, 6.8 %/V at ff, 125 C.} -400 1200 0 0 0.3 0.3 {}
