* a leaf cell that no block group names
.subckt unaset A0 VDD VSS
Xla0 A0 CYC CYCB RELB AT0 AF0 LA0 VDD VSS input_latch
Xnew AT0 AF0 VDD VSS mystery_cell
.ends unaset
