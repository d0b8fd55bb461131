# The spread-spectrum mode stopped in its start-up estimate on the DTC's first cut

Seen: the whole run of commit 8759717 (`.ci/run` on a clean clone, 2026-12-22): on each corner's own DTC
table (the first cut) the model bench's SSC runs stopped in the start-up estimate (ssc_err some 9 us after
ssc_on at N = 10 and 16 at every corner), the gain word kept its reset value (44 / 40 / 48 % off the
DTC's at tt / ss_hot / ff_cold), and the mode's rows read unmet or not measured.

Causes, found one after the other (model/run.py by hand on that run's parameter sets and tables):
1. The logic's design LSB was the provisional DTC's 2.4 ps (LSB_NOM_FS = 2400), against the first cut's
   1.35 ps: the ph search started above the held voltage's falling zero, outside its window.
2. The half-span shift, taken at the first whole wrap with the code dropped by half a span there, ran
   the code over CODE_INT + g / 2 .. CODE_INT + 1.5 g: 6 ns at N = 10, past the first cut's 5.07 to
   5.91 ns.
3. With LSB_NOM_FS = 1350 the plateau of the estimate at 0.10 % put the code at 1.6 ns growing 20 ps a
   period, past the range before the searches' bound; and the ph search to one code chased a trip that
   moved by some 10 to 20 codes while the plateau carried the code across a seam (at tt, N = 16: from
   some 470 to 460 and then 480 codes), and ran to its bound.

Fixes (rtl/ssc.sv, docs/logic.md): LSB_NOM_FS = 1350; the half-span shift at y = g (1 + delta) / 2,
before the first wrap, so the code stays inside one span (the gain's window 256 .. 4016 codes); the
plateau at 0.05 % (0.4 ns, 10 ps a period); each search's step doubling after three moves one way and
its end at a reversal with the step at two codes or less. With them the mode runs its 230 us at tt at
N = 10 and 16 (the gain word within 0.32 / 0.004 %, 13.22 dB at 120 kHz) and at ff_cold at N = 10.

Still failing (signoff/pending, the SSC rows): at ss_hot at both N and at ff_cold at N = 16 the ph search
runs to its bound and the mode stops. In those searches both trip points move as the plateau carries
the code (at ss_hot, N = 16, ph from some 322 codes to past 500 over 200 periods; p0 by some 24 codes
over 100 periods), more than the DTC's INL explains; the cause is not found. Tried and not kept: probes
every 16 and 24 periods (the searches still ran to their bound at ss_hot and ff_cold, N = 16), and the
plateau at 0.07 % (the mode then ran at tt, N = 10, alone). Next: the searches interleaved, so that the
two trips are read at the same codes and a common drift drops out of g = 4 (ph - p0), and the DTC's
next cut (its steps and INL, and a shorter delay at code 0: signoff/pending dtc_delay).
