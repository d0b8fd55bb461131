# vco bench: ngspice stopped at a corner of the vctrl source

**Seen.** The vco bench's lock-point run (vctrl stepped through the bench source) stopped at tt,
-40 C and 125 C with "Timestep too small; time = 5.41e-08, timestep = 2e-23", at the second corner
of the source's PWL; an exploratory run with 30 ns segments stopped the same way at 62 ns. The
same decks ran with a largest step of 15 ps instead of 16 ps.

**Cause.** Not found in the circuit: the stop came at a breakpoint of the source, at a step of
2e-23 s, with the node named in the message a DC source; it moved with the largest time step,
which points at ngspice's handling of breakpoints.

**Fix.** Every deck of the bench sets `.options minbreak=1e-13` (breakpoints closer than 0.1 ps
are merged); the failing deck then ran through with the 16 ps step. A failed run still fails the
bench.

## Again, at the end of a run

Seen: with the lock and supply segments cut to 14 ns, the supply deck at tt, 125 C stopped with
"Timestep too small; time = 4.81e-08 ... trouble with node vs_dl#branch", the time being the run's own
end, the last segment's end (signoff sim signoff/coreclk.toml vco --corner tt --at temp=125, commit
2228b89 with the segment change, 2026-12-19). The same deck run alone to 0.25 ns past that end ran
through.

Fix: every coded deck runs TAIL = 0.25 ns past its last segment (the segments, and so the
measurements, are unchanged).

The tail alone did not do: a deck with six 30 ns segments stopped in the same way at its end, 186.35 ns
(by hand, ss_hot header of commit a0ad992's run), and ran through when it ended at 186.368 ns, a whole
number of its 16 ps steps, or at 187.35 ns. Every coded deck now ends on a whole number of steps past the
tail (vco.whole_steps).
