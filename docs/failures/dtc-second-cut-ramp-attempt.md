# dtc: a second cut on a self-timed ramp, better at tt, not adopted

**Tried (2026-12-23).** A second cut of the DTC drawn beside the first (not in the tree: the first cut stays the
IP's cell), for the first cut's cost (275 MOS, every whole-core deck 1.5 times dearer), its delay at code 0
(3.9 ns at tt, 5.6 ns at ss -40 C), its rising edge (steps of up to 0.9 ns at its seams), its steps and its
INL. Topology: one ramp node held at vdd while in = out and falling at a constant current (a cascoded lvt
sink) while in != out; when it crosses a threshold set by a 12-bit R-2R ladder of unit kit resistors (25
kohm res_high_po_0p35, driven by the code latches' inverters, a 0.6 V span below vdd), out is set equal to
in, which ends the ramp. An auto-zeroed inverter comparator (the threshold sampled onto a 2 x 2 um MIM in
reset) crosses at the same point with the same slope for every code. Both edges ride the same ramp, so the
rising edge follows the code by construction; there is no coarse/fine split and so no seam. Static code
latches of 5 MOS (an lvt nmos pass), loaded in a window that opens when out falls; a bias of one resistor
into a diode, low-passed at about 9 kHz, with a fast start. 108 MOS (latches 60, comparator 11, output
latch 10, input and enable 10, load window 6, reset select 4, bias 4, ramp 3), 43 resistors, 6 MIM.

**Measured** (signoff sim of the dtc bench on a working copy with the attempt in the cell's place,
schematic, 2026-12-23):

| point | range ns | step ps | INL ps | ps/mV | power uW | d0 fall / rise ns |
|---|---|---|---|---|---|---|
| tt 27 C | 5.36 | 1.33 | 3.52 | 1.91 | 322 | 1.77 / 1.72 |
| tt -40 / 125 C | 5.41 / 5.50 | | | | | |
| ff_cold (ff, 1.89 V, -40 C) | 4.00 | 1.80 | 4.17 | 1.21 | 419 | 1.35 / 1.28 |
| ff, 125 C | 4.07 | | | | | 1.52 / 1.46 |
| ss_hot (ss, 1.71 V, 125 C) | 3.83 (code 4095's falling edge lost) | | 204 | | | 2.38 / 2.35 |
| ss, -40 C | -2.34 (the same) | | | | | 2.89 / 2.71 |

At tt the rising edge's slope was 1.3076 against the falling edge's 1.3077 ps a code (largest step 1.78 ps,
INL 3.94 ps). Standby (en low, operating point, tt): 57 uA. A DTC-alone transient (refbuf, the cell, 20 fF,
code 16, 402 ns, tt, one thread, the same deck for both): 18.7 against 38.7 CPU-s for the first cut
(0.047 against 0.096 CPU-s a simulated ns). Not run: the five mismatch samples and the restart from standby.

**Why it was not adopted.** It meets the step and INL rows at tt and ff_cold, where the first cut misses
them by four and six times, halves the cell's simulation cost and its delay at code 0, and interpolates
the rising edge; but it misses four things that the first cut meets or that the IP needs:
- the supply row (1.91 ps/mV at tt, 1.21 at ff_cold): the bias current is (vdd - Vgs) / R, which rises
  faster than vdd, and the ladder's span hangs from vdd;
- the range row at ss and ff: the range follows the kit's resistor times MIM corner (4.0 ns at ff_cold,
  about 7.4 ns at ss), and over temperature alone it hardly moves;
- at ss the total delay passes some 6.3 ns (about code 2000) before the load window (over 3.5 ns at ss
  -40 C) closes, so codes load a period early, and after a long auto-zero the detector can sit high and
  fire an edge at the ramp's start;
- standby: 57 uA with en low (the ladder stays driven, the comparator's first inverter sits at its trip).

**Design runs that failed on the way (tt unless said):** a pmos-input comparator (pfet_01v8's threshold of
about 1.0 V at L of 0.3 um or more left no headroom); an nmos pair (0.8 ns slow, its delay moving 0.37 ns
with the common mode over the span, a 145 ps bow); a feedback capacitor for regeneration (slower); an nmos
or lvt nmos pass latch without the lvt device's sizing (a weak high of 0.6 to 0.9 V that failed to write
a 1); a pmos-lvt pass (could not write a 0 at ss -40 C); a single-piece 2R (a 35 ps step at 2047/2048 from
the resistor heads; two unit pieces and a driver on-resistance term fixed it); a 0.8 to 1.0 V span (d0
1.26 to 1.41 ns, but a bow of 16 to 21 ps of INL); shorter load windows (writes failed at major carries).

**Next:** a bias whose current follows the ramp's span (the span referred to a regulated level below vdd,
the current from the same reference over a resistor of the ladder's kind, so that the range follows C
alone and not vdd or R), a load window that does not stretch at ss, an auto-zero state that holds the
detector low, and en gating of the ladder and the comparator. The rows dtc_lsb, dtc_inl, dtc_delay and
dtc_rising_edge of signoff/pending count this as an attempt.

**Second round (2026-12-23, the same attempt, not in the tree).** Changes: the ramp current (vdd - vbr) / R
with vbr a fixed fraction of vdd from a resistor divider and a 4-MOS OTA holding the mirror's reference
there, so that span x C / I carries no vdd; the load window replaced by a load during the falling ramp
(whose threshold is held from its start), the code still applying to the next rising and falling edges;
the detector held low through every reset and in standby by a pull-up on its inverted output; the reset's
end ordered through two inverters (auto-zero open, then the sample switch, then the ramp); a larger
comparator and coupling capacitor (5 x 5 um); a 120 um footer that returns the ladder's drivers to vss and
a header on the comparator's first stage, both off with en low; a clamp on the ramp node. 120 MOS, 46
resistors, 7 MIM. The dtc bench on a working copy with its netlist in the cell's place (signoff sim,
schematic, the bench's width set to one for the run):

| point | range ns | step ps | INL ps | ps/mV | power uW | d0 fall / rise ns |
|---|---|---|---|---|---|---|
| tt 27 C | 5.512 | 1.60 | 3.99 | 0.62 | 373 | 1.72 / 1.61 |
| tt -40 / 125 C | 5.383 / 5.738 | | | | | |
| ss_hot (125 C) | 7.272 | 3.05 | 6.36 | 2.95 | 321 | 2.27 / 2.18 |
| ss, -40 C | 6.993 | | | | | |
| ff_cold (-40 C) | 4.136 | 1.73 | 4.96 | 0.37 | 486 | 1.30 / 1.17 |
| ff, 125 C | 4.441 | | | | | |

Every dtc row met at tt and ff_cold; at ss_hot the INL (6.36 ps at code 256, the comparator's recovery
from a small first step) and the supply figure miss. At ss 125 C code 4095 ends some 9.4 to 9.5 ns after
the reference edge, under 0.8 ns before the other edge, so the top code's delay depends on the code before
it, and the bench's supply figure, which sets the sweep's top code (after 4094) against the two decks at
codes 0 and 4095, reads that difference (the two decks alone differ by 0.44 ps/mV). Standby with en low:
about 3 nA at tt (operating point), 0.05 uA at ss 125 C and 2.0 uA at ff 125 C (transients). The range
follows the kit's resistor x MIM corner alone (4.14 to 7.27 ns); ff -40 C keeps 0.9 % to spare. A DTC-alone
transient of this round ran 21.4 CPU-s against 20.2 for the first round's (the same deck, the same day).
Not run: the five mismatch samples, the restart from standby, the model's and the loop's benches with it,
and the project's tests with it as the cell. Next: a faster comparator or one ramp per edge (each with a
whole half period to reset), for ss_hot's top codes and its INL; then the cell in the core, the model's
tables and the logic bench's committed table from it, and a whole run.

**Looked at again (2026-12-23).** At ss 125 C the top code's delay moved with the code before it (design
runs, code 4095 against 4095 after code 0): +108 ps after 4094, -98 after 3500. Two causes: the sample
switch's gate edge pulls the ladder's output down by 45 to 60 mV at the reset's start, which a reset of
some 0.55 ns does not recover; and after a reset of some 1.6 ns the auto-zero's charge, dumped back into
the ladder's high impedance, leaves it some 15 mV high. The INL at ss_hot comes from code 0 lying early
(-9.1 ps against the line through codes 256 to 1023), and every size that cut the history made it worse
(the auto-zero's nfet at 1 and 2 um: history 72 and 16 ps, code 0 -16.5 and -37 ps; the sample switch at
1 and 3 um: 3 ps and -23 ps, 316 ps and -2.1 ps). A dummy switch beside the sample switch (121 MOS) gave at
ss_hot INL 6.80 ps and supply 2.14 ps/mV (tt and ff_cold still met): not kept. What it needs is a
structural change that gives every edge some 1.5 ns of reset at ss 125 C (one ramp per edge, each reset in
the other's half period) or a threshold that does not reach the comparator through the sample switch from
the ladder's high impedance.

**The model with it (2026-12-23).** The model bench at tt (signoff sim on a working copy with the second
round's netlist in the core, the drawn blocks extracted, the rest schematic) took its own DTC table from
it (dtc_lsb 1.3415 ps, dtc_d0 1.717 ns) and met every row it reads but the stretch row of EMI: spread error
0.0178 %, 3.54 ppm over N f_ref at most, 31.21 kHz, tracking 14.41 ps (the row's 15), no event, loss of
reference 2.25 periods, the gain word within 0.0248 %, 13.17 / 5.71 dB, jitter_ssc 8.17 ps and its added
part 0.57 ps; the integer mode's jitter 8.15 ps (7.94 with the first cut), cold start 4.45 us, relock
0.959 us; the DTC 6.3 % of the noise variance, its sample switch the largest part (1.49 ps rms at code 16).
757.9 ngspice CPU-s for the bench (852 with the first cut in the run of 2026-12-23 by hand). Not run: the
other corners' model benches, the loop bench and the mismatch samples with it.
