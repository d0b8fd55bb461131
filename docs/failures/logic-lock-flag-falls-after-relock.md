# Logic: the lock flag fell again within 100 periods of a relock

Seen: the logic bench (benches/logic.py, the committed tt set measured on the cells of commit 9ff78ca,
the helper at 40 uA) failed its loss-of-reference case: "lock fell within 100 reference periods of
rising", the relock 0.95 to 1.13 us after the reference's return. With a $display monitor or a VCD
dump added to the bench the same case passed, and another case failed: the outcome hung on the
simulator's order of events.

Causes, found by turning one path off at a time in copies of rtl/ (the fight's exit from S_LOCKED
off: the case passes; the slip watch's exit off: it still fails):
1. In S_LOCKED any helper pulse took the state back to S_SS (lock low). After the relock the
   sub-sampling loop held a lock point just outside the helper's dead zone (the design review's false
   lock), and the helper's pulses there, a fight, dropped the flag; the helper was then set aside and
   the flag rose again.
2. The model's helper detector could give a pulse of zero width where the clearing edge fell in the
   same time step as the dead zone's end; whether the logic's pulse catcher saw it depended on the
   order in which the simulator ran the two events.
3. The lock flag could rise before the sub-sampling loop had settled (16 silent periods, 0.32 us,
   against its 333 to 387 ns settling), while the loop's capture still moved the divided clock.

Fix: in S_LOCKED a fight sets the helper aside with lock kept, and the cycle-slip watch stands guard
(a slip takes the loop back to the helper); a lone helper pulse no longer drops lock; lock waits
SS_SETTLE = 25 periods after ss_en rose as well as LOCKCFG silent periods; the model's pfd_dz outputs
pass an inertial 1 ps, which drops zero-width pulses. The first fight before lock sets the helper
aside (RETRY_MAX = 0): a retry cost about 1 us of the cold start at tt, N = 10, and handed over to the
same lock point. After these the logic bench gives failures = 0 and the model at the measured tt set
coldstart_us = 4.97 (N = 12), relock_us = 0.839.
