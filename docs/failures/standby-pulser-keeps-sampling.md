# standby: the pulser keeps the sampling clock running with ss_en low

Seen: the bias bench gives the pulser 27.1 uA at tt (28.0 uA at ss, 125 C; 26.9 uA at ff, -40 C;
35.5 uA at ff, 125 C) with ss_en low and the reference running at 50 MHz, whatever bias_en is.

Cause: by its sheet, en low only holds pul low and pulb high; smp and smpb, their 6/12 um drivers and
the sampler's switch gates (about 30 fF a line), and the delay chain with its MIM loads keep switching
on every reference edge. In standby the ring is stopped, so the sampler has nothing to track.

Fix (not made here: the pulser is not this bench's cell): gate the sampling path with en as well
(smp held low, smpb high: the sampler holds), and stop the delay chain at its input while en is low.
The reference buffer (6.0 uA at tt) and the input of pfd_dz, the frequency-locked loop's detector (1.1 uA), keep switching; they
are the logic's clock path.
