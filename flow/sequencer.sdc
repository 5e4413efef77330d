current_design sequencer

set clk_period 8.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# code latches
# load_ref and load_temp hold their latch bank open for exactly one period, from
# one rising clock edge to the next, so each bank is clocked by a pulse of that
# shape and its data are timed against the register that opens it
create_generated_clock -name load_ref -source [get_ports clk] -edges {1 3 5} \
  [get_pins {code_ref*/GATE}]
create_generated_clock -name load_temp -source [get_ports clk] -edges {1 3 5} \
  [get_pins {code_temp*/GATE}]

# what a code latch takes in is still for a period after it closes: the sequencer
# keeps pass_count, and the johnson code changes only when clear_n falls a period
# later; a latch that closes as rst_n rises holds a code that is not read before valid
set_multicycle_path -hold 1 -to [get_pins {code_ref*/D code_temp*/D}]

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.01 [all_outputs]
set_input_delay -max 2.0 -clock clk $inputs
set_input_delay -min 0.2 -clock clk $inputs
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# asynchronous inputs
# en clears the wake register at once, and its release reaches the rest of the
# sequencer only through the two wake stages
set_false_path -from [get_ports en]
# the pass toggle, busy and the comparator trip each enter a two-stage synchroniser,
# so only its first stage may see them change
# (the pattern reads the same whether a tool escapes the brackets of the names or not)
set_false_path -from [get_ports {passes busy trip}] \
  -to [get_pins {passes_sync*0*_DFF*/D busy_sync*0*_DFF*/D trip_sync*0*_DFF*/D}]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
