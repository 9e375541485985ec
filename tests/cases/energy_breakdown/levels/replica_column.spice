* FS line with two dummy cells, their word lines held off and BLB tied high
.subckt replica_column FS WL0 WL1 PREB VDD VSS
Xdummy0 FS VDD VSS VDD VSS dummy_cell
Xdummy1 FS VDD VSS VDD VSS dummy_cell
Xpre FS FS PREB VDD precharge
.ends replica_column
