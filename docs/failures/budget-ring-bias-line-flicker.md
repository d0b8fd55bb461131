# Budget: the ring's noise, set by the flicker of the band array's output diodes, is twice the limit

What was run: `python3 model/budget.py DIR` at tt on the provisional set
(`tests/cases/loop_provisional/tt`, N = 16, band 3, vctrl 0.783 V), with the header and leaf
netlists of `signoff sim signoff/coreclk.toml vco --corner tt -j 1 --samples 0 --at temp=27`,
commit 827a00f's budget. It is an estimate from simulated sensitivities and device noise (ngspice
devices are silent in transient); the reference's noise in it is assumed.

Seen: 25.9 ps rms from 10 kHz to 25 MHz against the specification's 12 ps (stretch 9 ps); the ring
gives 99.9 % of the variance (25.9 ps), the filter's R1 0.53 ps, the reference 0.26 ps, the sampler
0.15 ps, the pumps 0.12 ps. The free-running ring reads -72.6 dBc/Hz at 1 MHz, 91 % of it flicker.
By node and device at 1 MHz (a breakdown of the same run's spectra): the starve bias line vsn
-73.9 dBc/Hz from the flicker of the band array's NMOS output diode MDN (W 4, L 0.3) alone; vsp
-81.4 dBc/Hz from MDM (W 4, L 0.3), the NMOS that copies vsn into vsp's diode; the ring's output
nodes -88.6 dBc/Hz flicker (mostly the stages' starve NMOS MSN, W 16, L 0.3) and -93.5 dBc/Hz
white. A charge on vsn moves the ring's phase by 9.5e13 rad/C and recovers in 2.8 ns; on vsp
-4.1e13 rad/C, 2.8 ns; on an output node the sensitivity averages to zero over the cycle
(rms 1.2e13 rad/C, mean 4e10 rad/C), so the output nodes' flicker hardly upconverts.

The same run at the other two corners (their provisional sets, each with its own vco run's header
and netlists, ss_hot with commit 2abf58f's budget, ff_cold with 748131f's, as its .noise files hold a nan in an unused
mechanism of vref's enable switch): ss_hot 23.3 ps (ring 99.9 %, free ring -74.2 dBc/Hz at 1 MHz),
ff_cold 28.5 ps (ring 100.0 %, -71.5 dBc/Hz at 1 MHz): the worst corner is ff_cold.

Cause: the total starve current of all three stages passes through one small diode pair, MDN and
MDM, and is copied 1:4 into every starve device: their flicker current is a flicker of the whole
ring's current, that is of its frequency, at every phase of the cycle. The sheet's 0.5 pF on vsn
and vsp (CFN, CFP) puts their pole near 57 MHz (2.8 ns), above the 25 MHz band, so it filters none
of it. With so much 1/f^3 noise a narrower loop makes it worse: over the first-cut filter's
range the ring alone gives 49 ps at a 3.0 MHz bandwidth, 38 ps at 3.9 MHz, 26 ps at 6.8 MHz (the
loop's gain scaled through tau, same run's free-ring spectrum, `model/budget.py`'s sources_out).
Inside the specification's 2 to 5 MHz the ring must be about 9 dB quieter for 12 ps, 12 dB for 9 ps.

Fix: none made here (the cells are not this part's). What the budget points to, for the ring's
designer: MDN and MDM with many times their gate area (flicker power goes as 1/(W L)), for instance
L 1.2 um and W 16 (16 times the area, about -12 dB from these two), the 1:4 mirrors with them; or the
output diodes replaced by a reference that the ring's frequency does not see, filtered by a
resistor and a larger capacitor on vsn and vsp below the loop bandwidth, leaving only the V-to-I of
vctrl on a fast path. The starve devices MSN (L 0.3) come next, at about -89 dBc/Hz. Left out of
the estimate: the correlation between vsn and vsp (MDN's noise on vsn also reaches vsp through MDM,
in the same direction as vsp's own share), so the diodes' share is if anything larger than shown.
