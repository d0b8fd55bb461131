* loop bench: closed loop at N = 16, started in the sequencer's order, with a reference phase step
.include "@HEADER@"
.include "@NETLIST@"
.include "@RINGNET@"
.include "@ROOT@/cells/core.spice"
.include "@ROOT@/benches/lib/drivers.spice"
Vdd vdd 0 {vdd}
* the drivers have a supply of their own, which the power figure leaves out
Vdrv vdrv 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Xd_b0 hi b0 vdrv 0 drv
Xd_b1 lo b1 vdrv 0 drv
Xd_b2 lo b2 vdrv 0 drv
Xd_b3 lo b3 vdrv 0 drv
Xd_b4 hi b4 vdrv 0 drv
Xd_dl lo dl vdrv 0 drv
Xd_n1 hi n1 vdrv 0 drv
Xd_n0 hi n0 vdrv 0 drv
Xd_vtlo lo vtlo vdrv 0 drv
Xd_vthi lo vthi vdrv 0 drv
Xd_bias hi bias vdrv 0 drv
Xd_ring hi ring vdrv 0 drv
Xd_pw1 hi pw1 vdrv 0 drv
Xd_pw0 hi pw0 vdrv 0 drv
Xd_dtc hi dtc vdrv 0 drv
Xd_swal lo swal vdrv 0 drv
Xd_dc1 hi dc1 vdrv 0 drv
Xd_dc0 lo dc0 vdrv 0 drv
Vs_rstb s_rstb 0 PWL(0 0 2e-08 0 2.005e-08 {vdd})
Xd_rstb s_rstb rstb vdrv 0 drv
Vs_fll s_fll 0 PWL(0 0 5.7e-08 0 5.705e-08 {vdd})
Xd_fll s_fll fll vdrv 0 drv
Vs_ss s_ss 0 PWL(0 0 5.7e-08 0 5.705e-08 {vdd})
Xd_ss s_ss ss vdrv 0 drv
Vs_gate s_gate 0 PWL(0 0 9.7e-08 0 9.705e-08 {vdd})
Xd_gate s_gate gate vdrv 0 drv
Vref refsrc 0 PWL(0 0 6.08613461e-09 0 6.18613461e-09 {vdd} 1.60861346e-08 {vdd} 1.61861346e-08 0 2.60861346e-08 0 2.61861346e-08 {vdd} 3.60861346e-08 {vdd} 3.61861346e-08 0 4.60861346e-08 0 4.61861346e-08 {vdd} 5.60861346e-08 {vdd} 5.61861346e-08 0 6.60861346e-08 0 6.61861346e-08 {vdd} 7.60861346e-08 {vdd} 7.61861346e-08 0 8.60861346e-08 0 8.61861346e-08 {vdd} 9.60861346e-08 {vdd} 9.61861346e-08 0 1.06086135e-07 0 1.06186135e-07 {vdd} 1.16086135e-07 {vdd} 1.16186135e-07 0 1.26086135e-07 0 1.26186135e-07 {vdd} 1.36086135e-07 {vdd} 1.36186135e-07 0 1.46086135e-07 0 1.46186135e-07 {vdd} 1.56086135e-07 {vdd} 1.56186135e-07 0 1.66086135e-07 0 1.66186135e-07 {vdd} 1.76086135e-07 {vdd} 1.76186135e-07 0 1.86086135e-07 0 1.86186135e-07 {vdd} 1.96086135e-07 {vdd} 1.96186135e-07 0 2.06086135e-07 0 2.06186135e-07 {vdd} 2.16086135e-07 {vdd} 2.16186135e-07 0 2.26086135e-07 0 2.26186135e-07 {vdd} 2.36086135e-07 {vdd} 2.36186135e-07 0 2.46086135e-07 0 2.46186135e-07 {vdd} 2.56086135e-07 {vdd} 2.56186135e-07 0 2.66086135e-07 0 2.66186135e-07 {vdd} 2.76086135e-07 {vdd} 2.76186135e-07 0 2.86086135e-07 0 2.86186135e-07 {vdd} 2.96086135e-07 {vdd} 2.96186135e-07 0 3.06086135e-07 0 3.06186135e-07 {vdd} 3.16086135e-07 {vdd} 3.16186135e-07 0 3.26086135e-07 0 3.26186135e-07 {vdd} 3.36086135e-07 {vdd} 3.36186135e-07 0 3.46086135e-07 0 3.46186135e-07 {vdd} 3.56086135e-07 {vdd} 3.56186135e-07 0 3.66086135e-07 0 3.66186135e-07 {vdd} 3.76086135e-07 {vdd} 3.76186135e-07 0 3.86086135e-07 0 3.86186135e-07 {vdd} 3.96086135e-07 {vdd} 3.96186135e-07 0 4.06086135e-07 0 4.06186135e-07 {vdd} 4.16086135e-07 {vdd} 4.16186135e-07 0 4.26086135e-07 0 4.26186135e-07 {vdd} 4.36086135e-07 {vdd} 4.36186135e-07 0 4.46086135e-07 0 4.46186135e-07 {vdd} 4.56086135e-07 {vdd} 4.56186135e-07 0 4.66086135e-07 0 4.66186135e-07 {vdd} 4.76086135e-07 {vdd} 4.76186135e-07 0 4.86086135e-07 0 4.86186135e-07 {vdd} 4.96086135e-07 {vdd} 4.96186135e-07 0 5.06086135e-07 0 5.06186135e-07 {vdd} 5.16086135e-07 {vdd} 5.16186135e-07 0 5.26086135e-07 0 5.26186135e-07 {vdd} 5.36086135e-07 {vdd} 5.36186135e-07 0 5.46086135e-07 0 5.46186135e-07 {vdd} 5.56086135e-07 {vdd} 5.56186135e-07 0 5.66086135e-07 0 5.66186135e-07 {vdd} 5.76086135e-07 {vdd} 5.76186135e-07 0 5.86086135e-07 0 5.86186135e-07 {vdd} 5.96086135e-07 {vdd} 5.96186135e-07 0 6.06086135e-07 0 6.06186135e-07 {vdd} 6.16086135e-07 {vdd} 6.16186135e-07 0 6.26086135e-07 0 6.26186135e-07 {vdd} 6.36086135e-07 {vdd} 6.36186135e-07 0 6.46086135e-07 0 6.46186135e-07 {vdd} 6.56086135e-07 {vdd} 6.56186135e-07 0 6.66086135e-07 0 6.66186135e-07 {vdd} 6.76086135e-07 {vdd} 6.76186135e-07 0 6.86086135e-07 0 6.86186135e-07 {vdd} 6.96086135e-07 {vdd} 6.96186135e-07 0 7.06086135e-07 0 7.06186135e-07 {vdd} 7.16086135e-07 {vdd} 7.16186135e-07 0 7.26086135e-07 0 7.26186135e-07 {vdd} 7.36086135e-07 {vdd} 7.36186135e-07 0 7.46086135e-07 0 7.46186135e-07 {vdd} 7.56086135e-07 {vdd} 7.56186135e-07 0 7.66116135e-07 0 7.66216135e-07 {vdd} 7.76116135e-07 {vdd} 7.76216135e-07 0 7.86116135e-07 0 7.86216135e-07 {vdd} 7.96116135e-07 {vdd} 7.96216135e-07 0 8.06116135e-07 0 8.06216135e-07 {vdd} 8.16116135e-07 {vdd} 8.16216135e-07 0 8.26116135e-07 0 8.26216135e-07 {vdd} 8.36116135e-07 {vdd} 8.36216135e-07 0 8.46116135e-07 0 8.46216135e-07 {vdd} 8.56116135e-07 {vdd} 8.56216135e-07 0 8.66116135e-07 0 8.66216135e-07 {vdd} 8.76116135e-07 {vdd} 8.76216135e-07 0 8.86116135e-07 0 8.86216135e-07 {vdd} 8.96116135e-07 {vdd} 8.96216135e-07 0 9.06116135e-07 0 9.06216135e-07 {vdd} 9.16116135e-07 {vdd} 9.16216135e-07 0 9.26116135e-07 0 9.26216135e-07 {vdd} 9.36116135e-07 {vdd} 9.36216135e-07 0 9.46116135e-07 0 9.46216135e-07 {vdd} 9.56116135e-07 {vdd} 9.56216135e-07 0 9.66116135e-07 0 9.66216135e-07 {vdd} 9.76116135e-07 {vdd} 9.76216135e-07 0 9.86116135e-07 0 9.86216135e-07 {vdd} 9.96116135e-07 {vdd} 9.96216135e-07 0 1.00611613e-06 0 1.00621613e-06 {vdd} 1.01611613e-06 {vdd} 1.01621613e-06 0 1.02611613e-06 0 1.02621613e-06 {vdd} 1.03611613e-06 {vdd} 1.03621613e-06 0 1.04611613e-06 0 1.04621613e-06 {vdd} 1.05611613e-06 {vdd} 1.05621613e-06 0 1.06611613e-06 0 1.06621613e-06 {vdd} 1.07611613e-06 {vdd} 1.07621613e-06 0 1.08611613e-06 0 1.08621613e-06 {vdd} 1.09611613e-06 {vdd} 1.09621613e-06 0 1.10611613e-06 0 1.10621613e-06 {vdd} 1.11611613e-06 {vdd} 1.11621613e-06 0 1.12611613e-06 0 1.12621613e-06 {vdd} 1.13611613e-06 {vdd} 1.13621613e-06 0 1.14611613e-06 0 1.14621613e-06 {vdd} 1.15611613e-06 {vdd} 1.15621613e-06 0 1.16611613e-06 0 1.16621613e-06 {vdd} 1.17611613e-06 {vdd} 1.17621613e-06 0 1.18611613e-06 0 1.18621613e-06 {vdd} 1.19611613e-06 {vdd} 1.19621613e-06 0 1.20611613e-06 0 1.20621613e-06 {vdd} 1.21611613e-06 {vdd} 1.21621613e-06 0 1.22611613e-06 0 1.22621613e-06 {vdd} 1.23611613e-06 {vdd} 1.23621613e-06 0 1.24611613e-06 0 1.24621613e-06 {vdd} 1.25611613e-06 {vdd} 1.25621613e-06 0 1.26611613e-06 0 1.26621613e-06 {vdd} 1.27611613e-06 {vdd} 1.27621613e-06 0)
Rref refsrc ref_in 50
Xcore ref_in b4 b3 b2 b1 b0 dl n1 n0 vtlo vthi fll ss ring bias rstb gate pw1 pw0
+ dc0 dc0 dc0 dc0 dc0 dc0 dc0 dc1 dc0 dc0 dc0 dc0 dtc swal
+ ref fb fll_up fll_dn cmp clk_out vdd 0 core
Cload clk_out 0 0.2p
.ic v(xcore.vctrl)=0.837589 v(xcore.xlpf.n1)=0.837589
* the operating point holds the first ring stage apart; the ring starts when the transient releases it
.ic v(xcore.xring.r1p)={vdd} v(xcore.xring.r1n)=0
* only the probed vectors are kept (the run's memory grows with every node's record otherwise)
.save v(xcore.smp) v(xcore.rop) v(xcore.ron) v(xcore.vctrl) v(clk_out) i(vdd) v(ref) v(fb) v(fll_up) v(fll_dn)
.options method=trap
.tran 2.5e-11 1.26612e-06 0 2.5e-11
.control
set num_threads=1
run
wrdata DATAFILE v(xcore.smp) v(xcore.rop) v(xcore.ron) v(xcore.vctrl) v(clk_out) i(vdd) v(ref) v(fb) v(fll_up) v(fll_dn)
.endc
.end
