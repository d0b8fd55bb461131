# model: the ring stayed at 0 Hz with a known band code

Seen: the preset loop (step_tb) wrote no sampling edge; the ring model reported running = 1, the
tuning table loaded and f_of(3, 0, 0.8 V) = 791 MHz, but its frequency stayed 0.

Cause: in Icarus 13, `$isunknown({band, dlsb})` inside a function returned 1 for a fully known
five-bit code, so the ring took its inputs as unknown and stopped.

Fix: the test for an unknown code is the reduction `(^{band, dlsb}) === 1'bx` (and the same for
ndiv in the divider), which any x or z bit makes x.
