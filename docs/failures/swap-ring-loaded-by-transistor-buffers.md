# Swap step 9: the behavioural ring, loaded by the transistor buffers, started 1.5 % slow

Seen: `make swaps`, step 9 (the isolation and ring buffers in transistors around the behavioural
ring), after the fixes of the earlier steps: not locked (7143 ppm, 1153 ps). The ring ran at 788 MHz
in the first 100 ns at the deck's preset vctrl of 0.905 V; the helper's up pulses took it to 807 MHz
by 700 ns, the helper fell silent inside its dead zone with the ring still 6000 to 7000 ppm fast, and
the divided clock then drifted by about 0.15 ns a period against the reference: a frequency error
beyond what the sub-sampling loop pulls in, with the helper's next turn still to come at 1.4 us.

Cause: the behavioural ring's frequency depends on the capacitance on its nodes; the transistor
isolation and ring buffers load it more than their behavioural views, so the deck's preset, chosen
for 1.5 MHz above 800 MHz on behavioural loads, left it 12 MHz below instead.

Fix: step 9 starts from vctrl = 0.997 V, the preset that restores the 1.5 MHz offset on the loaded
ring (from that first run: 788 MHz at 0.905 V, 146 MHz/V). The loop bench does not meet this: it
finds its preset from open-loop runs of the whole transistor core.

Noticed and left open: a start 1.5 % off needed more than 1.4 us of helper-loop action; the time to
lock from a band search's residual error is the cold-start row's, judged by the model (not built).
