# Swap steps: the transistor dividers' first edge comes 5.8 ns after their release

Seen: `make swaps`, steps 8 and 9, in the run in which steps 5 to 7 did not start: not locked
(4990 and 1040 ppm over the last 20 periods). The helper's pump gave up pulses for the first 300 to
400 ns, and the ring was taken to 814 MHz before the loop turned back.

Cause: the behavioural loop deck releases div_rstb at 19 ns, and the behavioural dividers give
their first edge 0.2 ns later, 1.3 ns before the first reference edge (inside the helper's dead zone
of about 1.5 ns). The transistor dividers (div2 and divn) give it about 5.8 ns after their release:
the first divided edge came 4.5 ns after the reference edge, outside the dead zone.

Fix: from step 5 on (the dividers in transistors) the swap decks release div_rstb at 13.2 ns, so that
the first divided edge comes near the first reference edge again (step 5: 0.09 ns after it).
