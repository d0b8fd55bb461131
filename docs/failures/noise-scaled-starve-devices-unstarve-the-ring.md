# Ring noise: starve devices scaled in W and L together take the ring out of starvation

What was tried: against the flicker of the band array's output diodes (the jitter budget's largest
source), every device of the starve mirror twice as long and twice as wide, so that W/L and the bias
points stay and the gate area is four times (about -6 dB of flicker): the stages' MSN 32/0.6 (nf 8),
MSP 64/0.6 (nf 16), MSNL 9.6/0.6, MSPL 19.2/0.6, the band array's MDN 8/0.6 and MDP 16/0.6, with MDM
8/0.6 (1:4 kept) or MDM 16/0.6 and MDP 32/0.6 (the vsp branch at twice the current, for its pole).
Screened as netlist edits of the schematic netlists of commit 0fef8a3, the ring as the noise
budget's deck holds it (isolation buffer, ringbuf and their loads, tt, 27 C, vctrl held), a 40 ns
transient each.

Seen: band 11 at vctrl 0.851 V, 800.2 MHz before, ran at 1441 MHz (1:4 kept, with the 0.5 pF CFN
and CFP, or with them at 4 x 4 um); with the mirror at 1:2 (MDN 16/0.6, MDM 16/0.6, MDP 32/0.6),
band 0 at VL ran at 1293 MHz and band 31 at VH at 1474 MHz: the bands no longer tune the ring. The
output swing fell from 0.02..1.73 V to 0.54..1.37 V at band 0 while the starve NMOS carried 31 uA
(23.7 uA before).

Cause: the starve devices sit in triode (their drains, the stages' virtual rails vbp and vtp, at
about 0.1 V from the rail, touching it each cycle), so the 1:4 ratio was never a current ratio:
MSNp carried 1.25 times MDN's current at band 0 before the change. Twice the width doubles the
virtual rails' junction and overlap capacitance; that charge serves each edge at once, the edges
no longer wait for the starve current, and the swing shrinks to what the current can refill. The
ring's frequency then follows the switches, not the band current.

Dropped: the starve devices keep their width; their length and the diodes' length can grow
(their drain capacitance goes with the width, not the length).
