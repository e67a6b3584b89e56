# stork_ctrl in icarus, as rtl and as the synthesised gates over the kit's cell models

proc stop {message} {
  puts stderr "ctrl_rtl: $message"
  exit 1
}

proc figure {log name} {
  set values [regexp -all -inline -line "^$name = (-?\\d+)\$" $log]
  if {[llength $values] != 2} {
    stop "[expr {[llength $values] / 2}] lines of $name in the log, one needed"
  }
  return [lindex $values 1]
}

if {[info exists env(SIGNOFF_DIR)]} {
  set work $env(SIGNOFF_DIR)
} else {
  set work build/ctrl/rtl
}
file mkdir $work

set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set views [dict create \
  rtl [list rtl/stork_ctrl.sv] \
  gates [list build/ctrl/stork_ctrl.v $models/sg13g2_stdcell.v $models/sg13g2_udp.v]]
set benches {stork_ctrl_tb failures reset_tb unknown_outputs}

# compile and run each bench on each view
set figures [dict create]
dict for {view sources} $views {
  foreach {bench name} $benches {
    foreach source [linsert $sources 0 benches/ctrl_rtl/$bench.sv] {
      if {![file isfile $source]} {
        stop "$source: no such file"
      }
    }
    set image [file join $work ${view}_$bench.vvp]
    set log [file join $work ${view}_$bench.log]

    # the kit's cell models draw warnings on their specify blocks, so only the exit status counts
    if {[catch {exec iverilog -g2012 -o $image benches/ctrl_rtl/$bench.sv {*}$sources 2>@1} output]} {
      stop "iverilog failed on $bench with the $view view: $output"
    }
    if {[catch {exec vvp -n $image > $log 2>@1} output]} {
      stop "vvp failed on $bench with the $view view: $output"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    dict set figures ${view}_$name [figure $text $name]
  }
}

# totals over both views
foreach {bench name} $benches {
  dict set figures $name [expr {[dict get $figures rtl_$name] + [dict get $figures gates_$name]}]
}
dict for {name value} $figures {
  puts "$name = $value"
}
