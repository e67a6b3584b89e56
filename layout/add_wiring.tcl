# put the measured series resistance of the rf wiring into the merged netlist of stork_core
# each path moves the named terminals of one device onto a new node and joins that node to
# the old net, or to the node of the path before it, through the path's resistance

# figures summed, share of them, new node, far end, device as model, nets and size, terminals moved;
# the nets alone tell every device apart, so no size is given
# each emitter path holds the kit cell's own metal too
set paths {
    {wide_gate_p 1 wide_gate_p xwide_gp {cap_cmim {TP xwide_gp} {}} 1}
    {wide_gate_n 1 wide_gate_n xwide_gn {cap_cmim {TN xwide_gn} {}} 1}
    {wide_channels 0.5 wide_channels_p xwide_ctrl {sg13_lv_nmos {xwide_ctrl xwide_gp xwide_ctrl VSS} {}} {0 2}}
    {wide_channels 0.5 wide_channels_n xwide_ctrl {sg13_lv_nmos {xwide_ctrl xwide_gn xwide_ctrl VSS} {}} {0 2}}
    {fine_gate_p 1 fine_gate_p xfine_xpair_gp {cap_cmim {TP xfine_xpair_gp} {}} 1}
    {fine_gate_n 1 fine_gate_n xfine_xpair_gn {cap_cmim {TN xfine_xpair_gn} {}} 1}
    {fine_channels 0.5 fine_channels_p xfine_xpair_ctrl
        {sg13_lv_nmos {xfine_xpair_ctrl xfine_xpair_gp xfine_xpair_ctrl VSS} {}} {0 2}}
    {fine_channels 0.5 fine_channels_n xfine_xpair_ctrl
        {sg13_lv_nmos {xfine_xpair_ctrl xfine_xpair_gn xfine_xpair_ctrl VSS} {}} {0 2}}
    {bridge_tp 1 bridge_tp TP {cap_cmim {TP b2} {}} 0}
    {ct_tab_tp 1 ct_tab_tp wiring_bridge_tp {cap_cmim {TN TP} {}} 1}
    {bridge_tn 1 bridge_tn TN {cap_cmim {TN b1} {}} 0}
    {ct_tab_tn 1 ct_tab_tn wiring_bridge_tn {cap_cmim {TP TN} {}} 1}
    {base_b1 1 base_b1 b1 {cap_cmim {b1 cn} {}} 0}
    {base_b2 1 base_b2 b2 {cap_cmim {b2 cn} {}} 0}
    {{emitter emitter_cell} 1 emitter_q1 EN {npn13g2 {TP b1 EN VSS} {}} 2}
    {{emitter emitter_cell} 1 emitter_q2 EN {npn13g2 {TN b2 EN VSS} {}} 2}
}

set tool add_wiring
source [file join [file dirname [info script]] figures.tcl]

proc path_figures {path} {
    global paths
    set figures [read_figures $path]
    foreach name [lsort -unique [concat {*}[lmap entry $paths {lindex $entry 0}]]] {
        require_figure $figures $path ${name}_ohm
        require_figure $figures $path ${name}_tc_ppm 0
    }
    return $figures
}

# the bench gives each path at 85 C with its coefficient from 27 C, where ngspice takes a value
proc room_value {figures name} {
    set hot [dict get $figures ${name}_ohm]
    set coefficient [expr {[dict get $figures ${name}_tc_ppm] * 1e-6}]
    return [expr {$hot / (1.0 + $coefficient * 58.0)}]
}

proc read_instance {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $fields 0]]} {
        return {}
    }
    set last [expr {[llength $fields] - 1}]
    while {$last > 0 && [string first = [lindex $fields $last]] >= 0} {
        incr last -1
    }
    return [list [lindex $fields 0] [lrange $fields 1 $last-1] [lindex $fields $last] [lrange $fields $last+1 end]]
}

proc find_device {lines device} {
    lassign $device model nets size
    set found {}
    set index 0
    foreach line $lines {
        set instance [read_instance $line]
        if {$instance ne {}} {
            lassign $instance name nodes type parameters
            set sized 1
            foreach item $size {
                if {[lsearch -exact -nocase $parameters $item] < 0} {
                    set sized 0
                }
            }
            if {[string equal -nocase $type $model] && $nodes eq $nets && $sized} {
                lappend found $index
            }
        }
        incr index
    }
    set description [string trim "$model on [join $nets] [join $size]"]
    if {[llength $found] == 0} {
        fail "no $description"
    }
    if {[llength $found] > 1} {
        fail "[llength $found] instances of $description, and the path must go to one"
    }
    return [lindex $found 0]
}

proc add_wiring {source figures_path target} {
    global paths
    set figures [path_figures $figures_path]
    if {[catch {open $source r} handle]} {
        fail "cannot open the netlist $source"
    }
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle

    set number 0
    foreach line $lines {
        incr number
        if {[string match +* $line]} {
            fail "line $number is a continuation line, which this script does not read"
        }
    }
    set end [lsearch -regexp -nocase $lines {^\.ends(\s|$)}]
    if {$end < 0} {
        fail "$source has no .ends"
    }

    # every device is found on the extracted nets before any terminal moves
    set indices {}
    foreach path $paths {
        lappend indices [find_device $lines [lindex $path 4]]
    }

    set resistors {}
    foreach path $paths index $indices {
        lassign $path figure share node far_end device terminals
        lassign [read_instance [lindex $lines $index]] name nodes type parameters
        set hot 0.0
        set room 0.0
        foreach part $figure {
            set hot [expr {$hot + $share * [dict get $figures ${part}_ohm]}]
            set room [expr {$room + $share * [room_value $figures $part]}]
        }
        set coefficient [expr {($hot / $room - 1.0) / 58.0}]
        foreach terminal $terminals {
            lset nodes $terminal wiring_$node
        }
        lset lines $index [join [list $name {*}$nodes $type {*}$parameters]]
        lappend resistors "Rwiring_$node wiring_$node $far_end [format %.9g $room] tc1=[format %.9g $coefficient]"
    }

    set output [list "* stork_core, extracted by Magic for capacitance, with the measured resistance of its rf wiring"]
    lappend output {*}[lrange $lines 0 $end-1] {*}$resistors {*}[lrange $lines $end end]
    set handle [open $target w]
    puts $handle [join $output "\n"]
    close $handle
    return [llength $resistors]
}

if {$argc != 3} {
    puts stderr "usage: tclsh add_wiring.tcl MERGED FIGURES WIRED"
    exit 1
}
puts "[lindex $argv 2]: [add_wiring {*}$argv] wiring resistors"
