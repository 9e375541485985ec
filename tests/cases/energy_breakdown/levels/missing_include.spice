* includes a file that is not there
.include column.spice
.include absent.spice

.subckt unaset BL BLB VDD VSS
Xcol0 BL BLB 0 0 0 0 0 VDD VSS column
.ends unaset
