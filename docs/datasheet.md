# coreclk datasheet (draft)

coreclk is a 500 to 800 MHz core-clock PLL for a many-core accelerator on SKY130, at transistor level,
from a 50 MHz reference, for a 1.8 V ± 5 % supply over −40 to 125 °C. It multiplies the reference by
N = 10, 12, 14 or 16. The loop is a dual-path sub-sampling PLL: a sampler takes the ring oscillator's
differential waveform at each reference edge, and two sub-sampling charge pumps turn the held sample
into current, one directly and one through an RC high-pass. A frequency-locked helper with a dead
zone pulls the ring in and then falls silent. The logic (`pll_ctrl`) starts the IP from power-good,
finds the ring's band, hands over from the helper to the sub-sampling loop, flags lock, detects a
missing reference on the divided ring clock, and keeps its codes through standby.

This is a draft. The part still to come (the logic's placed-and-routed flow, with its area) is listed
in `signoff/pending`. The ring stage, the band array and the isolation buffer are drawn, and every
bench of the IP simulates their extracted netlists; every figure below says whether it comes from
the model, the schematic or an extracted layout, and the generated parts name the run that made them.

## Pins

| pin | dir | function |
|---|---|---|
| `ref_in` | in | 50 MHz reference, 1.8 V CMOS |
| `pgood` | in | power-good, asynchronous; low holds everything in reset |
| `stby_req` | in | standby request, asynchronous; the codes are kept, and the relock skips the band search |
| `reg_cs reg_we reg_addr1..0 reg_wdata7..0` | in | register port, synchronous to `ref_in` |
| `reg_rdata7..0` | out | register read data |
| `clk_out` | out | gated core clock, 500/600/700/800 MHz for N = 10/12/14/16, into 0.2 pF |
| `lock` `lor` `afc_err` | out | lock flag, loss of reference, band search failed (target outside the range) |
| `vdd` `vss` | supply | 1.8 V ± 5 % |

## Registers

Two address bits, eight data bits, written on a rising `ref_in` edge with `reg_cs` and `reg_we`;
read data follows the address while `reg_cs` is high (else 0).

| addr | name | bits |
|---|---|---|
| 0 | CTRL | [1:0] nsel (0: N = 10, 1: 12, 2: 14, 3: 16; reset 3); [3:2] pw, the pump window's code (reset 3); [4] band_ovr (reset 0); [5] recal (writing 1 restarts the calibration; reads 0); [6] pw_keep (reads 0). A write with pw_keep = 0 sets pw to the written nsel, so that the pumps' gain scales with N; a new nsel restarts the calibration |
| 1 | BAND | write: [4:0] override band code, [5] override dlsb (used while band_ovr = 1); read: the band code in use and dlsb |
| 2 | STATUS | read only: [0] lock, [1] lor, [2] afc_err, [3] search busy, [7:4] sequencer state |
| 3 | LOCKCFG | [5:0] lock count in reference periods (reset 16) |

The logic's own page, `docs/logic.md`, gives every state, wait and its source.

## Start-up and standby

Cold start, from `pgood` rising (the logic's waits, in reference periods of 20 ns, from the block
benches' start-up times with margin): bias on; after 0.72 µs the ring; after 1.2 µs (vref's
recovery) the band search with vctrl held at VL, then the final adjacent-band step at VH through the
dummy LSB cell; the divider released and, once it has given edges, the helper; the sub-sampling
loop when the helper has fallen silent; the lock flag after LOCKCFG silent periods; the output gate
last. Standby: the gate closes first, the loop stops, the ring stops, bias and vref stay on, the
codes (band, dlsb, nsel) and vctrl on the loop filter are kept; on exit the ring restarts in the kept
band with no band search. The measured times (model, at each corner and N) are in the model bench's
figures below (`coldstart_us`, `relock_us`) and its notes in the run's logs.

## Results

### On the drawn blocks (extracted layout)

The rows as far as they were measured on the drawn blocks' extracted netlists (the README says which
runs stopped short and why); each figure names its run:

| row | limit | figure (worst, where) | source | state |
|---|---|---|---|---|
| range_low | at most 500 MHz | 358.4 MHz (ff_cold, -40 C) | vco bench, the run of 32f3b27 | met |
| range_high | at least 800 MHz | 949.9 MHz (ss_hot, 125 C) | vco bench, the run of 32f3b27 | met |
| band_overlap | at least 25 % | 54.3 % (ss_hot, 125 C) | vco bench, the run of 32f3b27 | met |
| band_overlap_mismatch | at least 25 % | 34.2 % (tt, sample 2 of 5) | vco bench, the run of 32f3b27 | met |
| bandwidth_low | at least 2 MHz | 2.30 MHz (ff_cold) | model bench at ss_hot in the run of 32f3b27; at tt and ff_cold model/run.py, model/loop.py and model/budget.py alone on that run's block figures | met |
| bandwidth_high | at most 5 MHz | 3.33 MHz (tt) | model bench at ss_hot in the run of 32f3b27; at tt and ff_cold model/run.py, model/loop.py and model/budget.py alone on that run's block figures | met |
| phase_margin | at least 55 deg | 61.9 deg (ff_cold) | model bench at ss_hot in the run of 32f3b27; at tt and ff_cold model/run.py, model/loop.py and model/budget.py alone on that run's block figures | met |
| jitter | at most 12 ps | 19.3 ps (ff_cold); 16.9 tt, 17.7 ss_hot | model bench at ss_hot in the run of 32f3b27; at tt and ff_cold model/run.py, model/loop.py and model/budget.py alone on that run's block figures | unmet, pending |
| cold_start | at most 5 us | 5.93 us (ss_hot); 4.87 tt, 5.17 ff_cold | model bench at ss_hot in the run of 32f3b27; at tt and ff_cold model/run.py, model/loop.py and model/budget.py alone on that run's block figures | unmet, pending |
| relock | at most 1.5 us | 0.859 us | model bench at ss_hot in the run of 32f3b27; at tt and ff_cold model/run.py, model/loop.py and model/budget.py alone on that run's block figures | met |
| lor_drop | at most 4 periods | 2.92 (ss_hot) | model bench at ss_hot in the run of 32f3b27; at tt and ff_cold model/run.py, model/loop.py and model/budget.py alone on that run's block figures | met |
| lor_freeze | at most 0 | 0 | model bench at ss_hot in the run of 32f3b27; at tt and ff_cold model/run.py, model/loop.py and model/budget.py alone on that run's block figures | met |
| standby_skips_search | at most 0 | 0 | model bench at ss_hot in the run of 32f3b27; at tt and ff_cold model/run.py, model/loop.py and model/budget.py alone on that run's block figures | met |
| out_of_range_error | at least 1 | 1 | model bench at ss_hot in the run of 32f3b27; at tt and ff_cold model/run.py, model/loop.py and model/budget.py alone on that run's block figures | met |
| out_of_range_no_lock | at most 0 | 0 | model bench at ss_hot in the run of 32f3b27; at tt and ff_cold model/run.py, model/loop.py and model/budget.py alone on that run's block figures | met |
| ref_spur | at most -35 dBc | -57.7 dBc (ff_cold); -64.7 ss_hot, -65.7 tt | the loop bench alone at the corner on the block figures of the run of 32f3b27 (its presets and closed loop on commit d35f171) | met |
| ref_spur_mismatch | at most -35 dBc | -65.1 dBc (sample 1); -66.2, -65.7 | the loop bench in the run of 32f3b27 (samples 1, 2); sample 3 alone on commit d35f171, its band moved to 16 | met |
| no_runt | at least 45 % | 48.5 % (ff_cold) | gate bench in the run of 32f3b27 (no drawn block in it: schematic) | met |
| power | at most 14 mW | 6.77 mW (tt) | the loop bench alone at the corner on the block figures of the run of 32f3b27 (its presets and closed loop on commit d35f171) | met |
| lock_typical_freq | at most 50 ppm | 0.61 ppm (tt) | the loop bench alone at the corner on the block figures of the run of 32f3b27 (its presets and closed loop on commit d35f171) | met |
| lock_typical_phase | at most 10 ps | 0.67 ps (tt) | the loop bench alone at the corner on the block figures of the run of 32f3b27 (its presets and closed loop on commit d35f171) | met |
| lock_freq | at most 50 ppm | 23.1 ppm (ff_cold); 5.97 ss_hot | the loop bench alone at the corner on the block figures of the run of 32f3b27 (its presets and closed loop on commit d35f171) | met |
| lock_phase | at most 10 ps | 8.95 ps (ff_cold); 3.48 ss_hot | the loop bench alone at the corner on the block figures of the run of 32f3b27 (its presets and closed loop on commit d35f171) | met |
| agree_settling | at most 20 % | 119 % (tt), 88 % (ff_cold); ss_hot not measured | the loop bench alone at the corner on the block figures of the run of 32f3b27 (its presets and closed loop on commit d35f171) | unmet, pending |
| agree_overshoot | at most 20 % | 328 % (tt), 163 % (ff_cold); ss_hot not measured | the loop bench alone at the corner on the block figures of the run of 32f3b27 (its presets and closed loop on commit d35f171) | unmet, pending |
| logic_bench, logic_reset | at most 0 | 0, 0 | logic bench in the run of 32f3b27 (no corner) | met |
| flow_routed, flow_setup, flow_hold | 0 violations, 0 ns | not built | the logic's flow | pending |
| jitter_stretch | at most 9 ps (stretch) | 19.3 ps | model bench at ss_hot in the run of 32f3b27; at tt and ff_cold model/run.py, model/loop.py and model/budget.py alone on that run's block figures | stretch, unmet |
| standby_current | under 50 uA (stretch) | 283.9 uA (ss_hot); 206.8 tt, 270.1 ff_cold | bias bench in the run of 32f3b27 (ff_cold: signoff sim on commit c83e547) | stretch, unmet |

### The last whole run on the schematics

Every row of the specification's locked table, with its limit, its worst figure and where, its
source, and its state. Source: schematic = transistor schematics with junction areas and estimated
wire loads, in ngspice; model = the real-number SystemVerilog model around the real logic, the
loop's equations and the noise budget, every block figure measured on the transistor schematics at
the same corner.

The run of this table stopped in the noise budget at ss_hot and ff_cold (fixed after it); the
README's results section gives what the model bench's other parts printed at those corners in the
same run, and the budget alone after the fix.

<!-- RESULTS: generated by docs/results.py from signoff run signoff/coreclk.toml (.ci/run, clean clone of commit 0ff89fb), 2026-12-19; do not edit by hand -->
| row | limit | figure (worst) | where | source | state |
|---|---|---|---|---|---|
| range_low | at most 500 MHz | 435.4 MHz | ff_cold temp=-40 | vco bench, schematic | met |
| range_high | at least 800 MHz | 1181 MHz | ss_hot temp=125 | vco bench, schematic | met |
| band_overlap | at least 25 % | 54.92 % | ss_hot temp=125 | vco bench, schematic | met |
| band_overlap_mismatch | at least 25 % | 57.06 % | tt sample 2 | vco bench, schematic | met |
| bandwidth_low | at least 2 MHz | not measured |  | model bench (real-number model, loop equations and budget on block figures measured on the transistors) | UNMET |
| bandwidth_high | at most 5 MHz | not measured |  | model bench (real-number model, loop equations and budget on block figures measured on the transistors) | UNMET |
| phase_margin | at least 55 deg | not measured |  | model bench (real-number model, loop equations and budget on block figures measured on the transistors) | UNMET |
| jitter | at most 12 ps | not measured |  | model bench (real-number model, loop equations and budget on block figures measured on the transistors) | unmet, pending: a budget estimate from simulated sensitivities and device noise (model/budget.py on the block figures measured at each corner, schematic): 17.3 ps rms at tt, 18.4 ps at ss_hot, 19.5 ps at ff_cold (the worst) against 12 ps, the ring 99.9 % of it (the whole run of commit 0ff89fb at tt: 17.46 ps; ss_hot and ff_cold from the budget alone on that run's block figures, with the 8 fC bias-line kicks that the run's 1 fC kicks lacked). Attempts recorded in docs/failures/: budget-ring-bias-line-flicker (the source found: the band array's output diodes), noise-scaled-starve-devices-unstarve-the-ring (starve devices twice as wide and long: the ring left starvation), noise-longer-starve-devices (28.4 ps and a ring 17 to 20 % too fast), noise-band-array-eight-slices (the band array in 8 slices, kept: 34.8 to 13.8 ps at tt on the budget's first tuning table), noise-sixteen-slices-unmeasurable-vsp (16 slices screened at 10.96 ps, not built) |
| cold_start | at most 5 us | not measured |  | model bench (real-number model, loop equations and budget on block figures measured on the transistors) | unmet, pending: the model: 4.69 us at tt and 4.75 us at ff_cold, but 5.09 to 5.71 us at ss_hot (every N over, N = 14 the worst; the whole run of commit 0ff89fb) against 5 us. Three attempts in docs/failures/cold-start-over-5us-at-ss-hot.md (the first logic and helper: 6.1 to 6.9 us at tt; the helper at 40 uA: 4.2 to 5.3 us at tt; the first fight setting the helper aside: 4.7 us at tt, 5.7 us at ss_hot); the vtsw settling with the larger filter (docs/failures/vtsw-slow-with-the-larger-filter.md) and the fixed waits are what is left |
| relock | at most 1.5 us | not measured |  | model bench (real-number model, loop equations and budget on block figures measured on the transistors) | UNMET |
| ref_spur | at most -35 dBc | -57.13 dBc | ff_cold | loop bench, schematic | met |
| ref_spur_mismatch | at most -35 dBc | -63.32 dBc | tt sample 2 | loop bench, schematic | met |
| no_runt | at least 45 % | 48.48 % | ff_cold | gate bench, schematic | met |
| power | at most 14 mW | 6.341 mW | tt | loop bench, schematic | met |
| lor_drop | at most 4 periods | not measured |  | model bench (real-number model, loop equations and budget on block figures measured on the transistors) | UNMET |
| lor_freeze | at most 0 changes | not measured |  | model bench (real-number model, loop equations and budget on block figures measured on the transistors) | UNMET |
| standby_skips_search | at most 0 steps | not measured |  | model bench (real-number model, loop equations and budget on block figures measured on the transistors) | UNMET |
| out_of_range_error | at least 1 flag | not measured |  | model bench (real-number model, loop equations and budget on block figures measured on the transistors) | UNMET |
| out_of_range_no_lock | at most 0 locks | not measured |  | model bench (real-number model, loop equations and budget on block figures measured on the transistors) | UNMET |
| lock_typical_freq | at most 50 ppm | 10.03 ppm | tt | loop bench, schematic | met |
| lock_typical_phase | at most 10 ps | 4.488 ps | tt | loop bench, schematic | met |
| lock_freq | at most 50 ppm | 10.03 ppm | tt | loop bench, schematic | met |
| lock_phase | at most 10 ps | 4.488 ps | tt | loop bench, schematic | met |
| agree_settling | at most 20 % | not measured |  | loop bench | unmet, pending: the 30 ps reference phase step at tt (the whole run of commit 0ff89fb): transistors 248 ns to 2 %, 4.9 % overshoot; the model on the block figures of the same run 734 ns, 12.4 %: 196 % apart. At ss_hot the transistor response did not come back to its lock point within the run (it ended at 1.14 of the step, still drifting), so no figure. On the first-cut filter and pump window (the bench's earlier runs, docs/failures/loop-bench-*.md) the two agreed within 0.4 % and 0.9 %; after the filter was re-derived and the pump window made to follow N, the model's step is slower than both the transistors and the loop's equations (66.8 degrees at N = 16), which points at the model's filter or pump path, not yet found |
| agree_overshoot | at most 20 % | not measured |  | loop bench | unmet, pending: the same step at tt: overshoot 4.9 % on transistors against 12.4 % in the model, 151 % apart; at ss_hot not measured (see agree_settling) |
| logic_bench | at most 0 failures | 0 failures | tt | logic bench (the logic around the model, committed parameter set), configured | met |
| logic_reset | at most 0 outputs | 0 outputs | tt | logic bench (the logic around the model, committed parameter set), configured | met |
| flow_routed | at most 0 violations | not measured |  | flow | unmet, pending: the logic's stock OpenROAD flow script is not built yet |
| flow_setup | at least 0 ns | not measured |  | flow | unmet, pending: the logic's stock OpenROAD flow script is not built yet |
| flow_hold | at least 0 ns | not measured |  | flow | unmet, pending: the logic's stock OpenROAD flow script is not built yet |
| jitter_stretch | at most 9 ps | not measured |  | model bench (real-number model, loop equations and budget on block figures measured on the transistors) | stretch, gates nothing: not measured |
| standby_current | at most 50 uA | 284.5 uA | ss_hot | bias bench, schematic | stretch, gates nothing: unmet |
<!-- /RESULTS -->

## Noise budget

The jitter row's figure is a budget estimate from simulated sensitivities and device noise, not a
simulation of random jitter (ngspice devices are silent in transient): the ring's noise from
`.noise` at the points of its cycle and its impulse sensitivity function (kicks in one transient),
the sampler as a periodically time-varying network (its kT/C and the noise it folds), the pumps as
4kTγ(τ/T)(gm1 + gm2), the loop filter's resistor, and an assumed reference profile (stated in the
head of `model/budget.py`), each through its transfer to the output from the loop's equations
(`model/loop.py`), integrated from 10 kHz to 25 MHz at 800 MHz. Each source's share of the variance
is printed by the model bench as `share_*_pct` (tables below). The phase noise by source at tt is
`docs/plots/phase_noise_tt.png`.

## Ring oscillator

The ring's gain at the lock point (`kvco_mhz_per_v`), its range (`f_min_mhz`, `f_max_mhz`), the band
overlap, the dividers' margin at the ring's top frequency (`div_margin_pct`) and its supply
sensitivity at the 800 MHz band (`vdd_sens_mhz_per_v`, vdd stepped by ±50 mV at the lock point's
vctrl) are the vco bench's figures below. The band reference inside the band array is a
self-biased Vgs/R source with a start-up, of the same res_high_po as the V-to-I: the band current is
nearly independent of the supply; what the ring keeps of vdd is its own rail-to-rail swing's
dependence at a fixed current. The tuning curves of the 32 bands at tt: `docs/plots/vco_tt.png`.

## Drawn blocks and areas

The drawn blocks' areas and extracted wiring, from each block's own sign-off run
(`signoff run signoff/NAME.toml`), and the ring's area as the sum of its drawn cells (three
ring_stage and one band_array; the wiring between them is not drawn):

<!-- AREAS: generated by docs/results.py from the drawn blocks' own sign-off runs (signoff run signoff/NAME.toml in .ci/run on a clean clone of commit 32f3b27, 2026-12-19); do not edit by hand -->
| drawn block | area (um2) | extracted wiring (fF) |
|---|---|---|
| ring_stage | 265.0 | 62.4 |
| band_array | 22854.5 | 4103.6 |
| isobuf | 1277.4 | 100.9 |
| ring (3 ring_stage + band_array, drawn cells' sum) | 23649.6 | |
<!-- /AREAS -->

## Every printed figure, by bench and run

<!-- FIGURES: generated by docs/results.py from signoff run signoff/coreclk.toml (.ci/run, clean clone of commit 0ff89fb), 2026-12-19; do not edit by hand -->
**vco**

| figure | ff_cold_temp_-40 | ff_cold_temp_125 | ss_hot_temp_-40 | ss_hot_temp_125 | tt_sample_1 | tt_sample_2 | tt_sample_3 | tt_sample_4 | tt_sample_5 | tt_temp_-40 | tt_temp_125 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| f_min_mhz | 435.4 | 378.4 | 318.5 | 318.4 | 356.5 | 374.3 | 393 | 368.1 | 373.4 | 374.4 | 342.4 |
| f_max_mhz | 1716 | 1620 | 1202 | 1181 | 1397 | 1421 | 1445 | 1418 | 1421 | 1433 | 1373 |
| overlap_min_pct | 60.83 | 57.56 | 57.52 | 54.92 | 57.16 | 57.06 | 59.47 | 59.75 | 58.72 | 59.65 | 56.6 |
| band_800 | 7 | 8 | 15 | 15 | 11 | 11 | 10 | 11 | 11 | 11 | 12 |
| kvco_mhz_per_v | 187.4 | 222.7 | 138.2 | 137.9 |  |  |  |  |  | 171.4 | 172.3 |
| vctrl_800_v | 0.9872 | 1.025 | 0.9497 | 0.9448 |  |  |  |  |  | 0.8677 | 0.8665 |
| vdd_sens_mhz_per_v | -100.9 | -328.7 | 172.7 | -45.7 |  |  |  |  |  | 54.09 | -193.5 |
| div_margin_pct | 100 | 100 | 100 | 100 |  |  |  |  |  | 100 | 100 |

**loop**

| figure | ff_cold | ss_hot | tt | tt_sample_1 | tt_sample_2 | tt_sample_3 |
|---|---|---|---|---|---|---|
| freq_err_ppm | 9.709 | 2.952 | 10.03 | 0.2361 | 5.648 | 4.547 |
| phase_pp_ps | 3.39 | 1.687 | 4.488 | 0.8757 | 2.756 | 1.688 |
| power_mw | 7.541 | 5.495 | 6.341 | 6.428 | 6.388 | 6.417 |
| spur_dbc | -57.13 | -64.41 | -65.75 | -63.59 | -63.32 | -64.21 |
| settle_err_pct |  |  | 195.6 |  |  |  |
| overshoot_err_pct |  |  | 150.8 |  |  |  |

**model**

| figure | tt |
|---|---|
| coldstart_us | 4.69 |
| relock_us | 0.839 |
| lor_periods | 2.977 |
| lor_band_changes | 0 |
| standby_search_steps | 0 |
| oor_afc_error | 1 |
| oor_false_locks | 0 |
| bw_min_mhz | 3.299 |
| bw_max_mhz | 4.29 |
| pm_min_deg | 66.77 |
| jitter_ps | 17.46 |
| share_ring_pct | 99.93 |
| share_reference_pct | 0.01397 |
| share_sampler_pct | 0.002755 |
| share_pumps_pct | 0.001941 |
| share_filter_pct | 0.05163 |

Runs whose log holds a line that is no figure (a failed run), left out: ff_cold (not a figure: 'pll bench: model/budget.py failed (exit 1): budget: the kick on vsp has not settled in 6e-08 s); ss_hot (not a figure: 'pll bench: model/budget.py failed (exit 1): budget: the kick on vsp has not settled in 6e-08 s).

**gate**

| figure | ff_cold | ss_hot | tt |
|---|---|---|---|
| min_pulse_pct | 48.48 | 49.33 | 49.28 |

**bias**

| figure | ff_cold | ss_hot | tt |
|---|---|---|---|
| standby_ua | 259.9 | 284.5 | 195.8 |

**logic**

| figure | tt |
|---|---|
| failures | 0 |
| reset_unknowns | 0 |
<!-- /FIGURES -->

## Plots

- `docs/plots/vco_tt.png`: tuning curves of the 32 bands at tt, the extracted ring (ring stage, band
  array and isolation buffer drawn) beside the schematic's.
- `docs/plots/lock_tt.png`: the transistor loop's lock transient at tt (schematic; not drawn again on
  the extracted blocks).
- `docs/plots/phase_noise_tt.png`: phase noise by source at tt (budget estimate, schematic block
  figures; not drawn again on the extracted blocks).
- `docs/plots/coldstart_tt.png`: band code, vctrl and lock against time at tt (model).
- `docs/plots/layout_ring_stage.png`, `layout_band_array.png`, `layout_isobuf.png`: the drawings.

Each plot's title names the run that made it.
