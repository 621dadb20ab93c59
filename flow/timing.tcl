# one corner a session, with the routed layout and its extracted parasitics
set corner $::env(TIMING_CORNER)
set results $::env(RESULTS_DIR)

define_corners $corner
read_liberty -corner $corner $::env(TIMING_LIB)
read_db $results/6_final.odb

# read the parasitics on both sides of the SDC: the tree latency that sets the port
# delays needs them, and a load set after the first read is only timed after the second
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_units
puts "corner $corner"
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# signal nets with more than one terminal and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set terminals [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $terminals > 1 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts "unrouted nets $unrouted"

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
