# ---------------------------------------------------------------------------
# preamp.tcl   cross-mirrored current preamplifier layout
# ---------------------------------------------------------------------------

# ----- device sizes (um) ---------------------------------------------------
set w_pmirror  8.0     ;# PMOS diodes and copies, two fingers each
set l_pmirror  0.45
set w_ndiode   3.1     ;# NMOS diodes, drawn as two halves
set w_ncopy    2.7     ;# NMOS copies, drawn as two halves
set l_nmirror  1.0
set w_eq       1.0
set l_eq       0.13

source [file join [file dirname [info script]] common.tcl]

# Start from an empty cell; a cell left by an earlier run would be loaded
file delete -force preamp.mag preamp.gds
set device_count 0
load preamp -force
drc off

# ----- floorplan -----------------------------------------------------------
set w_pfinger [expr {$w_pmirror / 2.0}]
set w_nd_half [expr {$w_ndiode / 2.0}]
set w_nc_half [expr {$w_ncopy / 2.0}]

# Finger pitches of the generator and half widths of n fingers
set pitch_p  [expr {$l_pmirror + 0.38}]
set pitch_n  [expr {$l_nmirror + 0.38}]
set pitch_eq [expr {$l_eq + 0.38}]
proc half_width {fingers pitch} {expr {$fingers * $pitch / 2.0 + 0.15}}

# Islands sit 0.48 um apart with a supply line of Metal1 down the middle
# of each gap.  Drain strips of adjacent islands would otherwise face each
# other, and OUTP and OUTN would each couple to a different signal.
set gap 0.48

# PMOS row: dummy, three two-finger islands, EQ switches, three islands,
# dummy.  Each island holds a T finger outside and a C finger inside
# around a shared VDD source, and the two halves mirror each other:
#   Pdt Pdc | Ptp Pcn | Ptn Pcp | EQ | Pcp Ptn | Pcn Ptp | Pdc Pdt
set hw_pisland [half_width 2 $pitch_p]
set x_p3  [expr {[half_width 3 $pitch_eq] + $gap + $hw_pisland}]
set x_p2  [expr {$x_p3 + 2 * $hw_pisland + $gap}]
set x_p1  [expr {$x_p2 + 2 * $hw_pisland + $gap}]
set x_pd  [expr {$x_p1 + $hw_pisland + $gap + [half_width 1 $pitch_p]}]

# NMOS row: dummy, diode island, copy island, the mirror image, dummy
#   Ndt Ndc | Ntn Ncp | Ncp Ntn | Ndc Ndt
set hw_nisland [half_width 2 $pitch_n]
set x_n2  [expr {$gap / 2.0 + $hw_nisland}]
set x_n1  [expr {$x_n2 + 2 * $hw_nisland + $gap}]
set x_nd  [expr {$x_n1 + $hw_nisland + $gap + [half_width 1 $pitch_n]}]
set x_edge [expr {max($x_nd + [half_width 1 $pitch_n], $x_pd + [half_width 1 $pitch_p]) + 0.3}]
set x_tap  [expr {$x_edge - 0.5}]

# Supply lines in the gaps
set x_pshield [list [expr {[half_width 3 $pitch_eq] + $gap / 2.0}]]
foreach x [list $x_p3 $x_p2 $x_p1] {
    lappend x_pshield [expr {$x + $hw_pisland + $gap / 2.0}]
}
set x_nshield [list 0.0 [expr {$x_n2 + $hw_nisland + $gap / 2.0}] \
    [expr {$x_n1 + $hw_nisland + $gap / 2.0}]]

# Rows and routing levels.  Vias of different nets are kept more than
# 0.41 um apart in x or y, as Magic's GDS reader merges cuts at 0.22 um.
set step     0.42
set y_vss    0.0
set y_nrow   [expr {$y_vss + 0.5 + $w_nd_half / 2.0}]

# Gate pads carry no Metal2: every gate drops on a stub to its own track
# inside the channel, away from the OUTP and OUTN tracks of the rows.  The
# stack is mirrored about EQ_N (NDT INT - EQ - INC NDC), so its edge
# couples alike into both sides.
set level_pn  [expr {$y_nrow + $w_nd_half / 2.0 + 0.22}]
set level_ndt [expr {$level_pn + 0.46}]
set level_int [expr {$level_ndt + $step}]
set level_eq  [expr {$level_int + $step}]
set level_inc [expr {$level_eq + $step}]
set level_ndc [expr {$level_inc + $step}]
set level_pp  [expr {$level_ndc + 0.46}]
set y_prow   [expr {$level_pp + $w_pfinger / 2.0 + 0.22}]
set y_vdd    [expr {$y_prow + $w_pfinger / 2.0 + 0.6}]

# Metal2 tracks over the rows, counted from the bottom.  The PMOS stack
# is its own mirror image (INT NDT OUTP - - OUTN NDC INC), so each T net
# has the neighbours of its C partner.  OUTP and OUTN are kept two tracks
# apart in both rows, as their coupling counts twice against the
# preamplifier's differential gain.
proc ptrack {n} {expr {$::y_prow - $::w_pfinger / 2.0 + 0.53 + ($n - 1) * $::step}}
set track_int  [ptrack 1]
set track_ndt  [ptrack 2]
set track_outp [ptrack 3]
set track_outn [ptrack 6]
set track_ndc  [ptrack 7]
set track_inc  [ptrack 8]
set ntrack_outp [expr {$y_nrow - $step}]
set ntrack_outn [expr {$y_nrow + $step}]

# Metal3 columns; T nets on the left, C nets mirrored on the right
set x_col_in   [expr {$x_p1 + $pitch_p / 2.0 + 0.165}]
set x_col_nd   [expr {$x_p3 + $pitch_p}]
set x_col_out  0.55
set x_col_eq   0.0

# ----- devices -------------------------------------------------------------
set p_island [device sg13_lv_pmos $w_pfinger $l_pmirror 2 bottom]
set p_dummy  [device sg13_lv_pmos $w_pfinger $l_pmirror 1 bottom]
set eq       [device sg13_lv_pmos $w_eq      $l_eq      3 bottom]
set nd_island [device sg13_lv_nmos $w_nd_half $l_nmirror 2 top]
set nc_island [device sg13_lv_nmos $w_nc_half $l_nmirror 2 top]
set n_dummy  [device sg13_lv_nmos $w_nd_half $l_nmirror 1 top]

set prow_bottom [expr {$y_prow - $w_pfinger / 2.0}]
set nrow_top    [expr {$y_nrow + $w_nd_half / 2.0}]
place $eq 0 [expr {$prow_bottom + $w_eq / 2.0}]
foreach side {-1 1} {
    foreach x [list $x_p1 $x_p2 $x_p3] {
        place $p_island [expr {$side * $x}] $y_prow
    }
    place $p_dummy   [expr {$side * $x_pd}] $y_prow
    place $nd_island [expr {$side * $x_n1}] $y_nrow
    place $nc_island [expr {$side * $x_n2}] [expr {$nrow_top - $w_nc_half / 2.0}]
    place $n_dummy   [expr {$side * $x_nd}] $y_nrow
}

# ----- wells, taps and rails -----------------------------------------------
rect nwell [expr {-$x_pd - [half_width 1 $pitch_p] - 0.35}] [expr {$level_pp - 1.13}] \
    [expr {$x_pd + [half_width 1 $pitch_p] + 0.35}] [expr {$y_vdd + 0.45}]

box values [um -$x_tap] [um [expr {$y_vss - 0.08}]] [um $x_tap] [um [expr {$y_vss + 0.08}]]
sg13g2::subconn_draw
rect m1 -$x_edge [expr {$y_vss - 0.2}] $x_edge [expr {$y_vss + 0.2}]

set x_ntap [expr {$x_pd + [half_width 1 $pitch_p] - 0.1}]
rect nsc -$x_ntap [expr {$y_vdd - 0.08}] $x_ntap [expr {$y_vdd + 0.08}]
rect nsd [expr {-$x_ntap - 0.07}] [expr {$y_vdd - 0.15}] [expr {$x_ntap + 0.07}] [expr {$y_vdd + 0.15}]
rect m1 -$x_edge [expr {$y_vdd - 0.2}] $x_edge [expr {$y_vdd + 0.2}]

# ----- VDD and VSS ties ----------------------------------------------------
set pstrip_low  [expr {$y_prow - $w_pfinger / 2.0 + 0.07}]
set pstrip_high [expr {$y_prow + $w_pfinger / 2.0 - 0.07}]
set nstrip_low  [expr {$y_nrow - $w_nd_half / 2.0 + 0.07}]
set nstrip_high [expr {$y_nrow + $w_nd_half / 2.0 - 0.07}]
set eq_top      [expr {$prow_bottom + $w_eq - 0.1}]

foreach x $x_nshield {
    vwire m1 $x $y_vss $nrow_top
    vwire m1 -$x $y_vss $nrow_top
}
foreach x $x_pshield {
    vwire m1 $x $prow_bottom $y_vdd
    vwire m1 -$x $prow_bottom $y_vdd
}
foreach side {-1 1} {
    foreach x [list $x_p1 $x_p2 $x_p3] {
        vwire m1 [expr {$side * $x}] $pstrip_high $y_vdd
    }
    vwire m1 [expr {$side * 1.5 * $pitch_eq}] $eq_top $y_vdd

    # Dummies have gate and both strips shorted to their own rail
    set x [expr {$side * $x_pd}]
    set half [expr {$pitch_p / 2.0 + 0.08}]
    rect m1 [expr {$x - $half}] [expr {$level_pp - 0.08}] [expr {$x + $half}] [expr {$pstrip_low + 0.15}]
    foreach dx {-1 1} {
        vwire m1 [expr {$x + $dx * $pitch_p / 2.0}] $pstrip_high $y_vdd
    }
    set x [expr {$side * $x_nd}]
    set half [expr {$pitch_n / 2.0 + 0.08}]
    rect m1 [expr {$x - $half}] [expr {$nstrip_high - 0.15}] [expr {$x + $half}] [expr {$level_pn + 0.08}]
    foreach dx {-1 1} {
        vwire m1 [expr {$x + $dx * $pitch_n / 2.0}] $y_vss $nstrip_low
    }
    foreach x [list $x_n1 $x_n2] {
        vwire m1 [expr {$side * $x}] $y_vss $y_nrow
    }
}

# ----- PMOS drains ---------------------------------------------------------
# Outer node of each island is the T drain, inner node the C drain
foreach side {-1 1} {
    via1 [expr {$side * ($x_p1 + $pitch_p)}] $track_int v
    via1 [expr {$side * ($x_p1 - $pitch_p)}] $track_inc v
    via1 [expr {$side * ($x_p2 + $pitch_p)}] $track_outp v
    via1 [expr {$side * ($x_p2 - $pitch_p)}] $track_outn v
    via1 [expr {$side * ($x_p3 + $pitch_p)}] $track_ndt v
    via1 [expr {$side * ($x_p3 - $pitch_p)}] $track_ndc v
}
# EQ drains climb in Metal1 to the output tracks, both to the same height
foreach side {-1 1} {
    vwire m1 [expr {$side * $pitch_eq / 2.0}] [expr {$eq_top - 0.1}] [expr {$track_outn + 0.15}]
}
via1 [expr {-$pitch_eq / 2.0}] $track_outp v
via1 [expr {$pitch_eq / 2.0}] $track_outn v

# Tracks of each T and C pair are drawn to the same length
set x_end_in [expr {$x_p1 + $pitch_p + 0.145}]
hwire m2 -$x_end_in $x_end_in $track_int
hwire m2 -$x_end_in $x_end_in $track_inc
set x_end [expr {$x_p2 + $pitch_p + 0.145}]
hwire m2 -$x_end $x_end $track_outp
hwire m2 -$x_end $x_end $track_outn
set x_end [expr {$x_col_nd + 0.145}]
hwire m2 -$x_end $x_end $track_ndt
hwire m2 -$x_end $x_end $track_ndc

# ----- PMOS gates ----------------------------------------------------------
# T gates to the INT track, C gates to the INC track. Every gate stub of
# either row runs the whole height of the stack, so each gate net crosses
# the tracks of both sides alike.
set stack_low  [expr {$level_ndt - 0.15}]
set stack_high [expr {$level_ndc + 0.15}]
foreach side {-1 1} {
    foreach x [list $x_p1 $x_p2 $x_p3] {
        set x_t [expr {$side * ($x + $pitch_p / 2.0)}]
        vwire m1 $x_t $stack_low [expr {$level_pp + 0.08}]
        via1 $x_t $level_int h
        set x_c [expr {$side * ($x - $pitch_p / 2.0)}]
        vwire m1 $x_c $stack_low [expr {$level_pp + 0.08}]
        via1 $x_c $level_inc h
    }
}
hwire m2 -$x_end_in $x_end_in $level_int
hwire m2 -$x_end_in $x_end_in $level_inc

# EQ gates joined in Metal1 and met by the EQ_N column in Metal3, which
# crosses every track of the stack once at the centre line
rect m1 [expr {-$pitch_eq - 0.13}] [expr {$level_pp - 0.08}] [expr {$pitch_eq + 0.13}] [expr {$level_pp + 0.08}]
via1 $x_col_eq $level_pp h
via2 $x_col_eq $level_pp
rect m2 -0.145 [expr {$level_pp - 0.1}] 0.145 [expr {$level_pp + 0.4}]
via2 $x_col_eq $level_eq
hwire m2 -0.4 0.4 $level_eq

# ----- NMOS ----------------------------------------------------------------
# The NMOS gate stubs pass among the PMOS ones, so the T stubs are taken
# off their gate pads that far along them to meet the centre of the inner
# PMOS island, and the C stubs that of the middle one.
set t_offset [expr {$x_p3 - ($x_n2 + $pitch_n / 2.0)}]
set c_offset [expr {$x_p2 - ($x_n1 - $pitch_n / 2.0)}]
foreach offset [list $t_offset $c_offset] {
    if {abs($offset) > $l_nmirror / 2.0 - 0.1} {
        error "NMOS gate stub falls off its gate pad ($offset um)"
    }
}

# Diodes: drain strip joined to its own gate pad in Metal1
foreach side {-1 1} {
    set x_drain [expr {$side * ($x_n1 + $pitch_n)}]
    set x_gate  [expr {$side * ($x_n1 + $pitch_n / 2.0)}]
    rect m1 [expr {$x_drain + $side * 0.08}] [expr {$nstrip_high - 0.15}] \
        $x_gate [expr {$level_pn + 0.08}]
    set x_drain [expr {$side * ($x_n1 - $pitch_n)}]
    set x_gate  [expr {$side * ($x_n1 - $pitch_n / 2.0)}]
    rect m1 [expr {$x_drain - $side * 0.08}] [expr {$nstrip_high - 0.15}] \
        $x_gate [expr {$level_pn + 0.08}]

    # T gates to the NDT track, C gates to the NDC track
    foreach x [list $x_n1 $x_n2] {
        set x_t [expr {$side * ($x + $pitch_n / 2.0 + $t_offset)}]
        vwire m1 $x_t [expr {$level_pn - 0.08}] $stack_high
        via1 $x_t $level_ndt v
        set x_c [expr {$side * ($x - $pitch_n / 2.0 + $c_offset)}]
        vwire m1 $x_c [expr {$level_pn - 0.08}] $stack_high
        via1 $x_c $level_ndc v
    }

    # Copy drains
    via1 [expr {$side * ($x_n2 - $pitch_n)}] $ntrack_outp v
    via1 [expr {$side * ($x_n2 + $pitch_n)}] $ntrack_outn v
}
set x_end [expr {max($x_n1 + $pitch_n / 2.0 + 0.15, $x_col_nd + 0.145)}]
hwire m2 -$x_end $x_end $level_ndt
hwire m2 -$x_end $x_end $level_ndc
set x_end [expr {$x_n2 + $pitch_n + 0.145}]
hwire m2 -$x_end $x_end $ntrack_outp
hwire m2 -$x_end $x_end $ntrack_outn

# ----- Metal3 columns ------------------------------------------------------
# Each T column and its C mirror span the same height
via2 -$x_col_in $track_int
via2 -$x_col_in $level_int
via2 $x_col_in $track_inc
via2 $x_col_in $level_inc
via2 -$x_col_nd $track_ndt
via2 -$x_col_nd $level_ndt
via2 $x_col_nd $track_ndc
via2 $x_col_nd $level_ndc
via2 -$x_col_out $track_outp
via2 -$x_col_out $ntrack_outp
via2 $x_col_out $track_outn
via2 $x_col_out $ntrack_outn
foreach side {-1 1} {
    vwire m3 [expr {$side * $x_col_in}] [expr {$level_int - 0.145}] [expr {$track_inc + 0.145}] 0.2
    vwire m3 [expr {$side * $x_col_nd}] [expr {$level_ndt - 0.145}] [expr {$track_ndc + 0.145}] 0.2
    vwire m3 [expr {$side * $x_col_out}] [expr {$y_vss - 0.2}] [expr {$track_inc + 0.145}] 0.2
}

vwire m3 $x_col_eq [expr {$y_vss - 0.2}] [expr {$level_pp + 0.145}] 0.2

# ----- ports ---------------------------------------------------------------
port_label VSS  m1 [expr {-$x_edge + 0.1}] $y_vss
port_label VDD  m1 [expr {-$x_edge + 0.1}] $y_vdd
port_label INT  m3 -$x_col_in [expr {($level_int + $track_int) / 2.0}]
port_label INC  m3 $x_col_in  [expr {($level_inc + $track_inc) / 2.0}]
port_label OUTP m3 -$x_col_out [expr {$y_vss - 0.1}]
port_label OUTN m3 $x_col_out  [expr {$y_vss - 0.1}]
port_label EQ_N m3 $x_col_eq   [expr {$y_vss - 0.1}]

# ----- write ---------------------------------------------------------------
select top cell
writeall force preamp {*}[cellname list children preamp]
gds write preamp.gds
quit -noprompt
