# Worst slacks of the routed design at one library corner
set results $::env(RESULTS_DIR)

read_db $results/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(PROJECT_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
if {![file exists $results/6_final.spef]} {
  error "no extracted parasitics in $results"
}
read_spef $results/6_final.spef

puts "corner $::env(CORNER_NAME)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
