# routed controller at one corner

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# every register clocked, every generated clock reached, no loop
puts "== setup"
set clean [check_setup -verbose -no_clock -generated_clocks -loops -unconstrained_endpoints]
puts "setup_clean = $clean"

puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

puts "== paths"
report_clock_properties
report_check_types -max_delay -min_delay -recovery -removal -clock_gating_setup \
  -clock_gating_hold -digits 4
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
puts "== end"
