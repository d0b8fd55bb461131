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

What it does (reasoned, not run here on the logic): the logic on its branch raises ss_en only once
the helper has fallen silent (helper alone first), and runs the band search with ss_en low. The
search then measures each band 1.9 % fast, so a band chosen with less margin than that runs out of
its window once ss_en rises; and the helper, silent with the ring on frequency while ss_en is low,
hands over to a ring that drops 15 MHz at the hand-over, a frequency error the sub-sampling loop
must pull in while the helper, outside its dead zone within a few periods, pulls as well.

Fix: none in the bench, which raises ss_en with fll_en (the ring's load then changes once, before
the loop acts, and the preset's open-loop runs measure the frequency with ss_en high). In the
design: enable isobuf with the ring (ring_en) rather than with ss_en, or give its pair a load that
does not change with its enable. Not done here: cells/core.spice and isobuf are not the bench's.
