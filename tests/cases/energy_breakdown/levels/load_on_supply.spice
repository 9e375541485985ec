* a wire load between the supply and ground
.subckt unaset A0 VDD VSS
Xla0 A0 CYC CYCB RELB AT0 AF0 LA0 VDD VSS input_latch
Xwvdd VDD VSS cparasitic c=5f
.ends unaset
