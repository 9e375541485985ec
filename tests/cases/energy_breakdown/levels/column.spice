* two cells, precharge and write driver
.subckt column BL BLB WL0 WL1 PREB DT DF VDD VSS
Xcell0 BL BLB WL0 VDD VSS bitcell
Xcell1 BL BLB WL1 VDD VSS bitcell
Xpre BL BLB PREB VDD precharge
Xwd BL BLB DT DF SL VSS write_driver
Cstub SL VSS 1f
.ends column
