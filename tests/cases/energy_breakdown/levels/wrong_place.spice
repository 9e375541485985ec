* a bit cell in a level that no block group names
.subckt spare_column BL BLB WL VDD VSS
Xcell0 BL BLB WL VDD VSS bitcell
.ends spare_column

.subckt unaset BL BLB WL VDD VSS
Xspare BL BLB WL VDD VSS spare_column
.ends unaset
