# coreclk: architecture and block interfaces

What each analog block must do for its neighbours: the electrical contract between the leaves.
Port names and orders are those of the specification's blocks page. Every figure here is a first-cut
design target at the typical corner (tt, 1.8 V, 27 °C), schematic; the measured figures live in the
benches' output and in the README's table, not here.

## Conventions

- One supply, `vdd` = 1.8 V (1.71 to 1.89 V), `vss` = 0 V. All devices are 1.8 V core devices:
  `sky130_fd_pr__nfet_01v8`, `__pfet_01v8` (and their `_lvt` versions where headroom asks), passives are
  `__cap_mim_m3_1` and `__res_high_po_*`. Bodies: nfet to `vss`, pfet to `vdd`, unless a cell says why not.
- Every MOSFET keeps the kit symbol's junction expressions (ad, as, pd, ps from W and nf): schematics are
  simulated with junction areas.
- Estimated wire loads are never inside a leaf. They sit in the level above (`cells/ring.spice`,
  `cells/core.spice`) as capacitors named `cw_*`, each an estimate of routing capacitance, not a device.
- Enables are active high, rail-to-rail CMOS levels from the logic.
- Bias currents: `bias` sources each `ibN` current from a PMOS mirror into the receiving block's
  `ib` pin, which ends in a diode-connected NMOS to `vss` inside the receiving block (gate = drain = `ib`).
  With `en` low the source is off and the receiving block's mirror starves to zero.

## The loop (N = 16, 800 MHz from 50 MHz)

```
ref_in -> refbuf -> ref ---------------------------> pfd_dz (ref input), logic
              \-> pulser: smp/smpb (track while high, hold while low), pul/pulb (pump window)
ring (3 positions x 2 ring_stage + 2 band_array slices) -> isobuf -> sampler (vsp, vsn)
        vsp/vsn -> sscp1 -> vctrl ; vsp/vsn -> hpf -> sscp2 -> vctrl
ring -> ringbuf -> div2 -> divn -> fb -> pfd_dz -> fll_cp -> vctrl
               \-> clkgate -> outbuf -> clk_out (0.2 pF)
vref (VL, VH) -> vtsw -> vctrl during the band search ; VL also sets the high-pass's common mode
bias -> ib1 (sscp1), ib2 (sscp2), ib3 (fll_cp)
logic ring_en -> stopdly -> ring and isobuf enables (at once on the rise, 8 to 17 ns late on the fall)
```

| quantity | target | set by |
|---|---|---|
| reference | 50 MHz, T = 20 ns | the specification |
| ring frequency, schematic | band 0 at VL at or below 600 MHz; band 31 at VH at or above 1.8 GHz | `band_array`, `ring_stage`: leaves room for an extracted ring at 0.45 to 0.8 of its schematic |
| tuning window | VL = vdd/3 = 0.6 V, VH = 2 vdd/3 = 1.2 V | `vref`, a divider of three equal resistors |
| ring gain Kvco | 100 to 250 MHz/V, roughly equal in every band | the V-to-I of `band_array` |
| band overlap | at least 40 % of a band's span at tt, schematic | band step against Kvco (VH - VL) |
| sampled amplitude | about 0.25 to 0.35 V per side, common mode 0.5 to 0.6 V at `vsp`/`vsn` | `isobuf` into the sampler's hold caps |
| hold capacitors | about 100 fF per side, plus the high-pass's 100 fF | `sampler`, `hpf` |
| pump window | `pul` high for tau = (10 + 2 pw) / 16 of about 1.12 ns (0.70, 0.84, 0.97, 1.12 ns at tt for pw = 0..3, N = 10..16; 1.76 ns at ss_hot and 0.74 ns at ff_cold for pw = 3), starting at least 0.2 ns after `smp` falls, ending before `smp` rises | `pulser`, its `pw1 pw0` from the register's pw field (the logic drives pw = nsel) |
| pump transconductance | Gm = 20 µS from (vsp - vsn) to the output current while `pul` is high, ib = 20 µA | `sscp`, `bias` |
| high-pass | CH = 100 fF, RH = 400 kΩ, pole near 4 MHz, common mode from VL | `hpf` |
| loop filter | R1 = 16 kΩ in series with C1 = 18 pF, C2 = 1.2 pF across (C1/15) | `lpf`, from the loop's sampled-data equations (`model/loop.py`) with the block benches' measured set at tt and the pulser's tau per N |
| helper loop | dead zone about 1.5 ns, pump about 40 µA while UP or DN is high (damping of the helper's phase loop, see `fll_cp`'s sheet) | `pfd_dz`, `fll_cp` |
| dividers | div2 (TSPC) up to 1.8 GHz input; divn 5, 6, 7, 8 for ndiv1..0 = 00, 01, 10, 11 | `div2`, `divn` |
| output | `clk_out` into 0.2 pF, rail to rail at 800 MHz | `clkgate`, `outbuf` |
| the ring's stop | the ring runs on after ring_en falls for longer than the gate's retiming (closed within 2.5 ns at 500 MHz), so that pgood falling with the gate open, which clears gate_en and ring_en together, cuts no pulse: 11.56 / 17.05 / 8.11 ns at tt / ss_hot / ff_cold (the block benches' t_stop, the whole run of commit 5fc6ada) | `stopdly`, the project's own leaf (not on the blocks page): an RC on its fall |

The pulser gained two ports, `pw1 pw0`: the sampled detector's gain in V/rad falls as 1/f (the
isolation buffer's slope in V/s is fixed), so with one pump window the loop gain fell about 1.5
times from N = 10 to N = 16 (500 to 800 MHz). A window that grows as N (tau = (10 + 2 pw) / 16 of its code-3
value, pw = nsel) cancels that, and what is left over N is the ring's Kvco at each lock point.

The loop's numbers and where they come from are written at the head of the loop decks
(`benches/behavioural/loop.sp` and `benches/loop.py`), from the reference thesis *A Low Power
Dual-Path Sub-Sampling PLL Covering 2GHz-4GHz* (Wang and Liang, Lund University), sections 3.1.2
(pump gain with the pulser, its equation 22) and 3.4 (the high-pass's added zero and pole,
equations 38 to 40).
