* unaset checkerboard and inverse, written and read back, 5 ns cycles
.include benches/generated/pattern.inc
.include benches/macro_bench.inc
.include spice/unaset.spice

Vdd_macro vmacro 0 {vdd}
Vbench vbench 0 {vdd}
* this bench counts bits, so it runs loose (design notes, Simulator settings); rshunt puts 1 pS from
* every node to ground, without which the operating point at ss_cold was not found
.option method=gear klu reltol=5e-3 itl1=500 itl6=200 rshunt=1e12
* far column start state by its schematic names where far_view_schematic = 1
.param far_view_schematic=0
.include benches/generated/macro_start.inc

.control
save v(csb) v(web) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(csb) v(web) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
quit
.endc
.end
