* model: read column, word line 15 to SET, split and Q, with the far column, the replica and 16 sense amplifiers
.include "@HEADER@"
.include "@NETLIST@"
.include "@LEVELS@"
.option klu

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vrd rd 0 {vdd}

* precharge off at 0.5 ns, row 15 selected at 1 ns, through kit buffers and a real word-line driver
Vpre preb_src 0 PWL(0 0 0.5n 0 0.6n {vdd})
Vsel sel_src 0 PWL(0 0 1.0n 0 1.1n {vdd})
Xbpre preb preb_src vbench 0 sg13g2_buf_8
Xbpa pa sel_src vbench 0 sg13g2_buf_2
Xbpb pb sel_src vbench 0 sg13g2_buf_2
Xdrv pa pb wl15 vdd 0 wl_driver
Xwwl wl15 0 row_wire

* far column and replica; the other rows stay off and there is no write
Xfar bl15 blb15 fs 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 preb set 0 fslow 0 0 0 rd q15 vdd 0 column_far
Xwctl 0 set preb 0 rd 0 0 0 0 0 0 0 0 control_wires

* the other 15 columns: accessed cell, precharge, sense amplifier and output latch
@COLUMNS@

* Q loads: a kit flip-flop's D pin and 10 fF, as in the macro benches
@LOADS@

* start state: row 15 holds the word, every Q its inverse
@STATES@

* tail threshold at this corner: gate voltage for 100 nA per square on a lone finger of the tail (0.35/0.13 um)
Xvt vtd vtg 0 0 sg13_lv_nmos w=0.35u l=0.13u
Vvtd vtd 0 {vdd}
Vvtg vtg 0 0

.control
set wr_singlescale
set wr_vecnames
save v(wl15) v(fs) v(fslow) v(set) v(bl15) v(blb15) @QS@ i(vvtd)
tran 10p 4n
wrdata read_column.txt v(wl15) v(fs) v(fslow) v(set) v(bl15) v(blb15) @QS@
dc vvtg 0 1 5m
meas dc tailvt when i(vvtd)=-0.2692e-6
print tailvt
quit
.endc
.end
