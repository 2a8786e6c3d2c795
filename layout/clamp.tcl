# ---------------------------------------------------------------------------
# clamp.tcl   bit-line clamp layout, kit device generators
# ---------------------------------------------------------------------------

# ----- Device sizes --------------------------------------------------------
set tail_w      1.0  ;# XMt, five fingers, and XMk, one finger
set tail_l      1.0
set tail_nf     5
set pair_w      2.0  ;# XM1 and XM2, per finger, and the two dummies
set pair_l      0.35
set pair_nf     4
set mirror_w    0.6  ;# XM3 to XM6
set mirror_l    0.8
set casc_w      2.5  ;# XM5c and XM6c
set casc_l      0.13
set bias_a_w    1.0  ;# XMka
set bias_a_l    0.13
set bias_b_w    0.24 ;# XMkb
set bias_b_l    0.8
set top_w       0.8  ;# XM7 and XM8
set top_l       0.5
set out_w       2.5  ;# XMc, per finger
set out_l       0.13
set out_nf      4
set bleed_w     1.0  ;# XMb, per finger
set bleed_l     2.0
set bleed_rows  6    ;# two fingers a row
set cap_side    6.0  ;# XCc
set rz_w        0.5  ;# XRz
set rz_l        43.0
set rz_fingers  9

# ----- Kit geometry --------------------------------------------------------
set rules       $sg13g2::ruleset
set finger_gap  [expr {2 * [dict get $rules gate_to_diffcont]}]
set pad_offset  [dict get $rules gate_to_polycont]

# LVS reads a snake's length from the GDS as its fingers, 0.48 um for each
# bend and 0.2 um at each end. The finger is rounded to 10 nm, because a
# half finger off the 5 nm grid makes Magic misread the length.
set rz_bend     0.48
set rz_ends     0.4
set rz_finger   [expr {round(($rz_l - ($rz_fingers - 1) * $rz_bend - $rz_ends) / $rz_fingers * 100) / 100.0}]

# ----- Helpers -------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

proc on_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc wire {layer x1 y1 x2 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc centre_box {x y size} {
    set half [expr {$size / 2.0}]
    box values [on_grid [expr {$x - $half}]]um [on_grid [expr {$y - $half}]]um \
        [on_grid [expr {$x + $half}]]um [on_grid [expr {$y + $half}]]um
}

# Vias from metal level bottom to level top with the kit's enclosures. A
# metal passed through gets a pad of its minimum area, and dir sets which
# sides of the first cut carry the endcaps.
proc via {x y bottom top {dir vert}} {
    set saved [units]
    units internal
    for {set level $bottom} {$level < $top} {incr level} {
        centre_box $x $y 0.2
        if {$level == 1} {
            sg13g2::via1_draw $dir
        } else {
            sg13g2::via${level}_draw
        }
    }
    units {*}$saved
    for {set level [expr {$bottom + 1}]} {$level < $top} {incr level} {
        centre_box $x $y 0.39
        paint m$level
    }
}

# Generated once, under a name of the clamp's own, and centred at cx cy
proc mos {name type cx cy w l nf args} {
    set cell [device $type $w $l $nf both {*}$args]
    cellname rename $cell clamp_$name
    place clamp_$name $cx $cy
}

proc strip {cx nf l j} {
    global finger_gap
    return [on_grid [expr {$cx + ($j - $nf / 2.0) * ($l + $finger_gap)}]]
}

proc gate {cx nf l i} {
    global finger_gap
    return [on_grid [expr {$cx + ($i + 0.5 - $nf / 2.0) * ($l + $finger_gap)}]]
}

proc pad_y {cy w side} {
    global pad_offset
    return [on_grid [expr {$cy + $side * ($w / 2.0 + $pad_offset)}]]
}

# Generator outlines, wells included for PMOS
proc mos_width {nf l {well 0}} {
    global finger_gap
    return [expr {$nf * ($l + $finger_gap) + 0.3 + ($well ? 0.62 : 0)}]
}

proc mos_height {w} {
    global pad_offset
    return [expr {$w + 2 * ($pad_offset + 0.15)}]
}

# Metal1 over an unused gate pad, grown outward to the minimum area
proc pad_fill {x y l side} {
    set half [expr {max($l - 0.04, 0.3) / 2.0}]
    set inner [expr {$y - $side * 0.08}]
    rect m1 [expr {$x - $half}] [expr {min($inner, $inner + $side * 0.32)}] \
        [expr {$x + $half}] [expr {max($inner, $inner + $side * 0.32)}]
}

# Metal1 bar over the gate pads of fingers first to last
proc gate_bar {cx cy nf w l first last side} {
    set half [expr {max($l - 0.04, 0.26) / 2.0}]
    set y [pad_y $cy $w $side]
    rect m1 [expr {[gate $cx $nf $l $first] - $half}] [expr {$y - 0.08}] \
        [expr {[gate $cx $nf $l $last] + $half}] [expr {$y + 0.08}]
    return $y
}

# ----- Cell ----------------------------------------------------------------
drc off
cellname rename (UNNAMED) clamp
load clamp

# ----- Floorplan -----------------------------------------------------------
# The west edge holds XCc over XRz, the east edge (the channel's centre
# line) holds XMc over XMb, and the OTA sits between them, PMOS above NMOS.
set tail_fingers [expr {$tail_nf + 1}]
set pair_fingers [expr {2 * $pair_nf + 2}]   ;# a dummy at each end
set rz_x        0.3
set rz_y        0.95
set y_vss       0.5

box values ${rz_x}um ${rz_y}um ${rz_x}um ${rz_y}um
magic::gencell sg13g2::rppd rz w $rz_w l $rz_finger nx $rz_fingers snake 1 bar 0 guard 0 \
    vias 0 doports 0
select cell rz
cellname rename [instance list celldef] clamp_rz
set rz_box [box values]

set cc_y [expr {[lindex $rz_box 3] + 0.26}]
box values ${rz_x}um ${cc_y}um ${rz_x}um ${cc_y}um
magic::gencell sg13g2::cap_cmim cc w $cap_side l $cap_side doports 0
select cell cc
cellname rename [instance list celldef] clamp_cc
set cc_box [box values]

set x_g_cap     [expr {[lindex $cc_box 2] + 1.3}]
set x_ota_west  [expr {max([lindex $rz_box 2] + 0.86, [lindex $cc_box 2] + 2.0)}]
set x_g_riser   [expr {$x_ota_west - 0.1}]
set xm          [expr {$x_ota_west + 0.2 + [mos_width $tail_fingers $tail_l 1] / 2.0}]
set x_top       [expr {$xm + max([mos_width $pair_fingers $pair_l 1] / 2.0 + 0.28 + [mos_width 2 $top_l 1] / 2.0,
                                  $tail_fingers / 2.0 * ($tail_l + $finger_gap) + 0.46)}]
set x_ota_east  [expr {$x_top + [mos_width 2 $top_l 1] / 2.0 + 0.11}]
set x_side      [expr {([mos_width 1 $bias_b_l] + [mos_width 2 $mirror_l]) / 2.0 + 0.43}]
set x_left      [expr {$xm - $x_side}]
set x_right     [expr {$xm + $x_side}]
set xe          [expr {$x_ota_east + 0.55 + [mos_width 2 $bleed_l] / 2.0}]
set x_east      [expr {$xe + [mos_width 2 $bleed_l] / 2.0 + 0.74}]

set y_n1        [expr {$y_vss + 0.83 + [mos_height $mirror_w] / 2.0}]
set y_n2        [expr {$y_n1 + 0.41 + ([mos_height $mirror_w] + [mos_height $casc_w]) / 2.0}]
set y_p2        [expr {$y_n2 + 0.91 + ([mos_height $casc_w] + [mos_height $pair_w]) / 2.0}]
set y_p1        [expr {$y_p2 + 0.41 + ([mos_height $pair_w] + [mos_height $tail_w]) / 2.0}]
set y_vdd       [expr {$y_p1 + 0.78 + [mos_height $tail_w] / 2.0}]
set bleed_pitch [expr {$bleed_w + 2 * $pad_offset}]
set bleed_h     [expr {$bleed_rows * $bleed_pitch + 0.3}]
set y_bleed     [expr {$y_vss + 0.73 + $bleed_h / 2.0}]
set y_out       [expr {$y_bleed + 0.35 + ($bleed_h + [mos_height $out_w]) / 2.0}]

# ----- Devices -------------------------------------------------------------
# XMk is one more finger at the west end of the XMt row
mos tail sg13_lv_pmos $xm $y_p1 $tail_w $tail_l $tail_fingers
mos pair sg13_lv_pmos $xm $y_p2 $pair_w $pair_l $pair_fingers
mos top  sg13_lv_pmos $x_top $y_p2 $top_w $top_l 2

mos mirror_d1 sg13_lv_nmos $x_left  $y_n1 $mirror_w $mirror_l 2
mos mirror_d2 sg13_lv_nmos $x_right $y_n1 $mirror_w $mirror_l 2
mos bias_b    sg13_lv_nmos $xm      $y_n1 $bias_b_w $bias_b_l 1

set x_g5  [strip $x_left 2 $mirror_l 0]
set x_d65 [strip $x_right 2 $mirror_l 2]
set casc_half [expr {($casc_l + $finger_gap) / 2.0}]
mos casc_g  sg13_lv_nmos [expr {$x_g5 - $casc_half}]  $y_n2 $casc_w $casc_l 1
mos casc_d6 sg13_lv_nmos [expr {$x_d65 + $casc_half}] $y_n2 $casc_w $casc_l 1
set y_bias_a [expr {$y_n2 + ($casc_w - $bias_a_w) / 2.0}]
mos bias_a  sg13_lv_nmos $xm $y_bias_a $bias_a_w $bias_a_l 1

mos bleed   sg13_lv_nmos $xe $y_bleed $bleed_w $bleed_l 2 m $bleed_rows poverlap 1
mos cascode sg13_lv_nmos $xe $y_out $out_w $out_l $out_nf
select clear

# ----- Rails and taps ------------------------------------------------------
rect m1 0 [expr {$y_vss - 0.3}] $x_east [expr {$y_vss + 0.3}]
rect m2 0 [expr {$y_vss - 0.3}] $x_east [expr {$y_vss + 0.3}]
box values [on_grid [expr {$x_ota_west + 0.1}]]um [expr {$y_vss - 0.08}]um \
    [on_grid [expr {$x_east - 0.2}]]um [expr {$y_vss + 0.08}]um
sg13g2::subconn_draw
for {set x 1.0} {$x < $x_east} {set x [expr {$x + 1.0}]} {
    via $x $y_vss 1 2 horz
}

# The well reaches 1 um below the pair's diffusion, clear of its edge
rect nwell $x_ota_west [expr {$y_p2 - $pair_w / 2.0 - 1.0}] $x_ota_east [expr {$y_vdd + 0.55}]
rect m1 $x_ota_west [expr {$y_vdd - 0.3}] $x_ota_east [expr {$y_vdd + 0.3}]
rect m2 $x_ota_west [expr {$y_vdd - 0.3}] $x_ota_east [expr {$y_vdd + 0.3}]
rect nsd [expr {$x_ota_west + 0.25}] [expr {$y_vdd - 0.15}] [expr {$x_ota_east - 0.3}] [expr {$y_vdd + 0.15}]
rect nsc [expr {$x_ota_west + 0.32}] [expr {$y_vdd - 0.08}] [expr {$x_ota_east - 0.37}] [expr {$y_vdd + 0.08}]
for {set x [expr {$x_ota_west + 0.5}]} {$x < $x_ota_east - 0.1} {set x [expr {$x + 1.0}]} {
    via $x $y_vdd 1 2 horz
}

# ----- Tail and bias PMOS row ----------------------------------------------
set x_vk [strip $xm $tail_fingers $tail_l 0]
via $x_vk $y_p1 1 3
set y_tail_bus [expr {$y_p1 - 0.25}]
for {set j 1} {$j <= $tail_fingers} {incr j} {
    set x [strip $xm $tail_fingers $tail_l $j]
    if {$j % 2} {
        via $x [expr {$y_p1 + $tail_w / 2.0 - 0.22}] 1 2
        wire m2 $x [expr {$y_p1 + $tail_w / 2.0 - 0.22}] $x $y_vdd
    } else {
        via $x $y_tail_bus 1 2
    }
}
set j_last [expr {$tail_fingers - $tail_fingers % 2}]
wire m2 [strip $xm $tail_fingers $tail_l 2] $y_tail_bus [strip $xm $tail_fingers $tail_l $j_last] $y_tail_bus
set y_vbp [gate_bar $xm $y_p1 $tail_fingers $tail_w $tail_l 0 [expr {$tail_fingers - 1}] 1]
rect m1 [expr {$x_ota_west + 0.3}] [expr {$y_vbp - 0.08}] [gate $xm $tail_fingers $tail_l 0] [expr {$y_vbp + 0.08}]

# ----- Input pair, AABBBBAA -----------------------------------------------
# Strips run DUMMY TAIL D1 TAIL D2 TAIL D2 TAIL D1 TAIL DUMMY, so every drain
# strip lies between two fingers of its own device and both drains have the
# same junction. XM1 (A) takes fingers 1, 2, 7 and 8, XM2 (B) fingers 3 to
# 6, and fingers 0 and 9 are dummies with gate and both strips on TAIL.
set last [expr {$pair_fingers - 1}]
set y_d1 [expr {$y_p2 + 0.55}]
set y_d2 [expr {$y_p2 - 0.55}]
for {set j 0} {$j <= $pair_fingers} {incr j} {
    set x [strip $xm $pair_fingers $pair_l $j]
    if {$j % 2 || $j == 0 || $j == $pair_fingers} {
        via $x $y_p2 1 2
    } elseif {$j == 2 || $j == $pair_fingers - 2} {
        via $x $y_d1 1 2
    } else {
        via $x $y_d2 1 2
    }
}

# Both drain tracks span the same strips, so D1 and D2 see the same wire
set x_track_west [strip $xm $pair_fingers $pair_l 2]
set x_track_east [strip $xm $pair_fingers $pair_l [expr {$pair_fingers - 2}]]
wire m2 $x_track_west $y_d1 $x_track_east $y_d1
wire m2 $x_track_west $y_d2 $x_track_east $y_d2
wire m2 [strip $xm $pair_fingers $pair_l 0] $y_p2 [strip $xm $pair_fingers $pair_l $pair_fingers] $y_p2

set y_gates [gate_bar $xm $y_p2 $pair_fingers $pair_w $pair_l 1 2 -1]
gate_bar $xm $y_p2 $pair_fingers $pair_w $pair_l 3 [expr {$last - 3}] -1
gate_bar $xm $y_p2 $pair_fingers $pair_w $pair_l [expr {$last - 2}] [expr {$last - 1}] -1
set vref_vias [list [strip $xm $pair_fingers $pair_l 2] [strip $xm $pair_fingers $pair_l [expr {$pair_fingers - 2}]]]
set s_vias [list [strip $xm $pair_fingers $pair_l 4] [strip $xm $pair_fingers $pair_l [expr {$pair_fingers - 4}]]]
foreach x $vref_vias {
    via $x $y_gates 1 2 horz
}
for {set i 0} {$i < $pair_fingers} {incr i} {
    pad_fill [gate $xm $pair_fingers $pair_l $i] [pad_y $y_p2 $pair_w 1] $pair_l 1
}
wire m2 [expr {$x_ota_west - 0.3}] $y_gates [lindex $vref_vias end] $y_gates
set y_s [expr {$y_gates - 0.55}]
foreach x $s_vias {
    wire m1 $x $y_gates $x $y_s
    via $x $y_s 1 2
}

# Each dummy's gate pad joins its outer strip in Metal1
set half_pad [expr {($pair_l - 0.04) / 2.0}]
set y_strip_low [expr {$y_p2 - $pair_w / 2.0 + 0.2}]
foreach {i j side} [list 0 0 1 $last $pair_fingers -1] {
    set x_gate  [gate $xm $pair_fingers $pair_l $i]
    set x_strip [strip $xm $pair_fingers $pair_l $j]
    rect m1 [expr {$x_strip - $side * 0.13}] [expr {$y_gates - 0.08}] [expr {$x_gate + $side * $half_pad}] [expr {$y_gates + 0.08}]
    rect m1 [expr {$x_strip - 0.13}] [expr {$y_gates - 0.08}] [expr {$x_strip + 0.13}] $y_strip_low
}

set x_s_riser [expr {$x_ota_east + 0.15}]
wire m2 [lindex $s_vias 0] $y_s $x_s_riser $y_s
via $x_s_riser $y_s 2 3
wire m3 $x_s_riser $y_s $x_east $y_s

set x_tail [expr {[strip $xm $pair_fingers $pair_l [expr {$pair_fingers / 2 + 1}]] + 0.27}]
via $x_tail $y_p2 2 3
via $x_tail $y_tail_bus 2 3
wire m3 $x_tail $y_p2 $x_tail $y_tail_bus

# ----- PMOS output mirror --------------------------------------------------
set x_d6_top [strip $x_top 2 $top_l 0]
set x_vdd_top [strip $x_top 2 $top_l 1]
set x_g_top  [strip $x_top 2 $top_l 2]
set y_d6 [gate_bar $x_top $y_p2 2 $top_w $top_l 0 1 1]
gate_bar $x_top $y_p2 2 $top_w $top_l 0 1 -1
rect m1 [expr {$x_d6_top - 0.13}] $y_p2 [gate $x_top 2 $top_l 0] [expr {$y_d6 + 0.08}]
via $x_vdd_top $y_p2 1 2
wire m2 $x_vdd_top $y_p2 $x_vdd_top $y_vdd
via $x_d6_top $y_p2 1 3
via $x_g_top $y_p2 1 3

# ----- NMOS mirrors and bias stack -----------------------------------------
set x_d1 [strip $x_left 2 $mirror_l 2]
set x_d2 [strip $x_right 2 $mirror_l 0]
set y_mirror [gate_bar $x_left $y_n1 2 $mirror_w $mirror_l 0 1 1]
rect m1 [gate $x_left 2 $mirror_l 1] [expr {$y_mirror - 0.08}] [expr {$x_d1 + 0.13}] [expr {$y_mirror + 0.08}]
rect m1 [expr {$x_d1 - 0.13}] $y_n1 [expr {$x_d1 + 0.13}] [expr {$y_mirror + 0.08}]
gate_bar $x_right $y_n1 2 $mirror_w $mirror_l 0 1 1
rect m1 [expr {$x_d2 - 0.13}] [expr {$y_mirror - 0.08}] [gate $x_right 2 $mirror_l 0] [expr {$y_mirror + 0.08}]
rect m1 [expr {$x_d2 - 0.13}] $y_n1 [expr {$x_d2 + 0.13}] [expr {$y_mirror + 0.08}]
foreach {x y} [list $x_d1 $y_d1 $x_d2 $y_d2] {
    via $x $y_mirror 1 3 horz
    via $x $y 2 3
    wire m3 $x $y_mirror $x $y
}
foreach x [list [strip $x_left 2 $mirror_l 1] [strip $x_right 2 $mirror_l 1]] {
    via $x $y_n1 1 2
    wire m2 $x $y_n1 $x $y_vss
}
foreach x [list $x_g5 $x_d65] {
    via $x $y_n1 1 2
    via $x $y_n2 1 2
    wire m2 $x $y_n1 $x $y_n2
}

# XMkb is too narrow for a via beside its gate pads, so its drain strip
# joins both pads and its source runs east on Metal1 to the rail.
set x_km_low [strip $xm 1 $bias_b_l 0]
set y_km [pad_y $y_n1 $bias_b_w 1]
rect m1 [expr {$x_km_low - 0.13}] [expr {2 * $y_n1 - $y_km - 0.08}] [expr {$xm - $bias_b_l / 2.0 + 0.1}] [expr {$y_km + 0.08}]
via $x_km_low $y_n1 1 2
set x_kb_vss [strip $xm 1 $bias_b_l 1]
rect m1 [expr {$x_kb_vss - 0.13}] [expr {$y_n1 - 0.08}] [expr {$x_kb_vss + 0.39}] [expr {$y_n1 + 0.08}]
rect m1 [expr {$x_kb_vss + 0.19}] $y_vss [expr {$x_kb_vss + 0.39}] [expr {$y_n1 + 0.08}]
set x_km_high [strip $xm 1 $bias_a_l 1]
set y_km_jog [expr {$y_mirror + 0.48}]
via $x_km_high $y_bias_a 1 2
wire m2 $x_km_high $y_bias_a $x_km_high $y_km_jog
wire m2 $x_km_high $y_km_jog $x_km_low $y_km_jog
wire m2 $x_km_low $y_km_jog $x_km_low $y_n1

# ----- Cascode gates, VK ---------------------------------------------------
set y_vk [pad_y $y_n2 $casc_w 1]
rect m1 [expr {$x_vk - 0.105}] [expr {$y_vk - 0.08}] [expr {$x_d65 + 2 * $casc_half + 0.13}] [expr {$y_vk + 0.08}]
foreach x [list [expr {$x_g5 - $casc_half}] [expr {$x_d65 + $casc_half}]] {
    pad_fill $x [pad_y $y_n2 $casc_w -1] $casc_l -1
}
pad_fill $xm [pad_y $y_bias_a $bias_a_w -1] $bias_a_l -1
set x_vk_diode [strip $xm 1 $bias_a_l 0]
rect m1 [expr {$x_vk_diode - 0.13}] $y_bias_a [expr {$x_vk_diode + 0.13}] $y_vk
set y_vk_via [expr {$y_vk + 0.38}]
rect m1 [expr {$x_vk - 0.105}] $y_vk [expr {$x_vk + 0.105}] [expr {$y_vk_via + 0.145}]
via $x_vk $y_vk_via 1 3
wire m3 $x_vk $y_vk_via $x_vk $y_p1

set x_g_casc [expr {$x_g5 - 2 * $casc_half}]
via $x_g_casc $y_n2 1 2
wire m2 $x_g_casc $y_n2 $x_g_riser $y_n2
set x_d6_casc [expr {$x_d65 + 2 * $casc_half}]
set y_d6_casc [expr {$y_n2 + 0.8}]
via $x_d6_casc $y_d6_casc 1 3
set y_d6_jog [expr {$y_p2 - 1.0}]
wire m3 $x_d6_casc $y_d6_casc $x_d6_casc $y_d6_jog 0.29
wire m3 $x_d6_casc $y_d6_jog $x_d6_top $y_d6_jog 0.29
wire m3 $x_d6_top $y_d6_jog $x_d6_top $y_p2 0.29

# ----- Cascode XMc and bleed XMb -------------------------------------------
set bleed_pitch [expr {$bleed_w + 2 * $pad_offset}]
set x_vss_west [strip $xe 2 $bleed_l 0]
set x_vss_east [strip $xe 2 $bleed_l 2]
set x_vbn [expr {$x_vss_east + 0.49}]
set y_first [expr {$y_bleed - ($bleed_rows - 1) / 2.0 * $bleed_pitch}]
for {set k 0} {$k < $bleed_rows} {incr k} {
    set y [expr {$y_first + $k * $bleed_pitch}]
    foreach x [list $x_vss_west $xe $x_vss_east] {
        via $x $y 1 2
    }
}
set y_last [expr {$y_first + ($bleed_rows - 1) * $bleed_pitch}]
for {set k 0} {$k <= $bleed_rows} {incr k} {
    set y [expr {$y_first + ($k - 0.5) * $bleed_pitch}]
    rect m1 [expr {[gate $xe 2 $bleed_l 0] - $bleed_l / 2.0 + 0.02}] [expr {$y - 0.08}] $x_vbn [expr {$y + 0.08}]
}
wire m1 $x_vbn [expr {$y_first - $bleed_pitch / 2.0}] $x_vbn [expr {$y_last + $bleed_pitch / 2.0}]
foreach x [list $x_vss_west $x_vss_east] {
    wire m2 $x $y_vss $x $y_last
}

set y_x_bus   [expr {$y_out - 0.54}]
set y_out_bus [expr {$y_out + 0.56}]
for {set j 0} {$j <= $out_nf} {incr j} {
    set x [strip $xe $out_nf $out_l $j]
    via $x [expr {$j % 2 ? $y_out_bus : $y_x_bus}] 1 2
}
wire m2 $xe $y_first $xe $y_x_bus
wire m2 [strip $xe $out_nf $out_l 0] $y_x_bus $x_east $y_x_bus
wire m2 [strip $xe $out_nf $out_l 1] $y_out_bus $x_east $y_out_bus
set y_g [gate_bar $xe $y_out $out_nf $out_w $out_l 0 [expr {$out_nf - 1}] -1]
gate_bar $xe $y_out $out_nf $out_w $out_l 0 [expr {$out_nf - 1}] 1
set x_g_east [expr {[strip $xe $out_nf $out_l 0] - 0.31}]
rect m1 [expr {$x_g_east - 0.15}] [expr {$y_g - 0.08}] [gate $xe $out_nf $out_l 0] [expr {$y_g + 0.08}]
via $x_g_east $y_g 1 4 horz

# ----- G -------------------------------------------------------------------
via $x_g_riser $y_n2 2 3
wire m3 $x_g_riser $y_n2 $x_g_riser $y_g
via $x_g_riser $y_g 3 4
wire m3 $x_g_top $y_p2 $x_g_top $y_g
via $x_g_top $y_g 3 4
wire m4 $x_g_cap $y_g $x_g_east $y_g

# ----- Compensation, XCc and XRz -------------------------------------------
# The kit's snake leaves a gap between the last finger's body and its end
# contact. The poly is painted inside the resistor's own cell, because
# SalBlock grows into that gap when the cell is written on its own.
set rz_right [lindex $rz_box 2]
set rz_top   [lindex $rz_box 3]
select cell rz
edit
rect poly [expr {$rz_right - $rz_w}] [expr {$rz_top - 0.43}] $rz_right [expr {$rz_top - 0.25}]
select top cell
edit
rect m1 [expr {[lindex $rz_box 0] + 0.02}] $y_vss [expr {[lindex $rz_box 0] + 0.48}] [expr {[lindex $rz_box 1] + 0.2}]
set x_cz [expr {$rz_right - $rz_w / 2.0}]
set y_cz [expr {$rz_top - 0.19}]
via $x_cz $y_cz 1 5
rect m5 [expr {min($x_cz - 0.145, [lindex $cc_box 2] - 0.6)}] [expr {$y_cz - 0.145}] \
    [expr {max($x_cz + 0.145, [lindex $cc_box 2] - 0.3)}] [expr {[lindex $cc_box 1] + 0.3}]

rect m6 [expr {[lindex $cc_box 2] - 1.5}] [expr {$y_g - 0.82}] [expr {$x_g_cap + 0.63}] [expr {$y_g + 0.82}]
centre_box $x_g_cap $y_g 0.62
units internal
sg13g2::via5_draw
units microns
via $x_g_cap $y_g 4 5

# ----- Ports ---------------------------------------------------------------
# VDD labels the whole rail, which the channel reads for its via stacks
box values [um $x_ota_west] [um [expr {$y_vdd - 0.05}]] [um $x_ota_east] [um [expr {$y_vdd + 0.05}]]
label VDD c m1
net_label VSS  m1 $xm $y_vss
net_label VREF m2 [expr {$x_ota_west - 0.25}] $y_gates
net_label VBP  m1 [expr {$x_ota_west + 0.4}] $y_vbp
net_label VBN  m1 $x_vbn $y_bleed
net_label X    m2 [expr {$x_east - 0.1}] $y_x_bus
net_label S    m3 [expr {$x_east - 0.1}] $y_s
net_label OUT  m2 [expr {$x_east - 0.1}] $y_out_bus

# Inner nets that the loop bench reads
net_label G    m4 $xm $y_g
net_label TAIL m2 [strip $xm $tail_fingers $tail_l 2] $y_tail_bus

# ----- Output --------------------------------------------------------------
select top cell
writeall force
gds write clamp

# Magic leaves EXTBlock out of its GDS for rppd, so it is added over each
# resistor's poly, 0.18 um beyond it as Rppd.d asks.
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
def region(number):
    return db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
def dbu(microns):
    return int(round(microns / layout.dbu))
body = region(128)
ends = region(5).interacting(body.sized(1))
block = (body + ends).merged().sized(dbu(0.18)).sized(dbu(0.155)).sized(-dbu(0.155))
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(sys.argv[1])
}
if {[catch {exec $python -c $extblock clamp.gds} message]} {
    file delete clamp.gds
    puts stderr $message
}
quit -noprompt
