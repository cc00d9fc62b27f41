set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_CHECK_REPORTS)

# READ
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc flow/sequencer/sequencer.sdc
read_spef $results/6_final.spef

# TIMING
report_checks -path_delay min_max -group_path_count 5 -fields {slew cap} -digits 3 > $reports/paths.rpt
report_check_types -verbose > $reports/checks.rpt
puts "flow_check constraints_clean [check_setup -verbose]"
puts "flow_check setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "flow_check hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# ROUTING
puts "flow_check antenna_violations [check_antennas -report_file $reports/antennas.rpt]"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "flow_check unrouted_nets $unrouted"
