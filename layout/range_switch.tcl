# drawn extent 0 0 60.57 42.88 (um) at the present sizes, lower left corner at the origin
# ports on Metal2 pads at the left edge, x 1..2: VSS y 8.0..8.5, RANGE 8.9..9.4, VTUNE 10.7..11.2,
# VWIDE 11.6..12.1, VDD 13.4..13.9

if {[info commands tuning::rect] eq ""} {
    source [file join [file dirname [file normalize [info script]]] varactor_pair.tcl]
}

namespace eval range_switch {}

# one M2 stub from a contact to its channel track, with the via onto the track
proc range_switch::stub {x from track_y {width 0.2}} {
    set half [expr {$width / 2.0}]
    if {$from < $track_y} {
        tuning::rect metal2 [expr {$x - $half}] $from [expr {$x + $half}] [expr {$track_y + 0.25}]
    } else {
        tuning::rect metal2 [expr {$x - $half}] [expr {$track_y - 0.25}] [expr {$x + $half}] $from
    }
    tuning::rect via2 [expr {$x - $half}] [expr {$track_y - 0.2}] [expr {$x + $half}] [expr {$track_y + 0.2}]
}

proc draw_range_switch {name} {
    # device sizes
    set pull_w 0.15     ;# XMPULL
    set pull_l 10       ;# XMPULL
    set inv_n_w 0.5     ;# XMINVN
    set inv_p_w 1.0     ;# XMINVP
    set inv_l 0.13      ;# XMINVN, XMINVP
    set pass_w 48       ;# XMTUNEN, XMTUNEP, XMPARKN, XMPARKP
    set pass_ng 12      ;# XMTUNEN, XMTUNEP, XMPARKN, XMPARKP
    set pass_l 0.13     ;# XMTUNEN, XMTUNEP, XMPARKN, XMPARKP
    set divider_w 2.0   ;# XRTOP, XRBOT, XRFILT
    set top_l 6.38      ;# XRTOP
    set bottom_l 9.3    ;# XRBOT
    set filter_l 0.5    ;# XRFILT
    set filter_w 18     ;# XCFILT
    set filter_cap_l 18 ;# XCFILT

    # floorplan
    set rail_vss {1.0 1.5}
    set gate_pad_y 2.6
    set device_x 5.0
    set column_gap 2.4
    set track_pitch 0.9
    set tracks {VSS RANGE RANGE_B VTUNE VWIDE VPARK VDD}

    set saved_units [units]
    units microns
    cellname create $name
    load $name
    box 0 0 0 0

    set finger [expr {double($pass_w) / $pass_ng}]
    set cells [dict create \
        pull [magic::gencell_makecell sg13g2::sg13_lv_nmos w $pull_w l $pull_l nf 1 guard 0 topc 0 botc 0] \
        inv_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w $inv_n_w l $inv_l nf 1 guard 0 topc 0 botc 1 \
            viasrc 0 viadrn 0] \
        inv_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w $inv_p_w l $inv_l nf 1 guard 0 topc 1 botc 0] \
        pass_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w [tuning::snap $finger] l $pass_l nf $pass_ng \
            guard 0 topc 0 botc 1] \
        pass_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w [tuning::snap $finger] l $pass_l nf $pass_ng \
            guard 0 topc 1 botc 0] \
        r_top [magic::gencell_makecell sg13g2::rppd w $divider_w l $top_l bar 0 guard 1] \
        r_bottom [magic::gencell_makecell sg13g2::rppd w $divider_w l $bottom_l bar 0 guard 1] \
        r_filter [magic::gencell_makecell sg13g2::rppd w $divider_w l $filter_l bar 0 guard 1] \
        cap [magic::gencell_makecell sg13g2::cap_cmim w $filter_w l $filter_cap_l]]
    set info [dict create]
    foreach key {pull inv_n inv_p} {
        dict set info $key [tuning::probe [dict get $cells $key] {D S G}]
    }
    foreach key {pass_n pass_p} {
        dict set info $key [tuning::probe [dict get $cells $key] {D0 S1 G0}]
    }
    foreach key {r_top r_bottom r_filter} {
        dict set info $key [tuning::probe [dict get $cells $key] {R1 R2 B}]
    }
    dict set info cap [tuning::probe [dict get $cells cap] {}]
    load $name
    box 0 0 0 0

    # devices: cell, row, nets of the even contacts, odd contacts and gate
    set devices {
        XMPULL  pull   n RANGE   VSS   VDD
        XMINVN  inv_n  n RANGE_B VSS   RANGE
        XMTUNEN pass_n n VWIDE   VTUNE RANGE_B
        XMPARKN pass_n n VWIDE   VPARK RANGE
        XMINVP  inv_p  p RANGE_B VDD   RANGE
        XMTUNEP pass_p p VWIDE   VTUNE RANGE
        XMPARKP pass_p p VWIDE   VPARK RANGE_B
    }

    set device_cell [dict create]
    foreach {device key row even odd gate} $devices {dict set device_cell $device $key}

    # columns: the pull-down alone, then inverter and pass gates over each other
    set columns {XMPULL {XMINVN XMINVP} {XMTUNEN XMTUNEP} {XMPARKN XMPARKP}}
    set x $device_x
    set centre [dict create]
    foreach column $columns {
        set width 0
        foreach device $column {
            lassign [dict get $info [dict get $device_cell $device] bbox] x1 y1 x2 y2
            set width [expr {max($width, $x2 - $x1)}]
        }
        foreach device $column {dict set centre $device [expr {$x + $width / 2.0}]}
        set x [expr {$x + $width + $column_gap}]
    }
    set devices_right [expr {$x - $column_gap}]

    # n row above the vss tap, gates facing the tap
    set n_top 0
    set origins [dict create]
    foreach {device key row even odd gate} $devices {
        if {$row ne "n"} continue
        set cell_info [dict get $info $key]
        if {$key eq "pull"} {
            set diff_y [expr {$gate_pad_y + 0.3}]
        } else {
            set gate_y [lindex [dict get $cell_info [expr {$key eq "pass_n" ? "G0" : "G"}]] 1]
            set contact_y [lindex [dict get $cell_info [expr {$key eq "pass_n" ? "D0" : "D"}]] 1]
            set diff_y [expr {$gate_pad_y - $gate_y + $contact_y}]
        }
        set contact_y [lindex [dict get $cell_info [expr {$key eq "pass_n" ? "D0" : "D"}]] 1]
        set origin [list [dict get $centre $device] [expr {$diff_y - $contact_y}]]
        dict set origins $device $origin
        lassign [dict get $cell_info bbox] x1 y1 x2 y2
        set n_top [expr {max($n_top, [lindex $origin 1] + $y2)}]
    }

    # channel tracks on Metal3
    set channel_bottom [expr {$n_top + 1.0}]
    set track_y [dict create]
    set index 0
    foreach net $tracks {
        dict set track_y $net [expr {$channel_bottom + 0.25 + $index * $track_pitch}]
        incr index
    }
    set channel_top [expr {$channel_bottom + ($index - 1) * $track_pitch + 0.5}]

    # p row above the channel, gates facing the vdd tap
    set p_top 0
    set p_bottom 1e9
    foreach {device key row even odd gate} $devices {
        if {$row ne "p"} continue
        set cell_info [dict get $info $key]
        lassign [dict get $cell_info bbox] x1 y1 x2 y2
        set origin [list [dict get $centre $device] [expr {$channel_top + 1.5 - $y1}]]
        dict set origins $device $origin
        set p_top [expr {max($p_top, [lindex $origin 1] + $y2)}]
        set p_bottom [expr {min($p_bottom, [lindex $origin 1] + $y1)}]
    }

    # place and wire every device
    foreach {device key row even odd gate} $devices {
        set cell_info [dict get $info $key]
        lassign [dict get $origins $device] ox oy
        tuning::place [dict get $cells $key] $ox $oy
        lassign [dict get $cell_info bbox] x1 y1 x2 y2
        set right [expr {$ox + $x2}]
        if {$key in {pass_n pass_p}} {
            set first [dict get $cell_info D0]
            set pitch [expr {[lindex [dict get $cell_info S1] 0] - [lindex $first 0]}]
            set contacts {}
            for {set i 0} {$i <= $pass_ng} {incr i} {
                lappend contacts [list [expr {$ox + [lindex $first 0] + $i * $pitch}] \
                    [expr {$oy + [lindex $first 1]}] [expr {$i % 2 ? $odd : $even}]]
            }
            set gate_first [dict get $cell_info G0]
            set gate_y [expr {$oy + [lindex $gate_first 1]}]
            set gate_x1 [expr {$ox + [lindex $gate_first 0]}]
            set gate_x2 [expr {$ox - [lindex $gate_first 0]}]
            tuning::rect metal1 [expr {$gate_x1 - 0.215}] [expr {$gate_y - 0.105}] \
                [expr {$gate_x2 + 0.215}] [expr {$gate_y + 0.105}]
        } else {
            set d [dict get $cell_info D]
            set s [dict get $cell_info S]
            set contacts [list [list [expr {$ox + [lindex $d 0]}] [expr {$oy + [lindex $d 1]}] $even] \
                [list [expr {$ox + [lindex $s 0]}] [expr {$oy + [lindex $s 1]}] $odd]]
            if {$key eq "pull"} {
                # the generator's gate contact collides with the drain pads
                # at this width, so the gate is contacted at its centre
                set gate_x1 $ox
                set gate_x2 $ox
                set gate_y [expr {$oy - 0.65}]
                tuning::rect poly [expr {$ox - 0.2}] [expr {$oy - 0.78}] [expr {$ox + 0.2}] [expr {$oy - 0.2}]
                tuning::rect pc [expr {$ox - 0.08}] [expr {$oy - 0.68}] [expr {$ox + 0.08}] [expr {$oy - 0.52}]
                tuning::rect metal1 [expr {$ox - 0.25}] [expr {$oy - 1.2}] [expr {$ox + 0.25}] [expr {$oy - 0.47}]
                tuning::rect via1 [expr {$ox - 0.15}] [expr {$oy - 1.15}] [expr {$ox + 0.15}] [expr {$oy - 0.85}]
                tuning::rect metal2 [expr {$ox - 0.2}] [expr {$oy - 1.2}] [expr {$ox + 0.2}] [expr {$oy - 0.8}]
                set gate_y [expr {$oy - 1.0}]
                foreach contact $contacts {
                    lassign $contact cx cy
                    tuning::rect metal1 [expr {$cx - 0.15}] [expr {$cy - 0.105}] [expr {$cx + 0.15}] [expr {$cy + 0.25}]
                }
            } else {
                set g [dict get $cell_info G]
                set gate_y [expr {$oy + [lindex $g 1]}]
                set gate_x1 [expr {$ox + [lindex $g 0]}]
                set gate_x2 $gate_x1
            }
            if {$key eq "inv_n"} {
                # no generator vias here: they break the Metal2 spacing to the gate pad
                set top [expr {$oy + $y2}]
                foreach contact $contacts {
                    lassign $contact cx cy
                    tuning::rect metal1 [expr {$cx - 0.15}] $cy [expr {$cx + 0.15}] [expr {$top + 0.6}]
                    tuning::rect via1 [expr {$cx - 0.1}] [expr {$top + 0.25}] [expr {$cx + 0.1}] [expr {$top + 0.55}]
                }
                set contacts [lmap contact $contacts {lset contact 1 [expr {$top + 0.2}]}]
            }
        }

        # sources and drains to their tracks
        foreach contact $contacts {
            lassign $contact cx cy net
            range_switch::stub $cx $cy [dict get $track_y $net]
        }

        # gate bar to a riser beside the device
        set riser [expr {$right + ($row eq "n" ? 0.6 : 1.3)}]
        tuning::rect metal2 [expr {$gate_x1 - 0.1}] [expr {$gate_y - 0.145}] [expr {$riser + 0.15}] [expr {$gate_y + 0.145}]
        range_switch::stub $riser $gate_y [dict get $track_y $gate] 0.3
    }

    # substrate tap and vss rail, well tap and vdd rail
    set res_x [expr {$devices_right + 7.0}]
    set vdd_rail [list [expr {$p_top + 0.6}] [expr {$p_top + 1.1}]]
    tuning::rect nwell [expr {$device_x - 0.6}] [expr {$p_bottom - 0.2}] [expr {$devices_right + 0.6}] \
        [expr {[lindex $vdd_rail 1] + 0.4}]
    tuning::rect nsubdiff [expr {$device_x - 0.2}] [lindex $vdd_rail 0] [expr {$devices_right + 0.2}] [lindex $vdd_rail 1]
    tuning::rect nsubdiffcont [expr {$device_x - 0.13}] [expr {[lindex $vdd_rail 0] + 0.12}] \
        [expr {$devices_right + 0.13}] [expr {[lindex $vdd_rail 1] - 0.12}]
    tuning::rect metal1 [expr {$device_x - 0.2}] [expr {[lindex $vdd_rail 0] + 0.05}] \
        [expr {$devices_right + 0.2}] [expr {[lindex $vdd_rail 1] - 0.05}]

    # resistors right of the devices, their upper ends joined as VDIV
    set res_bottom [expr {$channel_top + 1.5}]
    set x $res_x
    set high 0
    set res_tops {}
    set res_blocks {}
    foreach {key net} {r_top VDD r_bottom VSS r_filter VPARK} {
        set cell_info [dict get $info $key]
        lassign [dict get $cell_info bbox] x1 y1 x2 y2
        set ox [expr {$x - $x1}]
        set oy [expr {$res_bottom - $y1}]
        tuning::place [dict get $cells $key] $ox $oy
        set r1 [dict get $cell_info R1]
        set r2 [dict get $cell_info R2]
        set tap [dict get $cell_info B]
        range_switch::stub $ox [expr {$oy + [lindex $r2 1]}] [dict get $track_y $net] 1.4
        tuning::rect metal1 [expr {$ox - 0.5}] [lindex $rail_vss 0] [expr {$ox + 0.5}] [expr {$oy + [lindex $tap 1] + 0.1}]
        lappend res_tops [list $ox [expr {$oy + [lindex $r1 1]}]]
        lappend res_blocks [tuning::extblock_rect $ox $oy $divider_w [lindex $r1 1]]
        set high [expr {max($high, $oy + $y2)}]
        set x [expr {$x + $x2 - $x1 + 1.0}]
    }
    set res_right [expr {$x - 1.0}]
    set bar_y [expr {$high + 0.5}]
    foreach top $res_tops {
        lassign $top tx ty
        tuning::rect metal2 [expr {$tx - 0.25}] $ty [expr {$tx + 0.25}] [expr {$bar_y + 0.5}]
    }
    tuning::rect metal2 [expr {[lindex $res_tops 0 0] - 0.25}] $bar_y [expr {[lindex $res_tops end 0] + 0.25}] \
        [expr {$bar_y + 0.5}]

    # filter capacitor over the p row, plates reached from the right
    lassign [dict get $info cap bbox] px1 py1 px2 py2
    set cap_x [expr {$devices_right - $px2}]
    set cap_y [expr {[lindex $vdd_rail 1] + 1.5 - $py1}]
    tuning::place [dict get $cells cap] $cap_x $cap_y
    set stack_x [expr {$devices_right + 2.2}]
    set plate_x2 [expr {$cap_x + $filter_w / 2.0}]
    set plate_y1 [expr {$cap_y - $filter_cap_l / 2.0}]
    set plate_y2 [expr {$cap_y + $filter_cap_l / 2.0}]
    tuning::rect metal6 [expr {$cap_x - $filter_w / 2.0 + 0.2}] [expr {$plate_y1 + 0.2}] [expr {$plate_x2 - 0.2}] \
        [expr {$plate_y2 - 0.2}]

    # top plate: Metal2 to TopMetal1 stack beside the capacitor
    set top_stack_y [expr {$plate_y2 - 3.0}]
    foreach layer {metal2 metal3 metal4} {
        tuning::rect $layer $stack_x $top_stack_y [expr {$stack_x + 1.2}] [expr {$top_stack_y + 1.2}]
    }
    tuning::rect metal5 [expr {$stack_x - 0.1}] [expr {$top_stack_y - 0.1}] [expr {$stack_x + 1.3}] [expr {$top_stack_y + 1.3}]
    foreach layer {via2 via3 via4} {
        tuning::rect $layer [expr {$stack_x + 0.05}] [expr {$top_stack_y + 0.05}] [expr {$stack_x + 1.15}] \
            [expr {$top_stack_y + 1.15}]
    }
    tuning::rect metal6 [expr {$stack_x - 0.4}] [expr {$top_stack_y - 0.4}] [expr {$stack_x + 1.6}] [expr {$top_stack_y + 1.6}]
    tuning::rect via5 [expr {$stack_x + 0.1}] [expr {$top_stack_y + 0.1}] [expr {$stack_x + 1.1}] [expr {$top_stack_y + 1.1}]
    tuning::rect metal6 [expr {$plate_x2 - 1.0}] [expr {$top_stack_y - 0.4}] [expr {$stack_x + 1.6}] [expr {$top_stack_y + 1.6}]
    range_switch::stub [expr {$stack_x + 0.6}] [expr {$top_stack_y + 0.6}] [dict get $track_y VPARK] 0.5

    # bottom plate: Metal5 tab down to a Metal2 stack
    set bottom_stack_y [expr {$cap_y + $py1 + 1.0}]
    set bottom_x [expr {$stack_x + 1.6 + 0.8}]
    tuning::rect metal5 [expr {$cap_x + $px2 - 1.0}] [expr {$bottom_stack_y}] [expr {$bottom_x + 1.2}] \
        [expr {$bottom_stack_y + 1.2}]
    foreach layer {metal2 metal3 metal4} {
        tuning::rect $layer $bottom_x $bottom_stack_y [expr {$bottom_x + 1.2}] [expr {$bottom_stack_y + 1.2}]
    }
    foreach layer {via2 via3 via4} {
        tuning::rect $layer [expr {$bottom_x + 0.05}] [expr {$bottom_stack_y + 0.05}] [expr {$bottom_x + 1.15}] \
            [expr {$bottom_stack_y + 1.15}]
    }
    range_switch::stub [expr {$bottom_x + 0.6}] [expr {$bottom_stack_y + 0.6}] [dict get $track_y VSS] 0.5

    # tracks, rails and ports
    set right_edge [expr {max($res_right, $bottom_x + 1.2)}]
    dict for {net y} $track_y {
        tuning::rect metal3 1.0 [expr {$y - 0.25}] $right_edge [expr {$y + 0.25}]
    }
    tuning::rect psubdiff 1.0 [lindex $rail_vss 0] $right_edge [lindex $rail_vss 1]
    tuning::rect psubdiffcont 1.07 [expr {[lindex $rail_vss 0] + 0.12}] [expr {$right_edge - 0.07}] \
        [expr {[lindex $rail_vss 1] - 0.12}]
    tuning::rect metal1 1.0 [expr {[lindex $rail_vss 0] + 0.05}] $right_edge [expr {[lindex $rail_vss 1] - 0.05}]
    tuning::rect metal1 2.6 [lindex $rail_vss 0] 3.1 [lindex $rail_vss 1]
    tuning::rect via1 2.65 [expr {[lindex $rail_vss 0] + 0.05}] 3.05 [expr {[lindex $rail_vss 1] - 0.05}]
    range_switch::stub 2.85 [lindex $rail_vss 0] [dict get $track_y VSS] 0.5
    tuning::rect metal1 3.5 [lindex $vdd_rail 0] 4.0 [lindex $vdd_rail 1]
    tuning::rect metal1 3.5 [lindex $vdd_rail 0] [expr {$device_x}] [expr {[lindex $vdd_rail 1] - 0.05}]
    tuning::rect via1 3.55 [expr {[lindex $vdd_rail 0] + 0.05}] 3.95 [expr {[lindex $vdd_rail 1] - 0.05}]
    range_switch::stub 3.75 [lindex $vdd_rail 1] [dict get $track_y VDD] 0.5

    set index 1
    foreach port {RANGE VTUNE VWIDE VDD VSS} {
        set y [dict get $track_y $port]
        tuning::rect metal2 1.0 [expr {$y - 0.25}] 2.0 [expr {$y + 0.25}]
        tuning::rect via2 1.05 [expr {$y - 0.2}] 1.95 [expr {$y + 0.2}]
        box values 1.0 [tuning::snap [expr {$y - 0.25}]] 2.0 [tuning::snap [expr {$y + 0.25}]]
        label $port c metal2
        port make $index
        incr index
    }

    # one micron of clearance on every side
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {$x1 < 1.0 - 1e-6 || $y1 < 1.0 - 1e-6} {error "$name: a shape lies below or left of 1 um"}
    set block_cell [tuning::finish $name $res_blocks 0 0 [tuning::snap [expr {$x2 + 1.0}]] \
        [tuning::snap [expr {$y2 + 1.0}]]]

    select clear
    save $name
    writeall force {*}[dict values $cells] $block_cell
    units {*}$saved_units
    return $name
}
