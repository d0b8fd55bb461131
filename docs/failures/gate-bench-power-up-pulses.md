# gate bench: the gate's power-up state counted as an enable window

Seen: the first runs of the gate bench at ss, 1.71 V, 125 C and at ff, 1.89 V, -40 C stopped with
"32 enable windows gave 33 bursts of output pulses". The waveform of clk_out at ff, -40 C held two
whole pulses at 1.39 and 2.64 ns, before the first enable edge at 12 ns, with gate_en low from the
start (one pulse at ss, 125 C); at tt the operating point happened to start the gate closed.

Cause: clkgate has no reset. Its two synchroniser flip-flops and its latch start where the operating
point leaves them, and an open gate passes ck until the low enable has gone through the
synchroniser (one to two periods). The bench counted those pulses as a burst of their own.

Fix: the bench judges the pulses that start from two periods before the first enable edge on (ten
periods after the clock starts, long after the synchroniser has flushed), and prints how many came
before as a note. The gate's missing reset is the design review's item 5: the logic keeps gate_en
low until the ring runs and opens the gate last; nothing in the cell was changed.
