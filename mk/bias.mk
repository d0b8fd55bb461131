# Standby: both options for bias_en in standby (high, the logic's; low, for comparison) and the
# planned option at the other end of the temperature range, at one corner (CORNER=tt). The sign-off's
# bias bench runs the planned option alone. Recorded results: docs/standby.md.

.PHONY: standby-options

standby-options: cells extracted ## the bias bench with both standby options and both temperature ends (CORNER=tt)
	BIAS_OPTIONS=1 signoff sim $(CONFIG) bias --corner $(CORNER) --samples 0 -j 1 --out build/standby-options
