# coreclk logic: pll_ctrl

The SystemVerilog logic of coreclk (`rtl/`, top `pll_ctrl`): start-up sequencer, band search,
the helper loop's enable and hand-over, lock and loss-of-reference detection, standby, and the
register block. Every module's head gives its timing in reference periods and where each wait
comes from; this page collects them. All waits are RTL parameters of `pll_ctrl`.

## Ports, clocks and reset

Scalar ports, named as on the specification's blocks page:

| dir | ports |
|---|---|
| in | `ref` `fb` `fll_up` `fll_dn` `pgood` `stby_req` `reg_cs` `reg_we` `reg_addr1..0` `reg_wdata7..0` `cmp` |
| out | `band4..0` `dlsb` `ndiv1..0` `vt_lo` `vt_hi` `fll_en` `ss_en` `ring_en` `bias_en` `div_rstb` `gate_en` `pw1` `pw0` `reg_rdata7..0` `lock` `lor` `afc_err` `dcode11..0` `dtc_en` `swal` |

The spread-spectrum mode's ports (section "Spread-spectrum mode" below): `dcode11..0`, the DTC's code
(changes on ref rising edges only; CODE_INT = 16 in integer mode), `dtc_en` (= ring_en: the DTC runs
whenever the loop can), `swal` (the divider's swallow request, changes on ref falling edges only) and
`cmp` (ph_cmp's sign, sampled on ref rising edges).

`ref` is a SystemVerilog keyword: the port is the escaped identifier `\ref ` (its name in the
netlist and in a connection by name is `ref`; in SystemVerilog source it is written `.\ref (net)`).

Clocks:

| clock | edges | what runs on it |
|---|---|---|
| `ref` | rising | everything else: sequencer, search, registers, lock, standby |
| `ref` | falling | the divider's release outside the search and the helper's enable (mid-period, see below); the first flop of each helper-pulse catcher |
| `fb` | rising | the Gray count of fb edges (search), loss-of-reference detection |
| `fll_up`, `fll_dn` | rising | one toggle flop each (a pulse's occurrence) |

Crossings: `stby_req` and every level between the domains pass two flops (`sync2`), except two
single-flop samples of a Gray code that are used a whole period after they are taken (`fbcnt`'s
sample on ref, `lockdet`'s sample on fb); the heads of `fbcnt.sv` and `lockdet.sv` give the reason.
For timing, every path between the ref domain and the fb, fll_up and fll_dn domains is a
synchronised crossing (asynchronous clock groups); inside the ref domain the falling-edge flops make
half-period paths.

Reset: `pgood` low resets every register asynchronously (no register has an initial value);
its rise is synchronised to ref (`rstsync`), so all registers leave reset on one ref edge, two
periods after `pgood` rises. The fb-domain registers take the same reset; the divider is then
still held (`div_rstb` low), so fb is static.

## Registers

Two address bits, eight data bits; written on a rising ref edge with `reg_cs & reg_we`; read data
combinational from the address while `reg_cs` is high, else 0.

| addr | name | bits |
|---|---|---|
| 0 | CTRL | [7] ssc_en (the spread-spectrum mode; reset 0; read back); [1:0] nsel (0: N = 10, 1: 12, 2: 14, 3: 16; reset 3); [3:2] pw, the pulser's pulse-width code on `pw1 pw0` (the pump window 10/16, 12/16, 14/16, 16/16 of its longest; reset 3); [4] band_ovr (reset 0); [5] recal: writing 1 restarts the calibration (reads 0); [6] pw_keep (reads 0): a write with pw_keep = 0 sets pw to the written nsel, so that the pumps' gain scales with N and cancels the detector's gain, which goes as 1/f; with pw_keep = 1, pw takes bits [3:2] as written (a trim of the loop's gain) |
| 1 | BAND | write: [4:0] override band code, [5] override dlsb (used while band_ovr = 1); read: the band code in use [4:0], dlsb [5], [6] ssc_cal, [7] ssc_on |
| 2 | STATUS | read only: [0] lock, [1] lor, [2] afc_err, [3] search busy, [7:4] sequencer state |
| 3 | LOCKCFG | [5:0] lock count in reference periods (reset 16), read back; read [7] ssc_err |

STATUS is full (state, busy, afc_err, lor, lock), so the spread-spectrum mode's status bits go where a
read has free bits: ssc_on (the profile runs) and ssc_cal (the DTC gain's calibration has converged)
beside the band code in use in BAND's read, which already reports the loop's codes in use (the DTC's
code is the mode's); ssc_err (the DTC's gain outside its window, the mode stopped) in LOCKCFG's free
read bit [7], a configuration error of the mode. All three read 0 in integer mode, so every read is as
before.

`ndiv1..0` = nsel (divn ratio 5..8, N = 2 x that). Writing a new nsel restarts the calibration
(the band search) unless band_ovr is set; with band_ovr set, a restart (recal, or a new nsel)
skips the search and starts the helper from the override band. The override is taken at a
restart (or at the end of start-up), and a new override code written while it is in use applies
at once.

Sequencer states (STATUS[7:4]):

| code | state | outputs |
|---|---|---|
| 0 | OFF | reset: everything low |
| 1 | BIAS | bias_en |
| 2 | RING | bias_en, ring_en |
| 3 | SEARCH | the band search drives band, dlsb, vt_lo, vt_hi, div_rstb |
| 4 | DIVREL | divider released, waiting for fb edges |
| 5 | FLL | helper (fll_en) |
| 6 | SS | helper and sub-sampling loop (ss_en) |
| 7 | LOCKED | lock; the output gate open |
| 8 | ERR | afc_err (the search's, or the pull-in's bound: T_PULL = 250 periods, 5 us, with no lock): loop off, gate closed, never a lock |
| 9 | LOR | reference lost and back: loop off, band kept |
| 10 | STBY | standby |
| 11 | CLOSE | a restart: gate closed, loop off |

## Cold start

From the release of reset, in reference periods (20 ns):

| step | wait (parameter, default) | from |
|---|---|---|
| bias_en high; vt_lo high (vtsw and its search divider hold vctrl at VL) | T_BIAS = 36 (0.72 us) | bias start-up 0.30 to 0.55 us (the block benches' t_bias at the corners), 31 % margin on the slowest |
| ring_en high; the search starts T_RING later | T_RING = 8 (160 ns) | the ring's start 0.12 to 0.21 us from ring_en with the bias up (t_ring); vref's recovery (0.6 to 1.1 us, t_vref) is not waited for: vtsw's search divider drives the vl and vh nodes within 2.5 mV of vref's levels while vt_lo or vt_hi is high (the vtsw cell's sheet). Before the search divider the search waited T_VREF = 60 periods (1.2 us) from bias_en; T_VREF is now only the standby exit's wait where standby turned the bias off |
| band search | 1.2 to 2.2 us in the directed bench (below) | the races, below |
| divider released (falling ref edge); fll_en once fb has given FB_EDGES = 2 edges | 1 to 2 periods | divider's first edge 2.1 to 2.2 divn input cycles after release (divider bench); pfd_dz has no power-up state, so the helper waits for fb |
| helper alone until silent for SILENT_N = 2 periods, then ss_en (the helper stays on) | the helper's pull-in | the hand-over is no frequency check (below) |
| lock after LOCKCFG = 16 silent periods with ss_en, the sampled phase captured and settled | at least HO_SETTLE = 60 periods (1.2 us) from ss_en | lockdet's waits (below) |
| gate_en on the first lock | | the gate opens last |

### The band search (afc)

A binary-like search over the 5-bit code with vctrl held at VL, then one adjacent-band step at VH
through the dummy LSB, after "A Low Power Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz" (Wang
and Liang, Lund University), section 3.5.2, in this IP's orientation (a higher code is a higher
frequency; band m with dlsb = 1 equals band m + 1 by current; the overlap f(m + 1, VL) ~ f(m, VH)).

The comparison. The logic has only ref and fb. Each step holds the divider in reset while the band
settles and releases it on a ref edge r0; fb's edges come at r0 + L + j Tdiv, where the release
latency L is 2.1 to 2.2 divn input cycles plus div2's unknown phase (up to two ring periods): 4.2 to
6.4 ring periods, 0.26 to 0.64 of a reference period at N = 16 .. 10. A plain race "did fb's k-th
edge come before ref's" would compare Tdiv with Tref - L/k: at k = 1 a bias of 26 to 64 % on the
threshold, many band steps. The search instead decides only on outcomes that hold for any latency
0 < L < Tref. With n_k the fb edges counted by ref edge r_k:

- n_k >= k + 1 (fb's k-th edge before r_k): the ring is certainly fast;
- n_k <= k - 1, k >= 2 (fb's (k-1)-th edge after r_k): certainly slow;
- n_k = k: undecided; the race goes on one more period, up to K_VL = 32 periods at VL and
  K_VH = 48 at VH.

The latency and div2's phase thus shift no decision; they only lengthen a race. A race still
undecided at its end bounds the ring's error to -(1 - lambda)/(K - 1) .. lambda/K with
lambda = 4.2/N .. 6.4/N: -1.6 .. +1.4 % at VH (the final step), -2.4 .. +2.0 % at VL. The final
step's window lies well inside a band's overlap (the specification's at least 25 % of a band's
span, 2.8 % of f for an 11 % span; 4 to 5.6 % measured at tt); the binary steps' window lies inside
a band step (3 to 5 %). An undecided race at VL counts as fast and ends the binary steps (the
search would end at m = c - 1 anyway); at VH it counts as slow (dlsb set: the target then lies
within 1.4 % of f(m, VH), inside band m + 1 by the overlap).

Steps: each is three reference periods when the race is clear (settle, compare, decide), plus one
period per undecided period: settle S_VL = 1 period at VL (vtsw holds vctrl within 5 mV of VL in
1 ns, vtsw bench), S_VH = 3 at VH (32 to 42 ns there), S_FIRST = 3 for the first step. Five binary
steps at VL (fewer after an undecided race), the final step at VH; one more at code 0, VL when no
binary step found the ring slow; one more at code 31 + dlsb, VH when the final step found band 31
slow.

End point: the helper starts from whichever end of the band vctrl is left at. The races' lengths
estimate how far the target lies from each end (a slow race at VL after k periods: about
(1 - lambda)/(k - 1); a fast one at VH: about lambda/k, lambda taken as 5.3/N). When band m, kept
by the final step, was itself found slow at VL and the estimate puts the target nearer VL, or when
dlsb was set (the target then lies in the lower part of band m + 1), the search ends with one more
settle period at VL; else at VH. A wrong estimate only leaves the helper a longer pull.

afc_err: certainly fast at code 0, VL (the target below every band) or certainly slow at code
31 + dlsb, VH (above every band). Only certain outcomes raise it, so a target at the range's edge
(an undecided race) is never an error: such a target, just outside the table, ends the search with a
band from which the helper cannot reach it, and the pull-in's bound ends that (below). With afc_err the sequencer stays in ERR: no lock is ever
flagged, the gate stays closed, until a restart.

### Helper, hand-over, false lock (fll_ctl)

fll_en rises on a falling ref edge once fb runs: mid-period, the detector's first comparison is the
nearest pair of edges. Outside the search the divider is also released on a falling ref edge: its
first edge then lands within -0.24 .. +0.14 of a period of a rising ref edge, instead of 0.26 to
0.64 after one. Helper pulses become one-period events (a toggle flop on each pulse line, sampled
mid-period).

- Hand-over: ss_en once the helper has been silent for SILENT_N = 2 periods. The phase then lies
  inside the dead zone, which bounds the frequency only to 2 DZ/(SILENT_N Tref) (some 11 % at
  ss_hot's 2.1 to 2.2 ns dead zone): the hand-over is no frequency check. The helper stays on and
  pulls while the sub-sampling loop captures (the thesis's dynamic hand-over, section 5.6), and leaves
  the loop only where that loop has captured (the fight, below).
- The sampled phase (phwatch, on ph_cmp's sign of the held voltage, taken on each rising ref edge
  while ss_en is high and the spread-spectrum mode is idle): a captured loop holds its sampled phase,
  and the sign stays, or flips at random where the lock point lies within the noise of ph_cmp's trip; a
  loop that has not captured slips by N e ring cycles a period (e the ring's error), and the sign runs
  in turn for about 1 / (2 N e) periods. phwatch gives: flip (any change), beat (a change that ends the
  second of two steady pairs of runs in a row: three runs in turn, each RUN_L = 4 or longer, neither of
  each pair over twice the other; it sees every beat with runs of 4 or more, a ring within 0.78 % of
  N f_ref at N = 16 and 1.25 % at N = 10, from its third run; a faster one is the dead zone's and the
  settling waits' to catch; one pair alone comes by chance under noise, below), xing (a change that ends a run of CROSS_L = 8
  or more, not a beat's: a capture's swing ending) and the runs' lengths. The shorter runs of a ring
  beyond the beat's reach are not read: a lock point within the noise of the trip gives them too (a fair
  coin's runs average two periods).
- Fight (a sub-sampling lock point just outside the dead zone, the helper and the pumps holding
  against each other): FIGHT_N = 4 helper events in one direction, with none in the other between
  them, while ss_en is high, however far apart they come, counted from FIGHT_ARM = 16 periods after
  ss_en, and only while the sampled phase stands: ph_cmp's sign unchanged for FIGHT_HOLD = 16 periods
  or twice the run that its last change ended (at most FIGHT_MAX = 48), and no beat (a beat clears the
  count of events). Helper events one way are also what a helper pulling a ring in against an
  uncaptured loop gives; with this rule the helper is not set aside then (at ss_hot on transistors it
  was, 0.8 % off, and the sub-sampling loop alone never captured). With RETRY_MAX retries (default 0):
  ss_en drops, the helper alone pulls in, and the hand-over waits for SILENT_LONG = 16 silent periods.
  A fight past the retries is a static one, and the helper stands aside (fll_en low, ss_en high): the
  sub-sampling loop, captured, settles on its own lock point. In lock, a helper event while the sampled
  phase moves (fll_ctl's stir: ph_cmp's sign changed within the fight's calm wait) is a helper pulling a
  ring that the sub-sampling loop does not hold, and lock falls to S_SS (a lone pulse, or a fight, with
  the sampled phase standing keeps lock, as above). A restart, standby, a loss of reference,
  a cycle slip (below), or, before lock, a beat of the sampled phase (a phase that only stood for a
  while: the helper had been holding the ring's frequency) brings the helper back (S_FLL). With the helper aside its detector is off (pfd_dz and
  fll_cp share fll_en), so no period of it counts as silent by itself: the watch of fb against ref
  (below) and the sampled phase stand in for it.
- Noise: the benches are noiseless (ngspice's devices are silent in transient, and the model is
  noiseless). A lock point within the sampled noise of ph_cmp's trip flips the sign at random: a steady
  pair of runs then comes by chance some 7.5 times in 1000 periods, two in a row 0.9 times, a run of 8
  about 4 times. The study `make noise-model` (model/noise.py: the model's cold start and relock with
  white Gaussian noise on the held voltage at each of ph_cmp's decisions) gives the figures in
  docs/sweeps/noise-model.md: with a single pair taken for a beat, a chance beat took a captured loop
  with the helper aside back to the helper, and the cold start passed 5 us in some runs at 10 mV rms and
  more; with two pairs in a row, no cold start passed 5 us at the three corners up to 50 mV rms, and 2
  relocks of 480 runs passed 1.5 us (1.62 us at ss_hot, 20 mV; 1.66 us at tt, 50 mV). On the logic of
  commit 4782b61, whose relock after a standby of 6 us or more also read fast runs of the sign (four runs
  within 16 periods), 54 relocks of 480 after a 10 us standby went back to the helper at 10 mV rms and more
  (2.0 to 3.6 us), none with a false lock: the relock no longer reads them (below). On commit 8f52b7d's
  logic (docs/sweeps/noise-model.md, the three corners, 0 to 50 mV rms) no relock after the standbys under
  KEPT_MAX of 288 went back to the helper up to 20 mV rms, and one of 96 at each corner did at 50 mV
  (2.98 to 3.26 us: a chance beat); no cold start passed 5 us, none locked off N f_ref.
  What the study leaves out: the noise is white (the sampled phase's own noise, the loop's in-band part,
  is correlated), its level on the chip is not known (the held voltage's slope, some 3.2 mV a ps at tt,
  times a few ps of sampled phase error gives some 10 to 25 mV), and a static fight under noise (the
  fight's calm needs the sign unchanged for 16 periods or more) was met only where the helper's charge
  held the sampled phase away from the trip.
- Cycle slips (lockdet, fb domain), watched in every locked period and while the helper stands aside
  in S_SS (seq's mon, carried on from S_SS into S_LOCKED): the ref edges counted in each fb period,
  less one, are summed; in lock the sum stays within -1 .. +1, and +-2 (fb and ref two periods apart)
  drops lock, or ends the aside hand-over, and takes the loop back to the helper.
- Crossings (lockdet, fb domain), the frequency check with the helper aside: each of fb's two edges
  has a watch, set when its fb period counts a number of ref edges other than one (the Gray count of
  ref edges sampled on fb's rising edge, as the slip watch has it, and on its falling edge); lockdet's
  moved rises when both are set, and both start again. A ring at N f_ref holds fb's edges at fixed
  places against ref's; a ring off by e moves them by e Tref a period, so within 1 / e periods both
  cross a ref edge. Both, since an fb edge within a flop's aperture of a ref edge reads either count
  at random and sets its watch with no movement at all, while the other lies 38 to 60 % of an fb
  period away (divn's output is high for 3 of its 5 to 8 counts). With the helper aside, moved restarts lock's settling wait (SS_SETTLE), and in S_LOCKED takes
  lock down to S_SS: no crossing over the 30 periods bounds the ring's mean error to 1 / 30, 3.3 %,
  below the spacing of the reference's harmonics (6.25 % at N = 16, 10 % at N = 10), so the
  sub-sampling loop cannot be flagged locked on a neighbouring harmonic. The finer check is the
  sampled phase's (phwatch, above): fb against ref alone resolves 1 / W over W periods (0.1 % would
  take 1000 periods), while ph_cmp's sign sees the ring slip against the sampling edges N times as fast.

### Lock and loss of reference (lockdet)

lock rises after LOCKCFG silent periods with ss_en and once the sub-sampling loop has captured and
settled, on three counts: SS_SETTLE = 30 periods since its last disturbance (ss_en's rise, a helper
event, the helper's standing aside, or, while it stands aside, a crossing of fb's edges over ref's:
moved, above); since the sampled phase's last xing or beat, X_SETTLE = 16 periods after a xing and
X_MAX = 48 after a beat (the loop that captures after a beat may first carry its phase across most of
the detector's characteristic with the sign unchanged: 29 and 22 periods in the logic sweep's seeds 32
and 115, where twice the beat's run, the wait before, had passed with the ring 0.1 % off over the lock
window; a beat's next change falls inside the wait too); and
HO_SETTLE = 60 periods from ss_en's rise with the helper on (the sub-sampling loop pulls the ring in from
the dead zone's bound with its pumps at their peak and the sampled phase on one side: some 40 periods of
an unchanged sign at ff_cold, N = 12, while the ring swung from 0.3 % low to 0.26 % high). With the
helper aside from the start (the relock after a short standby, the frequency kept) HO_SETTLE does not
apply. The lock flag so rises on the ring's phase, not on the helper's dead zone alone: in the model's
scenarios at the three corners the ring's mean frequency over the lock window lies within 0.1 % of N
f_ref (model/checks.sv, lock_win). Loss of reference is counted on fb: a 2-bit Gray count of ref edges is
sampled on each fb edge; MISS_N = 2 fb periods in a row without a change raise lor. lor rises at
most three reference periods plus the dead zone after the first missing edge, lock falls with it
(`lock = lock_q & ~lor`), fll_en and ss_en drop with it, and the band code, a ref-domain register,
is frozen. Two misses in a row cannot happen while fb runs below twice the reference frequency;
the detector is armed only from the search on, with MISS_WIDE = 8 during the search (the ring then
runs up to about four times its target). When the reference returns, the sequencer (clocked
again) sees lor, holds the loop off for LOR_BACK = 3 periods, disarms the detector (lor falls) and
relocks from the helper, with no band search; a loss during the search restarts the search.
While locked, a stuck-dn guard in fll_ctl stops the helper's pump sooner: the detector's dn still
high at fb's falling edge (no reference edge came to reset it) drops fll_en at once, within half an
fb period, so the pump does not drain vctrl through the periods that lor takes (at 40 uA the
filter's proportional step alone is 0.64 V; stopped early, only the ramp's few tens of mV stay); after a lone missing edge (no lor) the ref domain re-arms the helper on its own. The
frequency is still not taken as kept after a loss of reference (vctrl moves by the half period's
charge and by the leakage), so the relock goes through the helper.

### Standby (stby)

stby_req (asynchronous, two flops) is honoured once the band is known (after the search, or in
ERR). Entry: the gate closes, GATE_WAIT = 2 periods later ss_en, fll_en and lock are low, the
divider held and ring_en low (the gate is closed before the ring stops). bias_en stays high
(parameter STBY_BIAS_OFF = 0): bias start-up (0.3 to 0.53 us) and vref's recovery (about 1 us)
would fill most of the specification's 1.5 us relock. The band, dlsb and nsel are kept. Exit:
ring_en, T_RING = 8 periods, then the divider's release, with no band search.

After a standby taken from lock and shorter than KEPT_MAX = 3000 periods (60 us) the relock is the
sub-sampling loop's alone, the helper aside from the start: ss_en comes 0.3 us after the exit. The
helper would slip the ring to bring fb into its dead zone, which the output does not need: fb's first
edge after the divider's release lands 2 to 5 ns early at N = 14 and 16, outside the dead zone, and the
helper then took the ring some 1 % low, and the sub-sampling loop 40 to 60 periods to pull it back (the
model at tt before lockdet's HO_WAKE: 1.70 to 2.02 us through the helper, 1.34 to 1.36 us without it).
That relock's lock waits RE_SETTLE = 50 periods from ss_en (lockdet) in place of the crossing waits: the
loop captures the ring's phase from wherever the ring restarted, up to half a ring period away, and the
sampled phase may stand on one side through the whole swing or cross the trip only in its settled tail
(at ss_hot, N = 10, after a 20 us standby the crossing waits raised lock 32 periods after ss_en on a ring
0.29 % off over the lock window). Over 60 relocks in the model (three corners, N = 10 to 16, standbys of
3 to 25 us) the window came back within 0.1 % at most 44 periods after ss_en. The relock is 1.34 to 1.40 us at the three corners after standbys of 5, 10 and 35 us (model/run.py by
hand on this tree, on the parameter sets of the model bench at each corner).

Why 60 us: the relock on the sub-sampling loop alone sees the capture of the ring's phase, but not an
approach in frequency, which can leave ph_cmp's sign on one side throughout. In the model at tt (vctrl
moved in standby to put the ring off N f_ref; docs/failures/relock-on-a-ring-moved-in-standby.md)
the lock flag rose true to the ring's frequency with the ring moved +0.1, +0.2, -0.2 or -0.3 %, and off
it (the checks' lock_win, 8 to 16 failures) with +0.3 % at N = 12, +0.4 % at N = 10 and 14 and -0.4 % at
every N. KEPT_MAX is the longest standby in which standby's leak keeps the ring within 0.2 % at the
sign-off corners: vctrl's drift (the model's leak_stby, the block benches' standby deck) is 0.0013 mV/us
at tt, 0.028 at ss_hot and under 0.0001 at ff_cold, in 60 us at most 1.7 mV at ss_hot, 0.06 % of f in the
slowest band; the bias bench's older transient figure at ss_hot (+0.10 mV/us, docs/standby.md) gives 6 mV,
0.2 %.

Until that relock locks, a beat of the sampled phase (phwatch: a ring up to 0.78 % off at N = 16 and
1.25 % at N = 10 that the loop has not captured) or a crossing of fb's edges over ref's (lockdet's moved:
within the relock's 50-period wait for a ring 2 % off or more) takes it back to the helper (S_FLL), and the
slip watch takes a ring at a neighbouring harmonic there. Both read the ring's own motion: the beat needs
two steady pairs of ph_cmp's runs in a row, which the sampled noise of a captured loop gives some 0.9 times
in 1000 periods, and the crossing watch reads fb and ref alone. Runs of ph_cmp's sign shorter than the
beat's are not read: they come from a captured loop too where the sampled noise flips the sign at random
(on the logic of commit 4782b61, which read them after a standby of 6 us or more, 54 of 480 relocks under
noise went back to the helper and over 1.5 us: docs/sweeps/noise-model.md). What neither sees before lock
is a ring moved 0.78 to 2 % (1.25 to 2 % at N = 10), which the sub-sampling loop does not capture: the leak
at the sign-off corners does not take the ring there within KEPT_MAX, but at ff, 125 C (4.6 mV/us, not a
sign-off corner) a standby of some 5 to 25 us does (signoff/pending relock_drift_ff_hot). The logic bench's
case stby_shift (the ring moved 2 % in a 10 us standby) relocks through the helper on the crossing and
locks at N f_ref. While locked with the helper aside the cycle-slip watch and the crossing watch stand in
for the helper.

After a standby of KEPT_MAX or more the relock goes through the helper (S_FLL) from the kept band, and
the lock waits HO_WAKE = 80 periods from the hand-over (lockdet: the helper takes a ring that kept its
frequency 1 to 2 % off to bring fb's first edge into its dead zone, and at ss_hot, N = 10, the lock at
HO_SETTLE's 60 periods rose on the loop's swing back, off N f_ref over the lock window): 2.0 to 2.4 us
after a 70 us standby at the three corners, over
the specification's 1.5 us
(signoff/pending coreclk:spec:relock, with the analysis and the attempts). At ff, 125 C (not a sign-off
corner) the pumps' leak moves the ring past 0.2 % within about 1.3 us of standby, and the relock's lock
flag can then rise during the sub-sampling loop's approach (signoff/pending relock_drift_ff_hot).

## Spread-spectrum mode (ssc)

The specification's spread-spectrum page: a triangular down-spread of 0.5 % at f_ref / 1600, the
reference delayed by a DTC ahead of the pulser and the helper's PFD, the divider swallowing two ring
periods at each wrap of the DTC's span. `rtl/ssc.sv` holds the mode; its head gives every rule and
number below with its reason. The interface between the blocks (ports, the DTC's code register,
swal's sampling) is fixed by the spread-spectrum page's blocks and ports.

### Profile and accumulator

- Slope counter m: 0, 1, .. 808, 807, .. 8, 9, .. 808, .. : from zero spread, then a triangle of 800
  periods down and 800 up between m = 8 (the top, M_FLOOR) and m = 808 (the first ramp after a reset or
  a new N holds at m = 160 for the start-up estimate, below). In period k the DTC's delay
  grows by delta_k T_ref, delta_k = m_k x 105 x 2^-24 (D_STEP = 105: 6.2585 ppm a period; 0.5057 % at
  the bottom). The ring, locked to edges T_ref (1 + delta) apart, runs at N f_ref / (1 + delta): a
  down-spread of 0.503 % in frequency, its top 50 ppm below N f_ref.
- Why the top at 8 steps: at a corner the loop's tracking error (a square wave of some 8 ps) turns
  over, and the ring ran 18 to 21 ppm over the profile's top for some 20 periods in the model (ssc_fmax
  asks at most 20 over N f_ref). The return to zero spread (ssc_en cleared) takes its last 8 steps one
  every 8 periods, so the error relaxes slowly at the stop.
- One delta word for every N. The architecture study ("coreclk spread-spectrum mode: the architecture
  study", section 2.2; "the study" below) has S = 52.4288 N rounded per N gives 6.247 to 6.251 ppm; with
  105 for all N, two ring periods at this period's frequency, T_wrap (1 + delta), are an exact integer
  expression (below).
- The accumulator y holds the DTC code's offset (12 integer + 16 fraction bits). Each period it gains
  g delta N / 2 codes (a delay of delta T_ref is delta N / 2 spans of T_wrap = 2 / (N f_ref)), g the
  gain word (codes a span, 12 + 4 bits). No multiplier: h = g dm (dm = 105 m) is kept exact by sums
  (h +- wc as m steps, wc = g x 105), and the increment (N / 2) h is one adder and a shift. A gain step
  dg = +-2^s moves wc by 105 << s and h by dm << s; y is left alone, so the code does not jump.
- The phase of the profile in spans is (wraps + y / (g (1 + delta))): no separate phase accumulator
  is kept (a 24-bit phase accumulator in spans, as the architecture study has it, would need the product
  g x phase kept in step with it; y counts the same delay in codes).

### Wrap, swallow and the half-span shift

- Wrap: when y reaches g (1 + delta) codes, two ring periods at this period's frequency, it drops by
  the same, and the divider swallows two ring periods. A drop of g alone (one span T_wrap, as the
  study had it) leaves the sampler a step of delta T_wrap at every wrap: up to 20 ps at N = 10, and a
  calibration biased by the wraps' mean delta (some 0.35 %). Found here; the study's section 2.1 to 2.4
  takes the span as fixed.
- Timing (from the interface): y wraps at ref edge k; the dropped code leaves the logic at edge k + 1,
  the DTC loads it on its output's falling edge in period k + 1 and applies it to ref_d's edges of
  period k + 2; swal, a falling-edge flop, is high from k + 1/2 to k + 3/2, so the one fb rising edge
  that sees it is the one near ref edge k + 1 (fb rises within -1.5 .. +6 ns of ref in lock: 4 ns
  or more from swal's edges), and the short period that edge starts ends at the fb edge paired with
  the first earlier ref_d edge. swal is gated by lor_fb.
- The half-span shift. The DTC's one code serves a period's rising edge (the helper's PFD) and, half a
  period later, its falling edge (the sampler); with the ring slower by delta over that half period,
  fb moves earlier against ref_d by delta T_ref / 2 plus the tracking error, some 40 ps in all. The
  helper leaves the phase at its dead zone's edge and the sub-sampling loop takes the lock point nearest
  to it: in the model at tt, fb led ref_d by 1.727 ns at N = 16 in integer lock, 38 ps inside the dn
  edge (dz_dn + gap_dn = 1.765 ns), and the ramp gave dn pulses at some 0.3 % (4 at N = 16, 4 at N = 10,
  then a fight set the helper aside). So when the helper's last event was dn (pll_ctrl's dn_side), the
  first time after each relock that y reaches half its span, g (1 + delta) / 2, it drops by that half and
  the divider does not swallow: ref_d moves one ring period earlier against fb (the sampler sees the same
  ring phase a cycle earlier), and the lock point moves a ring period inside: fb - ref_d went from -1.748
  to -0.496 ns at N = 16 and from -1.715 to +0.284 ns at N = 10 in the model (with the shift taken at the
  first whole wrap, as first built; the shift's step is the same at half a span). The code's range stays
  CODE_INT .. CODE_INT + g, one span: 4 ns at N = 10. As first built, the shift came at the first whole
  wrap with the code dropped by half a span there, so the code ran over CODE_INT + g / 2 .. CODE_INT +
  1.5 g, 6 ns at N = 10, past the DTC's first cut (5.07 to 5.91 ns over the corners). The gain's window
  is 256 .. 4016 codes (CODE_INT + g + a probe within 12 bits).

### Code and sigma-delta

code = CODE_INT (16) + y's integer part + the carry of a first-order sigma-delta
(error feedback on y's next 6 fraction bits) + a probe offset, clamped to 0 .. 4095 (not reached inside
the gain's window). Near the profile's top (m < 64) and while the code holds, no dither: y is rounded up,
so that the code only steps up there (a dither step down, 2.4 ps earlier, ran the ring some 25 ppm over
N f_ref for a period in the model).

### Gain calibration

- ph_cmp gives the sign of one held sample against its offset; in a noiseless lock that sign is
  constant, so sign(e_after - e_before) is not there to read. Probes: one-period offsets of the code,
  read three edges later (a code that leaves at edge c is sampled in period c + 1, latched by ph_cmp at
  c + 2, read at c + 3). A probe moves one sample by a known number of codes, so the reading tells on
  which side of its trip point that shifted sample lies.
- Trip tracking: q (codes) is moved by probes of +q (reading 1: q - 1, else q + 1), so it dithers by a
  code about the offset where the held voltage crosses the comparator's, the tracking error included;
  one q for each slope (the tracking error flips at the corners). Probes of +q: the last sample before
  each wrap, and one every 32 periods between wraps, none while m < 64.
- The wrap difference: the first sample after the wrap also carries +q, so its reading is sign(J), J the
  wrap's step (two ring periods less the code's drop); g += mu (reading ? 1 : -1). mu = 1 code until 8
  reversals of the update's sign, then 1/16 code; ssc_cal after 16 reversals in the fine gear.
- Start-up estimate, measured on chip (the reset value g0 = T_wrap / LSB_NOM depends on N alone, LSB_NOM
  = 1.35 ps, the DTC's design LSB, its first cut's 5.53 ns over 4095 codes at tt; no corner's figure).
  The first ramp after a reset or a new N runs on g0 with no wrap. At m = 80 (delta 0.05 %) the slope
  holds (a plateau, the code growing some 7.4 codes, 10 ps, a period: on a rising slope the code, which
  grows as m squared, ran out of its 12 bits before a slow search ended) while two trip searches run by
  single probes every 10 periods, the step halving at each reversal and doubling after three moves one
  way, each done at a reversal with the step at two codes or less: p0 near offset 0 (the held voltage's rising zero) and ph near half a
  ring period (its falling zero: the held voltage is odd over half a ring period), from 0.7 T_wrap / 4
  / LSB_NOM up by 32 codes, below the falling zero for an LSB up to 1.43 times the nominal (its probes
  kick the ring slower until the first past the zero, at most 32 codes past it); g = 4 (ph - p0), at
  most 300 periods (else ssc_err and g0). The large probes move the helper's reference edge by up to
  half a ring period: its detector is held off over those periods (fll_ctl's blank). Then, the slope
  held 17 periods more with the code's increment held, h and wc are built by Horner for the measured g,
  and the ramp goes on with wraps (the first come at once, the code being above its span).
- Why inside the ramp: the same searches at zero spread (tried first) ran the ring up to 392 ppm over
  N f_ref in the periods after a large probe (a probe kicks the pumps for a period; the loop's recovery
  swings both ways). Inside the ramp, from delta = 0.06 % and a first probe at the nominal half period,
  a DTC 29 % slower (its first probe 0.15 ring period past the falling zero) ran the ring 878 ppm over the
  profile, 22 ppm over N f_ref; probes every 8 periods left that DTC's search unsettled (it did not end,
  and the code ran out of range). Hence the plateau at 0.10 % (on the provisional DTC of 2.4 ps a
  code), the first probe below the zero, and 10 periods a probe. On the DTC's first cut (1.35 ps a code)
  the plateau at 0.10 % set the code at 1.6 ns, growing 20 ps a period, and the searches' 300 periods
  would take it past the DTC's range, so the plateau moved to 0.05 % (0.4 ns, 10 ps a period, 3.4 ns at
  the bound). There, in the model at tt (the whole run of commit 8759717's parameter set, its own DTC
  table), the ph search to one code chased a trip that moved from some 470 to 460 and then 480 codes
  while the plateau carried the code from 1214 to 2549, across the seam at code 2048 (the probe's delay
  from a code depends on that code's segment), and ran to its bound (ssc_err, the mode stopped): hence
  the step's doubling and the end at two codes. With both, the searches ended 100 periods after the
  plateau began (p0 = 2, ph = 470 at N = 16), and the ring stayed 3.2 ppm at most over N f_ref.
- The estimate over the corners, on the first cut (model/run.py by hand on the model bench's parameter
  set and DTC table at each corner of the whole run of commit 8759717, 2026-12-22): with the step
  doubling from two codes, it ended, and the mode ran through its 230 us, at tt at N = 10 and 16 and at
  ff_cold at N = 10 alone; at ff_cold at N = 16 the ph search sat at the trip (504 to 516 codes, half a
  ring period) in a cycle: three moves of two codes one way, a doubling to four, a reversal at four,
  never one at two, until its bound. Doubling from four codes up ends it: on the parameter sets of the
  whole run of commit f91afba (the same as 8759717's), the estimate ends and the mode runs at tt and
  ff_cold at N = 10 and 16 and at ss_hot at N = 10. At ss_hot at N = 16 the ph trip itself moves: from
  some 330 codes (0.47 ns, 0.38 of a ring period after p0's trip, where the held voltage's zeros lie
  half a period apart at tt and ff_cold) to past 500 over 300 periods, while p0 stays within some 5
  codes of 0; its causes, read since, are the first cut's local slope over the plateau and its rows past some 2560 codes at ss_hot, loaded a period off (docs/failures/ssc-estimate-on-the-first-cut.md). Tried and not kept: probes every 16 and 24 periods, the plateau at
  0.07 % (m = 112: the mode then ran at tt at N = 10 alone), and, in a copy of the logic, the two searches
  interleaved probe by probe (so that a drift common to both drops out of g = 4 (ph - p0): at ss_hot at
  N = 16 p0 held within some 5 codes of 0 and ph drifted as before; at ff_cold the doubling's cycle above
  kept ph from ending there too, the copy's step still doubling from two). The mode's model rows there stay pending
  (signoff/pending) with the figures that the stopped mode gives.

### Sequencing and registers

- CTRL[7] ssc_en; BAND read [7] ssc_on (the profile runs, from the start-up estimate's ramp on), [6]
  ssc_cal; LOCKCFG read [7] ssc_err (the estimate or the calibration outside the gain's window: the
  profile returns to zero spread and stays off until ssc_en is cleared).
- Entry only from S_LOCKED with ssc_en, after 32 periods there, at zero spread. ssc_en cleared: the
  slope turns back at once and returns to zero spread along the profile; the code holds there.
- A lock lost with the loop on (a slip, a missing edge, a crossing), a restart or a band override
  written (regs' ovr_wr: a CTRL write that sets band_ovr, or a BAND write while it is set; a CTRL write
  that keeps it set, to clear ssc_en say, is none): the profile stops at once, the code holds (back to CODE_INT if the start-up
  estimate was cut short), entry waits again.
- The sub-sampling loop off (ss_en low: the loss of reference once the reference is back, standby, a
  restart, the helper alone after a slip): the code returns to CODE_INT, the accumulators clear; SSC
  again from zero spread after the relock. The gain is kept for the same N and measured again after a
  new N. While the reference is missing nothing in the ref domain is clocked: band and code frozen.
- lockdet's crossing watch (fb's edges against the undelayed ref, the frequency check with the helper
  aside) is masked while the profile runs: the DTC moves fb against ref by up to a span and back. The
  slip watch stays (fb against ref within [offset, offset + a span]: a sum within +-1).
- dtc_en = ring_en.

### The model's side

- model/dtc.sv: the delay per code from the DTC's table (+dtc=FILE, rows code,rise_s,fall_s,
  interpolated), its code register on its own output's falling edge, out held low with en low; without
  +dtc the reference goes straight on (the logic bench and the integer-mode scenarios as before).
  ref_d drives the pulser and pfd_dz; the logic keeps ref.
- model/divider.sv: swal sampled at each fb rising edge, the period that starts there N - 2 ring
  periods. model/ph_cmp.sv: v > cmp_offset on each ref rising edge, out cmp_t later.
- model_params: dtc_lsb, dtc_d0, dtc_codes, cmp_offset, cmp_t, required with +dtc only.
  tests/cases/model_dtc_tt/ holds the DTC's first cut and ph_cmp at tt as the model bench's block
  benches measured them (its README names the run); the logic bench runs on it. As first built it held a
  provisional linear DTC (0.5 ns + 2.4 ps a code) and a comparator with no offset.
- model/run.py with --dtc: the scenarios ssc (N = 10, 16) and ssc_lor (N = 16), the figures below.
  The ideal profile is the logic's delta sequence (ssc's dm register, read each period): a ring locked to
  edges delayed by it runs N / (1 + delta) cycles a reference period; tracking compares the ring's phase
  at each reference edge with that, its constant and its time origin fitted (the DTC's mean delay and
  the logic's pipeline delay the whole profile: 3.1 to 4.7 ns fitted).

### What was run (spread-spectrum mode)

By hand, 2026-12-22, Icarus 13, Verilator 5.046, Yosys (read_slang); the committed tt parameter set
(tests/cases/model_params_tt) with the provisional DTC (tests/cases/model_dtc_tt: linear, 2.4 ps a
code, a comparator with no offset); no transistor run, no flow run.

| command | result |
|---|---|
| `python3 model/run.py --params tests/cases/model_params_tt/params.txt --tuning tests/cases/model_params_tt/tuning.csv --dtc tests/cases/model_dtc_tt/dtc.csv` (`make model`) | ssc_spread_err_pct = 0.0176 (0.5176 / 0.5108 % at N = 10 / 16), ssc_fmax_ppm = 3.62 (from the request to the end of the run, the start-up estimate and the return to zero spread included; never over N f_ref while the profile runs), ssc_fmod_khz = 31.266 (31.250 at N = 16), ssc_track_ps = 13.25 (12.14 at N = 16; the fitted profile delay 4.77 / 3.18 ns), ssc_lock_events = 0 (no lock drop, helper pulse, slip or afc_err over 230 us at either N), ssc_lor_periods = 2.165 (relock in integer mode 1.64 us after the return, the profile again 2.30 us after it, no band change while missing), ssc_cal_pct = 0.046 (1666.50 / 1041.19 codes against the table's 1666.67 / 1041.67, 200 us after the request), emi_120k_db = 13.16, emi_1m_db = 5.71, quasi-peak 7.49 dB; the integer-mode figures as before (coldstart_us 4.39, relock_us 0.939, lor_periods 2.979; their events files the same as on the tree before but for the three new status lines at reset); CPU 196 / 220 s for the two 235 us SSC runs, 21 s for ssc_lor, 5 to 9 s for each of the others (two at a time: 4 min 6 s) |
| the ssc scenario alone (vvp, the same build) with the DTC 29 % faster (1.7 ps a code) and 29 % slower (3.1 ps), linear, in the build folder | the table below |
| `verilator --lint-only -Wall --top-module pll_ctrl rtl/*.sv` | no warning |
| `make rtl` | 4687 cells, 38397 um2 (tt_025C_1v80); the tree before: 1351 cells, 12881 um2; no warning but the listed ones |
| `make reset-test` | reset_unknowns = 0 (dcode11..0, dtc_en and swal among the outputs checked) |
| `LOGIC_SWEEP_WIDTH=1 python3 benches/logic.py` (the bench then held SSC cases, SSC sweep events and the DTC in the model's reference path, in progress, not part of this section) | the 22 integer-mode cases pass (some lock times moved by 20 to 400 ns: the DTC's 0.54 ns at CODE_INT is in that bench's reference path now); failures = 4, all in its SSC cases; reset_unknowns = 0 |
| the tree before's sweep bench (benches/logic/sweep_tb.sv of commit 503ecb0, the new ports left open: integer mode) on this logic and model, seeds 1 to 48, two at a time | 18 failed cases, the seeds signoff/pending lists (2 3 7 8 10 11 16 20 25 28 29 30 31 35 38 41 43 45) |
| the tree before's logic_tb.sv (its 22 deterministic cases, the new ports left open) on this logic and model | failures = 0, every case's line the same as on the tree before |
| `make ctrl-test`; `python3 -m unittest tests.test_model_run tests.test_logic_reset tests.test_model_blocks tests.test_model_ssc` | ctrl_failures = 0; 68 tests pass |

The DTC's gain over the corners' spread (the ssc scenario; figures as the rows define them):

| DTC | N | spread err (%) | highest over N f_ref (ppm) | tracking (ps) | gain word / table (codes) | error (%) | events |
|---|---|---|---|---|---|---|---|
| 2.4 ps (nominal) | 10 / 16 | 0.0176 / 0.0108 | 3.6 / 3.6 | 13.25 / 12.14 | 1666.50 / 1666.67, 1041.19 / 1041.67 | 0.010 / 0.046 | 0 / 0 |
| 1.7 ps (29 % fast) | 10 / 16 | 0.0082 / 0.0163 | 2.8 / 3.1 | 13.08 / 11.67 | 2352.69 / 2352.94, 1470.50 / 1470.59 | 0.011 / 0.006 | 0 / 0 |
| 3.1 ps (29 % slow) | 10 / 16 | 0.0106 / 0.0093 | 3.3 / 4.3 | 14.86 / 13.19 | 1290.06 / 1290.32, 806.25 / 806.45 | 0.020 / 0.025 | 0 / 0 |

The SSC model costs about 0.85 CPU-s a simulated us (the study's estimate was 1).

The timing mend (the routed logic's setup slack was -7.84 ns at the slow corner, path u_ssc.fine to
u_ssc.h[32], 26 ns of logic in a 20 ns period, in `make flow` on the tree above): rtl/ssc.sv became two
stages one reference period apart (its head's "Pipeline"): the profile stage (m, dm, g, wc, h, the state
machine and what a comparator reading moves) and, a period later, the code stage (y, the wrap, the probes,
the sigma-delta, the code and the swallow request), which reads the profile stage's previous period from
registers (zr = (N/2) h / 2^12 and thr_r = (g << 12) + h >> 12); a gain step moves g and wc at the
reading's edge and h at the next, with the registered dm, so that h = g dm stays exact. The code now lags
the slope by one more period (the model's fitted profile delay 24.80 / 23.20 ns at N = 10 / 16), a
reading reaches the code a period later and a gain step two. Run by hand after it, 2026-12-22: `make
flow` setup slack 0.876 ns (fb group, lockdet's slip_fb, outside ssc; every ssc path 1.59 ns or more at
the slow corner), hold 0.086 ns, 0 route violations, 6623 routed cells (7385 before the mend); `make rtl`
4434 cells, 38145 um2, no warning; reset_unknowns = 0; ctrl_failures = 0; the logic bench failures = 0
with listed_misses = 2 (ssc_lor), sweep_failures = 25 of 48; the model at tt with the provisional DTC:
ssc_spread_err_pct 0.0120, ssc_fmax_ppm 4.31, ssc_fmod_khz 31.240, ssc_track_ps 13.18, ssc_lock_events
0, ssc_lor_periods 2.159, ssc_cal_pct 0.028, emi_120k_db 13.17, emi_1m_db 5.71, the integer mode's
figures unchanged.

On the DTC's first cut (the model bench's own table at tt, 17 codes of the INL grid, d0 3.90 ns, 1.348
ps a code, by hand): the start-up estimate does not finish (ssc_err 9.2 us after ssc_on at N = 16) and the
gain word stays at its reset, g0 = T_wrap / LSB_NOM with LSB_NOM_FS = 2400 fs, the provisional DTC's LSB,
44 % off the first cut's; the search's first probes lie outside its window for an LSB under half the
nominal's (the first cut's is 0.56 of it). With LSB_NOM_FS = 1340 fs (the first cut's own design LSB at
tt) on a copy of the logic, by hand, the same table gave a gain word within 0.012 % at N = 16 and 0.64 %
at N = 10, emi_120k_db 13.21, emi_1m_db 5.71, ssc_lor_periods 2.86, but tracking 44 ps at N = 16 (the
table's INL) and, at N = 10, a period 1.9 % over N f_ref (the code's range, CODE_INT + 1.5 g, passes
the first cut's 4095 codes at N = 10). LSB_NOM_FS stays the provisional DTC's while the logic bench's
committed table is the provisional one (signoff/pending).

Not exercised in the model: standby, a new N, a recal or a band override in SSC (the logic bench's
cases); a DTC with INL, or rise and fall delays apart; a comparator with an offset
or noise; a corner other than tt for the loop (the ring, pumps and helper are the tt set's).

## Synthesis

`make rtl`: Yosys (read_slang) to sky130_fd_sc_hd at tt_025C_1v80 (abc with the Liberty, the
low-power isolation cells kept out), netlist `build/rtl/pll_ctrl.synth.v`, cell count
`build/rtl/pll_ctrl.cells.txt`. It fails on a warning not listed as harmless in `mk/rtl.mk`, on a
latch, and on a register with no reset.

## What was run

Figures from commit 1d91ab8 (the fault patch regenerated after it, c.f. below), Icarus 13 unless
said; all at one corner (the RTL has none; the model's parameter set is the interim tt one):

| command | result |
|---|---|
| `make rtl` | 1130 cells, 10590 um2 (tt_025C_1v80), no warning but the two listed as harmless |
| `make reset-test` | reset_unknowns = 0 |
| `python3 -m unittest tests.test_logic_reset` | 6 tests pass: the RTL gives 0; a copy without nsel's reset gives exactly ndiv1, ndiv0, reg_rdata1, reg_rdata0; a copy without lor's reset gives lor; garbled reports fail |
| `verilator --lint-only -Wall --top-module pll_ctrl rtl/*.sv` | no warning |
| `make ctrl-test` (`benches/logic/ctrl_tb.sv`, a crude loop) | ctrl_failures = 0: cold start 3.9 to 4.7 us at N = 10..16; lor 2.2 periods after the first missing edge, lock with it; relock 0.64 us after a 2 us standby (helper aside), 0.88 us after an 8 us one (through the helper); a 0.3 V kick on vctrl while locked with the helper aside drops lock 0.84 us later and relocks; a forced false lock (dead zone 0.9 ns, every sub-sampling lock point 1.0 ns from ref) locks with the helper aside in 6.0 us; out-of-range low and high raise afc_err with no lock |
| `vvp build/rtl/ctrl_tb.vvp +sweep` | 128 searches (N = 10..16, targets across one band step, both div2 phases): every found band holds its target inside [VL, VH] (1.5 % tolerance); 1.2 to 2.2 us a search, 1.8 us on average |
| `make logic` (the self-checking bench around the real-number model, interim tt parameters) | failures = 2: cold start 6.5 and 6.3 us at N = 14 and 16 (5 us asked); N = 12 4.2 us; N = 10 afc_err as expected (no band holds 500 MHz in that table); standby relock 0.65 us; loss of reference within four periods, relock 2.1 us after the return with no search; override, LOCKCFG, both out-of-range cases pass |
| `make model` (the model's scenarios) | cold start 3.5, 6.1, 6.0 us at N = 12, 14, 16 (N = 10 has no band, so coldstart_us prints the 20 us time-out); relock 0.66 us at N = 12..16 after a 5 us standby; lor_periods = 2.88; lor_band_changes = 0; standby_search_steps = 0; oor_afc_error = 1; oor_false_locks = 0 |
| the logic fault (`tests/faults/logic_lor_on_ref.patch` applied to a copy) in the model bench | the model's lor check fails (lock still high, lor low, four periods after the first missing edge), and the logic bench's lor case |

Where the cold start goes in the model at N = 16 (`make model`): reset and waits to the search
1.25 us, the search 1.45 us, the helper's pull-in to the first hand-over 0.9 us, a fight and the
retry's silence 2.0 us, lock 0.34 us. The helper's loop (10 uA into the first-cut filter, damping
about 0.2) sets most of it; a larger helper current or a more damped filter is the cure, not in the
logic. The crude loop of `ctrl_tb.sv` has round figures and more damping than the IP's filter; its
times are the logic's own test, not the IP's.

### Lock flag (changes after the first logic bench runs)

- lock waits, besides LOCKCFG silent periods, SS_SETTLE = 25 periods after ss_en rose (lockdet; since changed to 30 periods from the loop's last
  disturbance, "Start-up within 5 us" below): the
  sub-sampling loop moves the ring's phase, and the divided clock's with it, by up to half a ring
  period over its settling (333 to 387 ns to 2 %, transistor loop and model at tt), and a flag raised
  before that could fall again.
- In S_LOCKED a helper pulse no longer drops lock. A fight in lock (the sub-sampling loop holding a
  lock point just outside the dead zone) sets the helper aside with lock kept; the cycle-slip watch
  then stands guard, and a slip takes the loop back to the helper (lock low). Without this, the
  logic bench's loss-of-reference case saw the lock flag fall within 100 periods of its rise.
- RETRY_MAX = 0: the first fight before lock sets the helper aside (see Hand-over above).
- The model's pfd_dz passes its outputs through an inertial 1 ps, so that a pulse of zero width at
  the dead zone's edge never reaches the logic (the simulator's event order decided it before).

### Requests, the search's end and standby before lock (changes after a design review)

A design review ran sequences that the logic bench did not hold, in the model around the logic at
tt, and found faults by class. What changed, each with the logic bench case that failed on the
logic before the change (the case's line in `benches/logic/logic_tb.sv`'s head):
- A restart request (recal, a new nsel) is kept in seq's pend from the edge it comes on until S_CLOSE
  (or the start-up) hands over to the search or the override band. Before, a request on the edge
  where standby was taken went into S_CLOSE, which standby then cut short, and was lost
  (recal_at_stby, at an offset of 0 periods).
- A new nsel reaches the divider's ndiv pins (and the search's end-point estimate) only in S_OFF,
  S_BIAS, S_RING, S_CLOSE and S_ERR (seq's n_load): lock has fallen on the edge that entered S_CLOSE.
  Before, the pins changed on the write's edge, one period with lock high (new_n_in_lock).
- The band search stops on the edge after the sequencer leaves its search state (afc's run): busy,
  vt_lo and vt_hi low, the divider held. Before, a search left by a restart ran on (search_abort).
  The band outputs are the search's own code only while the search runs, else the code the last
  search ended on (seq's band_kept), so an aborted search's code never reaches them.
- The sequencer reads the search's done and afc_err only once that search has been seen busy
  (seq's srch_seen): after an afc_err, a recal with the reference back in range read the old error on
  the search's first edge and went straight back to S_ERR (stale_err).
- Standby is taken (as before) only once the search has ended; a standby taken before the loop has
  locked since its last start leads back to the full start (S_CLOSE, then the search) on its exit,
  and the helper is set aside after a short standby only if standby was taken from S_LOCKED. Before,
  a standby taken at the end of the search or in the pull-in and left soon set the helper aside with
  the ring far from its target, and every period counted as silent: lock rose at the neighbouring
  harmonic in the review's runs (stby_search, stby_pullin; on the committed tt set the bench's
  stby_pullin saw the lock flag fall again within 100 periods of its rise).
- The race at code 31 + dlsb and VH that decides afc_err at the top of the range waits S_TOP = 120
  periods (2.4 us) for vctrl to settle at VH (vtsw's 1 % settling on the loop filter, t_vtsw, is
  2.5 us at tt). Before, it was decided about 3 periods after the final step, with vctrl far below
  VH, and a target 1 % inside the top ended in afc_err (top_in_range). No target inside the
  specification's 500 to 800 MHz takes this wait.
- The cycle-slip watch (lockdet) runs in every locked period, with the helper on or aside.
- One reference edge missing while locked (too short for a loss of reference): the helper's detector
  holds dn through it and its pump moves vctrl (about 1 % of f) until the stuck-dn guard stops it.
  The lock pin now falls with the guard, on the fb edge that sees dn still high (fll_ctl's lock_cut),
  and the sequencer, once it sees it (missed), leaves S_LOCKED for S_SS, where the settling wait
  (SS_SETTLE) and the silent count start again. Before, lock stayed high with the ring some 1.2 %
  off for two periods (one_gap; the seeded sweep found it first).
- The logic bench prints each cold-start time at the lock edge (it printed it some 450 ns later,
  after the case's register reads).

Not changed yet, and seen: a reference phase jump of 7 ns while locked leaves lock high while the
sub-sampling loop slips through it (the ring some 2 % off for several periods; a trial that dropped
lock on four helper events in a row the same way dropped it within some six periods, too late for
a check of every period, and also dropped the lock flag within 100 periods of a relock after a loss
of reference, and was taken out); a missing reference during the band search is seen only after
MISS_WIDE = 8 fb periods, and not at all while the search holds the divider; the final adjacent-band
step is decided with vctrl still rising towards VH; a pgood drop with the gate open clears gate_en
and ring_en together. The seeded sweep (below) finds these.

### The model closer to the circuits: the ring outside its window, the helper up and down, the gate

Changes to the real-number model around the logic (no change to rtl/):
- The ring's f(vctrl) is held at each tuning row's end points outside the measured window (VL to VH)
  instead of extended along its end segments: the tuning rows of the block benches and of the vco
  bench stop at VL and VH, so no measured figure beyond the window exists to extend by. The ring
  model's head says where vctrl leaves the window and what the one figure beyond it in the project's
  records (a mismatch sample of the loop bench, 0.15 V above VH) shows.
- The helper's dead zones and pump currents are taken up and down apart (dz_up, dz_dn, i_fll_up,
  i_fll_dn, required keys of the parameter file now); dz and i_fll stay in the file as their means.
- The output path: ringbuf (the ring's clock), clkgate (two flip-flops on the clock's falling edge and
  a latch transparent while it is low, then the AND) and outbuf, all delay-free, to a new clk_out of
  coreclk_model. The checks judge every clk_out pulse: gate_runt (narrower than 45 % of a ring period,
  the specification's figure for the gate) and gate_cut (not one whole high phase of the ring, its
  edges within 1 % of a cycle of the ring's own crossings). The logic bench also counts clk_out pulses
  in lock (10 N, +-1, in ten reference periods), none with the gate closed in standby, and fails a run
  in which no pulse was judged. Its cold-start lines now give the time of lock itself (they gave the
  time after the case's 20 periods and three register reads, about 0.45 us later).

Run on the committed tt parameter set, before (commit b74c7bb as it stands) and after these changes:

| command | before | after |
|---|---|---|
| `python3 benches/logic.py` | failures = 0, reset_unknowns = 0; bands 3, 6, 8, 11 at N = 10..16 | failures = 0, reset_unknowns = 0; bands 3, 6, 8, 11; cold start 4.61, 4.48, 4.94, 4.48 us; 6841 clk_out pulses judged, 0 runt, 0 cut |
| `python3 model/run.py` (the model's scenarios) | coldstart_us = 4.99, relock_us = 0.839, lor_periods = 2.99485, lor_band_changes = 0, standby_search_steps = 0, oor_afc_error = 1, oor_false_locks = 0; N = 16 in band 12 | coldstart_us = 4.95, relock_us = 0.839, lor_periods = 2.96065, the rest unchanged; N = 16 in band 11 (the band with most margin at 800 MHz) |

The same scenarios with the four helper keys set to their means (the ring held and the gate, the
helper as before): coldstart_us = 4.95, lor_periods = 3.02265, N = 16 in band 11. So the held ring
moved the search at N = 16 by a band and the cold start at N = 10 and 12 (4.91 and 4.99 us to 4.41 and
4.49 us), and the helper's unequal halves moved lor_periods (3.023 to 2.961) and the relock after the
reference's return (1.18 to 1.32 us).
### Start-up within 5 us at every corner (the cold-start row's fourth attempt)

The cold start was 4.83 / 6.43 / 4.67 us (tt / ss_hot / ff_cold) in the whole run of commit e9764d6
against the row's 5 us. Split by the model's events at ss_hot: waits before the search 1.33 us, the
search 1.77 to 2.81 us, the helper 1.07 to 2.57 us, the hand-over to lock 0.52 to 0.76 us
(docs/failures/cold-start-over-5us-at-ss-hot.md). What changed, in the circuits, the model and here:

- vtsw has a search divider of its own (the cell's sheet): the search's VL and VH are right from
  bias_en and vctrl is held through 1.0 to 1.7 kohm, so the search starts T_RING after ring_en (no
  T_VREF wait) and its races at VH run at VH. The model holds vctrl through that resistance
  (model/vtsw.sv, model/lpf.sv; the block benches' r_vtsw_lo, r_vtsw_hi).
- The model's helper detector passes no pulse narrower than the cell's (fll_gap_up, fll_gap_dn, the
  block benches' helper edge deck: 0.14, 0.21, 0.11 ns at tt, ss_hot, ff_cold). Before, it passed
  pulses down to 1 ps, and at ss_hot, N = 10, the helper's phase crept to the dead zone's edge for
  some 2 us before the hand-over's silence came.
- Fight: FIGHT_N = 4 helper events one way with none the other way between them, however far apart,
  counted from FIGHT_ARM = 16 periods after ss_en (16 events in consecutive periods before). With the
  cell's gap, a lock point just outside the dead zone gives sporadic events, and the old rule held the
  loop in the hand-over for good (docs/failures/logic-fight-rule-with-sporadic-pulses.md); counting from
  ss_en's rise set the helper aside in the capture's first periods.
- Lock: the settling wait counts from the sub-sampling loop's last disturbance (ss_en, a helper event,
  the helper set aside), not from ss_en alone, and is SS_SETTLE = 30 periods (25 before). The 30 was
  chosen from sweep runs of seeds 1 to 48 with 25, 30 and 35 periods (25, 14 and 13 failed cases;
  the model's worst cold start at ss_hot 4.67, 4.77 and 4.87 us): the sweep is not held out from it.

The model's scenarios on the block figures that the model bench wrote at each corner (`signoff sim
signoff/coreclk.toml model --corner C --samples 0`, by hand, 2026-12-22), with this logic
(`python3 model/run.py --params ... --tuning ...`):

| corner | cold start, N = 10 / 12 / 14 / 16 (us) | worst | relock (us) |
|---|---|---|---|
| tt | 4.45 / 4.15 / 4.15 / 3.15 | 4.45 | 0.959 |
| ss_hot | 4.09 / 4.77 / 4.35 / 4.05 | 4.77 | 0.999 |
| ff_cold | 4.25 / 3.67 / 3.67 / 3.37 | 4.25 | 0.959 |

Where the time goes at ss_hot, N = 12 (the worst): pgood to the search 1.01 us, the search 1.71 us, the
helper to its hand-over 0.97 us, the hand-over to lock 1.08 us (a fight: 16 periods armed, the events,
the helper set aside, 30 periods of settling). The design's targets are missed and stay recorded:
cold start 3 us (nowhere met; 3.15 us at tt, N = 16, the nearest) and relock 0.5 us (0.96 to 1.00 us:
after a short standby the sub-sampling loop relocks alone and lock waits its 30 periods and LOCKCFG). What would buy more: a
search whose races resolve faster than one divided period a reference period (the races near the
target take 20 to 33 periods, and the search's windows must stay inside a band step, 2.8 % at ss_hot),
and a lock proof that does not wait on the loop's settling (the sweep's lock-settle class, below, says
the 30 periods are still short for a 0.1 % flag in some cases).

### A frequency check with the helper aside (the crossing watch)

The design review's first invariant is a lock flag that means the ring runs at N f_ref. With the helper
set aside (after a fight, or on the exit of a short standby) its detector is off, and before this
change lockdet counted every such period as silent: lock rose on the count of periods alone, and only a
cycle slip of two whole periods, watched once locked, brought the helper back. What changed
(rtl/lockdet.sv, rtl/seq.sv; "Helper, hand-over, false lock" above gives the rules):
- the watch of fb against ref (seq's mon) runs while the helper stands aside in S_SS, and on into
  S_LOCKED: a slip of two periods there ends the aside hand-over and takes the loop back to the helper;
- lockdet's crossing watch (fb's rising and falling edges, each against the Gray count of ref edges)
  raises moved once both of fb's edges have crossed a ref edge; with the helper aside, moved restarts
  lock's settling wait and, in S_LOCKED, takes lock down to S_SS. No crossing over the wait's 30
  periods bounds the ring's mean error to 1 / 30 (3.3 %), below the spacing of the reference's harmonics.

The logic bench's case for the class, stby_kick (its head in benches/logic/logic_tb.sv): on the logic of
commit 79303a6 it failed (lock 921 ns after the standby's exit with the ring at 850.1 MHz, (N + 1)
f_ref: the checks' lock_freq, and lock fell within 100 periods); on this logic it passes (lock 2341 ns
after the exit, at N f_ref; docs/failures/logic-lock-at-a-neighbouring-harmonic-with-the-helper-aside.md).

The sweep's end check was mended too: it took the first flag after the last event while the bench's own
record of a restart request said that it had not been taken (seeds 83 and 95: an old search's afc_err,
a recal written in standby); it now waits for the restart to be taken first
(docs/failures/logic-sweep-end-check-with-a-restart-pending.md).

What was run (Icarus 13, Verilator 5.046, Yosys with read_slang; by hand, 2026-12-22; the committed tt
parameter set unless said):

| command | on the logic of commit 79303a6 | on this logic |
|---|---|---|
| `python3 benches/logic.py`, LOGIC_SWEEP_CASES=144, LOGIC_SWEEP_WIDTH=4 | failures = 0 (18 directed cases), sweep_failures = 52 of 144 (the run in the sweep's section below) | failures = 0 (19 directed cases: stby_kick added; on the old logic the same bench gives failures = 3, stby_kick's), sweep_failures = 51 of 144, reset_unknowns = 0 |
| `python3 model/run.py` on the block figures that the model bench wrote at tt, ss_hot and ff_cold (the runs of the start-up table above) | cold start 4.45 / 4.77 / 4.25 us, relock 0.959 / 0.999 / 0.959 us | the same: 4.45 / 4.77 / 4.25 us, 0.959 / 0.999 / 0.959 us; lor_periods 3.00 / 2.95 / 2.04, oor_false_locks = 0 |
| `make ctrl-test` | | ctrl_failures = 0 |
| `make rtl` | | 1276 cells, 12311 um2 (tt_025C_1v80; 1351 cells on the final tree), no warning but the listed ones |
| `verilator --lint-only -Wall --top-module pll_ctrl rtl/*.sv` | | no warning |

The sweep on this logic, by the class of each failed case's first failure: a lock flag 0.10 to 0.5 %
off over the lock window (44 seeds, 37 added: 0.107 % at its first failure), the lock flag more than
1 % off in a reference period (4: 65, 77, 105, 115, as before, each with the helper set aside; their
lock flags now last some tens of periods between crossings, 1.5 and 1.7 % off at seeds 77 and 105,
where the ring stood at its band's VH frequency: in seed 77's trace vctrl lay some 0.17 V above VH, where
the model holds the ring's frequency, while the sub-sampling loop alone held it),
the model's vctrl past a rail (29, 63, 79, as before); the end check's class is gone (83 and 95 pass).
The crossing watch's bound is the logic's own: with the helper aside it sees fb against ref alone,
whose resolution over W periods is 1 / W; the sweep's 0.1 % over 16 periods would take some 1000.

### The reference lost in a race of the band search; pgood falling with the gate open; the pull-in's bound

- The loss of reference in the search (rtl/afc.sv, rtl/lockdet.sv): the search's lor count was MISS_WIDE
  = 8 fb periods throughout (its ring may run at four times its target), so with the ring near its
  target lor came some 9 reference periods after the first missing edge, and the race was decided on the
  first edge after the reference's return, on a count that the gap inflated. Now a race still undecided
  at its second period or later (afc's narrow: it has counted n_k = k fb edges, so fb runs below twice
  the reference) has lor counted with MISS_N = 2, within four periods of the first missing edge, and the
  sequencer restarts the search once the reference is back (as it did after a lor in the search). The
  narrow count holds only for the race that asked for it: the divider's hold at its end clears it at
  once (fb stops then, and no fb edge could take a new value in). Not built: while the search holds the
  divider (its settles: 1 to 3 periods a step, 120 at the top of the range) fb does not run and nothing
  counts the loss, and a race's first two periods keep the wide count. The logic bench's case for it,
  lor_search: on the logic before this change, lor was low four periods after the first missing edge
  (the checks' lor failed); on this logic it passes (the search again, lock 2591 ns after the return).
- pgood falling with the gate open: on transistors the ring stopped within 1.3 to 9 ns of its enable,
  with the gate's latch still open at some corners and bands (clk_out held high, or a pulse stretched
  to 1.1 to 1.6 half periods; docs/failures/pgood-fall-with-the-gate-open.md). The logic cannot hold
  ring_en past pgood's fall: a register that pgood does not clear powers up unknown for two clock
  edges, where the reset test wants every output known one reference period after pgood falls. The
  order comes from the core instead: cells/stopdly, between the logic's ring_en and the ring, lets the
  ring run on t_stop (11.56 / 17.05 / 8.11 ns at tt / ss_hot / ff_cold, the block benches' ring stop
  deck in the whole run of commit 5fc6ada, each with the gate's last pulses whole) after ring_en falls,
  longer than the gate's retiming takes to close (2.5 ns at 500 MHz). The model's ring runs t_stop on and then holds
  its clock, and the gate checks fail a pulse still high when the ring stops. The logic bench's case
  pgood_open fails on the model with t_stop = 0 (the core before the cell: failures = 3, its own two and
  the checks' gate_cut, with 7 pulses held by the ring's stop over the run, the cases' pgood falls) and
  passes with the block figure.
- With the ring running on after pgood's fall, the band outputs' reset reached it too: they reset to
  code 16 then, and on transistors at 500 MHz the ring sped up while the gate closed (a last pulse of
  450 ps against a 1000 ps half period at ff_cold). They now reset to code 0, dlsb 0, the ring's slowest,
  so that the gate's last pulses only lengthen (1065 to 1620 ps in the same decks), and show 16 in
  S_BIAS and S_RING, where the ring starts (rtl/seq.sv). The model's runt check takes the ring's period
  at a pulse's rise (a pulse that the ring's slowing lengthens is no glitch; before, the period at its
  fall, by which the sweep's seed 133, a 3 ns pgood glitch in lock, read a whole pulse of the old rate as
  a runt).

- The pull-in's bound (rtl/seq.sv, rtl/pll_ctrl.sv): a target just outside the tuning table, inside the
  search's undecided window, ends the search with a band from which the helper cannot reach it, and the
  loop pulled for good with neither lock nor afc_err (the sweep's seed 63, once the model held vctrl inside
  the rails), or raised lock with the ring pinned at its band's window end (the directed case below, on
  the logic before this change). Now the pull-in (S_DIVREL, S_FLL and S_SS from their entry, cleared by
  lock) ends after T_PULL = 250 periods (5 us) in S_ERR with afc_err raised (pull_err, ORed into the
  afc_err pin and STATUS): the calibration failed, as the specification asks for a target outside the
  range. 5 us is over twice the longest pull-in to lock in the model's scenarios and the directed cases
  (2.3 us, stby_kick) and leaves the sweep's 12 us end bound for a restart's search at the slowest
  reference it draws. The logic bench's case edge_low (N = 10, 10 f_ref 0.13 % below the table's lowest
  frequency): on the logic before the change no afc_err within 30 us and a lock flag for the target
  outside the range (failures = 3); on this logic afc_err 10.1 us after pgood, no lock.

What was run (by hand, 2026-12-22; Icarus 13 on the committed tt parameter set unless said):

| command | result |
|---|---|
| `python3 benches/logic.py` on the logic with the narrow count, the model before t_stop (LOGIC_SWEEP_CASES=144) | failures = 0 (20 directed cases: lor_search added; on the logic before it, failures = 6: lor_search's 3, stby_kick's 3), sweep_failures = 53 of 144 (20 and 41 added to the lock-settle class: after reference gaps in the search, whose search now starts again) |
| the same with cells/stopdly, t_stop and the gate's stop check | failures = 0 (21 directed cases: pgood_open added), reset_unknowns = 0, sweep_failures in the sweep's section below |
| `signoff sim signoff/coreclk.toml model --corner tt --samples 0` (the model bench at tt: block benches with the ring stop deck, then the model) | t_stop 11.56 ns (band 6, 500 MHz; the gate's two pulses after the step whole, gck low at the end); cold start 4.45 / 4.15 / 3.69 / 3.15 us at N = 10 / 12 / 14 / 16, relock 0.959 us, lor_periods 3.005, phase margin 61.55 deg, jitter 7.89 ps |
| `python3 model/run.py` on the block figures of the start-up table's runs at tt, ss_hot, ff_cold, with the narrow count (before t_stop) | cold start 4.45 / 4.77 / 4.25 us and relock 0.959 / 0.999 / 0.959 us, as before |
| `make ctrl-test`; `vvp build/rtl/ctrl_tb.vvp +sweep` | ctrl_failures = 0; 128 searches, every band holding its target, 1.77 us a search on average |
| `make flow` (the narrow count and the crossing watch) | route_violations = 0, setup_slack_ns = 0.7207, hold_slack_ns = 0.104, 1952 cells |
| `vvp` logic_tb with the pull-in's bound (22 directed cases: edge_low added) | failures = 0; edge_low afc_err 10.1 us after pgood; the model's scenarios on the tt run's block figures: cold start 4.45 / 4.15 / 3.69 / 3.15 us, relock 0.959 us, oor_false_locks = 0, as before; `make ctrl-test` ctrl_failures = 0 (its forced false lock's pull-in inside the bound) |
| the ring deck by hand, ring_en (through stopdly), gate_en and bias_en stepped down together | 24 runs (tt, ss_hot, ff_cold; 500 and 800 MHz; four phases of ck): every gck pulse whole, gck low at the end |

### The lock flag and the helper's setting-aside on the sampled phase

The flaw (docs/failures/logic-lock-flag-on-a-beating-ring.md): the hand-over after a few silent periods
and the fight rule's first events set the helper aside before the sub-sampling loop had captured, and
the lock flag had no frequency check finer than the crossing watch's 3.3 %; at ss_hot on transistors
the flag rose on a ring some 0.76 % below 800 MHz. The benches that show it: model/checks.sv's lock_win
(the ring's mean over the lock window within 0.1 % of N f_ref, or of the profile's mean in SSC), in the
model's scenarios and both logic benches, and model/run.py's oor scenario at 1 and 0.5 % past each end of
the tuning table besides 20 %. The mend: rtl/phwatch.sv and its use in fll_ctl and lockdet (above).

What was run on the mended logic, by hand, 2026-12-23 (Icarus 13):
- model/run.py, every scenario, with the DTC's table (the SSC scenarios too), at tt on the committed
  parameter set (tests/cases/model_params_tt, tests/cases/model_dtc_tt) and at ss_hot and ff_cold on the
  parameter sets and DTC tables that `signoff sim signoff/coreclk.toml model --corner C` measured on this
  tree's cells:

  | figure (model) | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | cold start, worst of N = 10 to 16 (us) | 4.65 (N = 14) | 4.83 (N = 14) | 4.55 (N = 12) |
  | cold start at N = 10 / 12 / 14 / 16 (us) | 4.33 / 4.37 / 4.65 / 3.79 | 4.41 / 3.97 / 4.83 / 4.61 | 4.41 / 4.55 / 4.23 / 3.91 |
  | relock after a 5 us standby, worst N (us) | 1.18 | 1.24 | 0.98 |
  | lor flagged after (periods) | 2.98 | 2.95 | 2.09 |
  | lock flags off N f_ref (lock_win, lock_freq), integer scenarios | 0 | 0 | 0 |
  | out of range, 20 / 1 / 0.5 % past each end: afc_err, lock rises | all 6, 0 | all 6, 0 | all 6, 0 |

  On the logic before (the same by-hand runs with the new checks, integer scenarios, tt and ss_hot):
  false locks at N = 10 and 14 (tt) and 10, 14, 16 (ss_hot), and at 1 and 0.5 % past the ends 36 (tt)
  and 22 (ss_hot) lock rises with afc_err in none of the four near cases. The SSC scenarios on the first
  cut: the mode now runs its 230 us at every corner at N = 10 and 16 (at ss_hot, N = 16 it had stopped in
  its start-up estimate); their figures are in signoff/pending.
- The logic bench (benches/logic.py, LOGIC_SWEEP_WIDTH=3): failures = 0, listed_misses = 4 (one_gap,
  with the helper aside at its gap; ssc_new_n's two checks and ssc_ovr_keep, on the DTC's first cut),
  sweep_failures = 5 of 48 (seeds 11 32 38 43 48), reset_unknowns = 0; on the logic before, 1, 17, 35
  and 0. The integer part's cold starts 3.91 to 4.76 us.
- `make rtl` 4897 cells; `make reset-test` reset_unknowns = 0.
- `make ctrl-test` (the crude loop of ctrl_tb.sv, no row reads it): ctrl_failures = 1, N = 10's cold
  start 5.26 us against the bench's own 5 us (4.70 us on the logic before): the lock flag's 60 periods
  from the hand-over on that loop's slower capture. Not changed.

### The lock's wait after a beat, and a helper pulse in lock

The flaw (docs/failures/logic-lock-on-the-approach-after-a-beat.md): in the logic sweep, lock rose on a
capture's approach after a beat (seeds 32 and 115, 0.10 to 0.12 % off over the lock window), and stayed
high while the helper pulled the ring 4 % away after a reference phase jump (seed 38). The mend (commit
9320a19): lockdet waits X_MAX = 48 periods after a beat; fll_ctl's stir (a helper event while ph_cmp's
sign changed within the fight's calm wait) drops lock to S_SS.

What was run on it, by hand, 2026-12-24 (Icarus 13):
- model/run.py, every scenario, on the parameter sets of the section above (tt on the committed set,
  ss_hot and ff_cold on `signoff sim`'s): every figure of that section's table the same (cold start
  4.65 / 4.83 / 4.55 us, relock 1.18 / 1.24 / 0.98 us, no lock flag off N f_ref, afc_err at every
  out-of-range target with no lock rise).
- `make sweep-logic` (LOGIC_SWEEP_WIDTH=4): failures = 0, listed_misses = 4, reset_unknowns = 0,
  sweep_failures = 13 of 144 (11 38 43 48 50 79 94 106 122 130 133 135 140; 32 and 115 now pass, no seed
  newly failed); signoff/pending gives each by its cause. The logic bench alone: sweep_failures = 4 of 48
  (11 38 43 48).
- `make rtl` 4928 cells, no warning; `make reset-test` reset_unknowns = 0; `make ctrl-test`:
  ctrl_failures = 1, as before (N = 10's cold start 5.26 us on that crude loop).

Then the beat as two steady pairs in a row (commit 2ae827a; docs/failures/logic-chance-beat-under-noise.md):
with noise on the held voltage one pair came by chance and took a captured loop back to the helper.
What was run on it, by hand, 2026-12-24:
- model/run.py, every scenario, at the three corners as above (the SSC scenarios too, with each corner's
  DTC table): every integer figure the same as on commit 9320a19's logic; the SSC figures the same as on
  commit c8891b0's logic at tt (run beside it on the committed set) and as signoff/pending's SSC rows
  (the whole run of commit 2c09421) at ss_hot and ff_cold.
- `make noise-model` at the three corners (docs/sweeps/noise-model.md): no cold start over 5 us in 480
  runs (0 to 50 mV rms, 8 noise seeds, N = 10 to 16); relocks over 1.5 us in 2 (1.62 us at ss_hot, 20 mV;
  1.66 us at tt, 50 mV). On commit 9320a19's logic: see that record.
- `make sweep-logic` (LOGIC_SWEEP_WIDTH=4): failures = 0, listed_misses = 4, reset_unknowns = 0,
  sweep_failures = 13 of 144 (11 32 38 43 50 79 94 106 122 130 133 135 140: 32 fails again, 48 passes).
- `make rtl` 4949 cells, no warning; `make test` passed.

### The relock after standby: KEPT_MAX by the lock flag's drift, and fast runs

The flaw: after a standby of 6 us or more (KEPT_MAX was 300 periods) the relock went through the
helper: 1.70 to 1.92 us in the model at tt after 10 us (N = 10 to 16), against the relock row's 1.5 us,
which the model bench judged on one standby of 5 us. The helper pulled fb's first edge, 2 to 5 ns early at
N = 14 and 16, into its dead zone, taking the ring some 1 % low, and lock waited HO_SETTLE from the
hand-over. Found on the way (docs/failures/relock-on-a-ring-moved-in-standby.md): the relock on the
sub-sampling loop alone raises lock true to N f_ref only for a ring moved 0.2 % or less in standby, and
on a ring moved 1.2 to 3 % it locked with the helper aside. The mend (commit 4782b61): KEPT_MAX 1500
periods (30 us), sized by that 0.2 % at the blocks' leak into vctrl; phwatch's fast runs, read in the
relock after a standby of KEPT_SURE = 300 periods or more, send it back to the helper; the model bench's
coldstart scenario has a second standby, 10 us, and its relock row takes the worse of the two.

What was run on it, by hand, 2026-12-24 (Icarus 13):
- model/run.py, the integer scenarios, at tt on the committed set and at ss_hot and ff_cold on the sets
  that `signoff sim signoff/coreclk.toml model --corner C --samples 0 -j 1` measured on this tree's cells
  (N = 10 to 16): relock after the 5 us standby 0.94 to 1.18 us at tt, 1.00 to 1.24 us at ss_hot and 0.94
  to 0.98 us at ff_cold; after the 10 us one 0.94 to 1.20, 1.00 to 1.26 and 0.94 to 0.98 us; cold start
  4.65, 4.83 and 4.55 us, the loss of reference and the out-of-range figures as before.
- The same coldstart scenario after a 35 us standby (the helper's path): 1.70 to 1.92 us at tt (1.60 to
  2.18 us after 40 us), 1.76 to 2.30 us at ss_hot, 1.74 to 2.78 us at ff_cold.
- The coldstart scenario at tt with vctrl moved halfway through a 10 us standby (a copy of model_tb only):
  the ring moved +-1.2, +-2 and +-3 %: every relock through the helper, lock at N f_ref 2.18 to 3.08 us
  after the exit, no check failed; without fast, lock rose on the moved ring in 22 of 24 runs.
- `make logic`: failures = 0, listed_misses = 4, sweep_failures = 4 of 48 (11 32 38 43, as before),
  reset_unknowns = 0; stby_shift and stby_long pass (the helper back after the exit, lock 2.92 and 2.16 us
  after it); stby_shift fails on a copy of the logic without the fast term (lock 0.92 us after the exit
  on the moved ring, the helper never back).
- `make rtl` 4914 cells, no warning; `make reset-test` reset_unknowns = 0; `make test` passed.
- `make sweep-logic` (LOGIC_SWEEP_WIDTH=4) on commit 4782b61: failures = 0, listed_misses = 4,
  reset_unknowns = 0, sweep_failures = 13 of 144, the same seeds as on commit 2ae827a (its standbys of
  6.2 to 8 us now relock on the sub-sampling loop alone).
- `make noise-model`'s command at the three corners on commit 6cdabbf (docs/sweeps/noise-model.md): the
  cold starts and the relocks after 5 us as on commit 2ae827a; after 10 us, 54 of 480 relocks over 1.5 us
  (2.0 to 3.6 us, fast runs from noise sending them back to the helper), none locked off N f_ref.

Then the relock's fixed wait (lockdet's RE_SETTLE = 50 periods from ss_en in the relock after a short
standby, in place of the crossing waits). Found by `make sweep-model` on commit 6cdabbf (stopped at 236
of 384 cases to mend it; not recorded in docs/sweeps/model.md): at ss_hot, N = 10, after the 20 us standby
the lock flag rose 32 periods after ss_en on a capture swing that kept ph_cmp's sign on one side for 35
periods, at all 8 reference phases (lock_win, 11 failures each); every 0.5 and 5 us case run by then
passed. What was run on the mend, by hand, 2026-12-24:
- The coldstart scenario at the three corners (tt on the committed set, ss_hot and ff_cold on that sweep's
  own parameter sets), N = 10 to 16, standbys of 3, 7, 10, 15, 17, 20, 22, 25 and 28 us: 108 relocks,
  none with a failed check, 1.34 to 1.40 us from the exit.
- The logic bench's integer part: as before (one_gap the listed miss), standby's relock 1.32 us.
- `make sweep-logic` (LOGIC_SWEEP_WIDTH=3) on commit d9f8f44: failures = 0, listed_misses = 4,
  reset_unknowns = 0, sweep_failures = 12 of 144 (32 38 43 50 79 94 106 122 130 133 135 140): seed 11,
  the relock from a start near the detector's unstable crossing (the sign unchanged 37 periods, lock 0.25 %
  off over the lock window), now passes; no seed newly failed.
- model/sweep.py on commit d9f8f44, on the parameter sets of that stopped `make sweep-model` (its model
  benches had run; docs/sweeps/model.md): 282 of 384 cases passed. The relock after 0.5, 5 and 20 us
  1.34 to 1.40 us in all 288 cases, no lock_win failure; after 35 us (over KEPT_MAX, through the helper)
  1.60 to 2.90 us in all 96, over 1.5 us (now signoff/pending coreclk:spec:relock); the cold start 5.16 and
  5.36 us at two of the 96 starts (ss_hot N = 16 and ff_cold N = 12, phase 2/8: signoff/pending
  sweep_model_cold_start).
- Not run again on it: `make noise-model` (its record is of commit 4782b61's logic).

### The relock's path on the ring's own motion, KEPT_MAX 60 us, and HO_WAKE

The flaw: the relock's path hung on the standby's length alone (through the helper from 30 us on, 1.6 to
2.9 us in the model, on a ring that the leak had hardly moved), and between 6 and 30 us on phwatch's fast
runs, which a captured loop whose lock value lies within the sampled noise of ph_cmp's trip gives too
(54 of 480 relocks under noise back to the helper and over 1.5 us, commit 4782b61). The model bench
judged the relock row on standbys of 5 and 10 us only. The mend (commit 8f52b7d): KEPT_MAX 3000 periods
(60 us), fast runs no longer read (phwatch has no such output), and until the short relock locks a beat or
a crossing of fb's edges over ref's takes it back to the helper; a relock after standby through the helper
waits HO_WAKE = 80 periods from ss_en (at HO_SETTLE's 60 the lock rose on the loop's swing back at ss_hot,
N = 10, after 70 us, off N f_ref over the lock window in 13 periods). The model bench's coldstart scenario
takes standbys of 5, 10, 35 and 70 us, and its relock row the worst of the four: it stands unmet
(signoff/pending coreclk:spec:relock, three attempts in docs/failures/relock-after-long-standby.md).

What was run on it, by hand, 2026-12-25 (Icarus 13):
- model/run.py, the integer scenarios, at tt on the committed set and at ss_hot and ff_cold on the sets
  that `signoff sim signoff/coreclk.toml model --corner C --samples 0` measured on this tree's cells: relock
  after 5, 10 and 35 us 1.339 to 1.359 us at tt and ff_cold, 1.399 us at ss_hot; after 70 us 2.02 to
  2.20, 2.16 to 2.42 and 2.12 to 2.42 us; cold start 4.65, 4.83 and 4.55 us; the loss of reference and the
  out-of-range figures as before; no check failed.
- The logic bench (the tree of the mend but HO_WAKE, 48 seeds): failures = 0, listed_misses = 4,
  sweep_failures = 3 of 48 (32 38 43), reset_unknowns = 0; stby_shift (the ring moved 2 % in a 10 us
  standby) back to the helper on the crossing, lock 2.94 us after the exit at N f_ref; stby_long (70 us)
  through the helper, lock 2.16 us after the exit. `make sweep-logic` on commit dea5305 (the mend with
  HO_WAKE; LOGIC_SWEEP_WIDTH=4): failures = 0, listed_misses = 4, reset_unknowns = 0, sweep_failures = 12 of
  144, the same 12 seeds as on commit d9f8f44 (32 38 43 50 79 94 106 122 130 133 135 140); stby_shift's
  lock 3.34 us after the exit, stby_long's 2.16 us.
- `make ctrl-test`: ctrl_failures = 1, as before (N = 10 at 5.26 us on its crude loop); its 8 us standby
  relocks with the helper aside in 1.32 us.
- `make rtl` 4902 cells; `make test` passed but for the test that needs `make extracted`, not run in that
  working copy.
- model/noise.py at the three corners (docs/sweeps/noise-model.md): up to 20 mV rms no relock under
  KEPT_MAX went back to the helper (the worst the noiseless 1.36 / 1.40 / 1.36 us), at 50 mV one of 96 at
  each corner (2.98 to 3.26 us); no cold start over 5 us, no false lock.
- model/sweep.py on commit 8f52b7d (its comments since edited, the logic the same; docs/sweeps/model.md):
  the relock after 0.5, 5 and 35 us 1.339 to 1.399 us in all 288 cases, the sub-sampling loop's alone;
  after 70 us, through the helper, 1.60 to 3.50 us in all 96, over 1.5 us, every lock true (no lock_win or
  lock_freq failure in any case, where the sweep of commit d9f8f44 had one at ss_hot, N = 12, phase 3/8
  after 35 us); the cold start over 5 us at the same two of the 96 starts as before (5.155 us at ss_hot,
  N = 16, 5.355 us at ff_cold, N = 12, both at phase 2/8).

### Not built yet, with what was found

- A missing reference while the band search holds the divider, and in a race's first two periods (above).
  A search whose divider runs through its settles would let lor be counted there: the race's rule holds
  for any first-edge offset under one divided period, with a wider undecided window at VH (-2.1 ..
  +2.1 % against -1.6 .. +1.4 %), and the helper would start from fb's phase wherever it lies.
- Lock falling on a reference phase jump while locked. With the helper on, a jump beyond the dead zone
  gives helper events; one that comes while the sampled phase moves now drops lock (stir, above), but the
  model moves the ring within one to three periods of a jump, before an event reaches the logic (two to
  three periods through pulse_catch): in the logic sweep's seed 38 (tt, a jump of 0.38 of a period) lock
  now falls three periods after the jump, and the periods before stay flagged more than 1 % off (lock
  high on a ring off by more than 0.1 % in 6 periods, 54 before). With the helper aside, or in the
  spread-spectrum mode, a jump that leaves ph_cmp's sign where it was, or that moves only one of fb's
  edges across a ref edge (the crossing watch needs both), is seen by nothing until the loop's swing
  crosses back, some 10 to 20 periods later (seeds 43 50 94 130 135 140): ph_cmp's one sign cannot say
  how far the sampled phase moved. Not changed.
- The design's targets: cold start 3 us (3.15 us at tt, N = 16, the nearest) and relock 0.5 us (0.94 to
  1.00 us), as above.

## The logic bench's spread-spectrum cases and its listed misses

The logic bench runs logic_tb.sv as three simulations: int (`+part=int`, the integer mode's 22 cases)
and ssc (`+part=ssc`, seven cases of the spread-spectrum mode) with the DTC's first cut as measured at tt
in the model's reference path (`tests/cases/model_dtc_tt`, at CODE_INT in integer mode), and ssc_linear,
the eight SSC cases again on a linear DTC at the logic's design LSB (`tests/cases/model_dtc_linear`: 0.5
ns + 1.35 ps a code, written by hand), which judges the logic's behaviours apart from the first cut's own
flaws. The sweep runs on the first cut. Each DTC table's keys are merged into `params_DTC.txt` in the run folder (DTC the table folder's name; int and ssc share one). (As
first built the bench ran two simulations on a provisional linear DTC of 0.5 ns + 2.4 ps a code.)

The SSC cases run from a power-on at N = 16: ssc_entry, ssc_lor, ssc_stby, ssc_disable, ssc_new_n (to
N = 10), ssc_early, ssc_cal (the DTC table scaled by 1.1; the gain word within 0.2 % and ssc_cal set
200 us after the request) and ssc_ovr_keep (from its own power-on: the band in use as the override with
recal and ssc_en, then ssc_en cleared by a CTRL write that keeps band_ovr: the return along the slope;
last, so that the cases before it run as they did without it). Each watches what the row ssc_lock_held counts (lock drops, helper pulses,
slips, afc_err), the highest reference period against N f_ref + 20 ppm, and the step of fb - ref_d from
one fb edge to the next: at most 1.5 ring periods, since a wrap's swallow takes out the code's drop in
the same period. The bench's head gives each check. Each case failed on the logic without the mode (the
tree before it, built with the SSC ports and an empty ssc module) and, but ssc_stby and ssc_early, on the
logic with the swallow taken a period late (the planted fault tests/faults/ssc_swallow_late.patch).

Listed misses: a case that fails on this logic stays in the bench; its failed checks print as
`listed_misses = N` and are not counted in `failures` (the logic_bench row), and it stands in
signoff/pending with its first failure (benches/logic.py LISTED_MISSES, by run; a listed line that
reports N failed checks of the model's checks counts them too, as logic_tb does). Today (the lock flag on
the sampled phase, 2026-12-23): one_gap (int: the helper stands aside at its gap, after the relock before
it ended in a static fight, so no stuck-dn guard acts and lock stands on a ring the missing edge did not
move; signoff/pending logic_one_gap_aside), and on the first cut ssc_new_n (7 helper pulses and a period
2889 ppm over after a new N in SSC mode) and ssc_ovr_keep (a wrap's period 146 ppm over) in ssc
(signoff/pending logic_dtc_first_cut); ssc_linear lists none. top_in_range, ssc_entry, ssc_lor, ssc_early
and ssc_cal, listed on the logic before, pass. The earlier runs below list what failed then.

The sweep's cases carry ssc_en requests from a second random state, so a seed's integer events are as
before. Its lock check is against the profile's frequency N f_ref / (1 + delta), and it adds ssc_helper
(no helper pulse in SSC lock) and ssc_entry (ssc_on only from lock at zero spread).

What was run, 2026-12-22, Icarus 13, tt, on this tree's logic before its timing mends: the whole bench
took 679 CPU-s (integer part 90, SSC part 215, sweep 374) and gave 0 failures with ssc_lor's 2 failed
checks listed, sweep_failures = 25 of 48, reset_unknowns = 0; with the ssc_swallow_late fault, 8
failures. Of the 25 failed seeds, seven (9, 18, 22, 23, 27, 37, 46) failed first with the DTC in the
model's reference path and no other change (lock at first lock 0.1 to 0.4 % off: the lock-settle class);
seed 48 is the one SSC finding (signoff/pending logic_sweep_ssc_helper).

Run by hand after the logic's changes for the first cut (its design LSB, the half-span shift at half a
span, the estimate's plateau and search), 2026-12-22, Icarus 13, the three runs (int 4 failed checks,
ssc 11, ssc_linear 3, every one in a listed case): it printed failures = 1 and listed_misses = 17, the one
being top_in_range's failed check of the model's, which logic_tb counts apart from its listed line;
counted with it since (miss_count), the same output gives 0 and 18. sweep_failures = 35 of 48 on the
first cut (signoff/pending lists the seeds), reset_unknowns = 0; some 940 CPU-s. On copies with the
planted faults (seeds 1 to 4 of the sweep): ssc_swallow_late 7 failures (ssc_disable in both SSC runs,
ssc_entry and ssc_new_n in ssc_linear), logic_lor_on_ref 7, each counted before the listed line of
top_in_range's model check was counted with it (one less each with it). `make flow` on this logic:
setup slack 0.772 ns (slow corner, path group ref), hold 0.103 ns, 0 route violations, 6884 cells; then
with cmp's input delay (2.0 ns max, 0.3 ns min against ref) and dcode11..0, dtc_en and swal among the
levels' outputs in flow/constraint.sdc (untimed before): setup 0.570 ns (slow, ref), hold 0.109 ns (fast,
fb), 0 route violations, 6897 cells, 51672 um2;
`make rtl` 4768 cells, 39483 um2 (4434 before these changes: the gain window to 4016 codes widens h by a bit); lint clean; reset_unknowns = 0.

The override write (2026-12-23). Seed 48 of the sweep cleared ssc_en with a CTRL write that kept band_ovr
set (an override in use), and regs counted every CTRL write with band_ovr set as an override write: the
profile stopped at once instead of returning along its slope. regs now raises ovr_wr on a CTRL write only
where it sets band_ovr (a BAND write while it is set still counts: it changes the band in use at once).
The logic bench's case ssc_ovr_keep (above) was written for it and run by hand on the three runs' tables
(benches/logic.py's run_logic_tb, +part=ssc, Icarus 13): on the linear DTC it failed on the logic before
the mend (back at N f_ref 21 periods after the clear from 0.150 %, a period 244 ppm over N f_ref) and
passes with it (267 periods, the highest period +1.3 ppm); on the first cut the return holds (272
periods) but one period runs 146 ppm over N f_ref at a wrap, a listed miss (signoff/pending
logic_dtc_first_cut). The seven cases before it gave the same lines as without it. Seed 48 still fails,
first with helper pulses in SSC lock (signoff/pending logic_sweep_ssc_helper); with the mend its profile
returns along the slope (ssc_on high 306 periods against 226). `make rtl` 4720 cells; lint clean.

The logic on a linear DTC at every corner (2026-12-23). model/run.py by hand on the parameter sets of the
whole run of commit f91afba with a linear table in place of each corner's first cut (0.5 ns at code 0 on
both edges, the corner's slope): at tt every SSC row that run.py measures was met; at ff_cold (N = 10 and
16) and ss_hot (N = 16) the half-span shift took the lock point past the helper's up edge, with 8, 8 and 6
up pulses, while spread, rate, calibration, EMI and loss of reference were met
(docs/failures/ssc-half-span-shift-past-the-up-edge.md, signoff/pending logic_ssc_half_shift). So beside
the first cut's flaws, the shift's side and the tracking at ss_hot (16.5 ps against 15 there) are the logic's known misses of the mode's model rows.

## The seeded scenario sweep (logic bench)

`benches/logic/sweep_tb.sv` runs one seeded case of the logic around the real-number model at the
committed tt parameter set, and `benches/logic.py` runs `SWEEP_CASES` = 144 of them (seeds 1 to 144,
four Icarus runs at a time) after its ten deterministic cases; the bench's head gives the count's
reason (16 s of one core a case on average, the bench's 15-minute time-out). A case: power-on at
N = 10, 12, 14 or 16 (one seed in five an edge case: the reference scaled so that N f_ref lies within
5 % of the tuning table's top or bottom), then 3 to 5 events at random times aimed at the states to
come (before the search, the search, the pull-in, locked): pgood glitches, standby requests of
1 ns to 8 us, register writes (a new nsel, recal, a band override, the override cleared), reference
gaps of 1 to 10 periods and reference phase jumps; then lock (or afc_err outside the table) within
12 us of the last event. Its checks are in its head: lock only within 0.1 % of N f_ref over each
reference period, the band frozen while the reference is missing, no search step after a standby
exit or a gap's return with the band known, afc_err only outside the table, the band the loop starts
from holding the target, standby honoured, no restart request lost, the end's bound, and
model/checks.sv. The bench prints `sweep_failures = N`, the count of failed cases (no row of the
specification reads it; `failures` stays the deterministic cases' count), and each failed seed's
first failure. The gate's checks (gate_runt, gate_cut) judge every pulse at the model's clk_out.

What was run (Icarus 13, run by hand on the machine beside other work):
- On the tree with the beat as two steady pairs in a row (commit 2ae827a; `make sweep-logic`,
  LOGIC_SWEEP_WIDTH=4, 2026-12-24, 1455 CPU-s for the sweep): failures = 0, listed_misses = 4,
  reset_unknowns = 0, sweep_failures = 13 of 144: 11, 32 (lock on a capture's approach after a beat of
  uneven runs, which the two-pair beat does not see), the seven reference phase jumps while locked, the
  four edge cases at the pull-in's bound; seed 48 passes. signoff/pending lists them by cause.
- On the tree with the lock's wait of X_MAX after a beat and stir (commit 9320a19; `make sweep-logic`,
  LOGIC_SWEEP_WIDTH=4, 2026-12-24, 1231 CPU-s for the sweep): failures = 0, listed_misses = 4,
  reset_unknowns = 0, sweep_failures = 13 of 144: a relock at a 92 MHz reference whose approach outlasted
  the waits (11), a reference phase jump while locked (38 43 50 94 130 135 140), the pull-in's bound in
  four edge cases (79 106 122 133), and seed 48 (ssc_helper). signoff/pending lists them by cause.
- On the tree with the lock flag on the sampled phase (the logic of commit aa6eed9; the sweep's lock
  window check now model/checks.sv's lock_win, the same check; seeds 1 to 144, LOGIC_SWEEP_WIDTH=4, by
  hand, 2026-12-23, 1351 CPU-s for the sweep): failures = 0, listed_misses = 4, reset_unknowns = 0,
  sweep_failures = 15 of 144 (98 on the logic before): 9 over the lock window (11 32 43 50 94 115 130 135
  140), 1 more than 1 % off in a period (38), 4 edge cases ending in afc_err inside the table (79 106 122
  133: the pull-in's bound), and seed 48 (ssc_helper). signoff/pending lists them by class.
- On the logic before the changes above (the tree of commit b74c7bb's logic, with the sweep as it was
  then: the lock check over each reference period), seeds 1 to 48, two at a time (7 min 19 s, 853
  CPU-s): sweep_failures = 29 of 48. The failed cases looked like the faults the review named: a lock
  flag at the neighbouring harmonic (4 to 7 % off) after a standby taken during the search or the
  pull-in (seeds 1, 8, 12, 20, 21, 35, 44); a lock flag raised, or held after a reference phase jump,
  while the ring was still 0.1 to 0.8 % off (seeds 6, 7, 9, 16, 18, 23, 25, 27, 29, 30, 31, 37, 38,
  43, 46, 48); a restart request lost while the reference's loss was being taken (seed 10); a search
  that ran on after the sequencer left it (seeds 11, 13, 47), and a stale afc_err that sent a restart
  from S_ERR straight back to S_ERR (seeds 34, 40).
- The bench runs seeds 1 to 48 (benches/logic.py SWEEP_CASES, for CI's time: the logic fault runs
  the bench again); `make sweep-logic` runs seeds 1 to 144, the figures below.
- On the logic of commit 4a64f12, with the sweep as committed there (the lock check over the lock
  window), the whole bench (seeds 1 to 144, LOGIC_SWEEP_WIDTH=3): failures = 0 (the 18 directed
  cases), reset_unknowns = 0, sweep_failures = 50 of 144. By their first failure: the lock flag
  raised before the ring has settled within 0.1 % over the lock window, 0.10 to 0.8 % off (39
  seeds); the lock flag more than 1 % off (6: after a reference phase jump while locked, the helper
  on; and with a band override whose window cannot reach the target, where the helper, set aside
  after its fight, leaves lock with no frequency check); the model's vctrl below its rail (3); the
  sweep's own end check, which does not wait for a restart requested in standby (2). signoff/pending
  lists the seeds by class; each stays in the sweep until it is mended.
- On the tree with vtsw's search divider, the helper's narrowest pulse in the model, the fight rule
  armed 16 periods after ss_en with events however far apart, and the lock's settling wait of 30
  periods from the last disturbance (seeds 1 to 144, LOGIC_SWEEP_WIDTH=4, by hand, 2026-12-22):
  failures = 0 (the 18 directed cases), reset_unknowns = 0, sweep_failures = 52 of 144. By their first
  failure: a lock flag 0.10 to 0.50 % off over the lock window (45 seeds; 43 of them never more than
  1 %), a lock flag more than 1 % off (4: 65, 77, 105, 115, each with the helper set aside: a reference
  gap in the pull-in, and band overrides whose window cannot reach the target), the model's vctrl past
  a rail (3: 29, 63, 79, as before), the sweep's end check with a restart pending (2: 83, 95, as
  before). On the way there, by hand on seeds 1 to 144: the fight rule with events however far apart
  but counted from ss_en's rise, and 25 periods of settling, failed 74 cases, 11 of them more than 1 %
  off; seeds 1 to 48 with the arm and 25, 30 or 35 periods of settling failed 25, 14 and 13 cases.
  signoff/pending lists the 52 seeds by class.
- On the tree with the crossing watch and the sweep's mended end check (seeds 1 to 144,
  LOGIC_SWEEP_WIDTH=4, by hand, 2026-12-22): failures = 0 (19 directed cases), reset_unknowns = 0,
  sweep_failures = 51 of 144: 44 lock-settle seeds (37 added), the same four more than 1 % off and the
  same three at the model's rail; 83 and 95 pass. Of the bench's own seeds 1 to 48, 15 failed (14
  before).
- On the tree that adds the narrow loss-of-reference count in the search's races, cells/stopdly with
  t_stop in the model, the band outputs' reset at code 0 and the runt check against the period at a
  pulse's rise (seeds 1 to 144, LOGIC_SWEEP_WIDTH=4, by hand, 2026-12-22): failures = 0 (21 directed
  cases), reset_unknowns = 0, sweep_failures = 53 of 144: 45 lock-settle seeds, five more than 1 % off
  (65, 77, 105, 115 as before, and 130 after a reference phase jump in lock), the same three at the
  model's rail, no gate check failed (18382 clk_out pulses judged in the directed run, none runt or cut).
  Of the bench's own seeds 1 to 48, 18 failed.
- The model then held vctrl inside the rails (model/lpf.sv: a pump cannot drive its output past its
  supply; before, the helper's charge took vctrl a fraction of a millivolt past a rail and the model's
  assertion failed). Seeds 29, 63 and 79, the only ones whose logs held that assertion, run again on it:
  29 and 79 raise lock with the ring 0.39 and 0.69 % off, standing at its band's window end with the
  helper aside (29 an edge case below the table's bottom, 79 a band override), and 63, an edge case 0.13 %
  below the table's bottom, ends in neither lock nor afc_err: the helper pulls for good (the logic has no
  bound on the pull-in).
- With the pull-in's bound as well (the whole sweep on the held rails; seeds 1 to 144,
  LOGIC_SWEEP_WIDTH=4, by hand, 2026-12-22): failures = 0 (22 directed cases, edge_low among them),
  reset_unknowns = 0, sweep_failures = 52 of 144: 47 lock-settle seeds (29 and 79 among them,
  0.39 and 0.69 %), five more than 1 % off (65, 77, 105, 115, 130), none at a rail, none at the end
  check (63 ends in afc_err 9.8 us after its last event), no gate check failed. Of the bench's own seeds
  1 to 48, 18 failed. signoff/pending lists the 52 by class.
