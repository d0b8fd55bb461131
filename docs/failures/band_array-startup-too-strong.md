# band_array: a strong start-up device held the reference in a wrong state

**Seen.** In the first DC runs of the Vgs/R reference, code 0 gave 121 uA (20 uA wanted), with pr
at 0.35 V, x at 0.34 V and y at vdd: MR2 had no drain-source voltage and MR1 was off.

**Cause.** The start-up device MSU (nfet 0.5/0.5) drew about 100 uA from pr when st was high; that
pulled pr below x, MR2 went into deep triode and could not raise x, MSN never turned on, and st
stayed high: a second stable state, held by the start-up itself.

**Fix.** MSU is a weak nfet 0.42/4: it draws a few uA, less than the reference's own 8 uA, so it
cannot pull pr below x; once x rises MSN (nfet_lvt 1/1) pulls st to 20 to 45 mV and MSU is off. The
reference then started in every run: en steps at tt 27 C, ss -40 and 125 C, ff -40 and 125 C (x
reached 0.6 V 45 to 100 ns after en rose), and on a 20 us supply ramp with en high.
