# sscp: first cut with plain mirrors and a floating dump node

What was seen (tt, 27 C, 1.8 V, out held by a DC source, pul high): the first cut with simple current mirrors
(lvt PMOS, L = 0.5) and NMOS mirrors (L = 0.5) gave a net output current of +0.71 uA at vsp = vsn with
out = 0.9 V (0.7 fC per 1 ns pulse, about 35 mV of equivalent input offset), changing by 1.4 uA between
out = 0.5 V and 1.3 V. A regular-Vt pfet_01v8 bias diode needed 1.17 V of source-gate voltage at 10 uA
(|Vt| near 1 V at these sizes), leaving no headroom for the tails, and regular-Vt PMOS steering switches
could not conduct at out = 0.5 to 0.6 V. With the dump node left to settle on its own (the finite output
resistance argument of the reference thesis, section 4.2), a static vsp - vsn of 0.2 V drives
Gm * 0.2 V = 4 uA into the dump capacitor for 19 ns of every 20 ns, so the dump node runs to a rail and the
UP or DN drain jumps by up to 1 V at every pulse: several fC of charge sharing against a 4 fC signal.

Cause: the UP chain's NMOS mirror drain sat at 1.26 V against 0.77 V on its diode, and the UP PMOS drain
followed out while its diode sat at vdd - 0.54 V; at L = 0.5 both mirrors have a large channel-length
modulation. The self-equalising dump holds only when the loop is locked (vsp - vsn near 0).

Fix: all signal mirrors are wide-swing cascode mirrors (NMOS cascodes on vbn, about 1.05 V; lvt PMOS
cascodes on vbp = vdd - 0.86 V), so reference and output drains sit at the same voltage; every PMOS in
the bias, mirror and steering paths is lvt; UP steers through lvt PMOS switches and DN through NMOS
switches; two 5-transistor followers in parallel (lvt NMOS pair and lvt PMOS pair, 20 uA each, outputs
summed) hold the dump node at out over 0.5 to 1.3 V (a single NMOS-input follower starved below
out = 0.7 V and let the dump node sit 400 mV off at -40 C). Net charge per reference period at vsp = vsn
is now +0.16 / +0.08 / -0.09 fC at out = 0.6 / 0.9 / 1.2 V (tt, 27 C).
Cost: 10 uA for the two cascode biases, 5 uA for the follower tail bias and 40 uA for the followers
(0.18 mW for the whole cell at 1.8 V).

A measurement trap met on the way: with the real loop filter on out, the current seen in the 13 ns after
a pulse (up to 8 nA) is not pump leakage. The pulse moves out by Q/C2 (up to 25 mV), out relaxes through
R1 with about 6 ns, and the cell's own 21 fF at out (follower input gates, switch junctions) follows it.
With out held by a source the current while pul is low is under 2.4 nA (-40 to 125 C); the charge per
period, integrated over the whole 20 ns, is the figure that counts.
