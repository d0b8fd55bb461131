# Block benches: vctrl reaches VL only after 1.2 us when vtsw switches from VH

Seen: the vtsw deck of the block benches (bias_en high, vref with its 15 fF wire loads, vtsw, the loop
filter, both pumps and the helper's pump off on vctrl, the ring stopped on it) at tt, 1.8 V, 27 C:
vt_hi falls and vt_lo rises at 20 ns with vctrl at VH = 1.2007 V. vctrl follows the vl node within
a few mV from the first nanosecond on, but vl itself is pulled up: 0.663 V at 21 ns, 0.779 V at 100 ns,
0.678 V at 400 ns, 0.623 V at 800 ns, 0.6074 V at 1.2 us. t_vtsw (vctrl within 1 % of VL) is 1.18 us.

Cause: the loop filter's C1 (5.1 pF) is still at VH when vt_lo closes; it shares its charge through R1
(18 kohm) with vref's CL (5.0 pF on vl), so vl rises by up to 0.18 V and returns through the divider's
21.7 kohm output resistance (time constant about 0.2 us with both capacitors). vtsw's sheet gives
the vl node's kick for a 0.9 V filter; from VH it is twice that.

Fix: none in the bench (the figure is what the cells give). For whoever owns vref and vtsw: a band
search that starts a comparison before about 1 us after a VH-to-VL switch sees the ring above VL; a
larger CL, a lower-resistance divider or a buffered VL would shorten it. The model takes t_vtsw as
measured.
