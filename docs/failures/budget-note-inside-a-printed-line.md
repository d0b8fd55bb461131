# The model bench stopped: an ngspice note inside a printed hold current

Seen: the whole run of commit f91afba (`.ci/run` on a clean clone, 2026-12-22), in its faults check: the
loop filter's fault's model bench at tt stopped with "budget: the frozen-point deck printed 47 hold
currents, not the 48 asked for". Its log of the DTC's frozen-point deck (dtc_c1865_noise.log) holds the
line `i(vhNote: Starting dynamic gmin stepping`, 33 more note lines, then `_dtc_zo) = 1.4652818622e-05`.
The same bench at the three corners of the same run's spec check, on the same decks but the loop
filter's, read every line. The landing CI of commit 87ecf55 showed the model bench exiting 1 at two of
its three corners with no reason in view; this is the likeliest cause there too (not shown: that run's
logs are not here).

Cause: sim/runner.py sends ngspice's stdout and stderr into one log. ngspice writes its notes to stderr
at once and its prints to stdout through a buffer, so a note can fall anywhere inside a printed line,
and where it falls moves from run to run. model/budget.py read its printed values line by line; an
earlier mend took a note that fell after a value (seen at ff_cold), not one inside the name.

Fix (model/budget.py): without_notes takes every ngspice note and warning out of the log's text, each
up to its own line break, before parse_hold_currents and parse_conductance read it, and
parse_hold_currents reads each `i(vh_NET) = VALUE` wherever it starts, the value ending at a line
break, the log's end or the next print. Tests: tests/test_budget.py (that log's split line, a note
inside a number, other text inside a value still garbled). On that log it reads all 48.

Then the cause itself (sim/runner.py, 2026-12-23): the runner writes ngspice's standard error to NAME.err
beside NAME.log, so a note can no longer fall inside a printed line of any deck's log, not only the
budget's; check_log reads both files for error lines and solver_used both for the solver's name
(tests/test_runner.py: a warning for a missing vector lands in the .err and the printed value's line in
the log stays whole; an error line in the .err alone fails the run). Not yet run in a whole sign-off
when this was written.
