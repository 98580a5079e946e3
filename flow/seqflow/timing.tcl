read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(RESULTS)/6_final.spef

# PATHS
report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap input_pins}
report_check_types -violators

# FIGURES
foreach {check delay} {setup max hold min} {
  set slack [sta::worst_slack_cmd $delay]
  if {abs($slack) > 1e6} {
    error "no constrained $check path"
  }
  puts [format "slack %s %.3f" $check [sta::time_sta_ui $slack]]
}

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] eq "CORE"} {
    incr cells
  }
}
puts "cells $cells"
