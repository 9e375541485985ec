* offset of the far column's own sense amplifier, nominal devices: the drawn column's extraction
* against its schematic, so that the difference is what the drawing adds (make offset-far)
.include spice/column.spice
.include spice/replica_column.spice
.include spice/column_far.spice
.include spice/wires.spice
.option method=gear klu

* trial step in volts, coupled onto the floating bitlines as in the offset bench
.param step=0
.param bl_step={-max(-step, 0)}
.param blb_step={-max(step, 0)}

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* precharge off at 0.2 ns from a kit buffer, as in a read
Vpre prein 0 pwl(0 0 200p 0 250p {vdd})
Xbpre preb prein vbench 0 sg13g2_buf_8

* every word line off; FS is pulled low from 0.4 ns by a kit NMOS in place of a selected row's stacks,
* so that the column's own detector and fast set raise SET on its drawn lane, as in a read
Vfsg fsg_src 0 pwl(0 0 400p 0 450p {vdd})
Xbfsg fsg fsg_src vbench 0 sg13g2_buf_2
Xfsp fs fsg 0 0 sg13_lv_nmos w=2u l=0.13u

* far column with read enable on and no write; WLF stays low as the word lines are off
Xfar bl blb fs 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 preb set 0 fslow 0 0 0 vdd q vdd 0 column_far
* Q loaded as in the macro benches: a kit flip-flop's D pin, held in reset, and 10 fF
Xff qff 0 q 0 vbench 0 sg13g2_dfrbpq_1
Xcq q 0 cparasitic c=10f
* the other 15 amplifiers' tails and decoupling gates and their SET wiring, as in the offset bench
XCset set 0 cparasitic c=80f

* split coupling onto the floating bitlines
Vbls blstep 0 pwl(0 0 300p 0 400p {bl_step})
Vblbs blbstep 0 pwl(0 0 300p 0 400p {blb_step})
XCcbl bl blstep cparasitic c=2f
XCcblb blb blbstep cparasitic c=2f

* output latch holding a 0, by the far column's names in each view (far_view_schematic = 1 for the schematic)
.param far_view_schematic=0
.csparam far_view = {far_view_schematic}
.if (far_view_schematic == 1)
.ic v(xfar.xdata.xout.hold)=0 v(xfar.xdata.xout.holdb)={vdd}
.else
.ic v(xfar.xdata_xout_hold)=0 v(xfar.xdata_xout_holdb)={vdd}
.endif

.control
* the regenerating nodes by their names in the view simulated
if far_view = 1
  set sl = xfar.xdata.sl
  set slb = xfar.xdata.slb
else
  set sl = xfar.xdata_sl
  set slb = xfar.xdata_slb
end
set split_at = 0.48n
.include benches/offset_bisection.inc
quit
.endc
.end
