* offset: sense-amplifier input offset, bisection on the bitline split
* offset_mv is the split that the amplifier adds to BL, so it is positive when the amplifier
* favours BL, and the decision changes at a split of -offset_mv.
.option method=gear klu

* trial step in volts; the coupling turns 1 V into about 80 mV of split
.param step=0
.param bl_step={-max(-step, 0)}
.param blb_step={-max(step, 0)}

* supplies; read enable on, no write, every word line off
Vdd VDD 0 {vdd}
Vbench vbench 0 {vdd}
Vrd RD 0 {vdd}

* precharge off at 0.2 ns and SET at 0.5 ns, both from kit buffers, as in a read
* The 80 fF on SET stands for the other 15 amplifiers' tails and decoupling gates and the SET wiring.
Vpre PREIN 0 pwl(0 0 200p 0 250p {vdd})
Xbpre PREB PREIN vbench 0 sg13g2_buf_2
Vset SETIN 0 pwl(0 0 500p 0 550p {vdd})
Xdrive SET SETIN vbench 0 sg13g2_buf_8
XCset SET 0 cparasitic c=80f

* the column's periphery on the bitlines; the 12 fF a side stands for the wire and the drains of
* 16 cells whose word lines are off, which would only slow the 150 runs down
Xpre BL BLB PREB VDD precharge
Xsense BL BLB SET SL SLB VDD 0 sense_amp
Xlatch SL SLB RD Q VDD 0 output_latch
Xdriver BL BLB 0 0 0 0 write_driver
XCbl BL 0 cparasitic c=12f
XCblb BLB 0 cparasitic c=12f
XCq Q 0 cparasitic c=10f

* The split is coupled onto the floating bitlines once the precharge has let go, by a step on a
* small capacitor on each side, so nothing drives them when SET rises and the charge that the
* pair's gates then draw is part of the offset. No cell is on, so the split holds until SET.
Vbls BLSTEP 0 pwl(0 0 300p 0 400p {bl_step})
Vblbs BLBSTEP 0 pwl(0 0 300p 0 400p {blb_step})
XCcbl BL BLSTEP cparasitic c=2f
XCcblb BLB BLBSTEP cparasitic c=2f

* output latch holding a 0, as after a read, since a latch that resolves during the run kicks SL and SLB
.ic v(xlatch.hold)=0 v(xlatch.holdb)={vdd}

.control
set sl = SL
set slb = SLB
set split_at = 0.48n
.include benches/offset_bisection.inc
quit
.endc
.end
