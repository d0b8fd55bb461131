# Swap steps: the transistor phase-frequency detector came up with up set

Seen: `make swaps`, step 6 (the helper loop's pfd_dz and fll_cp in transistors), in the run with the
dividers' earlier release: not locked (176 ppm, 116 ps). fll_up was high from t = 0 to 20.9 ns, and
vctrl rose from its preset 0.905 V to 1.085 V before the first edges; the loop then settled with the
divided clock a ring period and more away from the reference, where the helper's dn pulses never
stopped.

Cause: the swap decks held fll_en high from the start. The operating point of the transistor
detector, with no edge seen yet, left its up flip-flop set; only the first divided edge reset it.
The behavioural detector starts in reset.

Fix: in the swap decks with the transistor detector, fll_en rises with div_rstb, as the start-up
sequencer will drive it: fll_en low holds both flip-flops in reset through the operating point. The
loop bench holds fll_en high from the start (no logic acts there yet); its operating point leaves
the detector in reset at tt, ss_hot and ff_cold (fll_up and fll_dn stay low until the first edges),
but nothing in the cell forces that: in the three mismatch samples at tt of the whole sign-off run it
left fll_dn set until the first reference edge (27 ns), and the loop did not lock there (see the
ref_spur_mismatch row in signoff/pending). The fix in the product is the sequencer's: fll_en low until
the divider runs.
