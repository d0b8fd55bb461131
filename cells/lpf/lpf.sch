v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: passive second-order loop filter of the sub-sampling loop.
Topology: vctrl -- R1 -- n1 -- C1 -- vss (the zero), with C2 from vctrl to vss (the ripple pole).
Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))).
Sizes, from the loop's sampled-data equations (model/loop.py; the reference thesis' sections 3.1.2 and 3.4)
with the block benches' measured set at tt (tests/cases/model_params_tt) and the pulser's pump window scaled
with N (tau = 0.64, 0.77, 0.89, 1.03 ns at N = 10, 12, 14, 16, tt): a search over R1 and C1 at C1/C2 = 15
for the widest margin with every N's bandwidth inside 3 to 4 MHz (the row is 2 to 5 MHz, at least 55 degrees;
the corners' spread of the pulser's tau and of R1 needs the room on both sides).
- R1 = 16 kohm: res_high_po 0.35 um wide, L = 15.11 um (0.995 kohm/um plus 0.96 kohm of ends, from the cell
  simulated at L = 10.55 and 17.1 um). It sets the loop gain with the pulser's tau (R1 x tau fixed).
- C1 = 18 pF: ten cap_mim_m3_1 of 29.85 x 29.85 um (1.8 pF each, under the kit cell's 30 um limit). Zero
  near 0.55 MHz, a quarter of the crossover: the high-pass path gives less lead than the thesis' equation 38
  because the sampler tracks half the period, so the filter's own zero carries most of the margin.
- C2 = 1.2 pF: one cap_mim_m3_1 of 24.34 x 24.34 um, C1/15: a pole near 8.8 MHz that smooths the pumps'
  current pulses on vctrl (reference spur) and costs about 15 degrees at the crossover.
Loop equations with these values and the measured tt set: bandwidth 3.0 to 3.8 MHz, margin at least 67 degrees
at N = 12, 14, 16 (crossover 2.4 MHz at N = 16; N = 10 has no band at tt). Area about 9,600 um2.
Values as simulated (R1, C1, C2): tt 27 C 16.0 kohm, 18.0 pF, 1.20 pF; ss 125 C +16 %, +12 %, +12 %; ff -40 C
-14 %, -12 %, -12 % (R1 at those from the L = 10.55 um run, the same resistor kind).
Bottom plates (c1) on vss: their substrate capacitance then adds nothing to the loop.
Resistor body to vss.} -420 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -150 0 0 {name=R1 L=15.11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -180 0 1 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l2 lab=n1}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -150 0 0 {name=C1 model=cap_mim_m3_1 W=29.85 L=29.85 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 100 -180 0 1 {name=l4 lab=n1}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -150 0 0 {name=C2 model=cap_mim_m3_1 W=24.34 L=24.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -180 0 1 {name=l6 lab=vctrl}
C {devices/lab_pin.sym} 200 -120 0 1 {name=l7 lab=vss}
