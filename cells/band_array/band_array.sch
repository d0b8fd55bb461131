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
C {sky130_fd_pr/pfet_01v8.sym} 400 -1200 0 0 {name=MREF
L=1
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -1170 0 1 {name=l1008 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 380 -1200 0 0 {name=l1009 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 420 -1230 0 1 {name=l1010 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -1200 0 1 {name=l1011 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -1200 0 0 {name=RREF
L=42
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 600 -1230 0 0 {name=l1012 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 600 -1170 0 0 {name=l1013 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l1014 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1200 0 0 {name=MREN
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
C {devices/lab_pin.sym} 820 -1230 0 1 {name=l1015 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 780 -1200 0 0 {name=l1016 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 -1170 0 1 {name=l1017 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -1200 0 1 {name=l1018 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1200 0 0 {name=MRPU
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
C {devices/lab_pin.sym} 1020 -1170 0 1 {name=l1019 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 980 -1200 0 0 {name=l1020 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 -1230 0 1 {name=l1021 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -1200 0 1 {name=l1022 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MBASE
L=1
W=2
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l1023 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l1024 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l1025 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l1026 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1000 0 0 {name=MCB4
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l1027 sig_type=std_logic lab=db4}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l1028 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l1029 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l1030 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -1000 0 0 {name=MSB4
L=0.15
W=4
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
C {devices/lab_pin.sym} 420 -1030 0 1 {name=l1031 sig_type=std_logic lab=db4}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l1032 sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 420 -970 0 1 {name=l1033 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 420 -1000 0 1 {name=l1034 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1000 0 0 {name=MCB3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -970 0 1 {name=l1035 sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l1036 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 620 -1030 0 1 {name=l1037 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -1000 0 1 {name=l1038 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -1000 0 0 {name=MSB3
L=0.15
W=2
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
C {devices/lab_pin.sym} 820 -1030 0 1 {name=l1039 sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 780 -1000 0 0 {name=l1040 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 820 -970 0 1 {name=l1041 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 820 -1000 0 1 {name=l1042 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1000 0 0 {name=MCB2
L=1
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -970 0 1 {name=l1043 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l1044 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 1020 -1030 0 1 {name=l1045 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -1000 0 1 {name=l1046 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -800 0 0 {name=MSB2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l1047 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l1048 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l1049 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l1050 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=MCB1
L=1
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l1051 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l1052 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l1053 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l1054 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -800 0 0 {name=MSB1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l1055 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l1056 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l1057 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l1058 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=MCB0
L=1
W=2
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
C {devices/lab_pin.sym} 620 -770 0 1 {name=l1059 sig_type=std_logic lab=db0}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l1060 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l1061 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l1062 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -800 0 0 {name=MSB0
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -830 0 1 {name=l1063 sig_type=std_logic lab=db0}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l1064 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 820 -770 0 1 {name=l1065 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 820 -800 0 1 {name=l1066 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -800 0 0 {name=MCBD
L=1
W=2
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
C {devices/lab_pin.sym} 1020 -770 0 1 {name=l1067 sig_type=std_logic lab=dbd}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l1068 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 1020 -830 0 1 {name=l1069 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -800 0 1 {name=l1070 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=MSBD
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1071 sig_type=std_logic lab=dbd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l1072 sig_type=std_logic lab=dlsb}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l1073 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l1074 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MV
L=0.5
W=4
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
C {devices/lab_pin.sym} 220 -630 0 1 {name=l1075 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l1076 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l1077 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l1078 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -600 0 0 {name=RV
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l1079 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l1080 sig_type=std_logic lab=nv}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l1081 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=MVEN
L=0.15
W=4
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
C {devices/lab_pin.sym} 620 -630 0 1 {name=l1082 sig_type=std_logic lab=nv}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l1083 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l1084 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l1085 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MPV
L=1
W=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l1086 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l1087 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l1088 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l1089 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MPVPU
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
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l1090 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l1091 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l1092 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l1093 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MT0
L=1
W=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1094 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1095 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1096 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l1097 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MT4
L=1
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l1098 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l1099 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l1100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l1101 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -400 0 0 {name=MTS4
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l1102 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l1103 sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l1104 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l1105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MT3
L=1
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l1106 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l1107 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l1108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l1109 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -400 0 0 {name=MTS3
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l1110 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l1111 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l1112 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l1113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MT2
L=1
W=2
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
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l1114 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l1115 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l1116 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l1117 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MTS2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1118 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1119 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1120 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l1121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MDN
L=0.3
W=4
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
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1122 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l1123 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l1124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l1125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MDM
L=0.3
W=4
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
C {devices/lab_pin.sym} 420 -230 0 1 {name=l1126 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l1127 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l1128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l1129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MDP
L=0.3
W=8
nf=2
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
C {devices/lab_pin.sym} 620 -170 0 1 {name=l1130 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l1131 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l1132 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l1133 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=CFN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l1134 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l1135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=CFP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l1136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l1137 sig_type=std_logic lab=vsp}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MVSNPD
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1138 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1139 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MVSPPU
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
C {devices/lab_pin.sym} 220 30 0 1 {name=l1142 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1143 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1144 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l1145 sig_type=std_logic lab=vdd}
T {band_array: 5-bit binary band current array, dummy LSB cell, base current and the source-degenerated
V-to-I of vctrl; the total current sets vsn and vsp for the three ring stages.
Reference: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang), section 4.3 VCO
(band currents, V2I with a degeneration resistor, gain trim from the coarse code) and section 3.5.2
Proposed AFC Architecture (the dummy LSB cell: band m with dlsb = 1 equals band m+1 without a carry).

Unit reference, no ib pin. RREF (res_high_po_0p35, L=42 um, about 47 kOhm) from the PMOS diode MREF
(4 units) to vss gives Iref = (vdd - Vsg)/RREF = 13.9 uA, one unit Iu = 3.4 uA. It is made here, from the
same resistor type as the V-to-I's degeneration RV, because the overlap of adjacent bands is the ratio of
the band step (through 1/RREF) to the band span (through 1/RV): the two move together over the resistor
corner, so the overlap holds where an external current would not track RV.
Band cells. PMOS mirrors of MREF, unit 2/1 (L = 1 um for matching of the binary weights and low flicker),
weights 16, 8, 4, 2, 1 (band4..band0) and the dummy 1 (dlsb), each through an lvt NMOS switch into vsn,
gate = the CMOS band bit, width by weight (4, 2, 1, 1, 1, 1 um): lvt so the 1.8 V gate over the 0.8 to
1.0 V vsn node still passes the 55 uA of the 16 cell with a small drop. MBASE, 9 units = 31 uA, puts
band 0 at VL at 577 MHz. A step of one unit against a band span of 7.6 uA gives a 54 percent overlap.
V-to-I. MV (nfet 4/0.5) degenerated by RV (res_high_po_0p35, L=50 um, about 56 kOhm): Gm = 12.7 uS,
Iv = 0.6 to 8.2 uA over VL..VH = 0.6..1.2 V, linear because RV dominates 1/gm. Iv flows into the PMOS
diode MPV (5 units 2/1) and is copied into vsn by MT0 (5 units, gain 1) plus the Kvco trim MT4, MT3,
MT2 (4, 2, 1 units, switched by band4, band3, band2 through lvt switches): gain 1 + 0.2 x (code / 4),
up to 2.4 in the top bands. The ring's df/dI falls about 2.3 times from band 0 to band 31; the trim keeps
Kvco within 163 to 229 MHz/V in all 32 bands, the thesis's coarse-code to Kvco-code lookup in fixed form.
Output diodes. I_tot = base + bands + V-to-I copies, 32 to 157 uA, into the NMOS diode MDN 4/0.3 (vsn,
1:4 to the ring's MSN 16/0.3), copied by MDM 4/0.3 into the PMOS diode MDP 8/0.3 (vsp, 1:4 to MSP
32/0.3); L = 0.3 as in the ring so the ratios hold. CFN, CFP (MIM 16 x 16 um, about 0.5 pF) hold vsn
and vsp against the kick of the twelve starve gates and filter the array's noise (pole near 300 MHz, far
above the loop bandwidth).
Enable. MIP, MIN make enb. en low opens MREN and MVEN, MRPU and MPVPU pull pr and pv to vdd (all
mirrors off), MVSNPD pulls vsn to vss and MVSPPU pulls vsp to vdd: ring stopped, no current.
Bodies: NMOS to vss, PMOS to vdd, resistor bodies to vss.} -400 300 0 0 0.3 0.3 {}
