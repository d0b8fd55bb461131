# pulser: the sampling-clock drivers stop the simulation at ff, -40 C

**Seen.** The pulser's timing deck (the pulser driven by refbuf from a 50 ohm, 100 ps-edge reference,
loaded by the sampler, both pumps and the core's wire loads) stopped at ff_cold (1.89 V, -40 C) before
the first time point: "u0 at current temperature is not positive" and "Pclm is not positive" for
`nshort_model.16` of MN3, then no vectors. tt and ss_hot ran.

**Cause.** The kit bins sky130_fd_pr__nfet_01v8 by the device's total width. At L = 0.15 um a width above
5 and up to 7 um takes bin 16, whose ff parameters give a negative mobility at -40 C. MN2 and MN3 were
6 um in two fingers. A one-device DC run at ff, -40 C: W = 4.8, 4.9 and 5 um (bin 24), 7.2 um (bin 8) and
3 um (bin 32) run; 5.5, 6 and 7 um stop. The same bin holds vtsw's 6 um nfets (cells/vtsw), so any deck
with vtsw at ff_cold meets it too.

**Fix.** MN2 and MN3 are 5 um in two fingers (bin 24). The bins do not join smoothly: at tt the 5 um
driver left smp falling 16 ps before smpb rose (1.8 ps with 6 um), so MN1 went from 1.4 to 1.8 um, which
speeds smpb: skew 0.9 ps at tt, -3.2 to 6.0 ps over -40..125 C and the corners. Two 3 um devices in
parallel (bin 32) were tried first: 25 ps of skew, from the second drain's junction on each line.
