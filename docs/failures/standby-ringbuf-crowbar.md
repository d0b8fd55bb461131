# standby: ringbuf conducts from rail to rail on the stopped ring's floating outputs

Seen: the bias bench (schematic, the analog core in standby with
ring_en low) gives ringbuf the largest share of the standby current: 61.5 uA at tt, 151 uA at ss,
1.71 V, 125 C, 101 uA at ff, 1.89 V, -40 C, and 320 uA at ff, 1.89 V, 125 C (10.8 uA at ss, -40 C).
At tt the operating point leaves every ring node (rop, ron, r1p .. r2n) at 0.81 V and ringbuf's first
stage outputs a1 = b1 at 1.00 V. The floating state is ill-defined: at ss, -40 C two runs that
differed only by 0 V ammeters in the vctrl pins gave div2 3.95 uA and 0.00 uA (ck left at a
different level by ringbuf).

Cause: with ring_en low the band array opens the ring's starving devices (vsn pulled to vss, vsp to
vdd), so no stage drives its outputs: they float to a level that leakage sets, between the rails.
ringbuf is DC-coupled inverters with a cross-coupled pair, so a mid-rail input turns on both devices
of its first stage and of the pair. The loop and vco benches start the ring from an initial condition
and never see the stopped state.

Fix (not made here: ring_stage, band_array and ringbuf are not this bench's cells): park the ring's
outputs at a rail while ring_en is low, for instance two small NMOS pull-downs on the ring's outputs
(or on ringbuf's first-stage inputs) gated by the inverted enable, in a leaf that gets ring_en (a port
added to ringbuf, or band_array's enable brought to the ring stages). Both inputs low leave a1 and b1
high with no conflict in the cross-coupled pair and no current. A parked ring also starts from a known
state, which the loop's start-up needs.
