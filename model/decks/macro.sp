* model: whole macro, write and read of word 15, for the access that the model is compared with
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/generated/model.inc"
.include "@ROOT@/benches/macro_bench.inc"
.include "@LEVELS@"
.option klu

Vdd_macro vmacro 0 {vdd}
Vbench vbench 0 {vdd}
.param far_view_schematic=0
.include "@ROOT@/benches/generated/macro_start.inc"

* every Q starts at the inverse of the word written
@STATES@

.control
set wr_singlescale
set wr_vecnames
save @SAVES@
run
wrdata macro.txt @SAVES@
quit
.endc
.end
