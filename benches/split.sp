* bitline split at sense: accessed row, far column, replica column, all 16 sense amplifiers on SET
.include spice/column.spice
.include spice/replica_column.spice
.include spice/column_far.spice
.include spice/wires.spice

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
.option method=gear klu

* precharge off at 0.5 ns, row 15 selected at 1 ns, through kit buffers and a real word-line driver
Vpre preb_src 0 PWL(0 0 0.5n 0 0.6n {vdd})
Vsel sel_src 0 PWL(0 0 1.0n 0 1.1n {vdd})
Xbpre preb preb_src vbench 0 sg13g2_buf_8
Xbpa pa sel_src vbench 0 sg13g2_buf_2
Xbpb pb sel_src vbench 0 sg13g2_buf_2
Xdrv pa pb wl15 vdd 0 wl_driver
Xwwl wl15 0 row_wire

* far column and replica; the other rows stay off, no write, read enable on
Xfar bl blb fs 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 preb set 0 fslow 0 0 0 vdd q vdd 0 column_far
Xdetbuf fslow fslowr vdd 0 detector_buffer
Xwdet fslowr 0 detector_wire
Xcq q 0 cparasitic c=10f
Xwctl 0 set preb 0 0 0 0 0 0 0 0 0 0 control_wires

* the other 15 columns: accessed cell, precharge, sense amplifier and output latch
Xcell0 bl0 blb0 wl15 vdd 0 bitcell
Xpre0 bl0 blb0 preb vdd precharge
Xsa0 bl0 blb0 set sl0 slb0 vdd 0 sense_amp
Xout0 sl0 slb0 vdd q0 vdd 0 output_latch
Xw0 bl0 blb0 0 column_wires
Xcell1 bl1 blb1 wl15 vdd 0 bitcell
Xpre1 bl1 blb1 preb vdd precharge
Xsa1 bl1 blb1 set sl1 slb1 vdd 0 sense_amp
Xout1 sl1 slb1 vdd q1 vdd 0 output_latch
Xw1 bl1 blb1 0 column_wires
Xcell2 bl2 blb2 wl15 vdd 0 bitcell
Xpre2 bl2 blb2 preb vdd precharge
Xsa2 bl2 blb2 set sl2 slb2 vdd 0 sense_amp
Xout2 sl2 slb2 vdd q2 vdd 0 output_latch
Xw2 bl2 blb2 0 column_wires
Xcell3 bl3 blb3 wl15 vdd 0 bitcell
Xpre3 bl3 blb3 preb vdd precharge
Xsa3 bl3 blb3 set sl3 slb3 vdd 0 sense_amp
Xout3 sl3 slb3 vdd q3 vdd 0 output_latch
Xw3 bl3 blb3 0 column_wires
Xcell4 bl4 blb4 wl15 vdd 0 bitcell
Xpre4 bl4 blb4 preb vdd precharge
Xsa4 bl4 blb4 set sl4 slb4 vdd 0 sense_amp
Xout4 sl4 slb4 vdd q4 vdd 0 output_latch
Xw4 bl4 blb4 0 column_wires
Xcell5 bl5 blb5 wl15 vdd 0 bitcell
Xpre5 bl5 blb5 preb vdd precharge
Xsa5 bl5 blb5 set sl5 slb5 vdd 0 sense_amp
Xout5 sl5 slb5 vdd q5 vdd 0 output_latch
Xw5 bl5 blb5 0 column_wires
Xcell6 bl6 blb6 wl15 vdd 0 bitcell
Xpre6 bl6 blb6 preb vdd precharge
Xsa6 bl6 blb6 set sl6 slb6 vdd 0 sense_amp
Xout6 sl6 slb6 vdd q6 vdd 0 output_latch
Xw6 bl6 blb6 0 column_wires
Xcell7 bl7 blb7 wl15 vdd 0 bitcell
Xpre7 bl7 blb7 preb vdd precharge
Xsa7 bl7 blb7 set sl7 slb7 vdd 0 sense_amp
Xout7 sl7 slb7 vdd q7 vdd 0 output_latch
Xw7 bl7 blb7 0 column_wires
Xcell8 bl8 blb8 wl15 vdd 0 bitcell
Xpre8 bl8 blb8 preb vdd precharge
Xsa8 bl8 blb8 set sl8 slb8 vdd 0 sense_amp
Xout8 sl8 slb8 vdd q8 vdd 0 output_latch
Xw8 bl8 blb8 0 column_wires
Xcell9 bl9 blb9 wl15 vdd 0 bitcell
Xpre9 bl9 blb9 preb vdd precharge
Xsa9 bl9 blb9 set sl9 slb9 vdd 0 sense_amp
Xout9 sl9 slb9 vdd q9 vdd 0 output_latch
Xw9 bl9 blb9 0 column_wires
Xcell10 bl10 blb10 wl15 vdd 0 bitcell
Xpre10 bl10 blb10 preb vdd precharge
Xsa10 bl10 blb10 set sl10 slb10 vdd 0 sense_amp
Xout10 sl10 slb10 vdd q10 vdd 0 output_latch
Xw10 bl10 blb10 0 column_wires
Xcell11 bl11 blb11 wl15 vdd 0 bitcell
Xpre11 bl11 blb11 preb vdd precharge
Xsa11 bl11 blb11 set sl11 slb11 vdd 0 sense_amp
Xout11 sl11 slb11 vdd q11 vdd 0 output_latch
Xw11 bl11 blb11 0 column_wires
Xcell12 bl12 blb12 wl15 vdd 0 bitcell
Xpre12 bl12 blb12 preb vdd precharge
Xsa12 bl12 blb12 set sl12 slb12 vdd 0 sense_amp
Xout12 sl12 slb12 vdd q12 vdd 0 output_latch
Xw12 bl12 blb12 0 column_wires
Xcell13 bl13 blb13 wl15 vdd 0 bitcell
Xpre13 bl13 blb13 preb vdd precharge
Xsa13 bl13 blb13 set sl13 slb13 vdd 0 sense_amp
Xout13 sl13 slb13 vdd q13 vdd 0 output_latch
Xw13 bl13 blb13 0 column_wires
Xcell14 bl14 blb14 wl15 vdd 0 bitcell
Xpre14 bl14 blb14 preb vdd precharge
Xsa14 bl14 blb14 set sl14 slb14 vdd 0 sense_amp
Xout14 sl14 slb14 vdd q14 vdd 0 output_latch
Xw14 bl14 blb14 0 column_wires

* stored data: the far cell of row 15 holds 1, the rest alternate. The far column is simulated
* from its extraction, which names its nets flat (xdata/xcell0/q becomes xdata_xcell0_q). A corner
* that runs the schematic (make crossings) sets far_view_schematic = 1 for the schematic's names,
* since ngspice stops at an .ic name that the netlist lacks.
.param far_view_schematic=0
.if (far_view_schematic == 1)
.ic v(xfar.xdata.xcell0.q)=0 v(xfar.xdata.xcell0.qb)={vdd}
.ic v(xfar.xdata.xcell1.q)={vdd} v(xfar.xdata.xcell1.qb)=0
.ic v(xfar.xdata.xcell2.q)=0 v(xfar.xdata.xcell2.qb)={vdd}
.ic v(xfar.xdata.xcell3.q)={vdd} v(xfar.xdata.xcell3.qb)=0
.ic v(xfar.xdata.xcell4.q)=0 v(xfar.xdata.xcell4.qb)={vdd}
.ic v(xfar.xdata.xcell5.q)={vdd} v(xfar.xdata.xcell5.qb)=0
.ic v(xfar.xdata.xcell6.q)=0 v(xfar.xdata.xcell6.qb)={vdd}
.ic v(xfar.xdata.xcell7.q)={vdd} v(xfar.xdata.xcell7.qb)=0
.ic v(xfar.xdata.xcell8.q)=0 v(xfar.xdata.xcell8.qb)={vdd}
.ic v(xfar.xdata.xcell9.q)={vdd} v(xfar.xdata.xcell9.qb)=0
.ic v(xfar.xdata.xcell10.q)=0 v(xfar.xdata.xcell10.qb)={vdd}
.ic v(xfar.xdata.xcell11.q)={vdd} v(xfar.xdata.xcell11.qb)=0
.ic v(xfar.xdata.xcell12.q)=0 v(xfar.xdata.xcell12.qb)={vdd}
.ic v(xfar.xdata.xcell13.q)={vdd} v(xfar.xdata.xcell13.qb)=0
.ic v(xfar.xdata.xcell14.q)=0 v(xfar.xdata.xcell14.qb)={vdd}
.ic v(xfar.xdata.xcell15.q)={vdd} v(xfar.xdata.xcell15.qb)=0
.else
.ic v(xfar.xdata_xcell0_q)=0 v(xfar.xdata_xcell0_qb)={vdd}
.ic v(xfar.xdata_xcell1_q)={vdd} v(xfar.xdata_xcell1_qb)=0
.ic v(xfar.xdata_xcell2_q)=0 v(xfar.xdata_xcell2_qb)={vdd}
.ic v(xfar.xdata_xcell3_q)={vdd} v(xfar.xdata_xcell3_qb)=0
.ic v(xfar.xdata_xcell4_q)=0 v(xfar.xdata_xcell4_qb)={vdd}
.ic v(xfar.xdata_xcell5_q)={vdd} v(xfar.xdata_xcell5_qb)=0
.ic v(xfar.xdata_xcell6_q)=0 v(xfar.xdata_xcell6_qb)={vdd}
.ic v(xfar.xdata_xcell7_q)={vdd} v(xfar.xdata_xcell7_qb)=0
.ic v(xfar.xdata_xcell8_q)=0 v(xfar.xdata_xcell8_qb)={vdd}
.ic v(xfar.xdata_xcell9_q)={vdd} v(xfar.xdata_xcell9_qb)=0
.ic v(xfar.xdata_xcell10_q)=0 v(xfar.xdata_xcell10_qb)={vdd}
.ic v(xfar.xdata_xcell11_q)={vdd} v(xfar.xdata_xcell11_qb)=0
.ic v(xfar.xdata_xcell12_q)=0 v(xfar.xdata_xcell12_qb)={vdd}
.ic v(xfar.xdata_xcell13_q)={vdd} v(xfar.xdata_xcell13_qb)=0
.ic v(xfar.xdata_xcell14_q)=0 v(xfar.xdata_xcell14_qb)={vdd}
.ic v(xfar.xdata_xcell15_q)={vdd} v(xfar.xdata_xcell15_qb)=0
.endif
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}

* tail threshold at this corner: gate voltage for 100 nA per square on a lone finger of the tail (0.35/0.13 um)
Xvt vtd vtg 0 0 sg13_lv_nmos w=0.35u l=0.13u
Vvtd vtd 0 {vdd}
Vvtg vtg 0 0

.control
save v(bl) v(blb) v(set) v(fs) v(xfar.xreplica.xfast.fsetb) v(wl15) v(fslow) i(vvtd)
tran 20p 2.6n
let fastset = v(xfar.xreplica.xfast.fsetb)
* tail threshold sweep
dc vvtg 0.1 0.8 10m
meas dc tailvt when i(vvtd)=-0.2692e-6
setplot tran1
let tailvt_col = v(set)*0 + dc1.tailvt
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(bl) v(blb) v(set) v(fs) fastset tailvt_col v(wl15) v(fslow)
quit
.endc
.end
