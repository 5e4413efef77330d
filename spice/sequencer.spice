.subckt sequencer clk en johnson1 johnson2 johnson3 johnson4 johnson5 johnson6 johnson7 johnson8 passes busy trip
+ bias_en go_ref go_ramp run clear_n valid error
+ code_ref0 code_ref1 code_ref2 code_ref3 code_ref4 code_ref5 code_ref6 code_ref7 code_ref8 code_ref9 code_ref10 code_ref11
+ code_temp0 code_temp1 code_temp2 code_temp3 code_temp4 code_temp5 code_temp6 code_temp7 code_temp8 code_temp9 code_temp10 code_temp11
+ vdd vss

* inputs
ain [clk en johnson1 johnson2 johnson3 johnson4 johnson5 johnson6 johnson7 johnson8 passes busy trip]
+ [d_clk d_en d_johnson1 d_johnson2 d_johnson3 d_johnson4 d_johnson5 d_johnson6 d_johnson7 d_johnson8 d_passes d_busy d_trip] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic
* the output delay stands in for a kit flip-flop's clock-to-output time
alogic [d_clk d_en d_johnson1 d_johnson2 d_johnson3 d_johnson4 d_johnson5 d_johnson6 d_johnson7 d_johnson8 d_passes d_busy d_trip]
+ [d_bias_en d_go_ref d_go_ramp d_run d_clear_n d_valid d_error d_code_ref0 d_code_ref1 d_code_ref2 d_code_ref3 d_code_ref4 d_code_ref5 d_code_ref6 d_code_ref7 d_code_ref8 d_code_ref9 d_code_ref10 d_code_ref11 d_code_temp0 d_code_temp1 d_code_temp2 d_code_temp3 d_code_temp4 d_code_temp5 d_code_temp6 d_code_temp7 d_code_temp8 d_code_temp9 d_code_temp10 d_code_temp11] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=100p

* outputs
aout [d_bias_en d_go_ref d_go_ramp d_run d_clear_n d_valid d_error d_code_ref0 d_code_ref1 d_code_ref2 d_code_ref3 d_code_ref4 d_code_ref5 d_code_ref6 d_code_ref7 d_code_ref8 d_code_ref9 d_code_ref10 d_code_ref11 d_code_temp0 d_code_temp1 d_code_temp2 d_code_temp3 d_code_temp4 d_code_temp5 d_code_temp6 d_code_temp7 d_code_temp8 d_code_temp9 d_code_temp10 d_code_temp11]
+ [bias_en_logic go_ref_logic go_ramp_logic run_logic clear_n_logic valid error code_ref0 code_ref1 code_ref2 code_ref3 code_ref4 code_ref5 code_ref6 code_ref7 code_ref8 code_ref9 code_ref10 code_ref11 code_temp0 code_temp1 code_temp2 code_temp3 code_temp4 code_temp5 code_temp6 code_temp7 code_temp8 code_temp9 code_temp10 code_temp11] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* kit buffers on the control outputs
xbias_en bias_en bias_en_logic vdd vss sg13g2_buf_1
xgo_ref go_ref go_ref_logic vdd vss sg13g2_buf_1
xgo_ramp go_ramp go_ramp_logic vdd vss sg13g2_buf_1
xrun run run_logic vdd vss sg13g2_buf_1
xclear_n clear_n clear_n_logic vdd vss sg13g2_buf_1

.ends
