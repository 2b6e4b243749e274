read_liberty $::env(CRADIG_LIBERTY)
read_db $::env(CRADIG_RESULTS)/6_final.odb
read_spef $::env(CRADIG_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(CRADIG_SDC)
set_propagated_clock [all_clocks]

# ROUTING
# A signal net with two or more pins and no wire is open.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted; puts "unrouted net [$net getName]" }
}
puts "unrouted_nets = $unrouted"

# TIMING
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
