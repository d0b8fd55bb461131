# standby with bias_en low: vtsw leaks into vctrl once vref is off

Seen: the bias bench's run with bias_en low in standby gives vctrl a drift of +5.3 mV/us at tt,
+56.9 mV/us at ss, 1.71 V, 125 C and +0.69 mV/us at ff, 1.89 V, -40 C, against +0.005, +0.10 and
+0.0005 mV/us with bias_en high. The bench's ammeters in each block's vctrl pin give vtsw driving
27.7 nA into vctrl at tt and 348 nA at ss, 125 C (averaged from 0.2 to 1 us), the two pumps under
1 nA each.

Cause: vref's footer opens with bias_en, so vl and vh rise to vdd through the divider. vtsw's off
transmission gates then hold 0.9 V (vdd - vctrl) across them, and their PMOS devices sit at
Vgs = 0 with the source at vdd: their subthreshold current, not the pumps', charges the loop filter.

Fix: not made. With bias_en high in standby (the planned option) vl and vh stay at 0.6 and 1.2 V and
the drift stays small at tt and at ss, 125 C (0.005 and 0.10 mV/us); the hot fast point, ff, 1.89 V,
125 C, still gives +4.6 mV/us (the design review's item 6). If bias_en is to drop in standby, vl and vh
need holding near their values: a second divider of the same res_high_po sections with about ten times
the resistance and no footer (about 1.8 uA at 1.8 V), always on, would hold them within the footer's
1.4 mV of their working values and leave vref nothing to recover on wake-up (an estimate from the
divider's figures; not simulated).
