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
