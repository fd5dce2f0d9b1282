source [file join [file dirname [info script]] routed.tcl]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "setup_slack_s [sta::worst_slack_cmd max]"
puts "hold_slack_s [sta::worst_slack_cmd min]"

check_antennas
puts "antenna_violations [ant::antenna_violation_count]"
