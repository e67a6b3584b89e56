# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc stork_core.tcl
# run in build/layout

# device sizes (um), by schematic name
set c1_w 15.0          ;# xpair XC1A XC1B
set c2_w 17.0          ;# xpair XC2A XC2B
set ct_w 8.2           ;# xpair XCTA XCTB
set cg_w 3.0           ;# xpair XCGP XCGN, the common-mode trims
set rb_w 1.0           ;# xpair XRB1 XRB2
set rb_l 7.5
set rbuf_w 1.0         ;# xbuf XRB
set rbuf_l 7.4
set re_w 8.0           ;# xbuf XRE, four in two rows of two over each cell
set re_l 0.5
set q_nx 4             ;# xpair XQ1 XQ2
set q3_nx 8            ;# xbuf XQ3A XQ3B

# floor plan (um)
set axis_gap 2.0       ;# mim to mim across the axis
set junction_gap 5.0   ;# c2 to c1 mim, room for the b junction
set c2_drop 2.8        ;# c2 below c1, so that the band over the row starts lower
set bridge_h 7.78      ;# four rows of topvia2 with their 0.5 enclosures
set bridge_cols 10     ;# topvia2 columns of each bridge
set guard_h 2.0        ;# topmetal2 width, one row of topvia2
# varactor pairs, by instance of stork_core: var_w var_ng cap_w cap_l gate_l ctrl_l
set wide_sizes {186 186 27.9 27.9 1 0.5}
set fine_sizes {36 72 13.6 13.6 6 4.4}

set script_dir [file dirname [file normalize [info script]]]

# drawing helpers, all in um
proc snap {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {type x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $type
}

# the same rectangle on both sides of the axis, u measured from the axis
proc mrect {type u1 y1 u2 y2} {
    rect $type [expr {-$u1}] $y1 [expr {-$u2}] $y2
    rect $type $u1 $y1 $u2 $y2
}

# via stack between metal levels, topmetal1 is 6 and topmetal2 is 7; the metals
# overhang each via area by 50 nm so that the cut arrays keep their end enclosure
proc stack {x1 y1 x2 y2 from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level < 5} {
            foreach metal [list metal$level metal[expr {$level + 1}]] {
                rect $metal [expr {min($x1, $x2) - 0.05}] [expr {min($y1, $y2) - 0.05}] \
                    [expr {max($x1, $x2) + 0.05}] [expr {max($y1, $y2) + 0.05}]
            }
        }
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc mstack {u1 y1 u2 y2 from to} {
    stack [expr {-$u1}] $y1 [expr {-$u2}] $y2 $from $to
    stack $u1 $y1 $u2 $y2 $from $to
}

proc center_at {inst x y} {
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set llx [snap [expr {$x - ($x2 - $x1) / 2.0}]]
    set lly [snap [expr {$y - ($y2 - $y1) / 2.0}]]
    move to ${llx}um ${lly}um
    select clear
}

# hbt and rppd come from the kit's klayout pcells: magic's own npn fails the deck,
# and its rppd is written without extblock
proc kit_pcell {device name params} {
    global script_dir
    set ::env(KLAYOUT_PATH) $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
    exec klayout -zz -r $script_dir/pcell.py -rd device=$device -rd name=$name -rd params=$params
    gds read $name.gds
}

# rppd pcell origin is the lower left corner of its body, heads at l/2 + 0.28 from the centre
proc rppd {inst w l x y} {
    set name [string map {. p} rppd_w${w}_l${l}]
    if {[lsearch [cellname list allcells] $name] < 0} {
        kit_pcell rppd $name "w=${w}u l=${l}u b=0"
    }
    box values 0 0 0 0
    getcell $name child 0 0 parent [snap [expr {$x - $w / 2.0}]]um [snap [expr {$y - $l / 2.0}]]um
    identify $inst
    select clear
}

proc device {type inst x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $inst {*}$args
    center_at $inst $x $y
}

# the hbt cells keep their origin at the first emitter
proc hbt {cell inst x y orient} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [snap $x]um [snap $y]um
    identify $inst
    select clear
}

proc port_label {name type x1 y1 x2 y2 index} {
    rect $type $x1 $y1 $x2 $y2
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $type
    select area label
    port make $index
    select clear
}

gds readonly true
kit_pcell npn13G2 npn13g2_nx${q_nx} "Nx=${q_nx} le=0.9u we=0.07u"
kit_pcell npn13G2 npn13g2_nx${q3_nx} "Nx=${q3_nx} le=0.9u we=0.07u"

# tuning cells, each drawn and saved in its own cell
source $script_dir/varactor_pair.tcl
draw_varactor_pair varactor_wide {*}$wide_sizes
draw_varactor_pair varactor_fine {*}$fine_sizes
source $script_dir/range_switch.tcl
draw_range_switch range_switch
foreach {cell ports} {varactor_wide {TP TN VC VDD VSS} varactor_fine {TP TN VC VDD VSS}
        range_switch {RANGE VTUNE VWIDE VDD VSS}} {
    load $cell
    select top cell
    set ${cell}_box [box values]
    foreach port $ports {
        findlabel $port
        dict set ${cell}_ports $port [box values]
    }
}
set wide_box $varactor_wide_box
set fine_box $varactor_fine_box

cellname create stork_core
load stork_core
select top cell
box values 0 0 0 0

# npn13g2 geometry about its centre: emitter pitch 1.85, substrate ring 0.5 wide
# from half + 2.65 to half + 3.15, psd to half + 3.35
set q_pitch 1.85
set q_half [expr {($q_nx - 1) * $q_pitch / 2.0}]
set q3_half [expr {($q3_nx - 1) * $q_pitch / 2.0}]
set ring [expr {$q_half + 3.35}]
set q3_ring [expr {$q3_half + 3.35}]

# bottom rails: en on metal3 over vss on metal1
set en_y1 0.5
set en_y2 4.5

# transistor row: q1, q3a, q3b and q2 side by side on the rails, the psd of q3a and q3b
# meeting at the axis
set q_y 8.8
set q3_y $q_y
set q3_u $q3_ring
set q_u [expr {max(11.0, $q3_u + $q3_half + 4.65) + $ring}]
set q_e [expr {$q_half + 0.925}]
set q3_e [expr {$q3_half + 0.925}]
set tap_u [expr {$q_half + 2.9}]
set b_outer [expr {$q_u + $ring + 0.6}]
set c_top [expr {$q_y + 4.4}]
set collector_u1 [expr {$q_u + $q_e - 2.0}]
set collector_u2 [expr {$q_u + $q_e + 1.55}]

# re over the cells: per cell two columns with room for an emitter bridge between them,
# and two rows of bodies 3.8 apart, the first clear of the cell's psd; the kit's rppd heads
# reach 0.43 past the body, its psd and extblock 0.61
set re_pitch_u [expr {$re_w + 2.32}]
set re_pitch_y 3.8
set re_body [expr {$q3_y + 3.33 + 0.31 + 0.61}]
set re_half [expr {$q3_u + $re_pitch_u / 2.0 + $re_w / 2.0 - 0.05}]
set re_columns {}
foreach side {-1 1} {
    foreach column {-1 1} {
        lappend re_columns [expr {$side * ($q3_u + $column * $re_pitch_u / 2.0)}]
    }
}
set rbuf_head [expr {$rbuf_l / 2.0 + 0.28}]

# divider row over the buffer: c2 at the axis, c1 outside it; the cross strips on topmetal1
# fill the band from c2's top plate up to strip_top, on which the tuning cells stand
set row_bottom [expr {$c_top + 3.3}]
set c2_bottom [expr {$row_bottom - $c2_drop}]
set c2_u [expr {$axis_gap / 2.0 + $c2_w / 2.0}]
set c1_in [expr {$axis_gap / 2.0 + $c2_w + $junction_gap}]
set c1_u [expr {$c1_in + $c1_w / 2.0}]
set c1_out [expr {$c1_in + $c1_w}]
set c2_y [expr {$c2_bottom + $c2_w / 2.0}]
set c1_y [expr {$row_bottom + $c1_w / 2.0}]
set strip1 [expr {$c2_bottom + $c2_w - 0.2 + 1.65}]
# the band holds the lower guards, both bridges, three topmetal2 spaces and the arrays' standbacks
set strip_top [expr {$strip1 + $guard_h + 2 * $bridge_h + 6.4}]

# tuning cells on top: the wide pair over the divider row, the fine pair at the top edge;
# their topmetal1 plates begin 5.2 above the cell origin and keep 1.7 from the cross strips
set wide_y0 [snap [expr {$strip_top + 1.7 - 5.2}]]
set wide_half [lindex $wide_box 2]
set fine_y0 [snap [expr {$wide_y0 + [lindex $wide_box 3]}]]
set top_y [expr {$fine_y0 + [lindex $fine_box 3]}]

# ct and the trims outside the wide pair, under the tank lines
set ct_in [expr {$wide_half + 1.5}]
set ct_u [expr {$ct_in + $ct_w / 2.0}]
set ct_bottom [expr {$strip1 + 17.94}]   ;# nineteen rows of topvia1 up the tab, no slack
set ct_y [expr {$ct_bottom + $ct_w / 2.0}]
set cg_y [expr {$ct_y + $ct_w / 2.0 + 2.0 + $cg_w / 2.0}]
set line_out [expr {$ct_in + $ct_w + 1.0}]

# supply lines outside the divider row
set vdd_u [expr {$wide_half + 0.5}]
set vss_u [expr {$line_out + 1.6}]
set rb_u [expr {$b_outer + 3.5}]
set edge_u [expr {$vss_u + 1.0}]

# core pair: q1 left on tp, q2 right on tn
hbt npn13g2_nx${q_nx} xq1 [expr {-$q_u - $q_half}] $q_y 0
hbt npn13g2_nx${q_nx} xq2 [expr {$q_u - $q_half}] $q_y 0

# emitters: via2 on the emitter bar, every metal from metal3 to metal5 over each emitter field,
# in over the ring, and along the rail, topmetal1 and topmetal2 over both with one topvia2 array,
# all below the collector metal to keep en off tp and tn; the topmetal2 strap crosses the axis at
# the full height, where the vss strap lies between it and bufc
set bufc_half [expr {$q3_half + 0.775}]
set bufc_out [expr {$q3_u + $bufc_half}]
set en_u1 [expr {$q_u - $q_e}]
set en_u2 [expr {$q_u + $q_e}]
set en_rail [expr {$bufc_out + 2.0}]
set en_top [expr {$q_y - 0.45}]   ;# four rows of topvia2
set en_in [expr {$q_u - $ring + 0.05}]
mrect metal3 $en_in $en_y1 $en_u2 [expr {$q_y + 0.75}]
# four rows of via2 at the small pitch are a large array (V2.b1) unless they stand in blocks of
# three columns, 0.3 apart
foreach {block columns} {0 3 1 3 2 3 3 3 4 3 5 2} {
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < 4} {incr row} {
            set u [expr {$q_u - 3.48 + 1.31 * $block + 0.41 * $column}]
            set y [expr {$q_y - 0.625 + 0.41 * $row}]
            mrect via2 [expr {$u - 0.1}] [expr {$y - 0.1}] [expr {$u + 0.1}] [expr {$y + 0.1}]
        }
    }
}
mrect metal3 [expr {$bufc_out + 1.0}] $en_y1 $en_u2 $en_y2
mrect metal4 $en_rail $en_y1 $en_u2 $en_y2
mrect metal5 $en_rail $en_y1 $en_u2 $en_y2
mrect metal6 [expr {$en_rail - 0.35}] $en_y1 [expr {$en_u2 + 0.35}] [expr {$en_top + 0.05}]
foreach {u1 u2 y2} [list $en_in $en_u2 [expr {$q_y + 0.75}] $en_rail [expr {$en_in - 0.3}] $en_y2] {
    mstack $u1 [expr {$en_y1 + 0.05}] $u2 [expr {$y2 - 0.05}] 3 5
    mrect via5 $u1 [expr {$en_y1 + 0.35}] $u2 [expr {min($y2, $en_top) - 0.35}]
}
mrect via6 $en_rail [expr {$en_y1 + 0.05}] $en_u2 $en_top
mrect metal7 [expr {$en_rail - 0.1}] $en_y1 [expr {$en_u2 + 0.1}] [expr {$en_top + 0.05}]
rect metal7 [expr {-$en_u2}] $en_y1 $en_u2 [expr {$en_top + 0.05}]

# substrate ring taps and the vss rail
mrect psc [expr {$q_u - $tap_u}] [expr {$q_y - 3.08}] [expr {$q_u + $tap_u}] [expr {$q_y - 2.68}]
mrect metal1 [expr {$q_u - $tap_u}] $en_y1 [expr {$q_u + $tap_u}] [expr {$q_y - 2.68}]
rect metal1 [expr {-$edge_u}] $en_y1 $edge_u $en_y2

# bases: bus under the base contact, riser past the ring up to the c1 bottom plate
set b_riser1 $b_outer
set b_riser2 [expr {$b_outer + 1.0}]
mrect metal1 [expr {$q_u - $q_e - 0.05}] [expr {$q_y - 2.3}] [expr {$q_u + $q_e + 0.05}] [expr {$q_y - 1.02}]
mrect via1 [expr {$q_u - $q_e}] [expr {$q_y - 2.3}] [expr {$q_u + $q_e}] [expr {$q_y - 1.3}]
mrect metal2 [expr {$q_u - $q_e}] [expr {$q_y - 2.3}] $b_riser2 [expr {$q_y - 1.3}]
set b_land [expr {$row_bottom - 3.3}]
mrect metal2 $b_riser1 [expr {$q_y - 3.2}] $b_riser2 [expr {$b_land + 1.6}]
mstack $b_riser1 $b_land $b_riser2 [expr {$b_land + 1.6}] 2 5
mrect metal5 [expr {$b_riser1 - 0.5}] [expr {$b_land - 0.2}] [expr {$b_riser2 + 0.5}] [expr {$row_bottom + 0.2}]

# collectors: strap up, metal4 out, then straight up into the tank line
mrect metal1 [expr {$q_u - $q_e}] [expr {$q_y + 1.02}] [expr {$q_u + $q_e}] $c_top
mstack [expr {$q_u - $q_e}] [expr {$c_top - 1.0}] [expr {$q_u + $q_e}] $c_top 1 4
mrect metal4 [expr {$q_u - $q_e}] [expr {$c_top - 1.0}] $collector_u2 [expr {$c_top + 1.4}]
mstack [expr {$collector_u1 + 0.4}] [expr {$c_top - 1.0}] $collector_u2 [expr {$c_top + 1.4}] 4 7
mrect metal6 $collector_u1 [expr {$c_top - 1.4}] [expr {$collector_u2 + 0.4}] [expr {$c_top + 1.8}]

# rb1 and rb2 from vdd beside the riser; the vdd feed crosses over the riser's stack,
# where the vdd line begins
set rb_head [expr {$rb_l / 2.0 + 0.28}]
set rb_y [expr {$q_y - 2.9 + $rb_head}]
set rb_vdd [expr {$b_land + 2.1}]
rppd xrb1 $rb_w $rb_l [expr {-$rb_u}] $rb_y
rppd xrb2 $rb_w $rb_l $rb_u $rb_y
mrect via1 [expr {$rb_u - 0.3}] [expr {$rb_y - $rb_head - 0.12}] [expr {$rb_u + 0.3}] [expr {$rb_y - $rb_head + 0.12}]
mrect via1 [expr {$rb_u - 0.3}] [expr {$rb_y + $rb_head - 0.12}] [expr {$rb_u + 0.3}] [expr {$rb_y + $rb_head + 0.12}]
mrect metal2 $b_riser1 [expr {$rb_y - $rb_head - 0.15}] [expr {$rb_u + 0.43}] [expr {$rb_y - $rb_head + 0.15}]
mrect metal2 [expr {$rb_u - 0.43}] [expr {$rb_y + $rb_head - 0.15}] [expr {$rb_u + 0.43}] [expr {$rb_vdd + 0.15}]
mrect metal2 $rb_u [expr {$rb_vdd - 0.15}] $vdd_u [expr {$rb_vdd + 0.15}]
mstack $vdd_u [expr {$rb_vdd - 0.15}] [expr {$vdd_u + 1.0}] [expr {$rb_vdd + 0.25}] 2 3

# q3a and q3b turned over, mirror images across the axis: collectors down to bufc, bases up
# to cn, emitters up to re; magic's v (upside down) is the mirror image of its 180
hbt npn13g2_nx${q3_nx} xq3a [expr {-$q3_u - $q3_half}] $q3_y v
hbt npn13g2_nx${q3_nx} xq3b [expr {$q3_u + $q3_half}] $q3_y 180

# collectors: via arrays over the whole straps, one metal4 plate down to the bufc pin
mrect metal1 [expr {$q3_u - $q3_e}] [expr {$q3_y - 2.4}] [expr {$q3_u + $q3_e}] [expr {$q3_y - 1.02}]
mstack [expr {$q3_u - $bufc_half + 0.05}] [expr {$q3_y - 2.35}] [expr {$q3_u + $bufc_half - 0.05}] [expr {$q3_y - 1.07}] 1 4
rect metal4 [expr {-$bufc_out}] $en_y1 $bufc_out [expr {$q3_y - 1.02}]
port_label BUFC metal4 [expr {-$bufc_out}] $en_y1 $bufc_out [expr {$en_y1 + 1.0}] 7

# substrate rings: the outer taps join the vss rail, and the rail joins the vss plate of re
# through metal1 to metal4 stacks in the gaps beside the cells; the inner taps meet on the
# axis and drop to the rail on metal1
set gap_u1 [expr {$q3_u + $q3_half + 2.65}]
set gap_u2 [expr {$q_u - $ring - 0.2}]
set axis_tap [expr {$q3_u - $q3_half - 2.65}]
mrect psc [expr {$q3_u + $q3_half + 2.7}] [expr {$q3_y - 3.0}] [expr {$q3_u + $q3_half + 3.1}] [expr {$q3_y + 2.2}]
mrect psc [expr {$q3_u - $q3_half - 3.1}] [expr {$q3_y - 3.0}] [expr {$q3_u - $q3_half - 2.7}] [expr {$q3_y + 2.2}]
mrect metal1 $gap_u1 $en_y1 $gap_u2 [expr {$q3_y + 2.2}]
rect metal1 [expr {-$axis_tap}] $en_y1 $axis_tap [expr {$q3_y + 2.2}]
mstack [expr {$gap_u1 + 0.1}] [expr {$q3_y - 3.3}] [expr {$gap_u2 - 0.1}] [expr {$q3_y + 2.1}] 1 4

# bases: a strap along each base bar, stacks at both ends and metal5 risers into the c2
# bottom plates (cn)
set base_u1 [expr {$q3_e + 0.25}]
set base_u2 [expr {$base_u1 + 1.1}]
mrect metal1 [expr {$q3_u - $base_u2 - 0.05}] [expr {$q3_y + 1.02}] [expr {$q3_u + $base_u2 + 0.05}] [expr {$q3_y + 1.5}]
foreach {u1 u2} [list [expr {$q3_u - $base_u2}] [expr {$q3_u - $base_u1}] [expr {$q3_u + $base_u1}] [expr {$q3_u + $base_u2}]] {
    mrect metal1 [expr {$u1 - 0.05}] [expr {$q3_y + 1.02}] [expr {$u2 + 0.05}] [expr {$q3_y + 2.3}]
    # the stack's metal2 stops 0.24 below the lower emitter bar (M2.e)
    mstack $u1 [expr {$q3_y + 1.2}] $u2 [expr {$q3_y + 2.235}] 1 5
    mrect metal5 $u1 [expr {$q3_y + 1.15}] $u2 [expr {$c2_bottom - 0.4}]
}

# re: four rppd over each cell, in two rows; the middle heads of each column are one net
set re_count 0
foreach u $re_columns {
    for {set row 0} {$row < 2} {incr row} {
        incr re_count
        rppd xre$re_count $re_w $re_l $u [expr {$re_body + $row * $re_pitch_y + $re_l / 2.0}]
    }
}

# bars from the bottom: emitter, vss, emitter; each is metal1 over the heads with via1 to
# a metal2 bar across both cells, and the lower emitter bar reaches down over the cell
# between its base stacks
set head_low -0.43
set head_high [expr {$re_l + 0.13}]
# the lower bar's cuts must span more than 1.42 um, so that Magic draws them at the pitch of
# large arrays like the tall part below them; mixed pitches break V1.b where the two meet
set e0_y1 [expr {$q3_y + 2.575}]
set e0_y2 [expr {$re_body + $head_low + 0.3}]
set v1_y1 [expr {$re_body + $head_high}]
set v1_y2 [expr {$re_body + $re_pitch_y + $head_low + 0.3}]
set e2_y1 [expr {$re_body + $re_pitch_y + $head_high}]
set e2_y2 [expr {$e2_y1 + 3.0}]
foreach {y1 y2} [list $e0_y1 $e0_y2 $v1_y1 $v1_y2 $e2_y1 $e2_y2] {
    foreach u $re_columns {
        rect metal1 [expr {$u - $re_w / 2.0 + 0.02}] $y1 [expr {$u + $re_w / 2.0 - 0.02}] $y2
        rect via1 [expr {$u - $re_w / 2.0 + 0.12}] [expr {$y1 + 0.05}] [expr {$u + $re_w / 2.0 - 0.12}] [expr {$y2 - 0.05}]
    }
    rect metal2 [expr {-$re_half}] [expr {$y1 - 0.05}] $re_half [expr {$y2 + 0.05}]
}
# the lower emitter bar's reach down over the cell keeps 0.22 above the base strap, which
# is wider than 0.3 (M1.e)
mrect metal1 [expr {$q3_u - $q3_e + 0.2}] [expr {$q3_y + 1.72}] [expr {$q3_u + $q3_e - 0.2}] $e0_y2
mrect via1 [expr {$q3_u - $q3_e + 0.25}] [expr {$q3_y + 1.75}] [expr {$q3_u + $q3_e - 0.25}] [expr {$e0_y2 - 0.05}]

# emitters: metal2 from each emitter bar straight into the lower emitter bar, and a metal3
# plate over all of it up to the upper emitter bar
set plate_u [expr {$gap_u2 - 0.05}]
mstack [expr {$q3_u - $q3_e + 0.2}] [expr {$q3_y - 0.72}] [expr {$q3_u + $q3_e - 0.2}] [expr {$q3_y + 2.55}] 2 3
rect metal3 [expr {-$plate_u}] [expr {$q3_y + 2.55}] $plate_u [expr {$e2_y2 + 0.1}]
foreach {y1 y2} [list [expr {$e0_y1 + 0.05}] $e0_y2 $e2_y1 $e2_y2] {
    rect via2 [expr {-$re_half + 0.05}] $y1 [expr {$re_half - 0.05}] $y2
}

# vss: an island through the emitter plate over each column's vss bar, which leaves the
# emitter a bridge beside each column; a metal4 plate over the row, and pads up to a
# topmetal1 strap down the axis
foreach u $re_columns {
    box values [snap [expr {$u - 4.05}]]um [snap [expr {$v1_y1 - 0.3}]]um [snap [expr {$u + 4.05}]]um [snap [expr {$v1_y2 + 0.3}]]um
    erase metal3
    stack [expr {$u - 3.75}] $v1_y1 [expr {$u + 3.75}] $v1_y2 2 4
}
rect metal4 [expr {-$plate_u}] [expr {$q3_y + 2.6}] $plate_u [expr {$v1_y2 + 0.3}]
mrect metal4 [expr {$gap_u1 + 0.05}] [expr {$q3_y - 3.35}] [expr {$gap_u2 - 0.05}] [expr {$q3_y + 2.8}]
set pad_u1 [expr {$q3_u - $base_u1 + 0.3}]
set pad_u2 [expr {$q3_u + $base_u1 - 0.3}]
# the pads reach down past the metal4 plate, so that three rows of topvia1 still fit under c2
mstack [expr {$pad_u1 + 0.05}] [expr {$q3_y + 2.75}] [expr {$pad_u2 - 0.05}] [expr {$c2_bottom - 1.3}] 4 5
mrect metal5 [expr {$pad_u1 + 0.05}] [expr {$c2_bottom - 4.15}] [expr {$pad_u2 - 0.05}] [expr {$q3_y + 2.75}]
mrect via5 [expr {$pad_u1 + 0.25}] [expr {$c2_bottom - 4.15}] [expr {$pad_u2 - 0.25}] [expr {$c2_bottom - 1.8}]
# the pad stops 0.1 past its vias to keep 1.64 from the corners of the en topmetal1
rect metal6 [expr {-$pad_u2 - 0.1}] [expr {$c2_bottom - 4.5}] [expr {$pad_u2 + 0.1}] [expr {$c2_bottom - 1.45}]
rect metal6 -5.0 $en_y1 5.0 [expr {$q3_y + 2.45}]
port_label VSS metal6 -2.5 $en_y1 2.5 [expr {$en_y1 + 2.0}] 9

# base feed above re: cn at its foot through a stack into the c2 bottom plate, vbuf out
# to the right edge on metal2 and on to the left edge, so that b1 sees the strip that b2 sees
set rbuf_u [expr {$q3_u + $re_pitch_u / 2.0}]
set rbuf_y [expr {$e2_y2 + 0.6 + $rbuf_head}]
rppd xrbuf $rbuf_w $rbuf_l $rbuf_u $rbuf_y
set rbuf_top [expr {$rbuf_y + $rbuf_head}]
set rbuf_bot [expr {$rbuf_y - $rbuf_head}]
rect via1 [expr {$rbuf_u - 0.3}] [expr {$rbuf_bot - 0.12}] [expr {$rbuf_u + 0.3}] [expr {$rbuf_bot + 0.12}]
rect via1 [expr {$rbuf_u - 0.3}] [expr {$rbuf_top - 0.12}] [expr {$rbuf_u + 0.3}] [expr {$rbuf_top + 0.12}]
stack [expr {$rbuf_u - 0.4}] [expr {$rbuf_bot - 0.2}] [expr {$rbuf_u + 0.4}] [expr {$rbuf_bot + 0.2}] 2 5
rect metal2 [expr {-$edge_u}] [expr {$rbuf_top - 0.25}] $edge_u [expr {$rbuf_top + 0.25}]
port_label VBUF metal2 [expr {$edge_u - 1.0}] [expr {$rbuf_top - 0.25}] $edge_u [expr {$rbuf_top + 0.25}] 6

# divider row, mirrored
device cap_cmim xc2a [expr {-$c2_u}] $c2_y w $c2_w l $c2_w
device cap_cmim xc2b $c2_u $c2_y w $c2_w l $c2_w
device cap_cmim xc1a [expr {-$c1_u}] $c1_y w $c1_w l $c1_w
device cap_cmim xc1b $c1_u $c1_y w $c1_w l $c1_w

# cn: the two c2 bottom plates joined across the axis; the strip stops well short of tp's
# bridge, which crosses the axis above it and not tn's
rect metal5 -1.0 [expr {$c2_bottom - 0.6}] 1.0 [expr {$c2_y + 2.0}]

# b1 and b2: the c2 top plate and the c1 bottom plate reach across the junction gap, and a
# topvia1 array joins them along the whole overlap; the c1 plate's metal5 keeps 0.6 from the
# c2 bottom plate, which overhangs its mim by 0.6 and is wider than 10 um (M5.f)
set jb_tm1 [expr {$c1_in + 0.2 - 1.65}]
set jb_m5 [expr {$axis_gap / 2.0 + $c2_w + 0.6 + 0.6}]
# the topmetal1 reach starts 0.45 inside the end of c2's own topmetal1 plate
mrect metal6 [expr {$axis_gap / 2.0 + $c2_w - 0.65}] [expr {$c2_bottom + 0.2}] $jb_tm1 [expr {$c2_bottom + $c2_w - 0.2}]
mrect metal5 $jb_m5 [expr {$row_bottom - 0.6}] [expr {$c1_in + 0.2}] [expr {$row_bottom + $c1_w + 0.6}]
mrect via5 $jb_m5 [expr {$row_bottom - 0.6}] [expr {$jb_tm1 - 0.32}] [expr {$c2_bottom + $c2_w - 0.52}]

# ct and the trims
device cap_cmim xcta [expr {-$ct_u}] $ct_y w $ct_w l $ct_w
device cap_cmim xctb $ct_u $ct_y w $ct_w l $ct_w
device cap_cmim xcgp [expr {-$ct_u}] $cg_y w $cg_w l $cg_w
device cap_cmim xcgn $ct_u $cg_y w $cg_w l $cg_w
mrect metal5 [expr {$ct_u + $cg_w / 2.0}] [expr {$cg_y - 1.0}] [expr {$vss_u + 1.0}] [expr {$cg_y + 1.0}]
mstack $vss_u [expr {$cg_y - 0.8}] [expr {$vss_u + 1.0}] [expr {$cg_y + 0.8}] 1 5

# the c1 top plates and ct bottom plates meet in the band above the row, tn on the left and
# tp on the right; each junction's strip fills the band from the axis to the edge of its ct,
# where a metal5 tab runs up into the ct bottom plate, and a topmetal2 bridge crosses to the
# line of the other side, tp's low and tn's high, each landing on its own strip
set band_out [expr {$ct_in + $ct_w + 0.6}]
set jog_in 0.85
# the arrays begin 1.1 out, where their metal keeps 2 um from the other side's guard
set land_out [expr {1.96 * $bridge_cols + 1.14}]
set line_notch [expr {$land_out + 2.0}]
set guard_top [expr {$strip1 + $guard_h}]
set bridge_bottom [expr {$guard_top + 2.0}]
set bridge_low [expr {$bridge_bottom + $bridge_h + 0.2}]
set bridge_high [expr {$bridge_low + 2.0}]
set bridge_top [expr {$bridge_high + $bridge_h + 0.2}]
# ct stands beside the top of the band rather than above it, which keeps its tab from c1 short;
# there the strip stops 1.64 short of the ct top plate
set tab_top [expr {$ct_bottom - 1.5}]
mrect metal6 $jog_in $strip1 [expr {$band_out + 0.35}] $tab_top
mrect metal6 $jog_in $tab_top [expr {$ct_in - 1.44}] $strip_top
mrect metal6 [expr {$c1_in + 0.2}] $c1_y [expr {$c1_out - 0.2}] $strip1
mrect metal6 [expr {$c1_out - 1.0}] [expr {$row_bottom + 0.2}] $band_out $strip1
mrect metal5 [expr {$ct_in - 0.6}] [expr {$row_bottom + $c1_w + 0.85}] $band_out [expr {$ct_y + $ct_w / 2.0 + 0.6}]
mrect via5 [expr {$ct_in - 0.5}] [expr {$strip1 + 0.35}] [expr {$band_out - 0.1}] [expr {$tab_top - 0.35}]

# tp's bridge lands on its own strip over its guard and the space above it as well, and tn's
# bridge, where it crosses tp's strip, runs up into the edge of its own line
# magic's extraction couples a topvia2 area to whatever lies outside an edge that it shares with
# its metal, so every array stands back from the edges of both metals
rect metal7 [expr {-$line_notch}] $bridge_bottom $land_out $bridge_low
rect metal7 1.0 $guard_top $land_out $bridge_bottom
rect via6 1.1 [expr {$strip1 + 0.05}] [expr {$land_out - 0.1}] [expr {$bridge_low - 0.1}]
rect metal7 [expr {-$land_out}] $bridge_high $line_notch $bridge_top
rect metal7 1.0 $bridge_top $line_notch $strip_top
rect via6 [expr {0.1 - $land_out}] [expr {$bridge_high + 0.1}] [expr {-$jog_in - 0.05}] [expr {$bridge_top - 0.1}]

# topmetal2 guards below the bridges, each on its own strip, and above them, the lines' own
# edges: c2 and the wide pair then face mirror images, and neither bridge
mrect metal7 1.0 $strip1 $land_out $guard_top
rect via6 [expr {0.1 - $land_out}] [expr {$strip1 + 0.05}] -1.1 [expr {$guard_top - 0.05}]
mrect metal7 1.0 $strip_top $line_notch [expr {$strip_top + $guard_h}]

# tuning cells
getcell varactor_wide child 0 0 parent 0um [snap $wide_y0]um
identify xwide
getcell varactor_fine child 0 0 parent 0um [snap $fine_y0]um
identify xfine
select clear

proc port_box {cell port y0} {
    global ${cell}_ports
    lassign [dict get [set ${cell}_ports] $port] x1 y1 x2 y2
    return [list $x1 [expr {$y1 + $y0}] $x2 [expr {$y2 + $y0}]]
}

# tank lines on topmetal2, tn the mirror image of tp; no piece may be wider than 30 um both ways
# (Slt.c), so the line narrows to the wide pair above the trims; beside the bridges it steps
# back to keep 2 um from the bridge of the other side
lassign [port_box varactor_wide TN $wide_y0] wx1 wy1 wx2 wy2
lassign [port_box varactor_fine TN $fine_y0] fx1 fy1 fx2 fy2
set line_in $wx1
mrect metal7 $collector_u1 [expr {$c_top - 1.4}] [expr {$c1_out + 0.6}] $strip1
mrect metal7 $line_notch $strip1 $line_out [expr {$cg_y + $cg_w / 2.0 + 1.5}]
mrect metal7 $line_notch $strip1 [expr {$wx2 + 0.3}] $fine_y0
mrect metal7 $line_in $strip_top $line_notch $fine_y0
mrect metal7 $line_in $fine_y0 $vdd_u $top_y
mstack [expr {$wx1 + 0.2}] [expr {$wy1 + 0.5}] [expr {$wx2 - 0.5}] [expr {$wy2 - 0.5}] 6 7
mstack [expr {$fx1 + 0.2}] [expr {$fy1 + 0.5}] [expr {$fx2 - 0.5}] [expr {$fy2 - 0.5}] 6 7
mstack [expr {$ct_u - $ct_w / 2.0 + 0.6}] [expr {$ct_y - $ct_w / 2.0 + 0.6}] [expr {$ct_u + $ct_w / 2.0 - 0.6}] [expr {$ct_y + $ct_w / 2.0 - 0.6}] 6 7
mstack [expr {$ct_u - $cg_w / 2.0 + 0.5}] [expr {$cg_y - $cg_w / 2.0 + 0.5}] [expr {$ct_u + $cg_w / 2.0 - 0.5}] [expr {$cg_y + $cg_w / 2.0 - 0.5}] 6 7

# vdd: the centre-tap line ends on the rail of the fine pair, metal3 lines carry it down
set fine_vdd [expr {$fine_y0 + 2.4}]
set wide_vdd [expr {$wide_y0 + 2.4}]
rect metal7 -1.75 [expr {$fine_vdd - 0.2}] 1.75 $top_y
stack -1.2 [expr {$fine_vdd + 0.05}] 1.2 [expr {$fine_vdd + 0.95}] 3 4
stack -1.3 [expr {$fine_vdd + 0.2}] 1.3 [expr {$fine_vdd + 2.6}] 4 7
rect metal6 -1.75 [expr {$fine_vdd - 0.2}] 1.75 [expr {$fine_vdd + 3.0}]
mrect metal3 [expr {[lindex $fine_box 2] - 1.5}] $fine_vdd [expr {$vdd_u + 1.0}] [expr {$fine_vdd + 1.0}]
mrect metal3 [expr {$wide_half - 1.5}] $wide_vdd [expr {$vdd_u + 1.0}] [expr {$wide_vdd + 1.0}]
mrect metal3 $vdd_u [expr {$rb_vdd - 0.15}] [expr {$vdd_u + 1.0}] [expr {$fine_vdd + 1.0}]

# vss: metal1 lines from the bottom rail to the rails of both pairs
set fine_vss [expr {$fine_y0 + 1.0}]
set wide_vss [expr {$wide_y0 + 1.0}]
mrect metal1 $vss_u $en_y1 [expr {$vss_u + 1.0}] [expr {$fine_vss + 1.0}]
mrect metal1 [expr {[lindex $fine_box 2] - 1.5}] $fine_vss [expr {$vss_u + 1.0}] [expr {$fine_vss + 1.0}]
mrect metal1 [expr {$wide_half - 1.5}] $wide_vss [expr {$vss_u + 1.0}] [expr {$wide_vss + 1.0}]

# range switch right of the tuning cells, pads on its left edge
set switch_x [expr {$vss_u + 5.0}]
set switch_y $wide_y0
getcell range_switch child 0 0 parent [snap $switch_x]um [snap $switch_y]um
identify xswitch
select clear
proc switch_pad {port} {
    global switch_x switch_y
    lassign [port_box range_switch $port $switch_y] x1 y1 x2 y2
    return [list [expr {$x1 + $switch_x}] $y1 [expr {$x2 + $switch_x}] $y2]
}
set range_riser [expr {$vss_u + 1.4}]
set tune_riser [expr {$vss_u + 2.4}]
set wide_riser [expr {$vss_u + 3.6}]

# the vss feed passes beside ctb, so a stub of it lies beside cta; both rise to the vss metal4
# drawn below
lassign [switch_pad VSS] x1 y1 x2 y2
rect metal2 [expr {$vss_u + 0.05}] $y1 $x2 $y2
rect via1 [expr {$vss_u + 0.05}] $y1 [expr {$vss_u + 0.95}] $y2
rect metal2 [expr {-$vss_u - 0.95}] $y1 [expr {-$vss_u - 0.05}] $y2
rect via1 [expr {-$vss_u - 0.95}] $y1 [expr {-$vss_u - 0.05}] $y2
mstack [expr {$vss_u + 0.05}] $y1 [expr {$vss_u + 0.95}] $y2 2 4

# the vdd feed runs under ctb, so a stub of it runs under cta
lassign [switch_pad VDD] x1 y1 x2 y2
rect metal2 [expr {$vdd_u + 0.05}] $y1 $x2 $y2
rect via2 [expr {$vdd_u + 0.05}] $y1 [expr {$vdd_u + 0.95}] $y2
rect metal2 [expr {-$edge_u}] $y1 [expr {-$vdd_u - 0.05}] $y2
rect via2 [expr {-$vdd_u - 0.95}] $y1 [expr {-$vdd_u - 0.05}] $y2

# vtune and vwide on metal4 from the control straps of the pairs; each run and riser has a
# mirror image on the tp side, so that tp and tn see the same control lines, and vwide leaves
# its strap above the cross strips
lassign [port_box varactor_fine VC $fine_y0] px1 py1 px2 py2
stack $px1 [expr {$py1 + 0.2}] $px2 [expr {$py2 - 0.2}] 2 4
mrect metal4 0 $py1 [expr {$tune_riser + 0.8}] $py2
lassign [switch_pad VTUNE] x1 y1 x2 y2
rect metal4 $tune_riser $y1 [expr {$tune_riser + 0.8}] $py2
rect metal4 [expr {-$tune_riser - 0.8}] $y1 [expr {-$tune_riser}] $py2
rect metal2 $tune_riser $y1 $x2 $y2
stack $tune_riser $y1 [expr {$tune_riser + 0.8}] $y2 2 4
set vtune_port [list $tune_riser [expr {$py1 - 3.0}] [expr {$tune_riser + 0.8}] [expr {$py1 - 2.0}]]

lassign [port_box varactor_wide VC $wide_y0] px1 py1 px2 py2
set vwide_y1 [expr {$strip_top + 0.3}]
set vwide_y2 [expr {$vwide_y1 + 0.6}]
stack $px1 [expr {$vwide_y1 + 0.05}] $px2 [expr {$vwide_y2 - 0.05}] 2 4
mrect metal4 0 $vwide_y1 [expr {$wide_riser + 0.8}] $vwide_y2
lassign [switch_pad VWIDE] x1 y1 x2 y2
rect metal4 $wide_riser $vwide_y1 [expr {$wide_riser + 0.8}] $y2
rect metal4 [expr {-$wide_riser - 0.8}] $vwide_y1 [expr {-$wide_riser}] $y2
rect metal2 $wide_riser $y1 $x2 $y2
stack $wide_riser $y1 [expr {$wide_riser + 0.8}] $y2 2 4

lassign [switch_pad RANGE] x1 y1 x2 y2
rect metal2 $range_riser $y1 $x2 $y2
rect via2 $range_riser $y1 [expr {$range_riser + 0.6}] $y2
set range_port [list $range_riser [expr {$y2 - 4.0}] [expr {$range_riser + 0.6}] $y2]
# vss on metal4 under the range pin and the edge of ctb, so that tp sees the pin no more than
# tn, which has none beside it
mrect metal4 [expr {$ct_in + $ct_w}] [expr {$vwide_y2 + 0.25}] [expr {$tune_riser - 0.25}] [expr {$y2 + 0.3}]

# ports
port_label TP metal7 [expr {-$vdd_u}] [expr {$top_y - 2.0}] [expr {-$line_in}] $top_y 1
port_label TN metal7 $line_in [expr {$top_y - 2.0}] $vdd_u $top_y 2
port_label EN metal3 [expr {-$q_u - 2.0}] $en_y1 [expr {-$q_u + 2.0}] $en_y2 3
port_label EN metal3 [expr {$q_u - 2.0}] $en_y1 [expr {$q_u + 2.0}] $en_y2 3
port_label VTUNE metal4 {*}$vtune_port 4
port_label RANGE metal3 {*}$range_port 5
port_label VDD metal7 -1.75 [expr {$top_y - 8.0}] 1.75 $top_y 8

# terminals that are no instance, for the wiring bench: each tank line across its width beside its bridge
set regions [open stork_core.regions w]
puts $regions [format "line_tp tm2 %.3f %.3f %.3f %.3f" [expr {-$line_out}] $bridge_bottom [expr {-$line_notch}] $bridge_low]
puts $regions [format "line_tn tm2 %.3f %.3f %.3f %.3f" $line_notch $bridge_high $line_out $bridge_top]
close $regions

select top cell
puts "stork_core bbox [box values]"
save stork_core
gds write stork_core.gds
quit -noprompt
