v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ph_cmp: clocked comparator on the sampler's held voltage (vsp - vsn), for the DTC's gain calibration in SSC mode.
Reference: the thesis (A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz, Wang and Liang) has no comparator; its sections
3.1.1 and 4.1 (SSPD, the hold capacitors and their kick-back) set what this cell may disturb. Ports: inp inn ck out vdd vss
(core: inp = vsp, inn = vsn, ck = ref, refbuf's undelayed output). out = 1 when inp - inn > the offset at ck's rising edge,
rail to rail, held until the next decision. 25 MOS.
Topology: PMOS-input StrongARM latch, evaluating while ck is high, reset while ck is low; two inverters; a NAND SR latch.
- MNC / MPC (0.84 / 1.68): ck -> ckb, the latch's own clock phase (the PMOS tail needs ckb low to evaluate). ck load about 3 fF.
- MP0 (pfet W 2, L 0.15), gate ckb: the tail switch from vdd.
- MP1 / MP2 (pfet_01v8_lvt W 4, L 1, bodies to vdd): the input pair. Why PMOS lvt: the held level is 0.55 to 0.60 V (isobuf's
  operating point: 0.5636 V tt, 0.5526 V ss_hot, 0.6012 V ff_cold; the block benches' det_cm 0.5504 V tt). An nfet_01v8 there is in
  weak inversion (W 4 L 0.5 at Vgs 0.55 V: 0.49 uA tt, 0.16 uA ff_cold, by hand); the NMOS-input first cut took over 2 ns to
  decide. The lvt PMOS has Vsg about 1.2 V. Why 4 x 1: the offset under mismatch goes as 1 / sqrt(W L); W 2 L 0.5 (1 um2) gave
  1.37, -5.92, about -12.05, 2.10 and 18.11 mV at tt's mismatch samples 1 to 5, 4 um2 halves it (below). Gate about 34 fF a side.
- MP3 / MP4 (pfet W 1, L 0.15) and MN5 / MN6 (nfet W 1, L 0.15): the cross-coupled latch, minimum length for regeneration
  speed (with L 0.5 and W 2 / 1 the decision at zero input outlived the 2 ns valid window, by hand: out not held at 2 ns).
- MN7 .. MN10 (nfet W 0.42), gate ckb: reset om, op and the pair's drains dp, dn to vss (dp, dn too, so no decision is
  remembered in the next one).
- MNI1 / MPI1, MNI2 / MPI2 (0.42 / 0.84): om -> omb, op -> opb. They give om and op equal loads whatever the SR latch holds:
  a first cut with the NAND latch on om / op directly read 1 only above about +27 mV after a 0 (its input capacitance follows its
  state: a memory of the last bit).
- MPA1 .. MNB2 (0.84 / 0.84, NAND2 x 2): the SR latch, out = NAND(opb, qb), qb = NAND(omb, out). inp above inn: op rises, opb
  falls, out = 1. It drives the logic's flop and 20 fF of wire.
Current: dynamic only (no static path in either phase): 5.8 uA from vdd at 50 MHz with out toggling every period, 10.4 uW (tt).
Measured (sim/ph_cmp.py, the ph_cmp block deck: refbuf for ck; the sampler fed through 1.66 kohm a side, pulser from a reference
D0 = 0.5 ns after ck's, high-pass, both pumps; a second front end without the comparator as the reference; a kit dfxtp_1 flop and
20 fF on out; signoff sim on a working configuration, schematics, 2026-12-22, about 18 to 27 CPU-s a run):
- offset, nominal devices: +0.029 mV tt, -0.106 mV ss_hot, +0.002 mV ff_cold (bisection brackets +-0.07 to +-0.12 mV).
- offset, tt mismatch samples 1 to 5 (signoff's seeds 1 to 5): -1.862, -3.627, +0.529, +3.630, +8.546 mV; mean +1.44 mV,
  standard deviation 4.8 mV (rms 4.5 mV): about 1.5 ps at the detector's 3.2 mV/ps.
- decision time at 1 mV overdrive (ck through vdd/2 to out through vdd/2, the slower edge): 0.94 ns tt, 1.19 ns ss_hot,
  0.74 ns ff_cold, with the sampler tracking again D0 after ck and its input swung 0.6 V against the decision: every bit right.
- kick-back that reaches the pumps (held vsp - vsn mid pump window, this copy less the one without the comparator): at most 0.48 mV
  differential and 27 mV common mode tt (0.51 / 34 mV ss_hot, 0.44 / 23 mV ff_cold; 0.26 to 1.03 mV differential at the mismatch
  samples). It is the reset at ck's fall, D0 before the sampling edge, that the track has not fully settled: with D0 = 1 ns,
  0.17 mV differential and 7 mV common mode (tt, by hand). The step at ck's rise, in the hold: 5.2 mV differential, 73 mV common
  mode (tt), gone when the sampler tracks again, before the pump windows.} -200 -1400 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 100 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -200 140 0 0 {name=p_inn lab=inn}
C {devices/ipin.sym} -200 180 0 0 {name=p_ck lab=ck}
C {devices/opin.sym} -200 220 0 0 {name=p_out lab=out}
C {devices/iopin.sym} -200 260 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -200 300 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNC W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=MPC W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 480 130 0 1 {name=l7 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 100 0 0 {name=MP0 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 740 130 0 1 {name=l11 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 740 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 100 0 0 {name=MP1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l13 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l15 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 100 0 0 {name=MP2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l17 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l19 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l21 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l23 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 100 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 70 0 1 {name=l25 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l26 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 1780 130 0 1 {name=l27 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1780 100 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l29 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 180 260 0 0 {name=l30 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 220 290 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 260 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 260 0 0 {name=MN6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 230 0 1 {name=l33 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 440 260 0 0 {name=l34 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 480 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 1 {name=l37 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 700 260 0 0 {name=l38 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 740 290 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 260 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 260 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l41 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 960 260 0 0 {name=l42 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 260 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 260 0 0 {name=MN9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l45 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l46 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MN10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l49 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l50 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 390 0 1 {name=l53 sig_type=std_logic lab=omb}
C {devices/lab_pin.sym} 180 420 0 0 {name=l54 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 220 450 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 420 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 420 0 0 {name=MPI1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 390 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 420 0 0 {name=l58 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 480 450 0 1 {name=l59 sig_type=std_logic lab=omb}
C {devices/lab_pin.sym} 480 420 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 420 0 0 {name=MNI2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 390 0 1 {name=l61 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 700 420 0 0 {name=l62 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 740 450 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 420 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 420 0 0 {name=MPI2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 390 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 420 0 0 {name=l66 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l67 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 1000 420 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 580 0 0 {name=MPA1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 550 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 580 0 0 {name=l70 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 220 610 0 1 {name=l71 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 580 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 580 0 0 {name=MPA2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 550 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 580 0 0 {name=l74 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 480 610 0 1 {name=l75 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 580 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 580 0 0 {name=MNA1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 550 0 1 {name=l77 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 700 580 0 0 {name=l78 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 740 610 0 1 {name=l79 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 740 580 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 580 0 0 {name=MNA2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 550 0 1 {name=l81 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 960 580 0 0 {name=l82 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1000 610 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 580 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 580 0 0 {name=MPB1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 550 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 580 0 0 {name=l86 sig_type=std_logic lab=omb}
C {devices/lab_pin.sym} 1260 610 0 1 {name=l87 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1260 580 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 580 0 0 {name=MPB2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 580 0 0 {name=l90 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 610 0 1 {name=l91 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1520 580 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 580 0 0 {name=MNB1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 550 0 1 {name=l93 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1740 580 0 0 {name=l94 sig_type=std_logic lab=omb}
C {devices/lab_pin.sym} 1780 610 0 1 {name=l95 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1780 580 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 580 0 0 {name=MNB2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 550 0 1 {name=l97 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2000 580 0 0 {name=l98 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2040 610 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 580 0 1 {name=l100 sig_type=std_logic lab=vss}
