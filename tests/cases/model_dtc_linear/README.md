# A linear stand-in DTC for the logic bench's run ssc_linear

Written by hand, not measured (dtc.csv by a two-line Python expression: each row `code, d0 + code x LSB`
on both edges). It judges the logic's spread-spectrum behaviours apart from the DTC's own flaws: the
logic bench (benches/logic.py) runs its SSC cases on it as the run ssc_linear, beside the runs int and
ssc on the DTC's first cut as measured (tests/cases/model_dtc_tt), where the first cut's steps, INL and
3.9 ns delay fail some cases (the bench's listed misses, signoff/pending).

- `dtc.csv`: delay = d0 + code x LSB on the rising and the falling edge alike, d0 = 0.5 ns (the delay
  the logic was first developed on), LSB = 1.35 ps (the logic's design LSB, LSB_NOM_FS in rtl/ssc.sv:
  the first cut's 5.53 ns over 4095 codes at tt), codes 0 to 4095 (5.53 ns of range), a row every 64
  codes and the last code. The model interpolates between rows, so the table is exact.
- `params.txt`: the five keys the model requires with a DTC table: this table's slope, delay at code 0
  and code count; a comparator with no offset; ph_cmp's decision time at tt as measured
  (tests/cases/model_dtc_tt/params.txt).
