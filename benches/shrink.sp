shrink of each cell at a 5 ns input

.include ../spice/tdc.spice
.param width=5n k0=78
.csparam k0={k0} width={width} half={vdd/2} settle=29n stop=600n

* supply ramped from zero, because the operating point of the closed loop fails to converge cold.
* the stack nodes of the cells need about 25 ns to settle after the ramp, so the pulse comes at 30 ns
vsupply vdd 0 pwl(0 0 2n {vdd})

* stimulus through kit buffers
vstart start 0 pwl(0 0 30n 0 30.1n {vdd} {30n+width} {vdd} {30.1n+width} 0)
xdrive pulse start vdd 0 sg13g2_buf_2
vhold hold 0 pwl(0 0 25n 0 25.1n {vdd})
xrun run hold vdd 0 sg13g2_buf_1
vclear clear 0 pwl(0 0 25n 0 25.1n {vdd})
xclear clear_n clear vdd 0 sg13g2_buf_1

xtdc pulse run clear_n johnson1 johnson2 johnson3 johnson4 johnson5 johnson6 johnson7 johnson8 passes busy vdd 0 tdc

* death watch
* charges at 0.1 V/ns from the pulse on and is emptied while busy (B7) is high, so
* it passes 4 V only when no pulse has reached B7 for 40 ns, half as much again
* as the longest loop (26.6 ns at ss_cold and -40 C)
iwatch 0 watch pwl(0 0 30n 0 30.1n 1u)
cwatch watch 0 10f
swatch watch 0 busy 0 emptied
.model emptied sw vt=0.6 vh=0.1 ron=10 roff=1e12

.control
save v(xtdc.head) v(xtdc.tap1) v(xtdc.tap2) v(xtdc.tap3) v(xtdc.tap4) v(xtdc.tap5) v(xtdc.tap6) v(xtdc.tap7) v(xtdc.tap8) v(xtdc.tap9) v(xtdc.tap10) v(xtdc.tap11) v(xtdc.tap12) v(xtdc.tap13) v(xtdc.tap14) v(xtdc.tap15) v(xtdc.tap16) v(watch)
stop when v(watch) > 4
tran 20p $&stop
let finish = time[length(time) - 1]

* edges at the loop entry and every tap
let rises = vector(17)
let falls = vector(17)
let lasts = vector(17)
let k = 0
foreach node xtdc.head xtdc.tap1 xtdc.tap2 xtdc.tap3 xtdc.tap4 xtdc.tap5 xtdc.tap6 xtdc.tap7 xtdc.tap8 xtdc.tap9 xtdc.tap10 xtdc.tap11 xtdc.tap12 xtdc.tap13 xtdc.tap14 xtdc.tap15 xtdc.tap16
  unlet edge
  meas tran edge when v($node)=$&half rise=1 from=$&settle
  let rises[k] = edge
  unlet edge
  meas tran edge when v($node)=$&half fall=1 from=$&settle
  let falls[k] = edge
  unlet edge
  meas tran edge when v($node)=$&half rise=last from=$&settle
  let lasts[k] = edge
  let k = k + 1
end
meas tran again when v(xtdc.tap16)=$&half rise=2 from=$&settle
let loop = again - rises[16]
meas tran entry_rise when v(xtdc.head)=$&half rise=2 from=$&settle
meas tran entry_fall when v(xtdc.head)=$&half fall=2 from=$&settle

* first pass
let widths = falls - rises
let k = 0
while k < 16
  let shrink_ps = (widths[k] - widths[k + 1])*1e12
  echo shrink_ps = $&shrink_ps
  let k = k + 1
end
let shrink = (widths[0] - widths[16])/16
let delay = (rises[16] - rises[0] + falls[16] - falls[0])/32
let loop_ns = loop*1e9
let ratio_r = delay/shrink
echo loop_ns = $&loop_ns
echo ratio_r = $&ratio_r
let gates_ps = (widths[16] - entry_fall + entry_rise)*1e12
let gates_lsb = gates_ps/(shrink*1e12)
echo gates_ps = $&gates_ps
echo gates_lsb = $&gates_lsb

* cells passed until the pulse died
if finish > stop - 1n
  echo Error: the pulse still circulates at the end of the run
end
let passed = 0
let k = 1
while k < 17
  let passed = passed + 1 + floor((lasts[k] - rises[k])/loop + 0.5)
  let k = k + 1
end
let w0_ps = (width - passed*shrink)*1e12
let k0_residual_ps = k0*shrink*1e12 - w0_ps
echo cells_passed = $&passed

* mean shrink of cells a2 to b8 on each whole pass down to 1 ns, against the first pass
let passes = 1 + floor((lasts[16] - rises[16])/loop + 0.5)
let first = 0
let worst = 0
let j = 1
while j le passes
  meas tran in_rise when v(xtdc.tap1)=$&half rise=$&j from=$&settle
  meas tran in_fall when v(xtdc.tap1)=$&half fall=$&j from=$&settle
  meas tran out_rise when v(xtdc.tap16)=$&half rise=$&j from=$&settle
  meas tran out_fall when v(xtdc.tap16)=$&half fall=$&j from=$&settle
  let out_width = out_fall - out_rise
  if out_width lt 1n
    break
  end
  let pass_ps = (in_fall - in_rise - out_width)/15*1e12
  echo pass_shrink_ps = $&pass_ps
  if j eq 1
    let first = pass_ps
  end
  let deviation = 100*abs(pass_ps - first)/first
  if deviation gt worst
    let worst = deviation
  end
  let j = j + 1
end
let shrink_flatness_pct = worst
echo shrink_flatness_pct = $&shrink_flatness_pct
echo w0_ps = $&w0_ps
echo k0_residual_ps = $&k0_residual_ps
cputime
.endc

.end
