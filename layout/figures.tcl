# the name = value figures that the wiring bench prints, for the scripts that put them into the
# merged netlist; each script sets tool to its own name for its messages

proc fail {message} {
    global tool
    puts stderr "$tool: $message"
    exit 1
}

proc read_figures {path} {
    if {[catch {open $path r} handle]} {
        fail "cannot open the figures $path"
    }
    set figures [dict create]
    set number 0
    foreach line [split [read $handle] "\n"] {
        incr number

        # the bench's closing line on its worst cut has no figure
        if {[string first = $line] < 0} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![regexp -nocase {^[-+]?[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?$} $value]} {
            fail "$path line $number: cannot read a figure in \"$line\""
        }
        if {[dict exists $figures $name]} {
            fail "$path line $number: $name is given twice"
        }
        dict set figures $name [expr {double($value)}]
    }
    close $handle
    return $figures
}

# a figure that must be given, and above zero where it is a size
proc require_figure {figures path name {positive 1}} {
    if {![dict exists $figures $name]} {
        fail "$path holds no $name"
    }
    if {$positive && [dict get $figures $name] <= 0.0} {
        fail "$path gives $name as [dict get $figures $name], where it must be above zero"
    }
}
