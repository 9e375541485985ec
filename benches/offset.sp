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
set lower = -0.8
set upper = 0.8
set failed = 0

* ends first, then 12 halvings; the split is read just before SET rises
let step = 0
while step < 14
  if step = 0
    let trial = $upper
  else
    if step = 1
      let trial = $lower
    else
      let trial = ($lower + $upper) / 2
    end
  end
  set trial = "$&trial"
  set now = "$&step"
  alterparam step = $trial
  reset
  save v(SL) v(SLB) v(VDD) v(BL) v(BLB)
  tran 2p 1.5n 0 5p

  * decision at the end of the run
  set decided = 0
  let last = length(time) - 1
  if time[last] > 1.49n
    let gap = v(SL)[last] - v(SLB)[last]
    let full = 0.5 * v(VDD)[last]
    meas tran bl_at find v(BL) at=0.48n
    meas tran blb_at find v(BLB) at=0.48n
    let trial_split = bl_at - blb_at
    set decided = 1
  end
  if $decided = 0
    echo "offset: transient stopped early at step $trial"
    set failed = 1
    break
  end
  if $now < 2
    if abs(gap) < full
      echo "offset: no full decision at step $trial"
      set failed = 1
      break
    end
    if $now = 0
      if gap < 0
        echo "offset: BLB wins at the upper end $trial"
        set failed = 1
        break
      end
    else
      if gap > 0
        echo "offset: BL wins at the lower end $trial"
        set failed = 1
        break
      end
    end
  end
  if $now = 0
    set split_upper = "$&trial_split"
  end
  if $now = 1
    set split_lower = "$&trial_split"
  end
  if $now > 1
    if gap > 0
      set upper = $trial
      set split_upper = "$&trial_split"
    else
      set lower = $trial
      set split_lower = "$&trial_split"
    end
  end
  destroy all
  let step = $now + 1
end

if $failed = 0
  let offset = -500 * ($split_lower + $split_upper)
  echo "offset_mv = $&offset"
end
quit
.endc
.end
