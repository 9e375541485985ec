* instances a subcircuit that has no netlist
.subckt unaset A0 VDD VSS
Xla0 A0 CYC CYCB RELB AT0 AF0 LA0 VDD VSS input_latch
Xghost AT0 AF0 VDD VSS ghost_cell
.ends unaset
