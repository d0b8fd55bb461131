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
hand-written SPICE levels above them (`cells/ring.spice`, `cells/core.spice`), the logic `pll_ctrl`
in synthesisable SystemVerilog (`rtl/`), a real-number SystemVerilog model of every analog block
around the real logic (`model/*.sv`, Icarus), the loop's linear equations (`model/loop.py`), the
noise budget (`model/budget.py`), the block benches that measure the model's parameters on the
transistors at each corner (`benches/blocks.py`), and the benches of the specification: vco, model,
loop, gate, bias and logic. Not built yet: the layouts of the ring stage, the band array and the
isolation buffer, the extracted loop, the logic's placed-and-routed flow and the layout fault;
`signoff/pending` lists every row and part of the specification that is unmet or unbuilt, with its
reason. A first draft of the datasheet is `docs/datasheet.md`.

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

Every row of the specification's locked table (`signoff/coreclk.limits.toml`). Source: schematic =
transistor schematics with junction areas and estimated wire loads, simulated in ngspice; model =
the real-number model around the real logic, the loop's equations and the noise budget, with every
block figure measured on the transistor schematics at the same corner; nothing here is from an
extracted layout yet. A figure names the run that made it.

<!-- RESULTS: generated by docs/results.py from signoff run signoff/coreclk.toml (.ci/run, clean clone of commit e62a2f1), 2026-12-19; do not edit by hand -->
| row | limit | figure (worst) | where | source | state |
|---|---|---|---|---|---|
| range_low | at most 500 MHz | 779.4 MHz | ff_cold temp=125 | vco bench, schematic | unmet, pending: the slowest band at VL runs at 525 MHz (tt, -40 C) to 779 MHz (ff, 125 C) on the schematic; only ss at -40 C reaches 407 MHz. The first-cut ring's base current and band weights were chosen for the typical point, and the ring is not laid out or extracted yet |
| range_high | at least 800 MHz | 1131 MHz | ss_hot temp=-40 | vco bench, schematic | met |
| band_overlap | at least 25 % | -13.7 % | ss_hot temp=-40 | vco bench, schematic | unmet, pending: at ss, 1.71 V, -40 C the band code is not monotonic at its carries: 15 to 16 leaves a gap (overlap -13.7 %), 11 to 12 does not step, 19 to 20 and 27 to 28 step down; the first-cut band array's switched weights do not hold their binary ratio at the slow, cold point (the other five points: 39.5 % or more) |
| band_overlap_mismatch | at least 25 % | 42.64 % | tt sample 4 | vco bench, schematic | met |
| bandwidth_low | at least 2 MHz | not measured |  | model bench | unmet, pending: the model bench (block measurements, real-number model, budget) is not built yet |
| bandwidth_high | at most 5 MHz | not measured |  | model bench | unmet, pending: the model bench (block measurements, real-number model, budget) is not built yet |
| phase_margin | at least 55 deg | not measured |  | model bench | unmet, pending: the model bench (block measurements, real-number model, budget) is not built yet |
| jitter | at most 12 ps | not measured |  | model bench | unmet, pending: the noise budget and the model bench are not built yet |
| cold_start | at most 5 us | not measured |  | model bench | unmet, pending: the model bench and the logic (sequencer, band search) are not built yet |
| relock | at most 1.5 us | not measured |  | model bench | unmet, pending: the model bench and the logic (standby) are not built yet |
| ref_spur | at most -35 dBc | -66.04 dBc | tt | loop bench, schematic | met |
| ref_spur_mismatch | at most -35 dBc | -34.45 dBc | tt sample 2 | loop bench, schematic | unmet, pending: under mismatch (3 samples at tt) the loop bench does not lock (1234 to 1721 ppm) and the spur reads -35.3 to -34.5 dBc. In all three the operating point left the helper's detector with fll_dn set (fll_en is held high from the start, and the detector has no power-up reset): a 27 ns dn pulse before the first edges threw vctrl down by about 0.2 V, the ring slipped, and the loop sat with the divided clock about 3 ns from the reference, outside the dead zone, the helper's pump and the sub-sampling pumps working against each other. The sequencer that holds fll_en low until the divider runs, and the band search that the row asks for, are the logic's, not built yet |
| no_runt | at least 45 % | not measured |  | gate bench | unmet, pending: the gate bench (clkgate and outbuf under swept enable phases) is not built yet |
| power | at most 14 mW | 4.248 mW | tt | loop bench, schematic | met |
| lor_drop | at most 4 periods | not measured |  | model bench | unmet, pending: the model bench and the logic (lock and loss-of-reference detection) are not built yet |
| lor_freeze | at most 0 changes | not measured |  | model bench | unmet, pending: the model bench and the logic (lock and loss-of-reference detection) are not built yet |
| standby_skips_search | at most 0 steps | not measured |  | model bench | unmet, pending: the model bench and the logic (standby) are not built yet |
| out_of_range_error | at least 1 flag | not measured |  | model bench | unmet, pending: the model bench and the logic (band search with its error) are not built yet |
| out_of_range_no_lock | at most 0 locks | not measured |  | model bench | unmet, pending: the model bench and the logic (band search with its error) are not built yet |
| lock_typical_freq | at most 50 ppm | 4.062 ppm | tt | loop bench, schematic | met |
| lock_typical_phase | at most 10 ps | 1.941 ps | tt | loop bench, schematic | met |
| lock_freq | at most 50 ppm | 12.45 ppm | ss_hot | loop bench, schematic | met |
| lock_phase | at most 10 ps | 4.576 ps | ss_hot | loop bench, schematic | met |
| agree_settling | at most 20 % | not measured |  | loop bench | unmet, pending: the model and its phase-step comparison with the transistor loop are not built yet |
| agree_overshoot | at most 20 % | not measured |  | loop bench | unmet, pending: the model and its phase-step comparison with the transistor loop are not built yet |
| logic_bench | at most 0 failures | not measured |  | logic bench | unmet, pending: the logic (rtl/) and its self-checking bench are not built yet |
| logic_reset | at most 0 outputs | not measured |  | logic bench | unmet, pending: the logic (rtl/) and its Icarus reset test are not built yet |
| flow_routed | at most 0 violations | not measured |  | flow | unmet, pending: the logic and its stock OpenROAD flow script are not built yet |
| flow_setup | at least 0 ns | not measured |  | flow | unmet, pending: the logic and its stock OpenROAD flow script are not built yet |
| flow_hold | at least 0 ns | not measured |  | flow | unmet, pending: the logic and its stock OpenROAD flow script are not built yet |
| jitter_stretch | at most 9 ps | not measured |  | model bench | stretch, gates nothing: not measured |
| standby_current | at most 50 uA | not measured |  | bias bench | stretch, gates nothing: not measured |
<!-- /RESULTS -->

## Tools

- `signoff` is the project's sign-off command, and a tool this project needs: `signoff run
  signoff/coreclk.toml` judges every row of the specification at every corner. Its last line is the
  verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed is listed
  in `signoff/pending`; it is not a sign-off.
- ngspice 45 (one thread a run), xschem (the leaves are netlisted at build time with the kit's
  xschemrc), the SKY130 kit under `$PDK_ROOT` (`sky130A`), Icarus Verilog 13 (`iverilog -g2012`: the
  model, the logic bench and the reset test), Yosys with `read_slang` built in (`make rtl`), Python 3
  with NumPy (matplotlib only for the plots), GNU make.

## Set-up and the two commands

On a fresh machine with the tools above on PATH and `PDK_ROOT` set, each of the two commands does
its own set-up (it installs NumPy with pip if Python lacks it, and netlists the leaves it needs):

    make loop      # the main job: netlists the leaves and runs the whole transistor loop, locked at
                   # N = 16 at the typical corner, printing freq_err_ppm, phase_pp_ps, power_mw, spur_dbc
    make test      # the project's tests (measurements, netlist checks, the benches' figures, the
                   # model's readers and measurements, the loop's equations, the budget, the logic's
                   # reset test)

`make help` lists the rest (`make vco`, `make model`, `make logic`, `make rtl`, `make reset-test`,
`make signoff`, the plots). CI is
`.ci/run`: it installs what it uses, netlists every leaf, runs `make test`, runs `signoff run` on each
configuration in `signoff/`, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR.

## Layout of the repository

```
cells/NAME/NAME.sch, .sym   xschem leaves, hand-kept: each is edited in its .sch, its comment kept true
cells/ring.spice, core.spice  the SPICE levels above the leaves, with the estimated wire loads
benches/                    command benches run by signoff: vco.py, pll.py (model and loop benches),
                            blocks.py (the model's parameters), loop.py, gate.py, bias.py, logic.py;
                            benches/logic/ the logic's SystemVerilog benches; benches/lib/ the drivers
benches/behavioural/        behavioural views of every block and the behavioural loop deck
rtl/                        the logic pll_ctrl (SystemVerilog), one module a file
model/                      the real-number model (*.sv), its scenarios (run.py), the loop's equations
                            (loop.py), the noise budget (budget.py)
measure/                    the measurements the benches compute; tests/ their tests; tests/faults/
                            the planted faults (patches applied to a copy)
mk/                         the parts' make targets
signoff/                    the configuration, the locked limits' copy, pending
docs/                       architecture, failures, plots
```
