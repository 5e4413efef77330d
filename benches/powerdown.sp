thermometer macro powered down with the clock running

.include ../spice/thermometer.spice

* supplies
* the macro's supply ramps up from zero, because the operating point of the
* closed loop does not converge
vsupply vdd 0 pwl(0 0 2n {vdd})
vdriver vdrive 0 {vdd}

* en held low, clock at 125 MHz
ven en_source 0 0
xen en en_source vdrive 0 sg13g2_buf_2
vclk clk_source 0 pulse(0 {vdd} 2n 0.1n 0.1n 3.9n 8n)
xclk clk clk_source vdrive 0 sg13g2_buf_4
vreference vref_source 0 0.4
rreference vref_source vref 1k

xdut en clk vref valid error code_ref0 code_ref1 code_ref2 code_ref3 code_ref4 code_ref5 code_ref6 code_ref7 code_ref8 code_ref9 code_ref10 code_ref11 code_temp0 code_temp1 code_temp2 code_temp3 code_temp4 code_temp5 code_temp6 code_temp7 code_temp8 code_temp9 code_temp10 code_temp11 vdd 0 thermometer

* idle current from a transient, because a failed operating point can leave latches undecided
.tran 20p 402n
.save i(vsupply)
.meas tran idle avg i(vsupply) from=146n to=402n
.meas tran powerdown_ua param='-idle*1e6'

* the control block runs the transient above, whose measures print as before, and the
* run's CPU seconds; quit keeps batch mode from running the transient a second time
.control
run
cputime
quit
.endc
.end
