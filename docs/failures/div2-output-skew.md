# div2: q/qb skew of 40 ps in the first cut

Seen: the first div2 took q from one inverter on the TSPC output z and qb from two inverters in series.
At tt 27 C, 0.8 to 3 GHz input, qb's falling edge lagged q's rising edge by 40 ps (the delay of the extra
inverter), about 4 % of the output period at 1.8 GHz input.

Cause: q and qb had unequal numbers of stages from z.

Fix: a weak cross-coupled inverter pair (0.42/0.84 um, half the size of the output inverters) between q and
qb pulls the two edges together. The skew is now 8 ps at tt 27 C (1.8 GHz input), 19 ps at 125 C, and
under 1 ps at -40 C. The maximum input frequency stayed above 5 GHz at tt.
