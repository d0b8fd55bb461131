# The flow's setup slack negative: a new synchroniser without its cut

Seen: `make flow` (the flow bench) on the logic with lockdet's crossing watch, by hand, 2026-12-22:
setup_slack_ns = -0.1723 (the slow corner's ref group), against 0.7918 in the whole run of commit
7b81fd0. OpenSTA on the routed netlist at ss_100C_1v60: the worst path ran from lockdet's mv_t (an fb
register, the crossing watch's toggle) into the first register of its synchroniser u_mv (ref), timed
between the two clocks' nearest edges, 1 ns apart.

Cause: flow/constraint.sdc cuts the path into the first register of each synchroniser by name; the new
one was not in its list.

Fix: u_lock.u_mv.s1 joins the fb-to-ref list of cut paths, with its reason in the file's comment, as the
others' are; the falling-edge Gray sample smp_f falls under the existing hold of u_lock.smp* to one ref
period. OpenSTA on the same routed netlist with the mended constraints: setup slack 2.009 ns in the ref
group, 1.194 ns in fb (the slip watch, as before).
`make flow` again with the mended constraints (by hand, 2026-12-22): route_violations = 0,
setup_slack_ns = 1.2146, hold_slack_ns = 0.1233, 1964 cells.
