# Made-up limits for tests/test_sweep_model.py (not the specification's): the sweep must read them.
kind = "models"

[[spec]]
name = "cold_start"
figure = "model.coldstart_us"
max = 4.5
unit = "us"

[[spec]]
name = "relock"
figure = "model.relock_us"
max = 1.0
unit = "us"

[[spec]]
name = "other"
figure = "model.lor_periods"
max = 4
unit = "periods"
