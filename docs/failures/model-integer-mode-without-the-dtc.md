# The model's integer scenarios leave out the DTC that the core has: its cold start at ss_hot is short

Seen: `make loop-logic FROM=cold` (the whole transistor core with the real logic from cold, ss_hot,
N = 16; 2026-12-24, commits c8891b0, 9320a19 and 2ae827a, the same run on each; times from pgood): the band
search ended at 3.06 us on band 20, the hand-over came at 3.43 us with the ring 1.2 % low, the helper
pulled it in and then held against the sub-sampling loop with up pulses of 0.7 to 1.4 ns every period (a
static fight), the fight rule set it aside at 4.62 us, and lock rose at 5.27 us (the ring 55 ppm off 800 MHz
over the 16 periods after lock). The model's cold start at ss_hot, N = 16, is 4.61 us (4.83 us the worst
N). The same model with the DTC's table at ss_hot in its reference path (model/dtc.sv, +dtc, the first
cut's table that `signoff sim` measured): 5.35 us at N = 16, through the same story (hand-over at
3.43 us 1.3 % low, helper up pulses every period, aside at 4.71 us, lock at 5.35 us); 3.93 to 4.51 us at the other N
and at most 4.65 us at tt and 4.35 us at ff_cold (by hand, 2026-12-24).

Cause: model/run.py's integer scenarios (cold start, relock, loss of reference, out of range) run the
model without +dtc, where ref_d is the reference itself (the model of integer mode as it was before the
DTC); the core has the DTC in the reference path in every mode. At ss_hot the first cut's edges put the
sub-sampling lock point outside the helper's dead zone (its rising edge, which the helper's PFD takes,
and its falling edge, which samples, are delayed differently: signoff/pending, dtc_rising_edge), so every
start there goes through a static fight, its detection and the settling after it.

Tried in the logic, each on a copy of commit 2ae827a's rtl/ with the model with the DTC at the three
corners and N = 10 to 16 (by hand, 2026-12-24; the worst cold start at ss_hot, the others unchanged
unless said): the fight's calm at once the last run instead of twice, 5.11 us (and a weaker guard against
the helper set aside before capture, the issue this rule mends); the settling wait SS_SETTLE at 20
periods, 5.33 us with 34 false locks; FIGHT_ARM at 8, 5.35 us; SILENT_N at 3 and 4, 5.35 and 5.31 us.
None reaches 5 us; none was kept.

Not mended: the model with the DTC in its integer scenarios would miss the cold-start row at ss_hot
(5.35 us against 5 us), a row that CI holds as met. The next steps are the DTC's (a cell whose two edges
are delayed alike, with a short intrinsic delay: signoff/pending, dtc_delay and dtc_rising_edge), and then
the model's integer scenarios with the DTC. The row signoff/pending, model_integer_dtc, holds the figures.

## Traced, and five more attempts in the logic (2026-12-26, none kept)

Traced by hand (model/run.py's coldstart scenario, model_tb with +dtc, on the parameter set that `signoff sim
signoff/coreclk.toml model --corner ss_hot` wrote on commit 8900459's tree, N = 16, phase 0; a probe module
outside the tree printing the logic's fight and lock counts, the ring's frequency and fb - ref_d each
reference period): the band search ended at 3.01 us after pgood; the divider, released on a falling ref edge,
gave its first edge 8.2 ns before ref_d's rising edge (the release was placed for a reference with no DTC:
the DTC's code-16 rising delay, 2.6 to 4.0 ns over ff_cold, tt and ss_hot, moves ref_d's edge that far
later), so the helper's dn pulses took the ring from 801.8 to 776 MHz before its phase came into the dead
zone; the hand-over (3.41 us) found the ring 1.3 % low, and the sub-sampling loop did not capture it while
its phase crossed the whole 4.2 ns zone (runs of ph_cmp's sign of 1 to 3 periods, 19 periods); the helper
pulled up from the far edge and the loop captured at fb - ref_d = +3.1 ns, outside the zone's +2.08 ns
(the lock points lie one ring period, 1.25 ns, apart: +0.56 and +1.81 ns were inside). The fight's up pulses
came every period; the sign's last run before the calm was 14 periods, so the fight waited 28 periods of
calm (twice it); aside at 4.70 us (times from pgood). Setting the helper aside removed its mean current, which the loop had
balanced with a static offset of its sampled phase (fb - ref_d crept from 3.41 to 2.62 ns during the fight
and came back to 3.14 ns after it): the ring swung to 797.4 MHz (-0.33 %) and back over 44 periods with
the sign unchanged, and lock rose at 5.35 us. The same set without the DTC: the divider's first edge 4.2 ns
before ref_d's, the hand-over 0.5 to 0.8 % low, the capture inside the zone at fb - ref_d = -0.1 ns, no fight,
4.61 us.

A lock flag off N f_ref came out of the same path: ss_hot, N = 14, seed SEEDS[14] + 200, phase 2/8, with
the DTC: after a fight's aside the ring swung to -0.65 % and then stood +0.10 to +0.16 % fast for over 30
periods with ph_cmp's sign unchanged, past the settling waits (SS_SETTLE from the aside, X_SETTLE from the
crossing), and lock rose 4.50 us after pgood with the ring 0.104 % fast over the lock window (the checks' lock_win).

The runs below are each the coldstart scenario with +dtc and one standby of 5 us, at the three corners (the
ss_hot and ff_cold sets that `signoff sim` wrote on this tree, and the committed tt set with the DTC's tt
table and its keys, tests/cases/model_params_tt and tests/cases/model_dtc_tt), N = 10 to 16, seeds SEEDS[N]
+ 100 k at reference start phases k/8, k = 0 to 7 (model/sweep.py's phases): 96 runs a logic, by a script
outside the tree, by hand. A run with a false lock is counted apart (its lock time is not a cold start).

| logic | tt: phase 0 / all 32 (us) | ss_hot | ff_cold | over 5 us | false-lock runs |
|---|---|---|---|---|---|
| commit 8900459 (as it is) | 4.65 / 5.05 | 5.35 / 5.62 | 4.35 / 4.98 | 9 of 96 | ss_hot N = 14, k = 2 |
| 5. the divider released on a rising ref edge at N = 14 and 16 (the edge whose first fb edge lands nearest ref_d's, from the block benches' div_latency_min/max and the DTC's delay), a falling one at N = 10 and 12 | 4.57 / 5.07 | 4.59 / 5.16 | 4.35 / 4.52 | 3 of 96 | tt N = 14, k = 5 (+12 periods of lock_win) |
| 6. the fight's calm at FIGHT_HOLD = 16 periods alone (FIGHT_MAX 16, not twice the last run) | 4.65 / 4.82 | 5.11 / 5.44 | 4.35 / 4.82 | 7 of 96 | ss_hot N = 14, k = 2 |
| 7. both | 4.57 / 4.72 | 4.59 / 5.16 | 4.35 / 4.52 | 2 of 96 | tt N = 14, k = 5 |

| 8. the last binary race of the band search, whose two neighbours are both certain (c - 1 slow, c + 1 fast: the target lies between them, and either band c - 1 with the final step or band c holds it, however the race ends), bounded at K_LAST = 8 periods instead of K_VL = 32 (at ss_hot, N = 16, phase 0, that race had run undecided for 34 periods) | 4.21 / 4.45 | 4.79 / 5.28 | 3.89 / 4.39 | 1 of 96 | ss_hot N = 14, k = 5; ff_cold N = 12, k = 2 |
| 8 with K_LAST = 12 | 4.55 / 4.55 | 4.79 / 5.57 | 4.07 / 4.66 | 3 of 96 | three at ss_hot, one at ff_cold |
| 8 with K_LAST = 16 | 4.47 / 4.59 | 4.87 / 5.24 | 4.17 / 4.58 | 5 of 96, and one run (ff_cold N = 12, k = 2) with no lock in 20 us | none |
| 9. attempts 5, 6 and 8 (K_LAST = 8) together | 4.21 / 4.93 | 4.27 / 4.68 | 3.95 / 4.41 | 0 of 96 | tt N = 14, k = 5; ff_cold N = 12, k = 2 |

(The column's second figure is the worst over the 32 runs without a false lock.) On the logic bench (benches/logic.py
on the committed tt set with the DTC's tt table, by hand): attempt 8 gave failures = 1, cold_12's cold start
5.041 us (the capture's swing gave runs of ph_cmp's sign of 13, 19 and 11 periods, which phwatch read as a
beat, and lock waited X_MAX = 48 periods after it), its sweep's failed seeds 38 43 (32 passing); attempt 9
gave failures = 3 (cold_12 5.52 us, and top_in_range's lock check), failed seeds 8 38 43 45.

With attempt 5, model/run.py's whole scenario set with the DTC in the integer scenarios (by hand, the same
three sets) gave cold starts of 4.57 / 4.59 / 4.35 us, no false lock, afc_err and no lock at every
out-of-range target, and the spread-spectrum rows that are met as before; but the logic bench
(benches/logic.py on the committed tt set with the DTC's tt table) then failed three deterministic checks
(failures = 3: cold_14's cold start 5.22 us, and top_in_range's lock check) and its sweep's failed seeds
moved from 32 38 43 to 38 43 45. Each attempt moves which (corner, N, seed) meets a fight or a long wait;
none removes the fight, the results move by whole fights from one parameter value to the next (attempt 8
at K_LAST = 8, 12 and 16), and none was kept.

Why a fight costs what it costs: a capture outside the dead zone leaves the helper pulsing every period; its
mean current (40 uA times a pulse of up to about 1 ns, 2 uA at 50 MHz) is balanced by a static offset of the
sampled phase near the detector's peak; setting it aside releases that offset, and the loop swings 0.3 to
0.65 % over 30 to 45 periods, which the lock flag must wait out (its settling waits did not, in the false
lock above). A cold start through a fight at ss_hot, N = 16, thus takes the fight's detection and that swing
after a hand-over at about 3.4 us: over 5 us. What would remove it is a capture inside the zone: the DTC's
two edges delayed alike (signoff/pending, dtc_rising_edge), which keeps the lock points where they lie
without the DTC, and a divider release placed for ref_d (attempt 5's rule), taken together and checked on
the logic bench and the model sweep with the DTC (`make sweep-model-dtc`, docs/sweeps/model-dtc.md).

The sweep with the DTC on the tree as it is (docs/sweeps/model-dtc.md: `make sweep-model-dtc`'s sweep, model/sweep.py
--dtc on commit f656e01, 384 cases on the parameter sets and DTC tables that `signoff sim` of the model bench
wrote at the three corners): 258 passed; the cold start over 5 us at 9 of the 96 starts (7 at ss_hot, N = 16,
up to 5.622 us; ss_hot, N = 14, phase 5/8; tt, N = 10, phase 1/8), the lock flag off N f_ref at one start
(ss_hot, N = 14, phase 2/8, the start traced above), and the relock after 70 us over 1.5 us in all 96 (the
relock row's own pending reason).
