* unaset read access, CSB fall to the last Q valid
.include benches/generated/access.inc
.include benches/macro_bench.inc
.include spice/unaset.spice

Vdd_macro vmacro 0 {vdd}
Vbench vbench 0 {vdd}
* the operating point at ss_cold and -40 C runs out of the default 100 Newton iterations in gmin stepping;
* trtol=3 with a 50 ps largest step keeps the access within 1.4% of reltol=1e-4 at 20 ps (design notes)
.option method=gear klu itl1=500 itl6=200 trtol=3
* far column start state by its schematic names where far_view_schematic = 1
.param far_view_schematic=0
.include benches/generated/macro_start.inc
.include benches/generated/q_start.inc

* word-line end and precharge, read of word 15 at 17 ns
.meas tran set_rise when v(xdut.set)='vdd/2' rise=1 from=17n to=22n
.meas tran word_line_fall when v(xdut.wl15)='vdd/2' fall=1 from=17n to=22n
.meas tran precharge_on when v(xdut.preb)='vdd/2' fall=1 from=17n to=22n
.meas tran precharge_gap_ps param='(precharge_on - word_line_fall) * 1e12'
.meas tran set_to_word_line_ps param='(word_line_fall - set_rise) * 1e12'

* READY after the write to word 5 at 33.75 ns, which the early CSB fall at 34.85 ns waits for
.meas tran ready_rise when v(xdut.ready)='vdd/2' rise=1 from=34.05n to=38.75n
.meas tran ready_after_write_ns param='(ready_rise - 33.75e-9) * 1e9'

.control
save v(csb) v(web) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.set) v(xdut.preb) v(xdut.ready) v(xdut.wlf) v(xdut.cyc)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(csb) v(web) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.set) v(xdut.wlf) v(xdut.cyc)
quit
.endc
.end
