# Standby exit: the helper spent 2.6 us slipping the ring

Seen: the logic bench around the model (`make logic`, interim tt parameters): relock 2.6 us after
the standby's exit (the specification asks 1.5 us), with the frequency right from the start.

Cause: after the ring's restart the divider's first edge lands up to a quarter of a reference
period from the reference's edge. The helper can only bring fb into its dead zone by slipping the
ring by several cycles, through a frequency excursion of its underdamped first-cut filter; the
first hand-over then failed and the retry waited for the helper to settle.

Fix: after a standby, or a loss of reference, shorter than 6 us (KEPT_MAX = 300 periods; vctrl then
drifts by at most 24 mV at the worst leak seen, 0.6 to 0.8 % of f) the relock hands over to
the sub-sampling loop at once, and a fight is taken as static at once: the helper stands aside and
the sub-sampling loop relocks the ring's phase on the kept frequency. The model bench then gave
1.03 us from standby and 1.2 us from the reference's return. Longer ones keep the helper's path.
