# Yosys's write_spice takes the Liberty cells' pin order, leaves out the supplies and ties open
# outputs to its ground net. So the flat gate-level Verilog is written here instead, each instance
# in the order of the kit's .subckt line, with VDDD, VSS and a net of its own on every open pin.

proc fail {message} {
    puts stderr "spice_netlist: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# kit pin order
proc kit_pins {path} {
    set pins [dict create]
    set text [regsub -all {\n\+} [read_text $path] " "]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
            dict set pins $cell [lsearch -all -inline -not -regexp $rest {=}]
        }
    }
    if {[dict size $pins] == 0} {
        fail "$path holds no .subckt"
    }
    return $pins
}

# names
proc port_name {name} {
    return [string toupper [string map {\[ "" \] ""} $name]]
}

proc net_name {name ports} {
    if {$name in $ports} {
        return [port_name $name]
    }
    return [string map {\[ _ \] ""} $name]
}

# verilog statements, escaped identifiers without their backslash
proc statements {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {\\(\S+)\s} $text {\1 } text
    set found {}
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement ne ""} {
            lappend found $statement
        }
    }
    return $found
}

proc convert {verilog_path kit_path out_path} {
    set kit [kit_pins $kit_path]
    set ports {}
    set instances {}
    set top ""
    set closed 0

    foreach statement [statements [read_text $verilog_path]] {
        if {[regexp {^module (\S+) ?\((.*)\)$} $statement -> top list]} {
            set ports [lmap port [split $list ","] {string trim $port}]
        } elseif {[regexp {^(input|output|inout|wire) (.*)$} $statement -> kind names]} {
            if {[string match {*\[*:*\]*} $names]} {
                fail "$verilog_path has a vector ($statement): split the nets first"
            }
        } elseif {[regexp {^endmodule ?(.*)$} $statement -> rest]} {
            set closed 1
            if {$rest ne ""} {
                fail "$verilog_path has text after its module"
            }
        } elseif {[regexp {^assign } $statement]} {
            fail "$verilog_path joins nets by assign ($statement), which a subcircuit cannot"
        } elseif {[regexp {^(\S+) (\S+) ?\((.*)\)$} $statement -> cell instance body]} {
            lappend instances [list $cell $instance $body]
        } else {
            fail "$verilog_path: cannot read '$statement'"
        }
    }
    if {$top eq "" || !$closed} {
        fail "$verilog_path holds no whole module"
    }
    if {[llength $instances] == 0} {
        fail "$verilog_path has no cells"
    }

    set supplies {VDDD VSS}
    set names {}
    foreach port $ports {
        set name [port_name $port]
        if {$name in $names || [string toupper $name] in $supplies} {
            fail "port $port of $top is named like another port or a supply"
        }
        lappend names $name
    }

    set lines {}
    set used [dict create]
    foreach entry $instances {
        lassign $entry cell instance body
        if {![dict exists $kit $cell]} {
            fail "$instance is a $cell, which the kit's netlist does not hold"
        }
        set nets [dict create]
        set rest [regsub -all {\.(\w+) ?\(([^()]*)\)} $body ""]
        if {[string trim $rest " ,"] ne ""} {
            fail "$instance: cannot read its connections '$body'"
        }
        foreach {- pin net} [regexp -all -inline {\.(\w+) ?\(([^()]*)\)} $body] {
            set net [string trim $net]
            if {$pin ni [dict get $kit $cell] || $pin in {VDD VSS}} {
                fail "$instance connects $pin, which is no signal pin of $cell"
            }
            if {[dict exists $nets $pin]} {
                fail "$instance connects $pin twice"
            }
            if {[regexp {'|^[0-9]|[{}]} $net]} {
                fail "$instance ties $pin to '$net': map constants to tie cells first"
            }
            if {$net ne ""} {
                set net [net_name $net $ports]
                if {[string toupper $net] in $supplies && $net ni $names} {
                    fail "$instance: net $net is named like a supply"
                }
                dict set nets $pin $net
            }
        }
        set name [string map {\[ _ \] "" . _} $instance]
        if {[dict exists $used $name]} {
            fail "two instances are named $name"
        }
        dict set used $name 1
        set order {}
        foreach pin [dict get $kit $cell] {
            switch -- $pin {
                VDD {lappend order VDDD}
                VSS {lappend order VSS}
                default {
                    if {[dict exists $nets $pin]} {
                        lappend order [dict get $nets $pin]
                    } else {
                        lappend order "open_[string trim $name _]_$pin"
                    }
                }
            }
        }
        lappend lines "x$name [join $order] $cell"
    }

    set channel [open $out_path w]
    puts $channel "* $top from [file tail $verilog_path]"
    puts $channel ".include [file normalize $kit_path]"
    puts $channel ""
    puts $channel ".subckt $top [join $names] [join $supplies]"
    puts $channel [join $lines "\n"]
    puts $channel ".ends $top"
    close $channel
}

if {$argc != 3} {
    fail "usage: tclsh spice_netlist.tcl GATES.v KIT.spice OUT.spice"
}
convert {*}$argv
