# bands bench: the NMOS starve loads had their sources on an undefined node

**Seen.** `signoff sim signoff/band_array.toml bands --corner tt` (working tree of commit 41bf7a6,
2026-12-19): both runs stopped with "sweep 1: the n-side current of x is not positive"; the vsn-side
hold source read about 5e-16 A at every code, the vsp side 0.4 to 1.9 mA.

**Cause.** The load devices are copied from the ring_stage netlist, whose NMOS sources and bodies are
on the subcircuit port vss; the bench's ground is node 0, so they floated.

**Fix.** The copy puts the NMOS source and body on 0 (bands.starve_loads); tests/test_bands.py checks
that nine NMOS loads have their source and body on 0. The same command then gave 60.2 % (-40 C) and
57.2 % (125 C) at tt.
