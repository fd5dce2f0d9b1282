# routed sequencer with the flow's parasitics, timed with the library in CORNER_LIB
set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
