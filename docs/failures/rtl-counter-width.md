# fll_ctl: a count that a wider parameter wrapped to zero

Seen: in a parameter sweep of the hand-over around the model (SILENT_N = 32), the hand-over came
right after the blanking, as if no silence were asked; FIGHT_N = 48 gave the same runs as 16.

Cause: the silence and fight counts were 5 bits wide, and `5'(SILENT_N)` turns 32 into 0 and
48 into 16. Nothing warned: the cast is explicit.

Fix: both counts are 6 bits (parameters up to 63), the silence count saturates at 63 and is
compared with `>=`.
