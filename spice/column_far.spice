* far column: the data column beside the replica column, drawn as one core
.subckt column_far BL BLB FS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SET WLF FSLOW WEN DT DF RD Q VDD VSS
Xdata BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SET WEN DT DF RD Q VDD VSS column
Xreplica FS SET WLF FSLOW PREB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS replica_column
.ends column_far
