* small energy bench for the deck writer test
.include tests/cases/energy_breakdown/stimulus.inc
.include tests/cases/energy_breakdown/levels/unaset.spice

Xdut a0 d0 csb q0 q1 vmacro 0 unaset
Vdd_macro vmacro 0 {vdd}
.include tests/cases/energy_breakdown/start.inc

.control
save v(csb) i(vdd_macro)
run
set wr_vecnames
wrdata waves.txt v(csb) i(vdd_macro)
.endc
.end
