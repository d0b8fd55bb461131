# Lock flag on a ring that beats against the reference; the helper set aside before capture

Seen: at ss_hot on transistors, the whole core with the real logic from cold (a run outside the tree):
the hand-over came after 4 silent periods with the ring at 791 MHz, 4 and then 5 up events followed,
the fight rule (FIGHT_N = 4, RETRY_MAX = 0) set the helper aside at about 4.0 us with the ring at
793.5 MHz, and the sub-sampling loop alone never captured: the lock flag rose 4.54 us after pgood on
a ring some 7600 ppm below 800 MHz. In the model, with targets 0.5 and 1 % past the tuning table's
ends, the flag rose over and over on a ring standing at its band's end, and afc_err never came.

Why the benches passed: the model's lock check (model/checks.sv lock_freq) failed a lock flag only more
than 1 % off in a period; the out-of-range scenario ran only 20 % outside the table, where the search
itself decides; the transistor loop bench starts from preset codes with fb inside the dead zone.

The benches made to show it (model/checks.sv lock_win: the ring's mean over the lock window within 0.1 %
of N f_ref; model/run.py's oor scenario also at 1 and 0.5 % past each end), on the logic before the mend
(model/run.py by hand, 2026-12-23, integer scenarios; tt on tests/cases/model_params_tt, ss_hot on the
block figures of `signoff sim signoff/coreclk.toml model --corner ss_hot` on that tree):
- tt: lock flags off over the window at N = 10 (the relock, +0.17 %) and N = 14 (the cold start,
  -0.37 %); at 1 % past each end 4 and 20 lock rises, at 0.5 % 2 and 10, afc_err in none of the four.
- ss_hot: lock flags off at N = 10, 14 and 16; 14 lock rises at 1 % above the top, 7 at 0.5 %.
- A trace of tt, N = 14: the hand-over at 0.7 % off, 5 up events, the helper set aside at 3.53 us, the
  sampled phase then beating (ph_cmp's sign in runs of 4 to 13 periods) until the loop captured by
  itself from 0.2 % at about 4.1 us; the flag rose at 4.19 us while the phase was still swinging.

Cause: the hand-over after SILENT_N silent periods bounds the ring's error only to 2 DZ / (SILENT_N Tref)
(5 % at ss_hot), and the fight rule took the first FIGHT_N events one way as a static fight, which is
also what a helper pulling in against an uncaptured loop gives. With the helper aside the only frequency
check was the crossing watch, 1 / 30 over the settling wait.

Fix (the logic): the sampled phase's watch, rtl/phwatch.sv, on ph_cmp's sign, which a loop that has not
captured makes run in turn for about 1 / (2 N e) periods. A fight counts only where the sign has held
twice its last run (at least 16 periods) and no beat came; the lock flag waits, besides its silent count
and the 30 periods of settling, 16 periods after the sign's last crossing or twice the beat's run after
a beat, and 60 periods from the hand-over with the helper on (the sub-sampling loop's pull-in from the
dead zone's bound, seen at ff_cold with the sign unchanged for some 40 periods). The hand-over takes
2 silent periods (4 before): it is no frequency check, and the helper stays on.

What the three first tries of the mend gave (model, integer scenarios, tt / ss_hot / ff_cold, worst cold
start; the tries in order, each on the last):
1. beat (two runs of 4 in turn) clearing the settling wait and blocking the fight: tt and ss_hot without
   false locks, ss_hot's cold start 5.31 us and relock 1.52 us; at 1 % past the ends still lock rises
   (a beat faster than runs of 4).
2. the fight's calm as an unchanged sign (32 periods) and a crossing's own shorter wait (16): the
   out-of-range cases end in afc_err, ss_hot 5.11 us; ff_cold two false locks (the pull-in with the
   sign unchanged).
3. the 60-period wait from the hand-over: no false lock at the three corners, ss_hot 4.91 us; then the
   fight's calm at twice the last run (at least 16): 4.83 us.

Results on the mended logic: below and in docs/logic.md ("What was run").
