# Control logic timing and antennas after the stock flow
# Run as: openroad -exit -no_init -log REPORT flow/ctrl_flow_sta.tcl (RESULTS_DIR, CORNER and
# LIB_FILES from the environment)
set results $::env(RESULTS_DIR)
set corner $::env(CORNER)

# Load the routed design with one corner's cells, as sign-off times it
foreach lib $::env(LIB_FILES) {
    read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Derate delays by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst slacks
puts "ctrl_flow: setup $corner"
report_worst_slack -max -digits 4
puts "ctrl_flow: hold $corner"
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Count antenna violations on the final layout
puts "ctrl_flow: antennas $corner"
check_antennas
puts "ctrl_flow: done $corner"
