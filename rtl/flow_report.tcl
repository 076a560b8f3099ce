# Sequencer violations and slack after the flow

# Load the routed design at both corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# Count the detailed router's DRC markers
set drc_file $::env(REPORTS)/5_route_drc.rpt
if { ![file readable $drc_file] } {
  error "flow: no routing DRC report $drc_file"
}
set routing 0
set stream [open $drc_file]
while { [gets $stream line] >= 0 } {
  if { [string match "violation type*" [string trim $line]] } {
    incr routing
  }
}
close $stream
# Read the router's own last count as well, and keep the larger
set route_log $::env(LOGS)/5_2_route.log
if { ![file readable $route_log] } {
  error "flow: no detailed routing log $route_log"
}
set stream [open $route_log]
set counts [regexp -all -inline {Number of violations = ([0-9]+)} [read $stream]]
close $stream
if { [llength $counts] == 0 } {
  error "flow: no violation count in $route_log"
}
set logged [lindex $counts end]
puts "flow: routing DRC markers $routing, last count in the router's log $logged"
set routing [expr {max($routing, $logged)}]

# Count antenna, placement and electrical rule violations
set antenna [check_antennas]
puts "flow: antenna net violations $antenna"

set placement 0
if { [catch { check_placement -verbose } message] } {
  puts "flow: placement check failed: $message"
  set placement 1
}
puts "flow: placement failures $placement"

# report_check_types sets up the limit checkers, so it runs before the counts.
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] \
  + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]
puts "flow: slew, capacitance and fanout violations $electrical"

# Count the kit's KLayout DRC markers on the merged GDS
# The global density and fill coverage rules are left out, because they
# apply to the whole chip after fill, not to a small block.
set lyrdb_file $::env(REPORTS)/6_drc.lyrdb
if { ![file readable $lyrdb_file] } {
  error "flow: no KLayout DRC report $lyrdb_file"
}
set stream [open $lyrdb_file]
set lyrdb [read $stream]
close $stream
if { ![string match "*</report-database>*" $lyrdb] } {
  error "flow: $lyrdb_file is incomplete"
}
set chip_rules {}
foreach {match name description} [regexp -all -inline \
    {<name>([^<]*)</name>\s*<description>([^<]*)</description>} $lyrdb] {
  if { [regexp -nocase {density|coverage} $description] } {
    lappend chip_rules $name
  }
}
set klayout 0
set chip_level 0
set parsed 0
foreach {match rule count} [regexp -all -inline \
    {<category>'([^']*)'</category>\s*<cell>[^<]*</cell>\s*<visited>[^<]*</visited>\s*<multiplicity>([0-9]+)</multiplicity>} $lyrdb] {
  if { [lsearch -exact $chip_rules $rule] >= 0 } {
    incr chip_level $count
  } else {
    puts "flow: KLayout DRC $rule, $count"
    incr klayout $count
  }
  incr parsed
}
set items [regexp -all {<item>} $lyrdb]
if { $items != $parsed } {
  error "flow: read $parsed of $items items in $lyrdb_file"
}
puts "flow: KLayout DRC markers $klayout, and $chip_level of the chip-level density rules left out"

# Report the endpoints left without a constraint
check_setup -verbose

# Take the worst slack of each corner, derate included by the SDC
set setup {}
set hold {}
foreach corner {slow fast} {
  set corner_setup [sta::worst_slack -scene $corner -max]
  set corner_hold [sta::worst_slack -scene $corner -min]
  puts [format "setup_slack_%s_ns = %.3f" $corner $corner_setup]
  puts [format "hold_slack_%s_ns = %.3f" $corner $corner_hold]
  lappend setup $corner_setup
  lappend hold $corner_hold
  report_checks -path_delay max -scenes $corner -format end
  report_checks -path_delay min -scenes $corner -format end
}

# Print the figures
set cells [llength [lsearch -all -inline -not -regexp \
  [lmap instance [[ord::get_db_block] getInsts] {[$instance getMaster] getName}] {^sg13g2_fill_}]]
puts "cell_count = $cells"
puts "violations = [expr {$routing + $antenna + $placement + $electrical + $klayout}]"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
