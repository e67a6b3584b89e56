# one liberty corner on the routed block, as ctrl_flow.tcl runs it in openroad
read_db $::env(CTRL_ODB)
read_liberty $::env(CTRL_LIB)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_SPEF)

# parasitics
# the clock tree's dummy loads drive no net, so only drivers of a net with loads count
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  set driver [get_pins -quiet $name]
  if {$driver ne ""} {
    set net [get_nets -quiet -of_objects $driver]
  } else {
    set net [get_nets -quiet $name]
  }
  if {$net ne "" && [llength [get_pins -quiet -of_objects $net]]
      + [llength [get_ports -quiet -of_objects $net]] > 1} {
    error "net of $name has no parasitics"
  }
}

# registers
set registers [llength [all_registers]]
set clocked [llength [all_registers -clock div32]]
if {$registers == 0 || $clocked != $registers} {
  error "$clocked of $registers registers are clocked by div32"
}

# slack
# recovery and removal of the reset release count as setup and hold
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]

# cells
set block [ord::get_db_block]
set cells 0
set area 0.0
set micron [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller] || [$master getType] in {CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $micron / $micron}]

set out [open $::env(CTRL_RESULT) w]
puts $out "setup_slack_ns $setup"
puts $out "hold_slack_ns $hold"
puts $out "cells $cells"
puts $out "area_um2 $area"
puts $out "die_area_um2 $die_area"
close $out

report_checks -path_delay max -format full_clock_expanded -fields {fanout cap slew}
report_checks -path_delay min -format full_clock_expanded -fields {fanout cap slew}
