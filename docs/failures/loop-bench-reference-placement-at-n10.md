# Loop bench: at N = 10 the reference was placed more than half a ring period from the divided clock

Seen: the first run of `make sweep-n` (the loop bench at tt with CORECLK_LOOP_N=10, band 6, dlsb 0
from the model's band search at N = 10; commit c94e2b1 with the sweep's changes, 2026-12-19) stopped
after its first open-loop run with "the placed reference edge is more than half a ring period from
the divided clock's". The runs at N = 12, 14 and 16 went on.

Cause: the bench's placement of the reference (place_reference). It wants the first sampling edge
with ss_en high to come PHASE_ERROR (0.14) of a ring period after a locking crossing of the open-loop
run, with the reference's edge within half a ring period of the divided clock's. It took the locking
crossing nearest the wanted sampling edge itself, not the one PHASE_ERROR of a period before it: the
edge then moves by the crossing's distance plus 0.14 of a period, up to 0.64 of a period. At N = 10
(2 ns ring period) the crossing nearest the wanted edge was 1.15 ns (0.575 of a period) from the
divided clock's, past the half period; at N = 12, 14 and 16 at tt, and at every corner and sample of
the whole run of commit 48c9a33, the choice had fallen inside the half period.

Fix (in the bench): the crossing taken is the one nearest the wanted edge less PHASE_ERROR of a
period, which moves the reference by at most half a ring period (at N = 10: -0.85 ns, -0.425 of a
period). Where the old choice was inside the half period it is the same crossing (the other crossings
lie a whole period off), so every deck that the old placement let run is unchanged: replayed on the
open-loop and reference-path waveforms of N = 12, 14 and 16 at tt, of ss_hot, ff_cold and mismatch
samples 1 to 3 of the whole run of 48c9a33, the reference's first edge came out equal to the decks'
to their printed digits. A test (tests/test_loop_n.py) places a reference on a ring whose crossing
nearest the wanted edge is 0.59 of a period away. The run at N = 10 was started again, alone, on the
fixed bench, by the same command.
