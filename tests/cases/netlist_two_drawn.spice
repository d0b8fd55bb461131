* netlist_kind test input: written here, the shape of the sign-off's cells file with two drawn cells
* ring_stage, extracted by the project
.subckt ring_stage inp inn outp outn vsn vsp vdd vss
.ends ring_stage
* isobuf, extracted by the project
.subckt isobuf inp inn outp outn en vdd vss
.ends isobuf
.subckt vref en vl vh vdd vss
.ends vref
