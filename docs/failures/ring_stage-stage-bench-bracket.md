# stage bench: the first bisection bracket did not reach 800 MHz

**Seen.** The first cut of benches/stage.py bracketed the reference current between 40 and 400 uA.
`signoff sim signoff/ring_stage.toml stage --corner tt` (the first cut of the bench, before its
commit 062c983, 2026-12-19) stopped at once at both temperatures: "stage_lo, ring s at 40.00 uA: the ring
does not oscillate: 1 whole cycles after 5 ns, not 4"; at ff_cold, -40 C it stopped the same way at
100 uA. A sweep of the schematic ring (tt, -40 C) gave 382 MHz at 160 uA and 695 MHz at 320 uA.

**Cause.** The bracket was guessed from the band array's unit current. The ring's starve devices sit in
triode on the diode's line, so they carry far less than the 1:2 width ratio to the diode suggests, and
800 MHz takes 359 to 395 uA into the NMOS diode over the corners and temperatures; at 40 uA the ring
runs far below the cycles that the run's length holds. A second slip in the same cut: the frequency
function took its start time as a default argument, so the start-up margin that a later edit set was
not the one used.

**Fix.** The bracket is 250 to 600 uA, which held 543 to 590 MHz at its low end and 1108 to 1232 MHz at
its high end in the sign-off run (commit f3a9f24's bench, 2026-12-19); a bracket that does not hold
800 MHz still fails the bench. The start time is passed explicitly; a run is 3 ns of start-up and eight
periods of 800 MHz, and a run in which a ring went faster than 50 steps a cycle is made again with a
finer step.
