* data column: 16 cells, precharge, sense amplifier, output latch, write driver
.subckt column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SET WEN DT DF RD Q VDD VSS
Xcell0 BL BLB WL0 VDD VSS bitcell
Xcell1 BL BLB WL1 VDD VSS bitcell
Xcell2 BL BLB WL2 VDD VSS bitcell
Xcell3 BL BLB WL3 VDD VSS bitcell
Xcell4 BL BLB WL4 VDD VSS bitcell
Xcell5 BL BLB WL5 VDD VSS bitcell
Xcell6 BL BLB WL6 VDD VSS bitcell
Xcell7 BL BLB WL7 VDD VSS bitcell
Xcell8 BL BLB WL8 VDD VSS bitcell
Xcell9 BL BLB WL9 VDD VSS bitcell
Xcell10 BL BLB WL10 VDD VSS bitcell
Xcell11 BL BLB WL11 VDD VSS bitcell
Xcell12 BL BLB WL12 VDD VSS bitcell
Xcell13 BL BLB WL13 VDD VSS bitcell
Xcell14 BL BLB WL14 VDD VSS bitcell
Xcell15 BL BLB WL15 VDD VSS bitcell
Xpre BL BLB PREB VDD precharge
Xsa BL BLB SET SL SLB VDD VSS sense_amp
Xout SL SLB RD Q VDD VSS output_latch
Xwd BL BLB WEN DT DF VSS write_driver
.ends column
