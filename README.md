# coreclk

coreclk is a 500 to 800 MHz core-clock PLL for a many-core accelerator on SKY130, at transistor level.
It takes a 50 MHz reference and multiplies it by N = 10, 12, 14 or 16. The loop is a dual-path
sub-sampling PLL: a sampler takes the ring oscillator's differential waveform at each reference edge,
and two sub-sampling charge pumps turn the held sample into current, one directly and one through an
RC high-pass, which adds a zero and a pole that widen the bandwidth while the phase margin holds.
A frequency-locked helper loop with a dead zone brings the ring near lock and then falls silent.
It runs from 1.8 V ± 5 % over −40 to 125 °C. The cores it clocks sleep often, so it keeps its codes in
standby and relocks without a band search.

What is built now: every analog block as a transistor schematic (xschem leaves in `cells/`), the
hand-written SPICE levels above them (`cells/ring.spice`, `cells/core.spice`), the ring stage, the
band array and the isolation buffer drawn in Magic Tcl (`layout/`) with their extracted netlists in
every bench, the logic `pll_ctrl` in synthesisable SystemVerilog (`rtl/`), a real-number
SystemVerilog model of every analog block around the real logic (`model/*.sv`, Icarus), the loop's
linear equations (`model/loop.py`), the noise budget (`model/budget.py`), the block benches that
measure the model's parameters on the transistors at each corner (`benches/blocks.py`), and the
benches of the specification: vco, model, loop, gate, bias and logic, and the drawn blocks' own
benches stage, bands and iso. Not built yet: the logic's placed-and-routed flow; `signoff/pending`
lists every row and part of the specification that is unmet or unbuilt, with its reason. A draft of
the datasheet is `docs/datasheet.md`.

## Block diagram

```
ref_in - refbuf -+- pulser - smp/smpb -> sampler <- isobuf <-+- ring (3 x ring_stage + band_array)
                 |  ^ pw1 pw0 pul/pulb    | vsp/vsn          |       ^ vctrl         ^ band4..0, dlsb
                 |  |           |         +------> sscp1 --+ |       |               |
                 |  |           +---------+--> hpf > sscp2 -+-+--> lpf (vctrl) <- fll_cp <- pfd_dz <- ref, fb
                 |  |                                       | |      ^ vtsw <- vref (VL, VH)
                 |  |                                       | +- ringbuf -+- div2 - divn -> fb
                 |  |                                       |             +- clkgate - outbuf -> clk_out
                 +--+---------------------------------------+--> pll_ctrl (rtl/, SystemVerilog) <- fb, fll_up/dn
                    |                                                 |  pgood, stby_req, register port
                    +-------------------------------------------------+  -> lock, lor, afc_err, reg_rdata
  pll_ctrl drives band4..0 dlsb ndiv1..0 vt_lo vt_hi fll_en ss_en ring_en bias_en div_rstb gate_en pw1 pw0
bias -> ib1 (sscp1), ib2 (sscp2), ib3 (fll_cp); bias_en drops them
```

Interfaces and targets of each block: `docs/architecture.md`. The logic, its registers, states and
waits: `docs/logic.md`. The loop's equations: `model/loop.py`; the noise budget: `model/budget.py`;
the model: the heads of `model/*.sv` and `model/run.py`. The record of swapping the behavioural
blocks for transistors one group at a time: `docs/swaps.md` (written by `make swaps`). Design
failures met on the way, with cause and fix: `docs/failures/`.

## The logic: registers and start-up

Register port: two address bits, eight data bits, written on a rising `ref_in` edge with `reg_cs`
and `reg_we`. CTRL (0): nsel [1:0] (N = 10, 12, 14, 16), pw [3:2] (the pump window's code; a write
sets it to nsel unless pw_keep [6] is set), band_ovr [4], recal [5]. BAND (1): the override band and
dlsb; reads the band in use. STATUS (2): lock, lor, afc_err, search busy, sequencer state. LOCKCFG (3):
the lock count in reference periods. `docs/logic.md` has the whole map.

Start-up from `pgood`, in reference periods (waits with margin on what the block benches measured:
bias start-up 0.3 to 0.53 µs, vref's recovery about 1 µs): bias on; the ring after 0.72 µs; the band
search after 1.2 µs, vctrl held at VL, three reference periods a step when a race is clear (the
divider's release latency never biases a decision, it only lengthens a race), then the final
adjacent-band step at VH through the dummy LSB cell; the divider released, the helper enabled once
the divider has given edges (its detector has no power-up state); the sub-sampling loop when the
helper has been silent four periods; lock after LOCKCFG silent periods; the output gate last.
Standby keeps bias, vref, the codes and vctrl, stops the ring, and leaves with no band search.
Loss of reference is counted on the divided ring clock: lock falls, lor rises and the band code
freezes within four reference periods; on its return the IP relocks without a band search. The
measured times, by corner and N, are the model bench's (`coldstart_us`, `relock_us`, `lor_periods`:
the table below and the datasheet).

Plots (each names the run that made it in its title): the tuning curves of the 32 bands at tt,
`docs/plots/vco_tt.png` (`make vco-curves`, `make vco-plot`); the lock transient at tt (vctrl, and
each sampling edge's distance to the ring's zero crossing), `docs/plots/lock_tt.png` (`make plots`);
the phase noise by source at tt, `docs/plots/phase_noise_tt.png` (`make phase-noise`); the model's
cold start at tt (band code, vctrl, lock), `docs/plots/coldstart_tt.png` (`make coldstart-plot`).

## Results

Every row of the specification's locked table (`signoff/coreclk.limits.toml`). Source: extracted
layout = the ring stage, the band array and the isolation buffer by their extracted netlists, every
other block by its transistor schematic with junction areas and estimated wire loads, simulated in
ngspice; schematic = every block by its schematic; model = the real-number model around the real
logic, the loop's equations and the noise budget, with every block figure measured on the
transistors at the same corner. A figure names the run that made it.

### On the drawn blocks

No whole run of the sign-off on the drawn blocks has reached its end yet. The last one (`.ci/run` on a
clean clone of commit 32f3b27, 2026-12-19) passed the three drawn blocks' own configurations (SIGNOFF
PASS each, the layout fault caught) and measured the vco, gate and bias benches and the model bench at
ss_hot at every point; its model bench at tt and ff_cold and its loop bench at the three corners were
stopped at their time-outs (40 and 60 minutes; raised since), and one mismatch sample of the loop bench
stopped in its preset (mended since: the preset moves to the adjacent band). What was measured, by
that run or by a part run alone on its block figures (said in the source column):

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

The run below is the last whole sign-off run before the blocks were drawn (`.ci/run` on a clean clone
of commit 0ff89fb, 2026-12-19; 48 minutes for the rows, then the faults): SIGNOFF FAIL, every figure
on the schematics. At ss_hot and ff_cold its model bench stopped in the noise budget (fixed since), so
every model row reads "not measured" at those corners.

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

## Drawn blocks

The ring stage, the band array and the isolation buffer are drawn in Magic Tcl (`layout/NAME.tcl`,
`make layout`), each signed off on its own (`signoff/NAME.toml`: zero DRC errors in the kit's KLayout
deck and Magic's full rules, an LVS match, and its row on its extracted netlist). Every bench of
`signoff/coreclk.toml` simulates their extracted netlists (`make extracted`: Magic's capacitance
extraction, parallel fingers merged into one device with m). Areas and extracted wiring from each
block's own sign-off run:

<!-- AREAS: generated by docs/results.py from the drawn blocks' own sign-off runs (signoff run signoff/NAME.toml in .ci/run on a clean clone of commit 32f3b27, 2026-12-19); do not edit by hand -->
| drawn block | area (um2) | extracted wiring (fF) |
|---|---|---|
| ring_stage | 265.0 | 62.4 |
| band_array | 22854.5 | 4103.6 |
| isobuf | 1277.4 | 100.9 |
| ring (3 ring_stage + band_array, drawn cells' sum) | 23649.6 | |
<!-- /AREAS -->

Plots of the drawings: `docs/plots/layout_ring_stage.png`, `layout_band_array.png`, `layout_isobuf.png`.

Each drawn block's own row, extracted layout, at every corner and both temperature ends (the same
runs, each SIGNOFF PASS; ring_stage 6 runs in 118 s and its fault in 118 s, band_array 416 s, isobuf
256 s, the three side by side):

| configuration | row | limit | worst | every point |
|---|---|---|---|---|
| ring_stage | stage_speed | at least 70 % | 82.7 % (ss_hot, -40 C) | 82.7 to 87.7 % |
| band_array | band_current_overlap | at least 25 % | 55.4 % (ss_hot, 125 C) | 55.4 to 61.3 % |
| isobuf | iso_slope | at least 80 % | 92.0 % (ff_cold, -40 C) | 92.0 to 102.8 % |

The layout fault (`tests/faults/ring_stage_output_detour.patch`: both stage outputs drawn with a
100 um metal-2 detour, which DRC and LVS pass) is caught by stage_speed (59.0 to 63.5 %).

What the drawings cost the ring (vco bench; schematic: the whole run of commit 0ff89fb; extracted:
the whole run of commit 32f3b27, both `.ci/run` on a clean clone, 2026-12-19):

| corner, temperature | f_min MHz, schematic / extracted | f_max MHz, schematic / extracted | f_max kept | 800 MHz in band |
|---|---|---|---|---|
| tt, -40 C | 374.4 / 305.1 | 1433 / 1144 | 79.8 % | 11 / 17 |
| tt, 125 C | 342.4 / 285.5 | 1373 / 1110 | 80.9 % | 12 / 18 |
| ss_hot, -40 C | 318.5 / 256.4 | 1202 / 951.8 | 79.2 % | 15 / 24 |
| ss_hot, 125 C | 318.4 / 263.0 | 1181 / 949.9 | 80.4 % | 15 / 23 |
| ff_cold, -40 C | 435.4 / 358.4 | 1716 / 1381 | 80.5 % | 7 / 12 |
| ff_cold, 125 C | 378.4 / 316.9 | 1620 / 1315 | 81.2 % | 8 / 13 |

The three drawn stages alone keep 82.7 to 87.7 % of their schematic's speed (the stage bench, at the
800 MHz band's current); with the drawn band array and isolation buffer the whole ring keeps 79 to 81 %.
The bands were not moved: the schematic's range was laid out with room for this, and after it 500 MHz
still lies well above the lowest band (f_min 256 to 358 MHz) and 800 MHz below the top (f_max 950 MHz
at least, 19 % above), with 800 MHz now in the middle bands (12 to 24) where it sat in the lower ones
(7 to 15). The ring's gain at the lock point went from 138 to 223 MHz/V to 111 to 168 MHz/V; the model
bench takes it, and the detector's slope, from the extracted blocks at each corner.

## Tools

- `signoff` is the project's sign-off command, and a tool this project needs: `signoff run
  signoff/coreclk.toml` judges every row of the specification at every corner. Its last line is the
  verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed is listed
  in `signoff/pending`; it is not a sign-off.
- ngspice 45 (one thread a run), xschem (the leaves are netlisted at build time with the kit's
  xschemrc), the SKY130 kit under `$PDK_ROOT` (`sky130A`), Icarus Verilog 13 (`iverilog -g2012`: the
  model, the logic bench and the reset test), Yosys with `read_slang` built in (`make rtl`), Python 3
  with NumPy (matplotlib only for the plots), GNU make, Magic (the drawings and their extraction),
  Netgen and KLayout (the sign-off's LVS and DRC of the drawn blocks; the klayout module of
  `$PYTHON_EXE` renders the layout plots).

## Set-up and the two commands

On a fresh machine with the tools above on PATH and `PDK_ROOT` set, each of the two commands does
its own set-up (it installs NumPy with pip if Python lacks it, and netlists the leaves it needs):

    make loop      # the main job: netlists the leaves and runs the whole transistor loop, locked at
                   # N = 16 at the typical corner, printing freq_err_ppm, phase_pp_ps, power_mw, spur_dbc
    make test      # the project's tests (measurements, netlist checks, the benches' figures, the
                   # model's readers and measurements, the loop's equations, the budget, the logic's
                   # reset test)

`make help` lists the rest (`make vco`, `make model`, `make logic`, `make rtl`, `make reset-test`,
`make layout`, `make extracted`, `make signoff`, the plots). CI is `.ci/run`: it installs what it
uses, netlists every leaf, draws and extracts the drawn blocks, runs `make test`, runs `signoff run`
on each configuration in `signoff/` (the drawn blocks' side by side, then coreclk with every bench
run started at once), prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR.

Every bench runs its ngspice decks through `benches/runner.py`: one thread a run, never more runs at
once than the machine has cores (a lock file a core, shared by every bench run), the model and loop
benches at the corners first in the queue, a bench's independent decks side by side, and a deck that
this build tree has already simulated on the same inputs (its text, the content of every file it
includes, the vectors kept, ngspice's version) taken from `build/simcache` rather than run again: the
model and loop benches at a corner run the same block benches, and each is simulated once. CI starts
from an empty `build/simcache`. The noise budget's runs (model/budget.py) take the runner's slots but
are not kept.

## Layout of the repository

```
cells/NAME/NAME.sch, .sym   xschem leaves, hand-kept: each is edited in its .sch, its comment kept true
cells/ring.spice, core.spice  the SPICE levels above the leaves, with the estimated wire loads
layout/NAME.tcl             the drawn blocks (ring_stage, band_array, isobuf), one Magic Tcl script each
benches/                    command benches run by signoff: vco.py, pll.py (model and loop benches),
                            runner.py (the benches' ngspice runner),
                            blocks.py (the model's parameters), loop.py, gate.py, bias.py, logic.py,
                            and the drawn blocks' stage.py, bands.py, iso.py;
                            benches/logic/ the logic's SystemVerilog benches; benches/lib/ the drivers
benches/behavioural/        behavioural views of every block and the behavioural loop deck
rtl/                        the logic pll_ctrl (SystemVerilog), one module a file
model/                      the real-number model (*.sv), its scenarios (run.py), the loop's equations
                            (loop.py), the noise budget (budget.py)
measure/                    the measurements the benches compute, the netlist checks and the merge of
                            an extraction's parallel fingers; tests/ their tests; tests/faults/
                            the planted faults (patches applied to a copy)
mk/                         the parts' make targets
signoff/                    the configurations (coreclk and one a drawn block), the locked limits'
                            copies, pending
docs/                       architecture, failures, plots
```
