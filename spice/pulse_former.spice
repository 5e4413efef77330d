.subckt pulse_former clk rst_n go_ref go_ramp trip pulse ramp_rst vdd vss

* reference, opened by first and closed by armed one clock later
* armed samples first_n, so the reference closes on a falling edge. both edges then
* pass the same flip-flop type, combiner and merge, each as one rise and one fall,
* which cancels most of the n/p skew of the process.
xfirst first first_n clk go_ref rst_n vdd vss sg13g2_dfrbp_1
xarmed armed armed_n clk first_n rst_n vdd vss sg13g2_dfrbp_2

* ramp, opened by open and closed by trip
xopen open open_n clk go_ramp rst_n vdd vss sg13g2_dfrbp_1
xrelease ramp_rst open_n vdd vss sg13g2_buf_2

* edge combiners
* a reset clears first and armed together, which holds ref_n high. rst_n turns the
* ramp combiner off before a reset reaches open, so a reset never opens a pulse.
xcombine_ref ref_n first armed vdd vss sg13g2_nand2_1
xclose_ramp trip_inv trip vdd vss sg13g2_inv_1
xcombine_ramp ramp_n open trip_inv rst_n vdd vss sg13g2_nand3_1

* merge into the loop input
xmerge pulse ref_n ramp_n vdd vss sg13g2_nand2_2

.ends
