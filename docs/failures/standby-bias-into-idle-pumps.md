# standby: the bias block's three outputs keep flowing into the disabled pumps

Seen: the bias bench with bias_en high (the planned standby) gives the bias block 81.4 uA at tt
(82.6 uA at ss, 125 C; 85.4 uA at ff, -40 C; 132 uA at ff, 125 C), while every pump is disabled. At tt
the operating point holds ib1 = ib2 at 0.765 V and ib3 at 0.059 V.

Cause: of the 81 uA, 20 uA is the beta multiplier's own two branches and about 60 uA the three 20 uA
output mirrors. sscp ends ib in the diode MNIB whatever en is (en only opens the gate line nb), so
ib1 and ib2 carry 20 uA each into vss in standby; fll_cp pulls its ib to vss while en is low, so the
third mirror's 20 uA goes into that pull-down.

Fix (not made here): open each receiving block's ib path while its en is low, so that the output
mirror's drain rises to vdd and its current stops: in sscp a series NMOS switch (gate en, W about 2 um
so that it drops some 10 mV at 20 uA) between the ib pin and MNIB, with MNPS taking nb from MNIB's
drain, not from the pin; in fll_cp the pull-down replaced by the same series switch. That saves about
60 uA with bias_en high and keeps the beta multiplier running, so leaving standby still waits for no
bias start-up. Not simulated yet: how long the pumps' bias lines then take to settle after en rises
(ib falls from vdd to about 0.76 V through the mirror's 20 uA).
