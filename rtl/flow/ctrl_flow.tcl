#!/usr/bin/env tclsh
package require json

proc fail {message} {
  puts stderr "ctrl_flow: $message"
  exit 1
}

proc log_tail {path} {
  if {[catch {open $path} channel]} {
    return ""
  }
  set lines [split [string trimright [read $channel]] "\n"]
  close $channel
  return [join [lrange $lines end-29 end] "\n"]
}

proc need_file {path} {
  if {![file isfile $path] || [file size $path] == 0} {
    fail "missing or empty: $path"
  }
  return $path
}

proc need_number {name value} {
  if {![string is double -strict $value] || !($value > -1e6 && $value < 1e6)} {
    fail "$name is not a finite number: '$value'"
  }
  return $value
}

# folders
set root [file normalize [file join [file dirname [info script]] .. ..]]
set flow_dir [file join $root rtl flow]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
  set run_dir $env(SIGNOFF_DIR)
} elseif {[llength $argv] == 1} {
  set run_dir [lindex $argv 0]
} elseif {[llength $argv] == 0} {
  set run_dir [file join $root build ctrl flow]
} else {
  fail "usage: tclsh rtl/flow/ctrl_flow.tcl ?run_folder?"
}
set run_dir [file normalize $run_dir]

if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
  fail "FLOW_HOME does not hold the OpenROAD flow"
}
set flow_home [file normalize $env(FLOW_HOME)]
if {$run_dir eq $flow_home || [string first $flow_home/ $run_dir/] == 0} {
  fail "the run folder $run_dir lies inside FLOW_HOME"
}

set cores 1
if {[info exists env(NUM_CORES)] && $env(NUM_CORES) ne ""} {
  set cores $env(NUM_CORES)
}
if {![string is integer -strict $cores] || $cores < 1} {
  fail "NUM_CORES must be a positive integer, not '$cores'"
}

# fresh work folders
# the flow does not see a changed config.mk, so every run starts from synthesis
file mkdir $run_dir
foreach folder {results logs reports objects} {
  file delete -force [file join $run_dir $folder]
}

# flow
# yosys-abc can hang where TMPDIR is long, and flags of a calling make must not reach the flow's own
set env(TMPDIR) /tmp
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
  unset -nocomplain env($name)
}
set flow_log [file join $run_dir flow.log]
cd $run_dir
set command [list make -f [file join $flow_home Makefile] \
  DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$run_dir NUM_CORES=$cores finish]
if {[catch {exec {*}$command >& $flow_log}]} {
  puts stderr [log_tail $flow_log]
  fail "the flow failed, see $flow_log"
}

set results [file join $run_dir results ihp-sg13g2 stork_ctrl base]
set reports [file join $run_dir reports ihp-sg13g2 stork_ctrl base]
set logs [file join $run_dir logs ihp-sg13g2 stork_ctrl base]
need_file [file join $results 6_final.gds]

# routed violations
# the router's own count is checked against the markers of its report, which is empty when clean
set metrics_path [need_file [file join $logs 5_2_route.json]]
set channel [open $metrics_path]
if {[catch {::json::json2dict [read $channel]} metrics]} {
  fail "cannot read $metrics_path"
}
close $channel
if {![dict exists $metrics detailedroute__route__drc_errors]} {
  fail "$metrics_path holds no detailedroute__route__drc_errors"
}
set violations [dict get $metrics detailedroute__route__drc_errors]
if {![string is integer -strict $violations] || $violations < 0} {
  fail "routed violations are not a count: '$violations'"
}
set drc_report [file join $reports 5_route_drc.rpt]
if {![file isfile $drc_report]} {
  fail "missing: $drc_report"
}
set channel [open $drc_report]
set markers [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel
if {$markers != $violations} {
  fail "$drc_report holds $markers violations, the metrics $violations"
}

# timing, one corner at a time
set stdcell_lib [file join \
  [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
  ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set corners [dict create \
  slow [file join $stdcell_lib sg13g2_stdcell_slow_1p08V_125C.lib] \
  fast [file join $stdcell_lib sg13g2_stdcell_fast_1p32V_m40C.lib]]
set env(CTRL_ODB) [need_file [file join $results 6_final.odb]]
set env(CTRL_SPEF) [need_file [file join $results 6_final.spef]]
set env(CTRL_SDC) [need_file [file join $flow_dir constraint.sdc]]
dict for {corner lib} $corners {
  set env(CTRL_LIB) [need_file $lib]
  set env(CTRL_RESULT) [file join $run_dir timing_$corner.txt]
  set corner_log [file join $run_dir timing_$corner.log]
  file delete $env(CTRL_RESULT)
  if {[catch {exec openroad -no_init -no_splash -threads 1 -exit \
      [file join $flow_dir routed_timing.tcl] >& $corner_log}]} {
    puts stderr [log_tail $corner_log]
    fail "timing at the $corner corner failed, see $corner_log"
  }
  set channel [open [need_file $env(CTRL_RESULT)]]
  foreach line [split [string trim [read $channel]] "\n"] {
    lassign $line name value
    dict set figures $corner $name [need_number "$name at $corner" $value]
  }
  close $channel
  foreach name {setup_slack_ns hold_slack_ns cells area_um2 die_area_um2} {
    if {![dict exists $figures $corner $name]} {
      fail "timing at the $corner corner gave no $name"
    }
  }
  puts stderr [format "ctrl_flow: %s corner, setup slack %.4f ns, hold slack %.4f ns" $corner \
    [dict get $figures $corner setup_slack_ns] [dict get $figures $corner hold_slack_ns]]
}

set setup [tcl::mathfunc::min {*}[lmap corner [dict keys $corners] {
  dict get $figures $corner setup_slack_ns}]]
set hold [tcl::mathfunc::min {*}[lmap corner [dict keys $corners] {
  dict get $figures $corner hold_slack_ns}]]

# figures
puts "violations = $violations"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts [format "cells = %d" [dict get $figures slow cells]]
puts [format "area_um2 = %.1f" [dict get $figures slow area_um2]]
puts [format "die_area_um2 = %.1f" [dict get $figures slow die_area_um2]]
