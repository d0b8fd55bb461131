# band_array: standard-Vt band switches starved the large band cells

**Seen.** With NMOS switches 1/0.15 (standard Vt) between the PMOS band cells and `vsn`, code 31 gave
74 uA where 99 uA was expected; the 16 and 8 cells' PMOS mirrors had 0.05 and 0.14 V across them.

**Cause.** `vsn` sits at 0.8 to 1.0 V: the switch's gate-source voltage is 0.94 V against a threshold of
0.89 V with body effect, so the switch was nearly off for 55 uA.

**Fix.** lvt switches, width by weight (4, 2, 1, 1, 1, 1 um); every cell now carries its weight within
1 percent (16 cell 54.8 uA for 16 x 3.43 uA).
