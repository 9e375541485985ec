* unaset array leakage, word lines off and bitlines precharged, and the macro's standby current
.include benches/generated/leakage.inc
* far column start state by its schematic names where far_view_schematic = 1
.param far_view_schematic=0
.include benches/generated/macro_start.inc
.include benches/macro_bench.inc
.include spice/unaset.spice

* array: cells, precharge and word-line drivers on their own supplies
Vcell vcell 0 {vdd}
Vpre vpre 0 {vdd}
Vdrv vdrv 0 {vdd}

* whole macro in standby beside it, CSB high
Vdd_macro vmacro 0 {vdd}
Vbench vbench 0 {vdd}
Vcsb csb_src 0 {vdd}
Vweb web_src 0 {vdd}
Va0 a0_src 0 0
Va1 a1_src 0 0
Va2 a2_src 0 0
Va3 a3_src 0 0
Vd0 d0_src 0 0
Vd1 d1_src 0 0
Vd2 d2_src 0 0
Vd3 d3_src 0 0
Vd4 d4_src 0 0
Vd5 d5_src 0 0
Vd6 d6_src 0 0
Vd7 d7_src 0 0
Vd8 d8_src 0 0
Vd9 d9_src 0 0
Vd10 d10_src 0 0
Vd11 d11_src 0 0
Vd12 d12_src 0 0
Vd13 d13_src 0 0
Vd14 d14_src 0 0
Vd15 d15_src 0 0
.option method=gear klu

.control
save i(vcell) i(vpre) i(vdd_macro)
tran 100p 50n
set wr_singlescale
set wr_vecnames
wrdata waves.txt i(vcell) i(vpre) i(vdd_macro)
quit
.endc
.end
