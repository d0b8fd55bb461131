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
benches stage, bands and iso, and the logic through the kit's stock OpenROAD flow (`flow/`, the flow
bench). `signoff/pending` lists every row and part of the specification that is unmet or unbuilt,
with its reason. The datasheet is `docs/datasheet.md`; the longer sweeps' results are in
`docs/sweeps/`.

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

### The whole run of commit cf0aa6b

The table is the whole sign-off run of `.ci/run` on a clean clone of commit cf0aa6b (2026-12-20):
every figure of it from that run, on the drawn blocks' extracted netlists, with the logic's flow
bench in. Its verdict was SIGNOFF FAIL, for one cause that was not a pending row: at tt the loop's
freq_err_ppm was 0.0036 ppm (1.4 fs of phase drift over the 400 ns lock window), which the sign-off
took for a figure printed in another unit and failed lock_typical_freq on (its own message: "it
seems not to be printed in ppm"). The figure is in ppm; the loop bench now says so to the sign-off
(`as_printed`, commit 994e0ac), and the table reads it as met. Every other failed item was a
pending row: jitter, cold_start, agree_settling and agree_overshoot. The three drawn blocks' own
configurations passed (SIGNOFF PASS each, the layout fault caught). The faults check caught all three of coreclk's faults (lpf_long_resistor, gate_latch_phase and logic_lor_on_ref). Times: build and
tests 71 s, the drawn blocks' configurations side by side 321 s, the coreclk spec check 4108 s (its
longest path the loop bench at ff_cold: block benches 1145 s, band search 18 s, presets 393 s,
closed loop 2524 s), the faults check 997 s, 5498 s in all: over the 30 minutes that CI aims at
(docs/failures/ci-over-its-time.md says why, and what would move it).

The landing CI of the commit after it did not finish within its 7200 s (its spec check took 5654 s
there). The whole run of `.ci/run` on a clean clone of commit a6ef7c7 (2026-12-20), with the drawn
blocks' configurations beside coreclk's and the runner's order of this commit: exit 0 in 6770 s,
coreclk SIGNOFF OPEN on the four pending rows alone (every fault caught), the drawn blocks SIGNOFF
PASS each, and every one of the table's 84 figures the same as in the run of cf0aa6b, with
lock_typical_freq met at tt (0.0036 ppm). Spec check 5279 s, faults check 1352 s; the closed loops
ran some 45 % slower than in the run of cf0aa6b, and the machine's own speed moved by about a quarter
during the day (docs/failures/ci-over-its-time.md).

<!-- RESULTS: generated by docs/results.py from signoff run signoff/coreclk.toml (.ci/run, clean clone of commit cf0aa6b), 2026-12-20; do not edit by hand -->
| row | limit | figure (worst) | where | source | state |
|---|---|---|---|---|---|
| range_low | at most 500 MHz | 358.4 MHz | ff_cold temp=-40 | vco bench, extracted layout of the drawn blocks, schematic of the rest | met |
| range_high | at least 800 MHz | 949.9 MHz | ss_hot temp=125 | vco bench, extracted layout of the drawn blocks, schematic of the rest | met |
| band_overlap | at least 25 % | 54.32 % | ss_hot temp=125 | vco bench, extracted layout of the drawn blocks, schematic of the rest | met |
| band_overlap_mismatch | at least 25 % | 34.16 % | tt sample 2 | vco bench, extracted layout of the drawn blocks, schematic of the rest | met |
| bandwidth_low | at least 2 MHz | 2.299 MHz | ff_cold | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| bandwidth_high | at most 5 MHz | 3.332 MHz | tt | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| phase_margin | at least 55 deg | 61.91 deg | ff_cold | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| jitter | at most 12 ps | 19.3 ps | ff_cold | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | unmet, pending: a budget estimate from simulated sensitivities and device noise (model/budget.py on the block figures measured at each corner), on the drawn blocks' extracted netlists, the whole run of commit cf0aa6b (.ci/run on a clean clone, 2026-12-20): 16.9 ps rms at tt, 17.7 ps at ss_hot, 19.3 ps at ff_cold (the worst; the same to three digits in the whole run of commit 48c9a33) against 12 ps, the ring 99.9 % of it (on the schematics 17.3, 18.4 and 19.5 ps). Attempts recorded in docs/failures/: budget-ring-bias-line-flicker (the source found: the band array's output diodes), noise-scaled-starve-devices-unstarve-the-ring (starve devices twice as wide and long: the ring left starvation), noise-longer-starve-devices (28.4 ps and a ring 17 to 20 % too fast), noise-band-array-eight-slices (the band array in 8 slices, kept: 34.8 to 13.8 ps at tt on the budget's first tuning table), noise-sixteen-slices-unmeasurable-vsp (16 slices screened at 10.96 ps, not built) |
| cold_start | at most 5 us | 5.93 us | ss_hot | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | unmet, pending: the model on the drawn blocks' extracted block figures, the whole run of commit cf0aa6b (.ci/run on a clean clone, 2026-12-20): 4.87 us at tt, 5.93 us at ss_hot and 5.17 us at ff_cold (N = 16 the worst there) against 5 us, as in the whole run of 48c9a33; over 8 reference phases (make sweep-model, docs/sweeps/model.md) up to 4.92 us at tt, 6.28 us at ss_hot and 5.28 us at ff_cold. Three attempts in docs/failures/cold-start-over-5us-at-ss-hot.md (the first logic and helper: 6.1 to 6.9 us at tt; the helper at 40 uA: 4.2 to 5.3 us at tt; the first fight setting the helper aside: 4.7 us at tt, 5.7 us at ss_hot, schematic); the vtsw settling with the larger filter (docs/failures/vtsw-slow-with-the-larger-filter.md, docs/failures/afc-search-below-vl.md) and the fixed waits are what is left |
| relock | at most 1.5 us | 0.859 us | tt | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| ref_spur | at most -35 dBc | -58.68 dBc | ff_cold | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| ref_spur_mismatch | at most -35 dBc | -63.93 dBc | tt sample 1 | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| no_runt | at least 45 % | 48.48 % | ff_cold | gate bench, schematic | met |
| power | at most 14 mW | 6.775 mW | tt | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| lor_drop | at most 4 periods | 2.921 periods | ss_hot | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| lor_freeze | at most 0 changes | 0 changes | tt | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| standby_skips_search | at most 0 steps | 0 steps | tt | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| out_of_range_error | at least 1 flag | 1 flag | tt | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| out_of_range_no_lock | at most 0 locks | 0 locks | tt | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | met |
| lock_typical_freq | at most 50 ppm | not measured |  | loop bench | UNMET |
| lock_typical_phase | at most 10 ps | 0.7731 ps | tt | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| lock_freq | at most 50 ppm | 22.35 ppm | ff_cold | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| lock_phase | at most 10 ps | 8.652 ps | ff_cold | loop bench, extracted layout of the drawn blocks, schematic of the rest | met |
| agree_settling | at most 20 % | not measured |  | loop bench | unmet, pending: the 30 ps reference phase step on the drawn blocks' extracted netlists, the whole run of commit cf0aa6b (.ci/run on a clean clone, 2026-12-20): at ff_cold 374.7 ns to 2 % on the transistors against 673.6 ns in the model on the same block figures, 79.8 % apart (88 % in the whole run of 48c9a33); at tt the transistor step was not measured (its record's last 3 periods spread over 3.29 % of the step, more than the 2 % band: in the run of 48c9a33, 323 ns against 792 ns, 145 % apart); at ss_hot not measured (the phase error still moved 1.08 ps over the 5 periods before the step). The loop's sampled equations on the same block figures give the model's step within 1 % (788 ns / 14.3 % at tt over 75 periods after the step); over the transistor run's 25 periods the model gives 403 ns / 4.37 % at tt and does not settle at ff_cold and ss_hot: the two records differ in length and the loop has a slow tail (docs/failures/agreement-step-record-length.md). Earlier attempts: docs/failures/loop-bench-*.md (on the first-cut filter and pump window the two agreed within 0.4 % and 0.9 %) |
| agree_overshoot | at most 20 % | not measured |  | loop bench | unmet, pending: the same step, the whole run of commit cf0aa6b (.ci/run on a clean clone, 2026-12-20): overshoot 7.05 % on the transistors against 18.27 % in the model at ff_cold, 159 % apart; at tt and ss_hot not measured (see agree_settling; in the run of 48c9a33, 3.14 % against 14.5 % at tt, 360 % apart); over the transistor run's 25 periods the model's overshoot at tt is 4.37 % (docs/failures/agreement-step-record-length.md) |
| logic_bench | at most 0 failures | 0 failures | tt | logic bench (the logic around the model, committed parameter set), configured | met |
| logic_reset | at most 0 outputs | 0 outputs | tt | logic bench (the logic around the model, committed parameter set), configured | met |
| flow_routed | at most 0 violations | 0 violations | tt | flow bench (the logic through the kit's stock OpenROAD flow, routed, slow and fast corners), configured | met |
| flow_setup | at least 0 ns | 0.9605 ns | tt | flow bench (the logic through the kit's stock OpenROAD flow, routed, slow and fast corners), configured | met |
| flow_hold | at least 0 ns | 0.0923 ns | tt | flow bench (the logic through the kit's stock OpenROAD flow, routed, slow and fast corners), configured | met |
| jitter_stretch | at most 9 ps | 19.3 ps | ff_cold | model bench (real-number model, loop equations and budget on block figures measured on the extracted layout of the drawn blocks, schematic of the rest) | stretch, gates nothing: unmet |
| standby_current | at most 50 uA | 283.9 uA | ss_hot | bias bench, extracted layout of the drawn blocks, schematic of the rest | stretch, gates nothing: unmet |
<!-- /RESULTS -->

A row reads "not measured" where the sign-off judged it so: a row with a run that printed no figure,
or whose figure the sign-off refused, has no figure in the run's values. lock_typical_freq: the loop
bench at tt printed freq_err_ppm = 0.00363921, under its bar of 50 ppm, which the sign-off refused as
a figure in another unit (above; mended in 994e0ac). agree_settling and agree_overshoot: the loop
bench printed the step's figures at ff_cold only (79.8 % and 159 %): at tt the transistor record's
last periods still spread over 3.29 % of the step, at ss_hot the phase still moved before the step
(their pending rows give the figures and the analysis).

## Drawn blocks

The ring stage, the band array and the isolation buffer are drawn in Magic Tcl (`layout/NAME.tcl`,
`make layout`), each signed off on its own (`signoff/NAME.toml`: zero DRC errors in the kit's KLayout
deck and Magic's full rules, an LVS match, and its row on its extracted netlist). Every bench of
`signoff/coreclk.toml` simulates their extracted netlists (`make extracted`: Magic's capacitance
extraction, parallel fingers merged into one device with m). Areas and extracted wiring from each
block's own sign-off run:

<!-- AREAS: generated by docs/results.py from signoff run signoff/coreclk.toml (.ci/run, clean clone of commit cf0aa6b), 2026-12-20; do not edit by hand -->
| drawn block | area (um2) | extracted wiring (fF) |
|---|---|---|
| ring_stage | 265.0 | 62.4 |
| band_array | 22854.5 | 4103.6 |
| isobuf | 1277.4 | 100.9 |
| ring (3 ring_stage + band_array, drawn cells' sum) | 23649.6 | |

| routed logic (pll_ctrl, stock OpenROAD flow, sky130hd) | figure |
|---|---|
| standard-cell area, tap cells included, fill not (um2) | 14222.4 |
| cells, tap cells included, fill not | 1708 |
| die area (um2) | 34117.8 |
| detailed-route violations | 0 |
| worst setup slack, slow and fast corners, 5 % derate (ns) | 0.961 |
| worst hold slack, slow and fast corners, 5 % derate (ns) | 0.092 |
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
the whole run of commit 48c9a33, whose vco figures are those of the earlier run of 32f3b27 to every
printed digit; each `.ci/run` on a clean clone, 2026-12-19):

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
  `$PYTHON_EXE` renders the layout plots), and the kit's stock OpenROAD flow (OpenROAD-flow-scripts,
  its Makefile in `$FLOW_HOME`, platform sky130hd; `openroad` on PATH) for the logic: `flow/run.sh`
  gives it `flow/config.mk` and the constraints `flow/constraint.sdc`, and uses none of its own
  scripts but two short hooks (`flow/post_cts.tcl`, `flow/corners.tcl`). Its `make lvs` fails as
  installed and is not used.

## Set-up and the two commands

On a fresh machine with the tools above on PATH and `PDK_ROOT` set, each of the two commands does
its own set-up (it installs NumPy with pip if Python lacks it, and netlists the leaves it needs):

    make loop      # the main job: netlists the leaves and runs the whole transistor loop, locked at
                   # N = 16 at the typical corner, printing freq_err_ppm, phase_pp_ps, power_mw, spur_dbc
    make test      # the project's tests (measurements, netlist checks, the benches' figures, the
                   # model's readers and measurements, the loop's equations, the budget, the logic's
                   # reset test)

`make help` lists the rest (`make vco`, `make model`, `make logic`, `make rtl`, `make reset-test`,
`make layout`, `make extracted`, `make flow`, `make signoff`, the sweeps `make sweep-n`,
`make sweep-mismatch` and `make sweep-model`, the plots). CI is `.ci/run`: it installs what it
uses, netlists every leaf, draws and extracts the drawn blocks, runs `make test`, runs `signoff run`
on each configuration in `signoff/` (the drawn blocks' and coreclk's side by side, coreclk with
every bench run started at once), prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR.

Every bench runs its ngspice decks through `benches/runner.py`: one thread a run, never more runs at
once than the machine has cores (a lock file a core, shared by every bench run), the model and loop
benches at the corners first in the queue (the decks on their own longest path, the tuning runs, the
800 MHz chain of the block benches, the loop's presets and closed loop, a step before their other
decks), then the loop's mismatch samples, the vco, gate and bias benches, and last the drawn blocks'
benches, a bench's independent decks side by side, and a deck that
this build tree has already simulated on the same inputs (its statements and those of the files it
includes, the subcircuits that it reaches, the vectors kept, ngspice's version) taken from
`build/simcache` rather than run again: the model and loop benches at a corner run the same block
benches, and each is simulated once; under a fault, only the decks that reach the changed cell run
again. CI starts
from an empty `build/simcache`. The noise budget's runs (model/budget.py) take the runner's slots but
are not kept.

## Longer sweeps

CI leaves them out; each is a make target whose record is committed in `docs/sweeps/`, generated
from its runs' own logs, failures and cases not run included:

- `make sweep-model`: the model's cold start, relock and invariants at tt, ss_hot and ff_cold, every
  N, 8 reference phases and standbys of 0.5, 5 and 20 us (288 cases, `docs/sweeps/model.md`).
- `make sweep-n`: the whole transistor loop at tt at N = 10, 12, 14 and 16 from the band that the
  logic's search picks (`docs/sweeps/n.md`).
- `make sweep-mismatch`: 30 fixed-seed mismatch samples at tt of the band overlap and of the locked
  loop's spur and lock (`docs/sweeps/mismatch.md`; its recorded run was stopped at the session's
  time, and the samples that did not finish read "not run").

## Layout of the repository

```
cells/NAME/NAME.sch, .sym   xschem leaves, hand-kept: each is edited in its .sch, its comment kept true
cells/ring.spice, core.spice  the SPICE levels above the leaves, with the estimated wire loads
layout/NAME.tcl             the drawn blocks (ring_stage, band_array, isobuf), one Magic Tcl script each
benches/                    command benches run by signoff: vco.py, pll.py (model and loop benches),
                            runner.py (the benches' ngspice runner),
                            blocks.py (the model's parameters), loop.py, gate.py, bias.py, logic.py, flow.py,
                            and the drawn blocks' stage.py, bands.py, iso.py;
                            benches/logic/ the logic's SystemVerilog benches; benches/lib/ the drivers
benches/behavioural/        behavioural views of every block and the behavioural loop deck
rtl/                        the logic pll_ctrl (SystemVerilog), one module a file
flow/                       the logic through the kit's stock OpenROAD flow: run.sh, config.mk,
                            constraint.sdc, and the hooks post_cts.tcl and corners.tcl
model/                      the real-number model (*.sv), its scenarios (run.py), the loop's equations
                            (loop.py), the noise budget (budget.py)
measure/                    the measurements the benches compute, the netlist checks and the merge of
                            an extraction's parallel fingers; tests/ their tests; tests/faults/
                            the planted faults (patches applied to a copy)
mk/                         the parts' make targets
signoff/                    the configurations (coreclk and one a drawn block), the locked limits'
                            copies, pending
docs/                       the datasheet, architecture, logic, failures, sweeps (the longer sweeps'
                            tables), plots
```
