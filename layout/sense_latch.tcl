# ---------------------------------------------------------------------------
# sense_latch.tcl   StrongARM sense latch with NAND SR latch
# ---------------------------------------------------------------------------

# ----- device sizes (um) ---------------------------------------------------
set l_all      0.13
set w_input    2.0     ;# unit finger, XMinp and XMinn have four each
set w_tail     2.0     ;# unit finger, XMtail has two
set w_regen_n  2.0
set w_regen_p  2.0
set w_pre      1.0
set w_inv1_n   0.5
set w_inv1_p   1.0
set w_logic    1.0     ;# second inverters and NAND gates
set l_logic_n  0.13    ;# their NMOS and PMOS lengths, drawn apart
set l_logic_p  0.13

# ----- drawing helpers -----------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

# Via1 on a lone gate pad; the Metal1 is grown away from the diffusion
# (up or down) to reach the 0.09 um2 minimum area.
proc padvia {x y dir} {
    via1 $x $y h
    if {$dir eq "up"} {
        rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.215}]
    } else {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.215}] [expr {$x + 0.15}] $y
    }
}

# Start from an empty cell; a cell left by an earlier run would be loaded
file delete -force sense_latch.mag sense_latch.gds
set device_count 0
load sense_latch -force
drc off

# ----- floorplan -----------------------------------------------------------
# Finger pitch of the generator, and half widths of one and n fingers
set pitch  [expr {$l_all + 0.38}]
proc half_width {fingers {pitch ""}} {
    if {$pitch eq ""} {set pitch $::pitch}
    expr {$fingers * $pitch / 2.0 + 0.15}
}
# The logic column holds the NMOS and PMOS of the second inverters and the
# NAND latch; each row keeps its own finger pitch, and the column is as wide
# as the wider of the two.
set pitch_n [expr {$l_logic_n + 0.38}]
set pitch_p [expr {$l_logic_p + 0.38}]
set half_chain [expr {max([half_width 3 $pitch_n], [half_width 3 $pitch_p])}]
set gap    0.21

# Column centres, mirrored about x = 0
set x_dummy  [expr {[half_width 4] + $gap + [half_width 1]}]
set x_tail   [expr {$x_dummy + 2 * [half_width 1] + $gap}]
set x_regen  [expr {$x_tail + 2 * [half_width 1] + $gap}]
set x_chain  [expr {$x_dummy + [half_width 1] + $gap + $half_chain}]
set x_inv1   [expr {$x_chain + $half_chain + $gap + [half_width 1]}]
set x_pre    [expr {[half_width 2] + $gap + [half_width 1]}]

# Rows and routing levels; pads sit 0.22 um outside the diffusion.
# Vias of different nets must be more than 0.41 um apart centre to centre
# in x or in y: Magic's GDS reader closes Via1 and Via2 cuts spaced at
# 0.22 um into one contact, which shorts the two wires.
set step     0.42
set y_vss    0.0
set y_row1   1.5
set level_l1 [expr {$y_row1 + $w_input / 2.0 + 0.22}]
set level_l2 [expr {$level_l1 + 0.46}]
set level_l3 [expr {$level_l2 + $step}]
set level_l4 [expr {$level_l3 + $step}]
set y_row2   [expr {$level_l4 + $w_input / 2.0 + 0.22}]
set level_p2 [expr {$y_row2 + $w_input / 2.0 + 0.22}]
set level_c1 [expr {$level_p2 + 0.46}]
set level_c2 [expr {$level_c1 + $step}]
set level_c3 [expr {$level_c2 + $step}]
set level_p3 [expr {$level_c3 + 0.46}]
set y_row3   [expr {$level_p3 + $w_regen_p / 2.0 + 0.22}]
set y_vdd    [expr {$y_row3 + $w_regen_p / 2.0 + 0.6}]
set x_edge   [expr {$x_inv1 + [half_width 1] + 0.5}]
set x_tap    [expr {$x_edge - 0.55}]

# Metal2 tracks over each row
foreach row {1 2 3} {
    set centre [set y_row$row]
    set track${row}a [expr {$centre - 1.5 * $step}]
    set track${row}b [expr {$centre - 0.5 * $step}]
    set track${row}c [expr {$centre + 0.5 * $step}]
    set track${row}d [expr {$centre + 1.5 * $step}]
}

# ----- devices -------------------------------------------------------------
set quad_top    [device sg13_lv_nmos $w_input   $l_all 4 top]
set quad_bottom [device sg13_lv_nmos $w_input   $l_all 4 bottom]
set dummy_top   [device sg13_lv_nmos $w_input   $l_all 1 top]
set dummy_bot   [device sg13_lv_nmos $w_input   $l_all 1 bottom]
set tail        [device sg13_lv_nmos $w_tail    $l_all 1 top]
set regen_n     [device sg13_lv_nmos $w_regen_n $l_all 1 top]
set chain_n     [device sg13_lv_nmos $w_logic   $l_logic_n 3 top]
set inv1_n      [device sg13_lv_nmos $w_inv1_n  $l_all 1 top]
set regen_p     [device sg13_lv_pmos $w_regen_p $l_all 2 bottom]
set pre         [device sg13_lv_pmos $w_pre     $l_all 1 bottom]
set chain_p     [device sg13_lv_pmos $w_logic   $l_logic_p 3 bottom]
set inv1_p      [device sg13_lv_pmos $w_inv1_p  $l_all 1 bottom]

# Row 1: ABBA half of the input quad, tail fingers, regenerative NMOS
place $quad_top 0 $y_row1
# Row 2: BAAB half, then the inverter and NAND NMOS, tops aligned
place $quad_bottom 0 $y_row2
# Row 3: regenerative PMOS pair, precharge, inverter and NAND PMOS, bottoms aligned
place $regen_p 0 $y_row3

set row2_top    [expr {$y_row2 + $w_input / 2.0}]
set row3_bottom [expr {$y_row3 - $w_regen_p / 2.0}]
foreach side {-1 1} {
    place $dummy_top [expr {$side * $x_dummy}] $y_row1
    place $tail      [expr {$side * $x_tail}]  $y_row1
    place $regen_n   [expr {$side * $x_regen}] $y_row1
    place $dummy_bot [expr {$side * $x_dummy}] $y_row2
    place $chain_n   [expr {$side * $x_chain}] [expr {$row2_top - $w_logic / 2.0}]
    place $inv1_n    [expr {$side * $x_inv1}]  [expr {$row2_top - $w_inv1_n / 2.0}]
    place $pre       [expr {$side * $x_pre}]   [expr {$row3_bottom + $w_pre / 2.0}]
    place $chain_p   [expr {$side * $x_chain}] [expr {$row3_bottom + $w_logic / 2.0}]
    place $inv1_p    [expr {$side * $x_inv1}]  [expr {$row3_bottom + $w_inv1_p / 2.0}]
}

# ----- wells, taps and rails -----------------------------------------------
rect nwell [expr {-$x_edge + 0.15}] [expr {$level_c1 + 0.2}] [expr {$x_edge - 0.15}] [expr {$y_vdd + 0.45}]

box values [um -$x_tap] [um [expr {$y_vss - 0.08}]] [um $x_tap] [um [expr {$y_vss + 0.08}]]
sg13g2::subconn_draw
rect m1 -$x_edge [expr {$y_vss - 0.2}] $x_edge [expr {$y_vss + 0.2}]

rect nsc -$x_tap [expr {$y_vdd - 0.08}] $x_tap [expr {$y_vdd + 0.08}]
rect nsd [expr {-$x_tap - 0.07}] [expr {$y_vdd - 0.15}] [expr {$x_tap + 0.07}] [expr {$y_vdd + 0.15}]
rect m1 -$x_edge [expr {$y_vdd - 0.2}] $x_edge [expr {$y_vdd + 0.2}]

# Row 2 VSS reaches the rail through Metal1 bars at both edges
foreach side {-1 1} {
    set x [expr {$side * ($x_edge - 0.15)}]
    vwire m1 $x [expr {$y_vss - 0.2}] [expr {$track2d + 0.15}] 0.3
}

# ----- strip and pad positions ---------------------------------------------
# Node n of a device centred at x with f fingers sits at x + (n - f/2) pitch
proc node {x fingers n} {expr {$x + ($n - $fingers / 2.0) * $::pitch}}
proc gate {x fingers n} {expr {$x + ($n - ($fingers - 1) / 2.0) * $::pitch}}

set strip1_low  [expr {$y_row1 - $w_input / 2.0 + 0.07}]
set strip1_high [expr {$y_row1 + $w_input / 2.0 - 0.07}]
set strip2_low  [expr {$y_row2 - $w_input / 2.0 + 0.07}]

# ----- VSS ties ------------------------------------------------------------
# Dummies have gate and both strips shorted in Metal1; row 1 drops to the
# rail in Metal1, row 2 goes through the Metal2 track to the edge bars
foreach side {-1 1} {
    set x [expr {$side * $x_dummy}]
    rect m1 [expr {$x - 0.335}] [expr {$strip1_high - 0.15}] [expr {$x + 0.335}] [expr {$level_l1 + 0.08}]
    rect m1 [expr {$x - 0.335}] [expr {$level_l4 - 0.08}] [expr {$x + 0.335}] [expr {$strip2_low + 0.15}]
    foreach n {0 1} {
        vwire m1 [node $x 1 $n] $y_vss $strip1_low
        via1 [node $x 1 $n] $track2d v
    }
    vwire m1 [expr {$side * ($x_tail + $pitch / 2.0)}] $y_vss $strip1_low
}
foreach side {-1 1} {
    set inner [expr {$side * ($x_dummy - $pitch / 2.0)}]
    hwire m2 [expr {$inner - $side * 0.145}] [expr {$side * ($x_edge - 0.005)}] $track2d
    via1 [expr {$side * ($x_edge - 0.15)}] $track2d v
    via1 [expr {$side * ($x_chain + $pitch_n / 2.0)}] $track2d v
    via1 [expr {$side * ($x_inv1 + $pitch / 2.0)}] $track2d v
}

# ----- VDD ties ------------------------------------------------------------
set strip3_top [expr {$row3_bottom + $w_logic - 0.1}]
vwire m1 [node 0 2 1] [expr {$y_row3 + $w_regen_p / 2.0 - 0.1}] $y_vdd
foreach side {-1 1} {
    foreach x [list [expr {$x_pre + $pitch / 2.0}] [expr {$x_inv1 + $pitch / 2.0}] \
                   [expr {$x_chain + $pitch_p / 2.0}] [expr {$x_chain - 1.5 * $pitch_p}]] {
        vwire m1 [expr {$side * $x}] $strip3_top $y_vdd
    }
}

# ----- input pair, tail and drains -----------------------------------------
# Row 1 nodes DSET TAIL DRESET TAIL DSET, row 2 DRESET TAIL DSET TAIL DRESET
set x_input 0.3
set x_tailv 1.0
set x_drain 1.45
set x_sae  2.05

# Row 1 tracks mirror those of row 2 about channel 1 with DSET and DRESET
# exchanged, so INP and INN see the same drains next to them
foreach n {0 4} {via1 [node 0 4 $n] $track1d v}
via1 [expr {-$x_regen + $pitch / 2.0}] $track1d v
hwire m2 [expr {-$x_regen + $pitch / 2.0 - 0.145}] [expr {[node 0 4 4] + 0.145}] $track1d
via1 [node 0 4 2] $track1b v
via1 [expr {$x_regen - $pitch / 2.0}] $track1b v
hwire m2 [expr {[node 0 4 2] - 0.145}] [expr {$x_regen - $pitch / 2.0 + 0.145}] $track1b
foreach side {-1 1} {
    via1 [expr {$side * [node 0 4 3]}] $track1c v
    via1 [expr {$side * ($x_tail - $pitch / 2.0)}] $track1c v
    via2 [expr {$side * $x_tailv}] $track1c
}
hwire m2 [expr {-$x_tail + $pitch / 2.0 - 0.145}] [expr {$x_tail - $pitch / 2.0 + 0.145}] $track1c
via2 -$x_drain $track1d
via2 $x_drain $track1b

# Row 2 Metal2
foreach n {0 4} {via1 [node 0 4 $n] $track2a v}
hwire m2 [expr {[node 0 4 0] - 0.145}] [expr {$x_drain + 0.145}] $track2a
via2 $x_drain $track2a
foreach side {-1 1} {
    via1 [expr {$side * [node 0 4 3]}] $track2b v
    via2 [expr {$side * $x_tailv}] $track2b
}
hwire m2 [expr {-$x_tailv - 0.145}] [expr {$x_tailv + 0.145}] $track2b
via1 [node 0 4 2] $track2c v
hwire m2 [expr {-$x_drain - 0.145}] [expr {[node 0 4 2] + 0.145}] $track2c
via2 -$x_drain $track2c

# Metal3 between the rows.  Both drain columns span the same rows so that
# they load DSET and DRESET alike.
foreach side {-1 1} {
    vwire m3 [expr {$side * $x_tailv}] [expr {$track1c - 0.145}] [expr {$track2b + 0.145}] 0.2
    vwire m3 [expr {$side * $x_drain}] [expr {$track1b - 0.145}] [expr {$track2c + 0.145}] 0.2
}

# ----- input gates ---------------------------------------------------------
# Row 1 gates A B B A, pads up; row 2 gates B A A B, pads down
foreach side {-1 1} {
    set outer [expr {$side * [gate 0 4 3]}]
    set inner [expr {$side * [gate 0 4 2]}]
    padvia $outer $level_l1 up
    vwire m1 $inner [expr {$level_l1 - 0.08}] $level_l2
    via1 $inner $level_l2 h
    vwire m1 $inner $level_l3 [expr {$level_l4 + 0.08}]
    via1 $inner $level_l3 h
    padvia $outer $level_l4 down
}
hwire m2 [expr {[gate 0 4 0] - 0.15}] [expr {[gate 0 4 3] + 0.15}] $level_l1
hwire m2 [expr {-[gate 0 4 2] - 0.145}] [expr {$x_input + 0.145}] $level_l2
hwire m2 [expr {-$x_input - 0.145}] [expr {[gate 0 4 2] + 0.145}] $level_l3
hwire m2 [expr {[gate 0 4 0] - 0.15}] [expr {[gate 0 4 3] + 0.15}] $level_l4
# INP and INN columns mirror each other about the centre line, so each
# sees the same neighbours
via2 -$x_input $level_l1
via2 -$x_input $level_l3
vwire m3 -$x_input [expr {$level_l1 - 0.145}] [expr {$level_l3 + 0.145}] 0.2
via2 $x_input $level_l2
via2 $x_input $level_l4
vwire m3 $x_input [expr {$level_l2 - 0.145}] [expr {$level_l4 + 0.145}] 0.2

# ----- SAE -----------------------------------------------------------------
foreach side {-1 1} {
    # Tail gates join SAE on level l3, away from the drain tracks of row 1
    set x [expr {$side * $x_tail}]
    vwire m1 $x [expr {$level_l1 - 0.08}] $level_l3
    via1 $x $level_l3 h
    hwire m2 [expr {min($x, $side * $x_sae) - 0.145}] [expr {max($x, $side * $x_sae) + 0.15}] $level_l3
    via2 [expr {$side * $x_sae}] $level_l3
    via2 [expr {$side * $x_sae}] $level_c2
    vwire m3 [expr {$side * $x_sae}] [expr {$level_l3 - 0.145}] [expr {$level_c2 + 0.145}] 0.2
    set x [expr {$side * $x_pre}]
    vwire m1 $x $level_c2 [expr {$level_p3 + 0.08}]
    via1 $x $level_c2 h
}
hwire m2 [expr {-$x_sae - 0.145}] [expr {$x_sae + 0.145}] $level_c2

# ----- SETN and RESETN -----------------------------------------------------
# Metal3 columns at the regenerative NMOS: the drain column and the
# cross-coupled gate column of each side
set x_drainv [expr {$x_regen - $pitch / 2.0}]
set x_gatev  [expr {$x_regen - 1.5 * $pitch}]
foreach side {-1 1} {
    # Drain jog on track c, where each side has only its own drain track
    # next to it (DSET on the left, DRESET on the right)
    set x_outer [expr {$side * ($x_regen + $pitch / 2.0)}]
    via1 $x_outer $track1c v
    via2 [expr {$side * $x_drainv}] $track1c
    hwire m2 [expr {min($x_outer, $side * $x_drainv) - 0.145}] [expr {max($x_outer, $side * $x_drainv) + 0.145}] $track1c

    set x [expr {$side * $x_regen}]
    vwire m1 $x [expr {$level_l1 - 0.08}] $level_l2
    via1 $x $level_l2 h
    via2 [expr {$side * $x_gatev}] $level_l2
    hwire m2 [expr {min($x, $side * $x_gatev) - 0.145}] [expr {max($x, $side * $x_gatev) + 0.145}] $level_l2

    # Row 3 drains of the cross-coupled PMOS and the precharge switch
    set x_pdrain [expr {$side * [node 0 2 2]}]
    set x_cdrain [expr {$side * ($x_pre - $pitch / 2.0)}]
    via1 $x_pdrain $track3a v
    via1 $x_cdrain $track3a v
    via2 [expr {$side * $x_drainv}] $track3a
    hwire m2 [expr {min($x_pdrain, $side * $x_drainv) - 0.145}] [expr {max($x_pdrain, $side * $x_drainv) + 0.145}] $track3a
    vwire m3 [expr {$side * $x_drainv}] [expr {$track1c - 0.145}] [expr {$track3a + 0.145}] 0.2

    # First inverter gates
    set x [expr {$side * $x_inv1}]
    vwire m1 $x [expr {$level_p2 - 0.08}] [expr {$level_p3 + 0.08}]
}

# SETN on level c1 and RESETN on level c3, with SAE on c2 between them so
# that its edge couples equally into both.  Both PMOS gate stubs run down
# to c1, so each crosses the SAE track once.
set x_pgate [gate 0 2 1]
foreach side {-1 1} {
    vwire m1 [expr {$side * $x_pgate}] [expr {$level_c1 - 0.105}] [expr {$level_p3 + 0.08}]
}
via1 $x_pgate $level_c1 h
via1 -$x_pgate $level_c3 h
via1 -$x_inv1 $level_c1 h
via1 $x_inv1 $level_c3 h
via2 -$x_drainv $level_c1
via2 $x_gatev $level_c1
via2 $x_drainv $level_c3
via2 -$x_gatev $level_c3
hwire m2 [expr {-$x_inv1 - 0.15}] [expr {$x_gatev + 0.145}] $level_c1
hwire m2 [expr {-$x_gatev - 0.145}] [expr {$x_inv1 + 0.15}] $level_c3
vwire m3 -$x_gatev [expr {$level_l2 - 0.145}] [expr {$level_c3 + 0.145}] 0.2
vwire m3 $x_gatev  [expr {$level_l2 - 0.145}] [expr {$level_c1 + 0.145}] 0.2

# ----- inverters and NAND latch --------------------------------------------
# Chain nodes from the outside in: SETB VSS|VDD QSTACK|Q Q|VDD,
# gates SETI QB SETB.  The right side is the mirror image with the
# RESET nets and Q and QB exchanged.  NMOS nodes and gates sit at the NMOS
# pitch, PMOS ones at the PMOS pitch; where the two differ, each outer gate
# joins its two pads through a Metal1 jog along the NMOS pads.
set x_setb   [expr {$x_chain + 1.5 * $pitch_n}]
set x_setb_p [expr {$x_chain + 1.5 * $pitch_p}]
set x_seti   [expr {$x_inv1 - $pitch / 2.0}]
set x_q      [expr {$x_chain - 1.5 * $pitch_n}]
foreach side {-1 1} {
    set gate_seti   [expr {$side * ($x_chain + $pitch_n)}]
    set gate_seti_p [expr {$side * ($x_chain + $pitch_p)}]
    set gate_qb     [expr {$side * $x_chain}]
    set gate_setb   [expr {$side * ($x_chain - $pitch_n)}]
    set gate_setb_p [expr {$side * ($x_chain - $pitch_p)}]
    vwire m1 $gate_qb [expr {$level_p2 - 0.08}] [expr {$level_p3 + 0.08}]
    foreach {x_n x_p} [list $gate_seti $gate_seti_p $gate_setb $gate_setb_p] {
        if {$x_n == $x_p} {
            vwire m1 $x_n [expr {$level_p2 - 0.08}] [expr {$level_p3 + 0.08}]
            continue
        }
        hwire m1 [expr {min($x_n, $x_p) - 0.08}] [expr {max($x_n, $x_p) + 0.08}] $level_p2 0.21
        vwire m1 $x_p [expr {$level_p2 - 0.105}] [expr {$level_p3 + 0.08}]
    }

    # SETI: inverter drains and the second inverter gates
    set x [expr {$side * $x_seti}]
    vwire m1 $x [expr {$track2c - 0.15}] [expr {$row2_top - 0.1}]
    foreach track [list $track2c $track3b] {
        via1 $x $track v
        via2 $x $track
        hwire m2 [expr {$x - $side * 0.145}] [expr {$x + $side * 0.61}] $track
    }
    # Left SETI sits on p2 next to SETN, right RESETI on p3 next to RESETN
    if {$side < 0} {
        set level $level_p2
        set x_gate $gate_seti
        padvia $x_gate $level up
    } else {
        set level $level_p3
        set x_gate $gate_seti_p
        padvia $x_gate $level down
    }
    via2 $x $level
    hwire m2 [expr {min($x, $x_gate) - 0.145}] [expr {max($x, $x_gate) + 0.145}] $level
    vwire m3 $x [expr {$track2c - 0.145}] [expr {$track3b + 0.145}] 0.2

    # SETB: second inverter drains and the NAND input, joined on level c2
    set x   [expr {$side * $x_setb}]
    set x_p [expr {$side * $x_setb_p}]
    foreach {x_node track} [list $x $track2c $x_p $track3b] {
        via1 $x_node $track v
        via2 $x_node $track
        hwire m2 [expr {$x_node + $side * 0.145}] [expr {$x_node - $side * 0.61}] $track
        via2 $x_node $level_c2
    }
    via1 $gate_setb_p $level_c2 h
    hwire m2 [expr {min($x, $x_p, $gate_setb_p) - 0.15}] [expr {max($x, $x_p, $gate_setb_p) + 0.15}] $level_c2
    vwire m3 $x   [expr {$track2c - 0.145}] [expr {$level_c2 + 0.145}] 0.2
    vwire m3 $x_p [expr {$level_c2 - 0.145}] [expr {$track3b + 0.145}] 0.2

    # Q: NAND output in both rows
    set x [expr {$side * $x_q}]
    set x_pq [expr {$side * ($x_chain - $pitch_p / 2.0)}]
    via1 $x $track2c v
    via2 $x $track2c
    hwire m2 [expr {$x - $side * 0.145}] [expr {$x + $side * 0.61}] $track2c
    via1 $x_pq $track3b v
    via2 $x $track3b
    hwire m2 [expr {min($x, $x_pq) - 0.145}] [expr {max($x, $x_pq) + 0.145}] $track3b
    # A stub keeps the Metal2 area where the two Q nodes lie close
    hwire m2 $x [expr {$x + $side * 0.61}] $track3b
    vwire m3 $x [expr {$track2c - 0.145}] [expr {$track3b + 0.145}] 0.2
}

# Q crosses to the right NAND on level p2, QB to the left one on level p3
via2 -$x_q $level_p2
padvia $x_chain $level_p2 up
hwire m2 [expr {-$x_q - 0.145}] [expr {$x_chain + 0.145}] $level_p2
via2 $x_q $level_p3
padvia -$x_chain $level_p3 down
hwire m2 [expr {-$x_chain - 0.145}] [expr {$x_q + 0.145}] $level_p3

# ----- ports ---------------------------------------------------------------
port_label VSS m1 [expr {-$x_edge + 0.15}] $y_vss
port_label VDD m1 [expr {-$x_edge + 0.15}] $y_vdd
port_label INP m3 -$x_input [expr {($level_l1 + $level_l3) / 2.0}]
port_label INN m3 $x_input  [expr {($level_l2 + $level_l4) / 2.0}]
port_label SAE m3 -$x_sae [expr {($level_l3 + $level_c2) / 2.0}]
port_label Q   m3 -$x_q [expr {($track2c + $track3b) / 2.0}]
port_label QB  m3 $x_q  [expr {($track2c + $track3b) / 2.0}]

# ----- write ---------------------------------------------------------------
select top cell
writeall force sense_latch {*}[cellname list children sense_latch]
gds write sense_latch.gds
quit -noprompt
