# logic bench: a lock flag with the ring 2 % off its target

Seen: the logic bench of commit 48b70e3, with the block benches' measured tt set (the run of
benches/blocks.py at tt before it was committed) and seed 7: after the loss-of-reference case had
relocked, lock fell, and 0.9 us later rose again with fll_en low while the ring ran at 816 to 819 MHz
against 800 MHz (the check lock_freq failed three periods in a row, until the next case's register
write restarted the loop).

Cause (from the logic's own description, rtl/seq.sv and rtl/lockdet.sv, not changed here): after a
short loss of reference the logic relocks on the kept vctrl and sets the helper aside when it fights
the sub-sampling loop; the lock flag counts periods in which the helper is silent, which a helper
that is off always is. The sub-sampling loop alone holds no frequency (it cannot tell N f_ref from
its neighbours), so nothing stopped the flag.

Fix: in the logic (reported, not made here): a lock flag only while the helper is armed and silent,
or a frequency check of fb against ref before the flag. The logic bench now also requires the lock
after the standby and loss-of-reference relocks to hold for 100 reference periods, and the check
lock_freq watches every period in which lock is high.
