# coreclk logic: pll_ctrl

The SystemVerilog logic of coreclk (`rtl/`, top `pll_ctrl`): start-up sequencer, band search,
the helper loop's enable and hand-over, lock and loss-of-reference detection, standby, and the
register block. Every module's head gives its timing in reference periods and where each wait
comes from; this page collects them. All waits are RTL parameters of `pll_ctrl`.

## Ports, clocks and reset

Scalar ports, named as on the specification's blocks page:

| dir | ports |
|---|---|
| in | `ref` `fb` `fll_up` `fll_dn` `pgood` `stby_req` `reg_cs` `reg_we` `reg_addr1..0` `reg_wdata7..0` |
| out | `band4..0` `dlsb` `ndiv1..0` `vt_lo` `vt_hi` `fll_en` `ss_en` `ring_en` `bias_en` `div_rstb` `gate_en` `reg_rdata7..0` `lock` `lor` `afc_err` |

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
| 0 | CTRL | [1:0] nsel (0: N = 10, 1: 12, 2: 14, 3: 16; reset 3); [3:2] pw, the pulser's pulse-width code (reset 1; no port in this version); [4] band_ovr (reset 0); [5] recal: writing 1 restarts the calibration (reads 0) |
| 1 | BAND | write: [4:0] override band code, [5] override dlsb (used while band_ovr = 1); read: the band code in use [4:0], dlsb [5] |
| 2 | STATUS | read only: [0] lock, [1] lor, [2] afc_err, [3] search busy, [7:4] sequencer state |
| 3 | LOCKCFG | [5:0] lock count in reference periods (reset 16), read back |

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
| 8 | ERR | afc_err: loop off, gate closed, never a lock |
| 9 | LOR | reference lost and back: loop off, band kept |
| 10 | STBY | standby |
| 11 | CLOSE | a restart: gate closed, loop off |

## Cold start

From the release of reset, in reference periods (20 ns):

| step | wait (parameter, default) | from |
|---|---|---|
| bias_en high | T_BIAS = 36 (0.72 us) | bias start-up 0.30 to 0.53 us (bias bench, four corners), 36 % margin on the slowest |
| ring_en high; the search waits until T_VREF after bias_en | T_VREF = 60 (1.2 us) | vref's recovery about 1 us after bias_en (vref bench), 20 % margin; the ring's start (T_RING = 8, 160 ns; 20 to 30 ns seen in the vco bench from a balanced start) fits inside |
| band search | 1.2 to 2.2 us in the directed bench (below) | the races, below |
| divider released (falling ref edge); fll_en once fb has given FB_EDGES = 2 edges | 1 to 2 periods | divider's first edge 2.1 to 2.2 divn input cycles after release (divider bench); pfd_dz has no power-up state, so the helper waits for fb |
| helper alone until silent for SILENT_N = 4 periods, then ss_en | the helper's pull-in | |
| lock after LOCKCFG = 16 silent periods with ss_en | 0.32 us | |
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
(an undecided race) is never an error. With afc_err the sequencer stays in ERR: no lock is ever
flagged, the gate stays closed, until a restart.

### Helper, hand-over, false lock (fll_ctl)

fll_en rises on a falling ref edge once fb runs: mid-period, the detector's first comparison is the
nearest pair of edges. Outside the search the divider is also released on a falling ref edge: its
first edge then lands within -0.24 .. +0.14 of a period of a rising ref edge, instead of 0.26 to
0.64 after one. Helper pulses become one-period events (a toggle flop on each pulse line, sampled
mid-period).

- Hand-over: ss_en once the helper has been silent for SILENT_N = 4 periods (phase inside the dead
  zone, frequency within 2 DZ/(SILENT_N Tref), under 3.8 % at DZ = 1.5 ns: under half the reference
  harmonics' spacing). The helper stays on and pulls while the sub-sampling loop captures (the
  thesis's dynamic hand-over, section 5.6).
- Fight (the design review's false lock: a sub-sampling lock point just outside the dead zone, the
  helper and the pumps holding against each other; or a sub-sampling loop that has not captured):
  FIGHT_N = 16 consecutive periods with a helper pulse in the same direction while ss_en is high.
  First remedy (RETRY_MAX = 1): ss_en drops, the helper alone pulls in, and the hand-over waits for
  SILENT_LONG = 16 silent periods (frequency within 0.94 %). A second fight is then a static one,
  and the helper stands aside (fll_en low, ss_en high): the sub-sampling loop holds the right
  harmonic and settles on its own lock point. A restart, standby, a loss of reference or a cycle
  slip (below) brings the helper back.
- Cycle slips while the helper stands aside (lockdet, fb domain): the ref edges counted in each fb
  period, less one, are summed; in lock the sum stays within -1 .. +1, and +-2 (fb and ref two
  periods apart) drops lock and takes the loop back to the helper.

### Lock and loss of reference (lockdet)

lock rises after LOCKCFG silent periods with ss_en; a helper pulse drops it (state back to SS;
the gate stays open). Loss of reference is counted on fb: a 2-bit Gray count of ref edges is
sampled on each fb edge; MISS_N = 2 fb periods in a row without a change raise lor. lor rises at
most three reference periods plus the dead zone after the first missing edge, lock falls with it
(`lock = lock_q & ~lor`), fll_en and ss_en drop with it, and the band code, a ref-domain register,
is frozen. Two misses in a row cannot happen while fb runs below twice the reference frequency;
the detector is armed only from the search on, with MISS_WIDE = 8 during the search (the ring then
runs up to about four times its target). When the reference returns, the sequencer (clocked
again) sees lor, holds the loop off for LOR_BACK = 3 periods, disarms the detector (lor falls) and
relocks from the helper, with no band search; a loss during the search restarts the search.
The frequency is not taken as kept after a loss of reference: before lor drops fll_en, the helper's
detector sees fb with no ref for up to three periods and its pump moves vctrl meanwhile.

### Standby (stby)

stby_req (asynchronous, two flops) is honoured once the band is known (after the search, or in
ERR). Entry: the gate closes, GATE_WAIT = 2 periods later ss_en, fll_en and lock are low, the
divider held and ring_en low (the gate is closed before the ring stops). bias_en stays high
(parameter STBY_BIAS_OFF = 0): bias start-up (0.3 to 0.53 us) and vref's recovery (about 1 us)
would fill most of the specification's 1.5 us relock. The band, dlsb and nsel are kept. Exit:
ring_en, T_RING = 8 periods, then the divider's release, with no band search.

After a standby shorter than KEPT_MAX = 300 periods (6 us) vctrl has drifted by at most 24 mV at the
worst leak seen (4 mV/us, the pumps' lvt devices at ff, 125 C; design review item 6): 0.6 % of f at
800 MHz, 0.8 % in the slowest band, inside the 0.94 % from which the retry's hand-over already
relies on the sub-sampling loop. The relock is then the sub-sampling loop's alone, the helper
aside from the start: the helper could only slip the ring to bring fb into its dead zone, which the
output does not need, fighting the pumps on the way (2.6 us in the model bench before this). While
locked that way the cycle-slip watch stands in for the helper. After a longer standby the relock
goes through the helper (S_FLL) from the kept band.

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
