# Timing of the final layout at one corner

set results $::env(RESULTS)
set corner $::env(CORNER)
set liberty_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
array set liberty {
  slow sky130_fd_sc_hd__ss_n40C_1v60.lib
  fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}

# Load the layout, its parasitics and the constraints
read_liberty $liberty_dir/$liberty($corner)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc

# Report the worst paths and slacks
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts "corner $corner"
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
