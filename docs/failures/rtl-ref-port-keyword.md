# pll_ctrl: the port `ref` would not compile

Seen: the first `iverilog -g2012` of rtl/*.sv stopped with "syntax error" and "Errors in port
declarations" at the port list of pll_ctrl.

Cause: `ref` is a SystemVerilog keyword (a pass-by-reference argument direction); the interface
names the reference input `ref`.

Fix: the port is the escaped identifier `\ref ` (with its closing space). Its name in the netlist,
in Yosys's output and for a connection by name is `ref`; SystemVerilog benches connect it as
`.\ref (net)`. Inside pll_ctrl it is copied to `ref_clk` at once.
