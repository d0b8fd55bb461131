# model: the logic's port `ref` is a SystemVerilog keyword

Seen: the scenario bench's instance of pll_ctrl, `.ref(ref_o)`, and a stand-in controller with
`input ref` failed to parse in Icarus 13 (`iverilog -g2012`): "syntax error in instance port
expression(s)".

Cause: `ref` (pass by reference) is a keyword of SystemVerilog 2012, and the interface names the
port `ref`.

Fix: the logic declares the port as the escaped identifier `\ref ` (the same name, "ref", in the
netlist and in Yosys), and every bench connects it as `.\ref (ref_o)`, with the space that ends an
escaped identifier.
