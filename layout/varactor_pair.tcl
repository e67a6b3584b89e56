# drawn extent at the sizes of stork_core.tcl: wide pair -34.9 0 34.9 39.43, fine pair -23.2 0 23.2 27.73 (um)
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

# cut strips of three rows at the small-array spacing, 0.3 um apart, over x1 y1 x2 y2 and its mirror
proc tuning::strips {layer x1 y1 x2 y2} {
    set y $y1
    while {$y2 - $y > 0.2 - 1e-6} {
        set top [expr {min($y + 1.02, $y2)}]
        pair $layer $x1 $y $x2 $top
        set y [expr {$top + 0.29}]
    }
}

proc draw_varactor_pair {name var_w var_ng cap_w cap_l gate_l ctrl_l} {
    # device sizes
    set gate_length 0.25                           ;# XMP, XMN
    set listed_width [expr {double($var_w) / $var_ng}]
    # each listed finger is drawn as split shorter ones, so that the gate poly of a side, fed from
    # one end, stays under 0.12 ohm (8.3 ohm/sq at 85 C): 186 of 1 um wide, 72 of 0.5 um fine
    set split [expr {int(ceil($listed_width / sqrt(0.12 * 2.0 * $gate_length * $var_w / 8.3) - 1e-6))}]
    set finger_width [tuning::snap [expr {$listed_width / $split}]] ;# XMP, XMN
    set fingers [expr {$var_ng * $split}]          ;# XMP, XMN
    if {abs($finger_width * $fingers - $var_w) > 1e-6} {error "$name: fingers off the grid"}
    set gate_width 0.5                             ;# XRGP, XRGN
    set ctrl_width 1.0                             ;# XRC
    set cap_width $cap_w                           ;# XCP, XCN
    set cap_length $cap_l                          ;# XCP, XCN

    # finger geometry: contact rows on a source or drain, two columns where a finger is short
    set w $finger_width
    set sd_rows [expr {int(floor(($w - 0.3) / 0.34 + 1e-6)) + 1}]
    set ccols [expr {$sd_rows < 3 ? 2 : 1}]
    set cw [expr {0.16 * $ccols + 0.18 * ($ccols - 1)}]
    set pitch [expr {$gate_length + $cw + 0.22}]
    set span [expr {0.16 * $sd_rows + 0.18 * ($sd_rows - 1)}]
    # rows in pairs: each pair shares a gate band at one end of its fingers, and the pairs share
    # control bands at the other end, so that gate and control metal never interleave
    set sd_end [expr {$w - $span - 0.12}]          ;# source/drain metal1 inside the activ edge
    set gap 0.4                                    ;# source/drain metal1 to the gate bar
    set bar 1.6                                    ;# gate bar: four rows of poly contacts and of cuts
    set h_side [expr {$gap - $sd_end}]
    set h_band [expr {2 * $h_side + $bar}]
    set c_band 3.3                                 ;# control band between pairs
    set c_outer 2.2                                ;# outer control bands, one row each
    set c_in 0.3                                   ;# control metal2 kept back from the rows
    # control metal1 only in tongues, since Magic takes the control node's metal1 area as its
    # junction area
    set t_cuts 3
    set tongue [expr {$c_in + 0.05 + 0.41 * $t_cuts - 0.22 + 0.05}]
    set tw [expr {0.19 * $ccols + 0.22 * ($ccols - 1) + 0.02}]

    # floorplan
    set rail_vss {1.0 2.0}
    set rail_vdd {2.4 3.4}
    set device_base 4.4
    set tap_gap 0.3

    set saved_units [units]
    units microns
    cellname create $name
    load $name
    box 0 0 0 0

    set gate_res [magic::gencell_makecell sg13g2::rppd w $gate_width l $gate_l bar 0 guard 1]
    set ctrl_res [magic::gencell_makecell sg13g2::rppd w $ctrl_width l $ctrl_l bar 0 guard 1]
    set cap [magic::gencell_makecell sg13g2::cap_cmim w $cap_width l $cap_length]
    set gate_info [tuning::probe $gate_res {R1 R2 B}]
    set ctrl_info [tuning::probe $ctrl_res {R1 R2 B}]
    load $name
    box 0 0 0 0

    # rows in pairs, more of them on the wide pair to shorten its control bands' run to the axis;
    # the fine block is already taller than its mim
    lassign [dict get $ctrl_info bbox] cx1 cy1 cx2 cy2
    set x_in [expr {$cx2 + 0.5}]
    set end_sd [expr {0.07 + $cw / 2.0}]
    set rows [expr {$fingers > 100 ? 8 : 6}]
    set row_fingers {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend row_fingers [expr {$fingers / $rows + ($r < $fingers % $rows ? 1 : 0)}]
    }

    # substrate tap under the block, then from the bottom: control band, row, gate band, row,
    # control band, ...; the outer bands carry control, so that no gate band faces a tap
    set tap_y1 $device_base
    set tap_y2 [expr {$device_base + 0.5}]
    set y [expr {$tap_y2 + $tap_gap}]
    set g_bands {}
    set c_bands {}
    set sd0 [expr {$x_in + $end_sd}]
    set x_dev 0
    foreach nf $row_fingers r [lsearch -all $row_fingers *] {
        if {$r % 2 == 0} {
            set h [expr {$r == 0 ? $c_outer : $c_band}]
            lappend c_bands [list $y [expr {$y + $h}]]
            set y0 [expr {$y + $h}]
            set sd_edge $y0
            set gate_edge [expr {$y0 + $w}]
        } else {
            set y0 $y
            set gate_edge $y0
            set sd_edge [expr {$y0 + $w}]
        }
        set x_end [expr {$sd0 + $nf * $pitch + $cw / 2.0 + 0.07}]
        set x_dev [expr {max($x_dev, $x_end)}]
        tuning::pair ndiff $x_in $y0 $x_end [expr {$y0 + $w}]
        set sign [expr {$gate_edge > $y0 ? 1 : -1}]
        for {set i 0} {$i < $nf} {incr i} {
            set gc [expr {$sd0 + ($i + 0.5) * $pitch}]
            set g1 [expr {$gc - $gate_length / 2.0}]
            set g2 [expr {$gc + $gate_length / 2.0}]
            tuning::pair nmos $g1 $y0 $g2 [expr {$y0 + $w}]
            # neck into the gate band, end cap into the control band
            set neck [expr {$gate_edge + $sign * 0.07}]
            tuning::pair poly $g1 [expr {min($gate_edge, $neck)}] $g2 [expr {max($gate_edge, $neck)}]
            set cap_end [expr {$sd_edge - $sign * 0.18}]
            tuning::pair poly $g1 [expr {min($sd_edge, $cap_end)}] $g2 [expr {max($sd_edge, $cap_end)}]
        }
        # source and drain contacts against the control side, their metal1 out to the control band
        set ct_lo [expr {$sign > 0 ? $y0 + 0.07 : $y0 + $w - 0.07 - $span}]
        for {set j 0} {$j <= $nf} {incr j} {
            set x [expr {$sd0 + $j * $pitch}]
            for {set q 0} {$q < $ccols} {incr q} {
                set cx [expr {$x - $cw / 2.0 + 0.34 * $q}]
                tuning::pair ndiffc $cx $ct_lo [expr {$cx + 0.16}] [expr {$ct_lo + $span}]
            }
            set m_a [expr {$ct_lo - 0.05}]
            set m_b [expr {$ct_lo + $span + 0.05}]
            if {$sign > 0} {set m_a $sd_edge} else {set m_b $sd_edge}
            tuning::pair metal1 [expr {$x - $cw / 2.0}] $m_a [expr {$x + $cw / 2.0}] $m_b
            # a short metal1 tongue into the control band with via1 onto its metal2
            set t1 [expr {$sd_edge - $sign * $tongue}]
            tuning::pair metal1 [expr {$x - $tw / 2.0}] [expr {min($sd_edge, $t1)}] [expr {$x + $tw / 2.0}] [expr {max($sd_edge, $t1)}]
            for {set q 0} {$q < $ccols} {incr q} {
                set vx [expr {$x - $tw / 2.0 + 0.005 + 0.41 * $q}]
                for {set k 0} {$k < $t_cuts} {incr k} {
                    set vy [expr {$sd_edge - $sign * ($c_in + 0.045 + 0.41 * $k)}]
                    tuning::pair via1 $vx [expr {min($vy, $vy - $sign * 0.2)}] [expr {$vx + 0.2}] [expr {max($vy, $vy - $sign * 0.2)}]
                }
            }
        }
        if {$r % 2 == 0} {
            set bar_lo [expr {$y0 + $w + $h_side}]
            lappend g_bands [list $bar_lo [expr {$bar_lo + $bar}]]
            set y [expr {$bar_lo + $bar + $h_side}]
        } else {
            set y [expr {$y0 + $w}]
        }
    }
    lappend c_bands [list $y [expr {$y + $c_outer}]]
    set dev_top [expr {$y + $c_outer}]
    set x_dev [tuning::snap [expr {$x_dev + 0.2}]]

    # gate bands: a poly bar over the necks of both rows, four rows of poly contacts under a
    # metal1 bar, and metal2 and metal3 over it, cut strips between them and up to metal4
    set bx1 $x_in
    set bx2 [expr {$x_dev - 0.2}]
    foreach band $g_bands {
        lassign $band a b
        set p1 [expr {$a - $h_side + 0.07}]
        set p2 [expr {$b + $h_side - 0.07}]
        tuning::pair poly $bx1 $p1 $bx2 $p2
        tuning::pair polycont [expr {$bx1 + 0.1}] [expr {$a + 0.05}] [expr {$bx2 - 0.1}] [expr {$b - 0.05}]
        tuning::pair metal1 $bx1 $a $bx2 $b
        foreach layer {metal2 metal3} {
            tuning::pair $layer $bx1 $a $bx2 $b
        }
        foreach cut {via1 via2 via3} {
            tuning::strips $cut [expr {$bx1 + 0.05}] [expr {$a + 0.045}] [expr {$bx2 - 0.05}] [expr {$b - 0.045}]
        }
    }

    # control resistor on the axis at the bottom of the block
    set ctrl_origin_y [expr {$device_base - $cy1}]
    tuning::place $ctrl_res 0 $ctrl_origin_y
    set r1_y [expr {$ctrl_origin_y + [lindex [dict get $ctrl_info R1] 1]}]
    set r2_y [expr {$ctrl_origin_y + [lindex [dict get $ctrl_info R2] 1]}]
    set tap_y [expr {$ctrl_origin_y + [lindex [dict get $ctrl_info B] 1]}]
    tuning::rect metal2 -0.25 [lindex $rail_vss 0] 0.25 $r2_y
    tuning::rect metal1 -0.5 [lindex $rail_vss 0] 0.5 [expr {$tap_y + 0.1}]
    # control bands across the axis on metal2, clear of the resistor and of its vc head; no metal3,
    # which would face the gate bars and lie under the gate plate
    set vc_top [expr {$r2_y + 0.6}]
    foreach band $c_bands {
        lassign $band a b
        if {$a < $vc_top + 0.21} {
            tuning::pair metal2 0.65 [expr {$a + $c_in}] $x_dev [expr {$b - $c_in}]
        } else {
            tuning::rect metal2 [expr {-$x_dev}] [expr {$a + $c_in}] $x_dev [expr {$b - $c_in}]
        }
    }
    # the bands joined on metal2 along the axis, and the upper head of the resistor into them
    set c_lo [expr {max([lindex $c_bands 0 0] + $c_in, $vc_top + 0.21)}]
    set c_hi [expr {[lindex $c_bands end 1] - $c_in}]
    tuning::rect metal2 [expr {0.25 - $x_in}] $c_lo [expr {$x_in - 0.25}] $c_hi
    if {$r1_y < $c_lo} {
        tuning::pair metal2 0 [expr {$r1_y - 0.185}] 0.9 [expr {$r1_y + 0.185}]
        tuning::pair metal2 0.65 [expr {$r1_y - 0.185}] 0.9 [expr {$c_lo + 0.5}]
    }

    # substrate taps under and over the block, joined by a metal1 strap at the outer end
    set tap_top1 [expr {$dev_top + $tap_gap}]
    set tap_top2 [expr {$tap_top1 + 0.5}]
    foreach {t1 t2} [list $tap_y1 $tap_y2 $tap_top1 $tap_top2] {
        tuning::pair psubdiff $x_in $t1 [expr {$x_dev + 1.0}] $t2
        tuning::pair psubdiffcont [expr {$x_in + 0.07}] [expr {$t1 + 0.12}] [expr {$x_dev + 1.0 - 0.07}] [expr {$t2 - 0.12}]
        tuning::pair metal1 $x_in [expr {$t1 + 0.07}] [expr {$x_dev + 1.0}] [expr {$t2 - 0.07}]
    }
    set vss_strap_x [expr {$x_dev + 0.3}]
    tuning::pair metal1 $vss_strap_x [lindex $rail_vss 0] [expr {$vss_strap_x + 0.7}] [expr {$tap_top2 - 0.07}]

    # coupling capacitor over the block, its inner edge at 4.1 and its lower edge at 5.0
    set mim_x1 4.1
    set mim_y1 5.0
    set cap_origin_x [expr {$mim_x1 + $cap_width / 2.0}]
    set cap_origin_y [expr {$mim_y1 + $cap_length / 2.0}]
    tuning::place $cap $cap_origin_x $cap_origin_y
    tuning::place $cap [expr {-$cap_origin_x}] $cap_origin_y h
    set plate_x1 $mim_x1
    set plate_x2 [expr {$mim_x1 + $cap_width}]
    set plate_y1 $mim_y1
    set plate_y2 [expr {$mim_y1 + $cap_length}]

    # gate resistors under the plate beyond the rows and the vss strap
    lassign [dict get $gate_info bbox] gx1 gy1 gx2 gy2
    set gate_origin_x [expr {$vss_strap_x + 1.2 - $gx1}]
    set g1 [dict get $gate_info R1]
    set g2 [dict get $gate_info R2]
    set rg_x [expr {$gate_origin_x + [lindex $g1 0]}]

    # gate plate: metal4 and metal5 over the block and the mim, with a margin of 2 um over the mim
    # for via4; wider than tall, so that the wiring bench does not lump its rows of cuts
    set ring 2.0
    set g_x1 $x_in
    set g_y1 [expr {$device_base + 0.6}]
    set g_y2 [expr {max($dev_top, $plate_y2 + 0.6 + $ring)}]
    set g_x2 [expr {max($rg_x + 0.8, $plate_x2 + 0.6, $g_x1 + $g_y2 - $g_y1 + 0.1)}]
    set hole_y1 [expr {$plate_y1 - 0.6}]
    set hole_y2 [expr {$plate_y2 + 0.6}]
    # metal4 no taller than 29.9 um, so that it needs no slit (Slt.c)
    set m4_y2 [expr {min($g_y2, $g_y1 + 29.9)}]
    tuning::pair metal5 $g_x1 $g_y1 $g_x2 $g_y2
    tuning::pair metal4 $g_x1 $g_y1 $g_x2 $m4_y2
    # metal3 of the gate bands on under the plate's outer part, so that via4 there has via3 below
    foreach band $g_bands {
        lassign $band a b
        tuning::pair metal3 $bx2 $a [expr {$g_x2 - 0.1}] $b
        tuning::strips via3 [expr {$bx1 + 0.05}] [expr {$a + 0.045}] [expr {$g_x2 - 0.15}] [expr {$b - 0.045}]
    }
    # via4 outside the mim, in strips along the plate's long sides, under and over the mim
    if {$hole_y1 - $g_y1 > 0.6} {
        tuning::strips via4 [expr {$g_x1 + 0.1}] [expr {$g_y1 + 0.1}] [expr {$g_x2 - 0.1}] $hole_y1
    }
    if {$m4_y2 - $hole_y2 > 0.6} {
        tuning::strips via4 [expr {$g_x1 + 0.1}] $hole_y2 [expr {$g_x2 - 0.1}] [expr {$m4_y2 - 0.1}]
    }

    # gate bias resistors: lower head up into the plate's metal4, upper head on metal2 up past the
    # plate to a stack onto the top plate's topmetal1
    set gate_origin_y [expr {$g_y1 - $gy1}]
    tuning::place $gate_res $gate_origin_x $gate_origin_y
    tuning::place $gate_res [expr {-$gate_origin_x}] $gate_origin_y h
    set gtap [dict get $gate_info B]
    set rg1_y [expr {$gate_origin_y + [lindex $g1 1]}]
    set rg2_y [expr {$gate_origin_y + [lindex $g2 1]}]
    tuning::pair metal1 [expr {$rg_x - 0.5}] [lindex $rail_vss 0] [expr {$rg_x + 0.5}] \
        [expr {$gate_origin_y + [lindex $gtap 1] + 0.1}]
    foreach layer {metal2 metal3} {
        tuning::pair $layer [expr {$rg_x - 0.45}] [expr {$rg2_y - 0.45}] [expr {$rg_x + 0.45}] [expr {$rg2_y + 0.45}]
    }
    foreach layer {via2 via3} {
        tuning::pair $layer [expr {$rg_x - 0.4}] [expr {$rg2_y - 0.4}] [expr {$rg_x + 0.4}] [expr {$rg2_y + 0.4}]
    }
    set stack_y [expr {$g_y2 + 0.8}]
    tuning::pair metal2 [expr {$rg_x - 0.25}] $rg1_y [expr {$rg_x + 0.25}] $stack_y
    foreach layer {metal2 metal3 metal4 metal5} {
        tuning::pair $layer [expr {$rg_x - 0.5}] [expr {$stack_y - 0.5}] [expr {$rg_x + 0.5}] [expr {$stack_y + 0.5}]
    }
    foreach layer {via2 via3 via4} {
        tuning::pair $layer [expr {$rg_x - 0.45}] [expr {$stack_y - 0.45}] [expr {$rg_x + 0.45}] [expr {$stack_y + 0.45}]
    }
    tuning::pair via5 [expr {$rg_x - 0.35}] [expr {$stack_y - 0.35}] [expr {$rg_x + 0.35}] [expr {$stack_y + 0.35}]
    set outer_x [expr {max($g_x2, $gate_origin_x + $gx2)}]

    # top plates, and topmetal1 up to the stack of the gate resistor
    tuning::pair metal6 [expr {$plate_x1 + 0.2}] [expr {$plate_y1 + 0.2}] [expr {$plate_x2 - 0.2}] [expr {$plate_y2 - 0.2}]
    tuning::pair metal6 [expr {min($rg_x - 0.85, $plate_x2 - 2.0)}] [expr {$plate_y2 - 1.7}] \
        [expr {max($rg_x + 0.85, $plate_x1 + 2.0)}] [expr {$stack_y + 0.85}]

    # supply rails
    tuning::rect metal1 [expr {-$outer_x}] [lindex $rail_vss 0] $outer_x [lindex $rail_vss 1]
    tuning::rect metal3 [expr {-$outer_x}] [lindex $rail_vdd 0] $outer_x [lindex $rail_vdd 1]
    set vss_x 2.8
    set vdd_x 4.8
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
    puts "$name: $fingers fingers of $finger_width in $rows rows, $ccols contact columns, pitch $pitch"

    select clear
    save $name
    writeall force $gate_res $ctrl_res $cap $block_cell
    units {*}$saved_units
    return $name
}
