* model: read current of @COUNT@ cells, each with its own mismatch draw
.include "@HEADER@"
.include "@NETLIST@"
.option klu

Vdd vdd 0 {vdd}
Vwl wl 0 {vdd}
Vblb blb 0 {vdd}

* every bitline held at the middle of the read swing
@CELLS@

.control
op
@PRINTS@
quit
.endc
.end
