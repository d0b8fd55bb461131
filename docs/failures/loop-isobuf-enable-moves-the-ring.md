# Loop bench: the ring runs 1.9 % faster while ss_en is low

Seen: in the loop bench at tt (commit df46ca6, `signoff sim signoff/coreclk.toml loop --corner tt`,
band 3, vctrl held at its preset 0.8872 V by the filter), the ring ran at 815.5 MHz from 20 to 55 ns,
while ss_en was low, and at 799.6 MHz from 60 to 100 ns, once ss_en had risen at 57 ns; vctrl moved
by less than 1 mV across the step. The bench's open-loop runs (reference held low, the same ss_en
step) show the same: 815.5 MHz before and 800.1 MHz after, within 2 ns of ss_en's edge.

Cause (the frequency step simulated, its mechanism reasoned from the cell's sheet): ss_en enables isobuf (and the pulser's window and both pumps). isobuf's input pair hangs on
the ring's outputs through its 38 fF coupling capacitors; with its tail off (en low) the PMOS pair sits
with no channel (gates and sources near 0 V), while on it sits about 1.4 V below its sources, in
strong inversion, with a much larger gate capacitance: the ring is loaded less while ss_en is low. The ring's
frequency then depends on ss_en by about 15 MHz at 800 MHz, as much as 80 mV of vctrl at the band's
187 MHz/V (13 % of the VL to VH window).

What it does in the logic's order (the logic raises ss_en only once the helper has been silent,
helper alone first, and runs the band search with ss_en low). Run once at tt by hand (not a bench):
the bench's closed-loop deck of commit df46ca6 with the same preset (band 3, 0.8872 V, the divider
in the dead zone), fll_en at 57 ns as in the bench, ss_en 11 reference periods later (268 ns, the
logic's blanking and silent count), 1.07 us. With ss_en low the ring ran at 815.5 MHz, the divided
clock drifted out of the dead zone at about 0.38 ns a period, and the helper never fell silent: its
dn pulses (up to 2.35 ns) pulled vctrl down to 0.837 V by 268 ns. When ss_en rose the ring fell to
about 15 MHz below 800 MHz at that vctrl; the sub-sampling loop slipped cycles (the sampled phase
error swept about +-0.5 ns) while the helper pulled back up, and at 1.07 us the loop had not locked
(the ring at 799.5 MHz over 900 to 1060 ns, the divided clock 2.35 ns outside the reference, up
pulses of 0.8 ns every period). The band search, too, measures each band 1.9 % fast, so a band
chosen with less margin than that leaves its window once ss_en rises (reasoned, not run).

Fix: none in the bench, which raises ss_en with fll_en (the ring's load then changes once, before
the loop acts, and the preset's open-loop runs measure the frequency with ss_en high). In the
design: enable isobuf with the ring (ring_en) rather than with ss_en, or give its pair a load that
does not change with its enable. Not done here: cells/core.spice and isobuf are not the bench's.
