# model: every N ran at N = 16

Seen: the first scenarios around the real logic locked at band 3 (800 MHz) for every N, and N = 10,
out of the tuning table's range (its slowest point 593 MHz), locked too; the events showed ndiv 3
throughout.

Cause: the benches wrote nsel in the first reference period after pgood, while the logic was still
in reset (its reset synchroniser releases every register two reference periods after pgood), so the
write was lost.

Fix: the write comes in the third reference period after pgood (model_tb and logic_tb), and the
logic bench reads CTRL back and checks nsel and ndiv in each cold-start case.
