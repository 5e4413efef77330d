reference pulse width at the loop input

.include ../spice/pulse_former.spice
.include ../spice/tdc_core.spice

* supply ramped from zero, because the operating point fails at -40 C for ss, sf and fs
vsupply vdd 0 pwl(0 0 2n {vdd})

* clock and controls through kit buffers, go_ref 0.3 ns after a rising clock edge
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
xclk clk clk_source vdd 0 sg13g2_buf_4
vreset reset_source 0 pwl(0 0 5n 0 5.1n {vdd} 78n {vdd} 78.1n 0)
xreset rst_n reset_source vdd 0 sg13g2_buf_1
vgo go_source 0 pwl(0 0 10.3n 0 10.4n {vdd} 34.3n {vdd} 34.4n 0 58.3n 0 58.4n {vdd})
xgo go_ref go_source vdd 0 sg13g2_buf_1
xgo_ramp go_ramp 0 vdd 0 sg13g2_buf_1
xtrip trip 0 vdd 0 sg13g2_buf_1

xdut clk rst_n go_ref go_ramp trip pulse ramp_rst vdd 0 pulse_former

* the core as load, run low so that the pulse passes once
xcore pulse 0 head tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vdd 0 tdc_core

.tran 10p 90n
.save v(pulse)

* edges after 15 ns, past the glitch of the supply ramp
* go_ref falls at 34 ns, and rst_n at 78 ns while a second reference is held,
* and neither may open a pulse
.meas tran ref_open when v(pulse)={vdd/2} rise=1 td=15n
.meas tran ref_close when v(pulse)={vdd/2} fall=1 td=15n
.meas tran ref_error_ps param='(ref_close - ref_open - 8n)*1e12'
.meas tran after_fall max v(pulse) from=30n to=64n
.meas tran after_reset max v(pulse) from=76n to=90n
.meas tran stray_mv param='max(after_fall, after_reset)*1e3'

* the control block runs the transient above, whose measures print as before, and the
* run's CPU seconds; quit keeps batch mode from running the transient a second time
.control
run
cputime
quit
.endc
.end
