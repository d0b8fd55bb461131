# loop_n16_*.sp: the loop bench's decks at N = 16

`loop_n16_open0.sp`, `loop_n16_closed.sp` and `loop_n16_refpath.sp` are the open-loop, closed-loop and
reference-path decks that benches/loop.py writes at N = 16 (a run at tt, its paths replaced by
`@HEADER@`, `@NETLIST@`, `@RINGNET@` and `@ROOT@`); tests/test_loop_n.py builds the same decks and
compares them as text. They were the text that the bench wrote before N became a parameter, but for
the ring's include (the run's merged ring, sim/ringnet.py).

What changed with the DTC in the reference path (the specification's spread-spectrum page: in integer
mode the DTC stays there at the logic's integer-mode code CODE_INT = 16):
- open0 and closed: the core's new pins. Four more drivers: dtc_en high (`Xd_dtc`), swal low
  (`Xd_swal`), and the DTC's code from one driver for its ones (`dc1`) and one for its zeros (`dc0`);
  the core's line gains `+ dc0 dc0 dc0 dc0 dc0 dc0 dc0 dc1 dc0 dc0 dc0 dc0 dtc swal` (code11 first:
  16 is code4 alone) and `cmp` after `fll_dn`. Nothing else in these decks moved.
- refpath: refbuf, then the DTC (`Xdtc`, its code tied to the rails as the pulser's pw1 pw0 are, its
  enable through a driver), then the pulser on `ref_d`; pfd_dz on `ref_d` and ph_cmp on `ref` as
  their loads, with the core's wire estimates on `ref_d` (15 fF) and `cmp` (20 fF); two reference
  periods (60 ns, 40 before), since the DTC loads its code after its first falling edge; `v(ref)` and
  `v(ref_d)` written beside `v(smp)` (the DTC's rising delay, by which the reference is placed earlier).
