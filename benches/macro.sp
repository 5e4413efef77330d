whole thermometer macro, one reading from en

.include ../spice/thermometer.spice
.param vref=0.4 t_en=40n t_stop=2100n
* dip=1 drops en for one clock period during the reference conversion
.param dip=0 t_dip=240n

* supplies
* the macro's supply ramps up from zero, because the operating point of the
* closed loop does not converge
vsupply vdd 0 pwl(0 0 2n {vdd})
vdriver vdrive 0 {vdd}

* pin drivers on their own supply
ven en_source 0 pwl(0 0 {t_en} 0 {t_en+0.1n} {vdd} {t_dip} {vdd} {t_dip+0.1n} {vdd*(1-dip)} {t_dip+8n} {vdd*(1-dip)} {t_dip+8.1n} {vdd})
xen en en_source vdrive 0 sg13g2_buf_2
vclk clk_source 0 pulse(0 {vdd} 2n 0.1n 0.1n 3.9n 8n)
xclk clk clk_source vdrive 0 sg13g2_buf_4
vreference vref_source 0 {vref}
rreference vref_source vref 1k

xdut en clk vref valid error code_ref0 code_ref1 code_ref2 code_ref3 code_ref4 code_ref5 code_ref6 code_ref7 code_ref8 code_ref9 code_ref10 code_ref11 code_temp0 code_temp1 code_temp2 code_temp3 code_temp4 code_temp5 code_temp6 code_temp7 code_temp8 code_temp9 code_temp10 code_temp11 vdd 0 thermometer

* a largest step of 100 ps read the codes up to 5 LSB off, and 20 ps reads as 10 ps does
.tran 20p {t_stop}
.save v(vdd) v(en) v(valid) v(error) i(vsupply) v(xdut.pulse) v(xdut.ramp) v(xdut.ramp_rst)
+ i(v.xdut.vgate_supply) i(v.xdut.vbuffers_supply) i(v.xdut.vbias_supply) i(v.xdut.vramp_supply)
+ i(v.xdut.vcomparator_supply) i(v.xdut.vformer_supply) i(v.xdut.xtdc.vcore_supply) i(v.xdut.xtdc.vtaps_supply)
+ v(code_ref0) v(code_ref1) v(code_ref2) v(code_ref3) v(code_ref4) v(code_ref5) v(code_ref6) v(code_ref7) v(code_ref8) v(code_ref9) v(code_ref10) v(code_ref11) v(code_temp0) v(code_temp1) v(code_temp2) v(code_temp3) v(code_temp4) v(code_temp5) v(code_temp6) v(code_temp7) v(code_temp8) v(code_temp9) v(code_temp10) v(code_temp11)

.control
* the run stops at the end of a reading, valid or not, and the codes are read there
stop when v(valid) > 0.9
stop when v(error) > 0.9
run
meas tran supply find v(vdd) at=10n
let half = supply / 2
let last = length(time) - 1

* unmet events keep these values, so a reading that never becomes valid shows a
* wake time of a second and an active current of a kiloampere
let t_valid = 1
let pulse_end = 0
let charge = -1
meas tran t_enable when v(en)=half rise=last
meas tran t_valid when v(valid)=half rise=1
* the pulse node can glitch while the supply ramps, so pulses are counted from en
meas tran pulse_start when v(xdut.pulse)=half rise=2 from=$&t_enable
meas tran pulse_end when v(xdut.pulse)=half fall=2 from=$&t_enable
meas tran start_v find v(xdut.ramp) when v(xdut.ramp_rst)=half fall=1
meas tran charge integ i(vsupply) from=t_enable to=t_valid

* codes at the end of the run
let code_ref = 0
let code_temp = 0
let code_ref = code_ref + 1 * (v(code_ref0)[last] gt half)
let code_ref = code_ref + 2 * (v(code_ref1)[last] gt half)
let code_ref = code_ref + 4 * (v(code_ref2)[last] gt half)
let code_ref = code_ref + 8 * (v(code_ref3)[last] gt half)
let code_ref = code_ref + 16 * (v(code_ref4)[last] gt half)
let code_ref = code_ref + 32 * (v(code_ref5)[last] gt half)
let code_ref = code_ref + 64 * (v(code_ref6)[last] gt half)
let code_ref = code_ref + 128 * (v(code_ref7)[last] gt half)
let code_ref = code_ref + 256 * (v(code_ref8)[last] gt half)
let code_ref = code_ref + 512 * (v(code_ref9)[last] gt half)
let code_ref = code_ref + 1024 * (v(code_ref10)[last] gt half)
let code_ref = code_ref + 2048 * (v(code_ref11)[last] gt half)
let code_temp = code_temp + 1 * (v(code_temp0)[last] gt half)
let code_temp = code_temp + 2 * (v(code_temp1)[last] gt half)
let code_temp = code_temp + 4 * (v(code_temp2)[last] gt half)
let code_temp = code_temp + 8 * (v(code_temp3)[last] gt half)
let code_temp = code_temp + 16 * (v(code_temp4)[last] gt half)
let code_temp = code_temp + 32 * (v(code_temp5)[last] gt half)
let code_temp = code_temp + 64 * (v(code_temp6)[last] gt half)
let code_temp = code_temp + 128 * (v(code_temp7)[last] gt half)
let code_temp = code_temp + 256 * (v(code_temp8)[last] gt half)
let code_temp = code_temp + 512 * (v(code_temp9)[last] gt half)
let code_temp = code_temp + 1024 * (v(code_temp10)[last] gt half)
let code_temp = code_temp + 2048 * (v(code_temp11)[last] gt half)

let valid_ns = (t_valid - t_enable) * 1e9
let active_ua = -charge / (t_valid - t_enable) * 1e6
let pulse_ns = (pulse_end - pulse_start) * 1e9
let start_mv = start_v * 1e3
let ratio = code_temp / code_ref
let ratio_error_pct = 100 * abs(ratio / (pulse_ns / 8) - 1)
let error_flag = v(error)[last] gt half
let valid_flag = v(valid)[last] gt half
if valid_flag eq 0
  let active_ua = 1e9
end
echo "code_ref = $&code_ref"
echo "code_temp = $&code_temp"
echo "ratio = $&ratio"
echo "pulse_ns = $&pulse_ns"
echo "start_mv = $&start_mv"
echo "valid_ns = $&valid_ns"
echo "active_ua = $&active_ua"
echo "ratio_error_pct = $&ratio_error_pct"
echo "error_flag = $&error_flag"
echo "valid_flag = $&valid_flag"

* charge of each block from en to valid, in pC, and the core's a cell transit
if valid_flag
  meas tran q_gate integ i(v.xdut.vgate_supply) from=t_enable to=t_valid
  meas tran q_buffers integ i(v.xdut.vbuffers_supply) from=t_enable to=t_valid
  meas tran q_bias integ i(v.xdut.vbias_supply) from=t_enable to=t_valid
  meas tran q_ramp integ i(v.xdut.vramp_supply) from=t_enable to=t_valid
  meas tran q_comparator integ i(v.xdut.vcomparator_supply) from=t_enable to=t_valid
  meas tran q_former integ i(v.xdut.vformer_supply) from=t_enable to=t_valid
  meas tran q_core integ i(v.xdut.xtdc.vcore_supply) from=t_enable to=t_valid
  meas tran q_taps integ i(v.xdut.xtdc.vtaps_supply) from=t_enable to=t_valid
  let charge_gate_pc = q_gate * 1e12
  let charge_buffers_pc = q_buffers * 1e12
  let charge_bias_pc = q_bias * 1e12
  let charge_ramp_pc = q_ramp * 1e12
  let charge_comparator_pc = q_comparator * 1e12
  let charge_former_pc = q_former * 1e12
  let charge_core_pc = q_core * 1e12
  let charge_taps_pc = q_taps * 1e12
  let charge_blocks_pc = charge_gate_pc + charge_buffers_pc + charge_bias_pc + charge_ramp_pc + charge_comparator_pc + charge_former_pc + charge_core_pc + charge_taps_pc
  let charge_supply_pc = -charge * 1e12
  * cells that the two pulses crossed, the codes less the sequencer's K0 of 78 each
  let transits = code_ref + code_temp - 156
  let core_fc_transit = charge_core_pc * 1e3 / transits
  echo "charge_gate_pc = $&charge_gate_pc"
  echo "charge_buffers_pc = $&charge_buffers_pc"
  echo "charge_bias_pc = $&charge_bias_pc"
  echo "charge_ramp_pc = $&charge_ramp_pc"
  echo "charge_comparator_pc = $&charge_comparator_pc"
  echo "charge_former_pc = $&charge_former_pc"
  echo "charge_core_pc = $&charge_core_pc"
  echo "charge_taps_pc = $&charge_taps_pc"
  echo "charge_blocks_pc = $&charge_blocks_pc"
  echo "charge_supply_pc = $&charge_supply_pc"
  echo "core_fc_transit = $&core_fc_transit"
end
cputime
.endc

.end
