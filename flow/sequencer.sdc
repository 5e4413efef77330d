current_design sequencer

set clk_period 8.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# divided clocks
# slow halves clk and clocks, through or gates, the synchronisers, the control and
# the first stages of the age and deadline counters
create_generated_clock -name slow -source [get_ports clk] -divide_by 2 [get_pins {slow*_DFF*/Q}]

# ripple counters
# each stage is clocked by the stage before it, so every stage gets a clock of its own,
# which times its toggle and the decode of its count; OpenROAD's clock tree synthesis
# follows a clock through any gate, and a stage's count is data as well, so the stages
# are clocked only in the sign-off timing of flow/sta.tcl, which sets sign_off_clocks
if {[info exists ::sign_off_clocks]} {
  # the clocks are given from the ports, because a source at a stage's own clock pin
  # stops OpenSTA 3.1.0 in its search of the source path; each stage of a down counter
  # rises with slow and toggles half as often as the stage before it
  proc ripple_clocks {name stages source first high} {
    for {set i 0} {$i < $stages} {incr i} {
      set step [expr {$high << $i}]
      set rise [expr {$first < 0 ? $step : $first}]
      create_generated_clock -name ${name}_$i -source [get_ports $source] \
        -edges [list $rise [expr {$rise + $step}] [expr {$rise + 2 * $step}]] \
        [get_pins -of_objects [get_cells "${name}*${i}*_DFF*"] -filter "name == Q"]
    }
  }
  ripple_clocks age 4 clk 1 4
  ripple_clocks deadline 5 clk 1 4

  # run releases the deadline counter while the same enable holds its first clock
  # high, and a later stage cannot toggle before the first, so the release of the
  # stages is not checked against their clocks
  set_false_path -to [get_pins -of_objects [get_cells {deadline*_DFF*}] -filter "name == RESET_B"]

  # rst_n releases the age counter at a clock edge where it still holds slow low, so the
  # first stage is clocked a clock period later at the earliest, and a later stage cannot
  # toggle before the first; the ripple clocks, given from the port, would time the release
  # against an edge that does not come
  set_false_path -to [get_pins -of_objects [get_cells {age*_DFF*}] -filter "name == RESET_B"]

  # the pass flip-flop's output clocks the ripple chain of the pass count, an up
  # counter whose stages toggle on falling edges; a toggle comes at most once a loop of 13 ns
  create_clock -name passes -period 26.0 [get_ports passes]
  ripple_clocks laps 6 passes -1 2

  # the search of a divided clock's source path would otherwise go on through the
  # registers that drive the enables of the clock gates, so the clocks stop at every
  # gate input that is not reached from slow through buffers and inverters alone
  proc from_slow {pin} {
    foreach driver [get_pins -quiet -of_objects [get_nets -of_objects $pin] -filter "direction == output"] {
      set cell [get_cells -of_objects $driver]
      if {[get_full_name $cell] eq [get_full_name [get_cells {slow*_DFF*}]]} {
        return 1
      }
      if {[regexp {^sg13g2_(buf|inv)_} [get_property $cell ref_name]]} {
        return [from_slow [get_pins -of_objects $cell -filter "direction == input"]]
      }
    }
    return 0
  }
  foreach net {control_clk age_clk deadline_clk ref_clk temp_clk sync_clk} {
    set gate [get_cells -of_objects [get_pins -of_objects [get_nets $net] -filter "direction == output"]]
    foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
      if {![from_slow $pin]} {
        set_sense -type clock -stop_propagation $pin
      }
    }
  }
}

# code registers
# what a code register takes in is still for a slow cycle after its clock edge: read
# and the pass count stay until the conversion is cleared, and the johnson code is static
set_multicycle_path -hold 1 -to [get_pins {code_ref*/D code_temp*/D}]
# a code register is clocked at the earliest 60 slow cycles after the reset's release
set_false_path -to [get_pins {code_ref*/RESET_B code_temp*/RESET_B}]

# the pass count is read only once the loop has been idle for three slow cycles, so
# the chain, whose count also reaches the adder as a clock, and the rest of the
# sequencer are not timed against each other
set_clock_groups -asynchronous \
  -group [get_clocks -quiet {passes laps_*}] \
  -group [get_clocks -quiet {clk slow age_* deadline_*}]

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports passes]
set_load 0.01 [all_outputs]
set_input_delay -max 2.0 -clock clk $inputs
set_input_delay -min 0.2 -clock clk $inputs
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# asynchronous inputs
# en clears the wake register at once, and its release reaches the rest of the
# sequencer only through the two wake stages
set_false_path -from [get_ports en]
# the pass toggle, busy and the comparator trip each enter a two-stage synchroniser, so only its
# first stage may see them change
# (the pattern reads the same whether a tool escapes the brackets of the names or not)
set_false_path -from [get_ports {passes busy trip}] \
  -to [get_pins {passes_sync*0*_DFF*/D busy_sync*0*_DFF*/D trip_sync*0*_DFF*/D}]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
