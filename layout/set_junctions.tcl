# give each varactor of the merged netlist of stork_core the source and drain diffusion that the
# wiring bench measures on the gds, shared equally over its fingers
# Magic puts the metal1 of the control node into one finger's area and perimeter, because the kit's
# extraction rules give the diffusion no resistance class of its own, and that junction loads the
# tank's common mode

# figure prefix, gate net and control net of each varactor
set varactors {
    {wide_p xwide_gp xwide_ctrl}
    {wide_n xwide_gn xwide_ctrl}
    {fine_p xfine_xpair_gp xfine_xpair_ctrl}
    {fine_n xfine_xpair_gn xfine_xpair_ctrl}
}

set tool set_junctions
source [file join [file dirname [info script]] figures.tcl]

proc junction_figures {path} {
    global varactors
    set figures [read_figures $path]
    foreach varactor $varactors {
        foreach suffix {junction_um2 junction_perimeter_um} {
            require_figure $figures $path [lindex $varactor 0]_$suffix
        }
    }
    return $figures
}

proc set_parameter {fields name value} {
    set index [lsearch -glob -nocase $fields ${name}=*]
    if {$index < 0} {
        lappend fields $name=$value
    } else {
        lset fields $index $name=$value
    }
    return $fields
}

proc set_junctions {source figures_path target} {
    global varactors
    set figures [junction_figures $figures_path]
    if {[catch {open $source r} handle]} {
        fail "cannot open the netlist $source"
    }
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle

    foreach varactor $varactors {
        lassign $varactor prefix gate control
        set found {}
        set index 0
        foreach line $lines {
            set fields [regexp -all -inline {\S+} $line]
            if {[string match -nocase x* [lindex $fields 0]] && [string equal -nocase [lindex $fields 5] sg13_lv_nmos]
                    && [lrange $fields 1 4] eq [list $control $gate $control VSS]} {
                lappend found $index
            }
            incr index
        }
        if {[llength $found] != 1} {
            fail "[llength $found] varactors on $control $gate $control VSS, where there must be one"
        }
        set index [lindex $found 0]
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        set fingers 1
        set multiplier [lsearch -inline -glob -nocase $fields m=*]
        if {$multiplier ne {}} {
            set fingers [string range $multiplier 2 end]
        }
        if {![string is integer -strict $fingers] || $fingers < 1} {
            fail "varactor on $gate has no finger count in \"$multiplier\""
        }

        # source and drain are one net, so each finger holds half its share as source and half as drain
        set area [expr {[dict get $figures ${prefix}_junction_um2] / (2.0 * $fingers)}]
        set perimeter [expr {[dict get $figures ${prefix}_junction_perimeter_um] / (2.0 * $fingers)}]
        foreach name {as ad} {
            set fields [set_parameter $fields $name [format %.6gp $area]]
        }
        foreach name {ps pd} {
            set fields [set_parameter $fields $name [format %.6gu $perimeter]]
        }
        lset lines $index [join $fields]
    }

    set output [list "* stork_core, extracted by Magic for capacitance, its varactors' junctions as drawn"]
    lappend output {*}$lines
    set handle [open $target w]
    puts $handle [join $output "\n"]
    close $handle
    return [llength $varactors]
}

if {$argc != 3} {
    puts stderr "usage: tclsh set_junctions.tcl MERGED FIGURES OUT"
    exit 1
}
puts "[lindex $argv 2]: [set_junctions {*}$argv] varactor junctions as drawn"
