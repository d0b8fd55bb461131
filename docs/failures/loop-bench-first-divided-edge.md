# Loop bench: the divided clock's first edge came a reference period before the reference

Seen: the first closed-loop run of the whole transistor loop at tt, 27 C (`signoff sim
signoff/coreclk.toml loop --corner tt`) did not settle: freq_err_ppm 605, phase_pp_ps 280 over the
last 20 reference periods. vctrl fell from its preset 0.886 V to 0.714 V in the first 47 ns, the
ring ran near 790 MHz for about 250 ns and slipped one and a half ring cycles against the divided
clock; from then on the helper's pump gave an up pulse of 0.4 ns every period (fb 1.92 ns behind
ref, outside the dead zone of about 1.5 ns), and the sub-sampling pumps held against it with a
phase offset, still moving at the end of the run.

Cause: the bench placed the first reference edge on the divided clock's first edge after 40 ns. The
divider, released at 20 ns, gave its first edge at 25.7 ns, with no reference edge near it: the
phase-frequency detector held fll_dn high for 19 ns, until the first reference edge, and the helper
pump took about 190 fC off the filter.

Fix: the reference's first edge is placed on the divided clock's first edge after the divider's
release, so that every divided edge has a reference edge within the dead zone from the start.

Noticed and left open: a sub-sampling lock point just outside the dead zone (a ring period and a
half away from the divided clock's) is a stable point of the two loops together, because the
helper's charge grows only with the part of the error beyond the dead zone while the sub-sampling
pumps can hold up to about 16 fC a period. In product use the logic hands over (fll_en) once the
ring is near lock; the handover is part of the logic, not built yet.
