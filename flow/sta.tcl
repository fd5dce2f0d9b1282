set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "setup_slack_s [sta::worst_slack_cmd max]"
puts "hold_slack_s [sta::worst_slack_cmd min]"

check_antennas
puts "antenna_violations [ant::antenna_violation_count]"
