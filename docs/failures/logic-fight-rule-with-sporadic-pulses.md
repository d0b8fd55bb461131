# The hand-over's fight rule: no fight and no lock with sporadic helper pulses

Seen: the model with the helper detector's narrowest output pulse (fll_gap_up, fll_gap_dn, a new block
figure: the cell gives no pulse at all below 0.1 to 0.2 ns in the dead zone fit's measure) around the
logic. At ss_hot, N = 12 and 14, with a gap of 0.1 ns set by hand, and with the fight rule of 16 events
in consecutive periods, the cold start never ended (the scenario's 20 us time-out): the loop stayed in
S_SS. With a window rule tried next (3 events of one direction in a window of 8 periods), tt, N = 14 on
the gaps the block bench measured did the same: a dn event every 8 periods, at 699.6 to 700.2 MHz.

Cause: the sub-sampling loop holds a lock point just outside the helper's dead zone. Each helper pulse
pushes the phase back in; the phase drifts out again in some periods, and the next pulse comes only
once it is past the cell's gap. The silent count never reached LOCKCFG, nor the settling wait its 25
periods, and the events never came close enough together for the fight rule. Before the gap the model
passed every pulse wider than 1 ps, and no scenario or sweep case showed this (its pulses at such a lock
point were not read case by case).

Fix: a fight is FIGHT_N = 4 events of one direction with none of the other between them, however far
apart (rtl/fll_ctl.sv). In the model on the block figures of this tree at the three corners every cold
start ends, the longest at tt 4.45 us, ss_hot 4.77 us, ff_cold 4.25 us (docs/logic.md; with the lock's
settling wait of 30 periods).
