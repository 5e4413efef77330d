read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design sequencer
# the code registers and the ripple counters are clocked here only (flow/sequencer.sdc)
set sign_off_clocks 1
read_sdc flow/sequencer.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# the sign-off derate is set again here, so that an edit of the SDC cannot loosen it
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3

proc worst_slack {min_max} {
  set worst ""
  foreach end [find_timing_paths -path_delay $min_max -group_path_count 100000 -endpoint_path_count 1] {
    set slack [$end slack]
    # a latch that borrows shows zero slack at D and hands the borrowed time on
    # to the paths from its Q, which are judged instead
    if {$min_max eq "max" && [$end is_latch_check] && $slack == 0.0} {
      continue
    }
    if {$worst eq "" || $slack < $worst} {
      set worst $slack
    }
  }
  if {$worst eq ""} {
    error "no timed $min_max path"
  }
  return [format %.3f [expr {$worst * 1e9}]]
}

puts "worst setup [worst_slack max]"
puts "worst hold [worst_slack min]"
