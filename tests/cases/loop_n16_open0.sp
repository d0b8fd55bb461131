* loop bench: open-loop run 0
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
Vs_fll s_fll 0 0
Xd_fll s_fll fll vdrv 0 drv
Vs_ss s_ss 0 PWL(0 0 5.7e-08 0 5.705e-08 {vdd})
Xd_ss s_ss ss vdrv 0 drv
Vs_gate s_gate 0 0
Xd_gate s_gate gate vdrv 0 drv
Vref refsrc 0 0
Rref refsrc ref_in 50
Xcore ref_in b4 b3 b2 b1 b0 dl n1 n0 vtlo vthi fll ss ring bias rstb gate pw1 pw0
+ dc0 dc0 dc0 dc0 dc0 dc0 dc0 dc1 dc0 dc0 dc0 dc0 dtc swal
+ ref fb fll_up fll_dn cmp clk_out vdd 0 core
Cload clk_out 0 0.2p
.ic v(xcore.vctrl)=0.832049 v(xcore.xlpf.n1)=0.832049
* the operating point holds the first ring stage apart; the ring starts when the transient releases it
.ic v(xcore.xring.r1p)={vdd} v(xcore.xring.r1n)=0
* only the probed vectors are kept (the run's memory grows with every node's record otherwise)
.save v(xcore.rop) v(xcore.ron) v(fb) v(xcore.vctrl)
.options method=trap
.tran 2.5e-11 8.7e-08 0 2.5e-11
.control
set num_threads=1
run
wrdata DATAFILE v(xcore.rop) v(xcore.ron) v(fb) v(xcore.vctrl)
.endc
.end
