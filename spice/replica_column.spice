* replica column: FS line with 16 dummy cells, a set generator per row and the fast set
.subckt replica_column FS SET WLF FSLOW PREB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
* dummy cells load FS like a bitline; their word lines are held off and their FS-side nodes tied low
Xdummy0 FS VDD VSS VDD VSS dummy_cell
Xdummy1 FS VDD VSS VDD VSS dummy_cell
Xdummy2 FS VDD VSS VDD VSS dummy_cell
Xdummy3 FS VDD VSS VDD VSS dummy_cell
Xdummy4 FS VDD VSS VDD VSS dummy_cell
Xdummy5 FS VDD VSS VDD VSS dummy_cell
Xdummy6 FS VDD VSS VDD VSS dummy_cell
Xdummy7 FS VDD VSS VDD VSS dummy_cell
Xdummy8 FS VDD VSS VDD VSS dummy_cell
Xdummy9 FS VDD VSS VDD VSS dummy_cell
Xdummy10 FS VDD VSS VDD VSS dummy_cell
Xdummy11 FS VDD VSS VDD VSS dummy_cell
Xdummy12 FS VDD VSS VDD VSS dummy_cell
Xdummy13 FS VDD VSS VDD VSS dummy_cell
Xdummy14 FS VDD VSS VDD VSS dummy_cell
Xdummy15 FS VDD VSS VDD VSS dummy_cell
Xsetgen0 WL0 FS SET WLF VDD VSS set_generator
Xsetgen1 WL1 FS SET WLF VDD VSS set_generator
Xsetgen2 WL2 FS SET WLF VDD VSS set_generator
Xsetgen3 WL3 FS SET WLF VDD VSS set_generator
Xsetgen4 WL4 FS SET WLF VDD VSS set_generator
Xsetgen5 WL5 FS SET WLF VDD VSS set_generator
Xsetgen6 WL6 FS SET WLF VDD VSS set_generator
Xsetgen7 WL7 FS SET WLF VDD VSS set_generator
Xsetgen8 WL8 FS SET WLF VDD VSS set_generator
Xsetgen9 WL9 FS SET WLF VDD VSS set_generator
Xsetgen10 WL10 FS SET WLF VDD VSS set_generator
Xsetgen11 WL11 FS SET WLF VDD VSS set_generator
Xsetgen12 WL12 FS SET WLF VDD VSS set_generator
Xsetgen13 WL13 FS SET WLF VDD VSS set_generator
Xsetgen14 WL14 FS SET WLF VDD VSS set_generator
Xsetgen15 WL15 FS SET WLF VDD VSS set_generator
Xfast FS SET PREB FSLOW VDD VSS fast_set
.ends replica_column
