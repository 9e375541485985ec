* unaset: 16 x 16 self-timed SRAM macro
.include column.spice
.include replica_column.spice
.include column_far.spice
.include row_decoder.spice
.include wires.spice

.subckt unaset CSB WEB A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* input latches; the data latches are clocked and their rails released in writes only
Xlwe WEB CYC CYCB RELB WET WEF LWE VDD VSS input_latch
Xla0 A0 CYC CYCB RELB AT0 AF0 LA0 VDD VSS input_latch
Xla1 A1 CYC CYCB RELB AT1 AF1 LA1 VDD VSS input_latch
Xla2 A2 CYC CYCB RELB AT2 AF2 LA2 VDD VSS input_latch
Xla3 A3 CYC CYCB RELB AT3 AF3 LA3 VDD VSS input_latch
Xld0 D0 CYCW CYCWB RELDB DT0 DF0 LD0 VDD VSS input_latch
Xld1 D1 CYCW CYCWB RELDB DT1 DF1 LD1 VDD VSS input_latch
Xld2 D2 CYCW CYCWB RELDB DT2 DF2 LD2 VDD VSS input_latch
Xld3 D3 CYCW CYCWB RELDB DT3 DF3 LD3 VDD VSS input_latch
Xld4 D4 CYCW CYCWB RELDB DT4 DF4 LD4 VDD VSS input_latch
Xld5 D5 CYCW CYCWB RELDB DT5 DF5 LD5 VDD VSS input_latch
Xld6 D6 CYCW CYCWB RELDB DT6 DF6 LD6 VDD VSS input_latch
Xld7 D7 CYCW CYCWB RELDB DT7 DF7 LD7 VDD VSS input_latch
Xld8 D8 CYCW CYCWB RELDB DT8 DF8 LD8 VDD VSS input_latch
Xld9 D9 CYCW CYCWB RELDB DT9 DF9 LD9 VDD VSS input_latch
Xld10 D10 CYCW CYCWB RELDB DT10 DF10 LD10 VDD VSS input_latch
Xld11 D11 CYCW CYCWB RELDB DT11 DF11 LD11 VDD VSS input_latch
Xld12 D12 CYCW CYCWB RELDB DT12 DF12 LD12 VDD VSS input_latch
Xld13 D13 CYCW CYCWB RELDB DT13 DF13 LD13 VDD VSS input_latch
Xld14 D14 CYCW CYCWB RELDB DT14 DF14 LD14 VDD VSS input_latch
Xld15 D15 CYCW CYCWB RELDB DT15 DF15 LD15 VDD VSS input_latch

* control
Xctl CSB SET WLF FSLOWR LWE WEF CYC CYCB CYCW CYCWB RELB RELDB WLEN PREB WEN RD READY DONE VDD VSS control

* row decoder
Xdec AT0 AF0 AT1 AF1 AT2 AF2 AT3 AF3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS row_decoder

* array, bit 15 beside the replica column at the word lines' far end
Xcol0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SET WEN DT0 DF0 RD Q0 VDD VSS column
Xcol1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SET WEN DT1 DF1 RD Q1 VDD VSS column
Xcol2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SET WEN DT2 DF2 RD Q2 VDD VSS column
Xcol3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SET WEN DT3 DF3 RD Q3 VDD VSS column
Xcol4 BL4 BLB4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SET WEN DT4 DF4 RD Q4 VDD VSS column
Xcol5 BL5 BLB5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SET WEN DT5 DF5 RD Q5 VDD VSS column
Xcol6 BL6 BLB6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SET WEN DT6 DF6 RD Q6 VDD VSS column
Xcol7 BL7 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SET WEN DT7 DF7 RD Q7 VDD VSS column
Xcol8 BL8 BLB8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SET WEN DT8 DF8 RD Q8 VDD VSS column
Xcol9 BL9 BLB9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SET WEN DT9 DF9 RD Q9 VDD VSS column
Xcol10 BL10 BLB10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SET WEN DT10 DF10 RD Q10 VDD VSS column
Xcol11 BL11 BLB11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SET WEN DT11 DF11 RD Q11 VDD VSS column
Xcol12 BL12 BLB12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SET WEN DT12 DF12 RD Q12 VDD VSS column
Xcol13 BL13 BLB13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SET WEN DT13 DF13 RD Q13 VDD VSS column
Xcol14 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SET WEN DT14 DF14 RD Q14 VDD VSS column
Xfar BL15 BLB15 FS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SET WLF FSLOW WEN DT15 DF15 RD Q15 VDD VSS column_far

* the detector output repeated beside the far column for its run to the control
Xdetbuf FSLOW FSLOWR VDD VSS detector_buffer

* wire loads; bitlines 15 and FS are wired in the drawn far column
Xwbl0 BL0 BLB0 VSS column_wires
Xwbl1 BL1 BLB1 VSS column_wires
Xwbl2 BL2 BLB2 VSS column_wires
Xwbl3 BL3 BLB3 VSS column_wires
Xwbl4 BL4 BLB4 VSS column_wires
Xwbl5 BL5 BLB5 VSS column_wires
Xwbl6 BL6 BLB6 VSS column_wires
Xwbl7 BL7 BLB7 VSS column_wires
Xwbl8 BL8 BLB8 VSS column_wires
Xwbl9 BL9 BLB9 VSS column_wires
Xwbl10 BL10 BLB10 VSS column_wires
Xwbl11 BL11 BLB11 VSS column_wires
Xwbl12 BL12 BLB12 VSS column_wires
Xwbl13 BL13 BLB13 VSS column_wires
Xwbl14 BL14 BLB14 VSS column_wires
Xwwl0 WL0 VSS row_wire
Xwwl1 WL1 VSS row_wire
Xwwl2 WL2 VSS row_wire
Xwwl3 WL3 VSS row_wire
Xwwl4 WL4 VSS row_wire
Xwwl5 WL5 VSS row_wire
Xwwl6 WL6 VSS row_wire
Xwwl7 WL7 VSS row_wire
Xwwl8 WL8 VSS row_wire
Xwwl9 WL9 VSS row_wire
Xwwl10 WL10 VSS row_wire
Xwwl11 WL11 VSS row_wire
Xwwl12 WL12 VSS row_wire
Xwwl13 WL13 VSS row_wire
Xwwl14 WL14 VSS row_wire
Xwwl15 WL15 VSS row_wire
Xwa0 AT0 AF0 VSS rail_wires
Xwa1 AT1 AF1 VSS rail_wires
Xwa2 AT2 AF2 VSS rail_wires
Xwa3 AT3 AF3 VSS rail_wires
Xwd0 DT0 DF0 VSS rail_wires
Xwd1 DT1 DF1 VSS rail_wires
Xwd2 DT2 DF2 VSS rail_wires
Xwd3 DT3 DF3 VSS rail_wires
Xwd4 DT4 DF4 VSS rail_wires
Xwd5 DT5 DF5 VSS rail_wires
Xwd6 DT6 DF6 VSS rail_wires
Xwd7 DT7 DF7 VSS rail_wires
Xwd8 DT8 DF8 VSS rail_wires
Xwd9 DT9 DF9 VSS rail_wires
Xwd10 DT10 DF10 VSS rail_wires
Xwd11 DT11 DF11 VSS rail_wires
Xwd12 DT12 DF12 VSS rail_wires
Xwd13 DT13 DF13 VSS rail_wires
Xwd14 DT14 DF14 VSS rail_wires
Xwd15 DT15 DF15 VSS rail_wires
Xwctl WLF SET PREB WEN RD CYC CYCB CYCW CYCWB RELB RELDB WLEN VSS control_wires
Xwdet FSLOWR VSS detector_wire
.ends unaset
