# Standby: what stays on, and what it costs

Recorded results of the bias bench with both standby options (`make standby-options`, which sets
BIAS_OPTIONS for `benches/bias.py`), run at tt, ss_hot and ff_cold with the bench of commit d38ec12
(`signoff sim` of the bias bench at each corner), 2026-12-19, schematic. The core is in standby with the
codes kept (band 31, dlsb 1, N = 16), vctrl at 0.9 V on entry, the reference running at 50 MHz. The
sign-off's bias bench runs the planned option (bias_en high) alone; these runs were made before the
pulser gained pw1 pw0 and before isobuf was enabled with the ring, and have not been made again since.

| corner | bias_en high: standby_ua | bias_en low | wake-up if low (bias / vl / vh) | vctrl drift high / low |
|---|---|---|---|---|
| tt | 195.7 uA | 95.9 uA | 0.43 / 0.86 / 0.74 us | +0.005 / +5.3 mV/us |
| ss_hot | 283.9 uA | 187.0 uA | 0.54 / 1.14 / 0.97 us | +0.10 / +56.9 mV/us |
| ff_cold | 244.8 uA | 136.4 uA | 0.31 / 0.64 / 0.55 us | +0.0005 / +0.69 mV/us |

At the other end of the temperature range, bias_en high: ss at -40 C 114.0 uA with no drift; ff at
125 C 535.3 uA and +4.64 mV/us (each sscp leaks 11.2 nA into vctrl).

The logic keeps bias_en high in standby (`rtl/stby.sv`, parameter BIAS_OFF = 0): bias start-up (0.3 to
0.54 us) and vref's recovery (0.55 to 1.14 us) would otherwise fill most of the relock row's 1.5 us,
and with vref off vl and vh float up and vtsw leaks into vctrl (up to +57 mV/us at ss_hot).

The stretch row (standby_current, at most 50 uA) is not met. Where the current goes at tt with bias_en
high, and what would lower it (not built): ringbuf 61.5 uA (the stopped ring's outputs float near
0.81 V and its inverters conduct: park the ring's outputs at a rail while disabled); bias 81.4 uA,
about 60 uA of it into the disabled pumps' diodes (a series switch on en in each receiving block's ib
path); pulser 27 uA (its sampling clock keeps running with ss_en low: gate smp with en); vref 18.4 uA
(a passive divider: a higher resistance would slow its recovery). With the first three, about 45 uA
at tt (estimated, not simulated).
