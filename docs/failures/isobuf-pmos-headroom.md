# isobuf: PMOS pair and tail mirror out of headroom

**Seen.** Two first cuts of the isolation buffer (PMOS differential pair, resistor loads to vss) did not reach the
intended current or common mode.
1. A pair DC-coupled to the ring (gates at the ring's 0.9 V common mode) cannot work: `pfet_01v8` at W = 5 L = 0.15
   carries only 57 uA at |Vgs| = 0.9 V (about 0.33 mA is needed per side at the crossing), so the tail node would have
   to sit above vdd.
2. With the pair AC-coupled (gates at 0 V), a tail mirror of `pfet_01v8` W = 4 L = 0.5 ran at |Vgs| = 1.5 V for 70 uA:
   only 0.3 V was left across the reference resistor, the current came out 25 % low (common mode 0.42 V instead of
   0.55 V) and the tail had little saturation margin.

**Cause.** The 1.8 V core PMOS has |Vth| near 0.85 V, higher still at L = 0.5; the 0.9 V input common mode and a
1.8 V supply leave no room for a pair, a tail and a reference drop in series.

**Fix.** The pair's gates are AC-coupled (38 fF MIM, 51 kohm res_high_po to vss, corner near 70 MHz), so their DC level
is 0 V and the tail node sits near 1.4 V; the pair's body is tied to its source. The mirror uses `pfet_01v8_lvt`
W = 10 L = 0.5 (|Vgs| = 0.82 V at 86 uA), leaving 0.8 V across the reference resistor. Result at tt 27 C: common mode
0.57 V, 0.30 V per side at 800 MHz, 0.78 mA.
