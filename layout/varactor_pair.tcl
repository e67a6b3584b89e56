# drawn extent at the sizes of stork_core.tcl: wide pair -33.4 0 33.4 36.1, fine pair -21.98 0 21.98 21.8 (um)
# TP and TN on TopMetal1 over the coupling capacitor plates, left and right of the axis
# VC, VDD, VSS on Metal2 pads at y 1..2 in both pairs: VC x -0.25..0.25, VDD x -5.8..-4.8, VSS x 2.8..3.8

namespace eval tuning {}

proc tuning::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc tuning::rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# paints the TN half's shape and its mirror image in the TP half
proc tuning::pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# bounding box and label centres of a generated cell, in its own frame
proc tuning::probe {cell labels} {
    load $cell
    box 0 0 0 0
    select top cell
    set result [dict create bbox [box values]]
    foreach label $labels {
        findlabel $label
        lassign [box values] x1 y1 x2 y2
        dict set result $label [list $x1 $y1]
    }
    return $result
}

# Magic writes no EXTBlock (111/0) over rppd, so each cell gets a small GDS
# cell holding it, read back with 'gds readonly true' so that it is copied
# into every GDS written later.
proc tuning::gds_record {type data} {
    return [binary format SuSu [expr {[string length $data] + 4}] $type]$data
}

proc tuning::gds_name {text} {
    if {[string length $text] % 2} {append text "\0"}
    return $text
}

proc tuning::write_extblock {path cell rects} {
    set stamp [binary format Su12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set data [gds_record 0x0002 [binary format Su 600]]
    append data [gds_record 0x0102 $stamp] [gds_record 0x0206 [gds_name $cell]]
    append data [gds_record 0x0305 [binary decode hex 3e4189374bc6a7ef3944b82fa09b5a51]]
    append data [gds_record 0x0502 $stamp] [gds_record 0x0606 [gds_name $cell]]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set points [lmap value [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {expr {int(round($value * 1000))}}]
        append data [gds_record 0x0800 ""] [gds_record 0x0D02 [binary format S 111]] \
            [gds_record 0x0E02 [binary format S 0]] [gds_record 0x1003 [binary format I* $points]] \
            [gds_record 0x1100 ""]
    }
    append data [gds_record 0x0700 ""] [gds_record 0x0400 ""]
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
}

# poly of a vertical rppd centred at x y, grown by the EXTBlock enclosure
proc tuning::extblock_rect {x y width top_contact} {
    set half_length [expr {abs($top_contact) + 0.15 + 0.18}]
    set half_width [expr {$width / 2.0 + 0.18}]
    return [list [snap [expr {$x - $half_width}]] [snap [expr {$y - $half_length}]] \
        [snap [expr {$x + $half_width}]] [snap [expr {$y + $half_length}]]]
}

# places the EXTBlock cell and sets a bounding box with 1 um of clearance
proc tuning::finish {name blocks x1 y1 x2 y2} {
    set block_cell ${name}_extblock
    set path [file join [pwd] $block_cell.gds]
    write_extblock $path $block_cell $blocks
    set readonly [gds readonly]
    gds readonly true
    gds read $path
    gds readonly $readonly
    load $name
    box 0 0 0 0
    getcell $block_cell child 0 0 parent 0 0
    box values $x1 $y1 $x2 $y2
    set saved [units]
    units internal
    property FIXED_BBOX [box values]
    units {*}$saved
    return $block_cell
}

proc tuning::place {cell x y {orientation 0}} {
    getcell $cell $orientation child 0 0 parent [snap $x] [snap $y]
}

proc draw_varactor_pair {name var_w var_ng cap_w cap_l gate_l ctrl_l} {
    # device sizes
    set gate_length 0.25                           ;# XMP, XMN
    set finger_width [expr {double($var_w) / $var_ng}] ;# XMP, XMN
    set gate_width 0.5                             ;# XRGP, XRGN
    set ctrl_width 1.0                             ;# XRC
    set cap_width $cap_w                           ;# XCP, XCN
    set cap_length $cap_l                          ;# XCP, XCN

    # floorplan
    set strap 0.5
    set rail_vss {1.0 2.0}
    set rail_vdd {2.4 3.4}
    set device_base 4.4
    set ctrl_strap_x 1.8
    set mos_x [expr {$ctrl_strap_x + $strap + 1.0}]

    set saved_units [units]
    units microns
    cellname create $name
    load $name
    box 0 0 0 0

    # split the fingers into rows no wider than the capacitor
    # the generator's finger pitch is 0.63 um at l 0.25 um
    set rows 1
    while {$var_ng % $rows != 0 || ($var_ng / $rows) * 0.63 + 1.5 > $cap_width + 1.2} {
        incr rows
    }
    set fingers [expr {$var_ng / $rows}]

    set mos [magic::gencell_makecell sg13g2::sg13_lv_nmos w [tuning::snap $finger_width] \
        l $gate_length nf $fingers guard 0 topc 1 botc 0]
    set gate_res [magic::gencell_makecell sg13g2::rppd w $gate_width l $gate_l bar 0 guard 1]
    set ctrl_res [magic::gencell_makecell sg13g2::rppd w $ctrl_width l $ctrl_l bar 0 guard 1]
    set cap [magic::gencell_makecell sg13g2::cap_cmim w $cap_width l $cap_length]

    set contacts {}
    for {set i 0} {$i < $fingers} {incr i} {lappend contacts G$i}
    lappend contacts D0 S1
    set mos_info [tuning::probe $mos $contacts]
    set gate_info [tuning::probe $gate_res {R1 R2 B}]
    set ctrl_info [tuning::probe $ctrl_res {R1 R2 B}]
    set cap_info [tuning::probe $cap {}]
    load $name
    box 0 0 0 0

    # varactor rows, lowest first, each above its substrate tap
    set first [dict get $mos_info G0]
    set last [dict get $mos_info G[expr {$fingers - 1}]]
    set edge [dict get $mos_info D0]
    set pitch [expr {[lindex [dict get $mos_info S1] 0] - [lindex $edge 0]}]
    set diff_bottom [expr {[lindex $edge 1] - $finger_width / 2.0}]
    set tap_left [expr {[lindex $edge 0] - 0.3}]
    set tap_right [expr {-[lindex $edge 0] + 0.3}]
    set vss_strap_x [expr {$mos_x + $tap_right - $tap_left + 0.3}]
    set gate_strap_x [expr {$vss_strap_x + 1.0 + 0.6}]
    set row_pitch [expr {[lindex $first 1] + 0.25 + 0.4 + $strap + 0.6 - $diff_bottom}]
    for {set row 0} {$row <= $rows} {incr row} {
        set bar_y [expr {$device_base + $row * $row_pitch}]
        set origin_x [expr {$mos_x - $tap_left}]
        set origin_y [expr {$bar_y + $strap + 0.6 - $diff_bottom}]

        # substrate tap under the row, joined to the vss strap
        tuning::pair psubdiff $mos_x $bar_y [expr {$vss_strap_x + 1.0}] [expr {$bar_y + $strap}]
        tuning::pair psubdiffcont [expr {$mos_x + 0.07}] [expr {$bar_y + 0.12}] \
            [expr {$vss_strap_x + 1.0 - 0.07}] [expr {$bar_y + $strap - 0.12}]
        tuning::pair metal1 $mos_x [expr {$bar_y + 0.07}] [expr {$vss_strap_x + 1.0}] [expr {$bar_y + $strap - 0.07}]
        if {$row == $rows} break

        tuning::place $mos $origin_x $origin_y
        tuning::place $mos [expr {-$origin_x}] $origin_y h

        # gates to the outer strap
        set gate_y [expr {$origin_y + [lindex $first 1]}]
        tuning::pair metal1 [expr {$origin_x + [lindex $first 0] - 0.215}] [expr {$gate_y - 0.105}] \
            [expr {$origin_x + [lindex $last 0] + 0.215}] [expr {$gate_y + 0.105}]
        tuning::pair metal2 [expr {$origin_x + [lindex $first 0] - 0.1}] [expr {$gate_y - 0.145}] \
            [expr {$gate_strap_x + $strap}] [expr {$gate_y + 0.145}]

        # sources and drains down to the control bar over the tap
        set right_x $ctrl_strap_x
        for {set i 0} {$i <= $fingers} {incr i} {
            set x [expr {$origin_x + [lindex $edge 0] + $i * $pitch}]
            tuning::pair metal2 [expr {$x - 0.1}] $bar_y [expr {$x + 0.1}] [expr {$origin_y + [lindex $edge 1]}]
            set right_x [expr {$x + 0.1}]
        }
        tuning::pair metal2 $ctrl_strap_x $bar_y $right_x [expr {$bar_y + $strap}]
    }
    set mos_top [expr {$bar_y + $strap}]
    tuning::pair metal1 $vss_strap_x [lindex $rail_vss 0] [expr {$vss_strap_x + 1.0}] $mos_top
    set first_bar $device_base
    set last_bar [expr {$device_base + ($rows - 1) * $row_pitch}]

    # gate bias resistors beside the rows, lower head to the gate strap
    lassign [dict get $gate_info bbox] gx1 gy1 gx2 gy2
    set gate_origin_x [expr {$gate_strap_x + $strap + 0.8 - $gx1}]
    set gate_origin_y [expr {$device_base - $gy1}]
    tuning::place $gate_res $gate_origin_x $gate_origin_y
    tuning::place $gate_res [expr {-$gate_origin_x}] $gate_origin_y h
    set gate_top [expr {$gate_origin_y + $gy2}]
    set r1 [dict get $gate_info R1]
    set r2 [dict get $gate_info R2]
    set tap [dict get $gate_info B]
    set r1_x [expr {$gate_origin_x + [lindex $r1 0]}]
    set r1_y [expr {$gate_origin_y + [lindex $r1 1]}]
    set r2_y [expr {$gate_origin_y + [lindex $r2 1]}]
    tuning::pair metal2 $gate_strap_x [expr {$r2_y - 0.185}] [expr {$r1_x + 0.18}] [expr {$r2_y + 0.185}]
    tuning::pair metal1 [expr {$r1_x - 0.5}] [lindex $rail_vss 0] [expr {$r1_x + 0.5}] \
        [expr {$gate_origin_y + [lindex $tap 1] + 0.1}]
    set outer_x [expr {$gate_origin_x + $gx2}]

    # control resistor on the axis
    lassign [dict get $ctrl_info bbox] cx1 cy1 cx2 cy2
    set ctrl_origin_y [expr {$device_base - $cy1}]
    tuning::place $ctrl_res 0 $ctrl_origin_y
    set ctrl_top [expr {$ctrl_origin_y + $cy2}]
    set r1_y [expr {$ctrl_origin_y + [lindex [dict get $ctrl_info R1] 1]}]
    set r2_y [expr {$ctrl_origin_y + [lindex [dict get $ctrl_info R2] 1]}]
    set tap_y [expr {$ctrl_origin_y + [lindex [dict get $ctrl_info B] 1]}]
    tuning::rect metal2 -0.25 [lindex $rail_vss 0] 0.25 $r2_y
    tuning::rect metal1 -0.5 [lindex $rail_vss 0] 0.5 [expr {$tap_y + 0.1}]
    tuning::pair metal2 0 [expr {$r1_y - 0.185}] [expr {$ctrl_strap_x + $strap}] [expr {$r1_y + 0.185}]
    tuning::pair metal2 $ctrl_strap_x [expr {min($first_bar, $r1_y - 0.185)}] \
        [expr {$ctrl_strap_x + $strap}] [expr {max($last_bar + $strap, $r1_y + 0.185)}]

    # coupling capacitors over the varactor rows
    set lower_top [expr {max($mos_top, $gate_top, $ctrl_top)}]
    lassign [dict get $cap_info bbox] px1 py1 px2 py2
    set cap_origin_x [expr {$mos_x - $px1}]
    set cap_origin_y [expr {$device_base - $py1}]
    tuning::place $cap $cap_origin_x $cap_origin_y
    tuning::place $cap [expr {-$cap_origin_x}] $cap_origin_y h
    set plate_top [expr {$cap_origin_y + $py2}]
    set plate_right [expr {$cap_origin_x + $px2}]
    set outer_x [expr {max($outer_x, $plate_right)}]

    # gate strap up past the plate, because a via4 under the mim counts as a contact to its bottom plate
    set gate_low [expr {$device_base + 0.4}]
    set stack_y [expr {$plate_top + 0.6}]
    tuning::pair metal2 $gate_strap_x $gate_low [expr {$gate_strap_x + $strap}] [expr {max($stack_y + 1.0, $lower_top)}]
    foreach layer {metal2 metal3 metal4} {
        tuning::pair $layer [expr {$gate_strap_x - 0.25}] $stack_y [expr {$gate_strap_x + 0.75}] [expr {$stack_y + 1.0}]
    }
    foreach layer {via2 via3 via4} {
        tuning::pair $layer [expr {$gate_strap_x - 0.2}] [expr {$stack_y + 0.05}] \
            [expr {$gate_strap_x + 0.7}] [expr {$stack_y + 0.95}]
    }
    tuning::pair metal5 [expr {$gate_strap_x - 0.25}] [expr {$plate_top - 0.3}] [expr {$gate_strap_x + 0.75}] [expr {$stack_y + 1.0}]

    # upper head of each gate resistor to its top plate, through a stack beside the gate's, clear of the mim
    tuning::pair metal2 [expr {$r1_x - 0.25}] [expr {$r1_y - 0.185}] [expr {$r1_x + 0.25}] [expr {$stack_y + 1.0}]
    foreach layer {metal2 metal3 metal4 metal5} {
        tuning::pair $layer [expr {$r1_x - 0.5}] $stack_y [expr {$r1_x + 0.5}] [expr {$stack_y + 1.0}]
    }
    foreach layer {via2 via3 via4} {
        tuning::pair $layer [expr {$r1_x - 0.45}] [expr {$stack_y + 0.05}] \
            [expr {$r1_x + 0.45}] [expr {$stack_y + 0.95}]
    }
    tuning::pair via5 [expr {$r1_x - 0.35}] [expr {$stack_y + 0.05}] [expr {$r1_x + 0.35}] [expr {$stack_y + 0.68}]

    # top plates
    set plate_x1 [expr {$cap_origin_x - $cap_width / 2.0}]
    set plate_x2 [expr {$cap_origin_x + $cap_width / 2.0}]
    set plate_y1 [expr {$cap_origin_y - $cap_length / 2.0}]
    set plate_y2 [expr {$cap_origin_y + $cap_length / 2.0}]
    tuning::pair metal6 [expr {$plate_x1 + 0.2}] [expr {$plate_y1 + 0.2}] [expr {$plate_x2 - 0.2}] [expr {$plate_y2 - 0.2}]
    tuning::pair metal6 [expr {min($r1_x - 0.85, $plate_x2 - 2.0)}] [expr {$plate_y2 - 1.7}] \
        [expr {$r1_x + 0.85}] [expr {$stack_y + 1.0}]

    # supply rails
    tuning::rect metal1 [expr {-$outer_x}] [lindex $rail_vss 0] $outer_x [lindex $rail_vss 1]
    tuning::rect metal3 [expr {-$outer_x}] [lindex $rail_vdd 0] $outer_x [lindex $rail_vdd 1]
    set vss_x [expr {$ctrl_strap_x + 1.0}]
    set vdd_x [expr {$vss_x + 2.0}]
    tuning::pair metal2 $vss_x [lindex $rail_vss 0] [expr {$vss_x + 1.0}] [lindex $rail_vss 1]
    tuning::pair via1 [expr {$vss_x + 0.05}] [expr {[lindex $rail_vss 0] + 0.05}] \
        [expr {$vss_x + 0.95}] [expr {[lindex $rail_vss 1] - 0.05}]
    tuning::pair metal2 $vdd_x [lindex $rail_vss 0] [expr {$vdd_x + 1.0}] [lindex $rail_vdd 1]
    tuning::pair via2 [expr {$vdd_x + 0.05}] [expr {[lindex $rail_vdd 0] + 0.05}] \
        [expr {$vdd_x + 0.95}] [expr {[lindex $rail_vdd 1] - 0.05}]

    # ports
    set index 1
    foreach {port layer x1 y1 x2 y2} [list \
        TP metal6 [expr {-$plate_x2 + 0.2}] [expr {$plate_y1 + 0.2}] [expr {-$plate_x1 - 0.2}] [expr {$plate_y2 - 0.2}] \
        TN metal6 [expr {$plate_x1 + 0.2}] [expr {$plate_y1 + 0.2}] [expr {$plate_x2 - 0.2}] [expr {$plate_y2 - 0.2}] \
        VC metal2 -0.25 [lindex $rail_vss 0] 0.25 [lindex $rail_vss 1] \
        VDD metal2 [expr {-$vdd_x - 1.0}] [lindex $rail_vss 0] [expr {-$vdd_x}] [lindex $rail_vss 1] \
        VSS metal2 $vss_x [lindex $rail_vss 0] [expr {$vss_x + 1.0}] [lindex $rail_vss 1]] {
        box values [tuning::snap $x1] [tuning::snap $y1] [tuning::snap $x2] [tuning::snap $y2]
        label $port c $layer
        port make $index
        incr index
    }

    # one micron of clearance on every side
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {$y1 < 1.0 - 1e-6} {error "$name: a shape lies below y = 1"}
    set half [tuning::snap [expr {max(-$x1, $x2) + 1.0}]]
    set top [tuning::snap [expr {$y2 + 1.0}]]
    set top_contact [lindex [dict get $gate_info R1] 1]
    set blocks [list [tuning::extblock_rect $gate_origin_x $gate_origin_y $gate_width $top_contact] \
        [tuning::extblock_rect [expr {-$gate_origin_x}] $gate_origin_y $gate_width $top_contact] \
        [tuning::extblock_rect 0 $ctrl_origin_y $ctrl_width [lindex [dict get $ctrl_info R1] 1]]]
    set block_cell [tuning::finish $name $blocks [expr {-$half}] 0 $half $top]

    select clear
    save $name
    writeall force $mos $gate_res $ctrl_res $cap $block_cell
    units {*}$saved_units
    return $name
}
