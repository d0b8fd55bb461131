v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sscp - sub-sampling charge pump (used twice: sscp1 on the sampler, sscp2 behind the high-pass)
Reference: A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz (Wang and Liang), section 3.1.2
(pulser gain control, equation 22: beta = 2 A gm tau_pul / T_ref) and section 4.2 (SSCP circuit).
Function: while pul is high, Iout = -Gm (vsp - vsn), Gm = 20 uS (vsn above vsp pushes current into out);
while pul is low the UP and DN currents flow into the dump node; en low stops every current, out open.
Bias: ib (20 uA from the bias block) ends in diode MNIB (4 units W2 L2, 5 uA a unit, long L for matching).
  Its gate line nb passes MNPS (gate en) and is grounded by MNPD when en is low; MPU1/MPU2 pull the PMOS
  gate lines to vdd (en low: no current anywhere). MENN/MENP: en inverter. Switches minimum size.
  MNB 10 uA into lvt diode MPB (W8 L1 x2): tails MPT1/MPT2 10 uA each, lvt with Vov about 0.15 V so a
  tail keeps 0.2 V at vdd 1.71 V with vsp at 0.8 V. (pfet_01v8 needs about 1.1 V of Vsg here: no room.)
  MPBN/MNBN 5 uA: vbn about 1.05 V for the NMOS cascodes (mirror drains at 0.24 V, DN works down to
  out = 0.45 V). MNBP/MPBP 5 uA: vbp = vdd - 0.86 V for the lvt PMOS cascodes (mirror drains at vdd - 0.32 V).
V-to-I: lvt PMOS pair MP1 (vsp), MP2 (vsn), W10 L0.5 (Vsg 0.65 V at 10 uA: input common mode 0.5-0.6 V
  leaves the tails in saturation; L 0.5 for matching), each on its own tail; RDEG (res_high_po_0p35, L 27)
  between the sources degenerates the pair with no DC drop: I(MP2) - I(MP1) = (vsp - vsn)/(RDEG/2 + 1/gm),
  linear to +-0.4 V (8 uA of 20 uA), Gm set mostly by RDEG rather than by the transistors.
Mirrors (all wide-swing cascode, so reference and output drains sit at the same voltage: UP = DN at
  vsp = vsn within +-0.2 uA over out = 0.5-1.2 V): INN branch nn -> MNDN diode (2 units) -> MNDO (1 unit):
  DN source, 5 uA at balance. INP branch np -> MNDP diode (2) -> MNC (2, 10 uA) -> lvt diode MPD (2)
  -> MPUP (1): UP source, 5 uA. The ratio 1/2 sets Gm = 0.5/(RDEG/2 + 1/gm) = 20 uS. Units: NMOS W1 L0.5,
  PMOS lvt W2 L0.5 (Vov about 0.2 V at 5 uA): short L keeps the mirror poles well under 1 ns for a 1 ns pulse.
  Cascodes: NMOS W1 L0.3, PMOS lvt W2 L0.35 (small, fast; only Vds matters).
Steering: UP drain d1 to out via lvt PMOS MSUPO (gate pulb) or to dump via MSUPD (gate pul); DN drain d2 via
  NMOS MSDNO (gate pul) or MSDND (gate pulb). d1 stays above 0.5 V and d2 below 1.3 V, so one device type per
  side conducts over the whole window. DN switches W0.42 (minimum: least channel charge); UP switches W0.84 so
  their drop stays near 70 mV and the UP cascode keeps its headroom at out = 1.3 V, vdd = 1.71 V. The out
  switches are complementary (pul rises as pulb falls) so their overlap charge cancels. MEPO/MENO/MEPD/MEND:
  static series devices on en/enb (W1), the same in both paths so d1/d2 see the same drop in both phases;
  off when en is low (out isolated, no charge sharing with floating nodes).
Dump: CDMP (cap_mim_m3_1 22 x 22, about 1 pF: the dump node moves only 8 mV during a pulse with 8 uA) held at
  the out voltage by two 5-transistor followers in parallel whose output currents add, so one of them always
  works over out = 0.5-1.3 V: lvt NMOS pair MO1/MO2 W8 L0.5 (weak inversion for gm) with lvt PMOS loads
  MOL1/MOL2 W4 L1 and tail MOT 20 uA from its own low-Vdsat bias MPBT/MNBT (5 uA, W4 L1), good from 0.8 V up;
  lvt PMOS pair MQ1/MQ2 W8 L0.5 with NMOS loads MQL1/MQL2 W2 L1 and tail MQT 20 uA, good up to 1.0 V.
  20 uA each = more than the largest dump current (Gm x 0.4 V = 8 uA). With dump = out, d1/d2 do not move
  when the pulse steers the currents (no charge sharing), also out of lock.
Currents from vdd: 10 pb + 20 tails + 10 cascode biases + 5 tail bias + 10 UP chain + 5 UP + 40 followers
  = 100 uA (0.18 mW at 1.8 V); ib 20 uA comes from the bias block.} -1200 -1400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -1200 -1000 0 0 {name=p1 lab=vsp}
C {devices/ipin.sym} -1200 -960 0 0 {name=p2 lab=vsn}
C {devices/ipin.sym} -1200 -920 0 0 {name=p3 lab=pul}
C {devices/ipin.sym} -1200 -880 0 0 {name=p4 lab=pulb}
C {devices/ipin.sym} -1200 -840 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -1200 -800 0 0 {name=p6 lab=ib}
C {devices/opin.sym} -1200 -760 0 0 {name=p7 lab=out}
C {devices/iopin.sym} -1200 -720 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -1200 -680 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -900 -900 0 0 {name=MENN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 -930 0 0 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -880 -870 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -920 -900 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -880 -900 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -700 -900 0 0 {name=MENP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 -870 0 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -680 -930 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -720 -900 0 0 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -680 -900 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 -900 0 0 {name=MNPS W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -930 0 0 {name=l9 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -480 -870 0 0 {name=l10 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -520 -900 0 0 {name=l11 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -480 -900 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -900 0 0 {name=MNPD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -930 0 0 {name=l13 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -280 -870 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -320 -900 0 0 {name=l15 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -280 -900 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -900 0 0 {name=MPU1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -870 0 0 {name=l17 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -80 -930 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 -900 0 0 {name=l19 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -80 -900 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -900 0 0 {name=MPU2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -870 0 0 {name=l21 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 120 -930 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -900 0 0 {name=l23 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 -900 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -900 0 0 {name=MNIB W=2 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -930 0 0 {name=l25 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 -870 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l27 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 -900 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -900 0 0 {name=MNB W=2 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -930 0 0 {name=l29 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 520 -870 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -900 0 0 {name=l31 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 520 -900 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -700 0 0 {name=MPB W=8 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -880 -670 0 0 {name=l33 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -880 -730 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -920 -700 0 0 {name=l35 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -880 -700 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -700 0 0 {name=MPT1 W=8 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -680 -670 0 0 {name=l37 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -680 -730 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -720 -700 0 0 {name=l39 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -680 -700 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -700 0 0 {name=MPT2 W=8 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -670 0 0 {name=l41 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} -480 -730 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -520 -700 0 0 {name=l43 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -480 -700 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -700 0 0 {name=MP1 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -670 0 0 {name=l45 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} -280 -730 0 0 {name=l46 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -320 -700 0 0 {name=l47 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} -280 -700 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -700 0 0 {name=MP2 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -670 0 0 {name=l49 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} -80 -730 0 0 {name=l50 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} -120 -700 0 0 {name=l51 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} -80 -700 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -700 0 0 {name=RDEG L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -730 0 0 {name=l53 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 100 -670 0 0 {name=l54 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 80 -700 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -700 0 0 {name=MPBN W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l56 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 -730 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l58 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 320 -700 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -700 0 0 {name=MNBN W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -730 0 0 {name=l60 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 520 -670 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 520 -700 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -900 -500 0 0 {name=MNBP W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 -530 0 0 {name=l64 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -880 -470 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -920 -500 0 0 {name=l66 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -880 -500 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -500 0 0 {name=MPBP W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -680 -470 0 0 {name=l68 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -680 -530 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -720 -500 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -680 -500 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 -500 0 0 {name=MNDP W=1 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -530 0 0 {name=l72 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -480 -470 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -520 -500 0 0 {name=l74 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} -480 -500 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -500 0 0 {name=MNDPC W=1 L=0.3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -530 0 0 {name=l76 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} -280 -470 0 0 {name=l77 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -320 -500 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -280 -500 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 -500 0 0 {name=MNC W=1 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -530 0 0 {name=l80 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} -80 -470 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 -500 0 0 {name=l82 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} -80 -500 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -500 0 0 {name=MNCC W=1 L=0.3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -530 0 0 {name=l84 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 120 -470 0 0 {name=l85 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 120 -500 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=MNDN W=1 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l88 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l90 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -500 0 0 {name=MNDNC W=1 L=0.3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -530 0 0 {name=l92 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 520 -470 0 0 {name=l93 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 520 -500 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -900 -300 0 0 {name=MNDO W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 -330 0 0 {name=l96 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} -880 -270 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -920 -300 0 0 {name=l98 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} -880 -300 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -700 -300 0 0 {name=MNDOC W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 -330 0 0 {name=l100 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -680 -270 0 0 {name=l101 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} -720 -300 0 0 {name=l102 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -680 -300 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -300 0 0 {name=MPD W=2 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -270 0 0 {name=l104 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} -480 -330 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l106 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} -480 -300 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -300 0 0 {name=MPDC W=2 L=0.35 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l108 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l109 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l110 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -300 0 0 {name=MPUP W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -270 0 0 {name=l112 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} -80 -330 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l114 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -300 0 0 {name=MPUPC W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l116 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l117 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l118 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MSUPO W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l120 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l121 sig_type=std_logic lab=xpo}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l122 sig_type=std_logic lab=pulb}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=MEPO W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l124 sig_type=std_logic lab=xpo}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l125 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l126 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -100 0 0 {name=MSUPD W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -880 -70 0 0 {name=l128 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -880 -130 0 0 {name=l129 sig_type=std_logic lab=xpd}
C {devices/lab_pin.sym} -920 -100 0 0 {name=l130 sig_type=std_logic lab=pul}
C {devices/lab_pin.sym} -880 -100 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -100 0 0 {name=MEPD W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -680 -70 0 0 {name=l132 sig_type=std_logic lab=xpd}
C {devices/lab_pin.sym} -680 -130 0 0 {name=l133 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} -720 -100 0 0 {name=l134 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -680 -100 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 -100 0 0 {name=MSDNO W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -130 0 0 {name=l136 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -480 -70 0 0 {name=l137 sig_type=std_logic lab=xno}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l138 sig_type=std_logic lab=pul}
C {devices/lab_pin.sym} -480 -100 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=MENO W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l140 sig_type=std_logic lab=xno}
C {devices/lab_pin.sym} -280 -70 0 0 {name=l141 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l142 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l143 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=MSDND W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l144 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l145 sig_type=std_logic lab=xnd}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l146 sig_type=std_logic lab=pulb}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MEND W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l148 sig_type=std_logic lab=xnd}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l149 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l150 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MPBT W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l152 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l154 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MNBT W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l156 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l158 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -900 100 0 0 {name=MOT W=4 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 70 0 0 {name=l160 sig_type=std_logic lab=ot}
C {devices/lab_pin.sym} -880 130 0 0 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -920 100 0 0 {name=l162 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} -880 100 0 0 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 100 0 0 {name=MO1 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -680 70 0 0 {name=l164 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} -680 130 0 0 {name=l165 sig_type=std_logic lab=ot}
C {devices/lab_pin.sym} -720 100 0 0 {name=l166 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -680 100 0 0 {name=l167 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 100 0 0 {name=MO2 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 70 0 0 {name=l168 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} -480 130 0 0 {name=l169 sig_type=std_logic lab=ot}
C {devices/lab_pin.sym} -520 100 0 0 {name=l170 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} -480 100 0 0 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 100 0 0 {name=MOL1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 130 0 0 {name=l172 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} -280 70 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 100 0 0 {name=l174 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} -280 100 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 100 0 0 {name=MOL2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 130 0 0 {name=l176 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} -80 70 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 100 0 0 {name=l178 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} -80 100 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=MQT W=8 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 130 0 0 {name=l180 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 120 70 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 100 0 0 {name=l182 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 120 100 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MQ1 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 0 {name=l184 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 320 70 0 0 {name=l185 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 280 100 0 0 {name=l186 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 100 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 100 0 0 {name=MQ2 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 0 {name=l188 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 520 70 0 0 {name=l189 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 480 100 0 0 {name=l190 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 520 100 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -900 300 0 0 {name=MQL1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 270 0 0 {name=l192 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} -880 330 0 0 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -920 300 0 0 {name=l194 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} -880 300 0 0 {name=l195 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -700 300 0 0 {name=MQL2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 270 0 0 {name=l196 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} -680 330 0 0 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -720 300 0 0 {name=l198 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} -680 300 0 0 {name=l199 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 300 0 0 {name=CDMP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 270 0 0 {name=l200 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} -500 330 0 0 {name=l201 sig_type=std_logic lab=vss}
