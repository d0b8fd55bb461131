# band_array: the band reference followed the supply

**Seen.** The ring at band 3, vctrl 0.886 V, tt ran 828.0 / 870.6 / 911.5 MHz at vdd 1.75 / 1.80 /
1.85 V: 835 MHz/V, about 4.3 times its tuning gain; the total band current rose 25 % from 1.71 to
1.89 V. Over the corners band 0 at VL spread from 407 MHz (ss, -40 C) to 779 MHz (ff, 125 C), so
range_low was missed at five of six points.

**Cause.** The reference was (vdd - Vsg) / RREF, a PMOS diode and a resistor from the supply: only
0.45 to 0.61 V sat across RREF, and that voltage moved with vdd and with Vsg's temperature
coefficient.

**Fix.** A self-biased Vgs/R source inside band_array (MR1, MR2, RREF, MREF, MR4, with a start-up),
of the same res_high_po as the V-to-I's RV. Its current comes from no node that vdd sets, and MR1
runs near its zero-temperature-coefficient point, so the unit current stays within 2.21 to 2.00 uA
from -40 to 125 C at tt (DC runs of the netlist). The ring's supply sensitivity at the lock point
and the range at every corner are in the vco bench's figures (docs/failures/vco-figures.md, written from those runs).
