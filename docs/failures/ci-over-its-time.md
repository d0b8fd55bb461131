# CI stopped at its time limit: the benches ran their decks one after another

Seen: the landing CI of commit 3b2f68f (`.ci/run` on a clean clone) did not finish within its 7200 s.
The coreclk sign-off's spec check took 5046 s (its rows as expected: the pending ones open, the
rest met); the faults check was still running when CI was stopped, so no verdict line was printed.
The landing CI of the commit before took 4980 s.

Cause: the sign-off ran eight bench runs at a time (its default -j, the machine's cores), and each
bench ran its ngspice decks one after another. The longest path was the loop bench at a corner: the
block benches (about 34 minutes of decks in a row: five tuning sweeps of about 2 to 2.5 minutes each,
the 800 MHz ring with its divider, the ring's start, the detector at two frequencies, the pumps, the
passives, the pulser, vtsw and standby), then the presets (7 minutes), then the closed loop (about
43 minutes). The model bench at the same corner ran the same block benches again, as did the model
bench of the circuit fault (lpf_long_resistor) at all three corners, after the spec check.

Fix (benches/runner.py, the benches' one ngspice runner):
- a cap of ngspice runs at once, a lock file a core in the system's temporary folder, shared by every
  bench run on the machine, so that the sign-off can start every bench run at once (`-j 64` in
  `.ci/run`) and still run one ngspice process a core;
- a queue for the cap by priority: the model and loop benches at the corners first (the longest
  path), then the loop's mismatch samples, then the vco, gate and bias benches;
- each bench's independent decks side by side (benches/blocks.py: bias_vref with the four held tuning
  sweeps, then the sweep between VL and VH, then the 800 MHz chain, the 500 MHz chain, ring_start,
  vtsw and standby; the vco bench's sweeps, then its lock point beside its dividers; the gate bench's
  runs; the budget's two ring transients beside the sampler's noise runs; the loop bench's presets
  beside its reference-path run);
- a deck that the build tree has already simulated on the same inputs (its text, the content of
  every file that it includes less comment lines, the vectors kept, ngspice's version) taken from
  `build/simcache`: the loop bench's block benches are the model bench's at the same corner, and a
  loop sample's sweep is the vco sample's of the same seed. The first try keyed the included files
  whole: the sign-off heads each bench's cell file with a comment that names the bench, so the model
  and loop benches' decks differed in that line alone and nothing was shared.

Two whole runs with the runner showed these faults of the queue and of the decks' order, each mended
after it was seen:
- (`.ci/run` on a clean clone of commit 9b0b22e, stopped by hand after 20 minutes) the first eight
  waiters all tried for a freed slot, so a vco run that had queued before a loop bench's deck took
  the slot as often as not: only the first waiter in priority order tries now;
- (the same run) a vco run at ss_hot, 125 C held the lock of a sweep deck that the model and loop
  benches at ss_hot waited for (the same deck, shared), and itself waited in the queue at the vco
  bench's priority behind twenty other vco decks: the ss_hot block benches stood still for about ten
  minutes. A run that waits for a deck's lock now leaves a marker with its priority, and the holder's
  ticket moves up to it;
- (the same run) model/budget.py, a process that the model bench starts, queued at the default
  priority, behind every vco and gate deck: set_priority now passes the priority to the bench's own
  subprocesses through the environment;
- (`.ci/run` on a clean clone of commit 48c9a33, whole: 6638 s, of which the spec check 4421 s and
  the faults check 1843 s) the gate bench queued
  last, behind every vco deck, and its run at tt was stopped at its time-out of 60 minutes, counted
  from its start, with one of its three decks run: a SIGNOFF FAIL. The gate and bias benches now
  queue with the vco bench, and the time-outs of these three are 150 minutes. In the same run the
  tuning's sweep between VL and VH waited for the dummy-LSB sweeps as well as for VL and VH: it now
  starts once VL and VH are in. And the faults check took about 31 minutes after the spec check: the
  loop filter's fault ran the model bench's every deck again at three corners, though the tuning
  sweeps hold no loop filter. A deck's key now holds only the subcircuits that the deck reaches.
  Checked on that run's own decks: of the model bench's 16 decks at each corner, the five tuning
  sweeps have the same key with and without the fault, and their wrdata files from the two runs were
  byte for byte the same; the other eleven reach the loop filter, have new keys, and their data
  differed. Between benches of the clean run (model and loop, model and vco, vco and loop samples,
  corners and samples), 24 pairs of decks had one key and the same data, 27 had two keys and data that
  differed.

Tried and left: a looser time step for the closed loop. The whole core from the preset at tt (run by
hand, several runs side by side), 60 ns: 109 s at the 25 ps largest step, and within 3 % of that with
trtol = 20, reltol = 3e-3 or Gear integration; 250 ns: 327 s at 25 ps, 303 s at 50 ps. The step is
set by the truncation error at the edges, not by the largest step, and a tuning sweep at a 40 ps
step already read the ring 0.24 % slow on average (up to 0.45 %) against 16 ps. The closed loop keeps
its 25 ps, and its 1.3 us of whole core (about 40 minutes) stays the longest single run.

Where it stands (`.ci/run` on a clean clone of commit cf0aa6b, 2026-12-20, with the logic's flow
bench in): 5498 s in all, not the 30 minutes that CI aims at. Build and tests 71 s; the drawn blocks'
configurations side by side 321 s; the coreclk spec check 4108 s; its faults check 997 s (every
fault caught; the runner's keys left the loop filter's fault to the decks that reach the filter).
Each bench run's time from its start to its last line, queue waits included: the model bench 1417
to 1563 s at the corners; the loop bench 3573 to 4085 s (at ff_cold: block benches 1145 s, band search
18 s, presets 393 s, closed loop 2524 s), its mismatch samples 2909 to 3059 s; the vco runs 1715 to
3577 s; the gate bench 120 s at tt, 984 and 1323 s at ss_hot and ff_cold; the bias bench 2411 to
3575 s; the logic bench 91 s; the flow bench 676 s. The closed loop at a corner, 35 to 42 minutes of
one ngspice run that starts after about 26 minutes of block benches and presets, sets the spec
check; nothing in it can start earlier, and the cores are not the limit while it runs (two to
three ngspice runs at once in its last 15 minutes). What would move it: a closed loop from a preset
nearer its lock point with fewer pull-in periods, shorter block decks on the chain that the closed
loop waits for (ring_800, det_800, pumps), and a faster presets' secant; none of them brings a 35
minute transient under 30 minutes of CI, which would take a shorter transistor run of the closed
loop than the specification's step and lock window allow at a 25 ps step. Not changed in this
session.
