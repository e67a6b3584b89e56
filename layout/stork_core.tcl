# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc stork_core.tcl
# run in build/layout

# device sizes (um), by schematic name
set c1_w 15.0          ;# xpair XC1A XC1B
set c2_w 17.0          ;# xpair XC2A XC2B
set ct_w 9.65          ;# xpair XCTA XCTB
set cg_w 3.0           ;# xpair XCGP XCGN, the common-mode trims
set rb_w 1.0           ;# xpair XRB1 XRB2
set rb_l 7.5
set rbuf_w 1.0         ;# xbuf XRB
set rbuf_l 7.4
set re_w 1.0           ;# xbuf XRE, and XRD at the same width
set re_l 12.0
set re_m 9
set rd_l 16.0          ;# xbuf XRD
set ce_w 40.0          ;# xbuf XCE
set q_nx 4             ;# xpair XQ1 XQ2
set q3_nx 8            ;# xbuf XQ3

# floor plan (um)
set axis_gap 2.0       ;# mim to mim across the axis
set row_gap 5.0        ;# metal5 plate to plate between cap rows
set spine_w 10.0       ;# topmetal2 tank lines
set cross_w 4.0        ;# topmetal2 cross-coupling strips
# varactor pairs, by instance of stork_core: var_w var_ng cap_w cap_l gate_l ctrl_l
set wide_sizes {162 81 26 26 3 1.3}
set fine_sizes {28 14 12 12 16 15}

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

# bottom rails: en on metal3 over vss on metal1
set en_y1 0.5
set en_y2 4.5

# core pair row
set q_y 8.8
set q_u [expr {max(11.0, $q3_half + 4.65) + $ring}]

# buffer column on the axis
set re_pitch 1.18
set re_half [expr {(($re_m - 1) * $re_pitch + $re_w) / 2.0}]
set re_head [expr {$re_l / 2.0 + 0.2}]
set rd_head [expr {$rd_l / 2.0 + 0.2}]
set rd_y [expr {$en_y2 + 0.9 + $rd_head}]
set re_y [expr {$rd_y + $rd_head + 0.9 + $re_head}]
set q3_y [expr {$re_y + $re_head + 0.65 + 3.78}]
set rbuf_head [expr {$rbuf_l / 2.0 + 0.45}]
set rbuf_y [expr {$q3_y + 3.33 + 0.9 + $rbuf_head}]

# cap rows, bottom to top: c2, c1, ct
set c2_m5 [expr {$rbuf_y + $rbuf_head + 1.6}]
set c2_y [expr {$c2_m5 + 0.6 + $c2_w / 2.0}]
set c2_top [expr {$c2_y + $c2_w / 2.0 + 0.6}]
set c1_y [expr {$c2_top + $row_gap + 0.6 + $c1_w / 2.0}]
set c1_top [expr {$c1_y + $c1_w / 2.0 + 0.6}]
set ct_y [expr {$c1_top + $row_gap + 0.6 + $ct_w / 2.0}]
set ct_top [expr {$ct_y + $ct_w / 2.0 + 0.6}]

set wmax [expr {max($c1_w, $c2_w, $ct_w)}]
set junction_u [expr {$axis_gap / 2.0 + $wmax + 2.5}]
set spine_u [expr {max($junction_u + 6.0, $q_u + $ring + 0.5)}]
set outer_u [expr {$spine_u + $spine_w}]
set vdd_u [expr {$outer_u + 1.5}]
set vss_u [expr {$vdd_u + 3.0}]
set core_top [expr {$ct_top + 3.0}]

proc cap_u {w} {
    global axis_gap
    return [expr {$axis_gap / 2.0 + $w / 2.0}]
}

# core pair: q1 left on tp, q2 right on tn
hbt npn13g2_nx${q_nx} xq1 [expr {-$q_u - $q_half}] $q_y 0
hbt npn13g2_nx${q_nx} xq2 [expr {$q_u - $q_half}] $q_y 0

set q_e [expr {$q_half + 0.925}]
# emitters straight down into en
mrect metal3 [expr {$q_u - $q_e}] $en_y1 [expr {$q_u + $q_e}] [expr {$q_y + 0.6}]
mstack [expr {$q_u - $q_e + 0.2}] [expr {$q_y - 0.6}] [expr {$q_u + $q_e - 0.2}] [expr {$q_y + 0.55}] 2 3
rect metal3 [expr {-$q_u - $q_e}] $en_y1 [expr {$q_u + $q_e}] $en_y2

# substrate ring taps into vss
set tap_u [expr {$q_half + 2.9}]
mrect psc [expr {$q_u - $tap_u}] [expr {$q_y - 3.08}] [expr {$q_u + $tap_u}] [expr {$q_y - 2.68}]
mrect metal1 [expr {$q_u - $tap_u}] $en_y1 [expr {$q_u + $tap_u}] [expr {$q_y - 2.68}]

# bases: bus under the base contact, out past the ring on metal2
set b_outer [expr {$q_u + $ring + 0.6}]
mrect metal1 [expr {$q_u - $q_e - 0.05}] [expr {$q_y - 2.3}] [expr {$q_u + $q_e + 0.05}] [expr {$q_y - 1.02}]
mrect via1 [expr {$q_u - $q_e}] [expr {$q_y - 2.3}] [expr {$q_u + $q_e}] [expr {$q_y - 1.3}]
mrect metal2 [expr {$q_u - $q_e}] [expr {$q_y - 2.3}] [expr {$b_outer + 1.0}] [expr {$q_y - 1.3}]
set b_riser1 $b_outer
set b_riser2 [expr {$b_outer + 1.0}]

# collectors: strap up, then metal4 out to the spine
set c_top [expr {$q_y + 4.4}]
mrect metal1 [expr {$q_u - $q_e}] [expr {$q_y + 1.02}] [expr {$q_u + $q_e}] $c_top
mstack [expr {$q_u - $q_e}] [expr {$c_top - 1.0}] [expr {$q_u + $q_e}] $c_top 1 4
mrect metal4 [expr {$q_u - $q_e}] [expr {$c_top - 1.0}] [expr {$outer_u - 0.5}] [expr {$c_top + 2.0}]
mstack [expr {$spine_u + 0.5}] [expr {$c_top - 1.0}] [expr {$outer_u - 0.5}] [expr {$c_top + 2.0}] 4 7
mrect metal6 [expr {$spine_u + 0.1}] [expr {$c_top - 1.4}] [expr {$outer_u - 0.1}] [expr {$c_top + 2.4}]

# buffer emitter: rd on vss, re above it, esource between them
device rsil xrd 0 $rd_y w $re_w l $rd_l nx $re_m bar 0 guard 0
device rsil xre 0 $re_y w $re_w l $re_l nx $re_m bar 0 guard 0
set re_top [expr {$re_y + $re_head}]
set re_bot [expr {$re_y - $re_head}]
set rd_top [expr {$rd_y + $rd_head}]
set rd_bot [expr {$rd_y - $rd_head}]
rect metal2 [expr {-$re_half}] [expr {$re_top - 0.15}] $re_half [expr {$re_top + 0.15}]
rect metal1 [expr {-$re_half}] [expr {$rd_top - 0.15}] $re_half [expr {$re_bot + 0.15}]
rect metal1 [expr {-$re_half}] [expr {$rd_bot - 0.15}] $re_half [expr {$rd_bot + 0.15}]
rect metal1 [expr {-$re_half}] $en_y1 $re_half [expr {$rd_bot - 0.15}]
rect metal1 [expr {-$q_u - $tap_u}] $en_y1 [expr {$q_u + $tap_u}] $en_y2

# q3 turned over: collector down to bufc, base up to cn
hbt npn13g2_nx${q3_nx} xq3 $q3_half $q3_y 180
set q3_e [expr {$q3_half + 0.925}]
set e_half [snap [expr {0.4 * $q3_e}]]
rect metal3 [expr {-$e_half}] [expr {$re_top - 0.15}] $e_half [expr {$q3_y + 0.6}]
stack [expr {0.2 - $e_half}] [expr {$q3_y - 0.55}] [expr {$e_half - 0.2}] [expr {$q3_y + 0.6}] 2 3
stack [expr {0.2 - $e_half}] [expr {$re_top - 0.15}] [expr {$e_half - 0.2}] [expr {$re_top + 0.15}] 2 3

rect metal1 [expr {-$q3_e}] [expr {$q3_y - 2.4}] $q3_e [expr {$q3_y - 1.02}]
mstack [expr {$e_half + 1.0}] [expr {$q3_y - 2.4}] [expr {$q3_e - 0.2}] [expr {$q3_y - 1.3}] 1 4
rect metal4 [expr {-$q3_e + 0.2}] [expr {$q3_y - 2.4}] [expr {$q3_e - 0.2}] [expr {$q3_y - 1.3}]
rect metal4 -1.5 $en_y1 1.5 [expr {$q3_y - 2.4}]
port_label BUFC metal4 -1.5 $en_y1 1.5 [expr {$en_y1 + 1.0}] 7

mrect psc [expr {$q3_half + 2.7}] [expr {$q3_y - 3.0}] [expr {$q3_half + 3.1}] [expr {$q3_y + 2.6}]
mrect metal1 [expr {$q3_half + 2.65}] $en_y1 [expr {$q3_half + 3.15}] [expr {$q3_y + 2.65}]

set base_u1 [expr {$e_half + 0.5}]
set base_u2 [expr {$q3_e - 0.3}]
rect metal1 [expr {-$q3_e}] [expr {$q3_y + 1.02}] $q3_e [expr {$q3_y + 2.3}]
mstack $base_u1 [expr {$q3_y + 1.3}] $base_u2 [expr {$q3_y + 2.3}] 1 4
mrect metal3 $base_u1 [expr {$q3_y + 1.3}] $base_u2 [expr {$c2_m5 + 0.1}]
mrect metal4 $base_u1 [expr {$q3_y + 1.3}] $base_u2 [expr {$c2_m5 + 0.1}]

# base feed on the axis, vbuf leaves at the bottom on metal5
set cn_tab [expr {$rbuf_y + $rbuf_head - 1.0}]
rppd xrbuf $rbuf_w $rbuf_l 0 $rbuf_y
set rbuf_top [expr {$rbuf_y + $rbuf_l / 2.0 + 0.28}]
set rbuf_bot [expr {$rbuf_y - $rbuf_l / 2.0 - 0.28}]
stack -0.3 [expr {$rbuf_top - 0.12}] 0.3 [expr {$rbuf_top + 0.12}] 1 5
rect via1 -0.3 [expr {$rbuf_bot - 0.12}] 0.3 [expr {$rbuf_bot + 0.12}]
set vbuf_u1 [expr {$q3_e + 0.8}]
set vbuf_u2 [expr {$q3_e + 2.0}]
rect metal5 [expr {-$q3_e}] [expr {$rbuf_top - 0.8}] $q3_e [expr {$c2_m5 + 0.1}]
mstack [expr {$base_u1 + 0.2}] [expr {$rbuf_top - 0.8}] [expr {$base_u2 - 0.2}] [expr {$c2_m5 - 0.3}] 4 5
rect metal2 -0.4 [expr {$rbuf_bot - 0.15}] $vbuf_u2 [expr {$rbuf_bot + 0.15}]
stack $vbuf_u1 [expr {$rbuf_bot - 0.15}] $vbuf_u2 [expr {$rbuf_bot + 0.25}] 2 5
rect metal5 $vbuf_u1 $en_y1 $vbuf_u2 [expr {$rbuf_bot + 0.25}]
port_label VBUF metal5 $vbuf_u1 $en_y1 $vbuf_u2 [expr {$en_y1 + 1.0}] 6

# dividers and tank caps, mirrored: c2 at the bottom, cta and ctb at the top
device cap_cmim xc2a [expr {-[cap_u $c2_w]}] $c2_y w $c2_w l $c2_w
device cap_cmim xc2b [cap_u $c2_w] $c2_y w $c2_w l $c2_w
device cap_cmim xc1a [expr {-[cap_u $c1_w]}] $c1_y w $c1_w l $c1_w
device cap_cmim xc1b [cap_u $c1_w] $c1_y w $c1_w l $c1_w
device cap_cmim xcta [expr {-[cap_u $ct_w]}] $ct_y w $ct_w l $ct_w
device cap_cmim xctb [cap_u $ct_w] $ct_y w $ct_w l $ct_w

# cn: the two c2 bottom plates joined across the axis
rect metal5 -1.0 [expr {$c2_y - $c2_w / 2.0}] 1.0 [expr {$c2_y + $c2_w / 2.0}]

# a junction joins the top plate of the lower cap to the bottom plate of the upper one
proc junction {wl yl ltop wu ylow yhigh} {
    global axis_gap junction_u
    set u1 $junction_u
    set u2 [expr {$junction_u + 3.0}]
    mrect metal6 [cap_u $wl] [expr {$yl - 1.5}] $u2 [expr {$yl + 1.5}]
    mrect metal6 $u1 $ylow $u2 $yhigh
    global row_gap
    set ubot [expr {$ltop + $row_gap}]
    mrect metal5 [expr {$axis_gap / 2.0 + $wu + 0.3}] [expr {$ltop + 1.0}] [expr {$u2 + 2.2}] [expr {$ubot + 1.0}]
    mrect via5 [expr {$u1 + 0.4}] [expr {$ltop + 1.4}] [expr {$u2 - 0.4}] [expr {$ltop + 3.6}]
}

# b1 and b2: c2 top to c1 bottom
junction $c2_w $c2_y $c2_top $c1_w [expr {$c2_y - 1.5}] [expr {$c2_top + 4.0}]
# tn on the left and tp on the right: c1 top to ct bottom
junction $c1_w $c1_y $c1_top $ct_w [expr {$c1_y - 6.0}] [expr {$c1_top + 4.0}]

# base risers land on the b junction tabs
set b_land [expr {$c2_top + 1.2}]
mrect metal2 $b_riser1 [expr {$q_y - 2.3}] $b_riser2 [expr {$b_land + 3.6}]
mrect metal5 [expr {$junction_u + 3.0}] [expr {$c2_top + 1.0}] [expr {$b_riser2 + 0.2}] [expr {$c2_top + 6.0}]
mstack $b_riser1 [expr {$b_land + 0.4}] $b_riser2 [expr {$b_land + 3.6}] 2 5

# rb1 and rb2 from vdd beside the riser
set rb_head [expr {$rb_l / 2.0 + 0.28}]
set rb_u [expr {$b_riser2 + 2.5}]
set rb_y [expr {$c_top + 4.0 + $rb_head}]
rppd xrb1 $rb_w $rb_l [expr {-$rb_u}] $rb_y
rppd xrb2 $rb_w $rb_l $rb_u $rb_y
mrect via1 [expr {$rb_u - 0.3}] [expr {$rb_y - $rb_head - 0.12}] [expr {$rb_u + 0.3}] [expr {$rb_y - $rb_head + 0.12}]
mrect via1 [expr {$rb_u - 0.3}] [expr {$rb_y + $rb_head - 0.12}] [expr {$rb_u + 0.3}] [expr {$rb_y + $rb_head + 0.12}]
mrect metal2 $b_riser1 [expr {$rb_y - $rb_head - 0.15}] [expr {$rb_u + 0.43}] [expr {$rb_y - $rb_head + 0.15}]
mrect metal2 [expr {$rb_u - 0.43}] [expr {$rb_y + $rb_head - 0.15}] [expr {$vdd_u + 1.0}] [expr {$rb_y + $rb_head + 0.15}]
mstack $vdd_u [expr {$rb_y + $rb_head - 0.15}] [expr {$vdd_u + 1.0}] [expr {$rb_y + $rb_head + 0.25}] 2 3

# trims under the spines, bottom plate to vss
set cg_y [expr {$rb_y + $rb_head + 3.0 + $cg_w / 2.0 + 0.6}]
set cg_u [expr {$spine_u + $spine_w / 2.0}]
device cap_cmim xcgp [expr {-$cg_u}] $cg_y w $cg_w l $cg_w
device cap_cmim xcgn $cg_u $cg_y w $cg_w l $cg_w
set cg_bot [expr {$cg_y - $cg_w / 2.0 - 0.6}]
mrect metal5 [expr {$cg_u - 1.5}] [expr {$cg_bot - 2.0}] [expr {$cg_u + 1.5}] $cg_bot
mstack [expr {$cg_u - 1.5}] [expr {$cg_bot - 2.0}] [expr {$cg_u + 1.5}] [expr {$cg_bot - 1.0}] 1 5
mrect metal1 [expr {$cg_u - 1.5}] [expr {$cg_bot - 2.0}] [expr {$vss_u + 1.0}] [expr {$cg_bot - 1.0}]
mrect metal1 [expr {$q_u + $tap_u - 0.1}] $en_y1 [expr {$vss_u + 1.0}] $en_y2
set cg_top [expr {$cg_y + $cg_w / 2.0 + 0.6}]
mrect metal6 [expr {$cg_u - 1.5}] $cg_y [expr {$cg_u + 1.5}] [expr {$cg_top + 3.5}]

# emitter bypass beside the core: top plate on esource, bottom plate tapped into the vss bar
set ce_x [expr {$vss_u + 3.0 + 0.6 + $ce_w / 2.0}]
set ce_y [expr {$en_y1 + 0.6 + $ce_w / 2.0}]
set ce_left [expr {$ce_x - $ce_w / 2.0 - 0.6}]
device cap_cmim xce $ce_x $ce_y w $ce_w l $ce_w wmax $ce_w lmax $ce_w
set es_y [expr {($rd_top + $re_bot) / 2.0}]
rect metal2 [expr {-$re_half}] [expr {$rd_top - 0.15}] $re_half [expr {$re_bot + 0.15}]
stack 2.5 [expr {$rd_top + 0.25}] [expr {$re_half - 0.2}] [expr {$re_bot - 0.25}] 2 4
rect metal4 2.5 [expr {$es_y - 1.5}] [expr {$ce_left - 0.8}] [expr {$es_y + 1.5}]
stack [expr {$ce_left - 2.4}] [expr {$es_y - 1.3}] [expr {$ce_left - 0.8}] [expr {$es_y + 1.3}] 4 6
rect metal6 [expr {$ce_left - 2.8}] [expr {$es_y - 1.7}] $ce_x [expr {$es_y + 1.7}]
rect metal5 [expr {$ce_left - 2.0}] $en_y1 [expr {$ce_left + 0.2}] [expr {$en_y1 + 8.0}]
stack [expr {$ce_left - 1.5}] [expr {$en_y1 + 0.2}] [expr {$ce_left - 0.6}] [expr {$en_y1 + 7.8}] 1 5
rect metal1 $vss_u $en_y1 [expr {$ce_left - 0.4}] $en_y2

# tuning cells above the core, with wiring channels under each
set fine_y0 [expr {$core_top + 8.0}]
set fine_y1 [expr {$fine_y0 + [lindex $fine_box 3]}]
set wide_y0 [expr {$fine_y1 + 10.0}]
set wide_y1 [expr {$wide_y0 + [lindex $wide_box 3]}]
set top_y [expr {$wide_y1 + 4.0}]
getcell varactor_wide child 0 0 parent 0um [snap $wide_y0]um
identify xwide
getcell varactor_fine child 0 0 parent 0um [snap $fine_y0]um
identify xfine
select clear

# vdd: the centre-tap line comes down the axis to a metal3 bus under the wide pair
set vdd_bus [expr {$fine_y1 + 6.0}]
rect metal7 -1.5 [expr {$vdd_bus - 0.5}] 1.5 $top_y
stack -2.5 [expr {$vdd_bus - 0.5}] 2.5 [expr {$vdd_bus + 2.5}] 3 7
rect metal6 -2.9 [expr {$vdd_bus - 0.9}] 2.9 [expr {$vdd_bus + 2.9}]
rect metal3 [expr {-$vdd_u - 1.0}] $vdd_bus [expr {$vdd_u + 1.0}] [expr {$vdd_bus + 2.0}]
mrect metal3 $vdd_u $rb_y [expr {$vdd_u + 1.0}] [expr {$vdd_bus + 2.0}]

# vss: metal1 up both sides to a bus under the fine pair
set vss_bus [expr {$core_top + 2.0}]
mrect metal1 $vss_u $en_y1 [expr {$vss_u + 1.0}] [expr {$vss_bus + 2.0}]
rect metal1 [expr {-$vss_u - 1.0}] $vss_bus [expr {$vss_u + 1.0}] [expr {$vss_bus + 2.0}]

# tank lines on topmetal2: spines down to the collectors, plates over the pairs' coupling caps
proc port_box {cell port y0} {
    global ${cell}_ports
    lassign [dict get [set ${cell}_ports] $port] x1 y1 x2 y2
    return [list $x1 [expr {$y1 + $y0}] $x2 [expr {$y2 + $y0}]]
}
set tm2_clear 6.6
lassign [port_box varactor_fine TN $fine_y0] fx1 fy1 fx2 fy2
lassign [port_box varactor_wide TN $wide_y0] wx1 wy1 wx2 wy2
set fine_in [expr {max($fx1 + 0.3, $tm2_clear)}]
set wide_in [expr {max($wx1 + 0.3, $tm2_clear)}]
set riser_u [expr {$wx2 - 0.3 - $spine_w}]
mrect metal7 $spine_u [expr {$c_top - 1.4}] $outer_u [expr {$fy2 - 0.3}]
mrect metal7 $fine_in [expr {$fy1 + 0.3}] $outer_u [expr {$fy2 - 0.3}]
mrect metal7 $riser_u [expr {$fy1 + 0.3}] [expr {$wx2 - 0.3}] $top_y
mrect metal7 $wide_in [expr {$wy1 + 0.3}] [expr {$wx2 - 0.3}] [expr {$wy2 - 0.3}]
mstack [expr {$fine_in + 0.2}] [expr {$fy1 + 0.5}] [expr {$fx2 - 0.5}] [expr {$fy2 - 0.5}] 6 7
mstack [expr {$wide_in + 0.2}] [expr {$wy1 + 0.5}] [expr {$wx2 - 0.5}] [expr {$wy2 - 0.5}] 6 7

# pair supplies and controls: fine pads over channel 1, wide pads over channel 2
proc pad_drop {cell port y0 level y_to} {
    lassign [port_box $cell $port $y0] x1 y1 x2 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    rect metal2 $x1 [expr {min($y_to, $ym)}] $x2 [expr {max($y_to + 1.0, $ym)}]
    if {$level == 1} {
        stack $x1 [expr {$y_to + 0.2}] $x2 [expr {$y_to + 0.8}] 1 2
    } else {
        stack $x1 [expr {$y_to + 0.2}] $x2 [expr {$y_to + 0.8}] 2 $level
    }
    return [list $x1 $x2]
}

set vdd_bus1 [expr {$core_top + 4.6}]
set vtune_y [expr {$core_top + 6.6}]
rect metal3 [expr {-$vdd_u - 1.0}] $vdd_bus1 [expr {$vdd_u + 1.0}] [expr {$vdd_bus1 + 1.6}]
pad_drop varactor_fine VDD $fine_y0 3 [expr {$vdd_bus1 + 0.3}]
pad_drop varactor_fine VSS $fine_y0 1 $vss_bus
pad_drop varactor_fine VC $fine_y0 4 $vtune_y

set vss_bus2 [expr {$fine_y1 + 2.0}]
set vwide_y [expr {$fine_y1 + 3.9}]
mrect metal1 $vss_u $vss_bus [expr {$vss_u + 1.0}] [expr {$vss_bus2 + 1.6}]
rect metal1 [expr {-$vss_u - 1.0}] $vss_bus2 [expr {$vss_u + 1.0}] [expr {$vss_bus2 + 1.6}]
pad_drop varactor_wide VDD $wide_y0 3 [expr {$vdd_bus + 0.5}]
pad_drop varactor_wide VSS $wide_y0 1 $vss_bus2
pad_drop varactor_wide VC $wide_y0 4 $vwide_y

# range switch off the axis beside the fine pair, pads on its left edge
set switch_x [expr {$vss_u + 6.0}]
set switch_y $fine_y0
getcell range_switch child 0 0 parent [snap $switch_x]um [snap $switch_y]um
identify xswitch
select clear
proc switch_pad {port} {
    global switch_x switch_y
    lassign [port_box range_switch $port $switch_y] x1 y1 x2 y2
    return [list [expr {$x1 + $switch_x}] $y1 [expr {$x2 + $switch_x}] $y2]
}
set tune_riser [expr {$vss_u + 2.0}]
set wide_riser [expr {$vss_u + 3.2}]
set range_riser [expr {$vss_u + 4.4}]

lassign [switch_pad VSS] x1 y1 x2 y2
rect metal2 [expr {$vss_u + 0.2}] $y1 $x2 $y2
rect via1 [expr {$vss_u + 0.2}] $y1 [expr {$vss_u + 0.8}] $y2

lassign [switch_pad VDD] x1 y1 x2 y2
rect metal2 [expr {$vdd_u + 0.2}] $y1 $x2 $y2
rect via2 [expr {$vdd_u + 0.2}] $y1 [expr {$vdd_u + 0.8}] $y2

lassign [switch_pad VTUNE] x1 y1 x2 y2
rect metal4 -0.5 $vtune_y [expr {$tune_riser + 0.8}] [expr {$vtune_y + 1.0}]
rect metal4 $tune_riser $vtune_y [expr {$tune_riser + 0.8}] $y2
rect metal2 $tune_riser $y1 $x2 $y2
stack $tune_riser $y1 [expr {$tune_riser + 0.8}] $y2 2 4

lassign [switch_pad VWIDE] x1 y1 x2 y2
rect metal4 -0.5 $vwide_y [expr {$wide_riser + 0.8}] [expr {$vwide_y + 1.0}]
rect metal4 $wide_riser $y1 [expr {$wide_riser + 0.8}] [expr {$vwide_y + 1.0}]
rect metal2 $wide_riser $y1 $x2 $y2
stack $wide_riser $y1 [expr {$wide_riser + 0.8}] $y2 2 4

lassign [switch_pad RANGE] x1 y1 x2 y2
rect metal2 $range_riser $y1 $x2 $y2
rect via2 $range_riser $y1 [expr {$range_riser + 0.6}] $y2
set range_port [list $range_riser [expr {$y2 - 4.0}] [expr {$range_riser + 0.6}] $y2]

# spine taps: trims and ct top plates
mstack [expr {$cg_u - 1.1}] [expr {$cg_top + 0.9}] [expr {$cg_u + 1.1}] [expr {$cg_top + 3.1}] 6 7
mrect metal6 [cap_u $ct_w] [expr {$ct_y - 1.5}] [expr {$outer_u - 0.3}] [expr {$ct_y + 1.5}]
mstack [expr {$outer_u - 2.6}] [expr {$ct_y - 1.2}] [expr {$outer_u - 0.5}] [expr {$ct_y + 1.2}] 6 7

# cross-coupling strips over the c1 row: tn lands on the left junction, tp on the right
set tn_strip [expr {$c1_y + 1.0}]
set tp_strip [expr {$c1_y - 1.0 - $cross_w}]
rect metal7 [expr {-$junction_u - 3.0}] $tn_strip $outer_u [expr {$tn_strip + $cross_w}]
rect metal7 [expr {-$outer_u}] $tp_strip [expr {$junction_u + 3.0}] [expr {$tp_strip + $cross_w}]
stack [expr {-$junction_u - 2.6}] [expr {$tn_strip + 0.3}] [expr {-$junction_u - 0.4}] [expr {$tn_strip + $cross_w - 0.3}] 6 7
stack [expr {$junction_u + 0.4}] [expr {$tp_strip + 0.3}] [expr {$junction_u + 2.6}] [expr {$tp_strip + $cross_w - 0.3}] 6 7

# ports
port_label TP metal7 [expr {-$wx2 + 0.3}] [expr {$top_y - 2.0}] [expr {-$riser_u}] $top_y 1
port_label TN metal7 $riser_u [expr {$top_y - 2.0}] [expr {$wx2 - 0.3}] $top_y 2
port_label VTUNE metal4 $tune_riser $vtune_y [expr {$tune_riser + 0.8}] [expr {$vtune_y + 1.0}] 4
port_label RANGE metal3 {*}$range_port 5
port_label EN metal3 [expr {-$q_u}] $en_y1 [expr {-$q_u + 4.0}] $en_y2 3
port_label VSS metal1 [expr {-$vss_u - 1.0}] $en_y1 [expr {-$vss_u}] [expr {$en_y1 + 4.0}] 9
port_label VDD metal7 -1.5 [expr {$top_y - 8.0}] 1.5 $top_y 8

select top cell
puts "stork_core bbox [box values]"
save stork_core
gds write stork_core.gds
quit -noprompt
