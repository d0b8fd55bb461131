# The phase step at ff_cold: a 30 or 60 ps step was decided by the pair's own scatter

Seen: with the step's pair at every corner, ff_cold's transistor step was not measured. In a run of
`make agree` on commit 5f6a4a4 (30 ps) its response stood at 1.025 of the step at the end of its
41-period record; in `make loop CORNER=ff_cold` on the tree of commit 34f61ee (60 ps, the same
record) at 1.009, its last three periods outside the 2 % band. The response had settled onto its
final value about as the model had (the model's 2 % settling 597 ns there); it then wandered about
it by up to +-1.7 ps, period to period.

Cause: the held and the stepped runs are one run before the step, and after it their per-period
difference carries about +-1 to 2 ps at ff_cold that is not the loop's smooth answer, whatever the
step's size. Its source is not found; the likeliest is numerical (once the two rings have parted,
ngspice's time points, at most 25 ps apart, fall differently on their crossings; the held run alone
scatters by some 0.4 ps from period to period in its lock window). A 2 % band of a 30 or 60 ps step
(0.6 or 1.2 ps) lies inside that scatter, so the scatter, not the loop, decided the settling: over a
50-period record the 60 ps step "settled" at 788 ns, where the scatter last left the band.

Fix: the step is 120 ps (0.60 rad, inside the detector's range and far inside the helper's dead
zone), whose band is 2.4 ps. Hand runs at ff_cold on the bench's own preset and decks, 64 periods
after the step, with the sign-off's .spiceinit (docs/sweeps/agree.md): 90 ps settled at 599.5 ns and
120 ps at 582.5 ns within the 41-period record, against the model's 601 and 606 ns on the same block
figures; overshoot 13.31 and 14.80 % against 15.82 and 15.68 %. The 120 ps step is large-signal in its
first periods (the sampled sine at 94 % of its slope, the pumps near i_sat at ff_cold), in the model
as in the transistors, whose first periods agree (0.197, 0.427, 0.652, 0.846 of the step against the
model's 0.185, 0.431, 0.660, 0.841). A first set of these hand runs, made without the sign-off's
.spiceinit (ngbehavior=hsa), parted from the bench's own held run by up to 14 ps and was dropped.
