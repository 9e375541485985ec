* unaset power-up with CSB high, then one write and one read
.include benches/generated/startup.inc
.include benches/macro_bench.inc
.include spice/unaset.spice

* supply ramp with CSB held high; the bench's own cells ramp with the macro. 50 ns is some
* thousand gate delays, so every node follows the supply; the first CSB fall comes 50 ns later
Vdd_macro vmacro 0 PWL(0 0 50n {vdd})
Vbench vbench 0 PWL(0 0 50n {vdd})
.option method=gear klu

.control
save v(csb) v(web) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(csb) v(web) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
quit
.endc
.end
