# The DTC and comparator at tt, for the model's spread-spectrum scenarios in the logic bench

Measured, not written by hand: the model bench's block benches (benches/blocks.py with `ssc=True`:
the dtc table deck of sim/dtc.py on the INL grid, and sim/ph_cmp.py) at tt, 1.8 V, 27 C, on the
schematic leaves of the DTC's first cut, in the whole `.ci/run` of commit 8759717 on a clean clone
(2026-12-22). Generated files: remake them with `signoff sim signoff/coreclk.toml model --corner tt`
and copy its `dtc.csv` and the five keys below from its `params.txt`; do not edit them by hand. The
DTC's cell has not changed since that commit (the later commits change its sheet's comments alone).

- `dtc.csv`: the delay of the rising edge (rise_s, the helper's PFD's) and of the falling edge (fall_s,
  the sampler's) at the 17 codes of the INL grid, 0 to 4095 every 256. The falling edge spans 3.90 to
  9.43 ns (5.53 ns); the rising edge steps by about 0.9 ns at each coarse seam (codes 1024, 2048, 3072)
  and moves some 0.28 ns across a segment: the first cut does not interpolate it (signoff/pending). The
  model interpolates linearly between rows.
- `params.txt`: the five keys the model requires with a DTC table: dtc_lsb, dtc_d0, dtc_codes (as the
  block benches derive them from the table: the falling edge's mean step over the range in use, its
  delay at code 0, the codes of that range), cmp_offset and cmp_t (ph_cmp's offset and decision time,
  nominal devices). model/run.py takes them from here when the main parameter file
  (tests/cases/model_params_tt/params.txt) lacks them, and writes the merged file into its run folder.

The model's table tests (tests/test_model_ssc.py) write their own linear and kinked tables, with known
answers; they read this table only to check that it parses and spans one wrap at N = 10 and N = 16.
