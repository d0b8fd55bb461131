# band_array: the band switches starved the cells at ss, 1.71 V, -40 C

**Seen.** In the first whole sign-off run the vco bench at ss, 1.71 V, -40 C gave an overlap of
-13.7 %: the band code was not monotonic at its carries (15 to 16 left a gap, 11 to 12 did not step,
19 to 20 and 27 to 28 stepped down), and code 31 gave 72 uA where 96 uA was expected.

**Cause.** The lvt NMOS switches between the PMOS band cells and `vsn` had their sources on `vsn`
(0.80 to 0.89 V there), so their gate drive, vdd - vsn = 0.82 to 0.91 V, sat about at their threshold
with body effect: the switch, not the mirror, set each cell's current, and the mirror drains rose
until the mirrors left saturation.

**Fix.** The cells' currents are steered, not switched: each mirror stays on, and two PMOS switches
on its drain pass the current into `vsn` (bit high) or dump it into `vss` (bit low). A PMOS switch's
source is the mirror's drain, which rises until the switch passes the current, so no gate drive
fixed by `vsn` can starve it, and the mirror's gate line takes no charge when a bit moves. The
mirrors became lvt PMOS 4/2 units (see band_array-reference-headroom.md). At ss, 1.71 V, -40 C the
vco bench then gave an overlap of 57.5 % (band 7 to 8 the smallest), every step monotonic.
