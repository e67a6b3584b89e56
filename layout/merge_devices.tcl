# merge the MOS fingers of an extracted netlist into one instance with m
# magic puts the area of a shared diffusion on one finger and writes as=0 on the others,
# and the kit's MOS subcircuits then compute their own areas and drop the given ad.
# each merged device therefore carries its extracted totals of as, ad, ps and pd,
# shared equally over its fingers.

set junction_keys {as ad ps pd}

proc fail {message} {
    puts stderr "merge_devices: $message"
    exit 1
}

proc spice_value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> number unit]} {
        fail "cannot read the value $text"
    }
    if {$unit eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale [string tolower $unit]]}]
}

proc area_text {value} {
    return "[format %.6g [expr {$value / 1e-12}]]p"
}

proc perimeter_text {value} {
    return "[format %.6g [expr {$value / 1e-6}]]u"
}

proc read_device {line number} {
    global junction_keys
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 6 || ![regexp -nocase {^sg13_lv_[np]mos$} [lindex $fields 5]]} {
        return {}
    }
    lassign $fields name drain gate source bulk model
    set shape {}
    set junction [dict create]
    foreach item [lrange $fields 6 end] {
        if {![regexp {^([^=]+)=(.*)$} $item -> key value]} {
            fail "line $number: $name has a parameter without a value: $item"
        }
        set key [string tolower $key]
        if {$key eq "m"} {
            fail "line $number: $name already has an m parameter"
        }
        if {$key in $junction_keys} {
            dict set junction $key [spice_value $value]
        } else {
            lappend shape $key=$value
        }
    }
    foreach key $junction_keys {
        if {![dict exists $junction $key]} {
            dict set junction $key 0.0
        }
    }

    # drain and source in name order, so that fingers drawn either way round are one device
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        set junction [dict create as [dict get $junction ad] ad [dict get $junction as] \
            ps [dict get $junction pd] pd [dict get $junction ps]]
    }
    return [list $name [list $drain $gate $source $bulk $model] $shape $junction]
}

proc merge_devices {source target} {
    global junction_keys
    set handle [open $source r]
    set lines [split [read $handle] "\n"]
    close $handle

    set order {}
    set groups [dict create]
    set subcircuits 0
    set fingers 0
    set number 0
    foreach line $lines {
        incr number
        if {[string match +* $line]} {
            fail "line $number is a continuation line, which this merge does not read"
        }
        if {[regexp -nocase {^\.subckt\s} $line]} {
            incr subcircuits
            if {$subcircuits > 1} {
                fail "line $number opens a second subcircuit, and the merge takes one"
            }
        }
        if {![string match {\**} $line] && [regexp -nocase {\ssg13_lv_[np]mos(\s|$)} $line]} {
            incr fingers
        }
        set device [read_device $line $number]
        if {$device eq {} || ![string match -nocase x* [lindex $device 0]]} {
            lappend order [list line $line]
            continue
        }
        lassign $device name nodes shape junction
        if {![dict exists $groups $nodes]} {
            lappend order [list device $nodes]
            dict set groups $nodes [dict create shape $shape first $name count 0 \
                as 0.0 ad 0.0 ps 0.0 pd 0.0]
        }
        set group [dict get $groups $nodes]
        if {[dict get $group shape] ne $shape} {
            fail "fingers [dict get $group first] and $name on the nodes [lrange $nodes 0 3] differ\
                in [dict get $group shape] against $shape, so the finger count would change"
        }
        dict incr group count
        foreach key $junction_keys {
            dict set group $key [expr {[dict get $group $key] + [dict get $junction $key]}]
        }
        dict set groups $nodes $group
    }

    set output {}
    set index 0
    set merged 0
    foreach entry $order {
        lassign $entry kind text
        if {$kind eq "line"} {
            lappend output $text
            continue
        }
        set group [dict get $groups $text]
        set count [dict get $group count]
        lassign $text drain gate source bulk model

        # a finger whose drain and source are one net has both areas on that net
        if {$drain eq $source} {
            foreach {first second} {as ad ps pd} {
                set pooled [expr {[dict get $group $first] + [dict get $group $second]}]
                dict set group $first [expr {$pooled / 2.0}]
                dict set group $second [expr {$pooled / 2.0}]
            }
        }
        set values {}
        foreach key $junction_keys {
            set share [expr {[dict get $group $key] / $count}]
            if {$share <= 0.0} {
                fail "the fingers of [dict get $group first] on the nodes [lrange $text 0 3] have no\
                    extracted $key, and the kit would compute its own"
            }
            if {$key in {as ad}} {
                lappend values $key=[area_text $share]
            } else {
                lappend values $key=[perimeter_text $share]
            }
        }
        incr index
        incr merged $count
        lappend output "Xmerged$index $text [join $values] [join [dict get $group shape]] m=$count"
    }
    if {$merged != $fingers} {
        fail "the merged devices hold $merged fingers, but the input has $fingers MOS lines"
    }

    set handle [open $target w]
    puts -nonewline $handle [join $output "\n"]
    close $handle
    return [list $index $merged]
}

if {$argc != 2} {
    puts stderr "usage: tclsh merge_devices.tcl EXTRACTED MERGED"
    exit 1
}
lassign [merge_devices {*}$argv] groups fingers
if {$groups == 0} {
    fail "[lindex $argv 0] holds no MOS device"
}
puts "[lindex $argv 1]: $groups MOS instances for $fingers fingers"
