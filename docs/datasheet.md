# coreclk datasheet

coreclk is a 500 to 800 MHz core-clock PLL for a many-core accelerator on SKY130, at transistor level,
from a 50 MHz reference, for a 1.8 V ± 5 % supply over −40 to 125 °C. It multiplies the reference by
N = 10, 12, 14 or 16. The loop is a dual-path sub-sampling PLL: a sampler takes the ring oscillator's
differential waveform at each reference edge, and two sub-sampling charge pumps turn the held sample
into current, one directly and one through an RC high-pass. A frequency-locked helper with a dead
zone pulls the ring in and then falls silent. The logic (`pll_ctrl`) starts the IP from power-good,
finds the ring's band, hands over from the helper to the sub-sampling loop, flags lock, detects a
missing reference on the divided ring clock, and keeps its codes through standby.

Every row of the integer mode is built, measured and met. The spread-spectrum mode is built in the
logic, the model and on transistors (the DTC's first cut, its comparator and the divider's swallow in
the core), and its model and DTC rows are measured; most are unmet on the DTC's first cut, and the
transistor loop's SSC rows are not built yet: `signoff/pending` gives each with its figure and its
recorded attempts (`docs/failures/`), and the tables below say so. The ring stage, the band array and the isolation
buffer are drawn, and every bench of the IP simulates their extracted netlists; the logic is
placed and routed by the kit's stock OpenROAD flow. Every figure below says whether it comes from
the model, the schematic, an extracted layout or the flow, and the generated parts (between the
markers that docs/results.py writes) name the one run that made them.

## Pins

| pin | dir | function |
|---|---|---|
| `ref_in` | in | 50 MHz reference, 1.8 V CMOS |
| `pgood` | in | power-good, asynchronous; low holds everything in reset (the output gate closes at once, and the ring runs on some 8 to 17 ns, stopdly's fall, while the gate's retiming closes it, so no clk_out pulse is cut) |
| `stby_req` | in | standby request, asynchronous; the codes are kept, and the relock skips the band search |
| `reg_cs reg_we reg_addr1..0 reg_wdata7..0` | in | register port, synchronous to `ref_in` |
| `reg_rdata7..0` | out | register read data |
| `clk_out` | out | gated core clock, 500/600/700/800 MHz for N = 10/12/14/16, into 0.2 pF |
| `lock` `lor` `afc_err` | out | lock flag (raised on the sub-sampling loop's captured phase, not on the helper's dead zone alone), loss of reference, calibration failed (target outside the range: the band search found no band, or the pull-in from its band found no lock within T_PULL = 250 reference periods, 5 us at 50 MHz; a target just outside the range, where the ring stands at its band's end short of it, ends so: in the model at 0.5 and 1 % past each end of the tuning table at the three corners, afc_err and no lock) |
| `vdd` `vss` | supply | 1.8 V ± 5 % |

## Registers

Two address bits, eight data bits, written on a rising `ref_in` edge with `reg_cs` and `reg_we`;
read data follows the address while `reg_cs` is high (else 0).

| addr | name | bits |
|---|---|---|
| 0 | CTRL | [1:0] nsel (0: N = 10, 1: 12, 2: 14, 3: 16; reset 3); [3:2] pw, the pump window's code (reset 3); [4] band_ovr (reset 0); [5] recal (writing 1 restarts the calibration; reads 0); [6] pw_keep (reads 0); [7] ssc_en, the spread-spectrum mode (reset 0; read back). A write with pw_keep = 0 sets pw to the written nsel, so that the pumps' gain scales with N; a new nsel restarts the calibration |
| 1 | BAND | write: [4:0] override band code, [5] override dlsb (used while band_ovr = 1); read: the band code in use and dlsb, [6] ssc_cal (the DTC gain's calibration has converged), [7] ssc_on (the spread profile runs) |
| 2 | STATUS | read only: [0] lock, [1] lor, [2] afc_err, [3] search busy, [7:4] sequencer state |
| 3 | LOCKCFG | [5:0] lock count in reference periods (reset 16); read [7] ssc_err (the DTC's code or gain left its window: the mode stopped; cleared with ssc_en) |

The logic's own page, `docs/logic.md`, gives every state, wait and its source.

## Start-up and standby

Cold start, from `pgood` rising (the logic's waits, in reference periods of 20 ns, from the block
benches' start-up times with margin): bias on, and vtsw with its search divider holds vctrl at VL
(0.4 to 0.5 mA while it holds, nothing otherwise); after 0.72 µs the ring; 160 ns later the band search
(VL and VH held by vtsw's own divider within 2.5 mV of vref's levels, so vref's recovery is not waited
for), then the final adjacent-band step at VH through the dummy LSB cell; the divider released and,
once it has given edges, the helper; the sub-sampling loop when the helper has fallen silent (the
helper stays on until the sub-sampling loop has captured, and stands aside only from a captured loop
that it fights); the lock flag after LOCKCFG silent periods, once the sampled phase (ph_cmp's sign) says
that the sub-sampling loop has captured and settled, and no sooner than 60 periods after the hand-over
(docs/logic.md, lockdet): the flag rises on the ring's phase, within 0.1 % of N f_ref over the lock
window in the model's runs; the output gate last. The design's targets, 3 µs for the cold start and 0.5 µs for the relock, are not met (below and
docs/logic.md). Standby: the gate closes first, the loop stops, the ring stops, bias and vref stay on, the
codes (band, dlsb, nsel) and vctrl on the loop filter are kept; on exit the ring restarts in the kept
band with no band search, where the loop had locked since its last start (a standby taken before the
first lock leads back to the full start, the band search included). After a standby under 60 µs
(KEPT_MAX) the relock is the sub-sampling loop's alone, on the frequency that vctrl kept (its drift in that
time, the blocks' leak, stays within 0.06 % of f at ss_hot in the model, 0.2 % at the bias bench's older
figure); a beat of the sampled phase or a crossing of fb's edges over ref's sends it back to the helper
where the ring lies beyond the loop's capture. No run of ph_cmp's signs that noise on the held voltage can
make chooses the path. After 60 µs or more the relock goes through the helper, and lock waits 80 periods
from the hand-over (1.6 µs). A recal or a new N written at
any time, standby included, is carried out once the state allows it; a new N reaches the divider
only once lock has fallen. Lock falls on a loss of reference, on a cycle slip, on a single
missing reference edge, and on a helper pulse that comes while the sampled phase moves (then the loop
settles again before lock). A reference phase jump while locked is not always seen: with the helper
aside, a jump that leaves ph_cmp's sign as it was keeps lock high while the loop re-acquires
(signoff/pending, logic_lock_jump). The measured times (model, at each corner; cold start the worst of N = 10, 12, 14 and 16), from
the run named in the marker:

<!-- STARTUP: generated by docs/results.py from signoff run signoff/coreclk.toml (.ci/run, clean clone of commit 87fe8fc: SIGNOFF OPEN), 2026-12-25; do not edit by hand -->
| figure (model) | ff_cold | ss_hot | tt |
|---|---|---|---|
| cold start, pgood to lock, worst N (model without the DTC in its reference path, reference start phase 0) (us) | 4.55 | 4.83 | 4.41 |
| relock after standby, worst of every standby (us) | 2.419 | 2.419 | 2.239 |
| relock after a standby of 5, 10 or 35 us, under the logic's KEPT_MAX (us) | 1.359 | 1.399 | 1.359 |
| relock after a standby of 70 us, over KEPT_MAX, through the helper (us) | 2.419 | 2.419 | 2.239 |
| loss of reference flagged after (reference periods) | 2.091 | 2.951 | 2.908 |
| band-search steps after standby | 0 | 0 | 0 |
<!-- /STARTUP -->

The cold start's figures are the model's without the DTC in the reference path (its integer scenarios run
without it; the core has it in every mode) and at reference start phase 0. With the DTC's first-cut table
at ss_hot in the model's path the cold start at N = 16 is 5.35 µs, over the 5 µs row, and the whole
transistor core's own start from cold at ss_hot (`make loop-logic FROM=cold`, the real logic, N = 16)
locked 5.27 µs after pgood, through a static fight of the helper against the sub-sampling loop that the
first cut's two edges set up there (signoff/pending, model_integer_dtc; docs/sweeps/loop-logic.md).

The relock row takes the worst of four standbys at each N, in turn in one run: 5, 10 and 35 µs, under
KEPT_MAX, and 70 µs, over it. By hand on this tree (model/run.py on the parameter sets of the model bench at
each corner, the committed one at tt; 2026-12-25): 1.34 to 1.40 µs after the three under KEPT_MAX at the
three corners, and 2.0 to 2.4 µs after 70 µs, through the helper: over the 1.5 µs row, which stands unmet
(signoff/pending, coreclk:spec:relock, with its analysis and three recorded attempts). Every lock in these
runs is true to N f_ref over the lock window. At ff, 125 C, not a sign-off corner, the pumps' leak can move
the ring far enough within a standby of a few µs for the relock's lock flag to rise before the loop has
settled, or on a ring that it has not captured (signoff/pending, relock_drift_ff_hot).

Under white noise on the sampled voltage (`make noise-model`, docs/sweeps/noise-model.md; 0 to 50 mV rms,
the three corners, on commit 8f52b7d's logic): no cold start passed 5 µs, no lock was off N f_ref, and no
relock after a standby under KEPT_MAX went back to the helper up to 20 mV rms (the estimate for the chip is
some 10 to 25 mV); at 50 mV one of 96 at each corner did, and took 2.98 to 3.26 µs.

The same times over reference phases, standby lengths and every N at each corner are in
`docs/sweeps/model.md` (model/sweep.py on commit 8f52b7d, its head names the run): the relock after 0.5,
5 and 35 µs 1.34 to 1.40 µs in all 288 cases, after 70 µs 1.60 to 3.50 µs in all 96 (through the helper),
every lock true, and the cold start over 5 µs at two of the 96 starts (5.16 µs at ss_hot, N = 16, 5.36 µs
at ff_cold, N = 12, both at reference phase 2/8; signoff/pending sweep_model_cold_start).

## Spread-spectrum mode

**What it does.** ssc_en (CTRL[7]), set in lock, sweeps the output down by 0.50 % and back in a
triangle of 800 reference periods down and 800 up (f_ref / 1600 = 31.25 kHz; delta steps by 6.26 ppm a
period), starting and ending at zero spread, so that each harmonic's energy spreads over 4 MHz at 800
MHz; the clock never runs above N f_ref. The spread is down only, so the cores' timing at the nominal
clock holds; the loop, its bandwidth and its integer-mode jitter stay as they are.

**How.** The DTC (`cells/dtc`) delays the reference between refbuf and both the pulser and the helper's
PFD; a delay that grows by delta T_ref a period slows the ring by delta. The logic's `ssc` module
(`rtl/ssc.sv`) ramps the DTC's code (a first-order sigma-delta on the fine bits); when the delay reaches
two ring periods the code drops by two ring periods and `divn` divides by its ratio less one once
(`swal`), so the helper's PFD sees no step. The DTC's gain (codes a wrap span) is calibrated while the
mode runs from the sign of the sampled phase error (`ph_cmp`, a clocked comparator on the sampler's held
voltage) read after known one-period probes of the code at each wrap, after a start-up estimate measured
on chip (the held voltage's two zero crossings half a ring period apart, found by probes). In integer
mode the DTC holds code 16. docs/logic.md gives the timing of the code, the wrap and the swallow, the
calibration's gears and every behaviour (loss of reference, standby, a new N, a recal or a band override
stop the mode; it starts again from zero spread after the relock).

**The DTC (first cut).** Four current-starved coarse segments of about 1.4 ns, two balanced 4:1 tap
selects (taps c and c + 1), a 10-bit current interpolator between them (its span one segment by
construction, so the code is linear across seams with no seam calibration), 12 code latches loaded
after the falling edge they delayed, its bias made inside (PTAT and CTAT sources through RC low-passes
of about 7 kHz, off with en); 275 MOS, 7 resistors, 6 MIM capacitors. Its figures, the dtc bench on the
schematic (falling edge, the sampling edge; the range in use is 4.0 ns from code 0), runs by hand on
2026-12-22 (the generated tables below carry the whole run's):

| corner, temperature | range (ns) | largest step (ps) | INL (ps) | supply (ps/mV) | power (uW) | delay at code 0 (ns) | ps a code |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 5.53 | 16.0 | 36.8 | 0.63 | 727 | 3.90 | 1.344 |
| tt, -40 C | 5.82 | | | | | 4.22 | 1.410 |
| tt, 125 C | 5.28 | | | | | 3.63 | 1.288 |
| ss_hot, 125 C | 5.91 | 13.9 | 45.0 | 0.95 | 650 | 4.64 | 1.437 |
| ss, -40 C | 6.51 | | | | | 5.61 | 1.750 |
| ff_cold, -40 C | 5.07 | 18.0 | 27.4 | 0.30 | 823 | 3.21 | 1.235 |
| ff, 125 C | 4.58 | | | | | 2.81 | 1.113 |

Rows: range >= 4.1 ns, met; step <= 4 ps and INL <= 6 ps (with mismatch too: five samples at tt read
22.7 to 40.3 ps), unmet; supply <= 1 ps/mV and power <= 1000 uW, met. At ss, -40 C its delay at the top
of the range passes half a reference period (docs/failures/dtc-delay-past-half-a-period-at-ss-cold.md).
Its rising edge, which the helper's PFD takes, is interpolated in part only (steps up to 0.9 ns at the
coarse seams). In standby it draws 3.6 nA at tt (operating point, en low).

**The comparator (ph_cmp).** A PMOS-input StrongARM latch (pfet_01v8_lvt 4/1 um pair) and an SR latch,
clocked by the undelayed reference, 25 MOS: offset 0.03 mV (nominal devices), sigma 4.8 mV over five
mismatch samples at tt (about 1.5 ps of phase), decision 0.94 ns at 1 mV of overdrive, 5.8 uA at 50 MHz,
0.47 mV of kick-back reaching the pumps (runs by hand, tt, 2026-12-22).

**The mode in the model.** On the provisional linear DTC that the logic was developed on (0.5 ns + 2.4
ps a code) every model row of the mode was met at tt: spread 0.512 % (error 0.012), 4.3 ppm at most over
N f_ref, 31.24 kHz, tracking 13.2 ps, no lock event over 230 us at N = 10 and 16, loss of reference in
2.16 periods, the gain word within 0.028 % of the DTC's 200 us after entry, 13.17 dB at 120 kHz and 5.71
dB at 1 MHz (docs/logic.md, runs by hand). On the DTC's first cut, which the model bench measures at each
corner, the logic now starts from the first cut's 1.35 ps a code and keeps its code inside one span
(docs/logic.md, "Wrap, swallow and the half-span shift"; "Gain calibration"). model/run.py by hand on the
model bench's parameter sets and DTC tables of the whole run of commit f91afba (2026-12-22), on this
logic, the worst of N = 10 and 16:

| corner | spread error (%) | over N f_ref (ppm) | rate (kHz) | tracking (ps) | lock events | loss of reference (periods) | gain error (%) | EMI 120 kHz / 1 MHz (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.053 | 91 | 36.42 | 75.9 | 0 | 2.67 | 0.27 | 13.22 / 5.71 |
| ss_hot | 0.44 | 590 | (2143) | not measured | not measured | 2.36 | 7.1 | 0 / 0 |
| ff_cold | 0.056 | 188 | 31.14 | 78.0 | 0 | 2.24 | 0.024 | 13.20 / 5.71 |

At tt and ff_cold the mode runs its 230 us at both N, with no lock drop, helper pulse or slip; its misses
come from the first cut's steps and INL (tracking 36.1 / 39.3 ps at N = 16, 75.9 / 78.0 ps at N = 10,
whose span crosses three seams; at tt the rate at N = 10 reads 36.42 kHz, 31.18 at N = 16). At ss_hot at
N = 16 the start-up estimate's search does not end within its bound and the mode stops (ssc_err), so the
figures there are the stopped mode's; at N = 10 it runs (tracking 317 ps, gain word within 0.60 %).
signoff/pending lists each row. The integer mode's model figures in the whole run of commit f91afba
held (cold start 4.45 / 4.87 / 3.77 us, jitter 7.94 / 8.24 / 7.45 ps, margin 61.3 / 59.5 / 61.8 degrees,
bandwidth 3.10 to 4.91 MHz at tt / ss_hot / ff_cold).

![800 MHz in a 120 kHz RBW with and without SSC](plots/ssc_spectrum.png)

`docs/plots/ssc_spectrum.png` (`make ssc-plot`): the 800 MHz fundamental in a 120 kHz Gaussian RBW,
with and without SSC, from the model's output phase over four modulation periods at N = 16, on the DTC's
first cut at tt (model/run.py by hand on the model bench's tt parameter set and DTC table of the whole
run of commit 8759717, the logic of commit cf119e0, whose searches doubled from two codes; its title
names the run): 13.22 dB of peak reduction, as on this logic at tt (13.22 dB by hand).

Not built yet: the whole transistor loop in SSC mode (the rows ssc_lock_freq, ssc_wrap_step, ssc_power)
and the DTC's drawing.

## Results

### The whole run of commit cf0aa6b

Every row of the specification's locked table, with its limit, its worst figure and where, its
source, and its state, from one whole sign-off run (`.ci/run` on a clean clone of commit cf0aa6b,
2026-12-20), which every generated part of this datasheet comes from. Source: extracted layout of
the drawn blocks (the ring stage, the band array and the isolation buffer), schematic of the rest =
every other block by its transistor schematic with junction areas and estimated wire loads, in
ngspice; model = the real-number SystemVerilog model around the real logic, the loop's equations
and the noise budget, every block figure measured on those netlists at the same corner; flow = the
logic through the kit's stock OpenROAD flow. Rows that read "not measured": lock_typical_freq, whose
figure at tt (0.0036 ppm, under its 50 ppm) the sign-off refused as printed in another unit (the
README's results section; mended in commit 994e0ac), and agree_settling and agree_overshoot, whose
step was measured at ff_cold only (their pending states give the figures).

<!-- RESULTS: generated by docs/results.py from signoff run signoff/coreclk.toml (.ci/run, clean clone of commit 87fe8fc: SIGNOFF OPEN), 2026-12-25; do not edit by hand -->
| row | limit | figure (worst) | where | source | state |
|---|---|---|---|---|---|
| range_low | at most 500 MHz | 298.9 MHz | ff_cold temp=-40 | vco bench, extracted layout of the drawn blocks, schematic of the rest | met |
| range_high | at least 800 MHz | 1038 MHz | ss_hot temp=-40 | vco bench, extracted layout of the drawn blocks, schematic of the rest | met |
| band_overlap | at least 25 % | 55.16 % | ss_hot temp=125 | vco bench, extracted layout of the drawn blocks, schematic of the rest | met |
| band_overlap_mismatch | at least 25 % | 56.99 % | tt sample 2 | vco bench, extracted layout of the drawn blocks, schematic of the rest | met |
| bandwidth_low | at least 2 MHz | 3.105 MHz | ff_cold | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| bandwidth_high | at most 5 MHz | 4.915 MHz | ff_cold | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| phase_margin | at least 55 deg | 59.46 deg | ss_hot | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| jitter | at most 12 ps | 8.235 ps | ss_hot | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| cold_start | at most 5 us | 4.83 us (model without the DTC in its reference path, reference start phase 0) | ss_hot | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met there; unmet with the DTC in the model's path, and on transistors from cold at ss_hot (pending: model_integer_dtc); at two of the model sweep's start phases (pending: sweep_model_cold_start) |
| relock | at most 1.5 us | 2.419 us (worst of the standbys of 5, 10, 35 and 70 us; 1.399 us after those of 5, 10, 35 us, under the logic's KEPT_MAX, at ss_hot; 2.419 us after 70 us, over it, at ff_cold) | ss_hot | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | unmet, pending: unmet: the model bench's relock row takes the worst of standbys of 5, 10, 35 and 70 us in turn at each N; after the three under the logic's KEPT_MAX (3000 periods, 60 us) the relock is the sub-sampling loop's alone, 1.339 to 1.399 us at the three corners, and after 70 us it goes through the helper, with lock 80 periods after the hand-over (lockdet's HO_WAKE): 2.02 to 2.20 us at tt, 2.16 to 2.42 us at ss_hot, 2.12 to 2.42 us at ff_cold (worst over N 2.199 / 2.419 / 2.419 us; model/run.py by hand on this tree, 2026-12-25, on the parameter sets that `signoff sim` of the model bench measured at ss_hot and ff_cold and on the committed tt set), against 1.5 us; every lock true to N f_ref. In the whole run of commit 45aa45c (.ci/run on a clean clone, 2026-12-25) the bench's own parameter sets gave 1.359 / 1.399 / 1.359 us under KEPT_MAX and 2.239 / 2.419 / 2.419 us after 70 us at tt / ss_hot / ff_cold. The model sweep (docs/sweeps/model.md, model/sweep.py on commit 8f52b7d, 8 reference start phases): after 0.5, 5 and 35 us 1.339 to 1.399 us in all 288 cases, after 70 us 1.60 to 3.50 us in all 96, every lock true; under noise on the held voltage (docs/sweeps/noise-model.md) no relock under KEPT_MAX went back to the helper up to 20 mV rms, one of 96 at each corner at 50 mV (2.98 to 3.26 us). Three attempts recorded (docs/failures/relock-after-long-standby.md): KEPT_MAX from 300 to 1500 periods with the sampled phase's fast runs read (noise on the held voltage then sent relocks back to the helper); KEPT_MAX 3000 with the path chosen on the ring's own motion, the beat or a crossing of fb's edges over ref's (in the tree); every standby on the sub-sampling loop alone with a 70-period wait past KEPT_MAX (1.74 us at tt, and the lock flag off N f_ref with the ring moved 0.6 to 1 %: not adopted). Analysis there: within 1.5 us of the exit the logic has no reading of the ring's frequency fine enough to tell a ring kept within 0.2 % from one moved 0.3 to 2 % (the sampled phase changes sign once in 1 / (2 N e) periods, and as often from noise at ph_cmp's trip; fb's edges cross ref's once in 1 / e periods), so a standby long enough for the leak to have moved the ring must wait out the loop's approach or go through the helper; only less leak into vctrl in standby (0.028 mV/us at ss_hot in the model, 0.10 mV/us in the bias bench's older transient) lengthens KEPT_MAX |
| ref_spur | at most -35 dBc | -54.46 dBc | ff_cold | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| ref_spur_mismatch | at most -35 dBc | -59.15 dBc | tt sample 2 | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| no_runt | at least 45 % | 48.48 % | ff_cold | gate bench, schematic | met |
| power | at most 14 mW | 12.12 mW (analog core; logic not included) | tt | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| lor_drop | at most 4 periods | 2.951 periods | ss_hot | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| lor_freeze | at most 0 changes | 0 changes | tt | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| standby_skips_search | at most 0 steps | 0 steps | tt | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| out_of_range_error | at least 1 flag | 1 flag | tt | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| out_of_range_no_lock | at most 0 locks | 0 locks | tt | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| lock_typical_freq | at most 50 ppm | 0.3321 ppm | tt | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| lock_typical_phase | at most 10 ps | 0.8699 ps | tt | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| lock_freq | at most 50 ppm | 6.218 ppm | ff_cold | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| lock_phase | at most 10 ps | 2.075 ps | ff_cold | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| agree_settling | at most 20 % | 18.21 % | tt | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| agree_overshoot | at most 20 % | 12.03 % | ff_cold | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| logic_bench | at most 0 failures | 0 failures | tt | logic bench (the logic around the model, committed parameter set), configured | met |
| logic_reset | at most 0 outputs | 0 outputs | tt | logic bench (the logic around the model, committed parameter set), configured | met |
| flow_routed | at most 0 violations | 0 violations | tt | flow bench (the logic through the kit's stock OpenROAD flow, routed, slow and fast corners), configured | met |
| flow_setup | at least 0 ns | 0.4597 ns | tt | flow bench (the logic through the kit's stock OpenROAD flow, routed, slow and fast corners), configured | met |
| flow_hold | at least 0 ns | 0.1009 ns | tt | flow bench (the logic through the kit's stock OpenROAD flow, routed, slow and fast corners), configured | met |
| ssc_spread | at most 0.05 % | 0.07433 % | ss_hot | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | unmet, pending: unmet: error 0.053 % at tt, 0.074 % at ss_hot (0.574 % at N = 10, 0.542 % at N = 16) and 0.056 % at ff_cold (0.556 % at N = 16), against 0.05 %: the first cut's INL over the span and a gain word some 0.3 to 0.6 % over the DTC's at N = 10; 0.012 with the provisional line |
| ssc_fmax | at most 20 ppm | 229.9 ppm | ss_hot | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | unmet, pending: unmet: 91 ppm over N f_ref at tt, 230 ppm at ss_hot (at N = 10; 3.2 at N = 16) and 188 ppm at ff_cold (at N = 16; 144 at N = 10), against 20: the first cut's steps and INL at the wraps' code drops; 4.3 ppm with the provisional DTC |
| ssc_fmod | at least 30 and at most 33 kHz | 31.22 kHz | ff_cold | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| ssc_emi_120k | at least 12 dB | 13.2 dB | ff_cold | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| ssc_emi_1m | at least 5 dB | 5.707 dB | ss_hot | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| ssc_tracking | at most 15 ps | 317.1 ps | ss_hot | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | unmet, pending: unmet: 75.9 ps at tt, 317 ps at ss_hot (at N = 10; 42.1 at N = 16) and 78.0 ps at ff_cold (at N = 10; 39.3 at N = 16) against 15: the first cut's INL (36.8 ps at tt) and its steps; 13.2 ps with the provisional DTC |
| ssc_lock_held | at most 0 events | 1 events | ss_hot | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | unmet, pending: unmet at ss_hot: 1 event at N = 10 (the lock flag high over a lock window 0.10 to 0.11 % off the profile's mean, model/checks.sv lock_win, some 11 us into the mode: the first cut's tracking error, 317 ps there); 0 events at tt and ff_cold at both N and at ss_hot at N = 16 (met) |
| ssc_lor_drop | at most 4 periods | 2.417 periods | tt | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| ssc_calibration | at most 0.2 % | 0.6042 % | ss_hot | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | unmet, pending: unmet: 0.27 % at tt and 0.60 % at ss_hot (at N = 10: the wraps' drop from the span's top across the first cut's seams; 0.008 % at N = 16), against 0.2 %; 0.024 % at ff_cold (met) |
| ssc_jitter | at most 12 ps | 15.85 ps | ss_hot | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | unmet, pending: unmet: the budget's SSC terms with the model's calibration residual and the first cut's INL: 14.6 ps at tt, 15.8 ps at ss_hot and 13.3 ps at ff_cold (residuals 0.27 / 0.60 / 0.024 %), against 12: at tt the INL term alone (12.1 ps in the whole run of commit 8759717) with the integer mode's 7.9 ps gives some 14.5 ps |
| ssc_jitter_added | at most 3 ps | 13.54 ps | ss_hot | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | unmet, pending: unmet: 12.3 / 13.5 / 11.0 ps at tt / ss_hot / ff_cold against 3: the first cut's INL alone gives some 12 ps at tt |
| dtc_range | at least 4.1 ns | 4.577 ns | ff_cold temp=125 | dtc bench, schematic | met |
| dtc_lsb | at most 4 ps | 18.06 ps | ff_cold | dtc bench, schematic | unmet, pending: unmet: the DTC's largest step between adjacent codes is 16.0 ps at tt (13.9 at ss_hot, 18.0 at ff_cold) against 4 ps, at the fine stage's carries of its four smallest branches (about 2.6 times too strong); three design attempts recorded in docs/failures/dtc-first-cut-steps-and-inl.md (shared switches, switches of its own, its own bias line); next: steered branches, eight shorter segments, a lower bias for the smallest branches; a fourth attempt, a second cut on a self-timed ramp against an R-2R threshold (docs/failures/dtc-second-cut-ramp-attempt.md), gave 1.33 ps at tt and 1.80 ps at ff_cold but missed the supply and range rows and loaded early at ss: not adopted; its second round (120 MOS) met the step at tt, ss_hot and ff_cold (1.60 / 3.05 / 1.73 ps) and every dtc row it ran at tt and ff_cold (its mismatch samples not run), missing INL and supply at ss_hot; not in the tree yet |
| dtc_inl | at most 6 ps | 45.04 ps | ss_hot | dtc bench, schematic | unmet, pending: unmet: the DTC's INL over the range in use (4.0 ns from code 0, falling edge) is 36.8 ps at tt (45.0 at ss_hot, 27.4 at ff_cold) against 6 ps: a bow in each segment from the fine branches kicking their bias line, and seams of 7 to 15 ps; the same three attempts (docs/failures/dtc-first-cut-steps-and-inl.md); the ramp attempt gave 3.52 ps at tt and 4.17 ps at ff_cold, not adopted (docs/failures/dtc-second-cut-ramp-attempt.md); its second round: 3.99 / 6.36 / 4.96 ps at tt / ss_hot / ff_cold |
| dtc_inl_mismatch | at most 6 ps | 40.31 ps | tt sample 5 | dtc bench, schematic | unmet, pending: unmet: five mismatch samples at tt read 22.7 to 40.3 ps (sigma 7.5 ps) against 6 ps, on top of the nominal cell's 36.8 ps bow and seams (the same cause and attempts); the ramp attempt's samples were not run |
| dtc_supply | at most 1 ps/mV | 0.954 ps/mV | ss_hot | dtc bench, schematic | met |
| dtc_power | at most 1000 uW | 727.5 uW | tt | dtc bench, schematic | met |
| ssc_lock_freq | at most 50 ppm | not measured |  | loop bench | unmet, pending: not built yet: the transistor loop's frequency in SSC mode needs the loop bench's SSC run (the DTC, ph_cmp and the swallowing divider are in the core now) |
| ssc_wrap_step | at most 10 ps | not measured |  | loop bench | unmet, pending: not built yet: the wrap's step on transistors needs the loop bench's SSC run |
| ssc_power | at most 14 mW | not measured |  | loop bench | unmet, pending: not built yet: the transistor loop's power in SSC mode needs the loop bench's SSC run |
| jitter_stretch | at most 9 ps | 8.235 ps | ss_hot | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | stretch, gates nothing: met |
| standby_current | at most 50 uA | 274.2 uA | ss_hot | bias bench, extracted layout of the drawn blocks, schematic of the rest | stretch, gates nothing: unmet |
| ssc_emi_stretch | at least 15 dB | 13.2 dB | ff_cold | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | stretch, gates nothing: unmet |
<!-- /RESULTS -->

## Noise budget

The jitter row's figure is a budget estimate from simulated sensitivities and device noise, not a
simulation of random jitter (ngspice devices are silent in transient): the ring's noise from
`.noise` at the points of its cycle and its impulse sensitivity function (kicks in one transient),
the sampler as a periodically time-varying network (its kT/C and the noise it folds), the pumps as
4kTγ(τ/T)(gm1 + gm2), the loop filter's resistor, and an assumed reference profile (stated in the
head of `model/budget.py`), each through its transfer to the output from the loop's equations
(`model/loop.py`), integrated from 10 kHz to 25 MHz at 800 MHz. Each source's share of the variance
is printed by the model bench as `share_*_pct` (tables below); every resistor's thermal noise counts
(ngspice's `.noise` gives the kit's res_high_po its own), and a bias line's sensitivity comes from a
kick sized by the line's measured conductance. The ring is nearly all of it; under each corner's table
are the free ring's L(f), its figure of merit and the budget's five largest contributors by device
(named by the extracted netlist's instances, whose nets give the schematic's device: in the band array
the w=4.6 l=1.2 nfet with drain and gate on vsn is MDN, the one with its drain on vsp MDM, and the lvt
pfet 4/2 of m=128 with drain and gate on pr MREF; in the ring stage the nfet 4/0.3 of m=4 on vbp is
the starve device MSN; "(6 stages)" and "(2 copies)" count the device's instances in the ring). What
brought the jitter from 16.9 to 19 ps down to 9.4 to 10.5 ps: the band array's output diodes at long
channel (MDN and MDM 73.6/1.2) and its reference at four times the current (MREF's white noise, which
every mirror copies; cells/band_array's sheet gives the budget of each step). What brought it under the
9 ps stretch target: the ring's two drawn stage cells at each position and two band array slices on vsn
and vsp (cells/ring.spice), which halve both the stages' and the bias's noise against twice their current
(the ring and its arrays draw about 7.9 mW at tt, 4.1 mW before), with the pulser's window back at its
first cut's, since the faster ring's lock points raised the loop's gain (cells/pulser's sheet). The phase noise by source at each corner is
`docs/plots/phase_noise_tt.png`, `phase_noise_ss_hot.png` and `phase_noise_ff_cold.png`.

<!-- NOISE: generated by docs/results.py from signoff run signoff/coreclk.toml (.ci/run, clean clone of commit 87fe8fc: SIGNOFF OPEN), 2026-12-25; do not edit by hand -->
Phase noise at the output in dBc/Hz at each offset (800 MHz, N = 16), by source:

**ff_cold** (jitter 7.45 ps rms, budget estimate)

| source | 10 kHz | 100 kHz | 1 MHz | 10 MHz | share of the integrated variance |
|---|---|---|---|---|---|
| ring | -118.0 | -106.3 | -97.0 | -110.8 | 96.7 % |
| reference | -115.9 | -125.9 | -129.4 | -141.5 | 0.0875 % |
| sampler | -136.8 | -138.6 | -137.5 | -150.1 | 0.0112 % |
| pumps | -140.0 | -139.9 | -138.6 | -152.6 | 0.00767 % |
| filter | -160.3 | -140.3 | -123.5 | -135.7 | 0.297 % |
| dtc | -105.2 | -112.4 | -113.5 | -126.0 | 2.91 % |
| total | -104.7 | -105.3 | -96.9 | -110.7 | 100 % |

The free ring: L(f) 0.01 MHz -32.0, 0.1 MHz -60.3, 1 MHz -87.8, 10 MHz -112.7 dBc/Hz; FoM -136.0 dB at 1 MHz (800.1 MHz, 9.72 mW). Its largest contributors by extracted device, as shares of the integrated variance:

1. band_array X131 (nfet_01v8 w=4.6 l=1.2 m=16 mult=16) (2 copies): 32.75 % of the jitter variance (71 % of it flicker)
2. ring_stage X2 (nfet_01v8 w=4 l=0.3 m=4 mult=4) (6 stages): 20.07 % of the jitter variance (79 % of it flicker)
3. ring_stage X13 (nfet_01v8 w=4 l=0.3 m=4 mult=4) (6 stages): 20.07 % of the jitter variance (79 % of it flicker)
4. band_array X4 (pfet_01v8_lvt w=4 l=2 m=128 mult=128) (2 copies): 5.02 % of the jitter variance (2 % of it flicker)
5. ring_stage X0 (nfet_01v8 w=2.4 l=0.3 m=2 mult=2) (6 stages): 3.69 % of the jitter variance (49 % of it flicker)

**ss_hot** (jitter 8.24 ps rms, budget estimate)

| source | 10 kHz | 100 kHz | 1 MHz | 10 MHz | share of the integrated variance |
|---|---|---|---|---|---|
| ring | -114.7 | -102.8 | -96.2 | -111.0 | 97.6 % |
| reference | -115.9 | -125.8 | -129.8 | -146.9 | 0.0598 % |
| sampler | -130.5 | -132.5 | -131.9 | -150.5 | 0.0274 % |
| pumps | -134.4 | -134.3 | -133.6 | -152.6 | 0.0173 % |
| filter | -153.6 | -133.7 | -121.0 | -139.3 | 0.311 % |
| dtc | -105.4 | -112.0 | -113.7 | -131.4 | 2.01 % |
| total | -104.6 | -102.3 | -96.1 | -111.0 | 100 % |

The free ring: L(f) 0.01 MHz -35.4, 0.1 MHz -63.4, 1 MHz -89.6, 10 MHz -112.3 dBc/Hz; FoM -139.5 dB at 1 MHz (800.0 MHz, 6.62 mW). Its largest contributors by extracted device, as shares of the integrated variance:

1. band_array X131 (nfet_01v8 w=4.6 l=1.2 m=16 mult=16) (2 copies): 26.31 % of the jitter variance (55 % of it flicker)
2. ring_stage X2 (nfet_01v8 w=4 l=0.3 m=4 mult=4) (6 stages): 16.59 % of the jitter variance (61 % of it flicker)
3. ring_stage X13 (nfet_01v8 w=4 l=0.3 m=4 mult=4) (6 stages): 16.59 % of the jitter variance (61 % of it flicker)
4. band_array X4 (pfet_01v8_lvt w=4 l=2 m=128 mult=128) (2 copies): 13.13 % of the jitter variance (1 % of it flicker)
5. band_array X71 (nfet_01v8 w=4.6 l=1.2 m=16 mult=16) (2 copies): 2.86 % of the jitter variance (54 % of it flicker)

**tt** (jitter 7.94 ps rms, budget estimate)

| source | 10 kHz | 100 kHz | 1 MHz | 10 MHz | share of the integrated variance |
|---|---|---|---|---|---|
| ring | -115.9 | -104.2 | -96.3 | -110.9 | 96.7 % |
| reference | -115.9 | -125.8 | -129.6 | -144.1 | 0.0697 % |
| sampler | -134.1 | -136.4 | -135.5 | -151.1 | 0.0136 % |
| pumps | -137.8 | -137.7 | -136.7 | -153.2 | 0.00958 % |
| filter | -157.5 | -137.6 | -122.7 | -138.1 | 0.253 % |
| dtc | -104.5 | -111.3 | -112.5 | -127.5 | 2.97 % |
| total | -103.9 | -103.4 | -96.2 | -110.8 | 100 % |

The free ring: L(f) 0.01 MHz -33.4, 0.1 MHz -61.6, 1 MHz -88.7, 10 MHz -112.5 dBc/Hz; FoM -137.8 dB at 1 MHz (799.9 MHz, 7.93 mW). Its largest contributors by extracted device, as shares of the integrated variance:

1. band_array X131 (nfet_01v8 w=4.6 l=1.2 m=16 mult=16) (2 copies): 30.21 % of the jitter variance (65 % of it flicker)
2. ring_stage X2 (nfet_01v8 w=4 l=0.3 m=4 mult=4) (6 stages): 18.56 % of the jitter variance (72 % of it flicker)
3. ring_stage X13 (nfet_01v8 w=4 l=0.3 m=4 mult=4) (6 stages): 18.56 % of the jitter variance (72 % of it flicker)
4. band_array X4 (pfet_01v8_lvt w=4 l=2 m=128 mult=128) (2 copies): 8.57 % of the jitter variance (2 % of it flicker)
5. ring_stage X0 (nfet_01v8 w=2.4 l=0.3 m=2 mult=2) (6 stages): 3.23 % of the jitter variance (37 % of it flicker)
<!-- /NOISE -->

## Power by block

The locked loop's supply power by block at each corner, over the loop bench's lock window (the last 20
reference periods of its record, after the phase step has settled), at 800 MHz (N = 16): the transistor loop with each block's
supply metered (`benches/power.py`), from the run named in the marker. The output buffer drives
0.2 pF at 800 MHz. These are the analog core's supply alone, and so is the power row (12.12 mW at tt):
the logic, pll_ctrl, is standard cells outside the transistor benches, and its draw adds to them.

The logic's draw, from the stock OpenROAD flow's own final report (report_power in its finish report,
`flow/run.sh`, the flow bench's run) on the routed pll_ctrl, with the clocks of flow/constraint.sdc (ref
at 20 ns, fb at 7 ns, fll_up and fll_dn at 20 ns) and the tool's default switching activity (no
simulated activity): 2.70 mW at the slow corner (sky130_fd_sc_hd ss, 100 C, 1.60 V) and 3.93
mW at the fast corner (ff, -40 C, 1.95 V), of which sequential and clock power are 91 % at the slow
corner (7179 cells, tap cells included, fill not; flow/run.sh by hand on the logic of commit aa6eed9, 2026-12-23). The fb clock of 7 ns
is the search's fastest divided clock; in lock fb runs at 50 MHz, so the report takes the fb-domain
registers at a rate above the lock's (not run at 50 MHz). Budget the IP's supply as the core's power
plus this.

<!-- POWER: generated by docs/results.py from signoff run signoff/coreclk.toml (.ci/run, clean clone of commit 87fe8fc: SIGNOFF OPEN), 2026-12-25; do not edit by hand -->
| block | ff_cold (mW) | ss_hot (mW) | tt (mW) |
|---|---|---|---|
| refbuf | 0.012 | 0.010 | 0.011 |
| dtc | 0.801 | 0.637 | 0.711 |
| bias | 0.161 | 0.141 | 0.146 |
| vref | 0.043 | 0.025 | 0.033 |
| vtsw | 0.000 | 0.000 | 0.000 |
| dly | 0.000 | 0.000 | 0.000 |
| ring | 9.554 | 6.628 | 7.938 |
| iso | 1.869 | 1.107 | 1.421 |
| pul | 0.069 | 0.064 | 0.066 |
| smp | -0.000 | 0.000 | -0.000 |
| cmp | 0.008 | 0.007 | 0.008 |
| cp1 | 0.207 | 0.179 | 0.186 |
| cp2 | 0.206 | 0.179 | 0.185 |
| rbuf | 0.181 | 0.142 | 0.158 |
| div2 | 0.070 | 0.062 | 0.065 |
| divn | 0.096 | 0.083 | 0.089 |
| pfd | 0.026 | 0.026 | 0.028 |
| fcp | 0.175 | 0.153 | 0.159 |
| gate | 0.065 | 0.055 | 0.059 |
| obuf | 0.941 | 0.788 | 0.857 |
| sum of the blocks | 14.485 | 10.286 | 12.119 |
| the analog core's supply (power_mw; the logic, pll_ctrl, not included) | 14.485 | 10.286 | 12.120 |
<!-- /POWER -->

## Ring oscillator

The ring's range (`f_min_mhz`, `f_max_mhz`) and the band overlap are the vco bench's figures below,
from its tuning table: an operating point a code gives vsn of every band at VL, the middle and VH
(and the dummy-LSB rows), and the ring's frequency against vsn comes from eight short transients
(a degree-5 fit of ln f), checked on every run against full transients at band 0 at VL, band 31 at
VH and the 800 MHz band at both ends (`table_check_worst_pct`; the bench fails past 0.3 %). The
ring's gain at the lock point, the dividers' margin at the ring's top frequency and its supply
sensitivity at the 800 MHz band (vdd stepped by ±50 mV at the lock point's vctrl), which no row
judges, are `make vco-extras`'s, recorded in `docs/sweeps/vco-extras.md` (tt, both temperature
ends: 147.9 and 149.7 MHz/V, +227.4 and +2.4 MHz/V, a margin of 100 % at each). The band reference inside the band array is a
self-biased Vgs/R source with a start-up, of the same res_high_po as the V-to-I: the band current is
nearly independent of the supply; what the ring keeps of vdd is its own rail-to-rail swing's
dependence at a fixed current. The tuning curves of the 32 bands at tt: `docs/plots/vco_tt.png`.

## Drawn blocks and areas

The drawn blocks' areas and extracted wiring, from each block's own sign-off run
(`signoff run signoff/NAME.toml`), and the ring's area as the sum of its drawn cells (six
ring_stage and two band_array, as cells/ring.spice has them; the wiring between them is not drawn), then the logic as the kit's
stock OpenROAD flow places and routes it (the flow bench: `flow/run.sh`, its own reports):

<!-- AREAS: generated by docs/results.py from signoff run signoff/coreclk.toml (.ci/run, clean clone of commit 87fe8fc: SIGNOFF OPEN), 2026-12-25; do not edit by hand -->
| drawn block | area (um2) | extracted wiring (fF) |
|---|---|---|
| ring_stage | 265.0 | 62.4 |
| band_array | 28991.4 | 5529.7 |
| isobuf | 1277.4 | 100.9 |
| ring (6 ring_stage + 2 band_array, drawn cells' sum) | 59572.9 | |

| routed logic (pll_ctrl, stock OpenROAD flow, sky130hd) | figure |
|---|---|
| standard-cell area, tap cells included, fill not (um2) | 54168.2 |
| cells, tap cells included, fill not | 7187 |
| die area (um2) | 125706.0 |
| detailed-route violations | 0 |
| worst setup slack, slow and fast corners, 5 % derate (ns) | 0.460 |
| worst hold slack, slow and fast corners, 5 % derate (ns) | 0.101 |
<!-- /AREAS -->

## Every printed figure, by bench and run

<!-- FIGURES: generated by docs/results.py from signoff run signoff/coreclk.toml (.ci/run, clean clone of commit 87fe8fc: SIGNOFF OPEN), 2026-12-25; do not edit by hand -->
**vco**

| figure | ff_cold_temp_-40 | ff_cold_temp_125 | ss_hot_temp_-40 | ss_hot_temp_125 | tt_sample_1 | tt_sample_2 | tt_sample_3 | tt_sample_4 | tt_sample_5 | tt_temp_-40 | tt_temp_125 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| f_min_mhz | 298.9 | 294.4 | 192.1 | 222.6 | 259.7 | 259.2 | 261.5 | 258 | 258.9 | 241.9 | 251.9 |
| f_max_mhz | 1598 | 1573 | 1038 | 1078 | 1320 | 1321 | 1326 | 1324 | 1310 | 1288 | 1294 |
| overlap_min_pct | 60.45 | 57.15 | 57.73 | 55.16 | 57.9 | 56.99 | 57.54 | 59.11 | 57.44 | 59.55 | 56.53 |
| band_800 | 10 | 10 | 22 | 20 | 15 | 15 | 14 | 15 | 15 | 16 | 15 |
| table_check_worst_pct | 0.007311 | 0.006699 | 0.01266 | 0.01185 | 0.007005 | 0.005586 | 0.004173 | 0.006212 | 0.005304 | 0.003173 | 0.002228 |

**loop**

| figure | ff_cold | ss_hot | tt | tt_sample_1 | tt_sample_2 | tt_sample_3 |
|---|---|---|---|---|---|---|
| freq_err_ppm | 6.218 | 2.038 | 0.3321 | 7.776 | 9.715 | 12.58 |
| phase_pp_ps | 2.075 | 0.5555 | 0.8699 | 2.298 | 5.219 | 6.005 |
| power_mw | 14.48 | 10.29 | 12.12 | 12.12 | 12.11 | 12.18 |
| power_refbuf_mw | 0.01152 | 0.01 | 0.01057 | 0.01042 | 0.01064 | 0.01052 |
| power_dtc_mw | 0.8008 | 0.6373 | 0.7107 | 0.7173 | 0.7128 | 0.7159 |
| power_bias_mw | 0.1606 | 0.1405 | 0.1457 | 0.1435 | 0.1423 | 0.1572 |
| power_vref_mw | 0.0434 | 0.02516 | 0.03314 | 0.03329 | 0.03314 | 0.03311 |
| power_vtsw_mw | 3.196e-06 | 0.0001846 | 1.237e-05 | 1.211e-05 | 1.188e-05 | 1.172e-05 |
| power_dly_mw | 2.316e-07 | 2.218e-05 | 1.26e-06 | 1.382e-06 | 1.152e-06 | 1.444e-06 |
| power_ring_mw | 9.554 | 6.628 | 7.938 | 7.942 | 7.948 | 7.941 |
| power_iso_mw | 1.869 | 1.107 | 1.421 | 1.431 | 1.416 | 1.433 |
| power_pul_mw | 0.06906 | 0.06416 | 0.06589 | 0.06613 | 0.06593 | 0.06583 |
| power_smp_mw | -7.251e-05 | 5.231e-06 | -8.948e-06 | -3.653e-05 | 3.008e-05 | 5.796e-05 |
| power_cmp_mw | 0.008271 | 0.007461 | 0.007504 | 0.007706 | 0.007457 | 0.007435 |
| power_cp1_mw | 0.207 | 0.179 | 0.186 | 0.1833 | 0.187 | 0.1895 |
| power_cp2_mw | 0.2061 | 0.1786 | 0.1852 | 0.1782 | 0.1707 | 0.1911 |
| power_rbuf_mw | 0.1807 | 0.1418 | 0.158 | 0.1573 | 0.1576 | 0.161 |
| power_div2_mw | 0.06981 | 0.06154 | 0.06542 | 0.0656 | 0.06603 | 0.06563 |
| power_divn_mw | 0.09647 | 0.08322 | 0.08892 | 0.08957 | 0.08905 | 0.08866 |
| power_pfd_mw | 0.02645 | 0.02576 | 0.02755 | 0.02769 | 0.02762 | 0.02755 |
| power_fcp_mw | 0.1754 | 0.1527 | 0.159 | 0.1522 | 0.1532 | 0.174 |
| power_gate_mw | 0.06505 | 0.05496 | 0.05942 | 0.05956 | 0.05949 | 0.05968 |
| power_obuf_mw | 0.9415 | 0.7885 | 0.8571 | 0.8601 | 0.8586 | 0.8599 |
| spur_dbc | -54.46 | -65.85 | -64.19 | -62.92 | -59.15 | -62.79 |
| settle_err_pct | 8.059 | 1.507 | 18.21 |  |  |  |
| overshoot_err_pct | 12.03 | 1.748 | 0.2209 |  |  |  |

**model**

| figure | ff_cold | ss_hot | tt |
|---|---|---|---|
| coldstart_us | 4.55 | 4.83 | 4.41 |
| relock_us | 2.419 | 2.419 | 2.239 |
| lor_periods | 2.091 | 2.951 | 2.908 |
| lor_band_changes | 0 | 0 | 0 |
| standby_search_steps | 0 | 0 | 0 |
| oor_afc_error | 1 | 1 | 1 |
| oor_false_locks | 0 | 0 | 0 |
| ssc_spread_err_pct | 0.05625 | 0.07433 | 0.05342 |
| ssc_fmax_ppm | 187.7 | 229.9 | 91.15 |
| ssc_fmod_khz | 31.22 | 31.28 | 31.29 |
| ssc_track_ps | 78.02 | 317.1 | 75.88 |
| ssc_lock_events | 0 | 1 | 0 |
| ssc_lor_periods | 2.241 | 2.224 | 2.417 |
| ssc_cal_pct | 0.02396 | 0.6042 | 0.2651 |
| emi_120k_db | 13.2 | 13.24 | 13.22 |
| emi_1m_db | 5.709 | 5.707 | 5.707 |
| bw_min_mhz | 3.105 | 3.784 | 3.402 |
| bw_max_mhz | 4.915 | 4.277 | 4.662 |
| pm_min_deg | 61.82 | 59.46 | 61.28 |
| jitter_ps | 7.453 | 8.235 | 7.937 |
| jitter_ssc_ps | 13.26 | 15.85 | 14.62 |
| jitter_ssc_added_ps | 10.96 | 13.54 | 12.28 |
| share_ring_pct | 96.69 | 97.58 | 96.68 |
| share_reference_pct | 0.08747 | 0.0598 | 0.06969 |
| share_sampler_pct | 0.01121 | 0.02736 | 0.01362 |
| share_pumps_pct | 0.007674 | 0.01727 | 0.009581 |
| share_filter_pct | 0.2966 | 0.3106 | 0.2531 |
| share_dtc_pct | 2.911 | 2.006 | 2.969 |

**gate**

| figure | ff_cold | ss_hot | tt |
|---|---|---|---|
| min_pulse_pct | 48.48 | 49.33 | 49.28 |

**bias**

| figure | ff_cold | ss_hot | tt |
|---|---|---|---|
| standby_ua | 144.3 | 274.2 | 228.6 |

**dtc**

| figure | ff_cold | ff_cold_temp_-40 | ff_cold_temp_125 | ss_hot | ss_hot_temp_-40 | ss_hot_temp_125 | tt | tt_sample_1 | tt_sample_2 | tt_sample_3 | tt_sample_4 | tt_sample_5 | tt_temp_-40 | tt_temp_125 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| range_ns | 5.071 | 5.071 | 4.577 | 5.912 | 6.519 | 5.913 | 5.532 |  |  |  |  |  | 5.815 | 5.276 |
| lsb_ps | 18.06 |  |  | 13.88 |  |  | 16.02 |  |  |  |  |  |  |  |
| inl_ps | 27.43 |  |  | 45.04 |  |  | 36.79 | 26.69 | 22.75 | 36.21 | 37.04 | 40.31 |  |  |
| vdd_ps_per_mv | 0.3033 |  |  | 0.954 |  |  | 0.6367 |  |  |  |  |  |  |  |
| power_uw | 824.6 |  |  | 649.6 |  |  | 727.5 |  |  |  |  |  |  |  |

**logic**

| figure | tt |
|---|---|
| failures | 0 |
| listed_misses | 4 |
| sweep_failures | 3 |
| reset_unknowns | 0 |

**flow**

| figure | tt |
|---|---|
| route_violations | 0 |
| setup_slack_ns | 0.4597 |
| hold_slack_ns | 0.1009 |
| area_um2 | 5.417e+04 |
| cells | 7187 |
| die_area_um2 | 1.257e+05 |
<!-- /FIGURES -->

## Plots

- `docs/plots/vco_tt.png`: tuning curves of the 32 bands at tt, the extracted ring (ring stage, band
  array and isolation buffer drawn; the ring of two cells a position and two band array slices)
  beside the schematic's, 7 levels across [VL, VH] at 27 C (`make vco-curves`, `make
  vco-curves-schematic`, `make vco-plot` on commit c029198, 2026-12-21): the extracted ring 257.2 to
  1317.6 MHz, overlap 58.1 % at least; the schematic's up to 1635.3 MHz.
- `docs/plots/lock_tt.png`: the transistor loop's lock transient and phase step at tt (the drawn
  blocks extracted), from the closed loop of the run above.
- `docs/plots/phase_noise_tt.png`, `phase_noise_ss_hot.png`, `phase_noise_ff_cold.png`: phase noise by
  source at each corner (budget estimate), from the model bench of the run above.
- `docs/plots/coldstart_tt.png`: band code, vctrl and lock against time at tt (the model on the tt
  block figures of the run above).
- `docs/plots/layout_ring_stage.png`, `layout_band_array.png`, `layout_isobuf.png`: the drawings.
- `docs/plots/layout_pll_ctrl.png`: the logic as the stock flow routed it.

Each plot's title names the run that made it.
