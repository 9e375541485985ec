* offset: sense-amplifier input offset, bisection on the bitline split
* offset_mv is the split that the amplifier adds to BL, so it is positive when the amplifier
* favours BL, and the decision changes at a split of -offset_mv.
.option method=gear klu

.param split=0
.param bl_start={vdd - max(-split, 0)}
.param blb_start={vdd - max(split, 0)}

* supplies and read enable
Vdd VDD 0 {vdd}
Vrd RD 0 {vdd}

* SET from a kit buffer, about 100 ps from 10 to 90 percent at tt
* The 110 fF gives the same edge as 15 more amplifiers as transistors and 10 fF of wire.
Vset SETIN 0 pwl(0 0 300p 0 350p {vdd})
Xdrive SET SETIN VDD 0 sg13g2_buf_8
XCset SET 0 cparasitic c=110f

* amplifier and its loads
Xsense BL BLB SET SL SLB VDD 0 sense_amp
Xlatch SL SLB RD Q VDD 0 output_latch
XCbl BL 0 cparasitic c=15f
XCblb BLB 0 cparasitic c=15f
XCq Q 0 cparasitic c=12f

* The bitlines float from a precharged start, one lowered by the trial split. No cell is
* attached, so the split stays as set; in the array a read cell moves a bitline about 0.3 V
* in 100 ps at tt, which is why the offset is found with the bitlines held still.
.ic v(BL)={bl_start} v(BLB)={blb_start} v(Xlatch.HOLD)=0

.control
set lower = -0.064
set upper = 0.064
set failed = 0

* ends first, then 12 halvings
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
  alterparam split = $trial
  reset
  save v(SL) v(SLB) v(VDD)
  tran 2p 1.5n

  * decision at the end of the run
  set decided = 0
  let last = length(time) - 1
  if time[last] > 1.49n
    let gap = v(SL)[last] - v(SLB)[last]
    let full = 0.5 * v(VDD)[last]
    set decided = 1
  end
  if $decided = 0
    echo "offset: transient stopped early at split $trial"
    set failed = 1
    break
  end
  if $now < 2
    if abs(gap) < full
      echo "offset: no full decision at split $trial"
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
  else
    if gap > 0
      set upper = $trial
    else
      set lower = $trial
    end
  end
  destroy all
  let step = $now + 1
end

if $failed = 0
  let offset = -500 * ($lower + $upper)
  echo "offset_mv = $&offset"
end
quit
.endc
.end
