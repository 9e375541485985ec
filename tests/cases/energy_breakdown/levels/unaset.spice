* small macro for the flattener tests: two latches, control, two columns and a replica column
.include column.spice
.include replica_column.spice

.subckt unaset A0 D0 CSB Q0 Q1 VDD VSS
Xla0 A0 CYC CYCB RELB AT0 AF0 LA0 VDD VSS input_latch
Xld0 D0 CYC CYCB RELB DT0 DF0 LD0 VDD VSS input_latch
Xctl CSB CYC CYCB RELB PREB VDD VSS control
Xcol0 BL0 BLB0 AT0 AF0 PREB DT0 DF0 VDD VSS column
Xcol1 BL1 BLB1 AT0 AF0 PREB DT0 DF0 VDD VSS column
Xrep FS AT0 AF0 PREB VDD VSS replica_column
Xwbl0 BL0 VSS cparasitic c=8f
Xwbl1 BL1 VSS cparasitic c=8f
.ends unaset
