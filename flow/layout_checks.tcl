read_db $::env(RESULTS)/6_final.odb
drt::check_drc -output_file $::env(OUT)/final_drc.rpt
puts "antenna nets [check_antennas -report_file $::env(OUT)/final_antenna.rpt]"
