# Block benches: pump gain low and pump 2 off pump 1 at ss_hot

Seen: the pump deck (sampler fed a staircase of differential levels through 1.66 kohm, both pumps
into the loop filter through 0 V ammeters) gave at tt gm1 16.6 uS and gm2 (pump 2's own) 16.5 uS for a
cell designed for 20 uS, with a charge of +0.42 fC for -40 mV against -0.74 fC for +40 mV; at ss_hot
pump 2 read 20.3 uS against pump 1's 16.0 uS.

Cause: two things of the bench, not of the pumps. (1) The charge was integrated over the whole
reference period, and the staircase steps its level 4 ns before the next reference edge, during the
hold: that step couples about 0.3 fC into each pump's output outside its window (-0.33 fC at tt in the
period after -40 mV). (2) The fit took every period with a small input, which included the periods
after the largest levels: there the high-pass still held 35 to 90 mV of them, and pump 2 gave
several times the charge of its small-signal gain (for example -2.09 fC at +47 mV at ss_hot).

Fix: the charge is taken from 1 ns before each pump window to 4 ns after it, and gm from the small
levels that come before any large one. On the same waveforms: tt gm1 19.2 uS and pump 2 18.9 uS,
ss_hot 15.9 and 15.7 uS, with the two signs within 6 %.
