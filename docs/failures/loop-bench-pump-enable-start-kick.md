# Loop bench: the pumps' enable kicks the loop 20 ps off its lock point, and 10 periods do not settle it

Seen (`signoff sim signoff/coreclk.toml loop --corner tt --samples 0`, the bench that places its first
sampling edge at the corner's own lock offset, on the working tree of commit 0e7327f with the block
benches then in progress): the reference was placed from the block benches' detector so that the first
sampling edge with ss_en high came 2 ps later than the predicted lock offset (-203.2 ps, crossing minus
edge); that sample read -203.3 ps, and the loop locked at -203.5 ps over the run's last 20 periods (0.3
ps from the prediction). Yet the phase error then left the lock point: -194.8, -184.2, -182.1 ps in the
next three periods, back to -196.1 ps by the tenth, moving 9.8 ps over the 5 periods before the phase
step (the step's 2 % band is 0.6 ps), so the step was not measured. vctrl rose 2 mV after ss_en (57
ns), then fell 7 mV between 79 and 85 ns (about 0.1 pC off the 19 pF filter), and the ring ran 460 to
890 ppm slow for a period or two. The run ended locked (0.50 ppm, 0.62 ps peak to peak over its last
20 periods, spur -64.5 dBc, not printed as the record's settling could not be checked).

Cause (from the run's own supply meters, benches/power.py; not yet isolated in a block deck): after
ss_en and fll_en rise, pump 1 and pump 2 draw 90 to 104 uA less than their settled supply current and
take 25 to 30 ns to reach it (settled by 84 ns), and the helper's pump (fll_cp) takes about 100 ns.
The charge that vctrl loses falls in that settling, while the held voltage sits at the lock point, so
it is the pumps' start-up, not the detector and not the placed phase error. The same run's open-loop
preset runs show it with no reference edge at all (reference held low, so no pump window; fll_en low):
vctrl 0.8375 V until ss_en, +1.7 mV from 70 to 78 ns, then -7.5 mV from 78 to 84 ns. It comes from
ss_en alone (sscp's enable), and it falls inside those runs' frequency window (62 to 87 ns), so the
preset's vctrl carries it too. The block benches hold
ss_en high from their start and never see it. The loop then answers the kick with its slow tail (the
model's phase-step response at tt is still 11 % over its final value 10 periods on and 1.6 % over it 40
periods on).

Fix: ss_en is high from the operating point on in the loop bench's core decks (the closed loop, the
presets' open-loop runs and a mismatch sample's detector run), as bias_en and ring_en are: the pumps
and the pulser start settled, and the loop closes at the reference's first sampling edge; fll_en
still rises after the divider's second edge. The pumps' own start-up is then the model's, with the
rest of the cold start. What the whole run of CI then gave is in the README's results and the
closing record of the run (docs/runs.md).
