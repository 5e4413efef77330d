bias, ramp and comparator from en, ramp released at 600 ns

* one supply a block, so each current is read apart
vsupply vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
vramp_supply vdd_ramp 0 {vdd}
vcomp_supply vdd_comp 0 {vdd}

* en rises at 0, rst falls at 600 ns, rst again at 700 ns and en falls at 710 ns
ven_source en_source 0 pwl(0 0 0.1n {vdd} 710n {vdd} 710.1n 0)
vrst_source rst_source 0 pwl(0 {vdd} 600n {vdd} 600.1n 0 700n 0 700.1n {vdd})
xen_drive en en_source vdd 0 sg13g2_buf_1
xrst_drive rst rst_source vdd 0 sg13g2_buf_1

vref_source vref_source 0 0.4
rref vref_source vref 10k

xbias en vbp vdd_bias 0 bias
xramp rst vbp ramp vdd_ramp 0 ramp
xcomp ramp vref en vbp trip vdd_comp 0 comparator
xnext next trip vdd 0 sg13g2_inv_1

.tran 10p 1000n
.meas tran trelease when v(rst)={vdd/2} fall=1
.meas tran tcross when v(ramp)=v(vref) rise=1 from=600n
.meas tran ttrip when v(trip)={vdd/2} rise=1 from=600n
.meas tran pulse_ns param='(ttrip - trelease)*1e9'
.meas tran start_v find v(ramp) when v(rst)={vdd/2} fall=1
.meas tran start_mv param='start_v*1e3'
.meas tran comp_delay_ns param='(ttrip - tcross)*1e9'

* ramp current runs into vss through the steering switch while rst is high
.meas tran ramp_a avg i(vramp_supply) from=560n to=595n
.meas tran bias_a avg i(vbias_supply) from=560n to=595n
.meas tran comp_a avg i(vcomp_supply) from=560n to=595n
.meas tran ramp_ua param='-ramp_a*1e6'
.meas tran bias_ua param='-bias_a*1e6'
.meas tran comparator_ua param='-comp_a*1e6'

.meas tran off_a avg par('i(vbias_supply) + i(vramp_supply) + i(vcomp_supply)') from=950n to=1000n
.meas tran powerdown_na param='-off_a*1e9'

* the control block runs the transient above, whose measures print as before, and the
* run's CPU seconds; quit keeps batch mode from running the transient a second time
.control
run
cputime
quit
.endc
.end
