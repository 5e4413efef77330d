loop gain of the bias at its operating point

vsupply vdd 0 {vdd}
ven_source en_source 0 {vdd}
xen_drive en en_source vdd 0 sg13g2_buf_1
xbias en vbp vdd 0 bias

* ramp in reset and comparator as the loads on vbp
vhold hold 0 {vdd}
vref vr 0 0.4
rref vr vref 10k
xhold rst hold vdd 0 sg13g2_buf_1
xramp rst vbp ramp vdd 0 ramp
xcomp ramp vref en vbp trip vdd 0 comparator
xnext next trip vdd 0 sg13g2_inv_1

* test current into vbp, and a capacitor that grounds the nmos gate line for ac only
iprobe 0 vbp dc 0 ac 1
cbreak xbias.vbn 0 {cbreak}
.param cbreak=1e-18

* blackman: 1 - zclosed/zopen is the return ratio of the loop
.control
op
let running = v(xbias.s)
ac dec 20 1k 10g
let zclosed = v(vbp)
alterparam cbreak=1
reset
ac dec 20 1k 10g
let zopen = v(vbp)
let loop = 1 - ac1.zclosed/zopen
let loop_gain = vecmax(mag(loop))
let resistor_v = op1.running
if resistor_v lt 0.02
  let loop_gain = 1e3
end
print resistor_v
print loop_gain
cputime
.endc
.end
