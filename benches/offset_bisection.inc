* Offset bisection on the bitline split, the control body of the offset decks (benches/offset.sp,
* benches/offset_far.sp). The deck sets sl and slb, the amplifier's regenerating nodes, and
* split_at, a moment just before SET rises at which the split is read; the deck's step parameter
* is the trial. It prints offset_mv, the split that the amplifier adds to BL.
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
  save v($sl) v($slb) v(VDD) v(BL) v(BLB)
  tran 2p 1.5n 0 5p

  * decision at the end of the run
  set decided = 0
  let last = length(time) - 1
  if time[last] > 1.49n
    let gap = v($sl)[last] - v($slb)[last]
    let full = 0.5 * v(VDD)[last]
    meas tran bl_at find v(BL) at=$split_at
    meas tran blb_at find v(BLB) at=$split_at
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
