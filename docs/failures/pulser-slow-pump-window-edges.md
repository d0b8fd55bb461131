# pulser: slow pump-window edges and a pulse width not set by the capacitors

What was seen
- First cut: the NAND3 output fed the pul/pulb splitter directly; pul rose in 123-128 ps (10-90 %) into
  25 fF, above the 80 ps target.
- The width-setting stages used L = 0.5 um inverters with small MIM loads (2.5-5 fF): the width was
  1.27 ns and hardly moved with the capacitor, so the capacitors did not set tau.
- A driver drawn with nf = 3 (W = 6 um) stopped the simulator at parameter checking
  ("u0 at current temperature is not positive").

Cause
- Three stacked NMOS of the NAND3 driving the splitter, the always-on TG and a 4/8 um driver gave a
  slow node; the cross-coupled keepers fought the late output.
- With L = 0.5 um the stages' own gate and junction capacitance was comparable to the MIM loads.

Fix
- A buffer inverter after the NAND3, then the splitter (two inverters for pul, TG plus inverter for
  pulb) with the first inverter skewed (1/4 um) so both outputs switch together; drivers 4/8 um.
- Width stages at L = 0.15 um with 29 fF MIM loads, so the kit capacitors dominate the stage load:
  tau = 1.02 ns at tt, 1.04 ns at -40 C, 1.01 ns at 125 C.
- Drivers kept at nf = 2.
