# coreclk

coreclk is a 500 to 800 MHz core-clock PLL for a many-core accelerator on SKY130, at transistor level.
It takes a 50 MHz reference and multiplies it by N = 10, 12, 14 or 16. The loop is a dual-path
sub-sampling PLL: a sampler takes the ring oscillator's differential waveform at each reference edge,
and two sub-sampling charge pumps turn the held sample into current, one directly and one through an
RC high-pass, which adds a zero and a pole that widen the bandwidth while the phase margin holds.
A frequency-locked helper loop with a dead zone brings the ring near lock and then falls silent.
It runs from 1.8 V ± 5 % over −40 to 125 °C. The cores it clocks sleep often, so it keeps its codes in
standby and relocks without a band search.

What is built now is the analog loop: every analog block as a first-cut transistor schematic (xschem
leaves in `cells/`), the hand-written SPICE levels above them (`cells/ring.spice`, `cells/core.spice`),
a behavioural view of each block (`benches/behavioural/`), the vco bench and the closed-loop bench.
The logic, the real-number model, the noise budget, the layouts, the four faults and the datasheet are
not built yet; `signoff/pending` lists every row and part of the specification that is unmet or unbuilt.

## Block diagram

```
ref_in - refbuf -+- pulser - smp/smpb -> sampler <- isobuf <-+- ring (3 x ring_stage + band_array)
                 |           pul/pulb     | vsp/vsn          |       ^ vctrl         ^ band4..0, dlsb
                 |              |         +------> sscp1 --+ |       |               |
                 |              +---------+--> hpf > sscp2 -+-+--> lpf (vctrl) <- fll_cp <- pfd_dz <- ref, fb
                 |                                          | |      ^ vtsw <- vref (VL, VH)
                 |                                          | +- ringbuf -+- div2 - divn -> fb
                 |                                          |             +- clkgate - outbuf -> clk_out
                 +------------------------------------------+--> pll_ctrl (SystemVerilog, not built yet)
bias -> ib1 (sscp1), ib2 (sscp2), ib3 (fll_cp); bias_en drops them in standby
```

Interfaces and first-cut targets of each block: `docs/architecture.md`. The loop's numbers and where
they come from: the heads of `benches/behavioural/loop.sp` and `benches/loop.py`, and
`model/loop_design.py`. The record of swapping the behavioural blocks for transistors one group at a
time: `docs/swaps.md` (written by `make swaps`). Design failures met on the way, with cause and fix:
`docs/failures/`.

Plots (each names the run that made it in its title; `make plots` writes them from a loop run):
the tuning curves of the 32 bands at tt, `docs/plots/vco_tt.png`, and the lock transient at tt
(vctrl, and each sampling edge's distance to the ring's zero crossing), `docs/plots/lock_tt.png`.

## Results

Every row of the specification's locked table (`signoff/coreclk.limits.toml`). Source: schematic =
transistor schematics with junction areas and estimated wire loads, simulated in ngspice; nothing
here is from an extracted layout or from the model yet. A figure names the run that made it.

RESULTS_TABLE

## Tools

- `signoff` is the project's sign-off command, and a tool this project needs: `signoff run
  signoff/coreclk.toml` judges every row of the specification at every corner. Its last line is the
  verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed is listed
  in `signoff/pending`; it is not a sign-off.
- ngspice 45 (one thread a run), xschem (the leaves are netlisted at build time with the kit's
  xschemrc), the SKY130 kit under `$PDK_ROOT` (`sky130A`), Python 3 with NumPy (matplotlib only for
  `make plots`), GNU make.

## Set-up and the two commands

On a fresh machine with the tools above on PATH and `PDK_ROOT` set, each of the two commands does
its own set-up (it installs NumPy with pip if Python lacks it, and netlists the leaves it needs):

    make loop      # the main job: netlists the leaves and runs the whole transistor loop, locked at
                   # N = 16 at the typical corner, printing freq_err_ppm, phase_pp_ps, power_mw, spur_dbc
    make test      # the project's tests (measurements, netlist checks, the vco bench's figures)

`make help` lists the rest (`make vco`, `make behavioural`, `make signoff`, `make plots`). CI is
`.ci/run`: it installs what it uses, netlists every leaf, runs `make test`, runs `signoff run` on each
configuration in `signoff/`, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR.

## Layout of the repository

```
cells/NAME/NAME.sch, .sym   xschem leaves (cells/gen/ holds the generators that wrote some of them)
cells/ring.spice, core.spice  the SPICE levels above the leaves, with the estimated wire loads
benches/vco.py, loop.py     command benches run by signoff; benches/lib/ the bench's drivers
benches/behavioural/        behavioural views of every block and the behavioural loop deck
measure/                    the measurements the benches compute; tests/ their tests
model/loop_design.py        the loop's first-cut numbers (a design calculation, not the model)
signoff/                    the configuration, the locked limits' copy, pending
docs/                       architecture, failures, plots
```
