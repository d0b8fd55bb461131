# Timing constraints of pll_ctrl for the kit's stock OpenROAD flow (flow/config.mk). Times in ns,
# loads in pF (the sky130_fd_sc_hd Liberty's units). The logic is read flat: every name below is a
# port or a register of the flattened netlist (module instance, a dot, the register's name).

current_design pll_ctrl

# ---- Clocks ---------------------------------------------------------------------------------------
# ref: the 50 MHz reference from refbuf. Everything but the few registers below runs on it (rising
# edge; the falling-edge registers make half-period paths, timed as such).
create_clock -name ref -period 20.0 [get_ports ref]
# fb: the divided ring clock. Its fastest is during the band search, when the ring runs in a far
# band at VH: the vco bench's highest frequency over every corner, temperature, sample and band is
# 1380.6 MHz (ff_cold, -40 C, the whole run of commit 48c9a33), which the smallest N = 10 divides to
# 138 MHz; the fb-domain logic (the Gray count of fb edges, the loss-of-reference and cycle-slip
# detectors) is held to 7.0 ns (143 MHz).
create_clock -name fb -period 7.0 [get_ports fb]
# fll_up, fll_dn: the helper detector's pulses clock one toggle register each (rtl/pulse_catch.sv);
# at most one pulse on each a reference period.
create_clock -name fll_up -period 20.0 [get_ports fll_up]
create_clock -name fll_dn -period 20.0 [get_ports fll_dn]
# The reference's jitter and the tree's own uncertainty.
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ---- The specification's 5 % derate on cells and nets, early and late ---------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ---- Ports ---------------------------------------------------------------------------------------
# The register port (reg_cs, reg_we, reg_addr1..0, reg_wdata7..0 in; reg_rdata7..0 out, read
# combinationally from the address) belongs to the host's bus, clocked by the same reference: the
# host takes 30 % of the period on each side (6 ns), the logic the rest.
set reg_in [get_ports {reg_cs reg_we reg_addr* reg_wdata*}]
set_input_delay -clock ref -max 6.0 $reg_in
set_input_delay -clock ref -min 1.0 $reg_in
set_output_delay -clock ref -max 6.0 [get_ports reg_rdata*]
set_output_delay -clock ref -min 0.0 [get_ports reg_rdata*]
# The levels to the analog core and the status flags: taken by the analog drivers and the host
# within the period of the ref edge that sets them; the same 30 % budget.
# The DTC's code and enable (dcode11..0, dtc_en) are loaded by the DTC after its own output's falling
# edge, 12.8 ns or more after the ref edge that sets them (the reference's fall, half a period, and the
# DTC's delay at code 0, 2.8 ns at the least over the corners); swal, set on the falling ref edge, is
# sampled by divn at an fb rising edge, 4 ns or more after it (rtl/ssc.sv): the same 30 % budget
# holds both with room.
set levels [get_ports {band* dlsb ndiv* vt_lo vt_hi fll_en ss_en ring_en bias_en div_rstb gate_en pw1 pw0 lock lor afc_err dcode* dtc_en swal}]
set_output_delay -clock ref -max 6.0 $levels
set_output_delay -clock ref -min 0.0 $levels
# cmp: ph_cmp's decision, latched by ph_cmp at each ref rising edge and valid within 2 ns of it (its
# decision time 0.94 ns at tt, 1 mV of overdrive; the model's cmp_t), never before 0.3 ns (its clock to
# output at the fast corner is longer); the logic takes it at the next ref rising edge.
set_input_delay -clock ref -max 2.0 [get_ports cmp]
set_input_delay -clock ref -min 0.3 [get_ports cmp]
# Drive and load: inputs driven as by a kit buffer; every output drives a kit-transistor driver or
# the host's bus, about 10 fF with its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {reg_cs reg_we reg_addr* reg_wdata* pgood stby_req cmp}]
set_load 0.01 [all_outputs]

# ---- Asynchronous inputs ------------------------------------------------------------------------
# pgood: its fall resets every register at once, its rise passes the two registers of rstsync.
# stby_req: passes a two-register synchroniser (sync2) into ref. Their delay is given against ref
# only so that no path from them counts as unconstrained; the paths are cut.
set_input_delay -clock ref 0.0 [get_ports {pgood stby_req}]
set_false_path -from [get_ports {pgood stby_req}]

# ---- Crossings between ref, fb, fll_up and fll_dn -------------------------------------------------
# Every crossing passes a synchroniser; the paths into each one's first register are cut, with the
# reason, and the two Gray-coded buses are held to a period of their source clock so that no two of
# their bits can change in one sample.

# Gray buses (setup held to one period of the launching clock, clock latency left out; hold cut,
# as the capture is asynchronous to the launch):
#   fbcnt: the 7-bit Gray count of fb edges, sampled on ref; used a whole ref period later
#   (rtl/fbcnt.sv).
set_max_delay 7.0 -ignore_clock_latency -from [get_clocks fb] -to [get_pins u_fbcnt.smp_q*/D]
set_false_path -hold -from [get_clocks fb] -to [get_pins u_fbcnt.smp_q*/D]
#   lockdet: the 2-bit Gray count of ref edges, sampled on fb's rising edge (smp) and on its falling
#   edge (smp_f, the crossing watch); each compared a whole fb period later (rtl/lockdet.sv).
set_max_delay 20.0 -ignore_clock_latency -from [get_clocks ref] -to [get_pins u_lock.smp*/D]
set_false_path -hold -from [get_clocks ref] -to [get_pins u_lock.smp*/D]

# Single levels into two-register synchronisers (sync2, or a register pair of the same kind): the
# first register's input is cut; the second has a whole period to resolve.
#   ref to fb: lor_arm, lor_wide, lor_narrow, mon (lockdet's sync2), the lock flag (fll_ctl's lock_f1,
#   lock_fb on falling fb).
set_false_path -from [get_clocks ref] -to [get_pins {u_lock.u_arm.s1*/D u_lock.u_wide.s1*/D u_lock.u_narrow.s1*/D u_lock.u_mon.s1*/D u_fll.lock_f1*/D}]
#   fb to ref: lor, the cycle slip and the crossing watch's toggle (lockdet's sync2), the stuck-dn flag
#   (fll_ctl's stuck_r1, r2).
set_false_path -from [get_clocks fb] -to [get_pins {u_lock.u_lor.s1*/D u_lock.u_slip.s1*/D u_lock.u_mv.s1*/D u_fll.stuck_r1*/D}]
#   fll_up, fll_dn to ref: each toggle is sampled mid-period on falling ref, then by two rising-ref
#   registers (rtl/pulse_catch.sv).
set_false_path -from [get_clocks fll_up] -to [get_pins u_fll.u_up.s_n*/D]
set_false_path -from [get_clocks fll_dn] -to [get_pins u_fll.u_dn.s_n*/D]
#   fll_dn to fb: the stuck-dn catch register (fll_ctl's dn_stuck, falling fb) samples the dn pulse;
#   it is the first register of the chain dn_stuck, stuck_r1, stuck_r2.
set_false_path -from [get_clocks fll_dn] -to [get_pins u_fll.dn_stuck*/D]
#   fll_dn to fb: the lock pin's cut register (fll_ctl's lock_cut, falling fb) samples the same dn
#   level on the same edge; its output gates the lock pin as a level (below) and is cleared from the
#   fb domain's own lock_fb.
set_false_path -from [get_clocks fll_dn] -to [get_pins u_fll.lock_cut*/D]

# Resets and clears from ref into the other domains. The fb-domain registers leave reset (rst_n)
# and the fb count and lockdet's narrow synchroniser their clear (div_rstb) while the divider is held,
# so fb is static then (rtl/rstsync.sv, rtl/fbcnt.sv, rtl/lockdet.sv); the toggle registers leave reset before the helper is first
# enabled, so no pulse comes then; dn_stuck's clear (arm, from falling ref) ends at any time, and
# dn_stuck is the first register of a synchroniser into ref.
set_false_path -from [get_clocks ref] -to [all_registers -clock {fb fll_up fll_dn} -async_pins]

# Outputs that the fb domain sets: lor gates lock, ss_en and fll_en (rtl/pll_ctrl.sv, fll_ctl) when
# the reference is missing, when no ref edge exists to time them against; the analog core and the
# host take them as levels, and the host reads lock and lor in STATUS (reg_rdata1..0, read
# combinationally). The stuck-dn flag gates fll_en the same way, and lor_fb gates swal (rtl/ssc.sv: a
# reference that stops with swal high does not swallow at every fb edge).
set_false_path -from [get_clocks fb] -to [get_ports {lock lor ss_en fll_en reg_rdata* swal}]
set_false_path -from [get_clocks fll_dn] -to [get_ports fll_en]
