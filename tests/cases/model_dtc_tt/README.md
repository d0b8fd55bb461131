# A provisional DTC and comparator for the model's spread-spectrum scenarios

A stand-in, written by hand, not measured: no DTC or ph_cmp circuit exists yet. It serves the model's
SSC scenarios (`python3 model/run.py --dtc tests/cases/model_dtc_tt/dtc.csv`) and their tests until the
dtc and ph_cmp block benches write the real figures; then it is to be replaced by their dtc.csv and their
params.txt keys at each corner.

- `dtc.csv`: a linear DTC, delay = d0 + code x LSB on both edges, d0 = 0.5 ns, LSB = 2.4 ps (the
  architecture study's tt estimate for a 48-tap coarse line with a 6-bit fine stage), codes 0 to 4095
  (9.83 ns of range), a row every 64 codes and the last code. The model interpolates between rows, so a
  linear table is exact.
- `params.txt`: the five keys the model requires with a DTC table (dtc_lsb, dtc_d0, dtc_codes: this
  table's slope, delay at code 0 and code count; cmp_offset = 0 V, a comparator with no offset; cmp_t =
  0.3 ns, its decision time, a round figure inside the interface's 2 ns). model/run.py takes them from
  here when the main parameter file (tests/cases/model_params_tt/params.txt) lacks them, and writes the
  merged file into its run folder.
