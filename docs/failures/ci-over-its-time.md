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

Where it stood after the whole run of commit cf0aa6b (`.ci/run` on a clean clone, 2026-12-20, with
the logic's flow bench in): 5498 s in all, not the 30 minutes that CI aims at. Build and tests 71 s; the drawn blocks'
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
loop than the specification's step and lock window allow at a 25 ps step. Not changed then.

## Over 7200 s again: the landing CI of commit 01208ef

Seen: the landing CI of commit 01208ef (no bench's decks changed since the run of cf0aa6b) did not
finish within its 7200 s. Its coreclk spec check took 5654 s there, against 4108 s in the run of
cf0aa6b here; the faults check was still running when it was stopped.

Cause, read off the decks' own files (a deck's .sp is written when it queues, its .log when ngspice
starts, its .dat when it ends) in whole runs started here on clean clones and stopped by hand once
their first half hour showed the order of the decks (commits 838f14d, 7bdd12c, 0edea3c and 58ce13b):
- the drawn blocks' configurations ran before coreclk's, 321 to 464 s, though in the run of cf0aa6b
  coreclk's last 15 minutes left cores free;
- the sign-off starts the gate bench some 33 s before the model and loop benches (whose netlists hold
  every cell): in the run of 838f14d its decks took all eight cores for the first 150 s;
- a deck on a corner's longest path is written once its predecessor's waveforms are read, and the
  slot that the predecessor freed went to a run that had queued meanwhile: in the same run, ff_cold's
  tuning run between VL and VH waited 232 s, behind a mismatch sample's sweep;
- the tuning run between VL and VH waited for the runs held at VL and VH (for their levels), and the
  800 MHz chain waited for all five tuning runs, the dummy-LSB ones too: at ff_cold in that run the
  run between queued at 473 s and started at 705 s, and ring_800 queued at 993 s;
- the presets' open-loop runs (393 to 424 s at a corner in the run of cf0aa6b, one after another)
  waited for the band search, which waits for every block deck;
- the model bench ran its three parts (run.py, loop.py, budget.py) one after another.

Fix:
- .ci/run runs the drawn blocks' configurations beside coreclk's; their benches queue last
  (priority 6) and wait at their start for coreclk's first decks, and their time-outs (120 minutes)
  allow for the wait;
- benches/runner.py: `ahead()` queues a corner's longest path one priority step before the rest of
  its bench (the tuning runs with dlsb 0, the 800 MHz chain, the loop's presets and closed loop);
  priorities 1 for the corners, 3 for the mismatch samples, 4 for the vco, gate and bias benches;
  the model and loop benches hold their place in the queue from their start until their first
  ticket (`hold_place`); a bench of a later priority waits at its start until an earlier ticket is in
  the queue, or 90 s (`wait_for_first`); an ended run of priority 0 keeps its slot 3 s for the next
  run of its process (GRACE);
- benches/blocks.py: bias_vref first (some 15 s), then the tuning run between VL and VH at the middle
  of bias_vref's levels, beside the runs held at VL and VH (the two sets of levels agreed to 0.01 mV
  in the run of cf0aa6b at tt: 0.601384 and 1.20069 V against 0.60138 and 1.20069 V); the dummy-LSB
  runs beside the chains, which start from the dlsb-0 rows;
- benches/loop.py: at a corner the presets' open-loop runs and the reference path's run start in
  early/ as soon as the tuning rows are in, in the band whose window holds 800 MHz with the most
  margin; when the band search ends on that band (it did at tt and ff_cold, not at ss_hot, in the
  run of cf0aa6b), the presets' decks are the same decks and the runner takes them from those runs;
- benches/pll.py: the model bench's three parts side by side.

Measured on the way, and left:
- the sign-off's ngspice set-up for the benches (its .spiceinit, as the kit's own: ngbehavior=hsa,
  which the kit sets for its W and nf convention) makes device evaluation about 1.5 times slower on
  these decks than ngspice's default mode: the tt tuning run at VL, its first 100 ns, 72 s against
  47 s, with the same iterations and time points. Left as it is: it is the sign-off's environment;
- eight copies of one tuning deck side by side each ran as fast as one alone (39 to 50 s against
  44 s); whether the larger whole-core decks slow one another when many run at once was not measured
  on its own;
- a 25 ps largest step in the tuning runs (against 16 ps): 12 to 21 % faster, the frequencies 0.07 to
  0.09 % lower on average and up to 0.27 % lower at the top of the range (the tt run at VL, the ff_cold
  run at VH): not taken;
- the loop filter's fault runs the 800 MHz chain again at three corners (the ring and detector decks
  reach the filter: it holds the ring's vctrl and loads the pumps' outputs), and with it the faults
  check after the spec check.

Where it stands (`.ci/run` on a clean clone of commit a6ef7c7, 2026-12-20, 07:36 to 09:29, empty
HOME, env -i): exit 0, 6770 s in all, within the landing CI's 7200 s by 430 s and not the 30 minutes
that CI aims at. coreclk: SIGNOFF OPEN (26 of 30 spec items, the other four the pending rows; faults
3 of 3 caught); its 84 figures the same, digit for digit as printed, as in the run of cf0aa6b, and
lock_typical_freq met at tt. Build and tests 77 s; coreclk's spec check 5279 s and faults check 1352 s
(it ended 6710 s after the start); the drawn blocks' configurations beside it, SIGNOFF PASS each,
ended 5748 s (band_array), 6651 s (isobuf) and 6770 s (ring_stage, its layout fault caught in 105 s):
their benches, queued last, ran in coreclk's faults check. The loop bench: block benches 972 s
(ss_hot), 1225 s (ff_cold), 1402 s (tt, where the 500 MHz chain waited 490 s for slots behind the
longest paths); presets 0 s at tt and ff_cold (taken from the early runs) and 535 s at ss_hot (the band
search ended one band above the tuning rows' band); closed loops 3017 to 3819 s, against 2082 to
2524 s in the run of cf0aa6b; the mismatch samples' closed loops 2093 to 2202 s (1360 to 1489 s).

What this run shows, and what is left:
- the closed loops, the longest runs, ran some 45 % slower than in the run of cf0aa6b, with six of
  them and two other decks at once for most of their length (in that run too, for about half of
  it); and the machine's own speed moved during the session: the same 150 ns of the ff_cold closed
  loop, alone on the machine, took 264 s at 05:30 and 194 s at 09:35. Times from one whole run to the next here differ by a
  quarter or more for reasons outside the project, and the landing CI's machine may be slower still
  (its spec check of commit 01208ef took 5654 s against 4108 s here for the same decks);
- the sign-off is bound by the whole work of its decks, not by one path: with the runner's order the
  cores were busy to the end of the spec check, and the drawn blocks' benches ran in the faults check;
- what would cut the work itself, not tried in this session: ngspice's default mode instead of the
  sign-off's hsa for the benches' own decks (about a third of the device evaluation, above), which
  would need `.option wnflag` or its like for the nine devices with nf = 2 and a whole-run comparison
  of every figure; fewer whole-core decks at once while the closed loops run (their runs slow as
  more run beside them); the ring decks' vctrl held by the bench source, as the vco bench holds it,
  so that the loop filter's fault runs only the decks that the filter loads.

## The store of kept runs and the queue go

Seen (a design review of commit 1bbb167, read and measured): most of the work of the changes above
went into benches/runner.py's machine-wide queue by priority and its store of kept runs
(`build/simcache`), which let one bench take another's results. The house rules say that benches
share no results and write no cache, and a scheduler is not IP. The same commit took 6770 s on a
loaded machine and 2863 s on a quiet one; priced without the store, its decks were about 340
core-minutes, much of it work that no row needs (the vco bench's lock, supply and divider runs, the
gate bench's 40 % and 60 % duty decks, most of the bias bench's 2 us, ring_start's 300 ns, and the
32-band tuning transients where an operating point a code serves).

Cause: the benches' time was cut by sharing and ordering runs instead of by shortening the decks.

Fix: benches/runner.py is gone. sim/runner.py is a plain runner: it writes a deck in the bench's own
run folder, runs `ngspice -b` there (one thread), checks the log, reads nothing of any other run, and
counts the run's CPU seconds, which each bench prints; a bench runs at most three of its own decks at
once. `.ci/run` runs `signoff run -j $(nproc)`. The decks themselves are cut to what their figures
need (each bench's head says how long each deck is, and why). What the whole run of CI then took,
bench by bench, is in the README.

### What the plain runner's whole run took (commit 9b5099f)

Seen (`.ci/run` on a clean clone of commit 9b5099f, 2026-12-20, 8 cores, `signoff run -j 6`): 7306 s
in all (coreclk's sign-off 7234 s, its faults check 1271 s of it), against the 45 minutes and 250
ngspice core-minutes that CI now aims at; the spec check's benches used 26844 ngspice CPU-seconds (447
core-minutes), the loop bench 20168 of them, and the faults 3746 more (510 core-minutes in all; the
README gives the table by bench). The closed loops ran at 1.63 to 1.88 ngspice CPU-seconds a
nanosecond of the whole core (1.67 at tt), not the 0.57 that a design review measured over the first
100 ns at tt: 1.55 us at tt (64 periods after the step) took 2580 s, 1.75 us at ss_hot and 1.47 us at
ff_cold 41 to 50 minutes each, and each started after 15 to 25 minutes of block benches and presets
run beside every other bench's decks. The block benches cost 720 to 1120 CPU-seconds a set, nine sets
a run (the model and loop benches at each corner, the loop's three samples) and three more in the
loop filter's fault.

Cause: the specification's transistor closed loop with a step record of at least 60 periods at tt is,
on this machine, one ngspice run of some 45 minutes; with the block benches before it and the faults
check after it, the path alone is over an hour, and the sum of the decks over 8 cores about as long.

Left: the rows' record lengths are the specification's and the review's (60 periods after the step
at least); the time step (25 ps) and the kit's convention (`ngbehavior=hsa`) were kept. What would cut
the path: a preset vctrl at the closed loop's own lock point (so that the lock window needs no slow
tail), block benches that share fewer long decks with the loop bench's samples, and a closed loop
started before the last block decks are in.

### The landing CI of commit 9812268 did not end within 7200 s

Seen (the landing CI's own report): coreclk's spec check took 7033 s there (26 of 30 items, the four
pending rows failed as before; ref_spur now printed at the corners) and the faults check had not ended
by 7200 s. The same benches' decks had taken 5962 s of spec check here on commit 9b5099f, before the
two-band early presets (6a0ebc5), whose open-loop chains ran in both bands beside the block benches'
decks, three slots a bench process, and so slowed the block benches' own path at every corner.

Measured here (2026-12-20, by hand, on that run's decks and on this tree, ngspice alone or nearly):
- the block benches at ff_cold, alone: 635 s of wall; their longest path the tuning table (99 s),
  ring_800 (156 s of CPU), det_800 (211 s, after ring_800 for its reference period) and pumps (153 s);
  at tt 260 s in all;
- the model bench at ff_cold, alone: 865 s (the budget's ring runs 209 s after the block benches);
- a 40 ns cut of an open-loop core deck at ff_cold: 96 s of ngspice analysis, 1614 time points (the
  25 ps largest step bound almost everywhere), 4.8 Newton iterations a point; a 35 ps and a 50 ps
  largest step took 91 and 111 s (the iterations rose from 7771 to 6596 and 8782); reltol 2e-3
  87 s; gear 111 s; `.save` of the probed vectors alone 91 s (peak memory 629 MB). The cost is the
  iterations, not the step, and was left as it is.

Fixes (this tree): the step at a corner is a pair of closed-loop runs of one deck side by side (held
and stepped; docs/failures/agreement-step-record-length.md), each shorter than the single run before;
the presets run after the band search in rounds (two runs side by side, then one a round), and the
early presets are gone; a mismatch sample takes its lock offset from its own block benches (its
250 ns detector run on the core deck is gone); det_800 takes its reference period from the tuning
table and runs beside ring_800; the sign-off's configuration runs the model bench at nice 6, the vco,
gate and bias benches at nice 8 (one ngspice run at a time) and the loop's mismatch samples at nice 2 (signoff/coreclk.toml's commands, $SIM_WIDTH in sim/runner.py), the loop's corners at the
default; `.ci/run` runs coreclk's sign-off with 17 bench runs
at once (where the machine has 20 GB of memory or more), so that the loop's corners start at once
beside the vco and model benches.

A first run of `.ci/run` on this tree (commit 08cd4b4, then with the model bench at nice 2, the vco,
gate and bias benches at nice 4 and the samples at the default) was stopped after 38 minutes: the
corners' block benches had taken 14 to 16 minutes and their presets' open-loop runs 4 to 8 minutes
each (2 alone), and their closed loops ran at 40 % of a core (2:12 of CPU in 5:28 at ss_hot), beside
some twenty other ngspice runs (a load of 26 on 8 cores); at that rate the pair at ss_hot would have
taken some 90 minutes. A second run, with the model bench at nice 4, the samples and the short benches at nice 6, was
stopped after 10 minutes: the corners' block decks had half a core each (3:27 of CPU in 6:50). The
levels above are the mend; the time-outs of the benches that step aside are 90 minutes.

A third run (commit 2df44b0: the model bench at nice 6, the short benches at 8, the samples at 10)
was stopped after 41 minutes. The corners' block decks had some 60 % of a core and their closed loops
75 to 82 % (17:14 of CPU in 22:56 at ss_hot); at that rate the pairs would have ended some 68 to 76
minutes in, and the samples, which had had 8 % of a core, would have run their whole path after them
(their block decks, presets and closed loop, about 28 minutes alone): some 95 minutes for the spec
check and 110 with the faults, against the landing CI's 120 on a machine that had run this project's
spec check some 35 % slower than this one. The sum of the work, not the order, bounds the run: about
31000 ngspice CPU-seconds in the spec check with the pair at every corner, 65 minutes of 8 cores.

What was changed: the pair runs at tt alone in the sign-off (benches/loop.py STEP_CORNERS); at ss_hot
and ff_cold the loop bench runs the lock run that a sample runs (10 periods to settle, the 20-period
lock window), some 9000 CPU-seconds less; `make agree` runs the pair at every corner
(docs/sweeps/agree.md). The agreement rows stay in signoff/pending, measured at tt in CI.


### What the whole run of commit a9c7e34 took

Seen (`.ci/run` on a clean clone of commit a9c7e34, 2026-12-21, 8 cores, `signoff run -j 17`): 5475 s
in all; coreclk's spec check 4648 s (SIGNOFF FAIL on lock_phase and ref_spur at ff_cold:
docs/failures/loop-bench-short-lock-run-at-ff-cold.md), its faults 752 s (3 of 3 caught); the drawn
blocks' configurations beside it ended 972, 1538 and 2191 s in. ngspice CPU 30498 s (508
core-minutes), the loop bench 19456 of it. The loop bench's paths: tt 3416 s (block benches 643 s,
presets 335 s, the pair 2421 s at 1.58 CPU-seconds a nanosecond), ss_hot 2462 s, ff_cold 3172 s; the
mismatch samples 3130 to 3200 s each, their block benches 1500 to 1800 s at nice 4 beside the
corners: the samples were the spec check's last benches. The vco benches took 1114 to 1755 s at nice
8 and the model benches 2900 to 3027 s at nice 6, within their 90-minute time-outs.

Left: the mend at ff_cold (30 periods to settle at a corner without the step) adds some 20 periods to
ss_hot's and ff_cold's lock runs, about 25 CPU-minutes, not run whole. The sum of the decks, not one
path, still bounds the run; what would cut it most is a loop that settles sooner (a wider bandwidth
at the slowest corner shortens the step's record and the presets' tails), not the scheduling.
After that run the samples' niceness went from 4 to 2 (signoff/coreclk.toml), so that their block
decks are not left to the corners' end; not run whole.


## Over 7200 s again: the landing CI of commit d428204

Seen: the landing CI of commit d428204 (the ring of two stage cells a position and two band array
slices) did not finish within its 7200 s; it was still in coreclk's spec check when it was stopped.
The same decks had taken 7277 s here (`.ci/run` on a clean clone of commit c1c6e9e: spec check
6055 s, faults 1110 s, 45650 ngspice CPU-seconds in all, 761 core-minutes on 8 cores).

Cause: the work of the decks. The second cell at each ring position and the second band array
slice (109 more devices in every deck that holds the ring) made every ring, detector and whole-core
deck dearer, and the sum of the decks over 8 cores was already near the limit.

Fix: the decks run on KLU, ngspice's sparse LU for circuit matrices, in place of Sparse 1.3, its
default (sim/runner.py writes `.options klu` after each deck's title and fails a run whose log names
another solver). ngspice-45 has no noise analysis on KLU, so the budget's .noise decks (the ring's
frozen points and the sampler's two phases) ask for Sparse 1.3. Nothing else of any deck moved.
Measured on this machine (2026-12-21):
- the block benches' ring_800 at tt (87 ns of the ring with its loads and divider), the two solvers
  side by side: 146 s of CPU on KLU against 197 s, the same 5890 time points, the ring's rising
  crossings within 0.03 ps of each other;
- the loop bench's whole core at tt from its preset, closed, its first 100 ns, side by side: 163 s
  against 251 s, the 86 rising crossings within 3e-6 ps, vctrl within 0.4 nV; the operating point
  took the same dynamic gmin stepping on both. (A design review of commit 1bbb167 found KLU 3 to 9
  times slower on the whole core, with source stepping; that was not seen here, with ngspice-45 and
  the kit's set-up as the sign-off gives it.)
- the model bench at tt, one bench at one corner (`signoff sim ... model --corner tt --samples 0`),
  once on each: 1559 ngspice CPU-seconds on KLU against 2150 (block benches 1051 against 1469, the
  budget 508 against 681), 701 s of wall against 971 s; every figure the same as printed but
  jitter_ps (7.2856 against 7.2854 ps), and every key of the parameter file within 4e-6 of the
  other's but the standby leak's slope (3.5e-4).

### KLU's operating point: the whole run of commit b74c7bb, stopped by hand

Seen (`.ci/run` on a clean clone of commit b74c7bb, 2026-12-21, started 15:16, stopped by hand at
16:54, 98 minutes in, with coreclk's spec check not ended): the model benches ended at 4501 to 4840
s of wall with 1713 to 2068 ngspice CPU-seconds each; the loop's closed loops at tt and ff_cold and at
the third mismatch sample had run; the closed loop at ss_hot (1.07 us, started 25 minutes in) had
run 73 minutes and 58 CPU-minutes, and the first two samples' closed loops were in the same state.
Their logs: on KLU, dynamic gmin stepping, true gmin stepping and source stepping had all failed,
and ngspice had gone on to its transient operating point ("Transient op started"). In the block
benches and the open-loop presets KLU's dynamic gmin stepping failed on many decks too, and true
gmin stepping then found the operating point.

Cause: KLU's operating point is weaker than Sparse 1.3's on the whole core. The same closed-loop
deck at ss_hot, cut to 50 ps, run by hand on both: Sparse 1.3 found the operating point directly (no
stepping), 10 s of CPU in all; KLU failed every stepping and its transient operating point had not
ended after 4 minutes.

Fix (sim/runner.py): a run on KLU is watched while it seeks its operating point, and once its log
says "Transient op started" it is stopped and run again on Sparse 1.3; its CPU seconds count with
the rest, and the bench's CPU note says how many runs fell back. On the deck above: 55 s on KLU to
the transient operating point, then 12 s on Sparse 1.3. Not run whole yet when this was written.

Found after that (run by hand, 2026-12-21): the closed-loop decks that stopped at their first time
point on KLU are the loop bench's metered core (benches/power.py metered_core: a 0 V source in each
block's supply, for the power by block). The tt deck of that run cut to 0.2 ns stopped the same way
on KLU (dynamic gmin stepping failed, true gmin stepping completed, then "Timestep too small;
initial timepoint"); the same deck with the plain core (cells/core.spice, no meters) found its
operating point by dynamic gmin stepping and ran on KLU. So the closed loops now run on Sparse 1.3
after a short attempt on KLU, as before KLU, and the open-loop presets, which hold the plain core, on
KLU. Tried by hand on the same 0.2 ns deck and not yet in a bench: each block's 0 V source replaced
by a 1 milliohm resistor (its current the voltage across it over 1 milliohm; 5 uV across it at the
ring's 5 mA): KLU's dynamic gmin stepping completed and the deck ran. That would put the closed
loops, the longest runs, on KLU too; it needs the power figures compared with the 0 V sources' over a
whole lock run first.

## The core deck made cheaper, and the phase step's pair at every corner

Seen: the whole run of commit c1c6e9e took 7277 s and 761 ngspice core-minutes with the step's pair
at tt alone, and the runner's fall-backs to Sparse 1.3 and the configuration's niceness levels were
what kept it near the landing CI's 7200 s. The closed loop cost 2.1 ngspice CPU-s a simulated ns on
Sparse 1.3 under CI's load, 95 % of its steps at the 25 ps cap, 59 % of the time in device evaluation.

Cause: the core deck, not the benches' plan. KLU could not take the metered core (a 0 V ammeter in
each block's supply: "Timestep too small; initial timepoint" at every corner, the transient
operating point at ss_hot), so the closed loops ran on Sparse 1.3; and the ring's six stage cells
and two band array slices, parallel pairs, were evaluated one by one at every step.

Fix:
- Each block's supply from a source of its own (benches/power.py for the loop bench, benches/bias.py
  for the standby bench, whose 0 V ammeters stopped KLU the same way at ss_hot): the core's current
  is their sum. Every deck runs on KLU; the budget's .noise decks ask for Sparse 1.3 by name; a run
  that fails on KLU fails its bench, with no second attempt (sim/runner.py).
- At a corner the ring's pairs as one (sim/ringnet.py): ring_stage_x2 and band_array_x2, written at
  the run from the run's own netlist. An m=2 on the X lines was not exact on these extracted cells
  (docs/failures/ring-stage-m2-is-not-the-pair.md). tests/test_ringnet.py: the operating point equal
  to the pairs' to 9 digits, a 20 ns transient's crossings within 2e-6 ps.
- The phase step's pair at every corner, 120 ps (docs/failures/agreement-step-size-at-ff-cold.md);
  a mismatch sample's block benches without det_500 and ring_start; the presets in at most two
  open-loop runs at a corner, by the tuning table's slope (up to four at a sample, after the run
  below); no niceness or width in signoff/coreclk.toml; `signoff run -j $(nproc)` in .ci/run.

The closed loop's rate, measured by hand (2026-12-22, one run, side by side, the sign-off's
.spiceinit): the ff_cold held closed-loop deck of `make loop CORNER=ff_cold` on the tree of commit
34f61ee (986 ns, band 11), as the bench writes it (KLU, a source a block, the pairs as one) against
the same deck as commit 5f6a4a4 wrote it (Sparse 1.3, 0 V ammeters, the cells apart): 501.0 against
859.9 ngspice CPU-s, 0.508 against 0.872 CPU-s a simulated ns, 1.72 times; the same 788 rising
crossings, within 1.8 ps of each other over the 986 ns (the loop at ff_cold carries small numerical
differences on to the ps: docs/failures/agreement-step-size-at-ff-cold.md), vctrl within 0.23 mV.
An earlier pair of 200 ns decks of the same, with other runs beside them: 97.5 against 158.2 CPU-s
(1.62 times with each deck's fixed start of some 13 s in it). Not run: the comparison at tt or
ss_hot.

The whole run of commit 02ba8ee (`.ci/run` on a clean clone, empty HOME, 8 cores, 2026-12-22):
2223 s in all, coreclk's spec check 1655 s and its faults 510 s (3 of 3 caught), the drawn blocks'
configurations 578, 373 and 335 s beside it (SIGNOFF PASS each). ngspice CPU 10961 s (183
core-minutes), the loop bench 6450 s of it in four runs. Verdict SIGNOFF FAIL on one item:
ref_spur_mismatch, whose samples 2 and 3 failed in their presets (625 and 147 ppm off 800 MHz after
two open-loop runs: a sample's ring ran 1.15 % off its tuning rows with 170 MHz/V against the rows'
161), so that their closed loops never ran. Every other item was met or on the pending list: the
agreement rows met at every corner (settle_err_pct 12.84 / 1.05 / 4.10, overshoot_err_pct 0.11 /
0.67 / 5.89 at tt / ss_hot / ff_cold). Mended: up to four open-loop runs at a sample, each after the
first on the line through the last two (a third run on sample 2's deck, by hand, read +53 ppm).

The whole run of commit 8eb77a9 (the same, with up to four presets' runs at a sample, each after the
first on the line through the last two): the spec check took 1810 s, and sample 3 failed in its
presets (63 ppm off after four runs: its second and third runs, 0.7 mV apart, read 94 MHz/V, where
the open-loop frequency's own error, tens of ppm, is as large as their difference). It was stopped by
hand in its faults check. Mended: a sample takes the slope of its last two runs only where they lie
SECANT_DV (2 mV) apart or more, else the last such slope (benches/loop.py; on that sample's deck, by
hand, the fourth run then read +19.8 ppm).

The whole run of commit e9764d6 (`.ci/run` on a clean clone, empty HOME, 8 cores, 2026-12-22): exit
0 in 2630 s (the build and the tests 56 s, coreclk's spec check 2025 s, its faults 548 s, 3 of 3
caught; the drawn blocks' configurations 639, 368 and 383 s beside it, SIGNOFF PASS each), SIGNOFF
OPEN on the pending rows alone. ngspice CPU 14863 s, 248 core-minutes (the README's table by bench):
the loop bench 9884 s in six runs, its corners' pairs 1441 / 1465 / 1379 CPU-s at tt / ss_hot /
ff_cold for 2332 / 2692 / 1973 simulated ns (0.62 / 0.54 / 0.70 CPU-s a ns beside the other benches),
the samples' closed loops 504 / 501 / 450 CPU-s for 666 ns each with the cells apart. The longest
path was the loop bench at tt, 1769 s (block decks, presets, then the pair's 1013 s).

The whole run of commit b105a70 (`.ci/run` on a clean clone, empty HOME, 8 cores, 2026-12-22): exit
non-zero in 2450 s (coreclk's spec check 1920 s, 30 of 50 items, the misses signoff/pending's
spread-spectrum rows; its faults 462 s), SIGNOFF FAIL on faults, 2 of 3 caught: the loop filter's
fault made the model bench end in an error (docs/failures/lpf-fault-model-errors-on-a-false-lock.md).
The drawn blocks' configurations passed (753, 291 and 321 s beside it).

The whole run of commit 7b81fd0 (the same, with a false lock a figure of the model): exit 0 in 2194 s
(the build and the tests 52 s, coreclk's spec check 1658 s, its faults 484 s, 3 of 3 caught; the drawn
blocks' configurations 658, 265 and 329 s beside it, SIGNOFF PASS each), SIGNOFF OPEN on the pending
rows alone. ngspice CPU 11968 s, 199 core-minutes (the README's table by bench): the loop bench 7628 s
in six runs, the model bench 1793 s in three, the loop filter's fault's model reruns 1327 s.

The whole run of commit 5fc6ada (the crossing watch, the search's narrow loss-of-reference count, the
core's stopdly and the ring stop deck, the pull-in's bound): exit 0 in 1934 s (the build and the tests
49 s, coreclk's sign-off 1886 s: its spec check 1455 s, its faults 430 s, 3 of 3 caught; the drawn
blocks' configurations 539, 239 and 296 s beside it, SIGNOFF PASS each), SIGNOFF OPEN on the pending
rows alone. ngspice CPU 10176 s, 170 core-minutes (the README's table by bench): the loop bench 6532 s
in six runs, the model bench 1442 s in three (the ring stop deck among its block decks, 147 to 210 s of
wall time a corner beside the others), the loop filter's fault's model reruns 1183 s.


The spread-spectrum mode's first build (the DTC, ph_cmp and divn's swal in the core; the model bench's
DTC table, comparator deck, SSC scenarios and the budget's DTC noise; the dtc bench): the whole run of
commit 1d2f370 (`.ci/run` on a clean clone, empty HOME, 8 cores, 2026-12-22) was stopped in its spec
check after 32 minutes, once its model runs at ss_hot and ff_cold had ended in errors (mended in
commit 38f835c) and its loop samples had failed on the helper's edge deck (mended there too). The whole
run of commit 8759717 followed: by 36 minutes into its spec check the model bench had taken 1077 / 1000 /
1204 ngspice CPU-s at tt / ss_hot / ff_cold (1388 / 1339 / 1412 s of wall time each, against 523 s at
most in the run of commit 5fc6ada: the block benches' decks with the DTC in their reference path, the
DTC's table and ph_cmp's deck, then the SSC scenarios and the budget one after the other), and the loop
bench's corners were in their closed loops (2325 / 2643 / 1966 simulated ns) about 15 minutes after
starting them; the corners' closed-loop pairs then took 1991 / 2081 / 1985 ngspice CPU-s (1723 / 1785 /
1643 s of wall time; 1441 / 1465 / 1379 CPU-s in the run of commit 7b81fd0 for about the same lengths),
the loop bench at ss_hot 2874 CPU-s in all, the whole-core decks about 1.5 times dearer a simulated ns
with the DTC's 275 MOS
(0.715 against 0.466 CPU-s a ns, the same closed loop with and without it, three side by side at tt, by
hand). That run had not ended when this record was written: its verdict, elapsed time and CPU total
are not in it. The sign-off is over the ceiling of the integer mode's runs (about 204 ngspice core-minutes);
the DTC's device count is the lever (signoff/pending ssc_cost).

The whole run of commit f91afba (`.ci/run` on a clean clone, empty HOME, 8 cores, 2026-12-22; for its last
40 minutes a second whole run and runs of the model by hand shared the machine): exit 1 in 6592 s (the
build and the tests 58 s; coreclk's sign-off 6533 s: its spec check 3473 s, SIGNOFF OPEN there, every
failed item on the pending list; its faults 3060 s, 3 of 4 caught; the drawn blocks' configurations 712,
203 and 312 s beside it, SIGNOFF PASS each). The faults check failed: the loop filter's fault's model
bench at tt stopped on an ngspice note inside a printed line (docs/failures/budget-note-inside-a-printed-line.md),
and at ss_hot and ff_cold the long resistor left phase_margin met, so no item went from pass to fail.
ngspice CPU, from each bench's own note: the spec check 19336 s (the loop bench 13314 s in six runs, the
corners' 2847 to 2971 s each; the model bench 3378 s in three; the dtc bench 1616 s; vco 736, gate 174,
bias 118), the faults 2454 s (the lpf fault's model bench at tt not counted: it stopped), some 363
core-minutes in all, against the integer mode's ceiling of about 204.

Where the DTC's cost goes (by hand, 2026-12-23): the loop bench's held closed-loop deck at tt of the whole
run of commit 73c00b9, cut to its first 80 ns with ngspice's `rusage all`, run twice side by side: as
written (the DTC's first cut, 275 MOS, in the reference path), and with the DTC replaced by two kit
inverters (a measuring stub, not a design): 42.1 against 27.7 s of analysis, the same 3293 / 3298
time points and 14656 / 14648 iterations, the load time (device evaluation) 29.9 against 20.0 s. The DTC
adds no time points; its cost is its devices' evaluation at every iteration, about 0.036 s of load a
device over the 80 ns, some 0.18 % of the core's cost a device. So the whole-core decks' cost falls with
the DTC's device count alone: at 60 MOS they would be some 1.11 times the core's without it.

The whole run of commit 85bf244 (`.ci/run` on a clean clone, empty HOME, 8 cores, 2026-12-23; for most of
its time a design run of the DTC, one ngspice process at a time, shared the machine, whose load stood at 13
to 14): coreclk's sign-off 5422 s (its spec check 3694 s, SIGNOFF OPEN there, 34 of 50 items, every failed
item on the pending list; its faults 1727 s, 4 of 4 caught), the drawn blocks' configurations 804, 214 and
366 s beside it (SIGNOFF PASS each), 5496 s in all. ngspice CPU, from each bench's own note: 23939 s, some
399 core-minutes (the loop bench 13975 s in six runs, the model bench 3906 s in three, the dtc bench 1414 s,
vco 969, gate 184, bias 113; the faults 3378 s), against 20279 s in the run of commit 73c00b9 on the same
decks: the load inflated each process's CPU time (the corners' closed loops ran at some 50 % of a core).
Every figure of the integer mode's rows read as in the run of commit 73c00b9.

## Over 10800 s: the landing CI of commit 6345995

Seen: the landing CI of commit 6345995 did not finish within its 10800 s: its spec check took 7150 s,
and its faults check was still running when it was stopped. The whole run of commit 94ae4e9 here
(`.ci/run` on a clean clone, empty HOME, 8 cores, 2026-12-24, nothing else on the machine) was
stopped by its wrapper's own 9000 s time-out in the same place, its spec check 7178 s.

Cause, read off that run's files (each bench run's command.log, written from its start to its end;
each deck's .sp, .log and .dat):
- the sign-off starts its bench runs in the order of the specification's rows: the vco bench's
  eleven runs, then the model's three, the loop's six, gate, logic, flow, dtc and bias. With
  `-j 8`, one slot a core, three model runs and five loop runs held the slots from about 300 s on,
  and the sixth loop run (tt, mismatch sample 3) began only when the model run at tt ended, 3467 s
  after the first loop run; it ended at 6939 s, the spec check's last bench run. The flow (2640 s
  of wall time) began at 3963 s, the dtc and bias benches after 4826 s;
- every bench's decks took about twice the CPU of the run of commit 85bf244 (2026-12-23), the
  benches that no commit changed since as well: the dtc bench 2656 against 1414 CPU-s, vco 1950
  against 969, gate 392 against 184, bias 177 against 113; the loop bench 27357 CPU-s in six runs,
  the model bench 8665 in three, 41197 ngspice CPU-s in the spec check, some 687 core-minutes. The
  first 30 ns of the loop bench's first open-loop deck at tt (the whole core), run here afterwards
  alone or two side by side, took 38.6 to 48.2 s of transient analysis for its 5285 iterations, 7.3
  to 9.1 ms an iteration, against 2.9 ms in the by-hand runs of 2026-12-23 above on the same core:
  the machine ran slower, not the decks;
- in the model bench the noise budget waited for the model's scenarios, whose calibration residual
  it takes, though its decks read only the block figures: at tt its 708 s followed model/run.py's
  937 s. The loop filter's fault reruns the model bench at three corners, so the faults check pays
  it again;
- the loop bench at a corner ran the helper's dead-zone edge deck after the pumps deck (at tt 357 s,
  the corner's last block deck) and the ring's stop deck, whose keys neither its band search nor its
  model step at N = 16 reads.

Also measured, and left: each ngspice run of the whole core spends some 40 s expanding subcircuits
and parameters before its analysis (`rusage all`: "Subckt and Param expansion time" 39 to 47 s; the
block decks 3 to 17 s). ngspice's HSPICE-compatible reading (`set ngbehavior=hs`; the kit's spinit
sets hsa) cut that to 4 to 5 s, with the same waveforms to within 1.5 uV on the open-loop deck's first
30 ns, but its device evaluation took 24 to 35 % longer (that deck side by side: load 41.0 and 39.7 s
with hs and hsa, against 33.0 s), a loss on any deck whose analysis is longer than about two
minutes, the closed loops' above all. Not used.

Fix:
- .ci/run: `signoff run -j $(nproc)+2`: every loop and model run has a slot once the vco runs have
  ended; not more, since an ngspice run of the block decks holds 0.3 to 0.8 GB;
- benches/pll.py runs model/budget.py beside model/run.py and model/loop.py; the budget reads the
  calibration residual on its standard input once its decks have run (--ssc-cal-pct-on-stdin).
  `signoff sim` of the model bench at tt on this tree (the loop bench at tt beside it) printed every
  figure of that run's model bench at tt (jitter 7.93656 ps, its SSC terms 14.6184 and 12.2763 ps with
  ssc_cal_pct 0.265088 %, cold start 4.41 us, relock 1.359 us) in 1373 s of wall time: the block decks
  862 s, then model/run.py 511 s, the budget's decks 212 s of it; model/run.py now runs three
  scenarios at once (the two SSC runs, some 375 CPU-s each there, and the rest, 257 CPU-s in all);
- benches/loop.py at a corner at N = 16: blocks.measure STEP_16, no ring stop and no helper edge deck.
  On the block figures of the run of 94ae4e9 at each corner the model's phase step with t_stop and
  fll_gap_* at 0 gave the same record, sampling edge for sampling edge, and the band search the same
  band and dlsb; `signoff sim` of the loop bench at tt on this tree printed every figure of that run's
  loop bench at tt to the last digit (spur -64.1926 dBc, settling apart 18.2089 %), in 2172 s of wall
  time and 4386 ngspice CPU-s (the model bench at tt beside it for its first 1373 s);
- time-outs from that run's longest bench runs: model 130 minutes, loop 200, flow 90.

Result: the whole run of commit 02579ba (`.ci/run` on a clean clone, empty HOME, 8 cores, 2026-12-24
to 25, nothing else on the machine): exit 0 in 9340 s, coreclk SIGNOFF OPEN on the pending rows
alone (its spec check 6310 s against 7178 s, its faults 2884 s, 4 of 4 caught), the drawn blocks
SIGNOFF PASS each (1485, 831 and 1093 s beside it), every figure of the integer mode's rows as in the
run of 94ae4e9. Every loop and model run began within the spec check's first 150 s; the loop runs
ended 5400 to 6050 s after the first began, the spec check's last bench runs. The spec check's ngspice
CPU was 40014 s (the loop bench 26051 s, the model bench 7785 s, the dtc bench 3615 s): with the
Icarus runs of the model and logic benches, the flow and the drawn blocks beside it, the eight cores
were busy for nearly all of its 6310 s, so what is left there is the decks' cost, which the machine's
slowness doubled. The machine's memory peaked at 20.8 GB used of 23.5 GB (3.3 GB available, the
block decks of the nine loop and model runs at once, 0.6 to 0.84 GB each). The faults check ran the
loop filter's fault's model bench at tt and ss_hot, then at ff_cold (the sign-off runs a fault at
`-j 2`): 1730 s, then 1150 s; in the first, the DTC's lead deck had waited 230 s for a slot that decks
off the block decks' longest path took (the gate of sim/runner.py since: runner.ahead).

With the gate (commit 7b3f244), the whole run of `.ci/run` on a clean clone of it (2026-12-25, empty
HOME, 8 cores, nothing else on the machine): exit 0 in 8434 s, coreclk SIGNOFF OPEN on the pending
rows alone (its spec check 5996 s, its faults 2325 s, 4 of 4 caught), the drawn blocks SIGNOFF PASS
each (1617, 889 and 1082 s beside it), every figure of the integer mode's rows as in the run of
02579ba. The loop filter's fault's model runs took 1424 and 1415 s, then 884 s (1735, 1700 and 1150 s
before): at tt the pumps deck began 10 s after det_800 ended (230 s before), the DTC's lead deck
having run in the bench's first minute. The spec check's ngspice CPU was 38647 s (the loop bench
24936 s, the model bench 8064 s, the dtc bench 3215 s), the faults' 6151 s; the memory peaked at
20.7 GB used (3.4 GB available). What is left is the decks' cost on a machine that ran them twice as
long as on the morning of 2026-12-24: the DTC's device count is the lever (signoff/pending ssc_cost).

The whole run of commit 45aa45c (2026-12-25, empty HOME, 8 cores, nothing else on the machine; the
coldstart scenario's standbys of 35 and 70 us added to the model bench): exit 0 in 5339 s, its spec check
3688 s, its faults 1578 s. The machine ran the decks that no commit changed in half to 62 % of their CPU in
the run of commit 7b3f244 (the loop bench 15519 against 24936 s), so the machine's speed, not the
benches, moved the time between these runs; the ngspice CPU, 26915 s in all (some 449 core-minutes), is
still over the 220 that CI's budget holds (signoff/pending ssc_cost).
The run of commit 87fe8fc the same day: exit 0 in 5478 s, its spec check 3834 s, its faults 1575 s,
27351 ngspice CPU-s in all (some 456 core-minutes).
