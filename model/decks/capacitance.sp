* model: bitline and FS capacitance of the far column, from a constant-current fall
.include "@HEADER@"
.include "@NETLIST@"
.include "@LEVELS@"
.option klu

Vdd vdd 0 {vdd}

* precharge on until 0.3 ns, then BL and FS are pulled down by fixed currents from 0.5 ns
Vpre preb 0 PWL(0 0 0.3n 0 0.35n {vdd})
Ibl bl 0 PWL(0 0 0.5n 0 0.51n @BL_UA@u)
Ifs fs 0 PWL(0 0 0.5n 0 0.51n @FS_UA@u)

* every word line off, no write, no read enable, SET left to the fast set
Xfar bl blb fs 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 preb set vdd fslow 0 0 0 0 q vdd 0 column_far
Xwset set 0 cparasitic c=10f
Xcq q 0 cparasitic c=10f

@CELL_STATES@

.control
set wr_singlescale
set wr_vecnames
save v(bl) v(blb) v(fs)
tran 5p 4n
wrdata capacitance.txt v(bl) v(blb) v(fs)
quit
.endc
.end
