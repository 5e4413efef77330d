comparator input offset from a slow ramp on inp against 0.4 V

vsupply vdd 0 {vdd}
ven_source en 0 {vdd}

* 1 mV/us over 160 mV, so the trip lags the threshold by under 0.01 mV
vramp_source inp 0 pwl(0 0.32 5u 0.32 165u 0.48)
vref_source vref_source 0 0.4
rref vref_source vref 10k

xbias en vbp vdd 0 bias
xcomp inp vref en vbp trip vdd 0 comparator
xnext next trip vdd 0 sg13g2_inv_1

.tran 10n 165u 0 20n
.meas tran vtrip find v(inp) when v(trip)={vdd/2} rise=1 from=5u
.meas tran vthreshold find v(vref) when v(trip)={vdd/2} rise=1 from=5u
.meas tran offset_mv param='(vtrip - vthreshold)*1e3'

* the control block runs the transient above, whose measures print as before, and the
* run's CPU seconds; quit keeps batch mode from running the transient a second time
.control
run
cputime
quit
.endc
.end
