# model: the scenario bench hung at time 0

Seen: the first scenario run printed nothing for three minutes and wrote an empty events file.

Cause: the reference generator waited only for the parameters (m.ready) and then took half of
`period`, which the scenario's initial block had not set yet: a half period of 0, so the generator
looped at time 0 for ever.

Fix: the generator waits for `m.ready && period > 0.0`, and `period` starts at 0.0.
