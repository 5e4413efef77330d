bias start-up from zero after en

vsupply vdd 0 {vdd}
vstart start 0 pwl(0 0 10n 0 10.1n {vdd})
xdrive en start vdd 0 sg13g2_buf_1
xbias en vbp vdd 0 bias

* ramp held in reset and comparator as the loads on vbp
vhold hold 0 {vdd}
vref vr 0 0.4
rref vr vref 10k
xhold rst hold vdd 0 sg13g2_buf_1
xramp rst vbp ramp vdd 0 ramp
xcomp ramp vref en vbp trip vdd 0 comparator
xnext next trip vdd 0 sg13g2_inv_1

.control
save v(en) v(xbias.s)
tran 1n 3u
meas tran enhigh max v(en)
let half = enhigh/2
meas tran ten when v(en)=$&half rise=1
meas tran vfinal avg v(xbias.s) from=2.8u to=3u
meas tran vdrift avg v(xbias.s) from=2.3u to=2.5u

* the resistor voltage is the bias current times a fixed rppd
let outside = abs(v(xbias.s)/vfinal - 1) gt 1e-3
let tlast = vecmax(outside*time)
let settle_ns = (tlast - ten)*1e9

* a loop that never starts or still drifts must not read as settled
if (vfinal lt 0.02) | (abs(vdrift/vfinal - 1) gt 2e-4)
  let settle_ns = 1e4
end
print settle_ns
cputime
.endc
.end
