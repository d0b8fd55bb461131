# The gate bench's duty sweep: the same 32-phase enable sweep at 40 % and 60 % input duty beside the
# row's 50 % deck, at each temperature the bench runs (both ends of the range at ss_hot and ff_cold),
# at one corner (CORNER=tt). The sign-off's gate bench runs the 50 % decks alone: no row reads the
# 40 % and 60 % figures, which the bench prints as notes (each against ck's own narrowest pulse).
# Its log and decks: build/gate-duties.

.PHONY: gate-duties

gate-duties: cells ## the gate bench at 40, 50 and 60 % input duty at one corner (CORNER=tt)
	GATE_DUTIES=1 signoff sim $(CONFIG) gate --corner $(CORNER) --samples 0 --out build/gate-duties

# Recorded (signoff sim of the gate bench with GATE_DUTIES set, the bench as changed after commit
# 0e7327f, 2026-12-20, at tt only; ss_hot and ff_cold not run):
# at 27 C, 50 % input duty 49.28 % (a low pulse); 40 %: narrowest 40.44 % (high), 102.3 % of ck's own
# narrowest pulse; 60 %: 39.29 % (low), 97.1 % of ck's; 250 s of ngspice CPU for the three decks
# against 78 s for the 50 % deck alone.
