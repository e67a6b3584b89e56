# merge the identical MOS fingers of an extracted netlist into one instance with m
# each finger keeps its own junction areas, so only fingers that agree in every
# node and parameter are merged, and the circuit stays exactly the same

proc merge_devices {source target} {
    set handle [open $source r]
    set lines [split [read $handle] "\n"]
    close $handle

    set order {}
    set count [dict create]
    foreach line $lines {
        if {[regexp {^X\S*\s+(.*\ssg13_lv_[np]mos\s.*)$} $line -> body]} {
            if {![dict exists $count $body]} {
                lappend order [list device $body]
                dict set count $body 0
            }
            dict incr count $body
        } else {
            lappend order [list line $line]
        }
    }

    set handle [open $target w]
    set index 0
    foreach entry $order {
        lassign $entry kind text
        if {$kind eq "line"} {
            puts $handle $text
        } else {
            incr index
            puts $handle "Xmerged$index $text m=[dict get $count $text]"
        }
    }
    close $handle
    return $index
}

if {$argc != 2} {
    puts stderr "usage: tclsh merge_devices.tcl EXTRACTED MERGED"
    exit 1
}
set groups [merge_devices {*}$argv]
if {$groups == 0} {
    puts stderr "[lindex $argv 0] holds no MOS device"
    exit 1
}
puts "[lindex $argv 1]: $groups MOS instances"
