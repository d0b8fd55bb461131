# Model parameter set at tt (interim)

`params.txt` and `tuning.csv` in the format that the block benches write (keys of the model's parameter
file). This set is an interim one, written by hand before the block benches' script measured one: it
is replaced by the measured set at tt when that lands. Where each figure comes from (all tt, 1.8 V,
27 C, schematic, first loop):

- tuning.csv, dlsb 0 at VL and VH: a vco-bench sweep (benches/vco.py `sweep`, no dummy-LSB steps) at tt
  run by the loop bench of commit d342131; the middle point of each code is the linear interpolation of
  its two ends (not measured). dlsb 1: taken as band m + 1 (the dummy cell's design intent, one unit of
  current), and for code 31 as the 30-to-31 step added to code 31 (not measured). Its slowest point is
  593 MHz: this ring does not reach 500 MHz at tt (the specification's range row was unmet there).
- vl, vh: the levels held in that sweep. kvco_800: band 3's span over the window in that sweep.
- det_amp, det_slope: the loop bench's head, 0.52 V/rad of ring phase at 800 MHz (sine assumed:
  amplitude 0.52 V, slope 0.52 x 2 pi f); the same amplitude taken at 500 MHz (not measured).
- det_delay: 176 ps (the loop bench's head, block benches at 800 MHz); det_offset: 0 (the review
  measured a pedestal of at most 1.5 mV).
- gm1, gm2: 20 uS (the pump's sheet); i_sat: 8 uA (the review: 6.2 to 8.4 uA); tau 1.02 ns, t_pul 0.4 ns
  (the pulser's sheet); rh, ch, r1, c1, c2: the architecture page's values.
- dz 1.58 ns, i_fll 10 uA: the review's item 2.
- t_vtsw 40 ns (the vtsw failure note: 32 to 42 ns to settle at VH); t_vref 1 us, t_bias 0.4 us (the
  review's item 7 gives 0.3 to 0.53 us); t_ring 2 ns (the ring starts within its first cycles once
  released); div_latency 4.64 ring periods (5.8 ns at 800 MHz, the swap-divider-latency note);
  leak_stby +4 mV/us (the review's item 6, at ff, 125 C: the worst corner's figure taken at tt).
