# fll_cp: large charge offset per pulse with plain drain switches

Seen: the first cut of `fll_cp` (mirrors switched by a series PMOS/NMOS at the drain, nothing else)
delivered, into out held at 0.6 to 1.2 V at tt 27 C, a charge per pulse of I x T plus an offset of
+11 to +12 fC for an UP pulse and -6 to -7 fC for a DN pulse, and the charge between a 2 ns and a 5 ns
pulse gave 10.8 uA for I_up against 9.66 uA at DC. The offset is as large as the charge of a 1.1 ns
pulse: the pump characteristic jumps at the edge of the dead zone and is asymmetric.

Cause: with the switch open the mirror's drain node runs to the rail (the PMOS drain to vdd, the NMOS
drain to vss). At switch-on that node's capacitance is shared into out, and the large drain step kicks
the mirror gate through the gate-drain capacitance; the gate node (about 13 kohm and a few hundred fF
for the PMOS mirror) then needs several ns to recover, so the current overshoots for the whole pulse.

Fix: current steering. While UP is low a PMOS dump switch sends I_up to vss; while DN is low an NMOS
dump switch draws I_dn from vdd. The mirrors never stop and their drains rest near 1 V, inside the out
range. The offset is now -1.0 to +0.6 fC per pulse at 27 C (-1.6 to +0.8 fC over -40 to 125 C) and the
pulse-width slope equals the DC current. Cost: the pump draws its 20 uA all the time it is enabled.
