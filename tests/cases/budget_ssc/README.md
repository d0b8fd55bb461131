# DTC tables for the budget's spread-spectrum tests

Hand-made inputs of tests/test_budget.py (not from a simulation): the DTC's delay table as its block
bench writes it beside params.txt (`code,rise_s,fall_s`, the delay from the DTC's input 50 % crossing to
its output's, s). Written by a short script from closed-form rules:

- `dtc_linear.csv`: codes 0 to 1100, the falling edge 1 ns + code x 2.5 ps, the rising edge 20 ps later
  and 1 % steeper: both straight, so the INL over any span is zero.
- `dtc_bow_fall.csv`: the same rising edge as the falling one, the falling edge bowed by 4 B x (1 - x),
  B = 6 ps, x = (code - 16) / 1000 over the span at N = 16 (2.5 ns from code 16: codes 16 to 1016); a
  table that uses the rising edge sees no INL.
- `dtc_one_column.csv`: the one-delay form `code,delay_s` (both edges alike), straight, 2.5 ps a code.
- the rest are garbled on purpose (a wrong header, a value that is not a number, falling codes, a
  negative delay, a code that is not whole, one row, a table that does not reach the span), each must fail.
