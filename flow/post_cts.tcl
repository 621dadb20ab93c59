set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

repair_timing_helper

set result [catch { detailed_placement } msg]
if { $result != 0 } {
  error "detailed placement after timing repair failed: $msg"
}
check_placement -verbose
