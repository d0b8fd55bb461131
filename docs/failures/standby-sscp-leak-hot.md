# standby: the two pumps leak into vctrl at the hot, fast point

Seen: the bias bench with bias_en high (the planned standby) gives vctrl a drift of +4.64 mV/us at
ff, 1.89 V, 125 C (its second run at the ff corner's supply, at the other end of the temperature
range), against +0.0047 mV/us at tt, +0.10 mV/us at ss, 1.71 V, 125 C and +0.0005 mV/us at ff,
-40 C. The bench's ammeters in each block's vctrl pin give, averaged from 0.5 to 2 us, 11.2 nA from
each sscp into vctrl (22.4 nA: the whole drift, with the filter's 5.4 pF), 0.19 nA out of vctrl into
vtsw and 0.02 nA into the ring. This is the design review's item 6
(11 nA a pump, about 4 mV/us), now measured on the whole core.

Cause: with en low every current of the pump is off, but the UP path from vdd to out (the lvt PMOS
mirror, its cascode, the steering switch and the static switch XMEPO, all at about zero gate drive)
still conducts its subthreshold current at 125 C, and the fast corner's lvt threshold is lowest.

Fix: not made. vctrl cannot hold through a standby of any length: even the tt drift moves it some
5 mV a millisecond, and the hot, fast one crosses the whole VL to VH window in about 130 us. Leaving
standby therefore needs vctrl preset (held at VL or VH by vtsw, or a mid level) before the loop is
closed, with the band kept; that is the logic's and the model's relock case. Cutting the leak itself
would take standard-Vt or longer devices in the UP output path, which the sheet rules out for
headroom at out = 0.5 V (the lvt switch is there because a standard PFET does not turn on there),
or a series pair with its middle node pulled to out's level while en is low.
