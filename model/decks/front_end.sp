* model: front end of a read of word 15, CSB to the far end of the word line
.include "@HEADER@"
.include "@NETLIST@"
.include "@LEVELS@"
.include "@FRONT_END@"
.option klu

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* a read of word 15 from standby: CSB falls at 1 ns, WEB and the address are high, data low
Vcsb csb_src 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
Vhigh high_src 0 {vdd}
Vlow low_src 0 0
Xbcsb csb csb_src vbench 0 sg13g2_buf_2
Xbweb web high_src vbench 0 sg13g2_buf_2
Xba0 a0 high_src vbench 0 sg13g2_buf_2
Xba1 a1 high_src vbench 0 sg13g2_buf_2
Xba2 a2 high_src vbench 0 sg13g2_buf_2
Xba3 a3 high_src vbench 0 sg13g2_buf_2
@DATA_INPUTS@

Xdut csb web a0 a1 a2 a3 @DATA@ q15 vdd 0 model_front_end
Xff15 ff15 0 q15 0 vbench 0 sg13g2_dfrbpq_1
Xcq15 q15 0 cparasitic c=10f

@STATES@

.control
set wr_singlescale
set wr_vecnames
save v(csb) v(xdut.cyc) v(xdut.at0) v(xdut.at1) v(xdut.at2) v(xdut.at3) v(xdut.wl15)
tran 10p 2.5n
wrdata front_end.txt v(csb) v(xdut.cyc) v(xdut.at0) v(xdut.at1) v(xdut.at2) v(xdut.at3) v(xdut.wl15)
quit
.endc
.end
