# The sweep's end check took a flag with a restart still pending

Seen: the logic bench's sweep, seeds 83 and 95 (edge cases just above and just below the tuning table),
in every 144-seed run since the sweep's first one: `end: afc_err (lock low) not held for 50 periods`.
The logs (read for these two seeds): afc_err raised by the search, then a recal written during a
standby; the logic kept the recal and carried it out after the standby's exit (a new search, which
clears afc_err while it runs, then afc_err again).

Cause: a fault of the sweep's end check (benches/logic/sweep_tb.sv), not of the logic: it took the first
flag it saw after the last event, here the old search's afc_err, while the bench's own record of the
restart request (restart_pending) still said the recal had not been taken, and then wanted that flag
held for 50 periods.

Fix: the end check first waits, within the same END_NS bound, for a pending restart to be taken, and
four reference periods more (the new search starts CLOSE_WAIT = 2 periods after it and clears afc_err),
then takes the end's flag. Seeds 83 and 95 pass on it (the tree of the crossing watch, by hand,
2026-12-22); no check was dropped: the flag, its hold and the restart check are the same.
