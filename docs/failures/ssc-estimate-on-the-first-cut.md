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
its end at a reversal with the step at two codes or less. With them the mode ran its 230 us at tt at
N = 10 and 16 (the gain word within 0.32 / 0.004 %, 13.22 dB at 120 kHz) and at ff_cold at N = 10.
4. At ff_cold at N = 16 the ph search then sat at its trip (half a ring period) in a cycle: three moves
   of two codes one way, a doubling to four, a reversal at four and never at two. Fix: the step doubles
   from four codes up only. The mode then runs at tt and ff_cold at both N and at ss_hot at N = 10.

Still failing (signoff/pending, the SSC rows): at ss_hot at N = 16 the ph search runs to its bound and
the mode stops. There the ph trip moves as the plateau carries the code: from some 330 codes (0.47 ns,
0.38 of a ring period after p0's trip, where the two zeros lie half a period apart at tt and ff_cold) to
past 500 over 300 periods, while p0 stays within some 5 codes of 0; the causes are read below. Tried and not
kept: probes every 16 and 24 periods, the plateau at 0.07 % (the mode then ran at tt, N = 10, alone), and
the two searches interleaved probe by probe in a copy of the logic (p0 still, ph drifting as before).
Read since (model/run.py's scenario by hand at ss_hot, N = 16, on the parameter set and DTC table of the
whole run of commit f91afba, a copy of this logic with its search's probes printed, 2026-12-22; each probe's
delay read off that table at its code, 2026-12-23): the ph search first reversed where the probes delayed
484 to 496 ps (some 0.40 of a ring period after p0's trip, not the half period of tt and ff_cold; the model's held voltage is odd over half a ring period, so the 0.40 lies in the loop's state at those probes, after the kicks of the probes before them, not in the waveform: not read further), then
read "below the trip" at every probe, two codes up a probe, from 322 (the plateau's code at 991) to 364
(code 2549), its probes delaying 449 to 498 ps. The codes that the trip's delay needs rose with the
table's local slope (1.37 to 1.47 ps a code over its bows and seams), from some 330 to 360 over the
plateau's codes 1000 to 2200, about as fast as the search's two codes a probe, so the search chased it
from below; past code 2250 its probes reached the table's rows above some 2560 codes, which are not sound
at ss_hot: the falling edge's delay there passes 8.3 ns and the row at code 2816 reads code 2560's delay
(8.320 against 8.315 ns; in the dtc bench of the whole run of commit 73c00b9 at ss_hot, code 3583 reads
code 3328's), the code loaded a period off (docs/failures/dtc-delay-past-half-a-period-at-ss-cold.md). A
probe of 360 codes there delays 190 to 430 ps, every reading says "below", and the search runs to its
bound. Both causes are the first cut's: its local slope over the estimate's plateau, and its delay at
code 0 at the slow corner. Next: an estimate that needs no symmetry of the held voltage (the next rising zero, a whole ring period
on, where the code's room allows it), and the DTC's next cut (its steps and INL, and a shorter delay at
code 0: signoff/pending dtc_delay).
