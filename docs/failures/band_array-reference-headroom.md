# band_array: no headroom for the Vgs/R loop with standard PMOS mirrors

**Seen.** With standard pfet_01v8 2/1 mirrors the reference sat at tt with pr = 0.67 V, x = 0.66 V
and y = 1.70 V: MR4 was in triode (5.7 uA against MREF's 7.8 uA), and at ss, -40 C the loop did not
reach its operating point at all.

**Cause.** The loop needs vdd above Vsg(MREF) + Vds(MR2) + Vgs(MR1). A standard 2/1 pfet needs
1.13 V of Vsg at 2 uA at tt and 1.24 V at ss, -40 C (DC runs of a single device); with MR1's
0.7 V that leaves nothing in 1.71 V.

**Fix.** Every mirror of the array (MREF, MR4, the base, the band cells, the V-to-I's copies) is a
pfet_01v8_lvt (0.62 V of Vsg at tt, 0.81 V at ss, -40 C), MR1 and MR2 are nfet_01v8_lvt, and MR2 is
wide (20/0.5) for a small Vgs. At ss, -40 C the reference now sits with pr = 0.88 V, x = 0.74 V,
y = 1.42 V, MR4 in saturation.
