shrink of each cell at a 5 ns input, one pass

.include ../spice/tdc.spice
.param width=5n
.csparam width={width} half={vdd/2} settle=29n

* supply ramped from zero, because the operating point of the loop fails to converge cold
vsupply vdd 0 pwl(0 0 2n {vdd})

* stimulus through kit buffers, run high as in a conversion so that b8 sees the
* load of loop_and that it has while circulating, and the run ends after one pass
vstart start 0 pwl(0 0 30n 0 30.1n {vdd} {30n+width} {vdd} {30.1n+width} 0)
xdrive pulse start vdd 0 sg13g2_buf_2
vhold hold 0 pwl(0 0 25n 0 25.1n {vdd})
xrun run hold vdd 0 sg13g2_buf_1
vclear clear 0 pwl(0 0 25n 0 25.1n {vdd})
xclear clear_n clear vdd 0 sg13g2_buf_1

xtdc pulse run clear_n johnson1 johnson2 johnson3 johnson4 johnson5 johnson6 johnson7 johnson8 passes busy vdd 0 tdc

.control
save v(xtdc.head) v(xtdc.tap1) v(xtdc.tap2) v(xtdc.tap3) v(xtdc.tap4) v(xtdc.tap5) v(xtdc.tap6) v(xtdc.tap7) v(xtdc.tap8) v(xtdc.tap9) v(xtdc.tap10) v(xtdc.tap11) v(xtdc.tap12) v(xtdc.tap13) v(xtdc.tap14) v(xtdc.tap15) v(xtdc.tap16)
tran 20p 90n

* edges at the loop entry and every tap
let rises = vector(17)
let falls = vector(17)
let k = 0
foreach node xtdc.head xtdc.tap1 xtdc.tap2 xtdc.tap3 xtdc.tap4 xtdc.tap5 xtdc.tap6 xtdc.tap7 xtdc.tap8 xtdc.tap9 xtdc.tap10 xtdc.tap11 xtdc.tap12 xtdc.tap13 xtdc.tap14 xtdc.tap15 xtdc.tap16
  unlet edge
  meas tran edge when v($node)=$&half rise=1 from=$&settle
  let rises[k] = edge
  unlet edge
  meas tran edge when v($node)=$&half fall=1 from=$&settle
  let falls[k] = edge
  let k = k + 1
end

* shrink of each cell and its spread
let widths = falls - rises
let shrinks = vector(16)
let k = 0
while k < 16
  let shrinks[k] = (widths[k] - widths[k + 1])*1e12
  let shrink_ps = shrinks[k]
  echo shrink_ps = $&shrink_ps
  let k = k + 1
end
let mean_ps = mean(shrinks)
let spread = sqrt(mean((shrinks - mean_ps)*(shrinks - mean_ps)))
let shrink_spread_pct = 100*spread/mean_ps
echo mean_shrink_ps = $&mean_ps
echo shrink_spread_pct = $&shrink_spread_pct
cputime
.endc

.end
