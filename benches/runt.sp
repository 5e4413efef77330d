code of a pass that ends in a runt at b8

.include ../spice/tdc.spice
.csparam half={vdd/2}

vsupply vdd 0 {vdd}

* one whole pass through a1 to b7, one cell each 0.2 ns, after the clear
vclear clear 0 pwl(0 0 1n 0 1.1n {vdd})
xclear clear_n clear vdd 0 sg13g2_buf_1
vtap1 source1 0 pwl(0 0 1.2n 0 1.3n {vdd} 2.2n {vdd} 2.3n 0)
vtap2 source2 0 pwl(0 0 1.4n 0 1.5n {vdd} 2.4n {vdd} 2.5n 0)
vtap3 source3 0 pwl(0 0 1.6n 0 1.7n {vdd} 2.6n {vdd} 2.7n 0)
vtap4 source4 0 pwl(0 0 1.8n 0 1.9n {vdd} 2.8n {vdd} 2.9n 0)
vtap5 source5 0 pwl(0 0 2n 0 2.1n {vdd} 3n {vdd} 3.1n 0)
vtap6 source6 0 pwl(0 0 2.2n 0 2.3n {vdd} 3.2n {vdd} 3.3n 0)
vtap7 source7 0 pwl(0 0 2.4n 0 2.5n {vdd} 3.4n {vdd} 3.5n 0)
vtap8 source8 0 pulse(0 {vdd} 2.6n 0.1n 0.1n 0.6n 2.5n)
vtap9 source9 0 pwl(0 0 2.8n 0 2.9n {vdd} 3.8n {vdd} 3.9n 0)
vtap10 source10 0 pwl(0 0 3n 0 3.1n {vdd} 4n {vdd} 4.1n 0)
vtap11 source11 0 pwl(0 0 3.2n 0 3.3n {vdd} 4.2n {vdd} 4.3n 0)
vtap12 source12 0 pwl(0 0 3.4n 0 3.5n {vdd} 4.4n {vdd} 4.5n 0)
vtap13 source13 0 pwl(0 0 3.6n 0 3.7n {vdd} 4.6n {vdd} 4.7n 0)
vtap14 source14 0 pwl(0 0 3.8n 0 3.9n {vdd} 4.8n {vdd} 4.9n 0)
vtap15 source15 0 pwl(0 0 4n 0 4.1n {vdd} 5n {vdd} 5.1n 0)
xdrive1 tap1 source1 vdd 0 sg13g2_buf_2
xdrive2 tap2 source2 vdd 0 sg13g2_buf_2
xdrive3 tap3 source3 vdd 0 sg13g2_buf_2
xdrive4 tap4 source4 vdd 0 sg13g2_buf_2
xdrive5 tap5 source5 vdd 0 sg13g2_buf_2
xdrive6 tap6 source6 vdd 0 sg13g2_buf_2
xdrive7 tap7 source7 vdd 0 sg13g2_buf_2
xdrive8 tap8 source8 vdd 0 sg13g2_buf_2
xdrive9 tap9 source9 vdd 0 sg13g2_buf_2
xdrive10 tap10 source10 vdd 0 sg13g2_buf_2
xdrive11 tap11 source11 vdd 0 sg13g2_buf_2
xdrive12 tap12 source12 vdd 0 sg13g2_buf_2
xdrive13 tap13 source13 vdd 0 sg13g2_buf_2
xdrive14 tap14 source14 vdd 0 sg13g2_buf_2
xdrive15 tap15 source15 vdd 0 sg13g2_buf_2

* runts at b8
* a8 is passed again every 2.5 ns, and each time b8 then sees a runt. pulses of 20 ps
* edges and tops of 5 ps and 40 to 330 ps into buf_1 give tap16 pulses that stop
* anywhere from a few tens of millivolts to the rail. the tops rise by 5% a runt,
* because two gates on tap16 disagreed over only about 15 ps of top at tt and 27 C, and
* the pass flip-flop's threshold moves from about 70 to 250 ps over the corners. ctap
* stands in for loop_and's input and the tap wire
vrunt runt_source 0 pwl(0 0
+ 6.5n 0 6.52n {vdd} {6.52n+5p} {vdd} {6.54n+5p} 0
+ 9n 0 9.02n {vdd} {9.02n+40p} {vdd} {9.04n+40p} 0
+ 11.5n 0 11.52n {vdd} {11.52n+42p} {vdd} {11.54n+42p} 0
+ 14n 0 14.02n {vdd} {14.02n+44p} {vdd} {14.04n+44p} 0
+ 16.5n 0 16.52n {vdd} {16.52n+46p} {vdd} {16.54n+46p} 0
+ 19n 0 19.02n {vdd} {19.02n+49p} {vdd} {19.04n+49p} 0
+ 21.5n 0 21.52n {vdd} {21.52n+51p} {vdd} {21.54n+51p} 0
+ 24n 0 24.02n {vdd} {24.02n+54p} {vdd} {24.04n+54p} 0
+ 26.5n 0 26.52n {vdd} {26.52n+56p} {vdd} {26.54n+56p} 0
+ 29n 0 29.02n {vdd} {29.02n+59p} {vdd} {29.04n+59p} 0
+ 31.5n 0 31.52n {vdd} {31.52n+62p} {vdd} {31.54n+62p} 0
+ 34n 0 34.02n {vdd} {34.02n+65p} {vdd} {34.04n+65p} 0
+ 36.5n 0 36.52n {vdd} {36.52n+68p} {vdd} {36.54n+68p} 0
+ 39n 0 39.02n {vdd} {39.02n+72p} {vdd} {39.04n+72p} 0
+ 41.5n 0 41.52n {vdd} {41.52n+75p} {vdd} {41.54n+75p} 0
+ 44n 0 44.02n {vdd} {44.02n+79p} {vdd} {44.04n+79p} 0
+ 46.5n 0 46.52n {vdd} {46.52n+83p} {vdd} {46.54n+83p} 0
+ 49n 0 49.02n {vdd} {49.02n+87p} {vdd} {49.04n+87p} 0
+ 51.5n 0 51.52n {vdd} {51.52n+92p} {vdd} {51.54n+92p} 0
+ 54n 0 54.02n {vdd} {54.02n+96p} {vdd} {54.04n+96p} 0
+ 56.5n 0 56.52n {vdd} {56.52n+101p} {vdd} {56.54n+101p} 0
+ 59n 0 59.02n {vdd} {59.02n+106p} {vdd} {59.04n+106p} 0
+ 61.5n 0 61.52n {vdd} {61.52n+111p} {vdd} {61.54n+111p} 0
+ 64n 0 64.02n {vdd} {64.02n+117p} {vdd} {64.04n+117p} 0
+ 66.5n 0 66.52n {vdd} {66.52n+123p} {vdd} {66.54n+123p} 0
+ 69n 0 69.02n {vdd} {69.02n+129p} {vdd} {69.04n+129p} 0
+ 71.5n 0 71.52n {vdd} {71.52n+135p} {vdd} {71.54n+135p} 0
+ 74n 0 74.02n {vdd} {74.02n+142p} {vdd} {74.04n+142p} 0
+ 76.5n 0 76.52n {vdd} {76.52n+149p} {vdd} {76.54n+149p} 0
+ 79n 0 79.02n {vdd} {79.02n+157p} {vdd} {79.04n+157p} 0
+ 81.5n 0 81.52n {vdd} {81.52n+165p} {vdd} {81.54n+165p} 0
+ 84n 0 84.02n {vdd} {84.02n+173p} {vdd} {84.04n+173p} 0
+ 86.5n 0 86.52n {vdd} {86.52n+182p} {vdd} {86.54n+182p} 0
+ 89n 0 89.02n {vdd} {89.02n+191p} {vdd} {89.04n+191p} 0
+ 91.5n 0 91.52n {vdd} {91.52n+200p} {vdd} {91.54n+200p} 0
+ 94n 0 94.02n {vdd} {94.02n+210p} {vdd} {94.04n+210p} 0
+ 96.5n 0 96.52n {vdd} {96.52n+221p} {vdd} {96.54n+221p} 0
+ 99n 0 99.02n {vdd} {99.02n+232p} {vdd} {99.04n+232p} 0
+ 101.5n 0 101.52n {vdd} {101.52n+243p} {vdd} {101.54n+243p} 0
+ 104n 0 104.02n {vdd} {104.02n+255p} {vdd} {104.04n+255p} 0
+ 106.5n 0 106.52n {vdd} {106.52n+268p} {vdd} {106.54n+268p} 0
+ 109n 0 109.02n {vdd} {109.02n+282p} {vdd} {109.04n+282p} 0
+ 111.5n 0 111.52n {vdd} {111.52n+296p} {vdd} {111.54n+296p} 0
+ 114n 0 114.02n {vdd} {114.02n+310p} {vdd} {114.04n+310p} 0
+ 116.5n 0 116.52n {vdd} {116.52n+326p} {vdd} {116.54n+326p} 0)
xrunt tap16 runt_source vdd 0 sg13g2_buf_1
ctap tap16 0 15f

xtaps tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 clear_n johnson1 johnson2 johnson3 johnson4 johnson5 johnson6 johnson7 johnson8 passes busy vdd 0 tdc_taps

.control
save v(tap16) v(passes) v(johnson1) v(johnson2) v(johnson3) v(johnson4) v(johnson5) v(johnson6) v(johnson7) v(johnson8)
tran 100p 119n

let worst = 0
let toggled = 0
let runs = 0
while runs lt 45
  let runt_at = (2.5*runs + 6.5)*1e-9
  let before = runt_at - 0.2e-9
  let after = runt_at + 1e-9

  * cells as the sequencer decodes them, and a pass if the runt toggled the pass flip-flop
  let ones = 0
  foreach node johnson1 johnson2 johnson3 johnson4 johnson5 johnson6 johnson7 johnson8
    meas tran bit find v($node) at=$&after
    let ones = ones + (bit gt half)
  end
  meas tran first find v(johnson1) at=$&after
  let first = first gt half
  let cells = first * ones + (1 - first) * (ones gt 0) * (16 - ones)
  meas tran level_before find v(passes) at=$&before
  meas tran level_after find v(passes) at=$&after
  let pass = (level_before gt half) ne (level_after gt half)
  let reading = 16 * pass + cells
  meas tran peak max v(tap16) from=$&before to=$&after

  * the runt's true reading lies between cells 15 and 16
  let error = abs(reading - 15.5)
  if error gt worst
    let worst = error
  end
  let toggled = toggled + pass
  let runs = runs + 1
  echo * runt peak $&peak reading $&reading
end
echo runt_error_lsb = $&worst
echo runt_toggles = $&toggled
cputime
.endc

.end
