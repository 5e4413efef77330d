.include tdc.spice
.include pulse_former.spice
.include sequencer.spice

.subckt thermometer en clk vref valid error code_ref0 code_ref1 code_ref2 code_ref3 code_ref4 code_ref5 code_ref6 code_ref7 code_ref8 code_ref9 code_ref10 code_ref11 code_temp0 code_temp1 code_temp2 code_temp3 code_temp4 code_temp5 code_temp6 code_temp7 code_temp8 code_temp9 code_temp10 code_temp11 vdd vss

* static clock gate
* a nand2 with raw en at the pin stops every internal clock node while en is low.
* the kit's gating cells are not used, because they toggle inside while gated.
xgate clk_n clk en vdd vss sg13g2_nand2_1
xclock clk_int clk_n vdd vss sg13g2_inv_2
xenable en_int en vdd vss sg13g2_buf_2

* sequencer
xsequencer clk_int en_int johnson1 johnson2 johnson3 johnson4 johnson5 johnson6 johnson7 johnson8 passes busy trip bias_en go_ref go_ramp run clear_n valid error
+ code_ref0 code_ref1 code_ref2 code_ref3 code_ref4 code_ref5 code_ref6 code_ref7 code_ref8 code_ref9 code_ref10 code_ref11 code_temp0 code_temp1 code_temp2 code_temp3 code_temp4 code_temp5 code_temp6 code_temp7 code_temp8 code_temp9 code_temp10 code_temp11 vdd vss sequencer

* front end
xbias bias_en vbp vdd vss bias
xramp ramp_rst vbp ramp vdd vss ramp
xcomparator ramp vref bias_en vbp trip vdd vss comparator

* converter
xformer clk_int en_int go_ref go_ramp trip pulse ramp_rst vdd vss pulse_former
xtdc pulse run clear_n johnson1 johnson2 johnson3 johnson4 johnson5 johnson6 johnson7 johnson8 passes busy vdd vss tdc

* decoupling, 2 pF
xdecouple1 vdd vss cap_cmim w=26u l=26u
xdecouple2 vdd vss cap_cmim w=26u l=26u

.ends
