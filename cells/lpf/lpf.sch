v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: passive second-order loop filter of the sub-sampling loop.
Topology: vctrl -- R1 -- n1 -- C1 -- vss (the zero), with C2 from vctrl to vss (the ripple pole).
Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))).
Sizes (first cut, typical corner), from the loop's numbers at the head of the loop decks:
- R1 = 18 kohm: res_high_po 0.35 um wide, L = 17.1 um (about 0.995 kohm/um plus 1 kohm of ends). With the
  measured detector, pump and ring gains it sets the unity-gain frequency near 2.5 MHz.
- C1 = 5.1 pF: four cap_mim_m3_1 of 25 x 25 um (1.27 pF each). Zero near 1.7 MHz; small because the
  high-pass path's added zero gives the phase lead (reference thesis, A Low Power Dual-Path Sub-Sampling PLL
  Covering 2GHz-4GHz, section 3.4, equations 38 to 40).
- C2 = 0.33 pF: one cap_mim_m3_1 of 12.7 x 12.7 um, about C1/15: a pole above the crossover that smooths the
  pumps' 1 ns current pulses on vctrl.
Bottom plates (c1) on vss: their substrate capacitance then adds nothing to the loop.
Resistor body to vss.} -420 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -150 0 0 {name=R1 L=17.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -180 0 1 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l2 lab=n1}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -150 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 100 -180 0 1 {name=l4 lab=n1}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -150 0 0 {name=C2 model=cap_mim_m3_1 W=12.7 L=12.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -180 0 1 {name=l6 lab=vctrl}
C {devices/lab_pin.sym} 200 -120 0 1 {name=l7 lab=vss}
