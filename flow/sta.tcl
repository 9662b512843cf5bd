# ONE CORNER ON THE ROUTED BLOCK
set corner $::env(CORNER)
set results $::env(RESULTS)
set libraries [dict create \
  slow $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

read_liberty [dict get $libraries $corner]
read_db $results/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# PARASITICS ON EVERY LOADED NET
# CTS's dummy loads and the unused wdata bits drive no wire, so they come out unannotated.
proc loaded_unannotated {} {
  sta::with_output_to_variable text { report_parasitic_annotation -report_unannotated }
  set count 0
  foreach line [lrange [split $text "\n"] 1 end] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} { continue }
    set driver [get_pins -quiet $name]
    if {$driver ne ""} {
      set net [get_nets -quiet -of_objects $driver]
    } else {
      set net [get_nets -quiet $name]
    }
    if {$net in {"" NULL}} { continue }
    if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]]} { incr count }
  }
  return $count
}

# SLACK
puts "corner: $corner"
puts "loaded unannotated drivers: [loaded_unannotated]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "liberty limit violations: [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "end corner: $corner"
