# lpf: a filter derived on the provisional set lands 1.6 times low on the measured one

**Seen.** R1 = 11.5 kohm, C1 = 18 pF, C2 = 1.2 pF, chosen with the loop equations on the provisional
sets (tt, ss_hot, ff_cold; tt's tau at each) for 2.9 to 4.5 MHz and 65 degrees, gave 2.26 to 2.70 MHz
(margin 61.7 to 64.3 degrees) on the block benches' measured set at tt (tests/cases/model_params_tt).

**Cause.** The provisional set's block figures are the first loop's first cut, and its tuning curves'
middle points came from a separate sweep: at tt Kvco at N = 12 is 314.8 MHz/V there against 166.8 MHz/V
in the measured set (band 0 at 0.90 V: 672 against 648 MHz, the ends equal). The measured set's detector
slope is 23 % higher and its pumps' Gm 18 to 24 % lower.

**Fix.** R1 re-derived on the measured set: 16 kohm (C1 and C2 kept) gives 3.0 to 3.8 MHz and at least
67.3 degrees over N = 12, 14, 16 at tt. The provisional sets now read 4.2 to 6.7 MHz with it; they are
superseded where a measured set exists, and the corners wait for theirs.
