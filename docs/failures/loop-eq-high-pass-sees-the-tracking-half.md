# Loop equations: the high-pass path keeps a gain at DC, because the sampler tracks half the period

Seen: with the first loop's figures (the provisional set at tt, `tests/cases/loop_provisional/tt`),
the sampled-data loop of `model/loop.py` gave a phase margin 13 to 19 degrees below the
continuous-time equations 27 and 38 of the reference thesis (A Low Power Dual-Path Sub-Sampling PLL
Covering 2GHz-4GHz, Wang and Liang, section 3.4): at N = 16, 60.5 degrees against 73.7; at N = 12,
55.8 against 75.0 (`python3 model/loop.py tests/cases/loop_provisional/tt`, commit 3981f14). With the
same sampled loop but the high-pass fed from a node that holds the sample for the whole period
(`hold=1.0` in `margin_and_bandwidth`), the margin comes back to 71.7 degrees at N = 16 (crossover
4.3 MHz) and 62.4 at N = 12 (crossover 7.4 MHz): the sampling itself costs 2 and 13 degrees there,
and the tracking half the rest.

Cause: equation 38 takes the high-pass's input to be the held sample. In this design the high-pass
hangs on the sampler's hold nodes (vsp, vsn), which hold only while the reference is low (the
pulser tracks while ref is high); while tracking they follow the ring, whose differential mean over
whole ring cycles is zero. The high-pass's input is then the held value for half the period and
zero for the other half, so its output at the pump window settles, for a constant held value, to
(1 - qt) / (1 - qh qt) of it (qh = qt = exp(-Tref / 2 RH CH)), 0.55 for RH CH = 2 Tref, instead of
to zero. The second path then has a gain at DC of about 0.55 gm2, the ratio of the added pole to the
added zero drops from (gm1 + gm2) / gm1 = 1.9 to about 1.3, and most of the phase lead that the dual
path was meant to give is gone. `model/loop.py` models it as HPd(z) = w (z - qt) / (z - qh qt) (its
head), tested against a direct time step of the RC (tests/test_loop.py).

Fix: none made in the cells (not this part's to change). The loop equations model the circuit as
it is. Remedies for the circuit's designer: feed the high-pass from a node that holds the sample
the whole period (a second hold stage, the master-slave sampler of the thesis' section 3.1.1), or
re-derive the filter for the smaller lead (a larger C1 or R1: at N = 16 and a 3.2 MHz bandwidth,
C1 = 10 pF gives 68.5 degrees against 51.6 with 5.08 pF, from `gain_for_bandwidth` with the
provisional set, commit 3981f14).
