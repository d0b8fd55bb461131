# isobuf: the iso bench's slope read the sampler's kicks at the clock edges

**Seen.** The first cut of benches/iso.py (`signoff sim signoff/isobuf.toml iso --corner tt --at temp=27
-j 1 --out build/sim-iso1`, the uncommitted bench of 2026-12-19 on layout commit fd2b21a) gave
slope_pct = 95.40 with the rising crossings' mean 12 % above the falling ones' (3.90 against 3.45 V/ns,
extracted). The slope at each crossing showed why: every crossing within about 0.1 ns after an edge of the
50 MHz sampling clock (at 10, 20, 30 ns) read 6.5 to 7.7 V/ns, twice the others; crossings 0.7 ns after an
edge read 3 to 8 % low; all the others agreed within 2 % (track phase 2 % below hold).

**Cause.** Where smp and smpb switch, the sampler's switches inject charge and feed the clock through onto
isop/ison (the kick-back that isobuf keeps off the ring). A crossing that falls inside such a kick reads the
kick's edge, not the buffer's slope, and which crossings fall there depends on where the ring's phase falls
against the clock, so the figure moved with the start-up phase rather than with the drawing.

**Fix.** The bench leaves out the crossings within 0.8 ns of a sampling clock edge (SAMPLE_GUARD) and counts
what it left out; it averages the rest over one whole sampling period (as long tracking as holding). With the
kicks left out the rising and falling means agree within 0.1 % (3.477 and 3.474 V/ns, extracted), and
slope_pct = 96.17 at tt, 27 C (`signoff sim signoff/isobuf.toml iso --corner tt --at temp=27 -j 1 --out
build/sim-iso2`, bench commit d310653, 2026-12-19). tests/test_iso.py plants such kicks on a sine
and checks that they are left out.
