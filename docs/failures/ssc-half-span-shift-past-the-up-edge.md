# The half-span shift takes the lock point past the helper's up edge (seen on a linear DTC)

**Seen.** model/run.py by hand (2026-12-23) on the model bench's parameter sets of the whole run of commit
f91afba at tt, ss_hot and ff_cold, each with a linear DTC table in place of the first cut's (written for
the run, not committed: 0.5 ns at code 0 on both edges and the corner's endpoint slope, 1.348 / 1.437 /
1.235 ps a code), to read the logic apart from the first cut's steps, INL and delay. At tt every SSC row
that model/run.py measures was met (the budget's two jitter rows were not run) (spread error 0.013 %, 3.1
ppm over N f_ref at most, 31.25 kHz, tracking 12.9 ps, no event, the gain word within 0.033 %, 13.21 /
5.71 dB). At ff_cold at N = 10 and 16 and at ss_hot at N = 16 the helper gave up pulses in SSC lock (8, 8
and 6), and a period ran 2738 ppm (ff_cold) and 887 ppm (ss_hot) over N f_ref; every other of those rows
was met there but the tracking at ss_hot (16.5 ps against 15).

**Cause, read off the records (fb - ref_d at each period).** The pulses follow the half-span shift (the
code dropped by half a span, one ring period, with no swallow, so that ref_d moves a ring period earlier
against fb). The logic takes it when the helper's last event was dn (dn_side), on the reading that in
integer lock the helper leaves the phase at its dead zone's dn edge and the ramp, which moves fb earlier
against ref_d by delta T_ref / 2, would push it out there. But the lock points lay elsewhere: fb - ref_d
-0.43 ns at ff_cold, N = 10 (dead zone -1.16 .. +1.11 ns), +0.33 ns at ff_cold, N = 16, and +1.14 ns at
ss_hot, N = 16 (-2.19 .. +2.08 ns); the shift took them to +1.57, +1.58 and +2.40 ns, past the up edge.
Where it was needed it worked: at tt, N = 16, -1.44 to -0.18 ns (-1.61 .. +1.53 ns); at tt, N = 10, the
helper had been set aside before the mode began (-2.26 to -0.25 ns, no pulse possible). The logic has no
measure of where its lock point lies in the helper's zone: dn_side says only which way the helper last
pushed, and the sub-sampling loop then locks at the ring cycle nearest the hand-over, up to half a ring
period from it, or further after later events.

**Not fixed yet.** A shift of one ring period keeps every lock point of the zone inside only where the
zone is wider than 1.5 ring periods and the point lies within half a ring period of the dn edge; at N = 10
(a 2 ns ring period) against ff_cold's 2.27 ns zone it cannot. What would tell the logic where its lock
point lies (the helper's detector read with its pump held off, say) is not built: signoff/pending
logic_ssc_half_shift. The first cut's own flaws (its steps, INL, rising edge and delay) come on top of
this in the model bench's figures.

**Options read, none built (2026-12-23).** (1) The helper set aside for the mode's whole run, as the fight
rule already sets it aside in integer lock (at tt, N = 10, above, it was aside before the mode began and
no pulse came): then nothing reads fb - ref_d in SSC but the lock detector's watch, the half-span shift
has no purpose, and the swallows still keep fb with ref_d for the watch and for the exit, where the lock
point is back where the mode found it (the ramp's drift, delta T_ref / 2, is zero again at zero spread);
what is lost is the helper's pull on a real slip in SSC, which the watch and a relock would then handle.
(2) A reading of the lock point: the helper's detector with its pump held off (pfd_dz and fll_cp share
fll_en today, so the core would need a second enable). (3) The shift's side from the lattice of lock
points, fb - ref_d = a fixed offset + k ring periods, whose offset the logic would have to learn; not
pursued.
