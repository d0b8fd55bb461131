# ring_stage: auxiliary latch on the main inverter's starved rails stalled the ring

**Seen.** First cut of `ring_stage`: the auxiliary cross-coupled inverters sat on the same starved rails
as the main inverter of the node they drive. With 100 uA per starve device and 19 fF on the last stage the
ring ran at only 280 MHz, where about 700 MHz was expected from C x V / I.

**Cause.** During a transition the main inverter's PMOS (limited to I by its starve device) and the
latch's NMOS (also limited to I, through the shared starve NMOS) fight at the same node; the net
charging current is near zero until the complementary node moves, which is itself stalled the same way.

**Fix.** The latch pair got its own starved rails (`vtl`, `vbl`, shared by both latch inverters) with
starve devices at 0.3 of a side's width, so the latch current follows the band current but leaves 0.7 of
the main current net during the fight. The same grid: 850 MHz at 200 uA per starve device.
