code of passes that end in a runt at b8, on the core as the macro drives and loads it

.include ../spice/tdc.spice
.csparam supply={vdd} half={vdd/2} low_target=0.35 high_target=0.9

* supply ramped from zero, because the operating point of the closed loop fails to converge cold
vsupply vdd 0 pwl(0 0 2n {vdd})

* stimulus through kit buffers. the control block sets the width of each pass and
* raises run once the search is done
vstart start 0 pulse(0 {vdd} 30n 100p 100p 4.9n 1)
xdrive pulse start vdd 0 sg13g2_buf_2
vhold hold 0 pulse(0 {vdd} 1 100p 100p 1 2)
xrun run hold vdd 0 sg13g2_buf_1
vclear clear 0 pwl(0 0 25n 0 25.1n {vdd})
xclear clear_n clear vdd 0 sg13g2_buf_1

xtdc pulse run clear_n johnson1 johnson2 johnson3 johnson4 johnson5 johnson6 johnson7 johnson8 passes busy vdd 0 tdc

.control
save v(xtdc.head) v(xtdc.tap1) v(xtdc.tap2) v(xtdc.tap3) v(xtdc.tap4) v(xtdc.tap5) v(xtdc.tap6) v(xtdc.tap7) v(xtdc.tap8) v(xtdc.tap9) v(xtdc.tap10) v(xtdc.tap11) v(xtdc.tap12) v(xtdc.tap13) v(xtdc.tap14) v(xtdc.tap15) v(xtdc.tap16)
+ v(passes) v(johnson1) v(johnson2) v(johnson3) v(johnson4) v(johnson5) v(johnson6) v(johnson7) v(johnson8)

* passes
* one 5 ns pass times the cells, a search with run low finds the width at which
* tap16 peaks at half the supply, and the sweep with run high brackets the width
* at which the pass flip-flop toggles. each pass starts after the last one died
let most = 24
let sweep = 10
let widths = vector(most)*0
let positions = vector(most)*0
let phases = vector(most)*0
let toggles = vector(most)*0
let runs = vector(most)*0
let peaks = vector(16)

let failed = 0
let phase = 0
let swept = 0
let raised = 0
let width = 5n
let window_start = 29.5n
let window_end = 75n
let cell = 1.5n
let slope = 40p

stop when time > $&window_end
tran 20p 2u 0 20p
echo runt supply $&supply

let n = 0
while n lt most
  * a run that stopped early leaves the rest of the window without data
  let reached = time[length(time) - 1]
  if reached lt window_end
    echo Error: the transient stopped at $&reached s, before the end of pass $&n
    let failed = 1
    break
  end

  * peak at every tap and position of the pulse's end, 16 at half the supply on tap16
  let k = 0
  foreach node xtdc.tap1 xtdc.tap2 xtdc.tap3 xtdc.tap4 xtdc.tap5 xtdc.tap6 xtdc.tap7 xtdc.tap8 xtdc.tap9 xtdc.tap10 xtdc.tap11 xtdc.tap12 xtdc.tap13 xtdc.tap14 xtdc.tap15 xtdc.tap16
    let peak = -999
    meas tran peak max v($node) from=$&window_start to=$&window_end
    if peak eq -999
      let failed = 1
    end
    let peaks[k] = peak
    let k = k + 1
  end
  let lead = 0
  while lead lt 16
    if peaks[lead] le half
      break
    end
    let lead = lead + 1
  end
  if lead lt 16
    let position = lead + peaks[lead]/half
  else
    let position = 15 + peaks[15]/half
  end

  * return to a1 after the runt
  let peak_time = -999
  meas tran peak_time max_at v(xtdc.tap16) from=$&window_start to=$&window_end
  let back = -999
  meas tran back max v(xtdc.tap1) from=$&peak_time to=$&window_end

  * tap logic at the end of the window, decoded by benches/runt.py
  let read_at = window_end - 0.1n
  let bits = vector(8)
  let k = 0
  foreach node johnson1 johnson2 johnson3 johnson4 johnson5 johnson6 johnson7 johnson8
    let bit = -999
    meas tran bit find v($node) at=$&read_at
    if bit eq -999
      let failed = 1
    end
    let bits[k] = bit
    let k = k + 1
  end
  let level_before = -999
  meas tran level_before find v(passes) at=$&window_start
  let level_after = -999
  meas tran level_after find v(passes) at=$&read_at
  * the pass flip-flop's output through the window, whose every fall clocks the ripple
  * chain of the pass count: its reach over the window, or from 100 ps after its
  * toggle where it toggled
  let passes_from = window_start
  if (level_before gt half) ne (level_after gt half)
    let toggle_at = -999
    meas tran toggle_at when v(passes)=$&half cross=1 from=$&window_start to=$&read_at
    let passes_from = toggle_at + 100p
  end
  let passes_high = -999
  meas tran passes_high max v(passes) from=$&passes_from to=$&read_at
  let passes_low = -999
  meas tran passes_low min v(passes) from=$&passes_from to=$&read_at
  if (peak_time eq -999) or (back eq -999) or (level_before eq -999) or (level_after eq -999)
    let failed = 1
  end
  if (passes_high eq -999) or (passes_low eq -999)
    let failed = 1
  end
  if failed eq 1
    echo Error: a measurement of pass $&n found no data
    break
  end

  let widths[n] = width
  let positions[n] = position
  let phases[n] = phase
  let runs[n] = raised
  let toggles[n] = (level_before gt half) ne (level_after gt half)
  let width_ps = width*1e12
  let peak15 = peaks[14]
  let peak16 = peaks[15]

  * cell delay and a guess of the width a position takes, from the 5 ns pass
  if phase eq 0
    let rise_head = -999
    meas tran rise_head when v(xtdc.head)=$&half rise=1 from=$&window_start to=$&window_end
    let rise_end = -999
    meas tran rise_end when v(xtdc.tap16)=$&half rise=1 from=$&window_start to=$&window_end
    let fall_head = -999
    meas tran fall_head when v(xtdc.head)=$&half fall=1 from=$&window_start to=$&window_end
    let fall_end = -999
    meas tran fall_end when v(xtdc.tap16)=$&half fall=1 from=$&window_start to=$&window_end
    if (rise_head eq -999) or (rise_end eq -999) or (fall_head eq -999) or (fall_end eq -999)
      echo Error: the 5 ns pass did not reach tap16
      let failed = 1
      break
    end
    let cell = (rise_end - rise_head)/16
    let slope = 2*((fall_head - rise_head) - (fall_end - rise_end))/16
    let phase = 1
  else
    if phase eq 1
      if (position ge 15.4) and (position le 16.6)
        let phase = 2

        * slope of the two search passes nearest the target, which serves the
        * sweep better than the 5 ns pass
        let nearest = 0
        let nearest_distance = 99
        let i = 1
        while i le n
          if abs(positions[i] - 16) lt nearest_distance
            let nearest = i
            let nearest_distance = abs(positions[i] - 16)
          end
          let i = i + 1
        end
        let second = 0
        let second_distance = 99
        let i = 1
        while i le n
          if (i ne nearest) and (abs(positions[i] - 16) lt second_distance) and (abs(positions[i] - positions[nearest]) gt 0.1)
            let second = i
            let second_distance = abs(positions[i] - 16)
          end
          let i = i + 1
        end
        if second gt 0
          let slope = abs((widths[nearest] - widths[second])/(positions[nearest] - positions[second]))
        end
      end
    else
      * a pass of the sweep counts if it ended as a runt at b8, with tap15 above three
      * quarters of the supply and no return to a1, and is a search pass otherwise
      if (peak15 ge 0.75*supply) and (back lt half)
        let swept = swept + 1
      else
        let phases[n] = 1
      end
    end
  end
  let shown = phases[n]
  echo runt pass $&n phase $&shown width $&width_ps position $&position tap15 $&peak15 tap16 $&peak16 back $&back before $&level_before after $&level_after high $&passes_high low $&passes_low johnson $&bits
  if swept ge sweep
    break
  end

  * next width: the search aims at tap16 peaking at half the supply, the sweep first
  * at a runt well below and one well above the pass flip-flop's threshold
  let aim = 0
  if phase eq 1
    let aim = 1
    let target = 16
  end
  if phase eq 2
    let low = 15 + low_target*supply/half
    let high = 15 + high_target*supply/half
    let has_low = 0
    let has_high = 0
    let i = 0
    while i le n
      if phases[i] eq 2
        if positions[i] le low + 0.2
          let has_low = 1
        end
        if positions[i] ge high - 0.15
          let has_high = 1
        end
      end
      let i = i + 1
    end
    if has_high eq 0
      let aim = 1
      let target = high
    end
    if has_low eq 0
      let aim = 1
      let target = low
    end
  end
  if aim eq 1
    * nearest passes on either side of the target, and the next ones out
    let lower = 0.5n
    let lower_position = 0
    let lower2 = 0
    let lower2_position = -1
    let upper = 6n
    let upper_position = 17
    let upper2 = 6n
    let upper2_position = 99
    * run high moves the position, so once the sweep has begun only its own passes count
    let counted = 0
    if raised eq 1
      let i = 0
      while i le n
        let counted = counted + runs[i]
        let i = i + 1
      end
    end
    let need = counted gt 0
    let i = 0
    while i le n
      if runs[i] ge need
        if positions[i] lt target
          if widths[i] gt lower
            let lower2 = lower
            let lower2_position = lower_position
            let lower = widths[i]
            let lower_position = positions[i]
          else
            if widths[i] gt lower2
              let lower2 = widths[i]
              let lower2_position = positions[i]
            end
          end
        else
          if widths[i] lt upper
            let upper2 = upper
            let upper2_position = upper_position
            let upper = widths[i]
            let upper_position = positions[i]
          else
            if widths[i] lt upper2
              let upper2 = widths[i]
              let upper2_position = positions[i]
            end
          end
        end
      end
      let i = i + 1
    end
    let span = upper - lower
    let width = lower + span/2
    if (lower_position gt 0.05) and (upper_position lt 16.95)
      let width = lower + span*(target - lower_position)/(upper_position - lower_position)
    end

    * the position runs away below b8, so the step from the nearer side follows the
    * last two passes on that side, or else the shrink of the 5 ns pass
    let from_lower = (lower_position gt 0.05) and ((upper_position ge 16.95) or (target - lower_position le upper_position - target))
    let from_upper = (upper_position lt 16.95) and (from_lower eq 0)
    if from_lower
      let step = slope*(target - lower_position)
      if (lower2_position gt 0.05) and (lower_position gt lower2_position)
        let step = (lower - lower2)*(target - lower_position)/(lower_position - lower2_position)
      end
      if lower + step lt width
        let width = lower + step
      end
    end
    if from_upper
      let step = slope*(upper_position - target)
      if (upper2_position lt 16.95) and (upper2_position gt upper_position)
        let step = (upper2 - upper)*(upper_position - target)/(upper2_position - upper_position)
      end
      if upper - step gt width
        let width = upper - step
      end
    end
    if (upper lt 6n) and (width lt lower + 0.1*span)
      let width = lower + 0.1*span
    end
    if (lower gt 0.5n) and (width gt upper - 0.1*span)
      let width = upper - 0.1*span
    end
  else
    * bisection on the pass flip-flop among the passes of the sweep
    let held = 0
    let flipped = 6n
    let i = 0
    while i le n
      if phases[i] eq 2
        if toggles[i] eq 0
          if widths[i] gt held
            let held = widths[i]
          end
        else
          if widths[i] lt flipped
            let flipped = widths[i]
          end
        end
      end
      let i = i + 1
    end
    if held eq 0
      let width = flipped - slope/4
    else
      if flipped eq 6n
        let width = held + slope/4
      else
        let width = (held + flipped)/2
      end
    end
  end

  * next window, long enough for a pass, the loop gates and a return to a few cells
  let window_start = reached
  let launch = reached + 0.5n
  if (phase eq 2) and (raised eq 0)
    let raised = 1
    let run_rise = reached + 0.2n
    alter @vhold[pulse] = [ 0 $&supply $&run_rise 100p 100p 1 2 ]
    let launch = reached + 2n
  end

  * a pass that came back to a1 may still circulate, so run drops for a loop to stop
  * it at loop_and before the next pass starts
  if (raised eq 1) and (back gt half) and (peak16 gt half)
    let run_fall = reached + 0.2n
    let run_low = 22*cell
    alter @vhold[pulse] = [ $&supply 0 $&run_fall 100p 100p $&run_low 1 ]
    let launch = run_fall + run_low + 2n
  end
  let window_end = launch + 18*cell + width + 2n
  if phase eq 2
    let window_end = launch + 22*cell + width + 2n
  end
  let top = width - 100p
  alter @vstart[pulse] = [ 0 $&supply $&launch 100p 100p $&top 1 ]
  * $& prints six digits, so the stop is set a little late to fall after the window's end
  let stop_at = window_end + 10p
  delete all
  stop when time > $&stop_at
  resume
  let n = n + 1
end

if (failed eq 0) and (swept lt sweep)
  echo Error: the sweep ended after $&swept passes
end
cputime
.endc

.end
