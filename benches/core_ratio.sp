code ratio of the core at 3.8, 8 and 11.5 ns against the width ratio

.include ../spice/tdc.spice
.param width=8n k0=78
.csparam k0={k0} half={vdd/2} settle=29n

* supply ramped from zero, because the operating point of the closed loop fails to converge cold
vsupply vdd 0 pwl(0 0 2n {vdd})

vstart start 0 pwl(0 0 30n 0 30.1n {vdd} {30n+width} {vdd} {30.1n+width} 0)
xdrive pulse start vdd 0 sg13g2_buf_2
vhold hold 0 pwl(0 0 25n 0 25.1n {vdd})
xrun run hold vdd 0 sg13g2_buf_1
vclear clear 0 pwl(0 0 25n 0 25.1n {vdd})
xclear clear_n clear vdd 0 sg13g2_buf_1

xtdc pulse run clear_n johnson1 johnson2 johnson3 johnson4 johnson5 johnson6 johnson7 johnson8 passes busy vdd 0 tdc

.control
save v(xtdc.tap1) v(xtdc.tap2) v(xtdc.tap3) v(xtdc.tap4) v(xtdc.tap5) v(xtdc.tap6) v(xtdc.tap7) v(xtdc.tap8) v(xtdc.tap9) v(xtdc.tap10) v(xtdc.tap11) v(xtdc.tap12) v(xtdc.tap13) v(xtdc.tap14) v(xtdc.tap15) v(xtdc.tap16)
let widths = vector(3)
let widths[0] = 8n
let widths[1] = 3.8n
let widths[2] = 11.5n
let codes = vector(3)

* cells passed until the pulse died, as the sequencer counts them
let n = 0
while n lt 3
  let width = widths[n]
  alterparam width = $&width
  reset
  let stop = 130n + 100*width
  tran 100p $&stop
  meas tran first when v(xtdc.tap16)=$&half rise=1 from=$&settle
  meas tran again when v(xtdc.tap16)=$&half rise=2 from=$&settle
  let loop = again - first
  let passed = 0
  foreach node xtdc.tap1 xtdc.tap2 xtdc.tap3 xtdc.tap4 xtdc.tap5 xtdc.tap6 xtdc.tap7 xtdc.tap8 xtdc.tap9 xtdc.tap10 xtdc.tap11 xtdc.tap12 xtdc.tap13 xtdc.tap14 xtdc.tap15 xtdc.tap16
    meas tran rise_first when v($node)=$&half rise=1 from=$&settle
    meas tran rise_last when v($node)=$&half rise=last from=$&settle
    let passed = passed + 1 + floor((rise_last - rise_first)/loop + 0.5)
  end
  if rise_last gt stop - 2*loop
    echo Error: the pulse still circulates at the end of the run
  end
  let codes[n] = passed + k0
  let code = codes[n]
  echo code = $&code
  let n = n + 1
end

let core_ratio_error_pct = 100*(codes[1]/codes[0]/(3.8/8) - 1)
echo core_ratio_error_pct = $&core_ratio_error_pct
let core_ratio_error_pct = 100*(codes[2]/codes[0]/(11.5/8) - 1)
echo core_ratio_error_pct = $&core_ratio_error_pct
cputime
.endc

.end
