* model: sense latch at its metastable point with SET high, and its differential conductance there
.include "@HEADER@"
.include "@NETLIST@"
.option klu

Vdd vdd 0 {vdd}
Vset set 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}

* the sense nodes tied by a source whose voltage is the trial difference
Xsense bl blb set sl slb vdd 0 sense_amp
Vtie sl slb 0

* a second latch whose nodes are held together at a common level, for the current that discharges them
Xcommon bl blb set cm cmb vdd 0 sense_amp
Vcommon cm 0 {vdd}
Vcommontie cm cmb 0

.control
set wr_singlescale
set wr_vecnames
dc vtie -@STEP_MV@m @STEP_MV@m @STEP_MV@m
wrdata latch.txt v(sl) v(slb) i(vtie)
dc vcommon 0 @VDD@ 0.005
wrdata common.txt i(vcommon)
quit
.endc
.end
