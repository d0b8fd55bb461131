# loop bench: the first sample was aimed at the unstable crossing

Seen: the loop bench placed its first sampling edge a small phase error after a falling zero crossing
of rop - ron, and the behavioural pump's sign was +Gm (vsp - vsn), while the transistor pump's block
bench gave Iout = -Gm (vsp - vsn).

Cause: the lock edge was reasoned from the behavioural pump's sign, written before the transistor
pump existed. With the cell's sign the falling crossings are the unstable lock points, so the preset
"phase error inside the detector's range" would have been an error of about 0.4 of a ring period
from the stable point, outside the range.

Fix: the behavioural pump now has the cell's sign, the loop bench locks on rising crossings
(LOCK_EDGE, with the reasoning at its definition), and the behavioural loop was run again: it locks
on the other crossing as it should (1.2 ppm, 0.76 ps peak to peak over the last 20 periods,
`make behavioural` at the typical corner).
