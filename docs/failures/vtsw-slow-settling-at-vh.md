# vtsw: first cut too slow at VH

What was seen: the first cut of `vtsw` (NMOS nfet_01v8 W = 2 L = 0.15, PMOS pfet_01v8_lvt W = 6 L = 0.35 in each
transmission gate) with `vref` decoupled by 3.2 pF on each output (cap_mim_m3_1 40 x 40) let the 5.33 pF loop
filter follow the vl node within 5 mV only after 70 ns, and the vh node only after 275 ns after a 0.6 V step
(target: 60 ns), tt, 27 C, 1.8 V.

Cause: the error between vctrl and the reference node is the switch resistance times the current still flowing
into the loop filter (C1 charging through R1 and the slow recovery of the divider). At vh = 1.2 V the NMOS has only
0.6 V of gate drive and the 6 um lvt PMOS was about 1.3 kohm; the 3.2 pF decoupling let vh sag 190 mV, which
lowered the PMOS drive further.

Fix: NMOS W = 6, lvt PMOS W = 30 (about 5 times lower resistance at vh), decoupling 5.0 pF (cap_mim_m3_1 50 x 50)
on vl and vh. vctrl now follows vl within 5 mV in 1 ns and vh within 32 to 42 ns (-40 to 125 C, 1.71 to 1.89 V).
Cost: a +2.7 mV step on vctrl when the vh gate opens (PMOS channel charge), leakage still 50 pA at 125 C.
